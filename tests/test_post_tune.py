"""benches/post_tune.py against synthetic f(VCTRL) whose figures are worked out by hand.

Hand calculation used by the linearity cases. Five points, VCTRL = 0.5, 0.7, 0.9,
1.1, 1.3 V; write t = (VCTRL - 0.9 V) / 0.2 V = -2, -1, 0, 1, 2 (sum t = 0,
sum t^2 = 10). The frequency is a straight line plus a bump d at one point k:

    f_j = 100 + 20 t_j + d [j = k]   (kHz)

The least-squares line fits the straight part exactly, so the residual vector is
the bump minus its own projection on {1, t}:

    r_j = d ([j = k] - 1/5 - t_k t_j / 10)

Bump at the middle (t_k = 0, VCTRL = 0.9 V): r_k = 0.8 d, every other r_j = -0.2 d,
largest |r| = 0.8 d. The ends are not bumped, so f(1.3) - f(0.5) = 20 * 4 = 80 kHz
and linearity = 0.8 d / 80 * 100 = d % (d in kHz): d = 1.99 gives 1.99 %, d = 2.01
gives 2.01 %.

Bump at VCTRL = 0.7 V (t_k = -1): r_k = d (1 - 0.2 - 0.1) = 0.7 d; the others are
-0.4 d, -0.2 d, -0.1 d, 0 (t_j = -2, 0, 1, 2); largest |r| = 0.7 |d|. With
d = -2.5 kHz: linearity = 0.7 * 2.5 / 80 * 100 = 2.1875 %.
"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post_tune.py"
HEADER = "vctrl_v f_khz duty_pct idd_ua"
VCTRL5 = [0.5, 0.7, 0.9, 1.1, 1.3]


def _load():
    spec = importlib.util.spec_from_file_location("post_tune", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post_tune = _load()


def write_dat(path, rows, header=HEADER):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def line_with_bump(k, d, duty=None):
    """Rows of f = 100 + 20 t + d at point k, duty 50 % unless given, idd 6 uA."""
    duty = duty or [50.0] * 5
    rows = []
    for j, v in enumerate(VCTRL5):
        t = (j - 2)
        f = 100 + 20 * t + (d if j == k else 0.0)
        rows.append((v, f, duty[j], 6.0))
    return rows


def run_script(*args, env=None):
    # -I -S: isolated, no site-packages, so a third-party import would fail here.
    return subprocess.run(
        [sys.executable, "-I", "-S", str(SCRIPT), *map(str, args)],
        capture_output=True, text=True, env=env, timeout=60,
    )


def printed_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# --- linearity -----------------------------------------------------------------


def test_straight_line_is_zero(tmp_path):
    figures = post_tune.tune_figures(write_dat(tmp_path / "tune.dat", line_with_bump(2, 0.0)))
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-9)


def test_linearity_just_under_2pct(tmp_path):
    figures = post_tune.tune_figures(write_dat(tmp_path / "tune.dat", line_with_bump(2, 1.99)))
    assert figures["linearity_pct"] == pytest.approx(1.99, abs=1e-9)
    assert figures["linearity_pct"] <= 2


def test_linearity_just_past_2pct(tmp_path):
    figures = post_tune.tune_figures(write_dat(tmp_path / "tune.dat", line_with_bump(2, 2.01)))
    assert figures["linearity_pct"] == pytest.approx(2.01, abs=1e-9)
    assert figures["linearity_pct"] > 2


def test_linearity_negative_bump_off_centre(tmp_path):
    figures = post_tune.tune_figures(write_dat(tmp_path / "tune.dat", line_with_bump(1, -2.5)))
    assert figures["linearity_pct"] == pytest.approx(2.1875, abs=1e-9)


def test_nine_points_and_unsorted_rows(tmp_path):
    # 9 points 0.1 V apart on f = 50 + 100 (V - 0.5), written in reverse order: 0 %.
    rows = [(round(0.5 + 0.1 * i, 3), 50 + 100 * 0.1 * i, 50.0, 6.0) for i in range(9)][::-1]
    figures = post_tune.tune_figures(write_dat(tmp_path / "tune.dat", rows))
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-9)


# --- duty ----------------------------------------------------------------------


@pytest.mark.parametrize(
    "duty, dmin, dmax, inside",
    [
        ([50, 45.0, 52, 50, 55.0], 45.0, 55.0, True),    # both ends exactly on the limits
        ([50, 44.99, 52, 50, 54], 44.99, 54.0, False),   # just past 45 %
        ([50, 46, 52, 55.01, 54], 46.0, 55.01, False),   # just past 55 %
    ],
)
def test_duty_limits(tmp_path, duty, dmin, dmax, inside):
    figures = post_tune.tune_figures(write_dat(tmp_path / "tune.dat", line_with_bump(2, 0.0, duty)))
    assert figures["duty_min_pct"] == dmin
    assert figures["duty_max_pct"] == dmax
    assert (45 <= figures["duty_min_pct"] and figures["duty_max_pct"] <= 55) is inside


@pytest.mark.parametrize("order", ["ascending_vctrl", "reversed_duty"])
def test_worst_duty_picked_in_both_orders(tmp_path, order):
    duty = [50.0, 46.5, 53.25, 47.0, 52.0]
    if order == "reversed_duty":
        duty = duty[::-1]
    figures = post_tune.tune_figures(write_dat(tmp_path / "tune.dat", line_with_bump(2, 0.0, duty)))
    assert figures["duty_min_pct"] == 46.5
    assert figures["duty_max_pct"] == 53.25


# --- as a script ---------------------------------------------------------------


def test_script_prints_figures_from_signoff_dir(tmp_path):
    write_dat(tmp_path / "tune.dat", line_with_bump(2, 2.01, [50, 46.5, 53.25, 47, 52]))
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures == {"linearity_pct": 2.01, "duty_min_pct": 46.5, "duty_max_pct": 53.25}


def test_script_path_argument(tmp_path):
    path = write_dat(tmp_path / "other.dat", line_with_bump(2, 1.99))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["linearity_pct"] == 1.99


BAD_FILES = {
    "empty": "",
    "wrong_header": "vctrl f_khz duty_pct idd_ua\n0.5 60 50 6\n",
    "garbled_number": HEADER + "\n0.5 60 50 6\n0.7 8O 50 6\n0.9 100 50 6\n1.1 120 50 6\n1.3 140 50 6\n",
    "nan": HEADER + "\n0.5 60 50 6\n0.7 80 nan 6\n0.9 100 50 6\n1.1 120 50 6\n1.3 140 50 6\n",
    "inf": HEADER + "\n0.5 60 50 6\n0.7 80 50 6\n0.9 inf 50 6\n1.1 120 50 6\n1.3 140 50 6\n",
    "short_row": HEADER + "\n0.5 60 50 6\n0.7 80 50\n0.9 100 50 6\n1.1 120 50 6\n1.3 140 50 6\n",
    "four_points": HEADER + "\n0.5 60 50 6\n0.7667 86.67 50 6\n1.0333 113.3 50 6\n1.3 140 50 6\n",
    "uneven": HEADER + "\n0.5 60 50 6\n0.7 80 50 6\n0.95 105 50 6\n1.1 120 50 6\n1.3 140 50 6\n",
    "end_missing": HEADER + "\n0.5 60 50 6\n0.675 77.5 50 6\n0.85 95 50 6\n1.025 112.5 50 6\n1.2 130 50 6\n",
    "duplicate_point": HEADER + "\n0.5 60 50 6\n0.7 80 50 6\n0.7 80 50 6\n1.1 120 50 6\n1.3 140 50 6\n",
    "falling_f": HEADER + "\n0.5 140 50 6\n0.7 120 50 6\n0.9 100 50 6\n1.1 80 50 6\n1.3 60 50 6\n",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file_fails_with_no_figure(tmp_path, case):
    path = tmp_path / "tune.dat"
    path.write_text(BAD_FILES[case])
    with pytest.raises(post_tune.TuneDataError):
        post_tune.tune_figures(path)
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("post_tune: ")


def test_missing_file_fails(tmp_path):
    result = run_script(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tune.dat" in result.stderr


def test_no_path_and_no_signoff_dir_fails():
    result = run_script(env={})
    assert result.returncode != 0
    assert result.stdout == ""


def test_within_1mv_tolerance_passes_and_past_it_fails(tmp_path):
    rows = line_with_bump(2, 0.0)
    rows[2] = (0.9009, *rows[2][1:])   # 0.9 mV off the grid: accepted
    post_tune.tune_figures(write_dat(tmp_path / "a.dat", rows))
    rows[2] = (0.9011, *rows[2][1:])   # 1.1 mV off: refused
    with pytest.raises(post_tune.TuneDataError, match="expected 0.9 V"):
        post_tune.tune_figures(write_dat(tmp_path / "b.dat", rows))


def test_printed_value_round_trips(tmp_path):
    # Printed with 6 decimals and no exponent (2.187500), so a small figure never looks unit-less.
    result = run_script(write_dat(tmp_path / "tune.dat", line_with_bump(1, -2.5)))
    assert result.returncode == 0, result.stderr
    assert "linearity_pct = 2.187500\n" in result.stdout
    assert math.isclose(printed_figures(result.stdout)["linearity_pct"], 2.1875)
