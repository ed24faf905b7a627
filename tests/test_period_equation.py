"""The period equation (gibsize.period) against ngspice benches in tests/cases/period_*.sp.

Each bench is an ideal relaxation oscillator: an OTA (a VCCS, a tanh or a
switched current source) into C, an ideal comparator with the divider R1/R2 and
an output V_mid +/- V_o, and for some an ideal delay (matched lossless lines).
The equation is computed here from the bench's own .param line, so a bench and
its expected value cannot drift apart. The decks load no kit models.

    .venv/bin/python -m pytest -q tests/test_period_equation.py    the asserts
    .venv/bin/python tests/test_period_equation.py                 the note's table and step study
"""

import re
import shutil
import sys
import tempfile
from math import tanh
from pathlib import Path

import pytest

from gibsize.ngspice import run_deck
from gibsize.period import period_equation

CASES = Path(__file__).parent / "cases"
FIGURES = ["f_khz", "duty_pct", "vcap_pp_mv"]

NO_DELAY = ["period_linear", "period_steered_a", "period_steered_b", "period_between"]
DELAY = ["period_delay", "period_delay_split"]
DUTY = ["period_duty", "period_duty_delay"]
ALL = NO_DELAY + DELAY + DUTY

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number such as 1.792u, 800k or 1meg; anything else raises ValueError."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a plain SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SUFFIX[suffix] if suffix else value


def deck_params(path):
    """{name: float} from the deck's .param lines (plain numbers only)."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                name, _, value = item.partition("=")
                params[name.lower()] = spice_number(value)
    if not params:
        raise ValueError(f"{path}: no .param line")
    return params


def ota_currents(p):
    """(I_up, I_dn) the bench's OTA delivers with its input at +/- V_o."""
    if "iup" in p:  # switched sources of unequal size
        return p["iup"], p["idn"]
    if "gm" in p and "itail" in p:  # tanh OTA: large-signal Gm*V_o = itail*tanh(gm*V_o/itail)
        i = p["itail"] * tanh(p["gm"] * p["vo"] / p["itail"])
        return i, i
    if "gm" in p:  # linear VCCS
        return p["gm"] * p["vo"], p["gm"] * p["vo"]
    return p["itail"], p["itail"]  # tail current steered


def expected(name):
    """(f_khz, duty_pct, vcap_pp_mv) from the period equation and the deck's parameters."""
    p = deck_params(CASES / f"{name}.sp")
    i_up, i_dn = ota_currents(p)
    f, duty = period_equation(p["c"], p["r1"], p["r2"], p["vo"], i_up, i_dn, p["tdr"], p["tdf"])
    w_eff = 2 * p["vo"] * p["r1"] / (p["r1"] + p["r2"]) + (i_dn * p["tdr"] + i_up * p["tdf"]) / p["c"]
    return f / 1e3, 100 * duty, 1e3 * w_eff


def additive(name):
    """(f_khz, duty_pct) if t_dr + t_df were simply added to each half period (exact only for I_up = I_dn)."""
    p = deck_params(CASES / f"{name}.sp")
    i_up, i_dn = ota_currents(p)
    w = 2 * p["vo"] * p["r1"] / (p["r1"] + p["r2"])
    t_high = p["c"] * w / i_up + p["tdr"] + p["tdf"]
    t_low = p["c"] * w / i_dn + p["tdr"] + p["tdf"]
    return 1e-3 / (t_high + t_low), 100 * t_high / (t_high + t_low)


def two_delays(name):
    """f_khz if a period held only t_dr + t_df (the correction the design review found to be half)."""
    p = deck_params(CASES / f"{name}.sp")
    i_up, _ = ota_currents(p)
    f0, _ = period_equation(p["c"], p["r1"], p["r2"], p["vo"], i_up)
    return 1e-3 / (1 / f0 + p["tdr"] + p["tdf"])


def with_step(name, factor, run_dir):
    """A copy of the deck in run_dir with its tran step and max step multiplied by factor."""
    text = (CASES / f"{name}.sp").read_text()
    match = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE)
    assert match, f"{name}: no 'tran STEP STOP 0 MAXSTEP' line"
    step = spice_number(match.group(1)) * factor
    text = text.replace(match.group(0), f"tran {step:.5g} {match.group(2)} 0 {step:.5g}")
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    return deck


_RESULTS = {}


def simulate(name, run_root):
    """The deck's figures, one ngspice run per deck per session."""
    if name not in _RESULTS:
        _RESULTS[name] = run_deck(CASES / f"{name}.sp", Path(run_root) / name, figures=FIGURES)
    return _RESULTS[name]


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH: these tests need it"
    root = tmp_path_factory.mktemp("period")
    return lambda name: simulate(name, root)


def rel(a, b):
    return a / b - 1


# --- the equation alone --------------------------------------------------------


def test_equation_hand_values():
    # Architecture example: C = 4 pF, window 0.4 V (V_o = 0.25 V, R1/(R1+R2) = 0.8), 0.448 uA: 140 kHz.
    f, duty = period_equation(4e-12, 800e3, 200e3, 0.25, 0.448e-6)
    assert f == pytest.approx(140e3, rel=1e-9) and duty == 0.5


def test_equation_against_the_paper():
    # *Design of a Voltage Controlled Oscillator Using BiCMOS*, section II: I = g_m*0.7 V.
    gm, c, v_o, r1, r2 = 1e-6, 2e-9, 0.7, 3e3, 1e3
    t1 = 2 * r1 / (r1 + r2) * c / gm  # its (9), the half period
    f, _ = period_equation(c, r1, r2, v_o, gm * v_o)
    assert f == pytest.approx(1 / (2 * t1), rel=1e-12)  # its own f0 = 1/(2*T1)
    assert f == pytest.approx(0.5 * 0.5 * gm / c * (1 + r2 / r1), rel=1e-12)  # half its printed (10)
    f11, _ = period_equation(c, r1, r1, v_o, gm * v_o)
    assert f11 == pytest.approx(gm / (2 * c), rel=1e-12)  # its (11), R1 = R2


def test_equation_delays_four_per_period_and_duty_untouched():
    c, r1, r2, v_o, i = 4e-12, 800e3, 200e3, 0.25, 1e-6
    f0, _ = period_equation(c, r1, r2, v_o, i)
    f, _ = period_equation(c, r1, r2, v_o, i, t_dr=30e-9, t_df=70e-9)
    assert f == pytest.approx(1 / (1 / f0 + 2 * (30e-9 + 70e-9)), rel=1e-12)
    _, duty = period_equation(c, r1, r2, v_o, 0.5e-6, 1e-6, t_dr=300e-9, t_df=10e-9)
    assert duty == pytest.approx(1.0 / 1.5, rel=1e-12)


@pytest.mark.parametrize("bad", [dict(c=0), dict(r1=-1), dict(v_o=0), dict(i_up=0), dict(t_dr=-1e-9)])
def test_equation_refuses_bad_input(bad):
    args = dict(c=4e-12, r1=800e3, r2=200e3, v_o=0.25, i_up=1e-6, i_dn=1e-6, t_dr=0.0, t_df=0.0)
    args.update(bad)
    with pytest.raises(ValueError):
        period_equation(**args)


def test_deck_params_refuse_an_expression(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("* x\n.param c={2*2p}\n")
    with pytest.raises(ValueError, match="plain SPICE number"):
        deck_params(deck)


# --- the equation against ngspice ------------------------------------------------


@pytest.mark.ngspice
@pytest.mark.parametrize("name", NO_DELAY)
def test_no_delay_within_1pct(sim, name):
    f_eq, duty_eq, pp_eq = expected(name)
    got = sim(name)
    assert abs(rel(got["f_khz"], f_eq)) < 0.01, (name, got, f_eq)
    assert abs(got["duty_pct"] - duty_eq) < 0.5, (name, got, duty_eq)
    assert abs(rel(got["vcap_pp_mv"], pp_eq)) < 0.01, (name, got, pp_eq)


@pytest.mark.ngspice
def test_between_regimes_uses_large_signal_gm(sim):
    # gm*V_o = itail: the small-signal gm would predict 187.5 kHz, Gm = itail*tanh(1)/V_o predicts 142.8.
    p = deck_params(CASES / "period_between.sp")
    f_small, _ = period_equation(p["c"], p["r1"], p["r2"], p["vo"], p["gm"] * p["vo"])
    assert rel(sim("period_between")["f_khz"], f_small / 1e3) < -0.2


@pytest.mark.ngspice
@pytest.mark.parametrize("name", DELAY)
def test_delay_is_four_per_period_not_two(sim, name):
    f_eq, duty_eq, pp_eq = expected(name)
    f_two = two_delays(name)
    assert abs(rel(f_two, f_eq)) > 0.05  # the bench tells the two apart
    got = sim(name)
    assert abs(rel(got["f_khz"], f_eq)) < 0.01, (name, got, f_eq)
    assert abs(rel(got["f_khz"], f_two)) > 0.04, (name, got, f_two)
    assert abs(got["duty_pct"] - duty_eq) < 0.5, (name, got, duty_eq)
    assert abs(rel(got["vcap_pp_mv"], pp_eq)) < 0.01, (name, got, pp_eq)


@pytest.mark.ngspice
def test_duty_is_idn_over_sum(sim):
    f_eq, duty_eq, pp_eq = expected("period_duty")
    assert duty_eq == pytest.approx(100 * 1.0 / 1.5)
    got = sim("period_duty")
    assert abs(got["duty_pct"] - duty_eq) < 0.5, (got, duty_eq)
    assert abs(rel(got["f_khz"], f_eq)) < 0.01, (got, f_eq)


@pytest.mark.ngspice
def test_delays_do_not_move_the_duty(sim):
    # Unequal currents and unequal delays: the duty stays I_dn/(I_up+I_dn); adding t_dr + t_df to each
    # half period (exact only for equal currents) would pull it 2.4 points towards 50 % and f up 4.5 %.
    f_eq, duty_eq, pp_eq = expected("period_duty_delay")
    f_add, duty_add = additive("period_duty_delay")
    assert duty_eq - duty_add > 2 and rel(f_add, f_eq) > 0.04  # the bench tells the two apart
    got = sim("period_duty_delay")
    assert abs(got["duty_pct"] - duty_eq) < 0.5, (got, duty_eq)
    assert abs(got["duty_pct"] - duty_add) > 1.5, (got, duty_add)
    assert abs(rel(got["f_khz"], f_eq)) < 0.01, (got, f_eq)
    assert abs(rel(got["f_khz"], f_add)) > 0.03, (got, f_add)
    assert abs(rel(got["vcap_pp_mv"], pp_eq)) < 0.01, (got, pp_eq)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["period_linear", "period_delay"])
def test_a_quarter_step_moves_f_less_than_0p2pct(sim, tmp_path, name):
    fine = run_deck(with_step(name, 0.25, tmp_path / "src"), tmp_path / "run", figures=FIGURES)
    assert abs(rel(fine["f_khz"], sim(name)["f_khz"])) < 0.002, (name, fine, sim(name))


# --- the note's table ---------------------------------------------------------------


def main():
    """Print the table of the note *Period equation* and its step study (runs every deck four times)."""
    root = Path(tempfile.mkdtemp(prefix="period_"))
    print("| case | f equation (kHz) | f ngspice (kHz) | error | duty equation (%) | duty ngspice (%) "
          "| swing equation (mV) | swing ngspice (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for name in ALL:
        f_eq, duty_eq, pp_eq = expected(name)
        got = simulate(name, root)
        print(f"| {name} | {f_eq:.2f} | {got['f_khz']:.2f} | {100 * rel(got['f_khz'], f_eq):+.3f} % "
              f"| {duty_eq:.2f} | {got['duty_pct']:.2f} | {pp_eq:.1f} | {got['vcap_pp_mv']:.1f} |")
    print()
    for name in DELAY:
        print(f"{name}: two delays a period would give {two_delays(name):.2f} kHz "
              f"(ngspice {100 * rel(_RESULTS[name]['f_khz'], two_delays(name)):+.2f} % from it)")
    f_add, duty_add = additive("period_duty_delay")
    got = _RESULTS["period_duty_delay"]
    print(f"period_duty_delay: t_dr + t_df added to each half would give {f_add:.2f} kHz, duty {duty_add:.2f} % "
          f"(ngspice {100 * rel(got['f_khz'], f_add):+.2f} %, {got['duty_pct'] - duty_add:+.2f} points from it)")
    print()
    print("| case | f at T0/1000 | f at T0/4000 (the deck) | f at T0/16000 | equation |")
    print("|---|---|---|---|---|")
    for name in ALL:
        f_eq = expected(name)[0]
        row = []
        for factor in (4, 1, 0.25):
            if factor == 1:
                f = _RESULTS[name]["f_khz"]
            else:
                run = root / f"{name}_x{factor}"
                f = run_deck(with_step(name, factor, run / "src"), run / "run", figures=FIGURES)["f_khz"]
            row.append(f"{f:.2f} ({100 * rel(f, f_eq):+.3f} %)")
        print(f"| {name} | " + " | ".join(row) + f" | {f_eq:.2f} |")
    shutil.rmtree(root)


if __name__ == "__main__":
    sys.exit(main())
