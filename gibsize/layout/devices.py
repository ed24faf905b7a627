"""Units that Magic's sky130 device generators draw, and where their terminals land.

A unit is one generator cell: a one-finger nfet or pfet (nf 1, guard 0, gate contacts at top
and bottom), or a res_xhigh_po_0p35 of nx straight segments.  The generator centres each unit
on its origin; the offsets below are those of sky130A.tcl's mos_draw and res_draw, read off
cells it drew (Magic 8.3.629): for a mosfet of W x L

    source/drain contact strips  x = +-(L/2 + 0.145), metal1 over y = +-W/2
    gate contacts (poly)         y = +-(W/2 + GATE_GAP + 0.085), GATE_GAP 0.19 (nfet), 0.235 (pfet)

The lvt generators draw the same offsets and add an lvtn implant 0.18 um beyond the gate.  For
a resistor segment of length l, segments are 0.83 um apart and the metal1 contact pads are
centred at y = +-(l/2 + 1.0), 2.1 um tall.  All lengths in um; the layout's grid is 0.005 um."""

GRID = 0.005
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
}

# mosfets whose generators draw the same source and drain strips
MOSFETS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
)
MIN_W = 0.42
MIN_L = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}     # lmin of the kit's generator; 0.15 for the others
DIFF_EXTENSION = 0.29   # gate edge to the outer edge of each diffusion strip (sky130A.tcl diff_extension)


def snap(value):
    """Nearest point of the 0.005 um grid."""
    return round(round(value / GRID) * GRID, 3)


def check_size(model, w, l):
    least = MIN_L.get(model, 0.15)
    if w < MIN_W or l < least:
        raise ValueError(f"{model} W={w:g} L={l:g} is under the kit's minimum {MIN_W:g} x {least:g}")


def mos_unit(model, w, l):
    """Outline and terminal offsets of a one-finger mosfet unit of MODEL, relative to its centre.

    half_x: half the diffusion width; half_y: half the height with gate contacts and the
    gate's via; left/right: (x, y) of the via1 on each diffusion strip; gate: (x, y) of the
    via1 under the bottom gate contact; gate_pad: the metal1 patch joining that via to the
    generator's gate contact (x0, y0, x1, y1)."""
    if model not in MOSFETS:
        raise ValueError(f"{model}: no mosfet generator (mosfets: {', '.join(MOSFETS)})")
    check_size(model, w, l)
    kind = KIND[model]
    gap = GATE_GAP[kind]
    pad_y = w / 2 + gap + 0.085            # centre of the bottom gate contact, below the centre
    via_y = pad_y + 0.1                    # the gate via sits 0.1 further out, clear of the strips
    strip_x = l / 2 + 0.145
    return {
        "kind": kind, "model": model, "w": w, "l": l,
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


def res_unit(w, l, nseg):
    """Outline and contact pads of an xhigh_po unit of NSEG straight segments, each L long.

    pads: [(x, y_bottom_pad, y_top_pad)] for each segment, left to right."""
    if abs(w - 0.35) > 1e-9:
        raise ValueError(f"res_xhigh_po width {w}: only the 0p35 generator is drawn")
    pad_y = l / 2 + 1.0
    xs = [snap((k - (nseg - 1) / 2) * RES_PITCH) for k in range(nseg)]
    return {
        "kind": "res", "w": w, "l": l, "nseg": nseg,
        "half_x": snap((nseg - 1) / 2 * RES_PITCH + 0.6),
        "half_y": snap(l / 2 + 2.4),
        "pads": [(x, snap(-pad_y), snap(pad_y)) for x in xs],
    }


def res_segments(length, most=25.0):
    """Number of equal segments for a resistor of LENGTH um, each no longer than MOST um,
    and the segment length on the 0.005 um grid; the sum stays within 0.1 % of LENGTH."""
    n = 1
    while length / n > most:
        n += 1
    seg = snap(length / n)
    if abs(seg * n - length) > 1e-3 * length:
        raise ValueError(f"resistor of {length} um: {n} segments of {seg} um miss by more than 0.1 %")
    return n, seg


def gencell_call(unit):
    """The generator's parameters for a unit, as Magic Tcl words."""
    if unit["kind"] == "res":
        return (f"sky130::sky130_fd_pr__res_xhigh_po_0p35 w {unit['w']:g} l {unit['l']:g} "
                f"nx {unit['nseg']} snake 0 guard 0")
    return (f"sky130::{unit['model']} w {unit['w']:g} l {unit['l']:g} "
            f"nf 1 m 1 guard 0 topc 1 botc 1")
