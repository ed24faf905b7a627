"""Place rows of units and route them: metal2 columns, metal1 trunks shared by the left-edge rule and
metal2 jumpers between channels.  All numbers are um on the 0.005 um grid."""

from .devices import PNP, PNP_BASE_Y, PNP_CENTRE, PNP_COLLECTOR_Y, PNP_PITCH, PNP_SIZE, VIA, VIA_EXT, gencell_call, snap

PITCH = 0.5          # track to track (metal1 0.26 wide, 0.24 apart)
TRACK = VIA          # metal1 track and metal2 column width
RING_GAP = 0.7       # unit outline to the ring's contact centre line
# A bent resistor's psdm reaches 0.2 um past its outline at the ends, which leaves 0.375 um to the
# ring's psdm at RING_GAP; KLayout's psdm.1 asks 0.38, so rows with resistors sit further in on
# both axes (a turned resistor's ends face along x).
RING_GAP_KIND = {"res": 0.75}
RING_TRACK = 0.55    # ring centre line to the nearest track
SET_GAP = 0.6        # between the last track of one channel and the first of the next
UNIT_GAP = {"nfet": 0.35, "pfet": 0.35, "res": 0.48, "mim": 1.5, "pnp": 1.5}   # outline to outline in a row
MIXED_GAP = 1.0      # between units of two kinds (a resistor beside an nfet)
END_GAP = 1.3        # between a turned resistor's ends and its neighbour (urpm.2 asks 0.84 um of urpm)
NWELL_GROW = 0.4     # n-well beyond the n+ ring's centre line
TRUNK_END = VIA / 2 + VIA_EXT + 0.05   # a trunk's metal1 beyond its outermost via
TRUNK_GAP = 2 * TRUNK_END + 0.15       # span end to span start of two trunks on one track
CLEAR = 0.45         # a jumper's centre line to another net's metal2 column
CLEAR_PAD = 0.5      # ... to a MiM plate's metal2 pad (0.4 um wide)
JUMP_STEP = 0.05     # search step of a jumper's x


def um(v):
    return f"{snap(v):g}um"


def rect_cmd(x0, y0, x1, y1):
    return f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def level(key):
    """Height order of a channel (row index, 'down' or 'up'); row i itself is at 3 i + 1."""
    i, side = key
    return 3 * i + (0 if side == "down" else 2)


def place_rows(rows):
    """Give every unit its centre (x, y), every row its ring and every channel its trunks.

    rows: bottom-to-top list of {'name', 'ring': 'p'|'n', 'ring_net', 'units': [unit]},
    each unit {'name', 'geom' (from devices), 'nets'}.  Returns the same rows, filled in:
    'below_y' and 'above_y' map a net to its track's y, 'spans' maps 'down' and 'up' to
    {net: [x_min, x_max]}, and 'jumpers' lists the jumpers that leave the row's channels upwards."""
    check_rows(rows)

    # units side by side, centred on x = 0
    for row in rows:
        units = row["units"]
        widths = [2 * u["geom"]["half_x"] for u in units]
        gaps = [unit_gap(a["geom"], b["geom"]) for a, b in zip(units, units[1:])]
        x = -(sum(widths) + sum(gaps)) / 2
        for k, u in enumerate(units):
            u["x"] = snap(x + widths[k] / 2)
            x += widths[k] + (gaps[k] if k < len(gaps) else 0)
        gap_x = max(RING_GAP_KIND.get(u["geom"]["kind"], RING_GAP) for u in units)
        row["x_lo"] = snap(min(u["x"] - u["geom"]["half_x"] for u in units) - gap_x)
        row["x_hi"] = snap(max(u["x"] + u["geom"]["half_x"] for u in units) + gap_x)
        row["terms"] = [(net, snap(x + row_x), y, side, unit, via)
                        for net, x, y, side, unit, row_x, via in terminals(row)]

    # trunks: from the first to the last pin of each net in each channel
    spans = {}
    for i, row in enumerate(rows):
        for side in ("down", "up"):
            spans[(i, side)] = {row["ring_net"]: [row["x_lo"], row["x_lo"]]} if row["ring"] else {}
        for net, x, _y, side, *_rest in row["terms"]:
            span = spans[(i, side)].setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
    jumpers = plan_jumpers(rows, spans)
    tracks = {key: left_edge(span, rows[key[0]]["ring_net"] if rows[key[0]]["ring"] else None)
              for key, span in spans.items()}

    # rows and channels bottom to top
    cursor = 0.3
    for i, row in enumerate(rows):
        below, above = tracks[(i, "down")], tracks[(i, "up")]
        half_y = max(u["geom"]["half_y"] for u in row["units"])
        gap_y = max(RING_GAP_KIND.get(u["geom"]["kind"], RING_GAP) for u in row["units"])
        ring_bot = snap(cursor + (count(below) - 1) * PITCH + RING_TRACK)
        row["y"] = snap(ring_bot + gap_y + half_y)
        for u in row["units"]:
            u["y"] = row["y"]
        ring_top = snap(row["y"] + half_y + gap_y)
        row["ring_box"] = (row["x_lo"], ring_bot, row["x_hi"], ring_top)   # the outline's box when ring-less
        row["below_y"] = {net: snap(ring_bot - RING_TRACK - k * PITCH) for net, k in below.items()}
        row["above_y"] = {net: snap(ring_top + RING_TRACK + k * PITCH) for net, k in above.items()}
        row["spans"] = {"down": spans[(i, "down")], "up": spans[(i, "up")]}
        row["jumpers"] = [j for j in jumpers if j[2][0] == i]
        cursor = snap(ring_top + RING_TRACK + (count(above) - 1) * PITCH + SET_GAP)
        row["terms"] = [(net, x, snap(y + row["y"]), side, unit, via) for net, x, y, side, unit, via in row["terms"]]
    return rows


def check_rows(rows):
    """ValueError naming the row (by name, else by its place from the bottom) of a floor plan that
    is no list of rows of placeable units."""
    if not isinstance(rows, list) or not rows:
        raise ValueError("the floor plan is no list of rows")
    for k, row in enumerate(rows):
        name = row.get("name") if isinstance(row, dict) else None
        where = f"row {name}" if name else f"row {k + 1} from the bottom"
        if not isinstance(row, dict) or not name or not isinstance(row.get("units"), list):
            raise ValueError(f"{where}: no name or no list of units")
        if not row["units"]:
            raise ValueError(f"{where} has no units")
        if row.get("ring") not in (None, "p", "n") or (row.get("ring") and not row.get("ring_net")):
            raise ValueError(f"{where}: ring {row.get('ring')!r} with net {row.get('ring_net')!r}")
        for unit in row["units"]:
            geom = unit.get("geom") if isinstance(unit, dict) else None
            if not isinstance(geom, dict) or geom.get("kind") not in UNIT_GAP or not isinstance(unit.get("nets"), dict):
                raise ValueError(f"{where}: unit {unit.get('name') if isinstance(unit, dict) else unit!r} "
                                 "has no geometry or nets")
            if unit.get("gate_side", "down") != "down" and not (unit.get("gate_side") == "up" and geom.get("turn")):
                raise ValueError(f"{where}: unit {unit['name']!r} takes its gate {unit['gate_side']}, which only "
                                 "a turned mosfet's gate can")


def unit_gap(left, right):
    if left["kind"] != right["kind"]:
        return MIXED_GAP
    if left["kind"] == "res" and (left["turn"] or right["turn"]):
        return END_GAP
    return UNIT_GAP[left["kind"]]


def count(tracks):
    return max(tracks.values()) + 1 if tracks else 0


def left_edge(spans, first=None):
    """{net: track index} for trunks SPANS {net: [x_min, x_max]} of one channel, index 0 nearest the
    ring: leftmost trunk first, each on the lowest track whose last trunk ends TRUNK_GAP before it
    starts.  FIRST (the ring's net) takes track 0 ahead of the others, and the pads of one-pin nets
    come next, so that their columns stay short and no trunk runs past them."""
    order = sorted(spans, key=lambda net: (net != first, spans[net][1] > spans[net][0], spans[net][0], spans[net][1], net))
    ends = []
    out = {}
    for net in order:
        start, end = spans[net]
        if end < start:
            raise ValueError(f"trunk of {net} ends at {end:g} before it starts at {start:g}")
        k = next((k for k, last in enumerate(ends) if start - last >= TRUNK_GAP - 1e-9), len(ends))
        if k == len(ends):
            ends.append(end)
        ends[k] = end
        out[net] = k
    return out


def plan_jumpers(rows, spans):
    """[(net, x, low channel, high channel)]: one metal2 jumper between each two channels of a net
    that follow each other upwards, except across a row whose ring carries the net.  Each trunk
    is stretched to its jumpers."""
    keys = {}
    for key in sorted(spans, key=level):
        for net in spans[key]:
            keys.setdefault(net, []).append(key)
    jumpers = []
    for net, chain in keys.items():
        for low, high in zip(chain, chain[1:]):
            if low[0] == high[0] and rows[low[0]]["ring"] and rows[low[0]]["ring_net"] == net:
                continue
            x = jumper_x(rows, spans, jumpers, net, low, high)
            for key in (low, high):
                span = spans[key][net]
                span[0], span[1] = min(span[0], x), max(span[1], x)
            jumpers.append((net, x, low, high))
    return jumpers


def jumper_x(rows, spans, jumpers, net, low, high):
    """The x of NET's jumper from channel LOW to HIGH: clear of every metal2 column in the rows that
    those channels belong to (or exactly on one of the net's own), of the MiM and pnp arrays and the
    matched groups that it crosses and of other nets' jumpers beside it, and the one that stretches the two trunks least
    (nearest the middle of their overlap)."""
    bottom, top = level(low), level(high)
    blocked = []
    own = set()
    for i in range(low[0], high[0] + 1):
        for other, x, _y, side, _unit, via in rows[i]["terms"]:
            if level((i, side)) < bottom and 3 * i + 1 < bottom or level((i, side)) > top and 3 * i + 1 > top:
                continue    # a column that ends short of the jumper's channels
            clear = CLEAR_PAD if via == "m2" else CLEAR
            blocked.append((x - clear, x + clear, x if other == net and via != "m2" else None))
        if bottom < 3 * i + 1 < top:
            blocked += [(u["x"] - u["geom"]["half_x"] - CLEAR, u["x"] + u["geom"]["half_x"] + CLEAR, None)
                        for u in rows[i]["units"] if u["geom"]["kind"] in ("mim", "pnp") or u.get("matched")]
    for other, x, a, b in jumpers:
        if level(a) <= top and level(b) >= bottom:
            blocked.append((x - CLEAR, x + CLEAR, x if other == net else None))
    (a0, a1), (b0, b1) = spans[low][net], spans[high][net]
    middle = (max(a0, b0) + min(a1, b1)) / 2

    def stretch(x):
        return (round(max(0, a0 - x) + max(0, x - a1) + max(0, b0 - x) + max(0, x - b1), 3), abs(x - middle))

    # the whole width of the rows between, so that a wide array or matched group can be gone round
    edges = [x for i in range(low[0], high[0] + 1) for x in (rows[i]["x_lo"], rows[i]["x_hi"])]
    left = min(a0, b0, *edges) - 2
    right = max(a1, b1, *edges) + 2
    grid = [snap(left + k * JUMP_STEP) for k in range(int((right - left) / JUMP_STEP) + 1)]
    grid += [same for *_, same in blocked if same is not None]
    free = [x for x in grid if not any(p < x < q and x != same for p, q, same in blocked)]
    if not free:
        raise ValueError(f"no free x for a jumper of {net} from row {rows[low[0]]['name']} to row "
                         f"{rows[high[0]]['name']}")
    return min(free, key=stretch)


def terminals(row):
    """(net, x, y, side, unit name, unit x, via) of every terminal of a row, y relative to the row.

    side 'up' goes to the channel above the row, 'down' to the one below; via is what joins the
    terminal to its metal2 column: 'via1' from metal1, 'li' from li1 (mcon, metal1, via1), or
    'm2' where the unit's own wiring ends on metal2."""
    out = []
    for u in row["units"]:
        g = u["geom"]
        if g["kind"] == "res":
            (xa, ya), (xb, yb) = g["pads"]
            out.append((u["nets"]["p"], xa, ya, "up" if ya > 0 else "down", u["name"], u["x"], "li"))
            out.append((u["nets"]["n"], xb, yb, "up" if yb > 0 else "down", u["name"], u["x"], "li"))
        elif g["kind"] == "mim":
            for plate in ("top", "bottom"):
                x, y = g[plate]
                out.append((u["nets"][plate], x, y, "up" if y > 0 else "down", u["name"], u["x"], "m2"))
        elif g["kind"] == "pnp":
            for net, x, y in pnp_terminals(u):
                out.append((net, x, y, "up", u["name"], u["x"], "m2"))
        else:
            for side in ("left", "right"):
                x, y = g[side]
                out.append((u["nets"][side], x, y, "down" if y < 0 else "up", u["name"], u["x"],
                            "via1x" if g["turn"] else "via1"))
            x, y = g["gate"]
            out.append((u["nets"]["gate"], x, y, u.get("gate_side", "down"), u["name"], u["x"], "via1"))
    return out


def track_y(row, side, net):
    """y of NET's trunk in ROW's channel above ('up') or below ('down')."""
    return (row["above_y"] if side == "up" else row["below_y"])[net]


def route(rows):
    """The wiring of placed rows: one block per net (its columns, trunks, jumpers and vias),
    then one block per ring (its taps to the ring net's track).

    Returns (blocks, tracks): blocks is a list of (comment, [Tcl lines]); tracks maps a net
    to its metal1 trunk rectangles, for the port labels."""
    columns = {}    # net -> Tcl lines of its columns
    vias = {}       # net -> [(x, y)]
    for row in rows:
        for net, x, y, side, unit, via in row["terms"]:
            y_t = track_y(row, side, net)
            # a turned unit's strips lie 0.44 um apart at L = 0.15, so their vias take their metal
            # along x, and the column stops flush with the via
            end = VIA / 2 + (0 if via == "via1x" else VIA_EXT)
            lo = y - end if y <= y_t else y_t - VIA / 2 - VIA_EXT
            hi = y + end if y > y_t else y_t + VIA / 2 + VIA_EXT
            lines = columns.setdefault(net, [])
            lines += [f"# {unit}: metal2 column from ({x:g}, {y:g}) to the track at y = {y_t:g}",
                      rect_cmd(x - TRACK / 2, lo, x + TRACK / 2, hi), "paint metal2"]
            if via == "via1x":
                lines += ["# metal1 and metal2 0.03 um past the via along x (via.5a, m2.5)",
                          rect_cmd(x - VIA / 2 - VIA_EXT, y - VIA / 2, x + VIA / 2 + VIA_EXT, y + VIA / 2),
                          "paint metal1", "paint metal2"]
                vias.setdefault(net, []).append((x, y))
            if via == "li":
                lines += ["# mcon on the li1 end, metal1 0.26 x 0.6 around it",
                          rect_cmd(x - 0.085, y - 0.085, x + 0.085, y + 0.085), "paint mcon",
                          rect_cmd(x - 0.13, y - 0.3, x + 0.13, y + 0.3), "paint metal1"]
            if via in ("li", "via1"):
                lines += ["# metal1 0.03 um past the via along y (via.5a)",
                          rect_cmd(x - VIA / 2, y - VIA / 2 - VIA_EXT, x + VIA / 2, y + VIA / 2 + VIA_EXT),
                          "paint metal1"]
                vias.setdefault(net, []).append((x, y))
            vias.setdefault(net, []).append((x, y_t))

    jumps = {}      # net -> Tcl lines of its jumpers
    for row in rows:
        for net, x, low, high in row["jumpers"]:
            y_low = track_y(rows[low[0]], low[1], net)
            y_high = track_y(rows[high[0]], high[1], net)
            jumps.setdefault(net, []).extend([
                f"# metal2 jumper at x = {x:g} from the track at y = {y_low:g} to y = {y_high:g}",
                rect_cmd(x - TRACK / 2, y_low - VIA / 2 - VIA_EXT, x + TRACK / 2, y_high + VIA / 2 + VIA_EXT),
                "paint metal2"])
            vias.setdefault(net, []).extend([(x, y_low), (x, y_high)])

    blocks = []
    tracks = {}
    order = []
    for row in rows:
        for net, *_rest in row["terms"]:
            if net not in order:
                order.append(net)
        if row["ring"] and row["ring_net"] not in order:
            order.append(row["ring_net"])
    for net in order:
        lines = list(columns.get(net, []))
        for row in rows:
            for side, ys in (("down", row["below_y"]), ("up", row["above_y"])):
                if net not in ys:
                    continue
                xa, xb = row["spans"][side][net]
                y = ys[net]
                where = "below" if side == "down" else "above"
                box = (xa - TRUNK_END, y - TRACK / 2, xb + TRUNK_END, y + TRACK / 2)
                tracks.setdefault(net, []).append(box)
                lines += [f"# metal1 trunk {where} row {row['name']}, x = {xa:g} .. {xb:g} at y = {y:g}",
                          rect_cmd(*box), "paint metal1"]
        lines += jumps.get(net, [])
        lines.append("# via1 (0.26 um: the cut and its metal) at each column end and jumper end")
        lines += [rect_cmd(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2) + "; paint via1"
                  for x, y in sorted(set(vias.get(net, [])))]
        blocks.append((f"net {net}", lines))

    # ring taps: an mcon at the ring's left corners, metal1 up (down) to the ring net's track
    for row in rows:
        if not row["ring"]:
            continue
        x0, y0, _x1, y1 = row["ring_box"]
        net = row["ring_net"]
        lines = []
        for y_ring, y_track in ((y0, row["below_y"][net]), (y1, row["above_y"][net])):
            lines += [
                f"# corner ({x0:g}, {y_ring:g}): li pad, mcon, metal1 to the {net} track at y = {y_track:g}",
                rect_cmd(x0 - 0.165, y_ring - 0.165, x0 + 0.165, y_ring + 0.165), "paint locali",
                rect_cmd(x0 - TRACK / 2, min(y_ring, y_track) - 0.145, x0 + TRACK / 2,
                         max(y_ring, y_track) + 0.145), "paint metal1",
                rect_cmd(x0 - 0.085, y_ring - 0.085, x0 + 0.085, y_ring + 0.085), "paint mcon",
            ]
        blocks.append((f"row {row['name']}: ring taps to {net}", lines))
    return blocks, tracks


def ring_blocks(rows):
    """Guard rings, drawn by the kit's own guard_ring_draw on each ring's contact centre line."""
    blocks = []
    for row in rows:
        if not row["ring"]:
            continue
        x0, y0, x1, y1 = row["ring_box"]
        if row["ring"] == "p":
            what, types = "p+ taps (ptap) in the substrate", "psc psd"
            pre = []
        else:
            what, types = "n+ taps (ntap) in the n-well", "nsc nsd"
            g = NWELL_GROW
            pre = [f"# n-well over the row and its ring, {g:g} um beyond the ring's centre line",
                   rect_cmd(x0 - g, y0 - g, x1 + g, y1 + g), "paint nwell"]
        blocks.append((
            f"row {row['name']}: guard ring of {what} to {row['ring_net']}; "
            f"the box is the ring's contact centre line",
            pre + ["tech unlock *", rect_cmd(x0, y0, x1, y1), f"sky130::guard_ring_draw {types}",
                   "tech revert"]))
    return blocks


def unit_blocks(rows):
    """One block per unit: the generator call (one cell per distinct size) and its placement."""
    blocks = []
    made = {}
    for row in rows:
        for u in row["units"]:
            g = u["geom"]
            if g["kind"] == "pnp":
                blocks.append(pnp_block(u))
                continue
            call = gencell_call(g)
            lines = []
            if call not in made:
                made[call] = f"cell{len(made)}"
                lines.append(f"set {made[call]} [magic::gencell_makecell {call}]")
            if g["kind"] == "res":
                what = (f"xhigh_po 0p35 bent into {g['nseg']} segments of {g['l']:g} um (l = {g['length']:g}), "
                        f"{u['nets']['p']} .. {u['nets']['n']}" + (f", turned {g['turn']}" if g["turn"] else ""))
            elif g["kind"] == "mim":
                what = f"MiM {g['w']:g} x {g['l']:g} um, top plate {u['nets']['top']}, bottom {u['nets']['bottom']}"
            elif g["turn"]:
                what = (f"{g['kind']} W={g['w']:g} L={g['l']:g}, turned {g['turn']}, top strip {u['nets']['left']}, "
                        f"bottom strip {u['nets']['right']}, gate {u['nets']['gate']}")
            else:
                what = (f"{g['kind']} W={g['w']:g} L={g['l']:g}, left strip {u['nets']['left']}, "
                        f"right strip {u['nets']['right']}, gate {u['nets']['gate']}")
            turn = f" {g['turn']}" if g.get("turn") else ""
            lines += [f"getcell ${made[call]}{turn} child 0 0 parent {um(u['x'])} {um(u['y'])}",
                      f"identify {u['name']}"]
            if g["kind"] == "mim":
                lines += mim_stubs(u)
            elif g["kind"] != "res":
                lines += gate_patch(u)
            blocks.append((f"{u['name']}: {what}; centre at ({u['x']:g}, {u['y']:g})", lines))
    return blocks


def gate_patch(u):
    x0, y0, x1, y1 = u["geom"]["gate_pad"]
    a0, b0, a1, b1 = u["geom"]["top_pad"]
    return ["# metal1 from the bottom gate contact down to the gate's via1",
            rect_cmd(u["x"] + x0, u["y"] + y0, u["x"] + x1, u["y"] + y1), "paint metal1",
            "# metal1 over the top gate contact, to metal1's minimum area",
            rect_cmd(u["x"] + a0, u["y"] + b0, u["x"] + a1, u["y"] + b1), "paint metal1"]


def mim_stubs(u):
    """Both plates down to metal2 on the south side (north when the unit is turned 180).  The top
    plate leaves on metal4 (never east, where it would merge with the bottom plate's own metal4
    strip) onto a metal3 island kept 1.4 um off the capm; the bottom plate leaves on a metal3 tongue."""
    h = u["geom"]["w"] / 2
    x, y = u["x"], u["y"]
    xt, xb = u["geom"]["top"][0], u["geom"]["bottom"][0]
    turn = u["geom"].get("turn", 0)
    if turn:
        xt, xb = -xt, -xb

    def box(x0, y0, x1, y1):
        # offsets drawn for the unturned unit, turned with it about its centre
        if turn:
            x0, y0, x1, y1 = -x1, -y1, -x0, -y0
        return rect_cmd(x + x0, y + y0, x + x1, y + y1)

    return [
        "# bottom plate: metal3 tongue, via2, metal2 pad",
        box(xb - 0.3, -h - 1.2, xb + 0.3, -h - 0.1), "paint metal3",
        box(xb - 0.14, -h - 0.99, xb + 0.14, -h - 0.71), "paint via2",
        box(xb - 0.2, -h - 1.05, xb + 0.2, -h - 0.65), "paint metal2",
        "# top plate: metal4 to the edge, via3 to a metal3 island, via2, metal2 pad",
        box(xt - 0.4, -h - 2.75, xt + 0.4, -h + 0.3), "paint metal4",
        box(xt - 0.4, -h - 2.8, xt + 0.4, -h - 1.4), "paint metal3",
        box(xt - 0.16, -h - 2.56, xt + 0.16, -h - 2.24), "paint via3",
        box(xt - 0.14, -h - 1.89, xt + 0.14, -h - 1.61), "paint via2",
        box(xt - 0.2, -h - 1.95, xt + 0.2, -h - 1.55), "paint metal2",
    ]


def _pnp_columns(u):
    """{(column, net): x offset} of the emitter columns: one a net, two nets of a column 1.6 um apart."""
    grid = u["geom"]["grid"]
    emitter = u["nets"]["emitter"]
    out = {}
    for c in range(u["geom"]["columns"]):
        nets = []
        for r in range(u["geom"]["rows"]):
            if emitter[grid[r][c]] not in nets:
                nets.append(emitter[grid[r][c]])
        if len(nets) > 2:
            raise ValueError(f"{u['name']}: column {c} has emitters on {len(nets)} nets; at most 2 are routed")
        offsets = [0.0] if len(nets) == 1 else [-0.8, 0.8]
        out.update({(c, net): dx for net, dx in zip(nets, offsets)})
    return out


def _pnp_origin(u, r, c):
    g = u["geom"]
    return u["x"] + g["x0"] + c * PNP_PITCH, u["y"] + g["y0"] + r * PNP_PITCH


def _pnp_top(u):
    g = u["geom"]
    return g["y0"] + (g["rows"] - 1) * PNP_PITCH + PNP_SIZE + 0.3


def _pnp_spine(u):
    g = u["geom"]
    return g["x0"] + (g["columns"] - 1) * PNP_PITCH + 6.0


def pnp_terminals(u):
    """(net, x, y) relative to the array's centre: the top end of each emitter column and of the
    common net's spine."""
    g = u["geom"]
    out = [(net, snap(g["x0"] + c * PNP_PITCH + PNP_CENTRE + dx), snap(_pnp_top(u)))
           for (c, net), dx in _pnp_columns(u).items()]
    out.append((u["nets"]["common"], snap(_pnp_spine(u)), snap(_pnp_top(u))))
    return out


def pnp_block(u):
    """The generator's array of pnp units and its wiring: a via1 on every emitter's metal1 square to
    its net's metal2 column; along each row one metal1 bus over the base ring's and the collector
    ring's top sides (mcons on both), joined by a metal2 spine at the right."""
    g = u["geom"]
    grid, emitter, common = g["grid"], u["nets"]["emitter"], u["nets"]["common"]
    x0, y0 = _pnp_origin(u, 0, 0)
    lines = ["# the kit's pnp, placed by its generator as one array (lower left at the box)",
             rect_cmd(x0, y0, x0, y0),
             f"magic::gencell sky130::{PNP} {u['name']} nx {g['columns']} ny {g['rows']}",
             "# emitter nets, top row first:"]
    lines += ["#   " + " ".join(f"{emitter[role]:<4}" for role in line).rstrip() for line in reversed(grid)]
    columns = _pnp_columns(u)
    top = u["y"] + _pnp_top(u)
    for (c, net), dx in columns.items():
        x = x0 + c * PNP_PITCH + PNP_CENTRE + dx
        rows = [r for r in range(g["rows"]) if emitter[grid[r][c]] == net]
        y_low = _pnp_origin(u, rows[0], c)[1] + PNP_CENTRE
        lines += [f"# emitters of column {c} on {net}: metal2 column, via1 on each",
                  rect_cmd(x - TRACK / 2, y_low - VIA / 2 - VIA_EXT, x + TRACK / 2, top + VIA / 2 + VIA_EXT),
                  "paint metal2"]
        for r in rows:
            y = _pnp_origin(u, r, c)[1] + PNP_CENTRE
            lines.append(rect_cmd(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2) + "; paint via1")
    spine = u["x"] + _pnp_spine(u)
    right = x0 + (g["columns"] - 1) * PNP_PITCH + PNP_SIZE
    lines.append(f"# bases and collectors: a metal1 bus a row, mcons on both rings, joined to {common} by a "
                 "metal2 spine")
    for r in range(g["rows"]):
        _, oy = _pnp_origin(u, r, 0)
        lines += [rect_cmd(x0 + 0.3, oy + 5.43, right - 0.3, oy + 6.5), "paint metal1"]
        for c in range(g["columns"]):
            ox, _ = _pnp_origin(u, r, c)
            for dx in (2.0, 3.35, 4.7):
                lines.append(rect_cmd(ox + dx - 0.085, oy + PNP_BASE_Y - 0.085, ox + dx + 0.085,
                                      oy + PNP_BASE_Y + 0.085) + "; paint mcon")
            for dx in (1.35, 5.35):
                lines.append(rect_cmd(ox + dx - 0.085, oy + PNP_COLLECTOR_Y - 0.085, ox + dx + 0.085,
                                      oy + PNP_COLLECTOR_Y + 0.085) + "; paint mcon")
        lines.append(rect_cmd(spine - VIA / 2, oy + 5.965 - VIA / 2, spine + VIA / 2, oy + 5.965 + VIA / 2)
                     + "; paint via1")
    y_low = _pnp_origin(u, 0, 0)[1] + 5.965
    lines += [rect_cmd(spine - TRACK / 2, y_low - VIA / 2 - VIA_EXT, spine + TRACK / 2, top + VIA / 2 + VIA_EXT),
              "paint metal2"]
    return (f"{u['name']}: {g['rows']} x {g['columns']} pnp_05v5 units at {PNP_PITCH:g} um, centre at "
            f"({u['x']:g}, {u['y']:g})", lines)
