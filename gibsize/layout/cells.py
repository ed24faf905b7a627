"""Floor plans of the laid-out cells, by role name, and the Magic Tcl that draws them.

Sizes and nets come from the cell's .subckt (netlist.read_subckt); a plan only says which
device goes in which row and in what order.  Every device of the .subckt must be placed,
m units of W x L each (LVS merges parallel units), and no plan may name a device that the
.subckt lacks."""

from pathlib import Path

from . import devices, route
from gibsize.netlist import NetlistError, device, read_subckt

ROW_RING = {"nfet": ("p", "vss"), "res": ("p", "vss"), "pfet": ("n", "vdd")}


def abba(a, b, m):
    """Common-centroid order of two devices of m units each in one row: A B B A, repeated."""
    if m % 2:
        raise ValueError(f"{a}/{b}: m={m}; a one-row ABBA needs an even m")
    return [a, b, b, a] * (m // 2)


def centroid(order, name, pitch=1.0):
    """Mean position of NAME's units in a row of equal units PITCH apart."""
    xs = [k * pitch for k, n in enumerate(order) if n == name]
    return sum(xs) / len(xs)


def mos_units(sub, role):
    """The m units of a mosfet, each a one-finger W x L, source on the left strip."""
    dev = device(sub, role)
    if devices.KIND[dev["model"]] == "res":
        raise NetlistError(f"{sub['file']}:{dev['line']}: X{role} is a resistor, the plan places a mosfet")
    nets = dev["nets"]
    return [{"name": f"{role}_{k + 1}", "role": role, "weight": 1.0,
             "geom": devices.mos_unit(dev["model"], dev["w"], dev["l"]),
             "nets": {"left": nets["s"], "right": nets["d"], "gate": nets["g"]}}
            for k in range(dev["m"])]


def res_units(sub, role):
    """A resistor as one generator unit of equal straight segments strapped in series
    (LVS adds series lengths)."""
    dev = device(sub, role)
    if devices.KIND[dev["model"]] != "res":
        raise NetlistError(f"{sub['file']}:{dev['line']}: X{role} is not a resistor")
    if dev["m"] != 1:
        raise NetlistError(f"{sub['file']}:{dev['line']}: X{role} m={dev['m']}: resistors are drawn with m=1")
    nseg, seg = devices.res_segments(dev["l"])
    return [{"name": role, "role": role, "weight": 1.0, "geom": devices.res_unit(dev["w"], seg, nseg),
             "nets": {"p": dev["nets"]["p"], "n": dev["nets"]["n"]}}]


def dummy(like, name):
    """A dummy of the same size as the unit LIKE, gate, source and drain on the row's ring net:
    a shorted dummy, which LVS drops."""
    net = ROW_RING[like["geom"]["kind"]][1]
    return {"name": name, "role": None, "geom": like["geom"],
            "nets": {"left": net, "right": net, "gate": net}}


def dummies(units):
    """UNITS with a dummy of the end unit's size at each end."""
    return [dummy(units[0], "DUM_L")] + units + [dummy(units[-1], "DUM_R")]


def row(name, units):
    kinds = {u["geom"]["kind"] for u in units}
    if len(kinds) != 1:
        raise ValueError(f"row {name} mixes {sorted(kinds)}")
    ring, net = ROW_RING[kinds.pop()]
    return {"name": name, "ring": ring, "ring_net": net, "units": units}


def pair_units(sub, a, b):
    """Units of two matched devices A and B, common-centroid in one row (A B B A ...).

    With an odd m each unit is split into two fingers of W/2 (LVS adds parallel widths), so
    that the row still has an even number of units of each."""
    da, db = device(sub, a), device(sub, b)
    if (da["model"], da["w"], da["l"], da["m"]) != (db["model"], db["w"], db["l"], db["m"]):
        raise NetlistError(f"{sub['file']}:{db['line']}: X{b} differs from X{a} in model, W, L or m; "
                           "a common-centroid pair needs equal units")
    count, w = da["m"], da["w"]
    if count % 2:
        count, w = 2 * count, devices.snap(w / 2)
    order = abba(a, b, count)
    out = []
    seen = {}
    for k, role in enumerate(order):
        seen[role] = seen.get(role, 0) + 1
        dev = da if role == a else db
        nets = dev["nets"]
        # the right half of the row mirrored, so that the row is symmetric about its centre
        left, right = ("d", "s") if k >= len(order) / 2 else ("s", "d")
        out.append({"name": f"{role}_{seen[role]}", "role": role, "weight": w / dev["w"],
                    "geom": devices.mos_unit(dev["model"], w, dev["l"]),
                    "nets": {"left": nets[left], "right": nets[right], "gate": nets["g"]}})
    return out


def plan_vco_ota(sub):
    """Sinks M_TAIL and M_REF side by side between dummies, then the down switches, in a p+ ring;
    the up mirror ABBA between dummies, then the up switches, in an n+ ring."""
    sinks = dummies(mos_units(sub, "M_TAIL") + mos_units(sub, "M_REF"))
    mirror = dummies(pair_units(sub, "M_LD1", "M_LD2"))
    return [
        row("nfet", sinks + mos_units(sub, "M_DNON") + mos_units(sub, "M_DNOFF")),
        row("pfet", mirror + mos_units(sub, "M_UPON") + mos_units(sub, "M_UPOFF")),
    ]


def plan_vco_cmp(sub):
    """Hysteresis resistors at the bottom; then the nfets (the lvt pair between the halves of the
    tail, a bleed sink at each end, output mirror, regeneration hold and its delay, inverters with the
    output inverter's feedback, transmission gates) in a p+ ring; then the pfets (diode loads, output sources, the delay's
    pull-up, inverters, the lvt transmission gates side by side at the end) in an n+ ring."""
    ctail = mos_units(sub, "M_CTAIL")
    half = len(ctail) // 2
    input_stage = (mos_units(sub, "M_BLP") + ctail[:half] + mos_units(sub, "M_INP") + mos_units(sub, "M_INN")
                   + ctail[half:] + mos_units(sub, "M_BLN"))
    rest = ("M_MRA", "M_MRB", "M_FB", "M_FB2", "M_FBS", "M_DLN", "M_DLS", "M_I2NF", "M_I2NT", "M_I2N", "M_I3N",
            "M_SWHN", "M_SWLN")
    nrow = input_stage + [u for r in rest for u in mos_units(sub, r)]
    prow = [u for r in ("M_LDP", "M_LDN", "M_OUTA", "M_OUTB", "M_DLP", "M_I2P", "M_I3P", "M_SWHP", "M_SWLP")
            for u in mos_units(sub, r)]
    return [
        row("hys", res_units(sub, "R_HYS1") + res_units(sub, "R_HYS2")),
        row("ncore", nrow),
        row("pcore", prow),
    ]


PLANS = {"vco_ota": plan_vco_ota, "vco_cmp": plan_vco_cmp}


def check_plan(sub, rows):
    """Every device placed m times, with its body on the ring's net."""
    placed = {}
    for r in rows:
        for u in r["units"]:
            if u["role"] is None:
                continue
            placed[u["role"]] = placed.get(u["role"], 0) + u["weight"]
            body = sub["devices"][u["role"]]["nets"]["b"]
            if body != r["ring_net"]:
                raise NetlistError(f"{sub['file']}:{sub['devices'][u['role']]['line']}: X{u['role']} body "
                                   f"{body}, but row {r['name']}'s ring is {r['ring_net']}")
    # a unit split into two fingers of W/2 is snapped to the grid, so the drawn width may differ from
    # the netlist's by a grid step: allowed within the 1 % to which signoff's lvs compares sizes
    for role, dev in sub["devices"].items():
        want = 1 if devices.KIND[dev["model"]] == "res" else dev["m"]
        if abs(placed.get(role, 0) - want) > 0.01 * want:
            raise NetlistError(f"{sub['file']}:{dev['line']}: X{role} is placed {placed.get(role, 0):g} times "
                               f"by the {sub['name']} plan, not {want}")


def tcl(cell, netlist_path):
    """The Magic Tcl for CELL, run from build/layout: draws it, writes ../gds and ../mag."""
    sub = read_subckt(netlist_path, cell)
    if cell not in PLANS:
        raise NetlistError(f"{netlist_path}:{sub['line']}: no floor plan for {cell} (plans: {', '.join(PLANS)})")
    rows = PLANS[cell](sub)
    check_plan(sub, rows)
    route.place_rows(rows)
    wires, tracks = route.route(rows)
    blocks = route.unit_blocks(rows) + route.ring_blocks(rows) + wires

    lines = [
        f"# {cell}: Magic Tcl written by `python -m gibsize.layout {cell}` from {Path(netlist_path).name}",
        "# Run from build/layout with the kit's magicrc; coordinates are um, the origin is the",
        "# centre line of the rows at the bottom of the lowest channel; rows bottom to top:",
    ]
    for r in rows:
        lines.append(f"#   {r['name']:6s} y = {r['y']:g}: " + " ".join(u["name"] for u in r["units"]))
    lines += ["drc off", f"load {cell}", "box 0 0 0 0", ""]
    for comment, body in blocks:
        lines.append(f"# ---- {comment}")
        lines += body
        lines.append("")
    lines.append(f"# ---- ports, in the .subckt's order, labelled on each net's first metal1 track")
    for index, port in enumerate(sub["ports"], start=1):
        if port not in tracks:
            raise NetlistError(f"{netlist_path}:{sub['line']}: port {port} has no track in the layout")
        lines += [route.rect_cmd(*tracks[port][0]), f"label {port} c metal1", f"port make {index}"]
    lines += [
        "",
        "# ---- write the views",
        f"select top cell",
        f"gds write ../gds/{cell}.gds",
        "cd ../mag",
        "set cells {}",
        "foreach c [cellname list allcells] { if {$c ne \"(UNNAMED)\"} { lappend cells $c } }",
        "writeall force {*}$cells",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
