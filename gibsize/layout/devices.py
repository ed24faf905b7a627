"""Units that Magic's sky130 device generators draw, and where their terminals land.

A unit is one generator cell: a one-finger nfet or pfet (nf 1, guard 0, gate contacts at top
and bottom), a res_xhigh_po_0p35 bent into nx segments (snake 1), a square cap_mim_m3_1, or
the generator's array of the kit's pnp.  The offsets below were read off cells that Magic
8.3.629 drew from sky130A.tcl; for a mosfet of W x L, centred on its origin,

    source/drain contact strips  x = +-(L/2 + 0.145), metal1 over y = +-W/2
    gate contacts (poly)         y = +-(W/2 + GATE_GAP + 0.085), GATE_GAP 0.19 (nfet), 0.235 (pfet)

The lvt generators draw the same offsets and add an lvtn implant 0.18 um beyond the gate.
Resistor segments are 0.83 um apart and end in li1 strips with no mcon.  All lengths in um;
the layout's grid is 0.005 um."""

import math

GRID = 0.005
# The generators centre what they draw, so a drawn W, L or resistor segment lands on twice the grid:
# a W of 1.72447 um is drawn 1.72, and a segment an odd number of 0.005 um steps long extracts up
# to 0.12 um longer a bend.
SIZE_GRID = 0.01
GATE_GAP = {"nfet": 0.19, "pfet": 0.235}
RES_PITCH = 0.83        # centre to centre of xhigh_po 0p35 segments with nx > 1
VIA = 0.26              # a via1 as Magic draws it (cut 0.15 + 2 x 0.055 of metal)
VIA_EXT = 0.03          # metal beyond a via1 in the direction a wire leaves it (via.5a)

KIND = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
    "sky130_fd_pr__res_xhigh_po_0p35": "res",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": "pnp",
}

# mosfets whose generators draw the same source and drain strips
MOSFETS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
)
MIN_W = 0.42
LEAST_L = 0.15
MIN_L = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}     # lmin of the kit's generator; LEAST_L for the others
MIM_LEAST, MIM_MOST = 2.0, 30.0                    # side of a square MiM unit
DIFF_EXTENSION = 0.29   # gate edge to the outer edge of each diffusion strip (sky130A.tcl diff_extension)


def snap(value):
    """Nearest point of the 0.005 um grid."""
    return round(round(value / GRID) * GRID, 3)


def check_size(model, w, l):
    least = MIN_L.get(model, LEAST_L)
    if w < MIN_W or l < least:
        raise ValueError(f"{model} W={w:g} L={l:g} is under the kit's minimum {MIN_W:g} x {least:g}")


def mos_unit(model, w, l, turn=0):
    """Outline and terminal offsets of a one-finger mosfet unit of MODEL, relative to its centre.

    half_x: half the diffusion width; half_y: half the height with gate contacts and the
    gate's via; left/right: (x, y) of the via1 on each diffusion strip; gate: (x, y) of the
    via1 under the bottom gate contact; gate_pad: the metal1 patch joining that via to the
    generator's gate contact (x0, y0, x1, y1).  TURN 90 places the unit turned clockwise, its
    channel along y: the left strip on top, the right strip below, the gate's via on the left."""
    if turn not in (0, 90):
        raise ValueError(f"mosfet turned by {turn}: only 0 and 90 are drawn")
    if model not in MOSFETS:
        raise ValueError(f"{model}: no mosfet generator (mosfets: {', '.join(MOSFETS)})")
    check_size(model, w, l)
    kind = KIND[model]
    gap = GATE_GAP[kind]
    pad_y = w / 2 + gap + 0.085            # centre of the bottom gate contact, below the centre
    via_y = pad_y + 0.1                    # the gate via sits 0.1 further out, clear of the strips
    strip_x = l / 2 + 0.145
    unit = {
        "kind": kind, "model": model, "w": w, "l": l, "turn": turn,
        "half_x": snap(l / 2 + 0.29),
        "half_y": snap(via_y + VIA / 2 + VIA_EXT),
        "left": (snap(-strip_x), 0.0),
        "right": (snap(strip_x), 0.0),
        "gate": (0.0, snap(-via_y)),
        "gate_pad": (snap(-VIA / 2), snap(-via_y - VIA / 2 - VIA_EXT), snap(VIA / 2), snap(-pad_y)),
        # metal1 over the top gate contact, which no wire reaches: the generator's pad alone
        # (0.29 x 0.23 um at L = 0.15) is under metal1's minimum area of 0.083 um2 (met1.6)
        "top_pad": (-0.145, snap(pad_y - 0.115), 0.145, snap(pad_y + 0.215)),
    }
    if turn:
        # clockwise: (x, y) -> (y, -x)
        unit["half_x"], unit["half_y"] = unit["half_y"], unit["half_x"]
        for name in ("left", "right", "gate"):
            x, y = unit[name]
            unit[name] = (snap(y), snap(-x))
        for name in ("gate_pad", "top_pad"):
            x0, y0, x1, y1 = unit[name]
            unit[name] = (snap(y0), snap(-x1), snap(y1), snap(-x0))
    return unit


def junction(model, w, l):
    """Drain and source area (um2) and perimeter (um) of one unit of MODEL, W x L, as Magic
    extracts them: {'ad', 'as', 'pd', 'ps'}.

    The perimeter includes the edge under the gate, as ext2spice writes it and as the kit's
    models read it (permod = 1)."""
    if model not in MOSFETS:
        raise ValueError(f"{model}: no junction rule (mosfets: {', '.join(MOSFETS)})")
    check_size(model, w, l)
    area = w * DIFF_EXTENSION
    perimeter = 2 * (w + DIFF_EXTENSION)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


# res_xhigh_po_0p35 drawn by the generator with snake 1: one device whose extracted l is
# N*s + BEND*(N - 1) + ENDS for N segments of s (Magic 8.3.629, N = 2 ... 42, s = 10.37 ... 25)
BEND = 0.13
ENDS = 1.20
MOST_SEGMENT = 25.0     # longest segment the layout draws
LEAST_SEGMENT = 10.0


def bent_length(n, s):
    """Extracted l of a bent xhigh_po of N segments of S um."""
    return round(n * s + BEND * (n - 1) + ENDS, 4)


def snap_size(value):
    """Nearest point of the grid of drawn sizes (SIZE_GRID)."""
    return round(round(value / SIZE_GRID) * SIZE_GRID, 3)


def on_size_grid(value):
    return abs(value - snap_size(value)) < 1e-6


def fewest_segments(length):
    """The fewest segments, each at most MOST_SEGMENT, for a bent resistor of LENGTH um."""
    return max(2, math.ceil((length - ENDS + BEND) / (MOST_SEGMENT + BEND) - 1e-9))


def bent_segments(length, longest=MOST_SEGMENT):
    """(N, s) of the bent device whose extracted l is exactly LENGTH, with the fewest segments that
    give s on the size grid, at least LEAST_SEGMENT and at most LONGEST; None when no such device
    exists."""
    n = fewest_segments(length)
    while True:
        s = (length - ENDS - BEND * (n - 1)) / n
        if s < LEAST_SEGMENT - 1e-9:
            return None
        if on_size_grid(s) and s <= longest + 1e-9:
            return n, snap_size(s)
        n += 1


def drawn_length(length):
    """LENGTH if a bent device extracts exactly that; else the nearest that one of the fewest segments
    extracts (the l that cells carry, so that the schematic and the extraction agree)."""
    if length < 2 * LEAST_SEGMENT + BEND + ENDS:
        raise ValueError(f"resistor of {length:g} um: shorter than two segments of {LEAST_SEGMENT:g} um")
    if bent_segments(length):
        return round(length, 4)
    n = fewest_segments(length)
    return bent_length(n, snap_size((length - ENDS - BEND * (n - 1)) / n))


def res_unit(w, s, n, turn=0):
    """Outline and terminal pads of a bent xhigh_po of N segments of S um, centred on its origin.

    pads: [(x, y)] of the li1 contact strips' centres, first segment then last; each gets an mcon
    and metal1 from the layout.  With an odd N the ends land bottom left and top right, with an
    even N both at the bottom.  TURN 90 or 270 places the device turned clockwise by that angle
    (Magic's getcell orientation), its segments along x."""
    if turn not in (0, 90, 270):
        raise ValueError(f"bent resistor turned by {turn}: only 0, 90 and 270 are drawn")
    if abs(w - 0.35) > 1e-9:
        raise ValueError(f"res_xhigh_po width {w}: only the 0p35 generator is drawn")
    if n < 2:
        raise ValueError(f"bent resistor of {n} segment: at least 2")
    h = s / 2
    edge = (n - 1) * RES_PITCH / 2
    if n % 2:
        pads, half_y = [(-edge, -(h + 1.6)), (edge, h + 1.6)], h + 2.68
    else:
        pads, half_y = [(-edge, -(h + 0.26)), (edge, -(h + 0.26))], h + 1.34
    half_x = edge + 0.175
    if turn == 90:
        pads, half_x, half_y = [(y, -x) for x, y in pads], half_y, half_x
    elif turn == 270:
        pads, half_x, half_y = [(-y, x) for x, y in pads], half_y, half_x
    return {
        "kind": "res", "w": w, "l": s, "nseg": n, "length": bent_length(n, s), "turn": turn,
        "half_x": snap(half_x), "half_y": snap(half_y),
        "pads": [(snap(x), snap(y)) for x, y in pads],
    }


# pnp_05v5_W3p40L3p40, the kit's fixed device: the generator's array of units at PNP_PITCH,
# each unit's lower-left corner at its grid point
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.70
PNP_PITCH = 6.44        # collector rings shared; 6.445 ... 6.70 fail tap and li spacing
PNP_CENTRE = 3.35       # emitter's metal1 square 1.825 ... 4.875
PNP_BASE_Y = 5.575      # centre line of the base ring's top side (li 5.395 ... 5.755)
PNP_COLLECTOR_Y = 6.32  # on the collector ring's top side (li 6.075 ... 6.57)


def pnp_array(grid):
    """Outline of an array of pnp units, GRID[row][column] the role of each, row 0 at the bottom:
    the array's centre at the origin, the terminals' columns leaving above it."""
    rows, columns = len(grid), len(grid[0])
    if any(len(r) != columns for r in grid):
        raise ValueError("a pnp array's rows differ in length")
    width = (columns - 1) * PNP_PITCH + PNP_SIZE
    height = (rows - 1) * PNP_PITCH + PNP_SIZE
    return {"kind": "pnp", "grid": grid, "rows": rows, "columns": columns,
            "x0": snap(-width / 2), "y0": snap(-height / 2),
            "half_x": snap(width / 2 + 1.2), "half_y": snap(height / 2 + 0.6)}


# cap_mim_m3_1 of W = L = S: metal3 bottom plate, capm and its metal4 top plate centred on the
# origin; the bottom plate's own metal4 strip lies east, so every wire leaves west or south
def mim_unit(w, l, turn=0):
    """TURN 180 places the unit turned half a turn, its terminals to the north."""
    if turn not in (0, 180):
        raise ValueError(f"MiM turned by {turn}: only 0 and 180 are drawn")
    if abs(w - l) > 1e-9:
        raise ValueError(f"MiM of {w:g} x {l:g} um: only square units are drawn")
    if w < MIM_LEAST or w > MIM_MOST:
        raise ValueError(f"MiM of {w:g} um: a unit is {MIM_LEAST:g} ... {MIM_MOST:g} um on a side")
    h = w / 2
    sign = -1 if turn else 1
    return {
        "kind": "mim", "w": w, "l": l, "turn": turn,
        "half_x": snap(h + 0.93), "half_y": snap(h + 2.9),
        "top": (snap(sign * h / 2), snap(-sign * (h + 1.75))),       # via2 under a metal3 island, via3 to the top plate
        "bottom": (snap(-sign * h / 2), snap(-sign * (h + 0.85))),   # via2 on a metal3 tongue of the bottom plate
    }


def gencell_call(unit):
    """The generator's parameters for a unit, as Magic Tcl words."""
    if unit["kind"] == "res":
        return (f"sky130::sky130_fd_pr__res_xhigh_po_0p35 w {unit['w']:g} l {unit['l']:g} "
                f"nx {unit['nseg']} snake 1 guard 0")
    if unit["kind"] == "mim":
        return f"sky130::sky130_fd_pr__cap_mim_m3_1 w {unit['w']:g} l {unit['l']:g} nx 1 ny 1"
    return (f"sky130::{unit['model']} w {unit['w']:g} l {unit['l']:g} "
            f"nf 1 m 1 guard 0 topc 1 botc 1")
