"""gibsize.optimize: its hand-checkable parts and stage 1 on a stand-in model (tests/cases/optimize_model.py).

Stage 1 on the stand-in: f(0.5 V) = 30 kHz * s and f(1.3 V) = 190 kHz * s with s = (248/r_vi_l) * (4/c_t_m),
so f_at_vctrl_min (<= 60) needs s <= 2 and f_at_vctrl_max (>= 140) needs s >= 0.737; the largest
worst-case margin lies where both margins are equal: 1 - 30 s/60 = 190 s/140 - 1 -> s = 1.081, margin
+45.9 %.  No ngspice runs here; the template is the design's own.
"""
import math
from pathlib import Path

import pytest

from gibsize import optimize, worstcase
from gibsize.layout.devices import drawn_length
from gibsize.spec import load

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    import os
    os.chdir(ROOT)
    spec = load(ROOT / "designs/vco/spec.yaml")
    model = optimize.load_model(ROOT / "tests/cases/optimize_model.py")
    rows = worstcase.rows_from_limits(spec["limits"])
    r1 = optimize.model_rows(spec, rows, optimize.rows_by_source(spec, rows))
    optimize.RUN_ROOT = tmp_path_factory.mktemp("size")
    return spec, model, r1


def test_linearity_by_hand():
    # a line plus a bump of +1 at the middle of five points: the LS line is f + 0.2 at every point,
    # so the deviations are -0.2 ... +0.8 at the middle; span f(last) - f(first) = 80 -> 1.0 %
    x = [0.5, 0.7, 0.9, 1.1, 1.3]
    f = [100 * v for v in x]
    f[2] += 1.0
    assert optimize.linearity_pct(x, f) == pytest.approx(0.8 / 80 * 100)


def test_device_area_by_hand():
    sizes = {"a": {"M": {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 8.0, "m": 3},
                   "Q": {"model": "sky130_fd_pr__pnp_05v5_W3p40L3p40", "w": 0.0, "l": 0.0, "m": 2}}}
    assert optimize.device_area_um2(sizes) == pytest.approx(48.0 + 2 * 44.89)


def test_model_rows_are_the_ones_the_model_gives(setup):
    _spec, _model, r1 = setup
    assert [r["name"] for r in r1] == ["supply_current", "f_at_vctrl_min", "f_at_vctrl_max", "linearity", "area"]


def test_stage1_optuna_resumes_without_losing_a_trial(setup, tmp_path):
    spec, model, r1 = setup
    study = tmp_path / "study.db"
    first = optimize.stage1(spec, model, r1, "optuna", 4, 7, study, progress=open("/dev/null", "w"))
    assert len(first) == 4
    again = optimize.stage1(spec, model, r1, "optuna", 9, 7, study, progress=open("/dev/null", "w"))
    assert len(again) == 9
    firsts = {tuple(sorted(v.items())) for v, _ in first}
    assert firsts <= {tuple(sorted(v.items())) for v, _ in again}


def test_stage1_ranks_best_first_and_both_engines_run(setup, tmp_path):
    spec, model, r1 = setup
    null = open("/dev/null", "w")
    for engine in ("optuna", "pymoo"):
        pts = optimize.stage1(spec, model, r1, engine, 16, 3, tmp_path / f"{engine}.db", progress=null)
        keys = [v["rank_key"] for _, v in pts]
        assert keys == sorted(keys, reverse=True)
        best_values, best = pts[0]
        # the cells carry R_VI at the l of its bent device, so the toy model reads that one
        s = (248.0 / drawn_length(best_values["r_vi_l"])) * (4.0 / best_values["c_t_m"])
        hand = min(1 - 30 * s / 60, 190 * s / 140 - 1)  # the two frequency rows, by hand
        assert best["binding_margin"] == pytest.approx(hand, abs=1e-4)  # cells hold 6 digits
        assert math.isfinite(best["binding_margin"]) and best["binding_margin"] <= 0.459 + 1e-3


def test_calibration_is_the_median_ratio_per_figure():
    """Three points of f_vmax with .tran/model = 0.90, 0.95, 0.97 -> 0.95; f_vmin with one point
    at 1.10; a point the model lacks, or a failed run (None), is not counted."""
    def rec(fig, corner, value):
        return {"figure": fig, "corner": corner, "temp": 27, "reading": "kit", "sample": None, "value": value}
    model = [rec("tune.f_vmax_khz", c, 100.0) for c in ("tt", "ss", "ff")] + [rec("tune.f_vmin_khz", "tt", 50.0)]
    tran = [rec("tune.f_vmax_khz", "tt", 97.0), rec("tune.f_vmax_khz", "ss", 90.0),
            rec("tune.f_vmax_khz", "ff", 95.0), rec("tune.f_vmin_khz", "tt", 55.0),
            rec("tune.f_vmin_khz", "ss", 10.0), rec("tune.f_vmax_khz", "xx", None)]
    f = optimize.calibration([(model, tran)])
    assert optimize.figure_factors(f) == {"tune.f_vmin_khz": pytest.approx(1.10),
                                          "tune.f_vmax_khz": pytest.approx(0.95), "tune.idd_max_ua": 1.0,
                                          "transition.loss_pct": 1.0}
    assert optimize.calibration([]) == dict.fromkeys(optimize.CALIBRATED, 1.0)
    assert optimize.factor_range(f, "tune.f_vmax_khz") == (pytest.approx(0.90), pytest.approx(0.97))
    assert optimize.factor_range(optimize.calibration([]), "tune.f_vmax_khz") == (1.0, 1.0)


def test_calibration_keeps_each_points_own_ratio():
    """Each model point is multiplied by the ratio that its own corner showed (tt 0.97, ss 0.90, ff
    0.95), not by the median 0.95: the ss point, which binds, comes out at 90 % of the model."""
    def rec(fig, corner, value, temp=27, reading="kit"):
        return {"figure": fig, "corner": corner, "temp": temp, "reading": reading, "sample": None, "value": value}
    model = [rec("tune.f_vmax_khz", c, 100.0) for c in ("tt", "ss", "ff")] + [rec("tune.f_vmin_khz", "tt", 50.0)]
    tran = [rec("tune.f_vmax_khz", "tt", 97.0), rec("tune.f_vmax_khz", "ss", 90.0),
            rec("tune.f_vmax_khz", "ff", 95.0), rec("tune.f_vmin_khz", "tt", 55.0)]
    f = optimize.calibration([(model, tran)])
    scaled = {(r["figure"], r["corner"]): r["value"] for r in optimize.calibrated(model, f)}
    assert scaled[("tune.f_vmax_khz", "tt")] == pytest.approx(97.0)
    assert scaled[("tune.f_vmax_khz", "ss")] == pytest.approx(90.0)
    assert scaled[("tune.f_vmax_khz", "ff")] == pytest.approx(95.0)
    assert scaled[("tune.f_vmin_khz", "tt")] == pytest.approx(55.0)
    # a point that no candidate measured (another temperature, the other reading) takes the median
    other = [rec("tune.f_vmax_khz", "ss", 100.0, temp=-40), rec("tune.f_vmax_khz", "ss", 100.0, reading="silicon")]
    assert [r["value"] for r in optimize.calibrated(other, f)] == [pytest.approx(95.0), pytest.approx(95.0)]
    # two candidates: the point's factor is the median of the two (mean of an even count), in either order
    tran2 = [rec("tune.f_vmax_khz", "ss", 80.0)]
    for pairs in ([(model, tran), (model, tran2)], [(model, tran2), (model, tran)]):
        g = optimize.calibration(pairs)
        assert g[("tune.f_vmax_khz", "ss", 27, "kit")] == pytest.approx(0.85)
        assert optimize.factor_range(g, "tune.f_vmax_khz") == (pytest.approx(0.85), pytest.approx(0.97))
    # a model point with no value stays None; a failed transistor-level run gives no ratio
    assert optimize.calibrated([rec("tune.f_vmax_khz", "tt", None)], f)[0]["value"] is None
    g = optimize.calibration([(model, [rec("tune.f_vmax_khz", "ss", float("nan"))])])
    assert g == dict.fromkeys(optimize.CALIBRATED, 1.0)
    # the supply current: the model 5 uA, the .tran 5.4 uA at ff 85 degC -> the point's factor 1.08
    idd = optimize.calibration([([rec("tune.idd_max_ua", "ff", 5.0, temp=85)],
                                 [rec("tune.idd_max_ua", "ff", 5.4, temp=85)])])
    assert optimize.calibrated([rec("tune.idd_max_ua", "ff", 9.5, temp=85)], idd)[0]["value"] == pytest.approx(10.26)


def test_model_runs_at_the_crossings_on_their_locked_corners_tables(setup):
    """The crossings ss_lowrc and ff_highrc are run by the model on the tables of ss and ff with their
    own R and C; their own rows of a model figure are ranked at every corner; an own corner whose
    process no locked corner has is left out."""
    spec, _model, _r1 = setup
    got = {c["name"]: c.get("lut_corner") for c in optimize.model_corners(spec)}
    assert got == {"tt": None, "ss": None, "ff": None, "ss_lowrc": "ss", "ff_highrc": "ff"}
    crossing = {c["name"]: c for c in optimize.model_corners(spec)}["ss_lowrc"]
    assert (crossing["res"], crossing["cap"]) == ("low", "low")
    rows = optimize.spec_rows(spec)
    r1 = {r["name"]: r for r in optimize.model_rows(spec, rows, optimize.rows_by_source(spec, rows))}
    assert "own_f_at_vctrl_max" in r1 and "own_transition_loss" in r1 and "supply_shift" not in r1
    assert set(r1["own_f_at_vctrl_max"]["corners"]) >= {"ss_lowrc", "ff_highrc"}
    odd = dict(spec, own_corners=[dict(spec["own_corners"][0], name="sf_x", process="sf")])
    assert [c["name"] for c in optimize.model_corners(odd)] == ["tt", "ss", "ff"]


def test_model_loss_is_f_against_f0_at_the_top_point():
    """f 190 kHz against f0 200 kHz is a loss of 5 %; 210 against 200 is -5 % (f above f0 is not
    clipped); a model with no f0 gives none, so the row reads not measured."""
    assert optimize.loss_pct({"f_hz": 190e3, "f0_hz": 200e3}) == pytest.approx(5.0)
    assert optimize.loss_pct({"f_hz": 210e3, "f0_hz": 200e3}) == pytest.approx(-5.0)
    assert optimize.loss_pct({"f_hz": 190e3}) is None
    assert optimize.loss_pct({"f_hz": 190e3, "f0_hz": 0.0}) is None
