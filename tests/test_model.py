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
import math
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
    assert {"M_SINK", "M_TAIL", "M_REF"} <= set(sizes["vco_vi"]) and "M_REF" not in sizes["vco_ota"]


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


# FINGERS
# Stand-in tables: the current per um is flat in V_DS and grows as exp(V_GS / 40 mV), and the W = 2 um
# table carries 20 % more per um than the W = 1 um one, as a binned kit's may.
PER_UM = {1.0: 1e-7, 2.0: 1.2e-7}


def fake_tables(monkeypatch):
    def at_vgs(table, name, vgs, l_um, vds, vsb):
        assert name == "id_w"
        return table["per_um"] * math.exp(vgs / 0.04)

    def table(per_um):
        return {"l_um": [0.15, 8.0], "vsb": [0.0, 1.0], "vgs": [0.0, 0.01, 1.8], "per_um": per_um}

    monkeypatch.setattr(model.lut, "at_vgs", at_vgs)
    tables = {kind: {w: table(per_um) for w, per_um in PER_UM.items()} for kind in ("nfet", "pfet")}
    monkeypatch.setattr(model, "_tables", lambda *args, **kwargs: tables)
    return tables


def fet(kind, w, l, m):
    return {"model": f"sky130_fd_pr__{kind}_01v8", "w": w, "l": l, "m": m}


def test_fingers_take_the_table_of_their_own_width(monkeypatch):
    """Two fingers of W = 1 um carry 2 x 1e-7 A at V_GS = 0, one finger of W = 2 um 2 x 1.2e-7 A."""
    tables = fake_tables(monkeypatch)["nfet"]
    assert model._id_at(tables, fet("nfet", 1.0, 5.61, 2), 0.0, 0.35) == pytest.approx(2.0e-7, rel=1e-9)
    assert model._id_at(tables, fet("nfet", 2.0, 5.61, 1), 0.0, 0.35) == pytest.approx(2.4e-7, rel=1e-9)


def pump_sizes(ref_m):
    return {
        "vco_vi": {"M_SINK": fet("nfet", 1.0, 5.61, 2), "M_TAIL": fet("nfet", 1.0, 5.61, 2),
                   "M_REF": fet("nfet", 1.0, 5.61, ref_m)},
        "vco_ota": {"M_LD1": fet("pfet", 1.72, 15.7, 2), "M_LD2": fet("pfet", 1.72, 15.7, 2)},
    }


@pytest.mark.parametrize("ref_m, up_over_vi", [(2, 1.0), (4, 2.0)])
def test_pump_copies_follow_m_ref_of_vco_vi(monkeypatch, ref_m, up_over_vi):
    """With the stand-in tables every copy of M_SINK's fingers carries I_VI; M_REF of twice the fingers
    doubles the up current and leaves the down current alone."""
    fake_tables(monkeypatch)
    up, down = model.pump_currents(pump_sizes(ref_m), CORNERS["tt"], 27, {"v_os": 0.35}, 0.4e-6, 1.8)
    assert up == pytest.approx(up_over_vi * 0.4e-6, rel=1e-6)
    assert down == pytest.approx(0.4e-6, rel=1e-6)


def test_m_ref_left_in_vco_ota_fails_naming_vco_vi(monkeypatch):
    fake_tables(monkeypatch)
    sizes = pump_sizes(2)
    sizes["vco_ota"]["M_REF"] = sizes["vco_vi"].pop("M_REF")
    with pytest.raises(KeyError, match="XM_REF of cell vco_vi"):
        model.pump_currents(sizes, CORNERS["tt"], 27, {"v_os": 0.35}, 0.4e-6, 1.8)
