"""Stand-in equation model for tests of gibsize.checkmodel (a test input, not the design's model).

It predicts tests/cases/checkmodel_vco_toy.spice by hand: f = I_T / (2 * C_T * window) with
I_T = (VCTRL - 0.3 V) / R_VI, R_VI = 1 MOhm, window = 0.25 V, C_T = 10 pF -> 200 kHz/V;
idd = 1 uA * (1 + VCTRL / 1 V).  It holds the one line that tests/faults/model_half_c.patch changes,
so the patch can be tried on it.
"""


def sizes_from_cells(cells):
    return {"c_t_f": 10e-12, "r_vi_ohm": 1e6, "window_v": 0.25, "v_os": 0.3}


def timing_capacitance(sizes, corner):
    return sizes["c_t_f"]


def predict(sizes, corner, temp_c, vctrl):
    c_t = timing_capacitance(sizes, corner)
    i_t = (vctrl - sizes["v_os"]) / sizes["r_vi_ohm"]
    f_hz = i_t / (2 * c_t * sizes["window_v"])
    return {
        "f_hz": f_hz,
        "slope_hz_per_v": 1 / (sizes["r_vi_ohm"] * 2 * c_t * sizes["window_v"]),
        "idd_a": 1e-6 * (1 + vctrl),
    }
