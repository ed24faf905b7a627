"""gibsize.checkmodel: the equation model against the tune bench's .tran.

Most tests give the comparison hand-built tables and run no ngspice. The two ngspice tests run the
tune bench on a toy vco of ideal elements (tests/cases/checkmodel_vco_toy.spice) with a header that
loads no kit model, at one corner; tests/cases/checkmodel_model.py is a stand-in model that predicts
the toy by hand. The fault tests/faults/model_half_c.patch is applied with `patch -p1` to a copy of
the stand-in, which holds the one line the patch changes.
"""
import subprocess
from pathlib import Path

import pytest

from gibsize import checkmodel as cm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
STAND_IN = CASES / "checkmodel_model.py"
TOY = CASES / "checkmodel_vco_toy.spice"
PATCH = ROOT / "tests" / "faults" / "model_half_c.patch"
NO_KIT = lambda corner: ["* no kit model: the toy is made of ideal elements"]  # noqa: E731

# the toy's hand values (see its header), SI units
TOY_TRAN = {"f at 0.5 V": 40e3, "f at 0.9 V": 120e3, "f at 1.3 V": 200e3,
            "slope 0.5 .. 1.3 V": 200e3, "idd at 1.3 V": 2.3e-6}


def scaled(table, quantity, factor):
    out = dict(table)
    out[quantity] = table[quantity] * factor
    return out


def write_model(tmp_path, body):
    path = tmp_path / "model.py"
    path.write_text("def sizes_from_cells(cells):\n    return {}\n\n" + body)
    return path


def run_check(model_path, **kw):
    printed = []
    status = cm.check(model_path, TOY, LIMITS, jobs=1, corner_names=("tt",), header=NO_KIT,
                      tune_deck=ROOT / "benches" / "tune.sp", out=printed.append, **kw)
    return status, printed


# --- the limit ---------------------------------------------------------------------------------------


def test_error_just_under_15_pct_passes():
    model = {"tt": scaled(TOY_TRAN, "f at 0.9 V", 1.149)}
    lines, worst, passed = cm.compare(model, {"tt": TOY_TRAN})
    assert passed
    assert worst[1] == "f at 0.9 V" and worst[4] == pytest.approx(14.9)
    assert cm.verdict_line(worst, passed).endswith("limit 15 %: PASS")


@pytest.mark.parametrize("factor", [1.151, 0.849])
def test_error_just_past_15_pct_fails(factor):
    model = {"tt": scaled(TOY_TRAN, "idd at 1.3 V", factor)}
    lines, worst, passed = cm.compare(model, {"tt": TOY_TRAN})
    assert not passed
    assert worst[1] == "idd at 1.3 V" and abs(worst[4]) == pytest.approx(15.1)
    assert cm.verdict_line(worst, passed) == (
        "check-model: worst error 15.1 % (tt, idd at 1.3 V); limit 15 %: FAIL")


# --- the worst -----------------------------------------------------------------------------------------


@pytest.mark.parametrize("first, second", [("f at 0.5 V", "f at 1.3 V"), ("f at 1.3 V", "f at 0.5 V")])
def test_worst_is_the_largest_error_in_both_orders(first, second):
    model = scaled(scaled(TOY_TRAN, first, 1.04), second, 0.93)  # +4 % and -7 %
    lines, worst, passed = cm.compare({"tt": model}, {"tt": TOY_TRAN})
    assert passed
    assert worst[1] == second and worst[4] == pytest.approx(-7.0)
    assert len(lines) == len(cm.QUANTITIES)


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_is_picked_over_corners(order):
    model = {"tt": scaled(TOY_TRAN, "f at 0.9 V", 1.05),
             "ss": scaled(TOY_TRAN, "slope 0.5 .. 1.3 V", 1.12),
             "ff": scaled(TOY_TRAN, "idd at 1.3 V", 0.91)}
    model = {name: model[name] for name in order}
    lines, worst, passed = cm.compare(model, {name: TOY_TRAN for name in order})
    assert (worst[0], worst[1]) == ("ss", "slope 0.5 .. 1.3 V")
    assert worst[4] == pytest.approx(12.0)
    assert len(lines) == 3 * len(cm.QUANTITIES)


def test_zero_or_missing_tran_value_cannot_be_compared():
    with pytest.raises(cm.CheckError, match="zero"):
        cm.compare({"tt": TOY_TRAN}, {"tt": scaled(TOY_TRAN, "f at 0.5 V", 0.0)})
    with pytest.raises(cm.CheckError, match="no .tran figures"):
        cm.compare({"tt": TOY_TRAN, "ss": TOY_TRAN}, {"tt": TOY_TRAN})


# --- the model side --------------------------------------------------------------------------------------


def test_stand_in_model_gives_the_hand_values():
    model = cm.load_model(STAND_IN)
    got = cm.model_figures(model, model.sizes_from_cells("cells"), {"name": "tt"})
    assert got == pytest.approx(TOY_TRAN)


@pytest.mark.parametrize("body, message", [
    ("def predict(s, c, t, v):\n    return {'f_hz': float('nan'), 'slope_hz_per_v': 1.0, 'idd_a': 1e-6}\n",
     "not finite"),
    ("def predict(s, c, t, v):\n    return {'f_hz': 1e5, 'idd_a': 1e-6}\n", "no slope_hz_per_v"),
    ("def predict(s, c, t, v):\n    raise ZeroDivisionError('division by zero')\n", "raised"),
    ("def predict(s, c, t, v):\n    return {'f_hz': 'fast', 'slope_hz_per_v': 1.0, 'idd_a': 1e-6}\n",
     "not a number"),
])
def test_a_bad_model_fails_before_any_ngspice_run(tmp_path, body, message):
    model = cm.load_model(write_model(tmp_path, body))
    with pytest.raises(cm.CheckError, match=message):
        cm.model_figures(model, {}, {"name": "tt"})
    status, printed = run_check(write_model(tmp_path, body), run_root=tmp_path / "runs")
    assert status == 2
    assert printed[-1].startswith("check-model: cannot run:") and printed[-1].endswith(": FAIL")
    assert message in printed[-1]
    assert not (tmp_path / "runs").exists()  # the model is judged first


def test_missing_model_file_cannot_run(tmp_path, capsys):
    status = cm.main(["--model", str(tmp_path / "model.py"), "--limits", str(LIMITS)])
    assert status == 2
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("check-model: cannot run:") and "the equation model is missing" in last


def test_model_that_does_not_import_cannot_run(tmp_path):
    path = tmp_path / "model.py"
    path.write_text("import no_such_module_here\n")
    with pytest.raises(cm.CheckError, match="does not load"):
        cm.load_model(path)


# --- the .tran side -------------------------------------------------------------------------------------


def toy_rows(skip=None):
    rows = [(0.5, 40.0, 50.0, 1.5), (0.7, 80.0, 50.0, 1.7), (0.9, 120.0, 50.0, 1.9),
            (1.1, 160.0, 50.0, 2.1), (1.3, 200.0, 50.0, 2.3)]
    return [row for row in rows if row[0] != skip]


def test_tran_figures_from_rows():
    assert cm.tran_figures(toy_rows()) == pytest.approx(TOY_TRAN)


@pytest.mark.parametrize("skip", [0.5, 0.9, 1.3])
def test_missing_tune_dat_row_fails(skip):
    with pytest.raises(cm.CheckError, match=f"no row at VCTRL = {skip:g} V"):
        cm.tran_figures(toy_rows(skip))


def test_garbled_tune_dat_fails(tmp_path):
    path = tmp_path / "tune.dat"
    path.write_text("vctrl_v f_khz duty_pct idd_ua\n0.5 40 50 1.5\n0.9 fast 50 1.9\n1.3 200 50 2.3\n")
    with pytest.raises(cm.CheckError, match="not a number"):
        cm.read_tune_dat(path)


# --- the fault ----------------------------------------------------------------------------------------


def test_half_c_patch_applies_and_fails_the_check(tmp_path):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]
    target = tmp_path / "designs" / "vco" / "model.py"
    target.parent.mkdir(parents=True)
    # the placeholder line further down than the hunk's line number, as in the real model
    target.write_text("# a comment\n\n" + STAND_IN.read_text())
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    assert "    c_t = timing_capacitance(sizes, corner) / 2\n" in target.read_text()
    model = cm.load_model(target)
    figures = cm.model_figures(model, model.sizes_from_cells("cells"), {"name": "tt"})
    lines, worst, passed = cm.compare({"tt": figures}, {"tt": TOY_TRAN})
    assert not passed and worst[4] == pytest.approx(100.0)
    assert cm.verdict_line(worst, passed).endswith("limit 15 %: FAIL")


# --- end to end on the toy (ngspice) --------------------------------------------------------------------


@pytest.mark.ngspice
def test_toy_end_to_end_passes(tmp_path):
    status, printed = run_check(STAND_IN, run_root=tmp_path / "runs")
    assert status == 0, printed
    assert len(printed) == len(cm.QUANTITIES) + 1
    assert printed[-1].startswith("check-model: worst error 0.0 % (tt, ")
    assert printed[-1].endswith("limit 15 %: PASS")
    deck = (tmp_path / "runs" / "tt" / "run.sp").read_text()
    assert ".temp 27" in deck and ".param vdd=1.8" in deck and str(TOY) in deck


@pytest.mark.ngspice
def test_failed_ngspice_run_cannot_run(tmp_path):
    # a toy whose output never moves: the bench's measures fail, so the run fails
    dead = tmp_path / "dead.spice"
    dead.write_text(TOY.read_text().replace("B_OUT fout vss v = ", "B_OUT fout vss v = 0*"))
    printed = []
    status = cm.check(STAND_IN, dead, LIMITS, jobs=1, corner_names=("tt",), header=NO_KIT,
                      run_root=tmp_path / "runs", tune_deck=ROOT / "benches" / "tune.sp",
                      out=printed.append)
    assert status == 2
    assert printed == [p for p in printed if p.startswith("check-model: cannot run:")]
    assert "the tune bench failed" in printed[-1] and printed[-1].endswith(": FAIL")


def test_temperature_reaches_the_check(monkeypatch):
    """--temp sets the temperature of the model and the benches; 27 degC without it; a garbled value
    stops the command."""
    seen = []
    monkeypatch.setattr(cm, "check", lambda *a, **k: seen.append(k["temp_c"]) or 0)
    assert cm.main(["--temp", "-40"]) == 0 and cm.main([]) == 0
    assert seen == [-40.0, 27.0]
    with pytest.raises(SystemExit) as stop:
        cm.main(["--temp", "cold"])
    assert stop.value.code == 2
