"""gm/ID tables: sweep nfet_01v8 and pfet_01v8, standard and low-Vt, in ngspice, store them, look them up.

One ngspice process per (device, corner, temperature), in its own run folder,
one thread. The deck holds one device per L (W = 1 um, all on the same four
nodes, driven by ideal sources), so one DC sweep of V_GS gives every L at
once; the V_DS and V_SB values are stepped with `alter`, each step starting
with `destroy all` (design review, finding R6) and writing its own data file.
A run whose log holds 'Error', 'aborted' or 'failed!' fails (gibsize.ngspice).

Stored: build/lut/<device>_<corner>_<temp>.npz with the axes l_um, vsb, vds, vgs
and, each of shape (L, V_SB, V_DS, V_GS), per um of W:

    id_w   drain current                   A/um
    gm_w, gds_w, gmb_w                     S/um
    cgg_w  total gate capacitance          F/um  (BSIM4 cgg + cgso + cgdo + cgbo)
    cgs_w  gate-source capacitance         F/um  (-dQg/dVs + cgso)
    cgd_w  gate-drain capacitance          F/um  (-dQg/dVd + cgdo)
    vth, vdsat                             V

For the pfet, voltages, current, vth and vdsat are magnitudes (V_SG, V_SD,
V_BS, |I_D|). The overlap terms cgso/cgdo are the constant ones the model
reports; the junction capacitances are not in the table (ad = as = 0, the
kit subckt's default).

Look-up, in the gm/ID way: on each stored curve around the asked (L, V_DS,
V_SB) a cubic spline in V_GS (in log y for positive quantities) gives the V_GS
of the asked gm/ID and the quantity there; those values are interpolated
linearly in (log L, V_SB, V_DS), in log y for positive quantities.
"""

import math
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from gibsize import corners as kit
from gibsize.ngspice import RunFailed, run_deck

# The kit's mosfets are binned in W as well as L, and a narrow device is not a slice of a wide one
# (pfet_01v8, L = 8 um, one bias in weak inversion at tt: 122, 158 and 216 nA for W = 1, 2 and 3.5 um),
# so each device is swept at several W; "nfet_01v8" is the W = 1 um table, "nfet_01v8_w2" the 2 um one.
# The low-Vt devices are swept too (the comparator's input pair and threshold switches, the bias core's
# pair); the kit draws pfet_01v8_lvt from L = 0.35 um, so its sweep starts there (l_min).
W_GRID = (0.5, 1.0, 2.0, 4.0, 8.0)
DEVICES = {}
for _name, _sign, _l_min in (("nfet_01v8", 1.0, None), ("pfet_01v8", -1.0, None),
                             ("nfet_01v8_lvt", 1.0, None), ("pfet_01v8_lvt", -1.0, 0.35)):
    for _w in W_GRID:
        DEVICES[_name if _w == 1.0 else f"{_name}_w{_w:g}"] = {
            "subckt": f"sky130_fd_pr__{_name}", "sign": _sign, "w_um": _w, "base": _name, "l_min": _l_min}


def device_at(base, w_um):
    """The table name of device base ('nfet_01v8') swept at width w_um (a W_GRID value)."""
    return base if w_um == 1.0 else f"{base}_w{w_um:g}"

# The table's grid: W = 1 um; L from 0.15 to 8 um; V_GS 0 .. 1.8 V in 25 mV steps.
GRID = {
    "l_um": (0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0),
    "vds": (0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.4, 1.8),
    "vsb": (0.0, 0.2, 0.4, 0.7, 1.0),
    "vgs_max": 1.8,
    "vgs_step": 0.025,
}

# BSIM4 operating-point values read from the instance inside the kit's subckt.
RAW = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat")
AXES = ("l_um", "vsb", "vds", "vgs")
META = ("device", "corner", "temp", "w_um")


class LutError(Exception):
    """A table that is missing, garbled, or asked outside its range; the message names the file."""


# --- the sweep ----------------------------------------------------------------


def device_grid(device, grid=GRID):
    """The grid of one device's sweep: for a device with a shortest L of its own (l_min), grid with the
    lengths below it dropped and it put first (pfet_01v8_lvt: 0.35, 0.5, 1, 2, 4, 8 um); any other
    device sweeps grid as given."""
    l_min = DEVICES[device].get("l_min") if device in DEVICES else None
    if l_min is None or l_min <= grid["l_um"][0]:
        return grid
    return dict(grid, l_um=(l_min,) + tuple(l for l in grid["l_um"] if l > l_min))


def vgs_axis(grid):
    n = int(round(grid["vgs_max"] / grid["vgs_step"]))
    return np.round(np.arange(n + 1) * grid["vgs_step"], 9)


def table_name(device, corner, temp):
    return f"{device}_{corner}_{temp:g}"


def table_path(lut_dir, device, corner, temp):
    return Path(lut_dir) / f"{table_name(device, corner, temp)}.npz"


def _vector(index, subckt, raw):
    return f"@m.xm{index + 1}.m{subckt}[{raw}]"


def sweep_deck(device, corner_name, temp, header, grid=GRID):
    """The ngspice deck of one table sweep, as text; header is the corner header's file name."""
    subckt, sign, w_um = DEVICES[device]["subckt"], DEVICES[device]["sign"], DEVICES[device]["w_um"]
    ls = grid["l_um"]
    vectors = [_vector(i, subckt, raw) for i in range(len(ls)) for raw in RAW]
    vmax, vstep = grid["vgs_max"], grid["vgs_step"]
    lines = [
        f"* gm/ID table sweep: {subckt}, corner {corner_name}, {temp:g} degC",
        f"* one device per L (W = {w_um:g} um), V_GS swept 0 .. {vmax:g} V in {vstep * 1e3:g} mV,",
        "* V_DS and V_SB stepped; source at 0, "
        + ("voltages negative for the pfet" if sign < 0 else "body below the source"),
        f".include {header}",
        f".temp {temp:g}",
        "V_GS g 0 0",
        "V_DS d 0 0",
        "V_BS b 0 0",
    ]
    for i, l_um in enumerate(ls):
        lines.append(f"XM{i + 1} d g 0 b {subckt} W={w_um:g} L={l_um:g}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
    ]
    step = 0
    for vsb in grid["vsb"]:
        for vds in grid["vds"]:
            step += 1
            lines += [
                f"* step {step}: V_SB = {vsb:g} V, V_DS = {vds:g} V",
                f"alter V_BS dc = {-sign * vsb:g}",
                f"alter V_DS dc = {sign * vds:g}",
                "destroy all",
                f"dc V_GS 0 {sign * vmax:g} {sign * vstep:g}",
                f"wrdata step{step:03d}.txt " + " ".join(vectors),
            ]
    lines += [f'echo "steps_done = {step}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_step(path, vectors, vgs, sign):
    """(V_GS points, len(vectors)) array from one wrdata file; LutError on anything unexpected."""
    if not path.is_file():
        raise LutError(f"{path}: the sweep wrote no data file")
    with open(path) as handle:
        names = handle.readline().split()
    if names != ["v-sweep"] + vectors:
        raise LutError(f"{path}: unexpected columns {names[:3]} ...")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise LutError(f"{path}: unreadable data ({err})") from err
    if data.shape != (len(vgs), len(vectors) + 1):
        raise LutError(f"{path}: shape {data.shape}, expected {(len(vgs), len(vectors) + 1)}")
    if not np.allclose(sign * data[:, 0], vgs, atol=1e-9):
        raise LutError(f"{path}: the V_GS column is not the grid")
    if not np.all(np.isfinite(data)):
        raise LutError(f"{path}: non-finite values")
    return data[:, 1:]


def collect(run_dir, device, grid=GRID):
    """The table's arrays {quantity: (L, V_SB, V_DS, V_GS)} from a sweep's data files."""
    subckt, sign, w_um = DEVICES[device]["subckt"], DEVICES[device]["sign"], DEVICES[device]["w_um"]
    ls, vsbs, vdss, vgs = grid["l_um"], grid["vsb"], grid["vds"], vgs_axis(grid)
    vectors = [_vector(i, subckt, raw) for i in range(len(ls)) for raw in RAW]
    shape = (len(ls), len(vsbs), len(vdss), len(vgs))
    raw = {name: np.empty(shape) for name in RAW}
    step = 0
    for b in range(len(vsbs)):
        for d in range(len(vdss)):
            step += 1
            data = _read_step(Path(run_dir) / f"step{step:03d}.txt", vectors, vgs, sign)
            for i in range(len(ls)):
                for k, name in enumerate(RAW):
                    raw[name][i, b, d, :] = data[:, i * len(RAW) + k]
    return {
        "id_w": np.abs(raw["id"]) / w_um,
        "gm_w": raw["gm"] / w_um,
        "gds_w": raw["gds"] / w_um,
        "gmb_w": raw["gmbs"] / w_um,
        "cgg_w": (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / w_um,
        "cgs_w": (-raw["cgs"] + raw["cgso"]) / w_um,
        "cgd_w": (-raw["cgd"] + raw["cgdo"]) / w_um,
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
    }


def _fresh_run(device, corner, temp, out_dir, run_root, pdk_root):
    """(table path, run folder) of one sweep: the older table removed (a failed run must not leave
    one behind), the run folder made anew with the corner's header in it."""
    path = table_path(out_dir, device, corner["name"], temp)
    path.unlink(missing_ok=True)
    run_dir = Path(run_root) / table_name(device, corner["name"], temp)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    kit.write_header(corner, run_dir / "corner.spice", pdk_root)
    return path, run_dir


def run_sweep(device, corner, temp, out_dir, run_root, grid=GRID, pdk_root=None):
    """Sweep one device at one corner and temperature; write its .npz; return what was done.

    corner is a dict from gibsize.corners.read_corners. Returns {path, cpu_s,
    wall_s}: cpu_s is the ngspice process's user + system time (this process's
    reaped children, so one run at a time per Python process).
    """
    grid = device_grid(device, grid)
    path, run_dir = _fresh_run(device, corner, temp, out_dir, run_root, pdk_root)
    deck = run_dir / "sweep.sp"
    deck.write_text(sweep_deck(device, corner["name"], temp, "corner.spice", grid))
    steps = len(grid["vsb"]) * len(grid["vds"])

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    figures = run_deck(deck, run_dir, ["steps_done"])
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if figures["steps_done"] != steps:
        raise RunFailed(f"{deck}: steps_done = {figures['steps_done']:g}, expected {steps}")
    try:
        arrays = collect(run_dir, device, grid)
    except LutError as err:
        raise RunFailed(f"{deck}: {err}") from err

    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(
        path,
        device=np.array(device),
        corner=np.array(corner["name"]),
        process=np.array(corner["process"]),
        temp=np.array(float(temp)),
        w_um=np.array(DEVICES[device]["w_um"]),
        l_um=np.array(grid["l_um"], dtype=float),
        vsb=np.array(grid["vsb"], dtype=float),
        vds=np.array(grid["vds"], dtype=float),
        vgs=vgs_axis(grid),
        **arrays,
    )
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"path": str(path), "cpu_s": cpu, "wall_s": wall, "device": device,
            "corner": corner["name"], "temp": float(temp)}


def _job(args):
    if args[0] == PNP_NAME:
        _device, corner, temp, out_dir, run_root, _grid = args
        return run_pnp_sweep(corner, temp, out_dir, run_root)
    return run_sweep(*args)


def build_tables(limits, out_dir, run_root, jobs=None, devices=tuple(DEVICES) + ("pnp_05v5",), temps=None,
                 grid=GRID, progress=sys.stderr):
    """Every table: each device at each corner of the limits file and each temperature it names.

    Runs in parallel (jobs processes, one ngspice each) and prints 'lut: k/n runs'
    to progress. Returns the runs' records, sorted; the first failure stops it.
    """
    corners = kit.read_corners(limits)
    temps = kit.spec_temps(limits) if temps is None else temps
    for corner in corners:  # stop before any run when a corner cannot be mapped
        kit.header_lines(corner)
    work = [(device, corner, temp, out_dir, run_root, grid) for corner in corners
            for temp in temps for device in devices]
    jobs = jobs or len(os.sched_getaffinity(0))
    done = []
    print(f"lut: 0/{len(work)} runs", file=progress, flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_job, args) for args in work]
        try:
            for future in as_completed(futures):
                done.append(future.result())
                print(f"lut: {len(done)}/{len(work)} runs", file=progress, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    order = {(c["name"], t, d): k for k, (d, c, t, *_rest) in enumerate(work)}
    return sorted(done, key=lambda r: order[(r["corner"], r["temp"], r["device"])])


# --- the look-up ----------------------------------------------------------------


def _read_npz(path):
    """The arrays of a stored table; LutError naming the file when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"{path}: no such table; build the tables with `gibsize lut` (make lut)")
    try:
        with np.load(path, allow_pickle=False) as data:
            return {key: data[key] for key in data.files}
    except Exception as err:  # a truncated or foreign file: zipfile, pickle or value errors
        raise LutError(f"{path}: not a readable table ({err.__class__.__name__}: {err})") from err


def load_table(path):
    """A table as a dict of arrays (plus 'path'); LutError naming the file when missing or garbled."""
    path = Path(path)
    table = _read_npz(path)
    missing = [key for key in META + AXES + QUANTITIES if key not in table]
    if missing:
        raise LutError(f"{path}: garbled table: missing key(s) {', '.join(missing)}")
    for axis in AXES:
        values = table[axis]
        if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
            raise LutError(f"{path}: garbled table: axis {axis} is not a finite 1-D array")
        if np.any(np.diff(values) <= 0):
            raise LutError(f"{path}: garbled table: axis {axis} is not increasing")
    if table["l_um"][0] <= 0:
        raise LutError(f"{path}: garbled table: L values must be positive")
    if table["vgs"].size < 4:
        raise LutError(f"{path}: garbled table: fewer than 4 V_GS points")
    shape = tuple(table[axis].size for axis in AXES)
    for name in QUANTITIES:
        if table[name].shape != shape:
            raise LutError(f"{path}: garbled table: {name} has shape {table[name].shape}, expected {shape}")
        if not np.all(np.isfinite(table[name])):
            raise LutError(f"{path}: garbled table: {name} holds NaN or inf")
    table["path"] = str(path)
    return table


def open_table(device, corner, temp, lut_dir="build/lut"):
    return load_table(table_path(lut_dir, device, corner, temp))


def _bracket(table, axis, value, log=False):
    """[(index, weight)] of the grid points around value on one axis; LutError outside the axis."""
    values = table[axis]
    if values.size == 1:
        if not math.isclose(value, float(values[0]), abs_tol=1e-9):
            raise LutError(f"{table['path']}: {axis} = {value:g} outside the table ({values[0]:g} only)")
        return [(0, 1.0)]
    if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
        raise LutError(
            f"{table['path']}: {axis} = {value:g} outside the table ({values[0]:g} .. {values[-1]:g})"
        )
    value = min(max(value, values[0]), values[-1])
    k = int(np.clip(np.searchsorted(values, value), 1, values.size - 1))
    lo, hi = (np.log(values[k - 1]), np.log(values[k])) if log else (values[k - 1], values[k])
    t = ((np.log(value) if log else value) - lo) / (hi - lo)
    return [(k - 1, 1.0 - t), (k, t)]


def _cell(table, l_um, vds, vsb):
    """[((i_L, i_VSB, i_VDS), weight)] of the grid curves around (L, V_DS, V_SB): linear in log L."""
    out = []
    for i, wi in _bracket(table, "l_um", l_um, log=True):
        for b, wb in _bracket(table, "vsb", vsb):
            for d, wd in _bracket(table, "vds", vds):
                weight = wi * wb * wd
                if weight > 1e-12:
                    out.append(((i, b, d), weight))
    return out


def _spline(table, index, name):
    """The cubic spline over V_GS of one grid curve (in log y when y > 0 throughout), cached."""
    cache = table.setdefault("_splines", {})
    key = (index, name)
    if key not in cache:
        y = table[name][index]
        positive = bool(np.all(y > 0))
        spline = CubicSpline(table["vgs"], np.log(y) if positive else y)
        cache[key] = (spline, positive)
    return cache[key]


def _value(table, index, name, vgs):
    spline, positive = _spline(table, index, name)
    y = float(spline(vgs))
    return math.exp(y) if positive else y


def _invert(table, index, gm_id):
    """V_GS at which gm/ID = gm_id on one grid curve: the lowest V_GS above the gm/ID peak.

    Where gm/ID is not monotonic above its peak (the pfet's plateau near 16-17 /V),
    the lowest crossing is taken.
    """
    gm, id_ = table["gm_w"][index], table["id_w"][index]
    if np.any(id_ <= 0):
        raise LutError(f"{table['path']}: I_D <= 0 on the curve {index}")
    ratio = gm / id_
    peak = int(np.argmax(ratio))
    vgs = table["vgs"]
    if not ratio[peak:].min() <= gm_id <= ratio[peak]:
        l_um, vsb, vds = (float(table[a][k]) for a, k in zip(("l_um", "vsb", "vds"), index))
        raise LutError(
            f"{table['path']}: gm/ID = {gm_id:g} /V outside the table at L = {l_um:g} um, "
            f"V_DS = {vds:g} V, V_SB = {vsb:g} V ({ratio[peak:].min():.3g} .. {ratio[peak]:.3g} /V)"
        )
    if gm_id == ratio[peak]:
        return float(vgs[peak])
    k = peak + int(np.argmax(ratio[peak:] <= gm_id))
    if ratio[k] == gm_id:
        return float(vgs[k])

    def error(v):
        return _value(table, index, "gm_w", v) / _value(table, index, "id_w", v) - gm_id

    return float(brentq(error, vgs[k - 1], vgs[k], xtol=1e-7))


def _combine(values, weights, log):
    if log and all(v > 0 for v in values):
        return math.exp(sum(w * math.log(v) for v, w in zip(values, weights)))
    return sum(w * v for v, w in zip(values, weights))


def lookup(table, name, gm_id, l_um, vds, vsb):
    """A quantity (one of QUANTITIES, or 'vgs') at gm/ID = gm_id (1/V) and (L, V_DS, V_SB).

    On each grid curve around (L, V_DS, V_SB) the V_GS of that gm/ID is found and
    the quantity read there (cubic spline in V_GS); the values are then
    interpolated linearly in (log L, V_SB, V_DS), in log y for positive quantities.
    """
    if name != "vgs" and name not in QUANTITIES:
        raise LutError(f"{table['path']}: no quantity {name!r}; the table has vgs, {', '.join(QUANTITIES)}")
    values, weights = [], []
    for index, weight in _cell(table, l_um, vds, vsb):
        v = _invert(table, index, gm_id)
        values.append(v if name == "vgs" else _value(table, index, name, v))
        weights.append(weight)
    return _combine(values, weights, log=name != "vgs")


def vgs_for(table, gm_id, l_um, vds, vsb):
    """V_GS (magnitude for the pfet) at which gm/ID = gm_id at (L, V_DS, V_SB)."""
    return lookup(table, "vgs", gm_id, l_um, vds, vsb)


def at_vgs(table, name, vgs, l_um, vds, vsb):
    """A quantity at a given V_GS and (L, V_DS, V_SB), interpolated the same way at fixed V_GS."""
    if name not in QUANTITIES:
        raise LutError(f"{table['path']}: no quantity {name!r}; the table has {', '.join(QUANTITIES)}")
    if not table["vgs"][0] <= vgs <= table["vgs"][-1]:
        raise LutError(f"{table['path']}: vgs = {vgs:g} outside the table")
    values, weights = [], []
    for index, weight in _cell(table, l_um, vds, vsb):
        values.append(_value(table, index, name, vgs))
        weights.append(weight)
    return _combine(values, weights, log=True)


# --- the pnp's V_EB table (for the bias core's equations) -------------------------------------------
#
# One run per corner and temperature: the kit's pnp_05v5_W3p40L3p40 (base and collector at 0 V) with
# its emitter swept 0.30 .. 0.95 V in 1 mV steps; stored build/lut/pnp_05v5_<corner>_<temp>.npz with
# the axis veb (V) and ie (A, emitter current).  The look-up veb_at(table, ie) interpolates V_EB
# linearly in log I_E.

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_NAME = "pnp_05v5"
PNP_VEB = (0.30, 0.95, 0.001)


def pnp_deck(corner_name, temp, header):
    lo, hi, step = PNP_VEB
    return "\n".join([
        f"* pnp V_EB table: {PNP}, corner {corner_name}, {temp:g} degC",
        "* base and collector at 0 V, emitter swept; i(V_E) is minus the emitter current",
        f".include {header}",
        f".temp {temp:g}",
        "V_E e 0 0",
        f"XQ1 0 0 e {PNP}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "destroy all",
        f"dc V_E {lo:g} {hi:g} {step:g}",
        "let ie = -i(V_E)",
        "wrdata pnp.txt ie",
        'echo "steps_done = 1"',
        ".endc",
        ".end",
    ]) + "\n"


def run_pnp_sweep(corner, temp, out_dir, run_root, pdk_root=None):
    """Sweep the pnp at one corner and temperature; write its .npz; return the run's record."""
    path, run_dir = _fresh_run(PNP_NAME, corner, temp, out_dir, run_root, pdk_root)
    deck = run_dir / "sweep.sp"
    deck.write_text(pnp_deck(corner["name"], temp, "corner.spice"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run_deck(deck, run_dir, ["steps_done"])
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data_file = run_dir / "pnp.txt"
    try:
        data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise RunFailed(f"{deck}: no readable pnp.txt ({err})") from err
    lo, hi, step = PNP_VEB
    n = int(round((hi - lo) / step)) + 1
    if data.shape != (n, 2) or not np.all(np.isfinite(data)):
        raise RunFailed(f"{data_file}: shape {data.shape} or non-finite values, expected ({n}, 2)")
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, device=np.array(PNP_NAME), corner=np.array(corner["name"]),
             temp=np.array(float(temp)), veb=data[:, 0], ie=data[:, 1])
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"path": str(path), "cpu_s": cpu, "wall_s": wall, "device": PNP_NAME,
            "corner": corner["name"], "temp": float(temp)}


def load_pnp(path):
    """A pnp table {veb, ie, path}; LutError naming the file when missing or garbled."""
    path = Path(path)
    table = _read_npz(path)
    for key in ("veb", "ie"):
        if key not in table or table[key].ndim != 1 or not np.all(np.isfinite(table[key])):
            raise LutError(f"{path}: garbled pnp table: {key} missing or not a finite 1-D array")
    if table["veb"].shape != table["ie"].shape or np.any(np.diff(table["ie"]) <= 0):
        raise LutError(f"{path}: garbled pnp table: ie does not rise with veb")
    table["path"] = str(path)
    return table


def open_pnp(corner, temp, lut_dir="build/lut"):
    return load_pnp(table_path(lut_dir, PNP_NAME, corner, temp))


def veb_at(table, ie):
    """V_EB (V) of the pnp at emitter current ie (A), linear in log I_E; LutError outside the table."""
    ies = table["ie"]
    if not ies[0] > 0 or not ies[0] <= ie <= ies[-1]:
        raise LutError(f"{table['path']}: I_E = {ie:g} A outside the table ({ies[0]:g} .. {ies[-1]:g})")
    return float(np.interp(math.log(ie), np.log(ies), table["veb"]))
