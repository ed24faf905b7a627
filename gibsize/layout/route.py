"""Place rows of units and route them: metal2 columns, metal1 tracks, metal2 spines.

The floor plan, bottom to top, is a stack of rows.  Each row of units sits inside a guard
ring (p+ taps for nfets and resistors, n+ taps in an n-well for pfets), and has two channels
of horizontal metal1 tracks, one below its ring and one above it:

    ... above-tracks of row i  |  below-tracks of row i+1 ...
    ---- ring of row i+1 ----
    row i+1: units side by side, centred on x = 0
    ---- ring of row i+1 ----
    above-tracks of row i+1 ...

A unit's terminal rises (drain, source, a resistor's top pad) or falls (gate, bottom pad) in
a metal2 column from a via1 on the terminal to a via1 on its net's track in that channel.
The track nearest the ring carries the ring's net and joins the ring at its left corner
(mcon on the ring's li).  A net with tracks in more than one channel gets a metal2 spine
right of everything, with a via1 on each of its tracks.  Metal1 runs only along x and
metal2 only along y outside the units, so wires of different nets cross but never touch.

All numbers are um on the 0.005 um grid; Magic reads them with the 'um' suffix."""

from .devices import VIA, VIA_EXT, gencell_call, snap

PITCH = 0.5          # track to track (metal1 0.26 wide, 0.24 apart)
TRACK = VIA          # metal1 track and metal2 column width
RING_GAP = 0.7       # unit outline to the ring's contact centre line
RING_TRACK = 0.55    # ring centre line to the nearest track
SET_GAP = 0.6        # between the last track of one channel and the first of the next
UNIT_GAP = {"nfet": 0.6, "pfet": 0.6, "res": 1.5}   # outline to outline within a row
NWELL_GROW = 0.4     # n-well beyond the n+ ring's centre line
SPINE_GAP = 0.8      # ring or track end to the first spine
SPINE_PITCH = 0.6


def um(v):
    return f"{snap(v):g}um"


def rect_cmd(x0, y0, x1, y1):
    return f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def place_rows(rows):
    """Give every unit its centre (x, y) and every row its ring and channel positions.

    rows: bottom-to-top list of {'name', 'ring': 'p'|'n', 'ring_net', 'units': [unit]},
    each unit {'name', 'geom' (from devices), 'nets'}.  Returns the same rows, filled in."""
    cursor = 0.3
    for row in rows:
        units = row["units"]
        widths = [2 * u["geom"]["half_x"] for u in units]
        gaps = [UNIT_GAP[u["geom"]["kind"]] for u in units[1:]]
        total = sum(widths) + sum(gaps)
        x = -total / 2
        for k, u in enumerate(units):
            u["x"] = snap(x + widths[k] / 2)
            x += widths[k] + (gaps[k] if k < len(gaps) else 0)
        half_y = max(u["geom"]["half_y"] for u in units)
        row["terms"] = terminals(row)
        row["below"] = track_order(row, "down")
        row["above"] = track_order(row, "up")
        ring_bot = snap(cursor + (len(row["below"]) - 1) * PITCH + RING_TRACK)
        row["y"] = snap(ring_bot + RING_GAP + half_y)
        for u in units:
            u["y"] = row["y"]
        ring_top = snap(row["y"] + half_y + RING_GAP)
        x_lo = min(u["x"] - u["geom"]["half_x"] for u in units) - RING_GAP
        x_hi = max(u["x"] + u["geom"]["half_x"] for u in units) + RING_GAP
        row["ring_box"] = (snap(x_lo), ring_bot, snap(x_hi), ring_top)
        row["below_y"] = {net: snap(ring_bot - RING_TRACK - k * PITCH) for k, net in enumerate(row["below"])}
        row["above_y"] = {net: snap(ring_top + RING_TRACK + k * PITCH) for k, net in enumerate(row["above"])}
        cursor = snap(ring_top + RING_TRACK + (len(row["above"]) - 1) * PITCH + SET_GAP)
        # terminals now in absolute coordinates
        row["terms"] = [(net, snap(x + row_x), snap(y + row["y"]), side, unit)
                        for net, x, y, side, unit, row_x in row["terms"]]
    return rows


def terminals(row):
    """(net, x, y, side, unit name, unit x) of every terminal of a row, y relative to the row.

    side 'up' goes to the channel above the row, 'down' to the one below."""
    out = []
    for u in row["units"]:
        g = u["geom"]
        if g["kind"] == "res":
            pads = g["pads"]
            x, y_bot, _ = pads[0]
            out.append((u["nets"]["p"], x, y_bot, "down", u["name"], u["x"]))
            x, y_bot, y_top = pads[-1]
            if len(pads) % 2:
                out.append((u["nets"]["n"], x, y_top, "up", u["name"], u["x"]))
            else:
                out.append((u["nets"]["n"], x, y_bot, "down", u["name"], u["x"]))
        else:
            for side in ("left", "right"):
                x, y = g[side]
                out.append((u["nets"][side], x, y, "up", u["name"], u["x"]))
            x, y = g["gate"]
            out.append((u["nets"]["gate"], x, y, "down", u["name"], u["x"]))
    return out


def track_order(row, side):
    """Nets of one channel of a row, nearest the ring first: the ring's net, then the others
    in the order of their leftmost terminal."""
    nets = [row["ring_net"]]
    for net, x, *_rest in sorted((t for t in row["terms"] if t[3] == side), key=lambda t: t[1] + t[5]):
        if net not in nets:
            nets.append(net)
    return nets


def route(rows):
    """The wiring of placed rows: one block per net (its columns, tracks, spine and vias),
    then one block per ring (its taps to the ring's net track).

    Returns (blocks, tracks): blocks is a list of (comment, [Tcl lines]); tracks maps a net
    to its metal1 track rectangles, for the port labels."""
    spans = {}      # (row index, side) -> {net: [x_min, x_max, y]}
    columns = {}    # net -> Tcl lines of its columns
    vias = {}       # net -> [(x, y)]
    for i, row in enumerate(rows):
        for side, ys in (("down", row["below_y"]), ("up", row["above_y"])):
            span = spans.setdefault((i, side), {})
            for net, y in ys.items():
                span[net] = [None, None, y]
            x_ring = row["ring_box"][0]
            span[row["ring_net"]][0] = span[row["ring_net"]][1] = x_ring
        for net, x, y, side, unit in row["terms"]:
            y_t = (row["above_y"] if side == "up" else row["below_y"])[net]
            span = spans[(i, side)][net]
            span[0] = x if span[0] is None else min(span[0], x)
            span[1] = x if span[1] is None else max(span[1], x)
            lo, hi = min(y, y_t), max(y, y_t)
            columns.setdefault(net, []).extend([
                f"# {unit}: metal2 column from the terminal's via at ({x:g}, {y:g}) to the track at "
                f"y = {y_t:g}; metal1 0.03 um past that via along y (via.5a)",
                rect_cmd(x - TRACK / 2, lo - VIA / 2 - VIA_EXT, x + TRACK / 2, hi + VIA / 2 + VIA_EXT),
                "paint metal2",
                rect_cmd(x - VIA / 2, y - VIA / 2 - VIA_EXT, x + VIA / 2, y + VIA / 2 + VIA_EXT),
                "paint metal1"])
            vias.setdefault(net, []).extend([(x, y), (x, y_t)])

    # spines: nets whose tracks lie in more than one channel, right of everything else
    channels = {}
    for key, span in spans.items():
        for net in span:
            channels.setdefault(net, []).append(key)
    spine_nets = sorted((n for n, c in channels.items() if len(c) > 1),
                        key=lambda n: min(spans[c][n][2] for c in channels[n]))
    x_right = max(r["ring_box"][2] for r in rows)
    for span in spans.values():
        for net, (xa, xb, y) in span.items():
            if net not in spine_nets:
                x_right = max(x_right, xb + VIA / 2 + VIA_EXT)
    spine_x = {net: snap(x_right + SPINE_GAP + k * SPINE_PITCH) for k, net in enumerate(spine_nets)}
    for net in spine_nets:
        for c in channels[net]:
            spans[c][net][1] = spine_x[net]
            vias[net].append((spine_x[net], spans[c][net][2]))

    blocks = []
    tracks = {}
    order = []
    for i, row in enumerate(rows):
        for net, *_rest in row["terms"]:
            if net not in order:
                order.append(net)
    for net in order:
        lines = list(columns.get(net, []))
        for (i, side), span in sorted(spans.items()):
            if net not in span:
                continue
            xa, xb, y = span[net]
            where = "below" if side == "down" else "above"
            box = (xa - VIA / 2 - VIA_EXT - 0.05, y - TRACK / 2, xb + VIA / 2 + VIA_EXT + 0.05, y + TRACK / 2)
            tracks.setdefault(net, []).append(box)
            lines += [f"# metal1 track {where} row {rows[i]['name']}, x = {xa:g} .. {xb:g} at y = {y:g}",
                      rect_cmd(*box), "paint metal1"]
        if net in spine_x:
            x = spine_x[net]
            ys = [spans[c][net][2] for c in channels[net]]
            lines += [f"# metal2 spine at x = {x:g} joining the tracks from y = {min(ys):g} to {max(ys):g}",
                      rect_cmd(x - TRACK / 2, min(ys) - VIA / 2 - VIA_EXT, x + TRACK / 2,
                               max(ys) + VIA / 2 + VIA_EXT), "paint metal2"]
        lines.append("# via1 (0.26 um: the cut and its metal) at each column end and spine crossing")
        lines += [rect_cmd(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2) + "; paint via1"
                  for x, y in sorted(set(vias.get(net, [])))]
        blocks.append((f"net {net}", lines))

    # ring taps: an mcon at the ring's left corners, metal1 up (down) to the ring net's track
    for row in rows:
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
            call = gencell_call(u["geom"])
            lines = []
            if call not in made:
                made[call] = f"cell{len(made)}"
                lines.append(f"set {made[call]} [magic::gencell_makecell {call}]")
            g = u["geom"]
            if g["kind"] == "res":
                what = (f"xhigh_po 0p35, {g['nseg']} segments of {g['l']:g} um in series, "
                        f"{u['nets']['p']} .. {u['nets']['n']}")
            else:
                what = (f"{g['kind']} W={g['w']:g} L={g['l']:g}, left strip {u['nets']['left']}, "
                        f"right strip {u['nets']['right']}, gate {u['nets']['gate']}")
            lines += [f"getcell ${made[call]} child 0 0 parent {um(u['x'])} {um(u['y'])}",
                      f"identify {u['name']}"]
            lines += res_straps(u) if g["kind"] == "res" else gate_patch(u)
            blocks.append((f"{u['name']}: {what}; centre at ({u['x']:g}, {u['y']:g})", lines))
    return blocks


def gate_patch(u):
    x0, y0, x1, y1 = u["geom"]["gate_pad"]
    a0, b0, a1, b1 = u["geom"]["top_pad"]
    return ["# metal1 from the bottom gate contact down to the gate's via1",
            rect_cmd(u["x"] + x0, u["y"] + y0, u["x"] + x1, u["y"] + y1), "paint metal1",
            "# metal1 over the top gate contact, to metal1's minimum area",
            rect_cmd(u["x"] + a0, u["y"] + b0, u["x"] + a1, u["y"] + b1), "paint metal1"]


def res_straps(u):
    """Metal1 straps that put a resistor unit's segments in series: top pads of segments
    1-2, 3-4, ..., bottom pads of 2-3, 4-5, ...; the chain starts at segment 1's bottom pad."""
    pads = u["geom"]["pads"]
    lines = []
    for k in range(len(pads) - 1):
        (xa, ybot, ytop), (xb, _, _) = pads[k], pads[k + 1]
        y = ytop if k % 2 == 0 else ybot
        lines += [f"# strap segment {k + 1} to {k + 2} at y = {y:g}",
                  rect_cmd(u["x"] + xa - 0.125, u["y"] + y - 0.15, u["x"] + xb + 0.125, u["y"] + y + 0.15),
                  "paint metal1"]
    return lines
