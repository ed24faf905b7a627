"""Run-failure detection (gibsize.ngspice) against small RC decks in tests/cases.

Tests marked `ngspice` run the real ngspice; when it is not on PATH they fail
(the fixture asserts), they never skip.
"""

import io
import math
import shutil
from pathlib import Path

import pytest

from gibsize.ngspice import FigureError, RunFailed, parse_figures, run_deck, run_many

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice():
    assert shutil.which("ngspice"), "ngspice not found on PATH: these tests need it"


# --- parse_figures: text only ------------------------------------------------


def test_parse_figures_reads_name_equals_number():
    text = "Circuit: * x\nf_khz = 101.5\nidd_ua = 4.25e+00\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\n"
    assert parse_figures(text, ["f_khz", "idd_ua"]) == {"f_khz": 101.5, "idd_ua": 4.25}


def test_parse_figures_skips_ngspice_meas_reports():
    # ngspice's own meas line carries at=/targ=/trig= fields; it is not the deck's figure.
    text = "t_per               =  1.000000e-05 targ=  2.0e-05 trig=  1.0e-05\nt_per = 10.0\n"
    assert parse_figures(text, ["t_per"]) == {"t_per": 10.0}


@pytest.mark.parametrize("value", ["", "about-six-hundred", "nan", "inf", "1.0 2.0", "6.3e"])
def test_parse_figures_garbled_requested_figure_fails(value):
    with pytest.raises(FigureError, match="f_khz"):
        parse_figures(f"f_khz = {value}\n", ["f_khz"])


def test_parse_figures_garbled_unrequested_line_is_ignored():
    assert parse_figures("note = text\nf_khz = 90\n", ["f_khz"]) == {"f_khz": 90.0}


def test_parse_figures_missing_requested_figure_fails():
    with pytest.raises(FigureError, match="duty_pct"):
        parse_figures("f_khz = 90\n", ["f_khz", "duty_pct"])


def test_parse_figures_requested_figure_printed_twice_differently_fails():
    with pytest.raises(FigureError, match="twice"):
        parse_figures("f_khz = 90\nf_khz = 91\n", ["f_khz"])


# --- run_deck: real ngspice ---------------------------------------------------


@pytest.mark.ngspice
def test_good_deck_returns_its_figure(ngspice, tmp_path):
    # Hand value in tests/cases/rc_good.sp: 1 - exp(-0.9995) = 631.94 mV.
    figures = run_deck(CASES / "rc_good.sp", tmp_path, figures=["vout_1us_mv"])
    assert math.isclose(figures["vout_1us_mv"], 1000 * (1 - math.exp(-0.9995)), rel_tol=1e-3)
    assert (tmp_path / "ngspice.log").is_file()
    assert (tmp_path / "rc_good.sp").is_file()


@pytest.mark.ngspice
def test_two_point_deck_with_failed_second_tran_fails(ngspice, tmp_path):
    # R6: point 2's tran is invalid; ngspice exits 0 and the deck echoes point 1's number again.
    with pytest.raises(RunFailed, match="failure"):
        run_deck(CASES / "two_point_fail.sp", tmp_path, figures=["vout_1us_p1_mv", "vout_1us_p2_mv"])
    # The danger is real: the log's figures alone look clean, and point 2 repeats point 1.
    log = (tmp_path / "ngspice.log").read_text()
    stale = parse_figures(log, ["vout_1us_p1_mv", "vout_1us_p2_mv"])
    assert stale["vout_1us_p2_mv"] == stale["vout_1us_p1_mv"]
    assert "aborted" in log


@pytest.mark.ngspice
def test_failed_meas_fails(ngspice, tmp_path):
    with pytest.raises(RunFailed):
        run_deck(CASES / "rc_meas_fail.sp", tmp_path, figures=["t_5v_us"])
    assert "failed!" in (tmp_path / "ngspice.log").read_text()


@pytest.mark.ngspice
def test_garbled_figure_fails(ngspice, tmp_path):
    with pytest.raises(RunFailed, match="not a number"):
        run_deck(CASES / "rc_garbled.sp", tmp_path, figures=["vout_1us_mv"])


@pytest.mark.ngspice
def test_missing_figure_fails(ngspice, tmp_path):
    with pytest.raises(RunFailed, match="not printed"):
        run_deck(CASES / "rc_good.sp", tmp_path, figures=["vout_1us_mv", "f_khz"])


@pytest.mark.ngspice
def test_guard_kills_a_hung_run(ngspice, tmp_path):
    with pytest.raises(RunFailed, match="guard"):
        run_deck(CASES / "rc_hang.sp", tmp_path, figures=["vout_mv"], timeout_s=2)


@pytest.mark.ngspice
def test_nonzero_exit_fails(ngspice, tmp_path):
    # An .include of a file that is not there: ngspice stops with a fatal error, exit status 1.
    deck = tmp_path / "src" / "broken.sp"
    deck.parent.mkdir()
    deck.write_text("* broken\n.include no_such_file.spice\n.end\n")
    with pytest.raises(RunFailed, match="exit status 1"):
        run_deck(deck, tmp_path / "run", figures=["x"])


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(RunFailed, match="not found on PATH"):
        run_deck(CASES / "rc_good.sp", tmp_path, figures=["vout_1us_mv"], ngspice="ngspice-nokit-absent")


# --- run_many: decks in parallel through spicelib's SimRunner ----------------------------

RC_20K = (CASES / "rc_good.sp").read_text().replace("R_1 in out 10k", "R_1 in out 20k").replace(
    "vout_1us_mv", "vout_20k_1us_mv"
)


@pytest.mark.ngspice
def test_run_many_reports_figures_and_failures(ngspice, tmp_path, capsys):
    """Three decks, two at a time: two good ones give their figures, the failing one its message.

    Hand values: rc_good (10 k, 100 p, tau 1 us) 1 - exp(-0.9995) = 631.94 mV; the
    same with 20 k (tau 2 us, the 1 ns edge 0.5 ns late) 1 - exp(-0.49975) = 393.32 mV.
    two_point_fail's second tran is invalid and echoes a stale, clean number (R6).
    """
    deck_20k = tmp_path / "src" / "rc_20k.sp"
    deck_20k.parent.mkdir()
    deck_20k.write_text(RC_20K)
    jobs = [
        (CASES / "rc_good.sp", tmp_path / "run" / "a", ["vout_1us_mv"]),
        (CASES / "two_point_fail.sp", tmp_path / "run" / "b", ["vout_1us_p1_mv", "vout_1us_p2_mv"]),
        (deck_20k, tmp_path / "run" / "c", ["vout_20k_1us_mv"]),
    ]
    good, failed, good_20k = run_many(jobs, workers=2)
    assert math.isclose(good["vout_1us_mv"], 1000 * (1 - math.exp(-0.9995)), rel_tol=1e-3)
    assert math.isclose(good_20k["vout_20k_1us_mv"], 1000 * (1 - math.exp(-0.49975)), rel_tol=1e-3)
    assert isinstance(failed, str)
    assert "log holds a failure" in failed and "TSTOP is invalid" in failed
    assert str(tmp_path / "run" / "b") in failed  # names the run folder's log
    assert (tmp_path / "run" / "a" / "rc_good.sp").is_file()  # the deck, in its own run folder
    lines = capsys.readouterr().err.splitlines()
    counted = [line for line in lines if line.startswith("runs: ")]
    assert [line.split(", about")[0] for line in counted] == ["runs: 1/3, 2 left", "runs: 2/3, 1 left", "runs: 3/3, 0 left"]
    assert counted[-1].endswith("about 0.0 min left")


@pytest.mark.ngspice
def test_run_many_guard_kills_a_hung_run(ngspice, tmp_path):
    (result,) = run_many([(CASES / "rc_hang.sp", tmp_path, ["vout_mv"])], workers=1, timeout_s=2)
    assert isinstance(result, str) and "killed by the 2 s guard" in result


def test_run_many_one_run_a_folder(tmp_path):
    jobs = [(CASES / "rc_good.sp", tmp_path, ["vout_1us_mv"]), (CASES / "rc_hang.sp", tmp_path, ["vout_mv"])]
    with pytest.raises(ValueError, match="named by two jobs"):
        run_many(jobs, workers=2)
    assert not list(tmp_path.iterdir())  # nothing ran


def test_run_many_missing_ngspice_fails_every_job(tmp_path):
    jobs = [(CASES / "rc_good.sp", tmp_path / "a", ["vout_1us_mv"]),
            (CASES / "rc_good.sp", tmp_path / "b", ["x"])]
    results = run_many(jobs, workers=2, ngspice="ngspice-nokit-absent")
    assert all(isinstance(r, str) and "not found on PATH" in r for r in results)


# --- the kit's ngspice init, as signoff's runs have it --------------------------


@pytest.mark.ngspice
def test_run_reads_the_kits_init(ngspice, tmp_path):
    run_deck(CASES / "rc_good.sp", tmp_path, figures=["vout_1us_mv"])
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()
    assert "Compatibility modes selected: hs a" in (tmp_path / "ngspice.log").read_text()


@pytest.mark.ngspice
def test_run_many_reads_the_kits_init(ngspice, tmp_path):
    (figures,) = run_many([(CASES / "rc_good.sp", tmp_path / "a", ["vout_1us_mv"])], workers=1)
    assert "vout_1us_mv" in figures
    console = "".join(p.read_text() for p in (tmp_path / "a").glob("rc_good_*.log"))
    assert "Compatibility modes selected: hs a" in console


def test_missing_kit_init_fails(ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RunFailed, match="ngspice init is missing"):
        run_deck(CASES / "rc_good.sp", tmp_path / "run", figures=["vout_1us_mv"])
    (result,) = run_many([(CASES / "rc_good.sp", tmp_path / "many", ["vout_1us_mv"])], workers=1)
    assert isinstance(result, str) and "ngspice init is missing" in result


def test_progress_gives_runs_left_and_the_time_left_by_hand(tmp_path, monkeypatch):
    # runs that end 60 s apart: after the first, 2 left at 60 s a run is 2.0 min; after the second, 1.0
    clock = iter([0.0, 60.0, 120.0, 180.0])
    monkeypatch.setattr("time.monotonic", lambda: next(clock))
    jobs = [(tmp_path / f"d{k}.sp", tmp_path / f"r{k}", ("f",)) for k in range(3)]
    out = io.StringIO()
    results = run_many(jobs, 1, ngspice="no_such_ngspice", progress=out)
    assert all("not found on PATH" in r for r in results)
    assert out.getvalue().splitlines() == ["runs: 1/3, 2 left, about 2.0 min left",
                                           "runs: 2/3, 1 left, about 1.0 min left",
                                           "runs: 3/3, 0 left, about 0.0 min left"]
