"""Corners: the locked [[corner]] list, the project's own, and each corner's ngspice model header.

The kit's sky130.lib.spice has no section that pairs the ss transistors with
high R and C: its .lib ss and .lib ff load parameters_res_nom and
parameters_cap_nom, and hh / ll carry tt transistors (design review, finding
R1). gibsize therefore writes each corner's header itself, from the parts the
locked corner names, in the order of the kit's own `.lib <process>` section:

    the section's .param lines (MC_MM_SWITCH, MC_PR_SWITCH, corner_factor, ...)
    continuous/parameters_fet_<process>.spice
    continuous/parameters_res_<res>.spice          res = nom | high | low
    continuous/parameters_cap_<cap>.spice          cap = nom | high | low
    continuous/models_*.spice                      in the section's order
    corners/<process>.spice, corners/<process>/specialized_cells.spice
    rescap/res_<R>__cap_<C>.spice, rescap/res_<R>__cap_<C>__lin.spice

The last two are the files that include rescap/sky130_fd_pr__model__res.model.spice,
which defines the sized resistors (sky130_fd_pr__res_xhigh_po_0p35 ...) on top of
the scalable continuous/models_resistors.spice; R and C are "typical" there for
nom. A corner that cannot be mapped stops with the file, key and line.

Two resistor readings (design review, finding R12; architecture §2, the
res_xhigh_po constraint). ngspice 45 drops a model's tc1/tc2 on a resistor
whose value is an expression of voltages, and the kit's res_xhigh_po body
(`rbody t1 t2 resbody r = {rbody*(...v(t1,t2)...)}` in subckt
sky130_fd_pr__res_xhigh_po of continuous/models_resistors.spice) is one, so
every simulation sees that resistor flat in temperature:

    reading="kit"      the header as above, the kit's files untouched (the
                       reading signoff's own headers give);
    reading="silicon"  the same header, but continuous/models_resistors.spice
                       is replaced by a copy written at run time next to the
                       header (never into the repository or the kit), in which
                       the xhigh_po body's r expression is multiplied by
                       1 + tc1*(temper - tnom) + tc2*(temper - tnom)**2 with
                       the card's own tc1, tc2 and tnom, and the body card's
                       tc1/tc2 are set to 0 so that the slope counts once in an
                       ngspice that would honour them. The heads (reshead, a
                       plain resistor whose card's tc ngspice applies) are left
                       as they are.

`temper` in such an expression follows the analysis temperature: run here
with ngspice 45 on a 1 kohm expression resistor (r = {1000*(1 - 2.47e-3*(temper
- 25) + 2.7e-6*(temper - 25)**2)*(1 + 1e-9*abs(v(a)))}) it read 1171.96,
995.07 and 861.52 ohm at -40, 27 and 85 degC, the hand values, whether the
temperature came from `.temp`, from `option temp=` between two `op` in one
process, or from `dc temp -40 85 125`; `reset` returns to the deck's `.temp`.
tests/test_corners.py checks a kit 0p35 x 35 um xhigh_po in both readings.
"""

import os
import re
import tomllib
from pathlib import Path

KIT = "sky130"
KIT_DIR = "sky130A"
LIB = Path("libs.tech") / "combined" / "sky130.lib.spice"
SPINIT = Path("libs.tech") / "ngspice" / "spinit"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("nom", "high", "low")  # res and cap, as signoff's limits file writes them
RESCAP_WORD = {"nom": "typical", "high": "high", "low": "low"}  # names in rescap/
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "params")

READINGS = ("kit", "silicon")  # resistor readings (design review, finding R12)
RESISTORS = "continuous/models_resistors.spice"  # the kit file the silicon reading replaces
SILICON_RESISTORS = "models_resistors.silicon.spice"  # its copy, written next to the header
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"


class CornerError(Exception):
    """A corner gibsize cannot map to the kit's files; the message names file, key and line."""


# --- the limits file and the signoff configuration ---------------------------


def _key_lines(text):
    """Line numbers of keys: {(None, key): line} at the top, {(k, key): line} in the k-th [[corner]]."""
    lines = {}
    table = None
    corner = -1
    for lineno, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("["):
            table = stripped
            if stripped == "[[corner]]":
                corner += 1
                lines[(corner, "[[corner]]")] = lineno
            continue
        match = re.match(r"([A-Za-z_][A-Za-z0-9_-]*)\s*=", stripped)
        if not match:
            continue
        if table is None:
            lines[(None, match.group(1))] = lineno
        elif table == "[[corner]]":
            lines[(corner, match.group(1))] = lineno
    return lines


def _read_toml(path, what):
    try:
        text = path.read_text()
    except OSError as err:
        raise CornerError(f"{path}: cannot read the {what} ({err.strerror})") from err
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise CornerError(f"{path}: not valid TOML: {err}") from err


def _corner_entries(path, raw, lines):
    corners = []
    for k, entry in enumerate(raw):
        block = lines.get((k, "[[corner]]"))
        name = entry.get("name")
        where = f'{path}: corner "{name}"' if name else f"{path}: [[corner]] at line {block}"

        def fail(key, message):
            line = lines.get((k, key), block)
            value = entry.get(key)
            shown = f" = {value!r}".replace("'", '"') if value is not None else ""
            raise CornerError(f"{where}, key {key}{shown} (line {line}): {message}")

        for key in entry:
            if key not in CORNER_KEYS:
                fail(key, f"unknown corner key; gibsize knows {', '.join(CORNER_KEYS)}")
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise CornerError(f"{where} (line {block}): key {key} is missing")
        if entry["process"] not in PROCESSES:
            fail("process", f"unknown process; the kit has {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if entry.get(key, "nom") not in LEVELS:
                fail(key, f"unknown {key} corner; gibsize maps {', '.join(LEVELS)}")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                fail(key, "not a number")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            fail("params", "not a table of .param values")
        if name in [c["name"] for c in corners]:
            fail("name", "a second corner of that name")
        corners.append(
            {
                "name": entry["name"],
                "process": entry["process"],
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "res": entry.get("res", "nom"),
                "cap": entry.get("cap", "nom"),
                "params": dict(params),
                "where": where,
                "lines": {key: lines.get((k, key), block) for key in CORNER_KEYS},
            }
        )
    return corners


def read_corners(limits_path):
    """The locked corners of a limits TOML, as a list of dicts.

    Each dict holds name, process, vdd, temp, res and cap (res and cap are
    "nom" where the corner does not name them), params (a dict, maybe empty),
    and where = "FILE: corner "NAME"" plus lines {key: line} for messages.
    The file's kit must be sky130; any key or value gibsize cannot map stops
    with a CornerError naming the file, the key and its line.
    """
    path = Path(limits_path)
    text, data = _read_toml(path, "limits file")
    lines = _key_lines(text)

    kit = data.get("kit")
    if kit != KIT:
        line = lines.get((None, "kit"))
        at = f"line {line}: " if line else ""
        raise CornerError(
            f'{path}: {at}kit = "{kit}": gibsize maps the corners of the kit "{KIT}" only'
            if kit is not None
            else f'{path}: no kit key; gibsize maps the corners of the kit "{KIT}" only'
        )

    raw = data.get("corner")
    if not isinstance(raw, list) or not raw:
        raise CornerError(f"{path}: no [[corner]] table")
    return _corner_entries(path, raw, lines)


def read_own_corners(config_path, locked):
    """The [[corner]] entries a signoff configuration adds to the locked ones, as read_corners gives them.

    Only the configuration's own text is read (its include is the limits file, read by read_corners).
    It may add none; a name that a locked corner already has stops with a CornerError.
    """
    path = Path(config_path)
    text, data = _read_toml(path, "signoff configuration")
    raw = data.get("corner", [])
    if not isinstance(raw, list):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")
    corners = _corner_entries(path, raw, _key_lines(text))
    taken = [c["name"] for c in locked]
    for corner in corners:
        if corner["name"] in taken:
            raise CornerError(f'{corner["where"]}, key name (line {corner["lines"]["name"]}): the locked '
                              f"corners already have that name ({', '.join(taken)})")
    return corners


def find_corner(corners, name):
    """The corner called name; CornerError naming the ones there are."""
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise CornerError(f"no corner {name!r}; there are {', '.join(c['name'] for c in corners)}")


def spec_temps(limits_path):
    """Every temperature the limits file names: each corner's temp and each row's at.temp, sorted."""
    data = tomllib.loads(Path(limits_path).read_text())
    temps = {float(c["temp"]) for c in data.get("corner", [])}
    for row in data.get("spec", []):
        at = row.get("at", {})
        if isinstance(at, dict) and "temp" in at:
            value = at["temp"]
            temps.update(float(t) for t in (value if isinstance(value, list) else [value]))
    return sorted(temps)


# --- the kit's files ----------------------------------------------------------


def _kit_file(relative, what, pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError(f"PDK_ROOT is not set: gibsize reads the {what} from the kit")
    path = Path(root) / KIT_DIR / relative
    if not path.is_file():
        raise CornerError(f"{path}: the kit's {what} is missing (PDK_ROOT={root})")
    return path


def kit_lib(pdk_root=None):
    """Path of the kit's combined sky130.lib.spice; CornerError when PDK_ROOT is unset or it is missing."""
    return _kit_file(LIB, "model library", pdk_root)


def kit_spinit(pdk_root=None):
    """Path of the kit's ngspice init file (set ngbehavior=hsa ...); CornerError when it is missing."""
    return _kit_file(SPINIT, "ngspice init", pdk_root)


def _section(lib, process):
    """The lines of `.lib process` ... `.endl` of the kit's library, as (line number, text)."""
    out = None
    for lineno, line in enumerate(lib.read_text().splitlines(), start=1):
        words = line.split()
        if out is None:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process:
                out = []
            continue
        if words and words[0].lower() == ".endl":
            return out
        out.append((lineno, line))
    raise CornerError(f"{lib}: no section '.lib {process}' ending in .endl")


def _include_target(line):
    words = line.split(None, 1)
    if len(words) != 2 or words[0].lower() != ".include":
        return None
    return words[1].strip().strip('"').strip("'")


def header_lines(corner, pdk_root=None, reading="kit", resistors=None):
    """The corner's model header as a list of ngspice lines (no temperature, no supply).

    The kit's `.lib <process>` section is followed line by line; its includes
    are kept or replaced by the corner's res and cap files, and any line it
    holds that gibsize does not know stops with the kit file and line.

    reading="silicon" includes, in place of the kit's models_resistors.spice,
    the file `resistors` (default: SILICON_RESISTORS, the bare name
    write_header gives the copy next to the header); header_lines writes
    nothing, write_header writes both.
    """
    if reading not in READINGS:
        raise CornerError(f"unknown resistor reading {reading!r}; gibsize has {', '.join(READINGS)}")
    lib = kit_lib(pdk_root)
    base = lib.parent
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    where = corner.get("where", f'corner "{corner.get("name")}"')
    rescap = f"res_{RESCAP_WORD[res]}__cap_{RESCAP_WORD[cap]}"

    out = [
        f"* gibsize corner {corner['name']}: process {process}, res {res}, cap {cap}",
        f"* written from {lib} (section .lib {process}), with R and C from the corner",
    ]
    found = set()
    for lineno, line in _section(lib, process):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".param"):
            out.append(stripped)
            continue
        target = _include_target(stripped)
        if target is None:
            raise CornerError(f"{lib}: line {lineno}: gibsize does not know this line: {stripped!r}")
        part = target.replace("\\", "/")
        if re.fullmatch(r"continuous/parameters_fet_\w+\.spice", part):
            part, kind, what = f"continuous/parameters_fet_{process}.spice", "process", "fet"
        elif re.fullmatch(r"continuous/parameters_res_\w+\.spice", part):
            part, kind, what = f"continuous/parameters_res_{res}.spice", "res", "res"
        elif re.fullmatch(r"continuous/parameters_cap_\w+\.spice", part):
            part, kind, what = f"continuous/parameters_cap_{cap}.spice", "cap", "cap"
        elif re.fullmatch(r"continuous/models_\w+\.spice", part):
            kind, what = "process", "models"
        elif re.fullmatch(r"corners/\w+(/specialized_cells)?\.spice", part):
            part = re.sub(r"^corners/\w+", f"corners/{process}", part)
            kind, what = "process", "corners"
        elif re.fullmatch(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", part):
            lin = "__lin" if part.endswith("__lin.spice") else ""
            part, kind, what = f"rescap/{rescap}{lin}.spice", "res", "rescap"
        else:
            raise CornerError(f"{lib}: line {lineno}: gibsize does not know the include {target!r}")
        path = base / part
        if not path.is_file():
            line_no = corner.get("lines", {}).get(kind, "?")
            value = corner[kind]
            raise CornerError(
                f'{where}, key {kind} = "{value}" (line {line_no}): the kit file {path} is missing'
            )
        found.add(what)
        if reading == "silicon" and part == RESISTORS:
            silicon_resistors(path)  # stops here on anything unexpected in the kit file
            found.add("silicon")
            path = resistors if resistors is not None else SILICON_RESISTORS
            out.append(f"* resistor reading silicon: {RESISTORS} replaced by a copy with the")
            out.append(f"* {XHIGH_PO} body's tc1/tc2 restored through temper (design review, R12)")
        out.append(f'.include "{path}"')
    for needed in ("fet", "res", "cap", "models", "corners", "rescap"):
        if needed not in found:
            raise CornerError(f"{lib}: section .lib {process} includes no {needed} file")
    if reading == "silicon" and "silicon" not in found:
        raise CornerError(f"{lib}: section .lib {process} does not include {RESISTORS}")
    for key, value in corner.get("params", {}).items():
        out.append(f".param {key} = {value}")
    return out


def write_header(corner, path, pdk_root=None, reading="kit"):
    """Write the corner's header to path (for `.include`) and return the path.

    reading="silicon" also writes the silicon copy of the kit's
    models_resistors.spice next to it (path's folder, SILICON_RESISTORS) and
    includes that copy by its absolute path.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if reading == "silicon":
        copy = (path.parent / SILICON_RESISTORS).resolve()
        lines = header_lines(corner, pdk_root, reading, resistors=copy)
        copy.write_text(silicon_resistors(kit_lib(pdk_root).parent / RESISTORS))
    else:
        lines = header_lines(corner, pdk_root, reading)
    path.write_text("\n".join(lines) + "\n")
    return path


_BODY = re.compile(r"^(r\S*\s+\S+\s+\S+\s+resbody\s+r\s*=\s*\{)(.*)$", re.I)
_BODY_CARD = re.compile(
    r"^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^{}]*\}|[-+0-9.eE]+)\s+"
    r"tc2\s*=\s*(\{[^{}]*\}|[-+0-9.eE]+)\s+tnom\s*=\s*([-+0-9.eE]+)\s*$",
    re.I,
)


def silicon_resistors(kit_file):
    """Text of the silicon reading's copy of the kit's models_resistors.spice.

    In subckt sky130_fd_pr__res_xhigh_po, the one element on model resbody
    (`rbody t1 t2 resbody r = {...}`) gets its expression multiplied by
    (1 + (tc1)*(temper - tnom) + (tc2)*(temper - tnom)**2), with tc1, tc2 and
    tnom taken from the one `.model resbody r tc1 = .. tc2 = .. tnom = ..`
    card, whose tc1 and tc2 are then set to 0. Anything else in the file is
    copied as it is. The subckt, the element or the card not found, or found
    twice, or a card it cannot read, stops with a CornerError naming the kit
    file and line.
    """
    kit_file = Path(kit_file)
    try:
        lines = kit_file.read_text().splitlines()
    except OSError as err:
        raise CornerError(f"{kit_file}: cannot read the kit file ({err.strerror})") from err

    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{XHIGH_PO}\s", line.strip(), re.I)]
    if len(starts) != 1:
        at = ", ".join(f"line {k + 1}" for k in starts)
        raise CornerError(
            f"{kit_file}: subckt {XHIGH_PO} found {len(starts)} times{' (' + at + ')' if at else ''}; "
            "gibsize restores the body's slope in exactly one"
        )
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].strip().lower().startswith(".ends")]
    end = ends[0] if ends else None
    if end is None:
        raise CornerError(f"{kit_file}: line {start + 1}: subckt {XHIGH_PO} has no .ends")

    def one(what, test):
        hits = [k for k in range(start + 1, end) if test(lines[k].strip())]
        if len(hits) != 1:
            at = ", ".join(f"line {k + 1}" for k in hits) or f"lines {start + 1}-{end + 1}"
            raise CornerError(
                f"{kit_file}: {at}: {what} found {len(hits)} times in subckt {XHIGH_PO}; "
                "gibsize expects it once"
            )
        return hits[0]

    body = one("the body on model resbody (`rbody t1 t2 resbody r = {...}`)",
               lambda s: bool(re.match(r"r\S*\s+\S+\s+\S+\s+resbody\b", s, re.I)))
    card = one("the card `.model resbody r ...`", lambda s: bool(re.match(r"\.model\s+resbody\s", s, re.I)))
    body_match = _BODY.match(lines[body].strip())
    if not body_match:
        raise CornerError(f"{kit_file}: line {body + 1}: cannot read the body {lines[body].strip()!r}")
    card_match = _BODY_CARD.match(lines[card].strip())
    if not card_match:
        raise CornerError(
            f"{kit_file}: line {card + 1}: cannot read tc1, tc2, tnom from {lines[card].strip()!r}"
        )
    tc1, tc2, tnom = (card_match.group(k).strip("{}").strip() for k in (1, 2, 3))

    slope = f"(1 + ({tc1})*(temper - {tnom}) + ({tc2})*(temper - {tnom})**2)"
    out = list(lines)
    out[card] = (
        f"* gibsize silicon reading: tc1 = {{{tc1}}} tc2 = {tc2} moved into rbody's expression above\n"
        f".model resbody r tc1 = 0 tc2 = 0 tnom = {tnom}"
    )
    out[body] = (
        f"* gibsize silicon reading: the card's tc1/tc2 (kit line {card + 1}) restored through temper\n"
        f"{body_match.group(1)}{slope}*{body_match.group(2)}"
    )
    head = [
        f"* gibsize silicon reading of {kit_file}, written at run time; not the kit's file.",
        f"* Changed: kit line {body + 1} (the {XHIGH_PO} body, multiplied by {slope})",
        f"* and kit line {card + 1} (its card's tc1/tc2 set to 0: ngspice 45 ignores them on an",
        "* expression resistor; design review, finding R12). Everything else as in the kit.",
    ]
    return "\n".join(head + out) + "\n"


# --- R and C of the corner, for the equation model -------------------------------

_CORNER_PARAM = re.compile(
    r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}"
)


def _corner_factor(lib, process):
    for lineno, line in _section(lib, process):
        match = re.match(r"\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)\s*$", line.strip(), re.I)
        if match:
            return float(match.group(1))
    raise CornerError(f"{lib}: section .lib {process} sets no corner_factor")


def _param(path, name, corner_factor, where, key, line_no):
    if not path.is_file():
        raise CornerError(f'{where}, key {key} (line {line_no}): the kit file {path} is missing')
    for lineno, line in enumerate(path.read_text().splitlines(), start=1):
        if re.match(rf"\.param\s+{name}\s*=", line.strip()):
            match = _CORNER_PARAM.match(line.strip())
            if not match:
                raise CornerError(f"{path}: line {lineno}: cannot read {name} from {line.strip()!r}")
            return float(match.group(2)) + corner_factor * float(match.group(3))
    raise CornerError(f"{path}: no .param {name}")


def rc_values(corner, pdk_root=None):
    """The corner's res_xhigh_po sheet resistance and cap_mim_m3_1 area capacitance.

    From the same parameter files the header loads: r_sheet_ohm_sq =
    sw_sky130_fd_pr__res_xhigh_po_rs (parameters_res_<res>), c_area_f_um2 =
    sw_cap_mim_ca and mim_dw_um = sw_cap_mim_dw (parameters_cap_<cap>); the
    kit's cap_mim_m3_1 is C = c_area * (W + dw) * (L + dw). Mismatch and
    Monte Carlo terms are left out (they are zero in a corner header).
    """
    lib = kit_lib(pdk_root)
    factor = _corner_factor(lib, corner["process"])
    base = lib.parent / "continuous"
    where = corner.get("where", f'corner "{corner.get("name")}"')
    lines = corner.get("lines", {})
    res_file = base / f"parameters_res_{corner['res']}.spice"
    cap_file = base / f"parameters_cap_{corner['cap']}.spice"
    res_key = f'res = "{corner["res"]}"'
    cap_key = f'cap = "{corner["cap"]}"'
    return {
        "r_sheet_ohm_sq": _param(
            res_file, "sw_sky130_fd_pr__res_xhigh_po_rs", factor, where, res_key, lines.get("res", "?")
        ),
        "c_area_f_um2": _param(cap_file, "sw_cap_mim_ca", factor, where, cap_key, lines.get("cap", "?")),
        "mim_dw_um": _param(cap_file, "sw_cap_mim_dw", factor, where, cap_key, lines.get("cap", "?")) * 1e6,
    }
