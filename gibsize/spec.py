"""Read a design's sizing spec (designs/NAME/spec.yaml) and the locked limits file it names."""

import re
import tempfile
import tomllib
from pathlib import Path

import yaml

from gibsize import render
from gibsize.layout import devices
from gibsize.corners import KIT, CornerError, read_corners, read_own_corners, spec_temps
from gibsize.netlist import TERMINALS, NetlistError, read_subckt
from gibsize.worstcase import LimitsError, rows_from_config

KNOWN = ("design", "kit", "limits", "signoff", "template", "cells", "model", "engine", "objective", "seed",
         "counts", "variables", "rows", "readings", "area_allowance", "layout")
LAYOUT_KEYS = ("plans", "drawn", "ground", "route_allowance_fF")
REQUIRED = ("design", "kit", "limits", "template", "cells", "engine", "seed", "counts", "variables", "rows")
ENGINES = ("optuna", "pymoo")
OBJECTIVES = ("worst_margin",)
COUNTS = ("model_trials", "candidates", "mismatch_samples")
MISMATCH_SAMPLES = (20, 60)
VARIABLE_KEYS = ("low", "high", "type", "unit", "about", "default", "draw", "step")
TYPES = ("float", "int")
# what a float variable sizes, so that each value snaps to what the layout can draw: a mosfet's W or L
# or a MiM unit's side on the generators' grid, or a bent resistor's extracted l
DRAWS = ("w", "l", "mim", "res")
ROW_WAYS = ("bench", "estimate", "not_run")
ESTIMATES = ("device_area",)
READINGS = ("kit", "silicon")

# what each bench prints, and its post script (benches/post_<bench>.py)
BENCH_FIGURES = {
    "tune": ("f_vmin_khz", "f_vmax_khz", "idd_max_ua"),
    "supply": ("shift_pct",),
    "startup": ("t_start_us",),
    "mismatch": ("freq_khz", "duty_min_pct", "duty_max_pct"),
    "transition": ("loss_pct",),
}
POST_FIGURES = {"tune": ("linearity_pct", "duty_min_pct", "duty_max_pct")}
STAGE2_BENCHES = ("tune", "supply", "startup", "transition")


class SpecError(Exception):
    """A spec gibsize cannot size from; the message names the file, the key and the line."""


# --- YAML with the line of every key ---------------------------------------------------------------


def _walk(node, path, lines, where):
    """Fill lines[(key, ...)] = 1-based line of each mapping key or list item (keys as text); a key
    given twice is an error."""
    if isinstance(node, yaml.MappingNode):
        seen = {}
        for key_node, value_node in node.value:
            key = key_node.value
            line = key_node.start_mark.line + 1
            if key in seen:
                dotted = ".".join(path + (str(key),))
                raise SpecError(f'{where}:{line}: key "{dotted}" given twice (first at line {seen[key]})')
            seen[key] = line
            lines[path + (str(key),)] = line
            _walk(value_node, path + (str(key),), lines, where)
    elif isinstance(node, yaml.SequenceNode):
        for k, item in enumerate(node.value):
            lines[path + (str(k),)] = item.start_mark.line + 1
            _walk(item, path + (str(k),), lines, where)


def _read_yaml(path):
    """(data, lines) of a YAML file; a parse error names the file and the line."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SpecError(f"{path}: cannot read the spec ({err.strerror})") from err
    try:
        node = yaml.compose(text, Loader=yaml.SafeLoader)
        data = yaml.safe_load(text)
    except yaml.YAMLError as err:
        mark = getattr(err, "problem_mark", None) or getattr(err, "context_mark", None)
        line = f":{mark.line + 1}" if mark is not None else ""
        problem = getattr(err, "problem", None) or str(err)
        context, at = getattr(err, "context", None), getattr(err, "context_mark", None)
        if context and at is not None and at is not mark:
            problem += f" ({context} at line {at.line + 1})"
        raise SpecError(f"{path}{line}: not valid YAML: {problem}") from err
    if not isinstance(node, yaml.MappingNode) or not isinstance(data, dict):
        raise SpecError(f"{path}:1: a spec is a mapping of keys (design:, kit:, ...), not {type(data).__name__}")
    lines = {}
    _walk(node, (), lines, path)
    return data, lines


# --- checks --------------------------------------------------------------------------------------------


class _Spec:
    """The file being read, its data and key lines; fail() raises with file and line."""

    def __init__(self, path, root):
        self.path = str(path)
        self.root = Path(root) if root is not None else Path.cwd()
        self.data, self.lines = _read_yaml(path)

    def line(self, *keys):
        keys = tuple(str(key) for key in keys)
        for n in range(len(keys), 0, -1):
            if keys[:n] in self.lines:
                return self.lines[keys[:n]]
        return 1

    def fail(self, keys, message):
        raise SpecError(f"{self.path}:{self.line(*keys)}: {message}")

    def known(self, mapping, keys, known, what):
        for key in mapping:
            if key not in known:
                self.fail(keys + (key,), f'unknown key "{key}"{what} (known: {", ".join(known)})')

    def file(self, key, kind):
        value = self.data[key]
        if not isinstance(value, str) or not value:
            self.fail((key,), f"{key}: the path of the {kind}, not {value!r}")
        full = self.root / value
        if not full.is_file():
            self.fail((key,), f"{key}: {value}: no such file (the {kind}; paths are from {self.root})")
        return value, full


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _limits_rows(spec, limits, full):
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        spec.fail(("limits",), f"limits: {limits}: cannot read it as TOML: {err}")
    raw = data.get("spec")
    if not isinstance(raw, list) or not raw:
        spec.fail(("limits",), f"limits: {limits} has no [[spec]] row")
    rows = {}
    for k, row in enumerate(raw):
        name, figure = row.get("name"), row.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or figure.count(".") != 1:
            spec.fail(("limits",), f"limits: {limits}: [[spec]] row {k + 1} needs a name and a figure "
                                   "BENCH.NAME")
        if name in rows:
            spec.fail(("limits",), f'limits: {limits}: row "{name}" appears twice')
        rows[name] = dict(row)
    return rows


def _bench_names(spec, keys, name, bench, figure):
    """Fail unless benches/BENCH.sp (or its post script) names the figure's NAME."""
    deck = spec.root / "benches" / f"{bench}.sp"
    if not deck.is_file():
        spec.fail(keys, f'row "{name}": bench "{bench}": no benches/{bench}.sp')
    post = spec.root / "benches" / f"post_{bench}.py"
    text = deck.read_text() + (post.read_text() if post.is_file() else "")
    if figure.split(".")[1] not in text:
        spec.fail(keys, f'row "{name}": benches/{bench}.sp (or its post script) never names {figure.split(".")[1]}')


def _own(spec, limits, limits_full, corners, limit_rows, cells):
    """(own corners, own rows, the configuration's path) of the signoff configuration the spec names."""
    config, full = spec.file("signoff", "signoff configuration")
    keys = ("signoff",)
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        spec.fail(keys, f"signoff: {config}: cannot read it as TOML: {err}")
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not any(
            isinstance(path, str) and (spec.root / path).resolve() == limits_full.resolve() for path in included):
        spec.fail(keys, f"signoff: {config} does not include the limits file {limits}")
    try:
        own_corners = read_own_corners(full, corners)
        own_rows = rows_from_config(full, [c["name"] for c in corners + own_corners])
    except (CornerError, LimitsError) as err:
        spec.fail(keys, f"signoff: {str(err).replace(str(full), config)}")

    printed = {bench: BENCH_FIGURES[bench] + POST_FIGURES.get(bench, ()) for bench in STAGE2_BENCHES}
    sized = []
    for row in own_rows:
        name, figure = row["name"], row["figure"]
        where = f'signoff: {config}: row "{name}" ([[spec]] at line {row["line"]})'
        if name in limit_rows:
            spec.fail(keys, f"{where}: {limits} has a row of that name")
        bench, _, figure_name = figure.partition(".")
        if figure_name not in printed.get(bench, ()):
            spec.fail(keys, f"{where}: no stage-2 bench prints {figure} ("
                            + "; ".join(f"{b}: {', '.join(f)}" for b, f in printed.items()) + ")")
        if row["samples"] is not None:
            spec.fail(keys, f"{where}: samples: stage 2 runs no mismatch, so an own row has none")
        if row["cell"] is not None and row["cell"] not in cells:
            spec.fail(keys, f'{where}: cell "{row["cell"]}" is not written by the template')
        _bench_names(spec, keys, name, bench, figure)
        sized.append(row)
    return own_corners, sized, config


def _corner_temps(corners, temps, own_rows):
    """[(corner, temp)] that stage 2 runs: every corner, locked or own, at every temperature of the
    limits file (signoff holds the locked rows at an own corner too), and the own rows' temperatures
    at their corners."""
    wanted = {c["name"]: set(temps) for c in corners}
    for row in own_rows:
        for name in row["corners"]:
            wanted[name].update(float(t) for t in row["at"].get("temp", []))
    return [(c, temp) for c in corners for temp in sorted(wanted[c["name"]])]


def _check_devices(spec, template, full, rendered, cells):
    """Every device of every rendered cell is a kit device or one of the template's own cells."""
    source = full.read_text().splitlines()
    names = [name for name, _ in cells]
    where = f"(template of {spec.path}:{spec.line('template')})"
    for cell, text in cells:
        begin = next((k for k, line in enumerate(source) if line.split()[:2] == [".subckt", cell]), 0)

        def template_line(first):
            for k in range(begin, len(source)):
                words = source[k].split()
                if words and words[0] == first:
                    return k + 1
                if words[:2] == [".ends", cell]:
                    break
            return begin + 1

        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
                continue
            if words[0].startswith("+"):
                continue
            if words[0][0].lower() != "x":
                raise SpecError(f"{template}:{template_line(words[0])}: cell {cell}, {words[0]}: only kit "
                                f"devices (X lines) belong in a cell, no ideal element {where}")
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1] if plain else ""
            if model not in TERMINALS and model not in names:
                raise SpecError(f'{template}:{template_line(words[0])}: unknown device "{model}" '
                                f"({words[0]} of cell {cell}); kit devices: {', '.join(sorted(TERMINALS))} "
                                f"{where}")
    # sizes, nets and terminals by the project's netlist reader, on the whole rendered text (whose lines
    # are the template's lines: gibsize.render keeps them)
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "rendered.spice"
        path.write_text(rendered)
        for cell in names:
            try:
                read_subckt(path, cell, names)
            except NetlistError as err:
                message = str(err).replace(f"{path}:", f"{template}:")
                raise SpecError(f"{message} (cell {cell} rendered with the defaults; {where[1:-1]})") from err


def _layout(spec, data, cells):
    """The layout section: stages 2 and 3 judge each candidate on its drawn cells as extracted."""
    entry = data["layout"]
    keys = ("layout",)
    if not isinstance(entry, dict):
        spec.fail(keys, "layout: a mapping {plans, drawn, ground, route_allowance_fF}")
    spec.known(entry, keys, LAYOUT_KEYS, " in layout")
    for key in LAYOUT_KEYS:
        if key not in entry:
            spec.fail(keys, f"layout: {key} is missing")
    plans = entry["plans"]
    if not isinstance(plans, str) or not (spec.root / plans).is_file():
        spec.fail(keys + ("plans",), f"layout: plans {plans!r}: no such file (paths are from {spec.root})")
    names = [name for name, _ in cells]
    drawn = entry["drawn"]
    if not isinstance(drawn, list) or not drawn:
        spec.fail(keys + ("drawn",), "layout: drawn is a list of the template's cells")
    for k, cell in enumerate(drawn):
        if cell not in names or cell == data["cells"][-1]:
            spec.fail(keys + ("drawn", k), f'layout: drawn cell "{cell}" is not a cell under the top '
                                           f"{data['cells'][-1]} (cells: {', '.join(names)})")
    if not isinstance(entry["ground"], str) or not entry["ground"]:
        spec.fail(keys + ("ground",), "layout: ground is the net that the route allowance returns to")
    allowance = entry["route_allowance_fF"]
    if not isinstance(allowance, dict):
        spec.fail(keys + ("route_allowance_fF",), "layout: route_allowance_fF is a mapping NET: fF")
    for net, femto in allowance.items():
        if not _is_number(femto) or femto <= 0:
            spec.fail(keys + ("route_allowance_fF", net), f"layout: route allowance of {net} = {femto!r}: "
                                                         "a positive number of fF")
    return {"plans": str(spec.root / plans), "drawn": list(drawn), "ground": entry["ground"],
            "route_allowance_fF": dict(allowance)}


def load(path, root=None):
    """The spec of designs/NAME/spec.yaml as a plain dict (see the module's doc); SpecError on a fault."""
    spec = _Spec(path, root)
    data = spec.data
    spec.known(data, (), KNOWN, "")
    for key in REQUIRED:
        if key not in data:
            raise SpecError(f"{spec.path}: key {key} is missing (required: {', '.join(REQUIRED)})")

    # kit first: nothing else is read for a kit that is not on this machine
    if data["kit"] != KIT:
        spec.fail(("kit",), f'kit "{data["kit"]}" is not on this machine; gibsize sizes for the kit '
                            f'"{KIT}" only')
    design = data["design"]
    if not isinstance(design, str) or not re.fullmatch(r"[A-Za-z_]\w*", design):
        spec.fail(("design",), f"design: a block name, not {design!r}")

    # the limits file: corners and rows
    limits, limits_full = spec.file("limits", "limits file")
    try:
        corners = read_corners(limits_full)
    except CornerError as err:
        spec.fail(("limits",), f"limits: {err}")
    limit_rows = _limits_rows(spec, limits, limits_full)

    # the template, its defaults and its cells
    template, template_full = spec.file("template", "netlist template")
    try:
        table = render.defaults_table(template_full)
        values = {name: row["value"] for name, row in table.items()}
        rendered = render.render_text(template_full, values)
        cells = render.split_cells(rendered, template)
    except render.RenderError as err:
        message = str(err).replace(str(template_full), template)
        spec.fail(("template",), f"template: {message}")
    cell_names = [name for name, _ in cells]
    listed = data["cells"]
    if not isinstance(listed, list) or not all(isinstance(c, str) for c in listed) or not listed:
        spec.fail(("cells",), "cells: a list of the template's cells")
    for k, cell in enumerate(listed):
        if cell not in cell_names:
            spec.fail(("cells", k), f'cell "{cell}": the template {template} has no .subckt {cell} '
                                    f"(it has {', '.join(cell_names)})")
    for cell in cell_names:
        if cell not in listed:
            spec.fail(("cells",), f'cells: the template {template} also writes "{cell}"; list every cell')
    if design not in listed:
        spec.fail(("design",), f'design "{design}" is not one of the cells ({", ".join(listed)})')
    for name, row in limit_rows.items():
        if "cell" in row and row["cell"] not in listed:
            spec.fail(("limits",), f'limits: row "{name}" of {limits} is for cell "{row["cell"]}", '
                                   "which the template does not write")
    _check_devices(spec, template, template_full, rendered, cells)

    # the signoff configuration: its own corners and rows
    own_corners, own_rows, config = [], [], None
    if "signoff" in data:
        own_corners, own_rows, config = _own(spec, limits, limits_full, corners, limit_rows,
                                                           listed)

    model = None
    if "model" in data:
        model, _ = spec.file("model", "equation model")

    engine = data["engine"]
    if engine not in ENGINES:
        spec.fail(("engine",), f'engine "{engine}": gibsize drives {" or ".join(ENGINES)}')
    objective = data.get("objective", OBJECTIVES[0])
    if objective not in OBJECTIVES:
        spec.fail(("objective",), f'objective "{objective}": gibsize knows {", ".join(OBJECTIVES)}')
    seed = data["seed"]
    if not _is_int(seed) or seed < 0:
        spec.fail(("seed",), f"seed: a whole number >= 0, not {seed!r}")

    # counts
    counts = data["counts"]
    if not isinstance(counts, dict):
        spec.fail(("counts",), f"counts: a mapping of {', '.join(COUNTS)}")
    spec.known(counts, ("counts",), COUNTS, " in counts")
    for key in COUNTS:
        if key not in counts:
            spec.fail(("counts",), f"counts: {key} is missing")
        if not _is_int(counts[key]) or counts[key] < 1:
            spec.fail(("counts", key), f"counts: {key} = {counts[key]!r}: a positive whole number")
    low, high = MISMATCH_SAMPLES
    if not low <= counts["mismatch_samples"] <= high:
        spec.fail(("counts", "mismatch_samples"),
                  f"counts: mismatch_samples = {counts['mismatch_samples']}: {low} .. {high}")
    if counts["candidates"] > counts["model_trials"]:
        spec.fail(("counts", "candidates"), f"counts: candidates = {counts['candidates']} is more than "
                                            f"model_trials = {counts['model_trials']}")
    for name, row in limit_rows.items():
        if _is_int(row.get("samples")) and row["samples"] > counts["mismatch_samples"]:
            spec.fail(("counts", "mismatch_samples"),
                      f'counts: mismatch_samples = {counts["mismatch_samples"]}, but row "{name}" of '
                      f'{limits} is judged over {row["samples"]} samples')

    # variables: a subset of the template's, with bounds around the default
    raw_vars = data["variables"]
    if not isinstance(raw_vars, dict) or not raw_vars:
        spec.fail(("variables",), "variables: a mapping NAME: {low, high, type, unit, about}")
    variables = {}
    for name, entry in raw_vars.items():
        keys = ("variables", name)
        if name not in table:
            spec.fail(keys, f'unknown variable "{name}" (the template\'s: {", ".join(sorted(table))})')
        if not isinstance(entry, dict):
            spec.fail(keys, f"variable {name}: a mapping {{low, high, type, unit, about}}")
        spec.known(entry, keys, VARIABLE_KEYS, f" in variable {name}")
        kind = entry.get("type", "float")
        if kind not in TYPES:
            spec.fail(keys + ("type",), f'variable {name}: type "{kind}": {" or ".join(TYPES)}')
        check, noun = (_is_int, "an int") if kind == "int" else (_is_number, "a number")
        for key in ("low", "high"):
            if key not in entry:
                spec.fail(keys, f"variable {name}: {key} is missing")
            if not check(entry[key]):
                spec.fail(keys + (key,), f"variable {name}: {key} = {entry[key]!r} is not {noun}")
        if not entry["low"] < entry["high"]:
            spec.fail(keys + ("high",),
                      f"variable {name}: low = {entry['low']} is not below high = {entry['high']}")
        default = entry.get("default", table[name]["value"])
        source = "" if "default" in entry else f" (the template's, {template}:{table[name]['line']})"
        if not check(default):
            spec.fail(keys + ("default",), f"variable {name}: default {default!r}{source} is not of type {kind}")
        if not entry["low"] <= default <= entry["high"]:
            spec.fail(keys + ("default",) if "default" in entry else keys,
                      f"variable {name}: default {default}{source} is outside {entry['low']} .. {entry['high']}")
        unit, about = entry.get("unit", ""), entry.get("about", "")
        if not isinstance(unit, str) or not isinstance(about, str):
            spec.fail(keys, f"variable {name}: unit and about are text")
        step = entry.get("step", 1)
        if kind != "int" and "step" in entry:
            spec.fail(keys + ("step",), f"variable {name}: step counts whole units; only an int variable takes it")
        if not _is_int(step) or step < 1:
            spec.fail(keys + ("step",), f"variable {name}: step = {step!r} is not a whole number of at least 1")
        for key, value in (("low", entry["low"]), ("high", entry["high"]), ("default", default)):
            if kind == "int" and (value - entry["low"]) % step:
                spec.fail(keys + (key,) if key in entry else keys,
                          f"variable {name}: {key} = {value} is off the step of {step} from low = {entry['low']}")
        draw = entry.get("draw")
        if kind == "int" and draw is not None:
            spec.fail(keys + ("draw",), f"variable {name}: an int variable counts whole units and takes no draw")
        if kind == "float":
            if draw not in DRAWS:
                spec.fail(keys + ("draw",) if "draw" in entry else keys,
                          f"variable {name}: draw is {' or '.join(DRAWS)} (what it sizes, so that it snaps to "
                          f"what the layout draws), not {draw!r}")
            least = drawable_least(draw)
            if entry["low"] < least:
                spec.fail(keys + ("low",), f"variable {name}: low = {entry['low']} um is under the least "
                                           f"{draw} the layout draws, {least:g} um")
            if draw == "mim" and entry["high"] > devices.MIM_MOST:
                spec.fail(keys + ("high",), f"variable {name}: high = {entry['high']} um is over the largest "
                                            f"MiM unit, {devices.MIM_MOST:g} um")
        variables[name] = {"low": entry["low"], "high": entry["high"], "type": kind, "unit": unit,
                           "about": about, "default": default, "draw": draw, "step": step}

    # readings and the area allowance
    readings = data.get("readings", ["kit"])
    if not isinstance(readings, list) or not readings or len(set(map(str, readings))) != len(readings):
        spec.fail(("readings",), f"readings: a list of distinct readings out of {', '.join(READINGS)}")
    for k, reading in enumerate(readings):
        if reading not in READINGS:
            spec.fail(("readings", k), f'reading "{reading}": gibsize knows {", ".join(READINGS)}')
    allowance = data.get("area_allowance")
    if allowance is not None and (not _is_number(allowance) or allowance < 1):
        spec.fail(("area_allowance",), f"area_allowance = {allowance!r}: layout area over device-area sum, >= 1")

    # rows: every row of the limits file, each obtained by a bench or an estimate, or printed not run
    raw_rows = data["rows"]
    if not isinstance(raw_rows, dict):
        spec.fail(("rows",), "rows: a mapping ROW: {bench: NAME} | {estimate: device_area} | {not_run: REASON}")
    for name in raw_rows:
        if name not in limit_rows:
            spec.fail(("rows", name), f'row "{name}" is not in {limits} (its rows: {", ".join(limit_rows)})')
    rows = {}
    for name, row in limit_rows.items():
        stretch = row.get("stretch") is True
        if name not in raw_rows:
            if stretch:
                spec.fail(("rows",), f'row "{name}" of {limits} has no way to be printed (rows:); a stretch '
                                     "row needs {bench: NAME} or {not_run: REASON}")
            spec.fail(("rows",), f'row "{name}" of {limits} has no way to be obtained (rows:)')
        entry = raw_rows[name]
        keys = ("rows", name)
        if not isinstance(entry, dict) or len(entry) != 1:
            spec.fail(keys, f'row "{name}": exactly one of {", ".join(ROW_WAYS)}, not {entry!r}')
        spec.known(entry, keys, ROW_WAYS, f' in row "{name}"')
        (way, value), = entry.items()
        figure = row["figure"]
        out = {"obtain": way, "figure": figure, "stretch": stretch, "limits": row}
        if way == "bench":
            prefix = figure.split(".")[0]
            if value != prefix:
                spec.fail(keys + (way,), f'row "{name}": bench "{value}" does not print {figure} '
                                         f'(the figure names the bench "{prefix}")')
            _bench_names(spec, keys + (way,), name, value, figure)
            out["bench"] = value
        elif way == "estimate":
            if value not in ESTIMATES:
                spec.fail(keys + (way,), f'row "{name}": estimate "{value}": gibsize knows {", ".join(ESTIMATES)}')
            if not figure.endswith(".area_um2"):
                spec.fail(keys + (way,), f'row "{name}": the device-area estimate gives an area, not {figure}')
            if allowance is None:
                spec.fail(keys + (way,), f'row "{name}": the device-area estimate needs area_allowance')
            out["estimate"] = value
        else:
            if not stretch:
                spec.fail(keys + (way,), f'row "{name}" of {limits} is binding: it needs a bench or an '
                                         "estimate, not not_run")
            if not isinstance(value, str) or not value.strip():
                spec.fail(keys + (way,), f'row "{name}": not_run needs the reason, printed with the row')
            out["reason"] = value.strip()
        rows[name] = out
    for row in own_rows:
        rows[row["name"]] = {"obtain": "bench", "figure": row["figure"], "stretch": row["stretch"],
                             "limits": row, "bench": row["figure"].split(".")[0], "own": True}

    layout = _layout(spec, data, cells) if "layout" in data else None

    full_defaults = {name: row["value"] for name, row in table.items()}
    full_defaults.update({name: v["default"] for name, v in variables.items()})
    return {
        "path": spec.path,
        "root": str(spec.root),
        "design": design,
        "kit": KIT,
        "limits": limits,
        "template": template,
        "cells": list(listed),
        "model": model,
        "engine": engine,
        "objective": objective,
        "seed": seed,
        "counts": {key: counts[key] for key in COUNTS},
        "variables": variables,
        "defaults": full_defaults,
        "fixed": {name: value for name, value in full_defaults.items() if name not in variables},
        "rows": rows,
        "readings": list(readings),
        "area_allowance": allowance,
        "layout": layout,
        "corners": corners,
        "temps": spec_temps(limits_full),
        "signoff": config,
        "own_corners": own_corners,
        "own_rows": own_rows,
        "corner_temps": _corner_temps(corners + own_corners, spec_temps(limits_full), own_rows),
    }


def sizes(spec, chosen=None):
    """Values for every template variable: the defaults with chosen {name: value} put in.

    A chosen name that the spec does not search, a value outside its bounds or an int variable given a
    fraction is a SpecError."""
    values = dict(spec["defaults"])
    for name, value in (chosen or {}).items():
        if name not in spec["variables"]:
            raise SpecError(f"{spec['path']}: {name} is not a variable of the spec "
                            f"({', '.join(spec['variables'])})")
        var = spec["variables"][name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) and not hasattr(value, "item"):
            raise SpecError(f"{spec['path']}: {name} = {value!r} is not a number")
        value = value.item() if hasattr(value, "item") else value
        if var["type"] == "int":
            if value != int(value):
                raise SpecError(f"{spec['path']}: {name} = {value} is an int variable")
            value = int(value)
            if (value - var["low"]) % var["step"]:
                raise SpecError(f"{spec['path']}: {name} = {value} is off the step of {var['step']} from "
                                f"{var['low']}")
        if not var["low"] <= value <= var["high"]:
            raise SpecError(f"{spec['path']}: {name} = {value} is outside {var['low']} .. {var['high']}")
        values[name] = drawn(var, value)
    return values


def drawable_least(draw):
    """The least value (um) that the layout draws for a variable of kind DRAW."""
    return {"w": devices.MIN_W, "l": devices.LEAST_L, "mim": devices.MIM_LEAST,
            "res": devices.bent_length(2, devices.LEAST_SEGMENT)}[draw]


def drawn(var, value):
    """VALUE of a variable snapped to what the layout draws: W, L and MiM sides on the generators'
    grid, a resistor at the l of its bent device; an int as it is."""
    if var["type"] == "int":
        return value
    if var["draw"] == "res":
        return devices.drawn_length(value)
    return devices.snap_size(value)
