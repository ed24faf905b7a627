"""benches/startup.sp against toy stand-ins of vco (tests/cases/startup_toy_*.spice).

The bench must print t_start_us, the time to the second rising edge of fout, only when the oscillation
goes on after it (second review of the plan, case 4).  The toys are pulse sources, so the expected
figure is known by hand: the live toy's edges are at 5 us + k * 20 us, its second at 25 us (+ 5 ns, half
of its 10 ns rise, to the 0.9 V crossing).
"""
from pathlib import Path

import pytest

from gibsize.ngspice import RunFailed, run_deck

ROOT = Path(__file__).resolve().parent.parent


def startup_deck(tmp_path, toy):
    deck = tmp_path / "startup_run.sp"
    deck.write_text(
        f"* startup bench on {toy}\n.param vdd=1.8\n"
        + (ROOT / "tests/cases" / toy).read_text()
        + (ROOT / "benches/startup.sp").read_text()
    )
    return deck


def test_live_toy_prints_second_edge(tmp_path):
    figures = run_deck(startup_deck(tmp_path, "startup_toy_lives.spice"), tmp_path / "run",
                       figures=["t_start_us", "f_settled_khz"])
    assert figures["t_start_us"] == pytest.approx(25.005, abs=0.01)
    assert figures["f_settled_khz"] == pytest.approx(50.0, rel=1e-3)


def test_toy_that_dies_after_two_edges_fails(tmp_path):
    with pytest.raises(RunFailed):
        run_deck(startup_deck(tmp_path, "startup_toy_dies.spice"), tmp_path / "run",
                 figures=["t_start_us"])


def test_toy_whose_period_has_not_settled_prints_no_figure(tmp_path):
    with pytest.raises(RunFailed):
        run_deck(startup_deck(tmp_path, "startup_toy_slows.spice"), tmp_path / "run",
                 figures=["t_start_us"])
