"""Rows of device units for a design's floor plans, and the Magic Tcl that draws a planned cell."""

from pathlib import Path

from . import devices, route
from gibsize.design import load_module
from gibsize.netlist import NetlistError, device, read_subckt

ROW_RING = {"nfet": ("p", "vss"), "res": ("p", "vss"), "pfet": ("n", "vdd"), "mim": (None, None),
            "pnp": (None, None)}


def abba(a, b, m):
    """Common-centroid order of two devices of m units each in one row: A B B A, repeated."""
    return mirrored((a, b), m)


def mirrored(roles, m):
    """Common-centroid order of matched devices of m units each in one row: the roles, then the
    roles reversed (A B C C B A), repeated m/2 times."""
    if m % 2:
        raise ValueError(f"{'/'.join(roles)}: m={m}; a one-row common centroid needs an even m")
    return (list(roles) + list(reversed(roles))) * (m // 2)


def centroid(order, name, pitch=1.0):
    """Mean position of NAME's units in a row of equal units PITCH apart."""
    xs = [k * pitch for k, n in enumerate(order) if n == name]
    return sum(xs) / len(xs)


def _where(sub, dev):
    return f"{sub['file']}:{dev['line']}"


def _kind(sub, role, want):
    dev = device(sub, role)
    kind = devices.KIND.get(dev["model"])
    if kind not in want:
        raise NetlistError(f"{_where(sub, dev)}: X{role} is a {dev['model']}, the plan places a {'/'.join(want)}")
    for name in ("w", "l") if kind in ("nfet", "pfet", "mim") else ():
        if not devices.on_size_grid(dev[name]):
            raise NetlistError(f"{_where(sub, dev)}: X{role} {name.upper()}={dev[name]:g} is off the "
                               f"{devices.SIZE_GRID:g} um grid that the generator draws")
    return dev


def mos_units(sub, role, turn=0):
    """The m units of a mosfet, each a one-finger W x L, source on the left strip, turned by TURN."""
    dev = _kind(sub, role, ("nfet", "pfet"))
    nets = dev["nets"]
    return [{"name": f"{role}_{k + 1}", "role": role,
             "geom": devices.mos_unit(dev["model"], dev["w"], dev["l"], turn),
             "nets": {"left": nets["s"], "right": nets["d"], "gate": nets["g"]}}
            for k in range(dev["m"])]


def flipped(units):
    """UNITS with source and drain strips swapped, so that a row's right half can face its left."""
    return [dict(u, nets=dict(u["nets"], left=u["nets"]["right"], right=u["nets"]["left"])) for u in units]


def matched(units):
    """UNITS marked as one matched group: no jumper between channels may cross them, so that wiring
    over them cannot differ from one unit to the next."""
    return [dict(u, matched=True) for u in units]


def gate_up(units):
    """Turned mosfet UNITS with the gate's column rising to the channel above the row."""
    return [dict(u, gate_side="up") for u in units]


def _resistor(sub, role):
    dev = _kind(sub, role, ("res",))
    if dev["m"] != 1:
        raise NetlistError(f"{_where(sub, dev)}: X{role} m={dev['m']}: resistors are drawn with m=1")
    return dev


def _res_unit(role, dev, n, s, turn=0):
    return {"name": role, "role": role, "geom": devices.res_unit(dev["w"], s, n, turn),
            "nets": {"p": dev["nets"]["p"], "n": dev["nets"]["n"]}}


def res_units(sub, role, longest=devices.MOST_SEGMENT, turn=0):
    """A resistor as one bent device whose extracted l is the netlist's L, turned clockwise by TURN;
    its segments at most LONGEST where some such device extracts L, else the fewest that do."""
    dev = _resistor(sub, role)
    found = devices.bent_segments(dev["l"], longest) or devices.bent_segments(dev["l"])
    if not found:
        raise NetlistError(f"{_where(sub, dev)}: X{role} L={dev['l']:g} is no length the bent generator draws "
                           f"(nearest {devices.drawn_length(dev['l']):g})")
    return [_res_unit(role, dev, *found, turn)]


def res_matched(sub, counts):
    """Resistors drawn from one unit segment side by side, COUNTS {role: segments} in order: the
    segment comes from the first resistor's L, and each L must be its count of that segment."""
    first = next(iter(counts))
    dev = _resistor(sub, first)
    n = counts[first]
    segment = devices.snap_size((dev["l"] - devices.ENDS - devices.BEND * (n - 1)) / n)
    return matched([_res_unit(role, _resistor(sub, role), counts[role], segment) for role in counts])


def mim_units(sub, role, turn=0):
    """The m square units of a MiM capacitor, top plate (the netlist's first terminal) and bottom plate,
    turned by TURN."""
    dev = _kind(sub, role, ("mim",))
    return [{"name": f"{role}_{k + 1}", "role": role, "geom": devices.mim_unit(dev["w"], dev["l"], turn),
             "nets": {"top": dev["nets"]["c0"], "bottom": dev["nets"]["c1"]}}
            for k in range(dev["m"])]


def pnp_units(sub, centre, outer, side):
    """A SIDE x SIDE array of the kit's pnp with CENTRE's units in the middle and OUTER's around them;
    every base and collector on one net, which the array's own wiring joins."""
    devs = {role: _kind(sub, role, ("pnp",)) for role in (centre, outer)}
    nets = {role: dev["nets"] for role, dev in devs.items()}
    for role, dev in devs.items():
        if nets[role]["b"] != nets[role]["c"]:
            raise NetlistError(f"{_where(sub, dev)}: X{role} base {nets[role]['b']} and collector "
                               f"{nets[role]['c']}: the array ties both to one net")
    if nets[centre]["b"] != nets[outer]["b"]:
        raise NetlistError(f"{_where(sub, devs[outer])}: X{outer} base {nets[outer]['b']}, X{centre} "
                           f"base {nets[centre]['b']}: the array ties every base to one net")
    middle = devs[centre]["m"]
    core = round(middle ** 0.5)
    if core * core != middle or (side - core) % 2:
        raise NetlistError(f"{_where(sub, devs[centre])}: X{centre} m={middle} is no square that sits "
                           f"at the centre of a {side} x {side} array")
    low, high = (side - core) // 2, (side + core) // 2
    grid = [[centre if low <= r < high and low <= c < high else outer for c in range(side)] for r in range(side)]
    return [{"name": f"{centre}_{outer}", "role": None, "roles": {centre: middle, outer: side * side - middle},
             "geom": devices.pnp_array(grid),
             "nets": {"emitter": {role: nets[role]["e"] for role in (centre, outer)}, "common": nets[outer]["b"]}}]


def dummy(like, name):
    """A dummy of the same size as the mosfet unit LIKE with every terminal on the row's ring net: a
    shorted dummy, which LVS drops."""
    net = ROW_RING[like["geom"]["kind"]][1]
    return {"name": name, "role": None, "geom": like["geom"],
            "nets": {"left": net, "right": net, "gate": net}}


def res_dummy(like, name, n=2):
    """A shorted bent dummy of N segments of the resistor LIKE's segment."""
    net = ROW_RING["res"][1]
    return {"name": name, "role": None, "geom": devices.res_unit(like["geom"]["w"], like["geom"]["l"], n),
            "nets": {"p": net, "n": net}}


def dummies(units):
    """UNITS with a dummy of the end unit's size at each end (a short one of the same segment for
    resistors)."""
    if units[0]["geom"]["kind"] == "res":
        return [res_dummy(units[0], "DUM_L")] + units + [res_dummy(units[-1], "DUM_R")]
    return [dummy(units[0], "DUM_L")] + units + [dummy(units[-1], "DUM_R")]


def row(name, units):
    """A row of units of one kind in the kind's guard ring, or of MiM and pnp arrays, which take none."""
    rings = {ROW_RING[u["geom"]["kind"]] for u in units}
    if len(rings) != 1:
        raise ValueError(f"row {name} mixes {sorted({u['geom']['kind'] for u in units})}")
    ring, net = rings.pop()
    return {"name": name, "ring": ring, "ring_net": net, "units": units}


def pair_units(sub, *roles, turn=0):
    """Units of matched devices, common-centroid in one row (A B B A ..., or A B C C B A ... for
    three), turned by TURN.  Every device must have the same model, W, L and an even m: a device is
    never split into narrower fingers, because the kit's models give a narrow finger less current
    per um."""
    devs = [_kind(sub, role, ("nfet", "pfet")) for role in roles]
    first = devs[0]
    for role, dev in zip(roles[1:], devs[1:]):
        if (dev["model"], dev["w"], dev["l"], dev["m"]) != (first["model"], first["w"], first["l"], first["m"]):
            raise NetlistError(f"{_where(sub, dev)}: X{role} differs from X{roles[0]} in model, W, L or m; "
                               "a common-centroid row needs equal units")
    if first["m"] % 2:
        raise NetlistError(f"{_where(sub, first)}: X{roles[0]} has m={first['m']}: a common-centroid row "
                           f"of {'/'.join(roles)} needs an even m, and the layout splits no device")
    order = mirrored(roles, first["m"])
    out = []
    seen = {}
    for k, role in enumerate(order):
        seen[role] = seen.get(role, 0) + 1
        dev = devs[roles.index(role)]
        nets = dev["nets"]
        # the right half of the row mirrored, so that the row is symmetric about its centre; turned
        # units keep every drain on the lower strip instead
        left, right = ("d", "s") if k >= len(order) / 2 and not turn else ("s", "d")
        out.append({"name": f"{role}_{seen[role]}", "role": role, "matched": True,
                    "geom": devices.mos_unit(dev["model"], dev["w"], dev["l"], turn),
                    "nets": {"left": nets[left], "right": nets[right], "gate": nets["g"]}})
    return out


def drawn_fingers(rows):
    """{(role, model, W, L): count} of what the rows draw: a mosfet unit is one finger, a resistor
    one bent device at its extracted l, a MiM one square unit, a pnp array its units of each role."""
    found = {}
    for r in rows:
        for u in r["units"]:
            geom = u["geom"]
            for role, count in u.get("roles", {}).items():
                key = (role, devices.PNP, 0.0, 0.0)
                found[key] = found.get(key, 0) + count
            if u["role"] is None:
                continue
            if geom["kind"] == "res":
                key = (u["role"], "sky130_fd_pr__res_xhigh_po_0p35", geom["w"], geom["length"])
            elif geom["kind"] == "mim":
                key = (u["role"], "sky130_fd_pr__cap_mim_m3_1", geom["w"], geom["l"])
            else:
                key = (u["role"], geom["model"], geom["w"], geom["l"])
            key = key[:2] + (round(key[2], 4), round(key[3], 4))
            found[key] = found.get(key, 0) + 1
    return found


def schematic_fingers(sub):
    """{(role, model, W, L): m} of the .subckt's devices, a resistor counted once at its L."""
    out = {}
    for role, dev in sub["devices"].items():
        resistor = devices.KIND[dev["model"]] == "res"
        out[(role, dev["model"], round(dev["w"], 4), round(dev["l"], 4))] = 1 if resistor else dev["m"]
    return out


def unequal_copies(sub):
    """Copies of one mirror drawn with different finger widths: [(gate, source, L, {role: W})] for every
    group of mosfets of one model that share gate, source and L but not W.  A narrow finger carries
    less current per um, so such a ratio is not the ratio of the widths."""
    groups = {}
    for role, dev in sub["devices"].items():
        if dev["model"] not in devices.MOSFETS:
            continue
        key = (dev["model"], dev["nets"]["g"], dev["nets"]["s"], round(dev["l"], 4))
        groups.setdefault(key, {})[role] = dev["w"]
    return [(gate, source, length, widths) for (_, gate, source, length), widths in sorted(groups.items())
            if len(set(widths.values())) > 1]


def check_plan(sub, rows):
    """Every device drawn exactly as the netlist writes it (m fingers of its W and L, a resistor once
    at its L), with its body on the ring's net."""
    for r in rows:
        for u in r["units"]:
            if u["role"] is None:
                continue
            dev = sub["devices"][u["role"]]
            body = dev["nets"].get("b")
            if r["ring"] and body != r["ring_net"]:
                raise NetlistError(f"{_where(sub, dev)}: X{u['role']} body {body}, but row {r['name']}'s ring "
                                   f"is {r['ring_net']}")
            if u["geom"]["kind"] == "res" and abs(u["geom"]["length"] - dev["l"]) > 1e-6:
                raise NetlistError(f"{_where(sub, dev)}: X{u['role']} is drawn with l = {u['geom']['length']:g} "
                                   f"({u['geom']['nseg']} x {u['geom']['l']:g}), the netlist has L={dev['l']:g}")
    drawn = drawn_fingers(rows)
    want = schematic_fingers(sub)
    for key in sorted(set(drawn) | set(want), key=str):
        if drawn.get(key, 0) == want.get(key, 0):
            continue
        role = key[0]
        dev = sub["devices"][role]
        shown = ", ".join(_units(n, w, l) for (r, _, w, l), n in sorted(drawn.items(), key=str) if r == role)
        raise NetlistError(f"{_where(sub, dev)}: X{role} is {_units(want.get(key, 0) or dev['m'], dev['w'], dev['l'])} "
                           f"in the netlist, but the {sub['name']} plan draws {shown or 'nothing'}")


def _units(count, w, l):
    """'2 x W=1 L=5.61', or '24 units' for a device of fixed geometry."""
    return f"{count} x W={w:g} L={l:g}" if w or l else f"{count} units"


def load_plans(path):
    """PLANS of a design's layout.py; ValueError when the file is missing, does not import or has none."""
    module = load_module(path, "gibsize_design_layout", "the design's floor-plan file")
    plans = getattr(module, "PLANS", None)
    if not isinstance(plans, dict) or not all(callable(plan) for plan in plans.values()):
        raise ValueError(f"{path}: no PLANS table of cell name to plan function")
    return plans


def tcl(cell, netlist_path, plans):
    """The Magic Tcl for CELL, run from build/layout: draws it, writes ../gds and ../mag."""
    sub = read_subckt(netlist_path, cell)
    if cell not in plans:
        raise NetlistError(f"{netlist_path}:{sub['line']}: no floor plan for {cell} (plans: {', '.join(plans)})")
    rows = plans[cell](sub)
    check_plan(sub, rows)
    route.place_rows(rows)
    wires, tracks = route.route(rows)
    blocks = route.unit_blocks(rows) + route.ring_blocks(rows) + wires

    lines = [
        f"# {cell}: Magic Tcl written by gibsize.layout from {Path(netlist_path).name} and the design's plan",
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
