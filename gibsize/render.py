"""Render a design's netlist template (jinja2) into one SPICE file a cell, every size as the layout
draws it."""

import re
from pathlib import Path

import jinja2
import jinja2.meta

from gibsize.layout import devices
from gibsize.netlist import MULT_MODELS


class RenderError(Exception):
    """A template or a set of values that cannot give the cells; the message names the template."""


_LENGTH = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)u?", re.I)
JUNCTION = ("ad", "as", "pd", "ps")
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
_DEFAULT = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)(?:\s+(.*))?$")


def _number(text):
    return int(text) if re.fullmatch(r"[-+]?[0-9]+", text) else float(text)


def _finalize(value):
    """How a value prints in the netlist: an int as it is, a float with 6 significant digits."""
    if isinstance(value, bool):
        raise RenderError(f"a template value is {value}, not a number")
    if isinstance(value, float):
        return format(value, ".6g")
    if hasattr(value, "item") and not isinstance(value, (str, bytes)):  # numpy scalars
        return _finalize(value.item())
    return value


def _env():
    return jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              finalize=_finalize, autoescape=False)


def _source(template_path):
    path = Path(template_path)
    try:
        return path.read_text()
    except OSError as err:
        raise RenderError(f"{path}: cannot read the template ({err.strerror})") from err


def _parse(template_path):
    """(source text, jinja2 AST); a syntax error names the template's line."""
    text = _source(template_path)
    try:
        return text, _env().parse(text)
    except jinja2.TemplateSyntaxError as err:
        raise RenderError(f"{template_path}:{err.lineno}: template syntax: {err.message}") from err


def variables(template_path):
    """The names of the template's variables, sorted."""
    _, ast = _parse(template_path)
    return sorted(jinja2.meta.find_undeclared_variables(ast))


def defaults_table(template_path):
    """{name: {'value', 'about', 'line'}} from the `defaults:` table of the template's first comment.

    The table must name every variable of the template, and nothing else."""
    text, ast = _parse(template_path)
    start = text.find("{#")
    if start < 0:
        raise RenderError(f"{template_path}:1: no jinja comment with a defaults: table")
    end = text.find("#}", start)
    if end < 0:
        raise RenderError(f"{template_path}:{text[:start].count(chr(10)) + 1}: the comment is not closed")
    first = text[:start].count("\n") + 1
    table = None
    for k, line in enumerate(text[start:end].splitlines()):
        number = first + k
        if table is None:
            if line.strip() == "defaults:":
                table = {}
            continue
        if line.strip() in ("", "-"):
            continue
        match = _DEFAULT.match(line)
        if not match:
            raise RenderError(f"{template_path}:{number}: a defaults line reads NAME = NUMBER, then what it "
                              f"sizes; not {line.strip()!r}")
        name = match.group(1)
        if name in table:
            raise RenderError(f"{template_path}:{number}: default of {name} given twice "
                              f"(first at line {table[name]['line']})")
        table[name] = {"value": _number(match.group(2)), "about": (match.group(3) or "").strip(),
                       "line": number}
    if table is None:
        raise RenderError(f"{template_path}:{first}: the first jinja comment has no 'defaults:' line")
    used = set(jinja2.meta.find_undeclared_variables(ast))
    missing = sorted(used - set(table))
    if missing:
        raise RenderError(f"{template_path}:{first}: the defaults table gives no value for "
                          f"{', '.join(missing)}, which the template uses")
    unused = sorted(set(table) - used)
    if unused:
        name = unused[0]
        raise RenderError(f"{template_path}:{table[name]['line']}: default {', '.join(unused)}: "
                          "no such variable in the template")
    return table


def defaults(template_path):
    """{name: default value} of every variable of the template."""
    return {name: row["value"] for name, row in defaults_table(template_path).items()}


def render_text(template_path, values):
    """The rendered template, every mosfet with its junctions (add_junctions); values must name every
    variable of the template and nothing else."""
    text, ast = _parse(template_path)
    used = set(jinja2.meta.find_undeclared_variables(ast))
    unknown = sorted(set(values) - used)
    if unknown:
        raise RenderError(f"{template_path}: unknown variable {', '.join(unknown)} "
                          f"(the template's: {', '.join(sorted(used))})")
    missing = sorted(used - set(values))
    if missing:
        raise RenderError(f"{template_path}: no value for {', '.join(missing)}")
    # comments become as many blank lines, so that a line of the rendered text is the template's line
    # (for a template of {{ }} only, as designs/vco/vco.spice.j2 is)
    text = re.sub(r"\{#.*?#\}\n?", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    try:
        rendered = _env().from_string(text).render(**values)
    except jinja2.UndefinedError as err:
        raise RenderError(f"{template_path}: {err.message}") from err
    except jinja2.TemplateError as err:
        raise RenderError(f"{template_path}: {err}") from err
    return add_counts(drawn_sizes(add_junctions(rendered, template_path), template_path), template_path)


def drawn_sizes(text, where):
    """TEXT with the L of every res_xhigh_po_0p35 instance replaced by the l that the bent device
    drawn for it extracts (devices.drawn_length), and the W and L of every MiM on the grid of drawn
    sizes, so that the schematic and the extraction agree."""
    out = []
    for number, line in enumerate(text.split("\n"), start=1):
        code, mark, comment = line.partition("$ ")
        words = code.split()
        if words and words[0][0].lower() == "x" and ({RESISTOR, MIM} & set(words)):
            what = f"{where}: rendered line {number}: {words[0]}"
            keys = ("l",) if RESISTOR in words else ("w", "l")
            seen = set()
            for k, word in enumerate(words):
                key, _, value = word.partition("=")
                if key.lower() in keys:
                    try:
                        size = _length(value, key.upper(), what)
                        drawn = devices.drawn_length(size) if RESISTOR in words else devices.snap_size(size)
                    except ValueError as err:
                        raise RenderError(f"{what}: {err}") from err
                    words[k] = f"{key}={drawn:.4f}".rstrip("0").rstrip(".")
                    seen.add(key.lower())
            missing = [key.upper() for key in keys if key not in seen]
            if missing:
                raise RenderError(f"{what} has no {', '.join(missing)}")
            line = " ".join(words) + (f" {mark}{comment}" if mark else "")
        out.append(line)
    return "\n".join(out)


def _length(text, name, what):
    match = _LENGTH.fullmatch(text)
    if not match:
        raise RenderError(f"{what}: {name}={text!r} is not a length in um")
    return float(match.group(1))


def _instances(lines, models):
    """(line indices, instance name, model, {parameter: value}) of every X line of LINES whose model
    is one of MODELS, '+' continuations included."""
    k = 0
    while k < len(lines):
        last = k
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
        group = range(k, last + 1)
        k = last + 1
        words = [w.lstrip("+") for n in group for w in lines[n].split("$ ")[0].split()]
        words = [w for w in words if w]
        if not words or words[0][0].lower() != "x":
            continue
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1] if plain else ""
        if model not in models:
            continue
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = value
        yield group, words[0], model, params


def add_junctions(text, where):
    """TEXT with every mosfet's W and L on the grid of drawn sizes and ad, as, pd and ps appended,
    for one unit of that W and L as the layout draws it (devices.junction); m is left to multiply them.

    A mosfet that already gives any of them, or lacks W or L, is a RenderError."""
    lines = text.split("\n")
    for group, name, model, params in _instances(lines, devices.MOSFETS):
        last = group[-1]
        what = f"{where}: rendered line {group[0] + 1}: {name} ({model})"
        given = [key for key in JUNCTION if key in params]
        if given:
            raise RenderError(f"{what} already gives {', '.join(given)}; the renderer writes ad, as, pd "
                              "and ps from W, so leave them out of the template")
        for key in ("w", "l"):
            if key not in params:
                raise RenderError(f"{what} has no {key.upper()}")
        if params.get("nf", "1") != "1":
            raise RenderError(f"{what}: nf={params['nf']}; the layout draws one finger a unit, use m")
        width = devices.snap_size(_length(params["w"], "W", what))
        length = devices.snap_size(_length(params["l"], "L", what))
        try:
            sizes = devices.junction(model, width, length)
        except ValueError as err:
            raise RenderError(f"{what}: {err}") from err
        for n in group:
            code, mark, comment = lines[n].partition("$ ")
            code = re.sub(r"(?i)(?<=\s)(w|l)=(\S+)",
                          lambda m: f"{m.group(1)}={width if m.group(1).lower() == 'w' else length:g}", code)
            lines[n] = code + mark + comment
        code, mark, comment = lines[last].partition("$ ")
        added = " ".join(f"{key}={sizes[key]:.6g}" for key in JUNCTION)
        lines[last] = f"{code.rstrip()} {added}" + (f" {mark}{comment}" if mark else "")
    return "\n".join(lines)


def add_counts(text, where):
    """TEXT with mult = m appended to every mosfet, pnp and MiM of more than one unit, so that the kit
    draws the mismatch of all m units.  A template that gives mult or mf itself, or an m that is no whole
    number of at least 1, is a RenderError."""
    lines = text.split("\n")
    for group, name, model, params in _instances(lines, MULT_MODELS):
        last = group[-1]
        what = f"{where}: rendered line {group[0] + 1}: {name} ({model})"
        for given in ("mult", "mf"):
            if given in params:
                raise RenderError(f"{what} gives {given}; the renderer writes mult from m, so leave it out "
                                  "of the template")
        count = params.get("m", "1")
        if not re.fullmatch(r"[0-9]+", count) or int(count) < 1:
            raise RenderError(f"{what}: m={count} is not a whole number of units")
        if int(count) == 1:
            continue
        code, mark, comment = lines[last].partition("$ ")
        lines[last] = f"{code.rstrip()} mult={int(count)}" + (f" {mark}{comment}" if mark else "")
    return "\n".join(lines)


def split_cells(text, where):
    """[(name, text)] of the cells of a rendered template, in order.

    A cell is the comment lines right above `.subckt NAME` through `.ends NAME`.  where names the
    template in messages; a line outside every cell, a cell without `.ends NAME`, a nested or repeated
    .subckt is a RenderError."""
    lines = text.splitlines()
    cells = []
    names = set()
    k = 0
    loose = []  # comment lines not yet attached to a cell: (line number, text)
    while k < len(lines):
        line = lines[k]
        words = line.split()
        if not words:
            if loose:
                raise RenderError(f"{where}: rendered line {loose[0][0]}: comment outside every cell "
                                  "(a cell's header sits right above its .subckt, no blank line)")
            k += 1
            continue
        if words[0].startswith("*"):
            loose.append((k + 1, line))
            k += 1
            continue
        if words[0].lower() != ".subckt" or len(words) < 2:
            raise RenderError(f"{where}: rendered line {k + 1}: {line.strip()!r} is outside every cell")
        name = words[1]
        if name in names:
            raise RenderError(f"{where}: rendered line {k + 1}: .subckt {name} appears twice")
        names.add(name)
        body = [comment for _, comment in loose]
        loose = []
        start = k
        k += 1
        while k < len(lines):
            inner = lines[k].split()
            body_line = lines[k]
            k += 1
            if inner and inner[0].lower() == ".subckt":
                raise RenderError(f"{where}: rendered line {k}: .subckt inside .subckt {name}")
            if inner and inner[0].lower() == ".ends":
                if inner[1:] != [name]:
                    raise RenderError(f"{where}: rendered line {k}: {body_line.strip()!r} "
                                      f"closes .subckt {name} (line {start + 1}); write '.ends {name}'")
                cells.append((name, "\n".join(body + lines[start:k]) + "\n"))
                break
        else:
            raise RenderError(f"{where}: rendered line {start + 1}: .subckt {name} has no '.ends {name}'")
    if loose:
        raise RenderError(f"{where}: rendered line {loose[0][0]}: comment after the last cell")
    if not cells:
        raise RenderError(f"{where}: no .subckt in the rendered template")
    return cells


def note_line(spec_path, template_path, commit, report=None):
    """The first line of every generated cell file; with REPORT, the cells are re-rendered from the
    sizes of that sizing report by `gibsize render`."""
    if report:
        return (f"* generated by gibsize render from {spec_path} with the sizes of {report} at commit {commit} "
                f"-- do not edit; edit the template {template_path}")
    return (f"* generated by gibsize size from {spec_path} at commit {commit} -- do not edit; "
            f"edit the template {template_path}")


def sizes_from_report(path):
    """{variable: value} of the 'Chosen sizes' table of a sizing report (gibsize size --write)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise RenderError(f"{path}: cannot read the sizing report ({err.strerror})") from err
    try:
        start = lines.index("## Chosen sizes")
    except ValueError:
        raise RenderError(f"{path}: no '## Chosen sizes' section") from None
    sizes = {}
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        if line.startswith("## "):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or cells[0] in ("variable", "") or set(cells[0]) <= set("-"):
            continue
        if len(cells) != 4:
            raise RenderError(f"{path}:{number}: a size row has {len(cells)} columns, not 4: {line!r}")
        try:
            sizes[cells[0]] = _number(cells[1])
        except ValueError:
            raise RenderError(f"{path}:{number}: '{cells[1]}' is not a number") from None
    if not sizes:
        raise RenderError(f"{path}: the 'Chosen sizes' table is empty")
    return sizes


def render(template_path, values, out_dir, note):
    """Write out_dir/CELL.spice for each cell of the rendered template, each starting with note
    (a SPICE comment line, e.g. note_line(...)); return the written paths in template order."""
    if not note.startswith("*") or "\n" in note.strip():
        raise RenderError(f"the note must be one SPICE comment line starting with '*', not {note!r}")
    cells = split_cells(render_text(template_path, values), template_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in cells:
        path = out / f"{name}.spice"
        path.write_text(note.strip() + "\n" + text)
        paths.append(path)
    return paths
