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

Many runs: run_many(jobs, workers) runs decks in parallel with spicelib's
SimRunner (spicelib 1.6.4 is the version in the project's venv) and its
NGspiceSimulator, one ngspice process per run folder, one thread each, and
judges every run by the rules above (judge()). spicelib can run decks whose
figures are .control `echo` lines: run here, its `ngspice -b -o NAME.log`
log holds the echo lines, ngspice's meas reports and its Error/aborted/
failed! lines, as run_deck's log does (tests/cases rc_good, two_point_fail,
rc_meas_fail, rc_hang and a missing include, all judged alike). What had to
be set, each through a documented part of spicelib (see _spicelib_ngspice):

- spicelib adds `-D ngbehavior=kiltpsa` (KiCad/LTspice/PSpice reading) by
  default; it is switched off, so a deck is read as `ngspice -b` reads it;
- SimRunner has one working directory for all runs; the simulator class runs
  each deck in its own folder (the decks write tune.dat and other files);
- the executable is `env OMP_NUM_THREADS=1 ngspice` (create_from);
- a deck that writes no .raw is an error to spicelib's RunTask (it logs it);
  gibsize ignores spicelib's verdict and judges the logs itself, and the
  `spicelib` logger gets a NullHandler when it has none;
- SimRunner.run copies the deck to NAME_<n>.sp (its run number) in the run
  folder and runs that copy; on a non-zero exit it renames NAME_<n>.log to
  NAME_<n>.fail. The time-out is subprocess.run's (it kills ngspice).

Load and reset times, measured once here (05:15-05:19 UTC, 25 Dec 2026,
ngspice 45, an 8-core machine shared with other sessions at load 2-4; three
runs each, each timed with `/usr/bin/time -f "%e s" ngspice -b DECK`):

| deck: one nfet_01v8 W={wn} L=1 (V_GS 0.9 V, V_DS 1.8 V) and one res_xhigh_po_0p35 L=35 | wall |
|---|---|
| `.include corner.spice` (gibsize.corners.write_header, corner tt), one `op` | 0.17-0.30 s |
| `.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt`, one `op` | 3.8-5.6 s |
| the header, `op` + 20 x (`alterparam wn=..`, `reset`, `op`) | 0.38-0.43 s: 5 ms a step |
| the .lib, `op` + 20 x (`alterparam wn=..`, `reset`, `op`) | 4.5-4.9 s: 35 ms a step |

Both ways print the same drain currents (18.5906 uA at W = 1 ... 85.5537 uA
at W = 6), so the header loads the same models. With the whole oscillator
(cells/vco*.spice of the checkout, Vdd {vdd} = 1.8 V, VCTRL 0.9 V, option
noopiter): one `op` 0.75-0.80 s with the header and 4.3-4.7 s with the .lib;
10 x (`alterparam vdd=..`, `reset`) then one `op`: 2.06-2.20 s (header) and
5.4-5.7 s (.lib), so a reset costs 0.10-0.14 s there, and each further `op`
of the oscillator about 0.35 s. So the kit notes' 5.8 s load is the cost
of `.lib` (3.8-5.6 s here), not of the models (0.2-0.3 s through the
header); their 1.1 s for alterparam + reset was not seen (5-35 ms with two
devices, 0.10-0.14 s with the whole oscillator).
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


def write_spiceinit(run_dir, pdk_root=None):
    """The kit's ngspice init as run_dir/.spiceinit, which ngspice reads from its working directory.

    signoff's runs read the kit's models with it (ngbehavior=hsa); without it the same deck can give
    other figures (design review, finding S2).  RunFailed when the kit's file is missing.
    """
    from gibsize.corners import CornerError, kit_spinit

    try:
        source = kit_spinit(pdk_root)
    except CornerError as err:
        raise RunFailed(str(err)) from None
    shutil.copyfile(source, Path(run_dir) / ".spiceinit")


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
    write_spiceinit(run_dir)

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

    return judge(deck, log_path, status, figures)


def judge(deck, log_path, status, figures=(), text=None):
    """Figures {name: float} of a finished run, or RunFailed: the rules of this module's docstring.

    status is ngspice's exit status; text, when given, is the whole log to
    search (default: the file log_path).
    """
    if text is None:
        text = Path(log_path).read_text(errors="replace")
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


# --- many runs in parallel, through spicelib's SimRunner ------------------------------


def _spicelib_ngspice(exe):
    """spicelib's NGspiceSimulator, adjusted to run a deck as `ngspice -b DECK` in the deck's folder.

    Three changes, each to a documented part of spicelib: no compatibility
    mode (spicelib passes `-D ngbehavior=kiltpsa` by default, which makes
    ngspice read the deck as KiCad/LTspice/PSpice would; the kit's models and
    signoff's runs are read without it); the executable given through
    create_from as `env OMP_NUM_THREADS=1 ngspice` (one thread a run, like
    run_deck; the decks also `set num_threads=1`); and the working directory
    is the deck's own folder, the run folder, since spicelib's SimRunner has one
    cwd for all its runs and the decks write data files (tune.dat) there.
    """
    import logging
    import shlex

    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # spicelib logs every run whose deck writes no .raw as an error; the decks
    # here print their figures instead, and gibsize judges each run itself.
    spicelib_log = logging.getLogger("spicelib")
    if not spicelib_log.handlers:
        spicelib_log.addHandler(logging.NullHandler())

    class RunFolderNGspice(NGspiceSimulator):
        _compatibility_mode = None

        @classmethod
        def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None,
                exe_log=False):
            folder = Path(netlist_file).parent
            return super().run(
                netlist_file, cmd_line_switches, timeout, stdout, stderr, cwd=folder, exe_log=exe_log
            )

    env = shutil.which("env") or "/usr/bin/env"
    return RunFolderNGspice.create_from(f"{shlex.quote(env)} OMP_NUM_THREADS=1 {shlex.quote(exe)}")


def _judge_task(task, figures, timeout_s):
    """Figures of a finished spicelib RunTask, or RunFailed: run_deck's rules on spicelib's files."""
    deck = Path(task.netlist_file)
    log_path = Path(task.log_file) if task.log_file is not None else deck.with_suffix(".log")
    if task.exception_text is not None:  # spicelib caught an exception around subprocess.run
        if "TimeoutExpired" in task.exception_text:
            raise RunFailed(f"{deck}: killed by the {timeout_s:g} s guard; log {log_path}")
        raise RunFailed(f"{deck}: spicelib could not run ngspice ({task.exception_text}); log {log_path}")
    exe_log = deck.with_suffix(".exe.log")  # ngspice's console (stdout and stderr)
    parts = []
    for path in (exe_log, log_path):
        try:
            parts.append(path.read_text(errors="replace"))
        except OSError as err:
            if task.retcode == 0:
                raise RunFailed(f"{deck}: cannot read {path} ({err.strerror})") from err
    return judge(deck, log_path, task.retcode, figures, text="\n".join(parts))


def run_many(jobs, workers, timeout_s=GUARD_S, ngspice="ngspice", progress=None):
    """Run many decks in parallel; per job its figures {name: float} or its failure message (a str).

    jobs: a list of (deck_path, run_dir, figures). Each deck is copied into its
    run folder under its own name, as run_deck does; spicelib's SimRunner then
    copies it to NAME_<n>.sp in the same folder (its run number n) and runs
    `ngspice -b -o NAME_<n>.log -r NAME_<n>.raw NAME_<n>.sp` there, console to
    NAME_<n>.exe.log (renamed .fail by spicelib on a non-zero exit). At most
    `workers` runs at a time, one ngspice process per run folder (two jobs
    naming the same folder is a ValueError), one thread each. Each run is
    judged by run_deck's rules on both logs (the module docstring); a run
    that fails, or cannot start, is reported by its message, never as a
    number. After each finished run a line `runs: k/N, L left, about M min left` goes to
    progress (default sys.stderr).
    """
    import sys
    import time

    progress = sys.stderr if progress is None else progress
    jobs = [(Path(deck), Path(run_dir), tuple(figures)) for deck, run_dir, figures in jobs]
    if int(workers) < 1:
        raise ValueError(f"workers = {workers}: at least one")
    seen = {}
    for deck, run_dir, _ in jobs:
        folder = run_dir.resolve()
        if folder in seen:
            raise ValueError(
                f"run folder {run_dir} named by two jobs ({seen[folder]}, {deck}): one run a folder"
            )
        seen[folder] = deck

    results = [None] * len(jobs)
    done = 0
    start = time.monotonic()

    def report(k, result):
        nonlocal done
        results[k] = result
        done += 1
        left = len(jobs) - done
        # the time left is the mean time a run so far, times the runs left
        estimate = (time.monotonic() - start) / done * left
        print(f"runs: {done}/{len(jobs)}, {left} left, about {estimate / 60:.1f} min left", file=progress, flush=True)

    exe = shutil.which(ngspice)
    if exe is None:
        for k, (deck, _, _) in enumerate(jobs):
            report(k, f"{deck}: {ngspice} not found on PATH")
        return results

    from spicelib.sim.sim_runner import SimRunner

    runner = SimRunner(simulator=_spicelib_ngspice(exe), parallel_sims=int(workers), timeout=timeout_s)
    running = []

    def collect():
        for item in list(running):
            k, task = item
            if task.is_alive() or task.start_time is None:
                continue
            running.remove(item)
            try:
                report(k, _judge_task(task, jobs[k][2], timeout_s))
            except RunFailed as err:
                report(k, str(err))

    for k, (deck_path, run_dir, _) in enumerate(jobs):
        try:
            run_dir.mkdir(parents=True, exist_ok=True)
            deck = run_dir / deck_path.name
            if deck_path.resolve() != deck.resolve():
                shutil.copyfile(deck_path, deck)
            write_spiceinit(run_dir)
        except OSError as err:
            report(k, f"{deck_path}: cannot copy into {run_dir} ({err.strerror or err})")
            continue
        except RunFailed as err:
            report(k, f"{deck}: {err}")
            continue
        while runner.active_threads() >= int(workers):
            collect()
            time.sleep(0.05)
        task = runner.run(deck, timeout=timeout_s, exe_log=True)
        if task is None:
            report(k, f"{deck}: spicelib did not start the run")
        else:
            running.append((k, task))
        collect()
    while running:
        collect()
        time.sleep(0.05)
    return results
