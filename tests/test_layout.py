"""gibsize.layout: the netlist reader, its errors, the common-centroid order and the floor plans.

These test the generator's own code; DRC and LVS of what Magic draws from it are signoff's
(`signoff run signoff/vco.toml --only drc,lvs`)."""

from pathlib import Path

import pytest

from gibsize import render
from gibsize.layout import cells, devices, route
from gibsize.netlist import NetlistError, device, read_subckt

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.spice"
HAND = CASES / "spec_hand_cells.spice"
TEMPLATE = Path(__file__).parents[1] / "designs" / "vco" / "vco.spice.j2"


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


def rendered(tmp_path, cell, **values):
    """CELL of the template rendered with its defaults and VALUES, as gibsize size writes it."""
    render.render(TEMPLATE, {**render.defaults(TEMPLATE), **values}, tmp_path, "* test_layout")
    return tmp_path / f"{cell}.spice"


def placed(path, cell):
    sub = read_subckt(path, cell)
    rows = cells.PLANS[cell](sub)
    cells.check_plan(sub, rows)
    return route.place_rows(rows)


def roles(row):
    return [u["role"] or u["name"] for u in row["units"]]


@pytest.mark.parametrize("m", [1, 2, 3, 4])
def test_ota_mirror_shares_a_centroid_between_dummies(tmp_path, m):
    nfets, pfets = placed(rendered(tmp_path, "vco_ota", ota_ld_m=m), "vco_ota")
    xa = [u["x"] for u in pfets["units"] if u["role"] == "M_LD1"]
    xb = [u["x"] for u in pfets["units"] if u["role"] == "M_LD2"]
    assert len(xa) == len(xb) == (m if m % 2 == 0 else 2 * m)
    assert sum(xa) / len(xa) == pytest.approx(sum(xb) / len(xb), abs=1e-9)
    count = len(xa) + len(xb)
    assert roles(pfets)[0] == "DUM_L" and roles(pfets)[count + 1] == "DUM_R"
    assert roles(pfets)[count + 2:] == ["M_UPON", "M_UPOFF"]
    for dummy in (pfets["units"][0], pfets["units"][count + 1]):
        assert set(dummy["nets"].values()) == {"vdd"}
        assert dummy["geom"] == pfets["units"][1]["geom"]


def test_ota_sinks_side_by_side_between_dummies(tmp_path):
    nfets, pfets = placed(rendered(tmp_path, "vco_ota", mir_l=11.2345), "vco_ota")
    assert roles(nfets) == ["DUM_L", "M_TAIL", "M_REF", "DUM_R", "M_DNON", "M_DNOFF"]
    sinks = nfets["units"][:4]
    assert len({repr(u["geom"]) for u in sinks}) == 1
    assert sinks[1]["geom"]["l"] == 11.2345
    assert set(sinks[0]["nets"].values()) == set(sinks[3]["nets"].values()) == {"vss"}
    assert (nfets["ring"], pfets["ring"]) == ("p", "n")


@pytest.mark.parametrize("tail_m", [2, 3, 4, 5, 6])
@pytest.mark.parametrize("out_m", [1, 2, 3])
def test_cmp_tail_split_around_the_pair(tmp_path, tail_m, out_m):
    hys, nfets, pfets = placed(rendered(tmp_path, "vco_cmp", cmp_tail_m=tail_m, cmp_out_m=out_m), "vco_cmp")
    assert [r["ring"] for r in (hys, nfets, pfets)] == ["p", "p", "n"]
    assert roles(hys) == ["R_HYS1", "R_HYS2"]
    left, right = tail_m // 2, tail_m - tail_m // 2
    assert roles(nfets) == (["M_BLP"] + ["M_CTAIL"] * left + ["M_INP", "M_INN"] + ["M_CTAIL"] * right
                            + ["M_BLN", "M_MRA", "M_MRB", "M_FB", "M_FB2", "M_FBS", "M_FBS", "M_DLN", "M_DLS"]
                            + ["M_I2NF", "M_I2NT", "M_I2N", "M_I3N", "M_SWHN", "M_SWLN"])
    assert roles(pfets) == (["M_LDP", "M_LDN"] + ["M_OUTA"] * out_m + ["M_OUTB"] * out_m
                            + ["M_DLP", "M_I2P", "M_I3P", "M_SWHP", "M_SWLP"])


def test_cmp_lvt_devices_side_by_side_with_their_own_generator(tmp_path):
    _, nfets, pfets = placed(rendered(tmp_path, "vco_cmp"), "vco_cmp")
    lvt = {"M_INP": "sky130_fd_pr__nfet_01v8_lvt", "M_INN": "sky130_fd_pr__nfet_01v8_lvt",
           "M_SWHP": "sky130_fd_pr__pfet_01v8_lvt", "M_SWLP": "sky130_fd_pr__pfet_01v8_lvt"}
    for row in (nfets, pfets):
        models = [u["geom"]["model"] for u in row["units"]]
        where = [k for k, model in enumerate(models) if model.endswith("_lvt")]
        assert where == [where[0], where[0] + 1]
        for u in row["units"]:
            assert u["geom"]["model"] == lvt.get(u["role"], f"sky130_fd_pr__{u['geom']['kind']}_01v8")
    switch = next(u for u in pfets["units"] if u["role"] == "M_SWHP")
    assert (switch["geom"]["w"], switch["geom"]["l"]) == (0.5, 0.35)
    sink = next(u for u in nfets["units"] if u["role"] == "M_FBS")
    assert sink["nets"] == {"left": "vss", "right": "fb", "gate": "vbn"}

    text = cells.tcl("vco_cmp", HAND)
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
    # the sizer writes 6 significant digits; an odd m splits each unit into two snapped fingers
    path = rendered(tmp_path, "vco_ota", ota_ld_w=3.76043, ota_ld_l=7.83217, ota_ld_m=3)
    _, pfets = placed(path, "vco_ota")
    fingers = [u for u in pfets["units"] if u["role"] == "M_LD1"]
    assert [u["geom"]["w"] for u in fingers] == [1.88] * 6
    assert sum(u["weight"] for u in fingers) == pytest.approx(3, rel=0.01)
    for row in placed(path, "vco_ota") + placed(rendered(tmp_path / "cmp", "vco_cmp", r_hys1_l=123.457), "vco_cmp"):
        for value in [u["x"] for u in row["units"]] + [row["y"], *row["ring_box"]]:
            assert value == devices.snap(value)


@pytest.mark.parametrize("cell, ports, units", [
    ("vco_ota", ["vdd", "vss", "vgn", "q", "qb", "out"],
     ["DUM_L", "M_TAIL_1", "M_REF_1", "DUM_R", "M_DNON_1", "M_DNOFF_1",
      "DUM_L", "M_LD1_1", "M_LD2_1", "M_LD2_2", "M_LD1_2", "DUM_R", "M_UPON_1", "M_UPOFF_1"]),
    ("vco_cmp", ["vdd", "vss", "vcap", "vmid", "vhi", "vlo", "vbn", "q", "qb"],
     ["R_HYS1", "R_HYS2",
      "M_BLP_1", "M_CTAIL_1", "M_CTAIL_2", "M_INP_1", "M_INN_1", "M_CTAIL_3", "M_CTAIL_4", "M_BLN_1",
      "M_MRA_1", "M_MRB_1", "M_FB_1", "M_FB2_1", "M_FBS_1", "M_FBS_2", "M_DLN_1", "M_DLS_1", "M_I2NF_1", "M_I2NT_1", "M_I2N_1", "M_I3N_1", "M_SWHN_1", "M_SWLN_1",
      "M_LDP_1", "M_LDN_1", "M_OUTA_1", "M_OUTA_2", "M_OUTB_1", "M_OUTB_2",
      "M_DLP_1", "M_I2P_1", "M_I3P_1", "M_SWHP_1", "M_SWLP_1"]),
])
def test_tcl_labels_ports_in_order_and_draws_every_unit(cell, ports, units):
    # the fixture's cells, not cells/, which gibsize size rewrites
    text = cells.tcl(cell, HAND)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("label ")] == ports
    assert [line.split()[1] for line in text.splitlines() if line.startswith("identify ")] == units
    assert f"gds write ../gds/{cell}.gds" in text


def test_ota_without_m_ref_fails(tmp_path):
    path = tmp_path / "vco_ota.spice"
    path.write_text("".join(line for line in rendered(tmp_path, "vco_ota").read_text().splitlines(True)
                            if not line.startswith("XM_REF ")))
    with pytest.raises(NetlistError, match=r"vco_ota\.spice:\d+: .*no device XM_REF"):
        cells.tcl("vco_ota", path)


def test_device_the_plan_leaves_out_fails(tmp_path):
    path = rendered(tmp_path, "vco_cmp")
    text = path.read_text().replace(".ends vco_cmp",
                                    "XM_SPARE q o2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1\n.ends vco_cmp")
    path.write_text(text)
    with pytest.raises(NetlistError, match=r"XM_SPARE is placed 0 times by the vco_cmp plan, not 1"):
        cells.tcl("vco_cmp", path)
