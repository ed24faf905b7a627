"""gibsize.extract: the route allowance on the extracted cells, and a candidate whose drawing or
extraction fails in stage 2."""

import os
import re
import shutil
from pathlib import Path

import pytest

from gibsize import extract, optimize
from gibsize.spec import load

ROOT = Path(__file__).resolve().parent.parent

TOP = """* top
.subckt top vdd vss vin out
Xa vdd vss vin mid a
Xb vdd vss mid out b
XC_T mid vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
.ends top
"""
CELL_A = """* a, extracted by Magic
.subckt a vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 inner in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw0 inner vss 1.2e-15
.ends a
"""
CELL_B = """* b, extracted by Magic
.subckt b vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 inner in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends b
"""


def toy(tmp_path, allowance):
    for name, text in (("top", TOP), ("a", CELL_A), ("b", CELL_B)):
        (tmp_path / f"{name}.spice").write_text(text)
    return {"cells": ["a", "b", "top"],
            "layout": {"drawn": ["a", "b"], "ground": "vss", "route_allowance_fF": allowance}}


def caps(path):
    return [line for line in Path(path).read_text().splitlines() if line.startswith("Croute_")]


def test_allowance_lands_on_the_net_it_names(tmp_path):
    spec = toy(tmp_path, {"mid": 10, "out": 5.5})
    extract.add_allowance(tmp_path, spec)
    assert caps(tmp_path / "top.spice") == ["Croute_mid mid vss 10f", "Croute_out out vss 5.5f"]
    text = (tmp_path / "top.spice").read_text()
    assert text.index("Croute_out") < text.index(".ends top")
    assert caps(tmp_path / "a.spice") == [] and caps(tmp_path / "b.spice") == []


def test_allowance_on_a_net_inside_one_drawn_cell(tmp_path):
    spec = toy(tmp_path, {"deep": 3})
    (tmp_path / "b.spice").write_text(CELL_B.replace("inner", "deep"))
    extract.add_allowance(tmp_path, spec)
    assert caps(tmp_path / "b.spice") == ["Croute_deep deep vss 3f"] and caps(tmp_path / "top.spice") == []


@pytest.mark.parametrize("net, says", [
    ("nowhere", "net nowhere is in neither the top cell top nor exactly one drawn cell (no drawn cell has it)"),
    ("inner", "net inner is in neither the top cell top nor exactly one drawn cell (the drawn cells a, b have it)"),
])
def test_allowance_on_a_net_the_netlist_lacks_is_refused(tmp_path, net, says):
    spec = toy(tmp_path, {net: 1})
    with pytest.raises(extract.ExtractError, match=re.escape(f"route allowance: {says}")):
        extract.add_allowance(tmp_path, spec)
    assert caps(tmp_path / "top.spice") == []


def test_config_lists_the_drawn_cells_and_leaves_the_rest_unlaid():
    spec = load(ROOT / "designs/vco/spec.yaml", root=ROOT)
    text = extract.config_text(spec)
    assert 'include = "signoff/vco.limits.toml"' in text
    assert 'layout = "gds/{cell}.gds"' in text and 'schematic = "cells/{cell}.spice"' in text
    assert text.count('layout = ""') == 1 and 'name = "vco"' in text


def small_run(tmp_path, monkeypatch, trials, candidates):
    """The oscillator's spec on the toy model of tests/cases, with few trials and candidates."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(optimize, "RUN_ROOT", tmp_path / "size")
    spec = load(ROOT / "designs/vco/spec.yaml", root=ROOT)
    return dict(spec, model=str(ROOT / "tests/cases/optimize_model.py"),
                counts=dict(spec["counts"], model_trials=trials, candidates=candidates, mismatch_samples=20))


def test_candidate_that_cannot_be_extracted_is_never_ranked(tmp_path, monkeypatch):
    spec = small_run(tmp_path, monkeypatch, 6, 2)
    seen = []

    def bench_cells(spec_, cells_dir, folder):
        if Path(folder).name == "cand0":
            raise extract.ExtractError("extract: signoff exited with 1: no match")
        return cells_dir

    def records(spec_, cand, cells_dir, benches, readings, samples, workers, progress=None):
        seen.append((cand, Path(cells_dir).parent.name, tuple(benches)))
        return [], []

    monkeypatch.setattr(optimize.extract, "bench_cells", bench_cells)
    monkeypatch.setattr(optimize, "transistor_records", records)
    out = optimize.size(spec, workers=1, progress=open(os.devnull, "w"))
    assert [d["cand"] for d in out["dropped"]] == ["cand0"]
    assert "no match" in out["dropped"][0]["reason"]
    assert [c["cand"] for c in out["stage2"]] == ["cand1"] and out["best"]["cand"] == "cand1"
    assert [s[0] for s in seen] == ["cand1", "cand1"] and seen[1][2] == ("mismatch",)


def test_no_candidate_extracted_stops_the_run(tmp_path, monkeypatch):
    spec = small_run(tmp_path, monkeypatch, 4, 1)

    def bench_cells(spec_, cells_dir, folder):
        raise extract.ExtractError("draw vco_cmp: Magic wrote no gds")

    monkeypatch.setattr(optimize.extract, "bench_cells", bench_cells)
    with pytest.raises(optimize.RunFailed, match="no candidate could be drawn and extracted: cand0: draw vco_cmp"):
        optimize.size(spec, workers=1, progress=open(os.devnull, "w"))


def test_committed_cells_draw_and_extract(tmp_path):
    # the real path: Magic draws the four cells, signoff extracts them, the allowance lands
    spec = load(ROOT / "designs/vco/spec.yaml", root=ROOT)
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    out = extract.bench_cells(spec, cells, tmp_path)
    for cell in spec["layout"]["drawn"]:
        text = (out / f"{cell}.spice").read_text()
        assert text.startswith(f"* {cell}, extracted by Magic") and "Cw" in text
    assert caps(out / "vco.spice") == ["Croute_vcap vcap vss 10f", "Croute_q q vss 10f", "Croute_fout fout vss 5f",
                                       "Croute_tail tail vss 10f", "Croute_iref iref vss 10f"]
    assert caps(out / "vco_cmp.spice") == ["Croute_vsw vsw vss 5f"]


def test_a_step_that_fails_or_cannot_run_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match=r"extract: false exited with 1"):
        extract._run(["false"], tmp_path, "extract")
    with pytest.raises(extract.ExtractError, match=r"draw x: no_such_tool cannot run"):
        extract._run(["no_such_tool"], tmp_path, "draw x")


def test_draw_without_the_kit_or_with_a_broken_plan_fails(tmp_path, monkeypatch):
    spec = load(ROOT / "designs/vco/spec.yaml", root=ROOT)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(extract.ExtractError, match=r"draw: the kit's magicrc .* is not there"):
        extract.draw(spec, ROOT / "cells", tmp_path)
    monkeypatch.undo()
    broken = tmp_path / "layout.py"
    broken.write_text("PLANS = None\n")
    spec = dict(spec, layout=dict(spec["layout"], plans=str(broken)))
    with pytest.raises(extract.ExtractError, match=r"draw: .*no PLANS table"):
        extract.draw(spec, ROOT / "cells", tmp_path)
    assert not (tmp_path / "gds" / "vco_ota.gds").exists()
