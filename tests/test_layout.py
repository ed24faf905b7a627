"""gibsize.layout: the netlist reader, its errors, and the common-centroid order.

These test the generator's own code; DRC and LVS of what Magic draws from it are signoff's
(`signoff run signoff/vco.toml --only drc,lvs`)."""

from pathlib import Path

import re

import pytest

from gibsize.layout import cells, route
from gibsize.netlist import NetlistError, device, read_subckt

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.spice"


def test_reader_gives_w_l_m_and_nets():
    sub = read_subckt(SMALL, "layout_small")
    assert sub["ports"] == ["vdd", "vss", "a", "y"]
    assert sub["devices"]["M_P"] == {
        "model": "sky130_fd_pr__pfet_01v8", "nets": {"d": "y", "g": "a", "s": "vdd", "b": "vdd"},
        "w": 1.0, "l": 0.15, "m": 1, "line": 4}
    n = sub["devices"]["M_N"]        # continued on a '+' line; m defaults to 1
    assert (n["w"], n["l"], n["m"], n["line"]) == (0.5, 0.15, 1, 5)
    a = sub["devices"]["M_A"]        # W=2u is 2 um
    assert (a["w"], a["l"], a["m"]) == (2.0, 1.0, 2)
    assert a["nets"] == {"d": "d1", "g": "a", "s": "t", "b": "vss"}
    r = sub["devices"]["R_1"]        # the 0p35 model fixes W
    assert (r["w"], r["l"], r["nets"]) == (0.35, 20.0, {"p": "a", "n": "y", "b": "vss"})


def test_missing_device_names_file_and_line():
    sub = read_subckt(SMALL, "layout_small")
    with pytest.raises(NetlistError, match=r"layout_small\.spice:3: .*no device XM_INP"):
        device(sub, "M_INP")


@pytest.mark.parametrize("line, message", [
    ("XM_N y a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15", r"has 3 nets, .* needs 4"),
    ("XM_N y a vss vss sky130_fd_pr__nfet_01v8 W=half L=0.15", r"'half' is not a length"),
    ("XM_N y a vss vss sky130_fd_pr__nfet_01v8 W=0.5", r"has no L"),
    ("XM_N y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2.5", r"m='2.5' is not a whole number"),
    ("XM_N y a vss vss nfet_made_up W=0.5 L=0.15", r"model 'nfet_made_up'"),
    ("M1 y a vss vss nmos W=0.5 L=0.15", r"only kit subcircuits"),
])
def test_garbled_line_names_file_and_line(tmp_path, line, message):
    path = tmp_path / "bad.spice"
    path.write_text(f"* bad\n.subckt bad vdd vss a y\n{line}\n.ends bad\n")
    with pytest.raises(NetlistError, match=rf"bad\.spice:3: .*{message}"):
        read_subckt(path, "bad")


def test_missing_subckt_and_ends(tmp_path):
    with pytest.raises(NetlistError, match=r"layout_small\.spice:1: no \.subckt other"):
        read_subckt(SMALL, "other")
    path = tmp_path / "open.spice"
    path.write_text(".subckt open a b\nXR a b b sky130_fd_pr__res_xhigh_po_0p35 L=5\n")
    with pytest.raises(NetlistError, match=r"open\.spice:1: \.subckt open has no \.ends"):
        read_subckt(path, "open")


def test_abba_centroids_on_the_same_x():
    for m in (2, 4, 6):
        order = cells.abba("A", "B", m)
        assert order.count("A") == order.count("B") == m
        assert cells.centroid(order, "A") == cells.centroid(order, "B")
    with pytest.raises(ValueError, match="even m"):
        cells.abba("A", "B", 3)


def ota_rows(tmp_path, pair_m, load_m):
    """The vco_ota plan, placed, on a copy of the cell with the pair's and the load's m changed."""
    text = (Path(__file__).parents[1] / "tests" / "cases" / "spec_hand_cells.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith(("XM_INP", "XM_INN")):
            line = re.sub(r"m=\d+", f"m={pair_m}", line)
        if line.startswith(("XM_LD1", "XM_LD2")):
            line = re.sub(r"m=\d+", f"m={load_m}", line)
        lines.append(line)
    path = tmp_path / "vco_ota.spice"
    path.write_text("\n".join(lines) + "\n")
    sub = read_subckt(path, "vco_ota")
    rows = cells.plan_vco_ota(sub)
    cells.check_plan(sub, rows)
    return route.place_rows(rows)


@pytest.mark.parametrize("m", [1, 2, 3])
def test_placed_pair_and_mirror_share_a_centroid(tmp_path, m):
    rows = ota_rows(tmp_path, m, m)
    for row, a, b in ((rows[1], "M_INP", "M_INN"), (rows[2], "M_LD1", "M_LD2")):
        xa = [u["x"] for u in row["units"] if u["role"] == a]
        xb = [u["x"] for u in row["units"] if u["role"] == b]
        assert len(xa) == len(xb) == (m if m % 2 == 0 else 2 * m)
        assert sum(xa) / len(xa) == pytest.approx(sum(xb) / len(xb), abs=1e-9)
    pair = rows[1]["units"]
    assert pair[0]["name"] == "DUM_L" and pair[-1]["name"] == "DUM_R"
    assert set(pair[0]["nets"].values()) == {"vss"}


def test_tcl_labels_ports_in_order_and_draws_every_unit():
    # the hand-sized cells (tests/cases/spec_hand_cells.spice), not cells/, which gibsize size rewrites
    text = cells.tcl("vco_ota", Path(__file__).parents[1] / "tests" / "cases" / "spec_hand_cells.spice")
    ports = [line.split()[1] for line in text.splitlines() if line.startswith("label ")]
    assert ports == ["vdd", "vss", "vgn", "inp", "inn", "out"]
    names = [line.split()[1] for line in text.splitlines() if line.startswith("identify ")]
    assert names == ["M_TAIL_1", "DUM_L", "M_INP_1", "M_INN_1", "M_INN_2", "M_INP_2", "DUM_R",
                     "M_LD1_1", "M_LD2_1", "M_LD2_2", "M_LD1_2"]
    assert "gds write ../gds/vco_ota.gds" in text
