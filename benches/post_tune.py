"""Post script of the tune bench: linearity and duty from the VCTRL sweep.

Run by signoff as `python3 benches/post_tune.py` in the bench's run folder, with
whatever python3 is on PATH: standard library only.

Reads $SIGNOFF_DIR/tune.dat (or the path given as the first argument), written
by the tune deck: a header line

    vctrl_v f_khz duty_pct idd_ua

then one row per VCTRL point, at least 5 points evenly spaced over 0.5 .. 1.3 V
with both ends included (1 mV tolerance). Prints

    linearity_pct = X   largest |f - least-squares line| over the points, in
                        percent of f(1.3 V) - f(0.5 V) (the measured end points)
    duty_min_pct = X    smallest duty over the points
    duty_max_pct = X    largest duty over the points

Any fault in the file (missing, empty, wrong header, a garbled or non-finite
value, too few points, points off the grid, f(1.3 V) <= f(0.5 V)) stops it with
a message on stderr, exit status 1 and no figure printed.
"""

import math
import os
import sys

HEADER = ["vctrl_v", "f_khz", "duty_pct", "idd_ua"]
V_START = 0.5
V_STOP = 1.3
V_TOL = 1e-3
MIN_POINTS = 5


class TuneDataError(Exception):
    """A tune.dat that cannot be judged; the message names the file and line."""


def read_tune(path):
    """Rows (vctrl_v, f_khz, duty_pct, idd_ua) from a tune.dat, sorted by vctrl_v."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise TuneDataError(f"{path}: cannot read: {err.strerror}")
    numbered = [(n, line.split()) for n, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise TuneDataError(f"{path}: empty")
    n, header = numbered[0]
    if header != HEADER:
        raise TuneDataError(f"{path}:{n}: header is {' '.join(header)!r}, expected {' '.join(HEADER)!r}")
    rows = []
    for n, fields in numbered[1:]:
        if len(fields) != len(HEADER):
            raise TuneDataError(f"{path}:{n}: {len(fields)} values, expected {len(HEADER)}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise TuneDataError(f"{path}:{n}: not a number in {' '.join(fields)!r}")
        if not all(math.isfinite(value) for value in row):
            raise TuneDataError(f"{path}:{n}: non-finite value in {' '.join(fields)!r}")
        rows.append(row)
    return sorted(rows)


def check_points(rows, path="tune.dat"):
    """At least MIN_POINTS points, evenly spaced over V_START .. V_STOP, ends included."""
    if len(rows) < MIN_POINTS:
        raise TuneDataError(f"{path}: {len(rows)} VCTRL points, at least {MIN_POINTS} needed")
    step = (V_STOP - V_START) / (len(rows) - 1)
    for i, row in enumerate(rows):
        expected = V_START + i * step
        if abs(row[0] - expected) > V_TOL:
            raise TuneDataError(
                f"{path}: VCTRL point {i + 1} of {len(rows)} is {row[0]:g} V, expected {expected:g} V "
                f"(even spacing over {V_START} .. {V_STOP} V, ends included, 1 mV tolerance)"
            )
    for row in rows:
        if row[1] <= 0:
            raise TuneDataError(f"{path}: f = {row[1]:g} kHz at VCTRL = {row[0]:g} V is not a frequency")
        if not 0 <= row[2] <= 100:
            raise TuneDataError(f"{path}: duty = {row[2]:g} % at VCTRL = {row[0]:g} V is not a duty")
    if rows[-1][1] <= rows[0][1]:
        raise TuneDataError(
            f"{path}: f(1.3 V) = {rows[-1][1]:g} kHz is not above f(0.5 V) = {rows[0][1]:g} kHz"
        )


def linearity_pct(vctrl, freq):
    """Largest |f - LS line| in percent of f(last) - f(first); vctrl ascending."""
    n = len(vctrl)
    v_mean = sum(vctrl) / n
    f_mean = sum(freq) / n
    s_vv = sum((v - v_mean) ** 2 for v in vctrl)
    s_vf = sum((v - v_mean) * (f - f_mean) for v, f in zip(vctrl, freq))
    slope = s_vf / s_vv
    worst = max(abs(f - (f_mean + slope * (v - v_mean))) for v, f in zip(vctrl, freq))
    return 100.0 * worst / (freq[-1] - freq[0])


def tune_figures(path):
    """{figure: value} of one tune.dat; raises TuneDataError."""
    rows = read_tune(path)
    check_points(rows, path)
    vctrl = [row[0] for row in rows]
    freq = [row[1] for row in rows]
    duty = [row[2] for row in rows]
    return {
        "linearity_pct": linearity_pct(vctrl, freq),
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "tune.dat")
    else:
        print("post_tune: no tune.dat: give its path or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures = tune_figures(path)
    except TuneDataError as err:
        print(f"post_tune: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
