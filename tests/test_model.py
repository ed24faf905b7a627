"""The equation model's parts (designs/vco/model.py) against hand calculations.

Hand values:
  res_xhigh_po_0p35, L = 35 um: 257.9 / 296.6 / 219.3 kOhm at tt / ss (high R) / ff (low R), the values
  signoff sim printed for such a resistor (shared kit notes, signoff section); the model's body
  2000 ohm/sq * (35 - 0.0592) um / (0.35 - 0.056 - 0.0672 * 0.34) um = 257.7 kOhm plus two heads of
  188.2 / 1.681 = 112 ohm.
  window: a ladder fed by I_L = 1 uA through R_L1..R_L4 = 1, 1, 1, 1 MOhm and a divider of R_HYS1 =
  R_HYS2 = 1 MOhm: q high, the divider (2 MOhm) bridges R_L1: x_hi = 1 uA * 3 MOhm + 1 uA *
  (1 || 2 MOhm) * 1/2 = 3.0 + 0.3333 = 3.3333 V; q low, it bridges R_L2: x_lo = 1 uA * 2 MOhm + 1 uA *
  (1 || 2 MOhm) * 1/2 = 2.3333 V; W = 1.0 V.  (The ideal unloaded window would be 1.0 V as well: with
  R1 = R2 the divider's midpoint is the unloaded tap voltage.)
"""
import importlib.util
from pathlib import Path

import pytest

from gibsize.corners import read_corners
from gibsize.lut import LutError

ROOT = Path(__file__).resolve().parent.parent


def load_model():
    spec = importlib.util.spec_from_file_location("vco_model", ROOT / "designs/vco/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load_model()
CORNERS = {c["name"]: c for c in read_corners(ROOT / "signoff/vco.limits.toml")}


def res(l_um, w_um=0.35):
    return {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w": w_um, "l": l_um, "m": 1}


@pytest.mark.parametrize("corner,kohm", [("tt", 257.9), ("ss", 296.6), ("ff", 219.3)])
def test_resistance_at_each_corner(corner, kohm):
    sizes = {"cell": {"R": res(35.0)}}
    assert model.resistance(sizes, "cell", "R", CORNERS[corner]) / 1e3 == pytest.approx(kohm, rel=0.01)


def test_window_of_the_bridged_ladder():
    r_per_um = model.resistance({"c": {"R": res(100.0)}}, "c", "R", CORNERS["tt"]) / 100.0
    l_1mohm = 1e6 / r_per_um
    sizes = {"vco_cmp": {"R_HYS1": res(l_1mohm), "R_HYS2": res(l_1mohm)}}
    bias = {"i_l": 1e-6, "r_l": [1e6, 1e6, 1e6, 1e6]}
    assert model.window(sizes, CORNERS["tt"], bias) == pytest.approx(1.0, rel=0.005)


def test_unequal_divider_moves_the_window_the_right_way():
    """R_HYS1 = 2 x R_HYS2: x_hi - vmid grows with R1/(R1+R2) and vmid - x_lo shrinks (R2 side):
    x_hi = 3 + (1 || 3) * 2/3 = 3.5 V, x_lo = 2 + (1 || 3) * 1/3 = 2.25 V, W = 1.25 V."""
    r_per_um = model.resistance({"c": {"R": res(100.0)}}, "c", "R", CORNERS["tt"]) / 100.0
    sizes = {"vco_cmp": {"R_HYS1": res(2e6 / r_per_um), "R_HYS2": res(1e6 / r_per_um)}}
    bias = {"i_l": 1e-6, "r_l": [1e6, 1e6, 1e6, 1e6]}
    assert model.window(sizes, CORNERS["tt"], bias) == pytest.approx(1.25, rel=0.005)


def test_timing_capacitance_is_the_kit_area_formula():
    sizes = {"vco": {"C_T": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": 23.0, "l": 23.0, "m": 4}}}
    assert model.timing_capacitance(sizes, CORNERS["tt"]) == pytest.approx(4 * 23.0 ** 2 * 2.0e-15, rel=0.01)
    assert model.timing_capacitance(sizes, CORNERS["ss"]) > model.timing_capacitance(sizes, CORNERS["tt"])


def test_sizes_are_read_from_the_cells():
    sizes = model.sizes_from_cells(ROOT / "cells")
    assert sizes["vco_vi"]["R_VI"]["l"] > 0 and sizes["vco"]["C_T"]["m"] >= 1
    assert sizes["vco_bias"]["Q_2"]["m"] > sizes["vco_bias"]["Q_1"]["m"]


def test_missing_tables_fail_naming_them(tmp_path):
    sizes = model.sizes_from_cells(ROOT / "cells")
    with pytest.raises(LutError, match="no such table"):
        model.predict(sizes, CORNERS["tt"], 27, 0.9, lut_dir=tmp_path)


def test_each_device_is_looked_up_in_its_own_family():
    """A low-Vt device takes the low-Vt tables, a standard one the standard tables; a device the model
    has no tables of fails naming it."""
    tables = {"nfet": "N", "pfet": "P", "nfet_lvt": "NL", "pfet_lvt": "PL"}
    assert model._family(tables, {"model": "sky130_fd_pr__pfet_01v8_lvt"}) == "PL"
    assert model._family(tables, {"model": "sky130_fd_pr__nfet_01v8_lvt"}) == "NL"
    assert model._family(tables, {"model": "sky130_fd_pr__pfet_01v8"}) == "P"
    assert model._family(tables, {"model": "sky130_fd_pr__nfet_01v8"}) == "N"
    with pytest.raises(KeyError, match="pfet_01v8_hvt"):
        model._family(tables, {"model": "sky130_fd_pr__pfet_01v8_hvt"})
    sizes = model.sizes_from_cells(ROOT / "cells")
    assert model._family(tables, sizes["vco_cmp"]["M_SWHP"]) == "PL"
    assert model._family(tables, sizes["vco_cmp"]["M_INN"]) == "NL"
