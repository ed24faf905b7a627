"""benches/transition.sp against behavioural stand-ins of vco (tests/cases/transition_toy_*.spice),
whose slopes, comparator delays and charge-pump poles are set by hand."""
import math
import re
from pathlib import Path

import pytest

from gibsize.ngspice import LOG_NAME, RunFailed, parse_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
FIGURES = ["t_dr_ns", "t_df_ns", "ota_settle_ns", "f_khz", "f0_khz", "loss_pct"]

# STAND-IN VALUES
CAP = 4e-12
WINDOW = 0.4
I_UP = 1.2e-6
I_DN = 0.8e-6
SLOPE_UP = I_UP / CAP
SLOPE_DN = I_DN / CAP
F0_KHZ = 1e-3 / (WINDOW / SLOPE_UP + WINDOW / SLOPE_DN)


def expected(t_dr, t_df, pole_up, pole_dn):
    """Hand figures of a stand-in, delays and poles in seconds. Each current turns on through one pole
    (90 % after pole x ln 10) and off at once; each edge adds its overshoot and its pole to the period."""
    period = (1e-3 / F0_KHZ
              + t_df * (1 + SLOPE_UP / SLOPE_DN)
              + t_dr * (1 + SLOPE_DN / SLOPE_UP)
              + pole_up + pole_dn)
    f_khz = 1e-3 / period
    return {
        "t_dr_ns": t_dr * 1e9,
        "t_df_ns": t_df * 1e9,
        "ota_settle_ns": max(pole_up, pole_dn) * math.log(10) * 1e9,
        "f_khz": f_khz,
        "f0_khz": F0_KHZ,
        "loss_pct": 100 * (1 - f_khz / F0_KHZ),
    }


def transition_deck(tmp_path, toy, rename=None):
    standin = (CASES / toy).read_text()
    if rename:
        standin = standin.replace(*rename)
    deck = tmp_path / "transition_run.sp"
    deck.write_text(
        f"* transition bench on {toy}\n.param vdd=1.8\n"
        + (CASES / "transition_toy_cells.spice").read_text()
        + standin
        + (ROOT / "benches/transition.sp").read_text()
    )
    return deck


# KNOWN DELAYS, BOTH ORDERS
@pytest.mark.parametrize("toy, hand", [
    ("transition_toy_slow_fall.spice", expected(20e-9, 60e-9, 20e-9, 5e-9)),
    ("transition_toy_slow_rise.spice", expected(60e-9, 20e-9, 5e-9, 20e-9)),
])
def test_stand_in_gives_hand_figures(tmp_path, toy, hand):
    figures = run_deck(transition_deck(tmp_path, toy), tmp_path / "run", figures=FIGURES)
    assert figures["t_dr_ns"] == pytest.approx(hand["t_dr_ns"], rel=0.02)
    assert figures["t_df_ns"] == pytest.approx(hand["t_df_ns"], rel=0.02)
    assert figures["ota_settle_ns"] == pytest.approx(hand["ota_settle_ns"], rel=0.02)
    assert figures["f0_khz"] == pytest.approx(hand["f0_khz"], rel=0.01)
    assert figures["f_khz"] == pytest.approx(hand["f_khz"], rel=0.002)
    assert figures["loss_pct"] == pytest.approx(hand["loss_pct"], abs=0.2)


# NO OSCILLATION, NO FIGURE
def test_stand_in_that_stops_fails_with_no_figure(tmp_path):
    with pytest.raises(RunFailed):
        run_deck(transition_deck(tmp_path, "transition_toy_stops.spice"), tmp_path / "run",
                 figures=FIGURES)
    log = (tmp_path / "run" / LOG_NAME).read_text(errors="replace")
    assert not set(FIGURES) & set(parse_figures(log))


def test_comparator_under_another_name_fails(tmp_path):
    deck = transition_deck(tmp_path, "transition_toy_slow_fall.spice", rename=("Xcmp ", "Xcomp "))
    assert re.search(r"^Xcomp ", deck.read_text(), re.M)
    with pytest.raises(RunFailed):
        run_deck(deck, tmp_path / "run", figures=FIGURES)
