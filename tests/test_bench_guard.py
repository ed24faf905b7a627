"""The node guard after each bench's tran line, run on a toy vco (tests/cases/guard_toy.spice) whose
guarded nodes are sources."""
import re
from pathlib import Path

import pytest

from gibsize.ngspice import LOG_NAME, RunFailed, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["tune", "supply", "startup", "mismatch", "transition"]

# TOY NODE VOLTAGES
# x is negative so that the guard must take |v|; vcap is set per case to bring the sum to the bound.
FIXED = {"vx": -2.0, "vsw": 2.0, "vmid": 2.0, "vhi": 2.0, "vlo": 2.0}
GUARDED = ("vx", "vmid", "vhi", "vlo")


def guard_lines(bench):
    """The guard of benches/BENCH.sp, from its comment line to its end, and its bound."""
    lines = (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    first = next(n for n, line in enumerate(lines) if line.startswith("let node_sum")) - 1
    last = lines.index("end", first)
    assert lines[first].startswith("*") and lines[first - 1].startswith("tran ")
    guard = lines[first:last + 1]
    bound = float(re.search(r"^if node_sum > (\S+)$", "\n".join(guard), re.M).group(1))
    return guard, bound


def guard_deck(tmp_path, bench, vcap, rename=None, report=True):
    guard, _ = guard_lines(bench)
    toy = (ROOT / "tests/cases/guard_toy.spice").read_text()
    if rename:
        toy = toy.replace(*rename)
    values = " ".join(f"{name}={value}" for name, value in dict(FIXED, vcap=vcap).items())
    deck = tmp_path / "guard_run.sp"
    deck.write_text(
        f"* node guard of benches/{bench}.sp on a toy vco\n.param {values}\n" + toy
        + "Xdut vdd 0 vctrl fout vco\nVdd vdd 0 1.8\n.control\nset num_threads=1\ntran 10n 3u\n"
        + "\n".join(guard)
        + ('\necho "node_sum_v = $&node_sum"' if report else "")
        + '\necho "guard_done = 1"\n.endc\n.end\n'
    )
    return deck


def vcap_for(bench, margin):
    _, bound = guard_lines(bench)
    return bound - sum(abs(FIXED[name]) for name in GUARDED) + margin


# BOTH SIDES OF THE BOUND
@pytest.mark.parametrize("bench", BENCHES)
def test_sum_below_bound_passes(tmp_path, bench):
    vcap = vcap_for(bench, -0.01)
    figures = run_deck(guard_deck(tmp_path, bench, vcap), tmp_path / "run", figures=["node_sum_v"])
    assert figures["node_sum_v"] == pytest.approx(guard_lines(bench)[1] - 0.01, abs=1e-6)


@pytest.mark.parametrize("bench", BENCHES)
def test_sum_past_bound_fails(tmp_path, bench):
    with pytest.raises(RunFailed):
        run_deck(guard_deck(tmp_path, bench, vcap_for(bench, 0.01)), tmp_path / "run",
                 figures=["node_sum_v"])
    # signoff voids a run on a line that begins with Error
    log = (tmp_path / "run" / LOG_NAME).read_text(errors="replace")
    assert re.search(r"^Error: nodes outside the supply", log, re.M)


# A NODE UNDER ANOTHER NAME
@pytest.mark.parametrize("bench", BENCHES)
def test_missing_node_fails(tmp_path, bench):
    deck = guard_deck(tmp_path, bench, vcap_for(bench, -0.01), rename=("V_X x ", "V_X xnode "),
                      report=False)
    assert "V_X xnode " in deck.read_text()
    with pytest.raises(RunFailed):
        run_deck(deck, tmp_path / "run", figures=["guard_done"])
    log = (tmp_path / "run" / LOG_NAME).read_text(errors="replace")
    assert re.search(r"^Error\b.*node_sum", log, re.M)
