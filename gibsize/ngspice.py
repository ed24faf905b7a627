"""Batch ngspice runs and the figures they print.

One deck, one run folder, one ngspice process (the deck sets num_threads=1 in
its .control block). A run fails, whatever ngspice's exit status, when:

- ngspice exits non-zero, or is not on PATH;
- its log holds 'Error', 'aborted' or 'failed!' (as ngspice prints them). A
  failed analysis inside a one-process sweep leaves the previous plot current,
  so the next `meas` reads the old waveform and the deck echoes a clean, stale
  number with exit status 0 (design review, finding R6). The log is the only
  place that says so;
- the guard time-out kills it. The guard is a generous safety limit against a
  hung process, not a budget: budgets are counts of runs and points;
- a requested figure is missing, or is not a finite number.

Figures are lines `name = number`, the unit in the name (f_khz, idd_ua).
"""

import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

# Strings that mark a failed run in an ngspice log, case as ngspice prints them.
FAIL_MARKS = ("Error", "aborted", "failed!")

# Guard against a hung process: far above any deck's expected run time.
GUARD_S = 3600.0

LOG_NAME = "ngspice.log"

_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$")


class RunFailed(Exception):
    """An ngspice run that cannot be trusted; the message names the cause and the log."""


class FigureError(ValueError):
    """A requested figure that is missing, garbled or printed twice with different values."""


def _is_meas_report(rest):
    """True for ngspice's own meas report, e.g. '9.9e-01 at=  1.5e-05' or '1e-05 targ= ... trig= ...'."""
    fields = rest.split()
    return len(fields) >= 2 and fields[1].endswith("=")


def parse_figures(text, names=()):
    """Figures {name: float} from lines `name = number` in text.

    Lines that are ngspice's own meas reports (a value followed by at=, from=,
    targ= ...) are not figures. For each requested name in `names`: a line
    `name = garbage` (empty, two words, nan, inf) raises FigureError, a name
    printed twice with different numbers raises FigureError, and a name not
    printed at all raises FigureError. Names not requested keep their last
    number; their garbled lines are ignored.
    """
    wanted = set(names)
    figures = {}
    seen = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.group(1), match.group(2).strip()
        if _is_meas_report(rest):
            continue
        try:
            value = float(rest)
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            if name in wanted:
                raise FigureError(f"line {lineno}: figure {name} is not a number: {line.strip()!r}")
            continue
        if name in wanted and name in seen and seen[name] != value:
            raise FigureError(
                f"line {lineno}: figure {name} printed twice with different values "
                f"({seen[name]!r}, then {value!r})"
            )
        seen[name] = value
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError("figure(s) not printed: " + ", ".join(missing))
    return figures


def log_failures(text):
    """The log lines that hold a failure mark, in order."""
    return [line.strip() for line in text.splitlines() if any(mark in line for mark in FAIL_MARKS)]


def run_deck(deck_path, run_dir, figures=(), timeout_s=GUARD_S, ngspice="ngspice"):
    """Run one deck as `ngspice -b DECK` in run_dir and return its figures {name: float}.

    The deck is copied into run_dir under its own name; the log (stdout and
    stderr) goes to run_dir/ngspice.log. Raises RunFailed on any of the causes
    in this module's docstring. With no figures requested, a run that prints
    no figure at all fails too.
    """
    deck_path = Path(deck_path)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / deck_path.name
    if deck_path.resolve() != deck.resolve():
        shutil.copyfile(deck_path, deck)
    log_path = run_dir / LOG_NAME

    exe = shutil.which(ngspice)
    if exe is None:
        raise RunFailed(f"{ngspice} not found on PATH")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        proc = subprocess.Popen(
            [exe, "-b", deck.name],
            cwd=run_dir,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=env,
            start_new_session=True,
        )
        try:
            status = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise RunFailed(f"{deck}: killed by the {timeout_s:g} s guard; log {log_path}")

    text = log_path.read_text(errors="replace")
    if status != 0:
        raise RunFailed(f"{deck}: ngspice exit status {status}; log {log_path}")
    bad = log_failures(text)
    if bad:
        raise RunFailed(f"{deck}: log holds a failure ({bad[0]!r}, {len(bad)} line(s)); log {log_path}")
    try:
        found = parse_figures(text, figures)
    except FigureError as err:
        raise RunFailed(f"{deck}: {err}; log {log_path}") from err
    if not found:
        raise RunFailed(f"{deck}: printed no figure; log {log_path}")
    return found
