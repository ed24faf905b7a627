"""The gibsize command.

    gibsize lut [--limits signoff/vco.limits.toml] [--out build/lut] [--runs build/runs/lut] [--jobs N]
    gibsize size designs/vco/spec.yaml [--engine optuna|pymoo] [--jobs N] [--write]
    gibsize render designs/vco/spec.yaml reports/size-vco.md [--out cells]
"""

import argparse
import math
import csv
import os
import sys
from pathlib import Path

from gibsize.corners import CornerError
from gibsize.lut import LutError, build_tables
from gibsize.ngspice import RunFailed


def cmd_lut(args):
    """Sweep every table, write them and a record of the runs (runs.csv) into --out."""
    records = build_tables(args.limits, args.out, args.runs, jobs=args.jobs)
    out = Path(args.out)
    with open(out / "runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "temp_c", "cpu_s", "wall_s", "table"])
        for r in records:
            writer.writerow([r["device"], r["corner"], f"{r['temp']:g}", f"{r['cpu_s']:.2f}",
                             f"{r['wall_s']:.2f}", r["path"]])
    print(f"{'device':<10} {'corner':<6} {'temp_c':>6} {'cpu_s':>6}")
    for r in records:
        print(f"{r['device']:<10} {r['corner']:<6} {r['temp']:>6g} {r['cpu_s']:>6.2f}")
    total = sum(r["cpu_s"] for r in records)
    print(f"lut_runs = {len(records)}")
    print(f"lut_cpu_s = {total:.2f}")
    return 0


def cmd_size(args):
    """Size the design of a spec; with --write, the chosen cells go to cells/ and the report to reports/."""
    from gibsize import optimize, render
    from gibsize.spec import SpecError, load

    try:
        spec = load(args.spec)
    except SpecError as err:
        print(f"gibsize size: {err}", file=sys.stderr)
        return 1
    if args.stage1_only:
        return stage1_only(spec, args)
    out = optimize.size(spec, engine=args.engine, workers=args.jobs)
    command = f"gibsize size {args.spec}" + (f" --engine {args.engine}" if args.engine else "")
    target = Path("reports" if args.write else "build/size") / f"size-{spec['design']}.md"
    optimize.report(spec, out, target, command)
    print(f"size: report {target}")
    v = out["verdict"]
    print(f"size_binding_margin_pct = {v['binding_margin'] * 100:.3f}")
    if args.write:
        note = render.note_line(args.spec, spec["template"], out["commit"])
        paths = render.render(spec["template"], out["best"]["values"], "cells", note)
        print("size: wrote " + " ".join(str(p) for p in paths))
    return 0 if v["binding_pass"] else 3


def cmd_render(args):
    """Re-render cells/ from the template and the sizes of a sizing report, after a template change."""
    from gibsize import optimize, render
    from gibsize.spec import SpecError, load

    try:
        spec = load(args.spec)
        sizes = render.sizes_from_report(args.report)
        missing = [name for name in spec["variables"] if name not in sizes]
        if missing:
            raise render.RenderError(f"{args.report}: no size for {', '.join(missing)}, which the spec searches")
        values = {**render.defaults(spec["template"]), **sizes}
        note = render.note_line(args.spec, spec["template"], optimize.commit(), args.report)
        paths = render.render(spec["template"], values, args.out, note)
    except (SpecError, render.RenderError) as err:
        print(f"gibsize render: {err}", file=sys.stderr)
        return 1
    print("render: wrote " + " ".join(str(p) for p in paths))
    return 0


def stage1_only(spec, args):
    """Stage 1 alone (the equation model, no ngspice): its best points, for comparing the engines."""
    from gibsize import optimize, worstcase

    engine = args.engine or spec["engine"]
    model = optimize.load_model(spec["model"])
    rows = worstcase.rows_from_limits(spec["limits"])
    rows = optimize.model_rows(spec, rows, optimize.rows_by_source(spec, rows))
    study = Path("build/size") / f"stage1-only-{engine}.db"
    study.parent.mkdir(parents=True, exist_ok=True)
    study.unlink(missing_ok=True)
    points = optimize.stage1(spec, model, rows, engine, spec["counts"]["model_trials"], spec["seed"], study)
    finite = [v["binding_margin"] for _, v in points if math.isfinite(v["binding_margin"])]
    print(f"stage1_engine = {engine}")
    print(f"stage1_points = {len(points)}")
    print(f"stage1_best_margin_pct = {points[0][1]['binding_margin'] * 100:.3f}")
    print(f"stage1_points_meeting_rows = {sum(1 for m in finite if m >= 0)}")
    return 0


def cores():
    """The cores this process may run on (its CPU affinity), else the machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gibsize", description="Sizing tool for analog blocks on SKY130.")
    sub = parser.add_subparsers(dest="command", required=True)
    lut = sub.add_parser("lut", help="sweep the gm/ID tables: each device, corner and temperature")
    lut.add_argument("--limits", default="signoff/vco.limits.toml", help="the locked limits file (corners)")
    lut.add_argument("--out", default="build/lut", help="folder of the tables (.npz)")
    lut.add_argument("--runs", default="build/runs/lut", help="folder of the run folders")
    lut.add_argument("--jobs", type=int, default=cores(),
                     help="ngspice processes at once, one thread each (default: the cores)")
    lut.set_defaults(func=cmd_lut)
    size = sub.add_parser("size", help="size a design from its spec: model, transistor level, mismatch")
    size.add_argument("spec", help="the design's spec.yaml")
    size.add_argument("--engine", choices=("optuna", "pymoo"), help="default: the spec's engine")
    size.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once (default: the cores)")
    size.add_argument("--stage1-only", action="store_true",
                      help="run stage 1 (the equation model) alone and print its best margin")
    size.add_argument("--write", action="store_true",
                      help="write the chosen cells to cells/ and the report to reports/ (else build/size/)")
    size.set_defaults(func=cmd_size)
    again = sub.add_parser("render", help="re-render the cells from the template and a sizing report's sizes")
    again.add_argument("spec", help="the design's spec.yaml")
    again.add_argument("report", help="the sizing report whose 'Chosen sizes' table gives the values")
    again.add_argument("--out", default="cells", help="folder of the cells (default cells)")
    again.set_defaults(func=cmd_render)
    args = parser.parse_args(argv)
    if getattr(args, "jobs", 1) < 1:
        parser.error("--jobs must be at least 1")
    try:
        return args.func(args)
    except (CornerError, LutError, RunFailed) as err:
        print(f"gibsize {args.command}: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
