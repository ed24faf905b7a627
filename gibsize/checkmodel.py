"""The equation model against the transistor-level .tran: `make check-model`.

    python -m gibsize.checkmodel [--model designs/vco/model.py] [--cells cells]
                                 [--limits signoff/vco.limits.toml] [--jobs 3] [--temp 27]

For each locked corner tt, ss and ff at 27 degC (or --temp) it runs the tune bench (benches/tune.sp) on the
transistor-level cells, with the corner's model header from gibsize.corners, in its own run folder
build/checkmodel/<corner>/ (one ngspice process a corner, the corners in parallel), reads the bench's
tune.dat (vctrl_v f_khz duty_pct idd_ua) and compares the design's equation model with it:

    quantity        model                                   .tran
    f at 0.5 V      predict(.., 0.5)["f_hz"]                tune.dat row at 0.5 V
    f at 0.9 V      predict(.., 0.9)["f_hz"]                tune.dat row at 0.9 V
    f at 1.3 V      predict(.., 1.3)["f_hz"]                tune.dat row at 1.3 V
    slope           (f(1.3 V) - f(0.5 V)) / 0.8 V           the same, from the tune.dat rows
    idd at 1.3 V    predict(.., 1.3)["idd_a"]               tune.dat row at 1.3 V

Error = (model - .tran) / |.tran| in percent; each must be within 15 %. The model's own
slope_hz_per_v must be present and finite at every point, but the slope compared is the secant over
0.5 .. 1.3 V from both sides, so that the two are the same quantity.

It prints one line per (corner, quantity) and, as its last line, the worst error:

    check-model: worst error 4.2 % (ff, f at 1.3 V); limit 15 %: PASS

Exit status 0 on PASS, 1 on FAIL (last line ends ': FAIL'), 2 when the check cannot run: a missing
or broken model file, a model that raises or returns a missing or non-finite value, a failed ngspice
run, a tune.dat without a needed row. Its last line is then 'check-model: cannot run: ...: FAIL'.
A check that cannot run is a failure, never a pass.

The model's interface (designs/NAME/model.py):

    sizes = model.sizes_from_cells("cells")          # dict read from cells/*.spice
    model.predict(sizes, corner, temp_c, vctrl)      # {"f_hz": .., "slope_hz_per_v": .., "idd_a": ..}

where corner is one [[corner]] of the limits file as gibsize.corners.read_corners gives it.
"""

import argparse
import importlib.util
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gibsize import corners as corners_mod
from gibsize.design import load_module
from gibsize.ngspice import RunFailed, run_deck

CORNERS = ("tt", "ss", "ff")
TEMP_C = 27.0
LIMIT_PCT = 15.0
V_LOW, V_MID, V_HIGH = 0.5, 0.9, 1.3
V_TOL = 1e-3  # a tune.dat row is "at" a VCTRL point within 1 mV
MODEL_KEYS = ("f_hz", "slope_hz_per_v", "idd_a")
TUNE_DECK = Path("benches/tune.sp")
POST_TUNE = Path("benches/post_tune.py")
RUN_ROOT = Path("build/checkmodel")
TUNE_FIGURES = ("f_vmin_khz", "f_vmax_khz", "idd_max_ua")

# (quantity, unit printed, scale from SI to that unit)
QUANTITIES = (
    ("f at 0.5 V", "kHz", 1e-3),
    ("f at 0.9 V", "kHz", 1e-3),
    ("f at 1.3 V", "kHz", 1e-3),
    ("slope 0.5 .. 1.3 V", "kHz/V", 1e-3),
    ("idd at 1.3 V", "uA", 1e6),
)


class CheckError(Exception):
    """The check cannot run; the message names the cause (file, corner, point)."""


# --- the model side --------------------------------------------------------------------------------


def load_model(path):
    """The design's model module from its file; CheckError when it is missing or does not import."""
    try:
        module = load_module(path, "gibsize_design_model", "the equation model")
    except ValueError as err:
        raise CheckError(str(err)) from err
    for name in ("sizes_from_cells", "predict"):
        if not callable(getattr(module, name, None)):
            raise CheckError(f"{path}: the model has no function {name}()")
    return module


def model_point(model, sizes, corner, temp_c, vctrl):
    """predict() at one point, checked: the three keys present and finite numbers."""
    where = f"corner {corner['name']}, {temp_c:g} degC, VCTRL = {vctrl:g} V"
    try:
        out = model.predict(sizes, corner, temp_c, vctrl)
    except Exception as err:
        raise CheckError(f"model.predict raised at {where}: {type(err).__name__}: {err}") from err
    if not isinstance(out, dict):
        raise CheckError(f"model.predict at {where} returned {type(out).__name__}, not a dict")
    values = {}
    for key in MODEL_KEYS:
        if key not in out:
            raise CheckError(f"model.predict at {where} returned no {key}")
        value = out[key]
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise CheckError(f"model.predict at {where}: {key} = {value!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"model.predict at {where}: {key} = {value!r} is not finite")
        values[key] = value
    return values


def model_figures(model, sizes, corner, temp_c=TEMP_C):
    """The model's five quantities at one corner, in SI units, keyed as QUANTITIES."""
    low = model_point(model, sizes, corner, temp_c, V_LOW)
    mid = model_point(model, sizes, corner, temp_c, V_MID)
    high = model_point(model, sizes, corner, temp_c, V_HIGH)
    return {
        "f at 0.5 V": low["f_hz"],
        "f at 0.9 V": mid["f_hz"],
        "f at 1.3 V": high["f_hz"],
        "slope 0.5 .. 1.3 V": (high["f_hz"] - low["f_hz"]) / (V_HIGH - V_LOW),
        "idd at 1.3 V": high["idd_a"],
    }


# --- the .tran side --------------------------------------------------------------------------------


def _post_tune():
    """benches/post_tune.py as a module (it is a bench script, not part of the package)."""
    path = Path(__file__).resolve().parent.parent / POST_TUNE
    spec = importlib.util.spec_from_file_location("gibsize_post_tune", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _row_at(rows, vctrl, where):
    found = [row for row in rows if abs(row[0] - vctrl) <= V_TOL]
    if not found:
        raise CheckError(f"{where}: no row at VCTRL = {vctrl:g} V")
    if len(found) > 1:
        raise CheckError(f"{where}: {len(found)} rows at VCTRL = {vctrl:g} V")
    return found[0]


def tran_figures(rows, where="tune.dat"):
    """The .tran's five quantities in SI units from tune.dat rows (vctrl_v, f_khz, duty_pct, idd_ua)."""
    low = _row_at(rows, V_LOW, where)
    mid = _row_at(rows, V_MID, where)
    high = _row_at(rows, V_HIGH, where)
    for row in (low, mid, high):
        if not all(math.isfinite(value) for value in row):
            raise CheckError(f"{where}: non-finite value in the row at VCTRL = {row[0]:g} V")
    return {
        "f at 0.5 V": low[1] * 1e3,
        "f at 0.9 V": mid[1] * 1e3,
        "f at 1.3 V": high[1] * 1e3,
        "slope 0.5 .. 1.3 V": (high[1] - low[1]) * 1e3 / (V_HIGH - V_LOW),
        "idd at 1.3 V": high[3] * 1e-6,
    }


def read_tune_dat(path):
    """Rows of a tune.dat, through the tune bench's own reader; CheckError when it cannot be read."""
    post = _post_tune()
    try:
        return post.read_tune(str(path))
    except post.TuneDataError as err:
        raise CheckError(str(err)) from err


def cell_files(cells):
    """The .spice files of a cells folder (sorted), or the one file given."""
    cells = Path(cells)
    if cells.is_file():
        return [cells]
    files = sorted(cells.glob("*.spice"))
    if not files:
        raise CheckError(f"{cells}: no cell netlist (*.spice)")
    return files


def tune_deck_text(corner, header, cells, temp_c=TEMP_C, tune_deck=TUNE_DECK):
    """The tune bench as one deck: title, corner header, temperature, supply, cells, then the bench."""
    lines = [f"* check-model: tune bench at corner {corner['name']}, {temp_c:g} degC, {corner['vdd']:g} V"]
    lines += list(header)
    lines += [f".temp {temp_c:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f'.include "{Path(path).resolve()}"' for path in cell_files(cells)]
    return "\n".join(lines) + "\n" + Path(tune_deck).read_text()


def run_tran(corner, cells, run_dir, header=None, temp_c=TEMP_C, tune_deck=TUNE_DECK):
    """Run the tune bench at one corner in run_dir and return the tune.dat rows; CheckError on failure."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    dat = run_dir / "tune.dat"
    if dat.exists():
        dat.unlink()
    try:
        lines = header(corner) if header else corners_mod.header_lines(corner)
    except corners_mod.CornerError as err:
        raise CheckError(str(err)) from err
    deck = run_dir / "run.sp"
    deck.write_text(tune_deck_text(corner, lines, cells, temp_c, tune_deck))
    try:
        run_deck(deck, run_dir, figures=TUNE_FIGURES)
    except RunFailed as err:
        raise CheckError(f"corner {corner['name']}: the tune bench failed: {err}") from err
    if not dat.is_file():
        raise CheckError(f"corner {corner['name']}: the tune bench wrote no {dat}")
    return read_tune_dat(dat)


# --- the comparison ----------------------------------------------------------------------------------


def compare(model_by_corner, tran_by_corner, limit_pct=LIMIT_PCT):
    """Errors of the model against the .tran, and the worst.

    model_by_corner and tran_by_corner map a corner name to {quantity: value in SI} (as
    model_figures and tran_figures give them); every corner and quantity of the model must be in
    the .tran. Returns (lines, worst, passed): lines are (corner, quantity, model, tran, error_pct),
    worst is the line with the largest |error|, passed is |worst error| <= limit_pct. A .tran value
    of zero or a non-finite one cannot be compared: CheckError.
    """
    lines = []
    for name, model in model_by_corner.items():
        if name not in tran_by_corner:
            raise CheckError(f"corner {name}: no .tran figures")
        tran = tran_by_corner[name]
        for quantity, _, _ in QUANTITIES:
            if quantity not in model:
                raise CheckError(f"corner {name}: the model gives no {quantity}")
            if quantity not in tran:
                raise CheckError(f"corner {name}: the .tran gives no {quantity}")
            m, t = float(model[quantity]), float(tran[quantity])
            if not (math.isfinite(m) and math.isfinite(t)):
                raise CheckError(f"corner {name}, {quantity}: model {m!r}, .tran {t!r}: not finite")
            if t == 0:
                raise CheckError(f"corner {name}, {quantity}: the .tran value is zero")
            lines.append((name, quantity, m, t, 100.0 * (m - t) / abs(t)))
    if not lines:
        raise CheckError("nothing to compare")
    worst = max(lines, key=lambda line: abs(line[4]))
    return lines, worst, abs(worst[4]) <= limit_pct


def format_line(line):
    name, quantity, m, t, error = line
    unit, scale = next((u, s) for q, u, s in QUANTITIES if q == quantity)
    return (f"{name:<3} {quantity:<19} model {m * scale:10.4g} {unit:<5}  "
            f".tran {t * scale:10.4g} {unit:<5}  error {error:+7.2f} %")


def verdict_line(worst, passed, limit_pct=LIMIT_PCT):
    name, quantity, _, _, error = worst
    return (f"check-model: worst error {abs(error):.1f} % ({name}, {quantity}); "
            f"limit {limit_pct:g} %: {'PASS' if passed else 'FAIL'}")


def check(model_path, cells, limits, jobs=3, run_root=RUN_ROOT, corner_names=CORNERS, header=None,
          temp_c=TEMP_C, tune_deck=TUNE_DECK, out=print):
    """The whole check; prints its lines through out() and returns the exit status (0, 1 or 2)."""
    try:
        try:
            all_corners = corners_mod.read_corners(limits)
            picked = [corners_mod.find_corner(all_corners, name) for name in corner_names]
        except corners_mod.CornerError as err:
            raise CheckError(str(err)) from err
        model = load_model(model_path)
        try:
            sizes = model.sizes_from_cells(str(cells))
        except Exception as err:
            raise CheckError(f"model.sizes_from_cells({str(cells)!r}) raised: "
                             f"{type(err).__name__}: {err}") from err
        # the model first: a model that cannot run stops the check before any ngspice run
        model_by_corner = {c["name"]: model_figures(model, sizes, c, temp_c) for c in picked}

        def one(corner):
            rows = run_tran(corner, cells, Path(run_root) / corner["name"], header, temp_c, tune_deck)
            return tran_figures(rows, f"corner {corner['name']}: tune.dat")

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            results = list(pool.map(one, picked))
        tran_by_corner = {c["name"]: r for c, r in zip(picked, results)}
        lines, worst, passed = compare(model_by_corner, tran_by_corner)
    except CheckError as err:
        out(f"check-model: cannot run: {err}: FAIL")
        return 2
    for line in lines:
        out(format_line(line))
    out(verdict_line(worst, passed))
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gibsize.checkmodel",
                                     description="The equation model against the tune bench's .tran at tt, ss, ff.")
    parser.add_argument("--model", default="designs/vco/model.py", help="the design's equation model")
    parser.add_argument("--cells", default="cells", help="folder of the cells' netlists (*.spice)")
    parser.add_argument("--limits", default="signoff/vco.limits.toml", help="the locked limits file")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, one thread each")
    parser.add_argument("--runs", default=str(RUN_ROOT), help="folder of the run folders")
    parser.add_argument("--temp", type=float, default=TEMP_C,
                        help="temperature of the model and the benches, degC (make check-model: 27)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        return check(args.model, args.cells, args.limits, jobs=args.jobs, run_root=args.runs, temp_c=args.temp)
    except Exception as err:  # a crash of the check itself is a failure to run, never a PASS or a FAIL
        print(f"check-model: cannot run: {type(err).__name__}: {err}: FAIL")
        return 2


if __name__ == "__main__":
    sys.exit(main())
