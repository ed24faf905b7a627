"""Corners: the locked [[corner]] list, and each corner's ngspice model header.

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
"""

import os
import re
import tomllib
from pathlib import Path

KIT = "sky130"
KIT_DIR = "sky130A"
LIB = Path("libs.tech") / "combined" / "sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("nom", "high", "low")  # res and cap, as signoff's limits file writes them
RESCAP_WORD = {"nom": "typical", "high": "high", "low": "low"}  # names in rescap/
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "params")


class CornerError(Exception):
    """A corner gibsize cannot map to the kit's files; the message names file, key and line."""


# --- the limits file ----------------------------------------------------------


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


def read_corners(limits_path):
    """The locked corners of a limits TOML, as a list of dicts.

    Each dict holds name, process, vdd, temp, res and cap (res and cap are
    "nom" where the corner does not name them), params (a dict, maybe empty),
    and where = "FILE: corner "NAME"" plus lines {key: line} for messages.
    The file's kit must be sky130; any key or value gibsize cannot map stops
    with a CornerError naming the file, the key and its line.
    """
    path = Path(limits_path)
    try:
        text = path.read_text()
    except OSError as err:
        raise CornerError(f"{path}: cannot read the limits file ({err.strerror})") from err
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise CornerError(f"{path}: not valid TOML: {err}") from err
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


def find_corner(corners, name):
    """The corner called name; CornerError naming the ones there are."""
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise CornerError(f"no corner {name!r}; the limits file has {', '.join(c['name'] for c in corners)}")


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


def kit_lib(pdk_root=None):
    """Path of the kit's combined sky130.lib.spice; CornerError when PDK_ROOT is unset or it is missing."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set: gibsize reads the corners' model files from the kit")
    lib = Path(root) / KIT_DIR / LIB
    if not lib.is_file():
        raise CornerError(f"{lib}: the kit's model library is missing (PDK_ROOT={root})")
    return lib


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


def header_lines(corner, pdk_root=None):
    """The corner's model header as a list of ngspice lines (no temperature, no supply).

    The kit's `.lib <process>` section is followed line by line; its includes
    are kept or replaced by the corner's res and cap files, and any line it
    holds that gibsize does not know stops with the kit file and line.
    """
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
        out.append(f'.include "{path}"')
    for needed in ("fet", "res", "cap", "models", "corners", "rescap"):
        if needed not in found:
            raise CornerError(f"{lib}: section .lib {process} includes no {needed} file")
    for key, value in corner.get("params", {}).items():
        out.append(f".param {key} = {value}")
    return out


def write_header(corner, path, pdk_root=None):
    """Write the corner's header to path (for `.include`) and return the path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header_lines(corner, pdk_root)) + "\n")
    return path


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
