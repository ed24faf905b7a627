"""Core-minutes of each bench of a signoff run, from its run folders (architecture, section 7).

signoff leaves build/signoff/NAME/spec/BENCH/RUN/ with run.log.cmd (written as the run starts) and
run.log (last written as ngspice ends); each run is one ngspice process with one thread, so its wall
time, mtime(run.log) - mtime(run.log.cmd), is its core time, an upper bound when the machine is shared.

    python -m gibsize.budget build/signoff/vco      prints bench_core_min_BENCH = X per bench and total
"""
import sys
from pathlib import Path


class BudgetError(Exception):
    """A signoff folder with no bench runs, or a run folder without its two logs."""


def bench_seconds(spec_dir):
    """{bench: (runs, summed run seconds, longest run seconds)} of a signoff run's spec folder."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise BudgetError(f"{spec_dir}: no such folder (has signoff run?)")
    out = {}
    for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        seconds = []
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            cmd, log = run / "run.log.cmd", run / "run.log"
            if not cmd.is_file() or not log.is_file():
                raise BudgetError(f"{run}: run.log.cmd or run.log missing")
            seconds.append(max(log.stat().st_mtime - cmd.stat().st_mtime, 0.0))
        if seconds:
            out[bench.name] = (len(seconds), sum(seconds), max(seconds))
    if not out:
        raise BudgetError(f"{spec_dir}: no bench run folders")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/signoff/vco")
    try:
        table = bench_seconds(folder / "spec")
    except BudgetError as err:
        print(f"budget: {err}", file=sys.stderr)
        return 1
    total = 0.0
    for bench, (runs, seconds, longest) in table.items():
        total += seconds
        print(f"bench_core_min_{bench} = {seconds / 60:.2f}   ({runs} runs, longest {longest:.0f} s)")
    print(f"bench_core_min_total = {total / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
