"""Sizing in three stages: the equation model, candidates at transistor level, mismatch samples."""

import importlib.util
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from gibsize import corners as kit
from gibsize import extract, render, worstcase
from gibsize.ngspice import RunFailed, run_many
from gibsize.spec import BENCH_FIGURES, POST_FIGURES, STAGE2_BENCHES
from gibsize.spec import sizes as spec_sizes

RUN_ROOT = Path("build/size")
PNP_AREA_UM2 = 6.7 * 6.7  # the kit's fixed pnp_05v5_W3p40L3p40 cell (kit notes: 44.89 um2)
VCTRL = (0.5, 0.7, 0.9, 1.1, 1.3)
POST = {"tune": Path("benches/post_tune.py")}


# --- the pieces ----------------------------------------------------------------------------------------

def load_model(path):
    spec = importlib.util.spec_from_file_location("gibsize_design_model", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
        return out.stdout.strip() + ("+changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def render_candidate(spec, values, folder, note="* gibsize size candidate"):
    folder = Path(folder)
    render.render(spec["template"], values, folder, note)
    return folder


def device_area_um2(sizes):
    """Sum of drawn device areas (um2) of every cell (each instanced once in the top)."""
    total = 0.0
    for devices in sizes.values():
        for d in devices.values():
            if "pnp" in d["model"]:
                total += PNP_AREA_UM2 * d["m"]
            else:
                total += d["w"] * d["l"] * d["m"]
    return total


def rows_by_source(spec, rows):
    """{row name: 'tune' | 'supply' | 'startup' | 'mismatch' | 'area' | 'not_run'} from the spec."""
    out = {}
    for row in rows:
        way = spec["rows"][row["name"]]
        out[row["name"]] = way.get("bench") or ("area" if way.get("estimate") else "not_run")
    return out


def subset(rows, sources, wanted):
    return [r for r in rows if sources[r["name"]] in wanted]


MODEL_FIGURES = ("tune.f_vmin_khz", "tune.f_vmax_khz", "tune.idd_max_ua", "tune.linearity_pct",
                 "transition.loss_pct")


def model_corners(spec):
    """The corners the equation model is run at: the locked ones, and each own corner (a crossing)
    whose transistors are those of a locked corner, with lut_corner naming that corner.  The model's
    tables hold mosfets and the pnp only, swept at the locked corners; the crossing's resistors and
    capacitors come from its own res and cap.  An own corner whose process no locked corner has is
    left to the transistor level."""
    by_process = {c["process"]: c["name"] for c in spec["corners"]}
    out = list(spec["corners"])
    for c in spec["own_corners"]:
        if c["process"] in by_process:
            out.append(dict(c, lut_corner=by_process[c["process"]]))
    return out


def model_rows(spec, rows, sources):
    """The rows stage 1 ranks on: those whose figure the equation model gives, own rows too, and the
    area; each judged at the corners the model is run at (model_corners)."""
    modelled = [c["name"] for c in model_corners(spec)]
    return [dict(r, corners=[c for c in r["corners"] if c in modelled]) for r in rows
            if r["figure"] in MODEL_FIGURES or sources[r["name"]] == "area"]


def spec_rows(spec):
    """The locked rows (at the signoff configuration's own corners too), then its own rows."""
    own_corners = [c["name"] for c in spec["own_corners"]]
    return worstcase.rows_from_limits(spec["limits"], own_corners) + spec["own_rows"]


# --- stage 1: the equation model -------------------------------------------------------------------------

def model_records(spec, model, sizes, design):
    """Records of the tune figures and the transition loss that the model gives, at every corner,
    temperature and reading."""
    records = []
    for corner in model_corners(spec):
        for temp in spec["temps"]:
            for reading in spec["readings"]:
                f = [model.predict_fast(sizes, corner, temp, v, reading=reading) for v in VCTRL]
                khz = [p["f_hz"] / 1e3 for p in f]
                lin = linearity_pct(VCTRL, khz)
                point = {"corner": corner["name"], "temp": temp, "sample": None, "reading": reading}
                records += [
                    dict(point, figure="tune.f_vmin_khz", value=khz[0]),
                    dict(point, figure="tune.f_vmax_khz", value=khz[-1]),
                    dict(point, figure="tune.idd_max_ua", value=max(p["idd_a"] for p in f) * 1e6),
                    dict(point, figure="tune.linearity_pct", value=lin),
                    dict(point, figure="transition.loss_pct", value=loss_pct(f[-1])),
                ]
    records.append({"figure": f"{design}.area_um2", "corner": None, "temp": None, "sample": None,
                    "reading": "kit", "value": device_area_um2(sizes) * spec["area_allowance"]})
    return records


def loss_pct(point):
    """The model's time lost to transitions at one VCTRL, 100 * (1 - f/f0), from its f_hz and f0_hz
    (the period equation without delays); None when the model gives no f0_hz."""
    f0 = point.get("f0_hz")
    if not isinstance(f0, (int, float)) or not f0 > 0:
        return None
    return 100.0 * (1.0 - point["f_hz"] / f0)


def linearity_pct(x, f):
    """Largest deviation from the least-squares line, in percent of f(last) - f(first)."""
    n = len(x)
    mx, mf = sum(x) / n, sum(f) / n
    sxx = sum((a - mx) ** 2 for a in x)
    slope = sum((a - mx) * (b - mf) for a, b in zip(x, f)) / sxx
    dev = max(abs(b - (mf + slope * (a - mx))) for a, b in zip(x, f))
    span = f[-1] - f[0]
    return 100.0 * dev / span if span > 0 else math.inf


def evaluate_model(spec, model, rows, values, folder):
    """(verdict, results) of one point on the equation model; the verdict carries its area and the
    model's records too (for the calibration of stage 2)."""
    render_candidate(spec, values, folder)
    sizes = model.sizes_from_cells(folder)
    records = model_records(spec, model, sizes, spec["design"])
    results = worstcase.aggregate(rows, records, spec["readings"])
    v = worstcase.verdict(results)
    v["area_um2"] = device_area_um2(sizes) * spec["area_allowance"]
    v["records"] = records
    return v, results


def stage1(spec, model, rows, engine, trials, seed, study_path, progress=sys.stderr):
    """All stage-1 points as (values, verdict), best first."""
    names = list(spec["variables"])
    folder = RUN_ROOT / "stage1"
    seen = []

    def score(values):
        try:
            v, _ = evaluate_model(spec, model, rows, values, folder)
        except Exception as err:  # a point the model cannot evaluate ranks last, and says why
            print(f"size: stage 1: point not evaluated ({err.__class__.__name__}: {err})", file=progress)
            return None
        seen.append((values, v))
        if len(seen) % 20 == 0 or len(seen) == trials:
            print(f"size: stage 1: {len(seen)}/{trials} model points", file=progress, flush=True)
        return v

    if engine == "optuna":
        import optuna

        optuna.logging.set_verbosity(optuna.logging.WARNING)
        study = optuna.create_study(
            study_name=f"{spec['design']}-stage1-seed{seed}", storage=f"sqlite:///{study_path}",
            load_if_exists=True, direction="maximize", sampler=optuna.samplers.TPESampler(seed=seed))
        done = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
        for t in done:  # a resumed study: its finished trials count, and are ranked with the new ones
            values = spec_sizes(spec, {n: t.params[n] for n in names})
            v = dict(t.user_attrs["verdict"])
            v["rank_key"] = tuple(v["rank_key"])
            v["records"] = t.user_attrs.get("records", [])
            seen.append((values, v))

        def objective(trial):
            chosen = {}
            for n in names:
                var = spec["variables"][n]
                if var["type"] == "int":
                    chosen[n] = trial.suggest_int(n, int(var["low"]), int(var["high"]), step=var["step"])
                else:
                    chosen[n] = trial.suggest_float(n, var["low"], var["high"])
            v = score(spec_sizes(spec, chosen))
            if v is None:
                return -1e9
            trial.set_user_attr("verdict", _plain({k: x for k, x in v.items() if k != "records"}))
            trial.set_user_attr("records", v["records"])
            return _finite(v["binding_margin"])

        remaining = trials - len(done)
        if remaining > 0:
            study.optimize(objective, n_trials=remaining)
    elif engine == "pymoo":
        import numpy as np
        from pymoo.algorithms.moo.nsga2 import NSGA2
        from pymoo.core.problem import ElementwiseProblem
        from pymoo.optimize import minimize
        from pymoo.termination import get_termination

        lows = np.array([spec["variables"][n]["low"] for n in names], dtype=float)
        highs = np.array([spec["variables"][n]["high"] for n in names], dtype=float)

        class Problem(ElementwiseProblem):
            def __init__(self):
                super().__init__(n_var=len(names), n_obj=2, n_ieq_constr=1, xl=lows, xu=highs)

            def _evaluate(self, x, out, *args, **kwargs):
                chosen = {}
                for n, value in zip(names, x):
                    var = spec["variables"][n]
                    if var["type"] == "int":
                        chosen[n] = var["low"] + var["step"] * int(round((value - var["low"]) / var["step"]))
                    else:
                        chosen[n] = float(value)
                v = score(spec_sizes(spec, chosen))
                margin = -1e9 if v is None else _finite(v["binding_margin"])
                area = 1e12 if v is None else v["area_um2"]
                out["F"] = [-margin, area]      # largest worst-case margin, smallest area
                out["G"] = [-margin]            # constraint: every model-obtained binding row met

        pop = max(8, min(40, trials // 5))
        minimize(Problem(), NSGA2(pop_size=pop), get_termination("n_eval", trials), seed=seed, verbose=False)
    else:
        raise ValueError(f"engine {engine!r}: optuna or pymoo")
    seen.sort(key=lambda item: item[1]["rank_key"], reverse=True)
    return seen


def _key(spec, values):
    return tuple(round(float(values[n]), 3) for n in spec["variables"])


def _finite(x):
    return x if math.isfinite(x) else (-1e9 if x < 0 else 1e9)


def _plain(v):
    return {k: (list(x) if isinstance(x, tuple) else x) for k, x in v.items()}


# --- calibration of the model by the transistor-level runs (stage 2) ------------------------------------

CALIBRATED = ("tune.f_vmin_khz", "tune.f_vmax_khz", "tune.idd_max_ua", "transition.loss_pct")


def calibration(pairs):
    """Factors of .tran / model for the frequency figures, from every (model records, transistor-level
    records) pair of a candidate run so far: the model's systematic error near these sizes.

    {figure: median over every point} and {(figure, corner, temp, reading): median over the candidates
    at that point}.  The point's factor keeps an error that belongs to one corner (the comparator's
    delays at ss -40 degC cost more of the period than at tt) from being averaged away by the others; a
    point with no finite ratio (a failed run, a point the model lacks) takes the figure's median, and a
    figure with no point at all 1.0."""
    def key(r):
        return (r["figure"], r["corner"], r["temp"], r["reading"])

    def median(v):
        v = sorted(v)
        n = len(v)
        return v[n // 2] if n % 2 else (v[n // 2 - 1] + v[n // 2]) / 2

    ratios = {figure: [] for figure in CALIBRATED}
    at_point = {}
    for model_recs, tran_recs in pairs:
        model = {key(r): r["value"] for r in model_recs if r["figure"] in CALIBRATED}
        for r in tran_recs:
            m = model.get(key(r))
            if r["figure"] in CALIBRATED and isinstance(r["value"], float) and math.isfinite(r["value"]) \
                    and isinstance(m, (int, float)) and math.isfinite(m) and m > 0:
                ratios[r["figure"]].append(r["value"] / m)
                at_point.setdefault(key(r), []).append(r["value"] / m)
    factors = {f: (median(v) if v else 1.0) for f, v in ratios.items()}
    factors.update({k: median(v) for k, v in at_point.items()})
    return factors


def figure_factors(factors):
    """The per-figure medians of a calibration() result (what the report and the progress print)."""
    return {f: factors.get(f, 1.0) for f in CALIBRATED}


def factor_range(factors, figure):
    """(least, greatest) per-point factor of the figure (its median twice when no point has one)."""
    points = [c for k, c in factors.items() if isinstance(k, tuple) and k[0] == figure]
    if not points:
        return factors.get(figure, 1.0), factors.get(figure, 1.0)
    return min(points), max(points)


def calibrated(records, factors):
    """The records with each calibrated figure multiplied by its point's factor, else its figure's."""
    out = []
    for r in records:
        if r["figure"] in CALIBRATED:
            c = factors.get((r["figure"], r["corner"], r["temp"], r["reading"]), factors.get(r["figure"], 1.0))
            r = dict(r, value=r["value"] * c if isinstance(r["value"], (int, float)) else r["value"])
        out.append(r)
    return out


def rerank(points, rows, factors, readings):
    """Stage-1 points re-judged with the calibrated model, best first: [(values, verdict)]."""
    out = []
    for values, v in points:
        results = worstcase.aggregate(rows, calibrated(v["records"], factors), readings)
        out.append((values, dict(worstcase.verdict(results), records=v["records"])))
    out.sort(key=lambda item: item[1]["rank_key"], reverse=True)
    return out


# --- stage 2 and 3: transistor level ---------------------------------------------------------------

def deck_text(spec, header, temp, vdd, cells_dir, bench, extra=()):
    lines = [f"* gibsize size: bench {bench}", f".include {header}", *extra, f".temp {temp:g}",
             f".param vdd={vdd:g}"]
    lines += [f".include {Path(cells_dir).resolve() / (cell + '.spice')}" for cell in spec["cells"]]
    lines.append(Path(f"benches/{bench}.sp").read_text())
    return "\n".join(lines) + "\n"


def transistor_jobs(spec, cand, cells_dir, benches, readings, samples=0):
    """(jobs for run_many, the record point of each job)."""
    jobs, points = [], []
    base = RUN_ROOT / cand
    for bench in benches:
        if bench == "mismatch":
            corner = next(c for c in spec["corners"] if c["name"] == "tt")
            for s in range(samples):
                run = base / f"mismatch_s{s}"
                run.mkdir(parents=True, exist_ok=True)
                kit.write_header(corner, run / "corner.spice", reading="kit")
                text = (run / "corner.spice").read_text().replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
                (run / "corner.spice").write_text(text)
                (run / "run_mismatch.sp").write_text(
                    deck_text(spec, (run / "corner.spice").resolve(), corner["temp"], corner["vdd"], cells_dir, bench,
                              extra=(f".option seed={s + 1}",)))
                jobs.append((run / "run_mismatch.sp", run / "out", BENCH_FIGURES[bench]))
                points.append({"bench": bench, "corner": "tt", "temp": corner["temp"], "sample": s,
                               "reading": "kit"})
            continue
        for corner, temp in spec["corner_temps"]:
            for reading in readings:
                run = base / f"{bench}_{corner['name']}_{temp:g}_{reading}"
                run.mkdir(parents=True, exist_ok=True)
                kit.write_header(corner, run / "corner.spice", reading=reading)
                (run / f"run_{bench}.sp").write_text(
                    deck_text(spec, (run / "corner.spice").resolve(), temp, corner["vdd"], cells_dir, bench))
                jobs.append((run / f"run_{bench}.sp", run / "out", BENCH_FIGURES[bench]))
                points.append({"bench": bench, "corner": corner["name"], "temp": temp, "sample": None,
                               "reading": reading})
    return jobs, points


def post_tune(run_dir):
    """linearity_pct, duty_min_pct, duty_max_pct from a tune run's tune.dat (benches/post_tune.py)."""
    dat = next(Path(run_dir).rglob("tune.dat"), None)
    if dat is None:
        return "no tune.dat"
    out = subprocess.run([sys.executable, str(POST["tune"]), str(dat)], capture_output=True, text=True)
    if out.returncode != 0:
        return f"post_tune: {out.stderr.strip() or out.stdout.strip()}"
    figures = {}
    for line in out.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return figures


def transistor_records(spec, cand, cells_dir, benches, readings, samples, workers, progress=sys.stderr):
    jobs, points = transistor_jobs(spec, cand, cells_dir, benches, readings, samples)
    results = run_many(jobs, workers, progress=progress)
    records, failures = [], []
    for (deck, run_dir, _), point, result in zip(jobs, points, results):
        figures = result
        if isinstance(result, dict) and point["bench"] == "tune":
            more = post_tune(run_dir)
            figures = dict(result, **more) if isinstance(more, dict) else more
        base = {k: point[k] for k in ("corner", "temp", "sample", "reading")}
        names = BENCH_FIGURES[point["bench"]] + POST_FIGURES.get(point["bench"], ())
        for name in names:
            value = figures.get(name) if isinstance(figures, dict) else None
            records.append(dict(base, figure=f"{point['bench']}.{name}", value=value))
        if not isinstance(figures, dict):
            failures.append(f"{deck}: {figures}")
    return records, failures


# --- the whole run ---------------------------------------------------------------------------------------

def size(spec, engine=None, workers=None, progress=sys.stderr):
    """Run the three stages; return a summary dict (the report's material)."""
    engine = engine or spec["engine"]
    workers = workers or len(os.sched_getaffinity(0))
    counts = spec["counts"]
    model = load_model(spec["model"])
    rows = spec_rows(spec)
    sources = rows_by_source(spec, rows)
    RUN_ROOT.mkdir(parents=True, exist_ok=True)
    # the commit of the sources this run reads, taken before it reads any (its cells and report name it)
    source_commit = commit()
    t0 = time.monotonic()
    study = RUN_ROOT / f"study-{engine}.db"
    stage1_rows = model_rows(spec, rows, sources)
    points = stage1(spec, model, stage1_rows, engine, counts["model_trials"], spec["seed"], study, progress)
    t1 = time.monotonic()
    cpu0 = _child_cpu()
    stage2_rows = subset(rows, sources, set(STAGE2_BENCHES) | {"area"})
    stage2, dropped, tried, factors = [], [], set(), {f: 1.0 for f in CALIBRATED}
    ranked = points
    for k in range(counts["candidates"]):
        # the best point not yet run, under the model calibrated by every transistor-level run so far
        values, v1 = next(((val, v) for val, v in ranked if _key(spec, val) not in tried), (None, None))
        if values is None:
            break
        tried.add(_key(spec, values))
        cand = f"cand{k}"
        cells_dir = render_candidate(spec, values, RUN_ROOT / cand / "cells")
        print(f"size: stage 2: candidate {k + 1}/{counts['candidates']} (calibrated model margin "
              f"{v1['binding_margin']:+.3f}; factors " + ", ".join(f"{f} x{c:.3f}" for f, c in figure_factors(factors).items())
              + ")", file=progress, flush=True)
        bench_dir = cells_dir
        if spec.get("layout"):
            try:
                bench_dir = extract.bench_cells(spec, cells_dir, RUN_ROOT / cand)
            except extract.ExtractError as err:
                # a candidate that cannot be drawn or extracted is failed, and never ranked
                print(f"size: stage 2: candidate {k + 1} failed: {err}", file=progress, flush=True)
                dropped.append({"cand": cand, "values": values, "reason": str(err)})
                continue
        records, failures = transistor_records(spec, cand, bench_dir, STAGE2_BENCHES,
                                               spec["readings"], 0, workers, progress)
        records += model_records_area(spec, model, cells_dir)
        results = worstcase.aggregate(stage2_rows, records, spec["readings"])
        stage2.append({"cand": cand, "values": values, "bench_dir": bench_dir, "model": v1, "factors": dict(factors),
                       "records": records, "verdict": worstcase.verdict(results), "results": results,
                       "failures": failures})
        factors = calibration([(c["model"]["records"], c["records"]) for c in stage2])
        ranked = rerank(points, stage1_rows, factors, spec["readings"])
    stage2.sort(key=lambda c: c["verdict"]["rank_key"], reverse=True)
    t2 = time.monotonic()
    cpu1 = _child_cpu()

    if not stage2:
        raise RunFailed("stage 2: no candidate could be drawn and extracted: "
                        + "; ".join(f"{d['cand']}: {d['reason']}" for d in dropped))
    best = stage2[0]
    mc_records, mc_failures = transistor_records(spec, best["cand"], best["bench_dir"],
                                                 ("mismatch",), ("kit",), counts["mismatch_samples"],
                                                 workers, progress)
    # the locked rows with samples = n take samples 0 .. n-1; more samples are reported, not judged
    judged = min((r["samples"] for r in rows if r.get("samples")), default=0)
    all_records = best["records"] + [r for r in mc_records if r["sample"] is None or r["sample"] < judged]
    final = worstcase.aggregate(rows, all_records, spec["readings"])
    t3 = time.monotonic()
    cpu2 = _child_cpu()
    return {"engine": engine, "workers": workers, "points": points, "stage2": stage2, "dropped": dropped, "best": best,
            "final": final, "verdict": worstcase.verdict(final), "failures": best["failures"] + mc_failures,
            "seconds": (t1 - t0, t2 - t1, t3 - t2), "cpu": (cpu1 - cpu0, cpu2 - cpu1),
            "commit": source_commit, "counts": counts}


def _child_cpu():
    import resource

    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def model_records_area(spec, model, cells_dir):
    sizes = model.sizes_from_cells(cells_dir)
    return [{"figure": f"{spec['design']}.area_um2", "corner": None, "temp": None, "sample": None,
             "reading": "kit", "value": device_area_um2(sizes) * spec["area_allowance"]}]


# --- the report --------------------------------------------------------------------------------------------

def report(spec, out, path, command):
    """reports/size-<design>.md: the chosen sizes, the worst value and margin of every row and where,
    the runs and core-minutes of each stage."""
    best, v = out["best"], out["verdict"]
    layout = spec.get("layout")
    netlist = ("the schematic" if not layout else
               f"the drawn cells ({', '.join(layout['drawn'])}) as extracted under the schematic top, with the "
               "route allowance " + ", ".join(f"{n} {c:g} fF" for n, c in layout["route_allowance_fF"].items()))
    lines = [
        f"# Sizing report: {spec['design']}",
        "",
        f"Generated by `{command}` at commit {out['commit']} (engine {out['engine']}, seed {spec['seed']}, "
        f"{out['workers']} workers); every figure below is from that run.",
        "",
        f"Verdict on {netlist}: binding rows {'all met' if v['binding_pass'] else 'NOT all met'}; "
        f"worst binding margin {v['binding_margin'] * 100:+.2f} %"
        + (f" (failing: {', '.join(v['failed'])})" if v["failed"] else "") + ".",
        "",
    ]
    lines += [
        "## Chosen sizes",
        "",
        "| variable | value | range | unit |",
        "|---|---|---|---|",
    ]
    for n, var in spec["variables"].items():
        lines.append(f"| {n} | {best['values'][n]:g} | {var['low']:g} .. {var['high']:g} | {var['unit']} |")
    lines += ["", "## Every row: worst value, margin and where (transistor level, final)", ""]
    lines += worstcase.format_table(out["final"]).splitlines()
    lines += ["", "## Stage 2 candidates (transistor level, rows of " + ", ".join(STAGE2_BENCHES) + " and area)", "",
              "Each candidate is the best stage-1 point not yet run, judged by the model with its frequency "
              "figures, supply current and transition loss multiplied, at each corner, temperature and reading, by the median "
              ".tran / model ratio that the candidates run before it showed there (the column gives the median "
              "over every point and, in brackets, the least and greatest point).", "",
              "| candidate | model calibration (f at 0.5 V; f at 1.3 V; supply current; transition loss) | model margin | transistor-level binding margin | failing rows |",
              "|---|---|---|---|---|"]
    for c in out["stage2"]:
        f = c["factors"]
        cal = "; ".join("x{:.3f} (x{:.3f} .. x{:.3f})".format(f[name], *factor_range(f, name)) for name in CALIBRATED)
        lines.append(f"| {c['cand']} | {cal} | "
                     f"{c['model']['binding_margin'] * 100:+.2f} % | "
                     f"{c['verdict']['binding_margin'] * 100:+.2f} % | {', '.join(c['verdict']['failed']) or '-'} |")
    for d in out.get("dropped", []):
        lines.append(f"| {d['cand']} | failed: {d['reason']} | - | - | not ranked |")
    s1, s2, s3 = out["seconds"]
    c2 = len(out["stage2"]) * len(spec["corner_temps"]) * len(spec["readings"]) * len(STAGE2_BENCHES)
    lines += ["", "## Runs and time", "", "| stage | runs | wall s | core-minutes (ngspice children) |", "|---|---|---|---|",
              f"| 1 model | {len(out['points'])} model points | {s1:.0f} | 0 (no ngspice) |",
              f"| 2 transistor level | {c2} ngspice runs | {s2:.0f} | {out['cpu'][0] / 60:.1f} |",
              f"| 3 mismatch | {spec['counts']['mismatch_samples']} ngspice runs | {s3:.0f} | {out['cpu'][1] / 60:.1f} |"]
    if out["failures"]:
        lines += ["", "## Runs that failed (their figures count as not measured)", ""]
        lines += [f"- {f}" for f in out["failures"]]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
