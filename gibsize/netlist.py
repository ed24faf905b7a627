"""Read one .subckt of a cell's SPICE file: its ports and, for each kit device, the model,
the terminal nets and W, L, m (lengths in um, as the kit's subcircuits take them).  A mosfet, pnp or
MiM must give mult equal to m, which is what scales the kit's mismatch.

Used by the layout writer and by the equation model. Every error names the file and the line, so
that a garbled netlist never gives a layout or a prediction."""

import re
from pathlib import Path

# terminals of the kit devices the project uses, in SPICE order
TERMINALS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__nfet_01v8_lvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8_lvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__res_xhigh_po_0p35": ("p", "n", "b"),
    "sky130_fd_pr__res_xhigh_po_0p69": ("p", "n", "b"),
    "sky130_fd_pr__res_xhigh_po_1p41": ("p", "n", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": ("c", "b", "e"),
}
# the fixed-geometry pnp has neither W nor L
NO_SIZE = ("sky130_fd_pr__pnp_05v5_W3p40L3p40",)

# devices whose mismatch the kit's combined models divide by sqrt(mult), never by the instance's m
MULT_MODELS = tuple(model for model in TERMINALS if "res_" not in model)

# SPICE suffix -> factor to um; a plain number is already um (the kit's scale)
_TO_UM = {"": 1.0, "u": 1.0, "n": 1e-3}


class NetlistError(Exception):
    """A netlist the layout cannot use; the message starts with FILE:LINE."""


def _um(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a length in um")
    try:
        return float(match.group(1)) * _TO_UM[match.group(2) or ""]
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a length in um") from None


def _count(text, key, where):
    try:
        value = int(text)
    except ValueError:
        raise NetlistError(f"{where}: {key}='{text}' is not a whole number") from None
    if value < 1:
        raise NetlistError(f"{where}: {key}={value} is below 1")
    return value


def _lines(path):
    """(line number, text) of each logical line, '+' continuations joined, comments dropped."""
    out = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split("$ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{number}: continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + text.lstrip()[1:])
            continue
        out.append((number, text.strip()))
    return out


def read_subckt(path, cell, subcells=()):
    """Return {'name', 'ports', 'devices', 'instances', 'file', 'line'} for .subckt CELL in PATH.

    devices maps a device's role name without the X (M_INP, R_HYS1) to
    {'model', 'nets': {terminal: net}, 'w', 'l', 'm', 'line'}; instances maps an instance of one of
    the project's own cells named in subcells (an X line ending in such a name) to
    {'cell', 'nets', 'line'}."""
    path = str(path)
    inside = None
    result = None
    for number, text in _lines(path):
        words = text.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if words[1] == cell:
                inside = True
                result = {"name": cell, "ports": words[2:], "devices": {}, "instances": {},
                          "file": path, "line": number}
            continue
        if head == ".ends":
            if inside:
                return result
            continue
        if not inside:
            continue
        if head[0] != "x":
            raise NetlistError(f"{where}: only kit subcircuits (X...) are read, not '{words[0]}'")
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not value:
                    raise NetlistError(f"{where}: parameter '{word}' has no value")
                params[key.lower()] = value
            else:
                plain.append(word)
        if not plain:
            raise NetlistError(f"{where}: no model on the line")
        model = plain[-1]
        if model in subcells and not params:
            result["instances"][words[0][1:]] = {"cell": model, "nets": plain[:-1], "line": number}
            continue
        if model not in TERMINALS:
            raise NetlistError(f"{where}: model '{model}' is not a kit device the project knows "
                               f"({', '.join(sorted(TERMINALS))})")
        terms = TERMINALS[model]
        nets = plain[:-1]
        if len(nets) != len(terms):
            raise NetlistError(f"{where}: {words[0]} has {len(nets)} nets, {model} needs "
                               f"{len(terms)} ({' '.join(terms)})")
        role = words[0][1:]
        if role in result["devices"]:
            raise NetlistError(f"{where}: {words[0]} appears twice")
        if model in NO_SIZE:
            width, length = 0.0, 0.0
        elif "l" not in params:
            raise NetlistError(f"{where}: {words[0]} has no L")
        elif model.startswith("sky130_fd_pr__res_xhigh_po_"):
            width = int(model[-4:-3]) + int(model[-2:]) / 100.0  # 0p35 -> 0.35
        elif "w" in params:
            width = _um(params["w"], where)
        else:
            raise NetlistError(f"{where}: {words[0]} has no W")
        if model not in NO_SIZE:
            length = _um(params["l"], where)
        m = _count(params.get("m", "1"), "m", where)
        if "mf" in params:
            raise NetlistError(f"{where}: {words[0]} gives mf, which no device of the kit's combined models takes")
        if (model in MULT_MODELS or "mult" in params) and _count(params.get("mult", "1"), "mult", where) != m:
            raise NetlistError(f"{where}: {words[0]} has m={m} but mult={params.get('mult', '1')}: the kit scales "
                               f"mismatch by mult, so it must count the same {m} units as m")
        if params.get("nf", "1") != "1":
            raise NetlistError(f"{where}: nf={params['nf']}: the layout draws one finger a unit; use m")
        result["devices"][role] = {
            "model": model,
            "nets": dict(zip(terms, nets)),
            "w": width,
            "l": length,
            "m": m,
            "line": number,
        }
    if result is None:
        raise NetlistError(f"{path}:1: no .subckt {cell} in the file")
    raise NetlistError(f"{path}:{result['line']}: .subckt {cell} has no .ends")


def device(subckt, role):
    """The device ROLE of a read subckt, or an error naming the file and the .subckt line."""
    if role not in subckt["devices"]:
        raise NetlistError(f"{subckt['file']}:{subckt['line']}: .subckt {subckt['name']} has no device "
                           f"X{role}, which the layout plan places")
    return subckt["devices"][role]
