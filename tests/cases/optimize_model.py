"""Stand-in equation model for tests of gibsize.optimize (a test input, not the design's model).

It reads the rendered cells like the real model and predicts, by hand, f = 200 kHz/V * (VCTRL - 0.35 V)
* (248 um / L(R_VI)) * (4 / m(C_T)), flat over corners, temperatures and readings, and 2 uA of supply
current; so the frequency rows' margins depend on r_vi_l and c_t_m only.
"""
from pathlib import Path

from gibsize.netlist import read_subckt

CELLS = ("vco_bias", "vco_vi", "vco_ota", "vco_cmp", "vco")


def sizes_from_cells(cells):
    return {c: read_subckt(Path(cells) / f"{c}.spice", c, CELLS)["devices"] for c in CELLS}


def predict_fast(sizes, corner, temp_c, vctrl, lut_dir=None, reading="kit"):
    scale = (248.0 / sizes["vco_vi"]["R_VI"]["l"]) * (4.0 / sizes["vco"]["C_T"]["m"])
    return {"f_hz": 200e3 * (vctrl - 0.35) * scale, "idd_a": 2e-6}
