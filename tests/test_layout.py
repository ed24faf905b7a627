"""gibsize.layout: the netlist reader, its errors, the common-centroid order and the floor plans.

These test the generator's own code; DRC and LVS of what Magic draws from it are signoff's
(`signoff run signoff/vco.toml --only drc,lvs`)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gibsize import render
from gibsize.layout import cells, devices, route
from gibsize.netlist import NetlistError, device, read_subckt

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.spice"
HAND = CASES / "spec_hand_cells.spice"
TEMPLATE = Path(__file__).parents[1] / "designs" / "vco" / "vco.spice.j2"
PLANS = cells.load_plans(Path(__file__).parents[1] / "designs" / "vco" / "layout.py")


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
    ("XM_N y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2", r"m=2 but mult=1: the kit scales mismatch"),
    ("XM_N y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2 mult=3", r"m=2 but mult=3"),
    ("XM_N y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 mult=4", r"m=1 but mult=4"),
    ("XM_N y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1 mf=1", r"gives mf, which no device"),
    ("XC y vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4 mf=4", r"gives mf, which no device"),
    ("XC y vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4", r"m=4 but mult=1"),
    ("XR y vss vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=2", r"m=1 but mult=2"),
    ("XQ vss vss y sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24", r"m=24 but mult=1"),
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


def test_three_devices_share_one_centroid():
    for m in (2, 4):
        order = cells.mirrored(("A", "B", "C"), m)
        assert order[:6] == ["A", "B", "C", "C", "B", "A"]
        assert {order.count(role) for role in "ABC"} == {m}
        assert cells.centroid(order, "A") == cells.centroid(order, "B") == cells.centroid(order, "C")
    with pytest.raises(ValueError, match="even m"):
        cells.mirrored(("A", "B", "C"), 1)


def rendered(tmp_path, cell, **values):
    """CELL of the template rendered with its defaults and VALUES, as gibsize size writes it."""
    render.render(TEMPLATE, {**render.defaults(TEMPLATE), **values}, tmp_path, "* test_layout")
    return tmp_path / f"{cell}.spice"


def placed(path, cell):
    sub = read_subckt(path, cell)
    rows = PLANS[cell](sub)
    cells.check_plan(sub, rows)
    return route.place_rows(rows)


def roles(row):
    return [u["role"] or u["name"] for u in row["units"]]


@pytest.mark.parametrize("m", [2, 4])
def test_ota_mirror_shares_a_centroid_between_dummies(tmp_path, m):
    nfets, pfets = placed(rendered(tmp_path, "vco_ota", ota_ld_m=m), "vco_ota")
    xa = [u["x"] for u in pfets["units"] if u["role"] == "M_LD1"]
    xb = [u["x"] for u in pfets["units"] if u["role"] == "M_LD2"]
    assert len(xa) == len(xb) == m
    assert sum(xa) / len(xa) == pytest.approx(sum(xb) / len(xb), abs=1e-9)
    count = len(xa) + len(xb)
    assert roles(pfets)[0] == "DUM_L" and roles(pfets)[count + 1] == "DUM_R"
    assert roles(pfets)[count + 2:] == ["M_UPON", "M_UPOFF"]
    for dummy in (pfets["units"][0], pfets["units"][count + 1]):
        assert set(dummy["nets"].values()) == {"vdd"}
        assert dummy["geom"] == pfets["units"][1]["geom"]


def test_turned_mirror_keeps_every_drain_below(tmp_path):
    _, pfets = placed(rendered(tmp_path, "vco_ota"), "vco_ota")
    mirror = [u for u in pfets["units"] if u["role"] in ("M_LD1", "M_LD2")]
    assert {u["geom"]["turn"] for u in mirror} == {90}
    assert {u["nets"]["left"] for u in mirror} == {"vdd"}
    drains = {t[0]: t[3] for t in pfets["terms"] if t[0] in ("iref", "up")}
    assert drains == {"iref": "down", "up": "down"}


@pytest.mark.parametrize("m", [1, 3])
def test_odd_mirror_is_refused_not_split(tmp_path, m):
    # two fingers of W/2 carry less than one of W, so the layout never draws a device split
    with pytest.raises(NetlistError, match=rf"vco_ota\.spice:\d+: XM_LD1 has m={m}: a common-centroid row of "
                                           r"M_LD1/M_LD2 needs an even m, and the layout splits no device"):
        placed(rendered(tmp_path, "vco_ota", ota_ld_m=m), "vco_ota")


def test_ota_switches_and_rings(tmp_path):
    nfets, pfets = placed(rendered(tmp_path, "vco_ota"), "vco_ota")
    assert roles(nfets) == ["M_DNON", "M_DNOFF"]
    assert (nfets["ring"], pfets["ring"]) == ("p", "n")


@pytest.mark.parametrize("tail_m", [2, 3, 4, 5, 6])
@pytest.mark.parametrize("out_m", [1, 2, 3])
def test_cmp_tail_split_around_the_pair(tmp_path, tail_m, out_m):
    hys1, hys2, pair, pfets, nfets = placed(rendered(tmp_path, "vco_cmp", cmp_tail_m=tail_m, cmp_out_m=out_m),
                                            "vco_cmp")
    assert [r["ring"] for r in (hys1, hys2, pair, pfets, nfets)] == ["p", "p", "p", "n", "p"]
    assert roles(hys1) + roles(hys2) == ["R_HYS1", "R_HYS2"]
    left, right = tail_m // 2, tail_m - tail_m // 2
    assert roles(pair) == ["M_BLP"] + ["M_CTAIL"] * left + ["M_INP", "M_INN"] + ["M_CTAIL"] * right + ["M_BLN"]
    # the tail's units turned a quarter, every drain up beside the pair's sources
    sides = {(t[0], t[3]) for t in pair["terms"] if t[4].startswith(("M_CTAIL", "M_INP", "M_INN"))}
    assert ("ctail", "up") in sides and ("ctail", "down") not in sides
    assert {u["geom"]["turn"] for u in pair["units"] if u["role"] == "M_CTAIL"} == {90}
    assert roles(nfets) == ["M_FBS", "M_FBS", "M_DLS", "M_DLN", "M_FB2", "M_MRA", "M_I2NF", "M_MRB", "M_FB", "M_I2NT",
                            "M_I2N", "M_I3N", "M_SWHN", "M_SWLN"]
    # o2, q and qb leave the nfets downwards only, toward the pfets' drains and gates, and o2 leaves
    # the pfets upwards only
    assert {t[3] for t in nfets["terms"] if t[0] in ("o2", "q", "qb")} == {"down"}
    assert {t[3] for t in pfets["terms"] if t[0] == "o2"} == {"up"}
    assert roles(pfets) == (["M_LDP"] + ["M_OUTA"] * out_m + ["M_LDN"] + ["M_OUTB"] * out_m
                            + ["M_I2P", "M_DLP", "M_I3P", "M_SWLP", "M_SWHP"])


def test_cmp_resistors_turned_with_x_below_the_pair(tmp_path):
    hys1, hys2, pair, *_ = placed(rendered(tmp_path, "vco_cmp"), "vco_cmp")
    assert [u["geom"]["turn"] for u in hys1["units"] + hys2["units"]] == [270, 90]
    sides = {net: side for row in (hys1, hys2) for net, _x, _y, side, *_rest in row["terms"]}
    assert sides == {"vmid": "down", "x": "up", "vsw": "down"}
    gate = next(t for t in pair["terms"] if t[4] == "M_INP_1" and t[0] == "x")
    assert gate[3] == "down"
    # x: one jumper across the thin R_HYS2 row, one between the halves of the channel under the pair
    assert [j[2:] for row in (hys1, hys2, pair) for j in row["jumpers"] if j[0] == "x"] == [
        ((0, "up"), (1, "up")), ((1, "up"), (2, "down"))]


def test_cmp_lvt_devices_side_by_side_with_their_own_generator(tmp_path):
    *_, pair, pfets, nfets = placed(rendered(tmp_path, "vco_cmp"), "vco_cmp")
    lvt = {"M_INP": "sky130_fd_pr__nfet_01v8_lvt", "M_INN": "sky130_fd_pr__nfet_01v8_lvt",
           "M_SWHP": "sky130_fd_pr__pfet_01v8_lvt", "M_SWLP": "sky130_fd_pr__pfet_01v8_lvt"}
    for row in (pair, pfets):
        models = [u["geom"]["model"] for u in row["units"]]
        where = [k for k, model in enumerate(models) if model.endswith("_lvt")]
        assert where == [where[0], where[0] + 1]
    for row in (pair, pfets, nfets):
        for u in row["units"]:
            assert u["geom"]["model"] == lvt.get(u["role"], f"sky130_fd_pr__{u['geom']['kind']}_01v8")
    switch = next(u for u in pfets["units"] if u["role"] == "M_SWHP")
    assert (switch["geom"]["w"], switch["geom"]["l"]) == (0.5, 0.35)
    sink = next(u for u in nfets["units"] if u["role"] == "M_FBS")
    assert sink["nets"] == {"left": "fb", "right": "vss", "gate": "vbn"}

    text = cells.tcl("vco_cmp", HAND, PLANS)
    assert "gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 1 " in text
    assert "gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 0.5 l 0.35 " in text


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_lvt_unit_has_the_standard_offsets(kind):
    standard = devices.mos_unit(f"sky130_fd_pr__{kind}_01v8", 1.0, 0.35)
    lvt = devices.mos_unit(f"sky130_fd_pr__{kind}_01v8_lvt", 1.0, 0.35)
    assert lvt.pop("model") != standard.pop("model")
    assert lvt == standard


@pytest.mark.parametrize("model, w, l", [
    ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.345),
    ("sky130_fd_pr__pfet_01v8_lvt", 0.415, 0.35),
    ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.145),
    ("sky130_fd_pr__nfet_01v8", 0.415, 1.0),
])
def test_unit_under_the_kit_minimum_fails(model, w, l):
    with pytest.raises(ValueError, match="under the kit's minimum"):
        devices.mos_unit(model, w, l)


def test_unit_at_the_kit_minimum_and_unknown_model():
    assert devices.mos_unit("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35)["l"] == 0.35
    assert devices.mos_unit("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)["l"] == 0.15
    with pytest.raises(ValueError, match="pfet_01v8_hvt: no mosfet generator"):
        devices.mos_unit("sky130_fd_pr__pfet_01v8_hvt", 1.0, 1.0)


def test_sizes_off_the_grid_place_on_the_grid(tmp_path):
    # the sizer writes 6 significant digits; the renderer snaps W and L to the drawn grid
    path = rendered(tmp_path, "vco_ota", ota_ld_w=3.76043, ota_ld_l=7.83217, ota_ld_m=4)
    _, pfets = placed(path, "vco_ota")
    fingers = [u for u in pfets["units"] if u["role"] == "M_LD1"]
    assert [(u["geom"]["w"], u["geom"]["l"]) for u in fingers] == [(3.76, 7.83)] * 4
    for row in placed(path, "vco_ota") + placed(rendered(tmp_path / "cmp", "vco_cmp", r_hys1_l=123.457), "vco_cmp"):
        for value in [u["x"] for u in row["units"]] + [row["y"], *row["ring_box"]]:
            assert value == devices.snap(value)


@pytest.mark.parametrize("cell, ports, units", [
    ("vco_ota", ["vdd", "vss", "iref", "tail", "q", "qb", "out"],
     ["M_DNON_1", "M_DNOFF_1",
      "DUM_L", "M_LD1_1", "M_LD2_1", "M_LD2_2", "M_LD1_2", "DUM_R", "M_UPON_1", "M_UPOFF_1"]),
    ("vco_cmp", ["vdd", "vss", "vcap", "vmid", "vhi", "vlo", "vbn", "q", "qb"],
     ["R_HYS1", "R_HYS2",
      "M_BLP_1", "M_CTAIL_1", "M_CTAIL_2", "M_INP_1", "M_INN_1", "M_CTAIL_3", "M_CTAIL_4", "M_BLN_1",
      "M_LDP_1", "M_OUTA_1", "M_OUTA_2", "M_LDN_1", "M_OUTB_1", "M_OUTB_2",
      "M_I2P_1", "M_DLP_1", "M_I3P_1", "M_SWLP_1", "M_SWHP_1",
      "M_FBS_1", "M_FBS_2", "M_DLS_1", "M_DLN_1", "M_FB2_1", "M_MRA_1", "M_I2NF_1", "M_MRB_1", "M_FB_1", "M_I2NT_1",
      "M_I2N_1", "M_I3N_1", "M_SWHN_1", "M_SWLN_1"]),
])
def test_tcl_labels_ports_in_order_and_draws_every_unit(cell, ports, units):
    # the fixture's cells, not cells/, which gibsize size rewrites
    text = cells.tcl(cell, HAND, PLANS)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("label ")] == ports
    assert [line.split()[1] for line in text.splitlines() if line.startswith("identify ")] == units
    assert f"gds write ../gds/{cell}.gds" in text


def test_vi_without_m_ref_fails(tmp_path):
    path = tmp_path / "vco_vi.spice"
    path.write_text("".join(line for line in rendered(tmp_path, "vco_vi").read_text().splitlines(True)
                            if not line.startswith("XM_REF ")))
    with pytest.raises(NetlistError, match=r"vco_vi\.spice:\d+: .*no device XM_REF"):
        cells.tcl("vco_vi", path, PLANS)


def test_device_the_plan_leaves_out_fails(tmp_path):
    path = rendered(tmp_path, "vco_cmp")
    text = path.read_text().replace(".ends vco_cmp",
                                    "XM_SPARE q o2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1\n.ends vco_cmp")
    path.write_text(text)
    with pytest.raises(NetlistError, match=r"XM_SPARE is 1 x W=1 L=1 in the netlist, but the vco_cmp plan draws "
                                           r"nothing"):
        cells.tcl("vco_cmp", path, PLANS)


# EVERY PLAN REFUSES A WRONG PLACEMENT

CELLS = ("vco_ota", "vco_cmp", "vco_bias", "vco_vi")


def test_every_cell_of_the_design_has_a_plan():
    assert set(PLANS) == set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_plan_placing_a_device_twice_fails(tmp_path, cell):
    path = rendered(tmp_path, cell)
    sub = read_subckt(path, cell)
    rows = PLANS[cell](sub)
    cells.check_plan(sub, rows)
    home, unit = next((r, u) for r in rows for u in r["units"] if u["role"])
    home["units"].append(dict(unit, name=unit["name"] + "_again"))
    with pytest.raises(NetlistError, match=rf"X{unit['role']} is .* in the netlist, but the {cell} plan draws"):
        cells.check_plan(sub, rows)


@pytest.mark.parametrize("cell", CELLS)
def test_plan_naming_a_device_the_cell_lacks_fails(tmp_path, cell):
    path = rendered(tmp_path, cell)
    first = next(line for line in path.read_text().splitlines() if line.startswith("X"))
    path.write_text(path.read_text().replace(first + "\n", ""))
    with pytest.raises(NetlistError, match=rf"{cell}\.spice:\d+: .*no device {first.split()[0]}"):
        cells.tcl(cell, path, PLANS)


BODY = {"nfet": ("vss", "vdd"), "pfet": ("vdd", "vss"), "res": ("vss", "vdd")}


@pytest.mark.parametrize("cell, kind", [(cell, kind) for cell in CELLS for kind in BODY
                                        if (cell, kind) != ("vco_ota", "res")])
def test_device_in_a_ring_of_another_body_net_fails(tmp_path, cell, kind):
    body, wrong = BODY[kind]
    path = rendered(tmp_path, cell)
    sub = read_subckt(path, cell)
    role = next(r for r, d in sub["devices"].items() if devices.KIND[d["model"]] == kind)
    line = next(x for x in path.read_text().splitlines() if x.startswith(f"X{role} "))
    words = line.split()
    body_at = 4 if kind in ("nfet", "pfet") else 3
    assert words[body_at] == body
    words[body_at] = wrong
    path.write_text(path.read_text().replace(line, " ".join(words)))
    with pytest.raises(NetlistError, match=rf"X{role} body {wrong}, but row \w+'s ring is {body}"):
        cells.tcl(cell, path, PLANS)


# PNP ARRAY, BENT RESISTORS, MIM

@pytest.mark.parametrize("m", [23, 25])
def test_pnp_array_whose_count_differs_from_the_netlist_fails(tmp_path, m):
    path = rendered(tmp_path, "vco_bias")
    path.write_text(path.read_text().replace("sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24",
                                             f"sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m} mult={m}"))
    with pytest.raises(NetlistError, match=rf"XQ_2 is {m} units in the netlist, but the vco_bias plan draws 24 units"):
        cells.tcl("vco_bias", path, PLANS)


def test_pnp_array_puts_q1_at_the_centre_and_wires_its_emitter_apart(tmp_path):
    rows = placed(rendered(tmp_path, "vco_bias"), "vco_bias")
    array = rows[0]["units"][0]
    grid = array["geom"]["grid"]
    assert grid[2][2] == "Q_1" and sum(r.count("Q_2") for r in grid) == 24
    assert array["roles"] == {"Q_1": 1, "Q_2": 24}
    terms = route.pnp_terminals(array)
    assert sorted(net for net, *_ in terms) == ["a", "e2", "e2", "e2", "e2", "e2", "vss"]
    # the centre column carries both nets, 1.6 um apart, centred on the units
    centre = [x for net, x, _ in terms if abs(x) < 1.0]
    assert sorted(centre) == [-0.8, 0.8]


def test_pnp_array_with_base_off_the_collector_net_fails(tmp_path):
    path = rendered(tmp_path, "vco_bias")
    path.write_text(path.read_text().replace("XQ_2 vss vss e2", "XQ_2 vss vdd e2"))
    with pytest.raises(NetlistError, match=r"XQ_2 base vdd and collector vss"):
        cells.tcl("vco_bias", path, PLANS)


def test_bent_length_matches_the_extraction_of_the_kit_notes():
    # l 25 x 4 extracts as one device of l = 101.59 (kit notes, Magic)
    assert devices.bent_length(4, 25) == pytest.approx(101.59)
    assert devices.bent_segments(101.59) == (4, 25.0)
    # hand: 3 x 10.65 + 2 x 0.13 + 1.20 = 33.41, the extracted l of that unit
    assert devices.bent_length(3, 10.65) == pytest.approx(33.41)


@pytest.mark.parametrize("length", [60.0, 148.213, 282.313, 1046.6, 79.1073])
def test_drawn_length_is_drawable_and_near(length):
    drawn = devices.drawn_length(length)
    assert abs(drawn - length) <= devices.fewest_segments(length) * devices.SIZE_GRID / 2 + 1e-9
    n, s = devices.bent_segments(drawn)
    assert devices.bent_length(n, s) == pytest.approx(drawn, abs=1e-9)
    assert s <= devices.MOST_SEGMENT and s == devices.snap(s)
    assert devices.drawn_length(drawn) == drawn


def test_resistor_too_short_to_bend_fails():
    assert devices.drawn_length(21.33) == 21.33          # two segments of 10 um, the shortest
    with pytest.raises(ValueError, match="shorter than two segments of 10 um"):
        devices.drawn_length(21.32)


def test_drawn_length_keeps_the_fewest_segments_of_the_measured_range():
    # 51.34 um: 11 segments of 4.44 would extract it exactly, but segments under 10 um were not measured
    assert devices.bent_segments(51.34) is None
    assert devices.bent_segments(devices.drawn_length(51.34))[0] == devices.fewest_segments(51.34) == 3


@pytest.mark.parametrize("line", ["XM_LD1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8.005 m=2 mult=2",
                                  "XM_LD1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=2.005 L=8 m=2 mult=2"])
def test_mosfet_off_the_drawn_grid_fails(tmp_path, line):
    path = rendered(tmp_path, "vco_ota")
    text = path.read_text()
    old = next(x for x in text.splitlines() if x.startswith("XM_LD1 "))
    path.write_text(text.replace(old, line))
    with pytest.raises(NetlistError, match=r"XM_LD1 [WL]=[0-9.]+ is off the 0.01 um grid that the generator draws"):
        cells.tcl("vco_ota", path, PLANS)


def test_resistor_drawn_with_another_l_than_the_netlist_fails(tmp_path):
    path = rendered(tmp_path, "vco_bias")
    # R_L3 is four ladder units; one percent more is no count of that unit
    path.write_text(path.read_text().replace("XR_L3 vlo vos vss sky130_fd_pr__res_xhigh_po_0p35 L=43.07",
                                             "XR_L3 vlo vos vss sky130_fd_pr__res_xhigh_po_0p35 L=43.5"))
    with pytest.raises(NetlistError, match=r"XR_L3 is drawn with l = 43.07 \(4 x 10.37\), the netlist has L=43.5"):
        cells.tcl("vco_bias", path, PLANS)


def test_resistor_of_a_length_no_bent_device_has_fails(tmp_path):
    path = rendered(tmp_path, "vco_vi")
    text = path.read_text()
    line = next(x for x in text.splitlines() if x.startswith("XR_VI "))
    path.write_text(text.replace(line, line.split("L=")[0] + "L=282.313"))
    with pytest.raises(NetlistError, match=r"XR_VI L=282.313 is no length the bent generator draws \(nearest 282.35\)"):
        cells.tcl("vco_vi", path, PLANS)


def test_ladder_is_one_unit_segment_between_dummies(tmp_path):
    rows = {r["name"]: r for r in placed(rendered(tmp_path, "vco_bias"), "vco_bias")}
    ladder = [u for u in rows["rbias"]["units"] if (u["role"] or "").startswith("R_L")]
    assert [(u["role"], u["geom"]["nseg"]) for u in ladder] == [("R_L1", 5), ("R_L2", 5), ("R_L3", 4), ("R_L4", 7)]
    assert {u["geom"]["l"] for u in ladder} == {10.37}
    names = roles(rows["rbias"])
    assert names[names.index("R_L1") - 1] == "DUM_L" and names[names.index("R_L4") + 1] == "DUM_R"
    assert roles(rows["rcore"]) == ["DUM_L", "R_1A", "R_1B", "DUM_R"]


def test_vi_sink_tail_and_ref_common_centroid_between_dummies(tmp_path):
    rows = {r["name"]: r for r in placed(rendered(tmp_path, "vco_vi", mir_l=11.2345), "vco_vi")}
    nfets = rows["nfet"]["units"]
    assert roles(rows["nfet"])[:8] == ["DUM_L", "M_SINK", "M_TAIL", "M_REF", "M_REF", "M_TAIL", "M_SINK", "DUM_R"]
    xs = {role: [u["x"] for u in nfets if u["role"] == role] for role in ("M_SINK", "M_TAIL", "M_REF")}
    assert sum(xs["M_SINK"]) / 2 == pytest.approx(sum(xs["M_TAIL"]) / 2, abs=1e-9)
    assert sum(xs["M_REF"]) / 2 == pytest.approx(sum(xs["M_TAIL"]) / 2, abs=1e-9)
    copies = nfets[:8]
    assert len({repr(u["geom"]) for u in copies}) == 1
    assert copies[1]["geom"]["l"] == 11.23      # the renderer puts L on the grid of drawn sizes
    assert set(copies[0]["nets"].values()) == set(copies[7]["nets"].values()) == {"vss"}
    assert roles(rows["pfet"])[1:7] == ["DUM_L", "M_EAP", "M_EAN", "M_EAN", "M_EAP", "DUM_R"]
    cap = rows["cap"]["units"][0]
    assert cap["nets"] == {"top": "vgn", "bottom": "vx"} and rows["cap"]["ring"] is None


def test_mim_top_plate_is_the_netlists_first_terminal(tmp_path):
    rows = {r["name"]: r for r in placed(rendered(tmp_path, "vco_bias"), "vco_bias")}
    cap = rows["pnp"]["units"][1]
    assert cap["nets"] == {"top": "vbp", "bottom": "vdd"}
    assert (cap["geom"]["w"], cap["geom"]["l"]) == (30, 30)


def test_bias_l_cut_patch_draws_m_pa_at_half_its_l(tmp_path):
    # the fault's patch applied to a copy of the package; signoff's faults check runs lvs on what it draws
    patch = Path(__file__).parent / "faults" / "bias_l_cut.patch"
    assert patch.read_text().startswith("# deliberate test bug")
    repo = Path(__file__).parents[1]
    copy = tmp_path / "copy"
    shutil.copytree(repo / "gibsize", copy / "gibsize", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    path = rendered(tmp_path, "vco_bias")
    clean = cells.tcl("vco_bias", path, PLANS)
    script = ("import sys; from gibsize.layout import cells; "
              "sys.stdout.write(cells.tcl('vco_bias', sys.argv[1], cells.load_plans(sys.argv[2])))")
    cut = subprocess.run([sys.executable, "-c", script, str(path), str(repo / "designs" / "vco" / "layout.py")],
                         cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, check=True, capture_output=True,
                         text=True).stdout
    assert "# ---- M_PA_1: pfet W=2 L=8," in clean and "# ---- M_PA_1: pfet W=2 L=4," in cut
    # placement and routes are made for the shorter device, so more than its generator call moves
    moved = [line for line in set(cut.splitlines()) ^ set(clean.splitlines())
             if not line.startswith("#") and "gencell" not in line and "getcell" not in line]
    assert moved
    assert [line for line in cut.splitlines() if "M_PB_1: pfet W=2 L=8," in line]


@pytest.mark.parametrize("text, message", [
    (None, "the design's floor-plan file is missing"),
    ("import no_such_module\n", "the design's floor-plan file does not load: ModuleNotFoundError"),
    ("PLANS = ['vco_ota']\n", "no PLANS table of cell name to plan function"),
    ("PLANS = {'vco_ota': 1}\n", "no PLANS table of cell name to plan function"),
])
def test_missing_or_garbled_plans_fail(tmp_path, text, message):
    path = tmp_path / "layout.py"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        cells.load_plans(path)


def test_layout_command_without_a_design_or_plan_fails(tmp_path, capsys):
    from gibsize.layout.__main__ import main
    with pytest.raises(SystemExit):
        main(["vco_ota", str(tmp_path / "x.tcl")])
    assert main(["--design", "nokit", "vco_ota", str(tmp_path / "x.tcl"), str(HAND)]) == 1
    assert "designs/nokit/layout.py: the design's floor-plan file is missing" in capsys.readouterr().err
    assert not (tmp_path / "x.tcl").exists()


def test_bias_sources_share_a_centroid_between_dummies(tmp_path):
    rows = {r["name"]: r for r in placed(rendered(tmp_path, "vco_bias"), "vco_bias")}
    assert roles(rows["psrc"]) == ["DUM_L", "M_PL", "M_PA", "M_PL", "M_PL", "M_PB", "M_PL", "DUM_R",
                                   "DUM_L", "M_PN", "DUM_R", "M_PCB"]
    units = rows["psrc"]["units"][:8]
    mean = {role: sum(u["x"] for u in units if u["role"] == role) / sum(1 for u in units if u["role"] == role)
            for role in ("M_PA", "M_PB", "M_PL")}
    assert (mean["M_PA"] + mean["M_PB"]) / 2 == pytest.approx(mean["M_PL"], abs=1e-9)
    assert len({repr(u["geom"]) for u in units}) == 1
    # turned a quarter, every drain on the upper strip, toward the cascodes above
    assert {u["geom"]["turn"] for u in rows["psrc"]["units"]} == {90}
    assert {t[3] for t in rows["psrc"]["terms"] if t[0] in ("pa", "pb", "pl", "pn")} == {"up"}
    nfets = rows["nfet"]["units"]
    pair = {role: [u["x"] for u in nfets if u["role"] == role] for role in ("M_OA", "M_OB")}
    assert sum(pair["M_OA"]) == pytest.approx(sum(pair["M_OB"]), abs=1e-9)
    names = roles(rows["nfet"])
    assert names[names.index("M_OA") - 1] == "DUM_L" and names[len(names) - 1 - names[::-1].index("M_OA") + 1] == "DUM_R"
    assert roles(rows["rbias"])[:5] == ["DUM_L", "R_0", "R_T", "R_PCB", "DUM_R"]
    assert roles(rows["pload"]) == ["DUM_L", "M_OL1", "M_OL2", "DUM_R"]


def test_q1_emitter_via_sits_on_the_centre_unit(tmp_path):
    rows = placed(rendered(tmp_path, "vco_bias"), "vco_bias")
    array = rows[0]["units"][0]
    lines = route.pnp_block(array)[1]
    vias = {}
    net = None
    for line in lines:
        if line.startswith("# emitters of column"):
            net = line.split(" on ")[1].split(":")[0]
        elif line.endswith("paint via1") and net:
            x0, y0, x1, y1 = (float(v[:-2]) for v in line.split(";")[0].split()[2:])
            vias.setdefault(net, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
        elif line.startswith("#"):
            net = None
    centre = (array["x"] + 0.8, array["y"])      # the a column runs 0.8 um right of the unit's centre
    assert vias["a"] == [pytest.approx(centre, abs=1e-6)]
    assert len(vias["e2"]) == 24 and all(abs(x - centre[0]) + abs(y - centre[1]) > 1 for x, y in vias["e2"])


def test_ladder_of_a_segment_off_the_drawn_grid_fails(tmp_path):
    # 10.365 um segments extract up to 0.12 um long a bend, so the ladder's unit must be on 0.01 um
    path = rendered(tmp_path, "vco_bias")
    text = path.read_text()
    for role, old, new in (("R_L1", "53.57", "53.545"), ("R_L2", "53.57", "53.545"), ("R_L3", "43.07", "43.05"),
                           ("R_L4", "74.57", "74.535")):
        line = next(x for x in text.splitlines() if x.startswith(f"X{role} "))
        text = text.replace(line, line.replace(f"L={old}", f"L={new}"))
    path.write_text(text)
    with pytest.raises(NetlistError, match=r"XR_L1 is drawn with l = 53.52 \(5 x 10.36\), the netlist has L=53.545"):
        cells.tcl("vco_bias", path, PLANS)


# EVERY DEVICE DRAWN AS THE NETLIST WRITES IT

COMMITTED = Path(__file__).parents[1] / "cells"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cells_draw_the_schematics_fingers(cell):
    sub = read_subckt(COMMITTED / f"{cell}.spice", cell)
    rows = PLANS[cell](sub)
    drawn = cells.drawn_fingers(rows)
    assert drawn == cells.schematic_fingers(sub)
    mosfets = {key: count for key, count in drawn.items() if key[1] in devices.MOSFETS}
    assert mosfets == {(role, d["model"], d["w"], d["l"]): d["m"] for role, d in sub["devices"].items()
                       if d["model"] in devices.MOSFETS}


def test_drawn_fingers_counts_a_split_device_apart():
    unit = {"role": "M_A", "geom": devices.mos_unit("sky130_fd_pr__nfet_01v8", 1.0, 4.0)}
    half = {"role": "M_A", "geom": devices.mos_unit("sky130_fd_pr__nfet_01v8", 0.5, 4.0)}
    whole = cells.drawn_fingers([{"units": [unit, unit]}])
    split = cells.drawn_fingers([{"units": [half] * 4}])
    assert whole == {("M_A", "sky130_fd_pr__nfet_01v8", 1.0, 4.0): 2}
    assert split == {("M_A", "sky130_fd_pr__nfet_01v8", 0.5, 4.0): 4}


@pytest.mark.parametrize("cell, role", [("vco_vi", "M_EAN"), ("vco_ota", "M_LD1"), ("vco_bias", "M_OA"),
                                        ("vco_cmp", None)])
def test_writer_that_splits_a_device_is_refused(tmp_path, cell, role):
    patch = CASES / "split_fingers.patch"
    assert patch.read_text().startswith("# deliberate test bug")
    repo = Path(__file__).parents[1]
    copy = tmp_path / "copy"
    shutil.copytree(repo / "gibsize", copy / "gibsize", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    script = ("import sys; from gibsize.layout import cells; "
              "cells.tcl(sys.argv[1], sys.argv[2], cells.load_plans(sys.argv[3]))")
    out = subprocess.run([sys.executable, "-c", script, cell, str(COMMITTED / f"{cell}.spice"),
                          str(repo / "designs" / "vco" / "layout.py")],
                         cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True)
    if role is None:
        assert out.returncode == 0, out.stderr      # no common-centroid row in this cell
        return
    dev = read_subckt(COMMITTED / f"{cell}.spice", cell)["devices"][role]
    half = f"{2 * dev['m']} x W={devices.snap_size(dev['w'] / 2):g} L={dev['l']:g}"
    assert out.returncode != 0 and "NetlistError" in out.stderr
    assert (f"X{role} is {dev['m']} x W={dev['w']:g} L={dev['l']:g} in the netlist, but the {cell} plan "
            f"draws {half}") in out.stderr, out.stderr


# EVERY COPY OF A MIRROR OF ONE FINGER WIDTH

def test_copies_of_unequal_finger_width_are_found(tmp_path):
    path = tmp_path / "copies.spice"
    path.write_text("* copies\n.subckt copies vdd vss g a b c\n"
                    "XM_A a g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=1\n"
                    "XM_B b g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=4 mult=4\n"
                    "XM_C c g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 m=1\n"
                    ".ends copies\n")
    sub = read_subckt(path, "copies")
    assert cells.unequal_copies(sub) == []          # equal fingers; another L is no copy
    for wide in ("XM_A", "XM_B"):
        text = path.read_text().replace(f"{wide} ", f"{wide}X ")
        line = next(x for x in text.splitlines() if x.startswith(f"{wide}X "))
        path.write_text(text.replace(line, line.replace("W=2", "W=3.5")))
        found = cells.unequal_copies(read_subckt(path, "copies"))
        assert len(found) == 1 and found[0][:3] == ("g", "vdd", 8.0)
        assert found[0][3][wide[1:] + "X"] == 3.5
        path.write_text(text.replace(f"{wide}X ", f"{wide} "))


MIRROR_MISS = pytest.mark.xfail(strict=True, reason="listed miss gibsize:miss:mirror_finger_width: M_PN (W=3.5) "
                                                    "copies vbp beside M_PA, M_PB and M_PL (W=2)")


@pytest.mark.parametrize("cell", [pytest.param("vco_bias", marks=MIRROR_MISS), "vco_ota", "vco_cmp", "vco_vi"])
def test_committed_copies_share_a_finger_width(cell):
    assert cells.unequal_copies(read_subckt(COMMITTED / f"{cell}.spice", cell)) == []
