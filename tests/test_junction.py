"""Source and drain junctions of the rendered mosfets (gibsize.render.add_junctions) against Magic's
extraction of the generator units (tests/cases/junction_magic.txt)."""

from pathlib import Path

import pytest

from gibsize import render
from gibsize.layout import devices

REPO = Path(__file__).resolve().parents[1]
MAGIC = REPO / "tests" / "cases" / "junction_magic.txt"
TEMPLATE = REPO / "designs" / "vco" / "vco.spice.j2"


def extracted():
    rows = []
    for line in MAGIC.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        model, *numbers = line.split()
        w, l, ad, as_, pd, ps = map(float, numbers)
        rows.append((model, w, l, {"ad": ad, "as": as_, "pd": pd, "ps": ps}))
    return rows


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def cell(*devices_lines):
    return "\n".join([".subckt a d g s b", *devices_lines, ".ends a", ""])


# RULE AGAINST MAGIC

def test_rule_matches_the_extraction():
    rows = extracted()
    assert {model for model, *_ in rows} == set(devices.MOSFETS)
    assert len(rows) == 18
    for model, w, l, magic in rows:
        rule = devices.junction(model, w, l)
        for key, value in magic.items():
            assert rule[key] == pytest.approx(value, rel=0.01), (model, w, l, key)


def test_rule_limits():
    devices.junction("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    with pytest.raises(ValueError, match="under the kit's minimum"):
        devices.junction("sky130_fd_pr__nfet_01v8", 0.415, 0.15)
    with pytest.raises(ValueError, match="under the kit's minimum"):
        devices.junction("sky130_fd_pr__pfet_01v8", 0.42, 0.145)
    with pytest.raises(ValueError, match="no junction rule"):
        devices.junction("sky130_fd_pr__pfet_01v8_hvt", 1, 1)


# RENDERED LINES

def test_every_mosfet_gets_one_unit_and_others_nothing():
    text = cell(
        "XM_N d g s b sky130_fd_pr__nfet_01v8 W=1 L=1 m=4",
        "XM_P d g s b sky130_fd_pr__pfet_01v8 W=3.76 L=1 m=1",
        "XM_NL d g s b sky130_fd_pr__nfet_01v8_lvt W=4u L=4 m=1",
        "XM_PL d g s b sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35",
        "XR_A d g b sky130_fd_pr__res_xhigh_po_0p35 L=147",
        "XC_A d g sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=4",
        "Xsub d g s b other_cell",
    )
    lines = render.add_junctions(text, "t.j2").splitlines()
    assert len(lines) == len(text.splitlines())
    got = {line.split()[0]: params(line) for line in lines if line.startswith("X")}
    assert got["XM_N"] == {"W": "1", "L": "1", "m": "4", "ad": "0.29", "as": "0.29", "pd": "2.58", "ps": "2.58"}
    assert got["XM_P"]["ad"] == "1.0904" and got["XM_P"]["pd"] == "8.1"
    assert got["XM_NL"]["as"] == "1.16" and got["XM_NL"]["ps"] == "8.58"
    assert got["XM_PL"]["ad"] == "0.29"
    assert got["XR_A"] == {"L": "147"}
    assert got["XC_A"] == {"W": "23", "L": "23", "m": "4"}
    assert got["Xsub"] == {}


def test_continued_line_and_trailing_comment():
    text = cell("XM_N d g s b sky130_fd_pr__nfet_01v8", "+ W=2 L=1 m=2 $ tail")
    lines = render.add_junctions(text, "t.j2").splitlines()
    assert lines[1] == "XM_N d g s b sky130_fd_pr__nfet_01v8"
    assert lines[2] == "+ W=2 L=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail"


def test_template_cells_carry_junctions():
    rendered = render.render_text(TEMPLATE, render.defaults(TEMPLATE))
    mosfets = [line for line in rendered.splitlines()
               if line.startswith("X") and any(f" {model} " in line for model in devices.MOSFETS)]
    assert mosfets
    for line in mosfets:
        given = params(line)
        model = next(word for word in line.split() if word in devices.MOSFETS)
        rule = devices.junction(model, float(given["W"]), float(given["L"]))
        assert {key: float(given[key]) for key in render.JUNCTION} == pytest.approx(rule), line
    for line in rendered.splitlines():
        if "res_xhigh_po" in line or "cap_mim" in line or "pnp_05v5" in line:
            assert not set(params(line)) & set(render.JUNCTION), line


# REFUSED LINES

@pytest.mark.parametrize("extra, given", [("ad=0.29", "ad"), ("PS=2.58", "ps"), ("as=1 pd=2", "as, pd")])
def test_junction_already_given_fails(extra, given):
    text = cell(f"XM_N d g s b sky130_fd_pr__nfet_01v8 W=1 L=1 {extra}")
    with pytest.raises(render.RenderError, match=f"t.j2: rendered line 2: XM_N .* already gives {given}"):
        render.add_junctions(text, "t.j2")


@pytest.mark.parametrize("size, message", [
    ("W=1..2 L=1", "W='1..2' is not a length in um"),
    ("W=abc L=1", "W='abc' is not a length in um"),
    ("W=1 L=1x", "L='1x' is not a length in um"),
    ("W=1e-6 L=1", "under the kit's minimum"),
    ("W=0.41 L=1", "under the kit's minimum"),
    ("L=1", "XM_P .* has no W"),
    ("W=1", "XM_P .* has no L"),
    ("W=2 L=1 nf=2", "nf=2; the layout draws one finger a unit"),
])
def test_garbled_or_missing_size_fails(size, message):
    text = cell(f"XM_P d g s b sky130_fd_pr__pfet_01v8 {size}")
    with pytest.raises(render.RenderError, match=message):
        render.add_junctions(text, "t.j2")


def test_render_refuses_a_template_with_ad(tmp_path):
    template = tmp_path / "t.spice.j2"
    template.write_text("{#- defaults:\n    w = 1\n-#}\n* a -- cell\n.subckt a d g s b\n"
                        "XM_N d g s b sky130_fd_pr__nfet_01v8 W={{ w }} L=1 ad=0.29\n.ends a\n")
    with pytest.raises(render.RenderError, match="rendered line 6: XM_N .* already gives ad"):
        render.render(template, {"w": 1}, tmp_path / "out", "* note")
    assert not (tmp_path / "out").exists()
