"""A candidate's cells drawn and extracted, for the benches of stages 2 and 3.

The drawn cells come from the design's floor plans (gibsize.layout) and Magic, their netlists from
`signoff extract`; the cells that are not drawn yet stay schematics, and the spec's route allowance
stands in for the wiring of the top cell until it is drawn."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from gibsize.layout.cells import load_plans, tcl
from gibsize.netlist import NetlistError


class ExtractError(Exception):
    """A candidate whose cells cannot be drawn or extracted; the message says which step and cell."""


def _run(command, cwd, what):
    try:
        out = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as err:
        raise ExtractError(f"{what}: {command[0]} cannot run ({err.strerror})") from err
    if out.returncode != 0:
        tail = (out.stderr.strip() or out.stdout.strip()).splitlines()[-3:]
        raise ExtractError(f"{what}: {command[0]} exited with {out.returncode}: {' | '.join(tail)}")
    return out.stdout


def draw(spec, cells_dir, folder):
    """Write FOLDER/gds/CELL.gds for every drawn cell, at the sizes of CELLS_DIR."""
    layout = spec["layout"]
    magicrc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not os.environ.get("PDK_ROOT") or not magicrc.is_file():
        raise ExtractError(f"draw: the kit's magicrc {magicrc} is not there (PDK_ROOT)")
    try:
        plans = load_plans(layout["plans"])
    except ValueError as err:
        raise ExtractError(f"draw: {err}") from err
    scripts = Path(folder) / "layout"
    for sub in (scripts, Path(folder) / "gds", Path(folder) / "mag"):
        sub.mkdir(parents=True, exist_ok=True)
    for cell in layout["drawn"]:
        gds = Path(folder) / "gds" / f"{cell}.gds"
        gds.unlink(missing_ok=True)
        try:
            text = tcl(cell, Path(cells_dir) / f"{cell}.spice", plans)
        except (NetlistError, ValueError) as err:
            raise ExtractError(f"draw {cell}: {err}") from err
        (scripts / f"{cell}.tcl").write_text(text)
        _run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), f"{cell}.tcl"], scripts, f"draw {cell}")
        if not gds.is_file() or gds.stat().st_size == 0:
            raise ExtractError(f"draw {cell}: Magic wrote no {gds}")


def config_text(spec):
    """signoff's configuration for extracting the drawn cells of a candidate's folder."""
    layout = spec["layout"]
    lines = [f'include = "signoff/{Path(spec["limits"]).name}"', "", "[library]",
             "cells = [" + ", ".join(f'"{c}"' for c in spec["cells"]) + "]",
             'layout = "gds/{cell}.gds"', 'schematic = "cells/{cell}.spice"']
    for cell in spec["cells"]:
        if cell not in layout["drawn"]:
            lines += ["", "[[cell]]", f'name = "{cell}"', 'layout = ""']
    return "\n".join(lines) + "\n"


def extract(spec, cells_dir, folder):
    """FOLDER/build/extracted/CELL.spice of every drawn cell, by `signoff extract`."""
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(Path(spec["root"]) / spec["limits"], folder / "signoff" / Path(spec["limits"]).name)
    (folder / "signoff" / "extract.toml").write_text(config_text(spec))
    schematics = folder / "cells"
    if schematics.resolve() != Path(cells_dir).resolve():
        shutil.rmtree(schematics, ignore_errors=True)
        shutil.copytree(cells_dir, schematics)
    out = folder / "build" / "extracted"
    for cell in spec["layout"]["drawn"]:
        (out / f"{cell}.spice").unlink(missing_ok=True)
    _run(["signoff", "extract", "signoff/extract.toml", *spec["layout"]["drawn"]], folder, "extract")
    for cell in spec["layout"]["drawn"]:
        if not (out / f"{cell}.spice").is_file():
            raise ExtractError(f"extract: signoff wrote no {out / (cell + '.spice')}")
    return out


def _subckt_nets(text, cell):
    """(ports, every net) of .subckt CELL in TEXT; None when TEXT has no such subckt."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        return None
    body = match.group(1)
    lines = re.sub(r"\n\+", " ", body).splitlines()
    ports = lines[0].split() if lines else []
    nets = set(ports)
    for line in lines[1:]:
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0].startswith("*"):
            continue
        nets.update(words[1:-1])
    return ports, nets


def add_allowance(bench_dir, spec):
    """Capacitors of the route allowance to ground, each on its net: in the top cell where the top
    has the net, else in the one drawn cell that has it.  A net found nowhere, or in more than one
    drawn cell, is an ExtractError."""
    layout = spec["layout"]
    top = spec["cells"][-1]
    cells = [top] + list(layout["drawn"])
    texts = {cell: (Path(bench_dir) / f"{cell}.spice").read_text() for cell in cells}
    nets = {}
    for cell in cells:
        found = _subckt_nets(texts[cell], cell)
        if found is None:
            raise ExtractError(f"route allowance: {bench_dir}/{cell}.spice has no .subckt {cell}")
        nets[cell] = found[1]
    added = {cell: [] for cell in cells}
    for net, femto in layout["route_allowance_fF"].items():
        if net in nets[top]:
            home = top
        else:
            homes = [cell for cell in layout["drawn"] if net in nets[cell]]
            if len(homes) != 1:
                where = "no drawn cell has it" if not homes else "the drawn cells " + ", ".join(homes) + " have it"
                raise ExtractError(f"route allowance: net {net} is in neither the top cell {top} nor exactly one "
                                   f"drawn cell ({where})")
            home = homes[0]
        if layout["ground"] not in nets[home]:
            raise ExtractError(f"route allowance: {home} has no ground net {layout['ground']}")
        added[home].append(f"Croute_{net} {net} {layout['ground']} {femto:g}f")
    for cell, lines in added.items():
        if not lines:
            continue
        text = texts[cell]
        start = re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, flags=re.M | re.I).start()
        at = start + re.search(r"^\.ends\b", text[start:], flags=re.M | re.I).start()
        block = "* ROUTE ALLOWANCE\n" + "\n".join(lines) + "\n"
        (Path(bench_dir) / f"{cell}.spice").write_text(text[:at] + block + text[at:])


def bench_cells(spec, cells_dir, folder):
    """The folder of cells that the benches include for a candidate: the drawn cells as extracted,
    the others as schematics, with the route allowance added."""
    folder = Path(folder)
    draw(spec, cells_dir, folder)
    extracted = extract(spec, cells_dir, folder)
    out = folder / "bench_cells"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    for cell in spec["cells"]:
        source = extracted if cell in spec["layout"]["drawn"] else Path(cells_dir)
        shutil.copyfile(source / f"{cell}.spice", out / f"{cell}.spice")
    add_allowance(out, spec)
    return out
