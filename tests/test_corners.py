"""Corner headers (gibsize.corners) against the hand value of one res_xhigh_po, and bad corners.

Design review, finding R1: the kit's `.lib ss` and `.lib ff` load nominal R and C.
gibsize writes each corner's header from the parameter files the locked corner
names; here a sky130_fd_pr__res_xhigh_po_0p35 of L = 35 um must read the hand value
at ss (+15 % on the sheet) and at ff (-15 %), and a header with nominal R at ss
must miss it. Three ngspice runs in all (each an `op` of one resistor).
"""

import os
import shutil
import textwrap
from pathlib import Path

import pytest

from gibsize.corners import (CornerError, find_corner, header_lines, rc_values, read_corners, read_own_corners,
                             write_header)
from gibsize.ngspice import run_deck

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "vco.limits.toml"
OWN = REPO / "tests" / "cases" / "own_signoff.toml"

# Hand calculation, from the kit's continuous/models_resistors.spice (subckt
# sky130_fd_pr__res_xhigh_po) for w = 0.35 um, l = 35 um:
#   L_eff = l - 0.0592                         = 34.9408 um
#   W_eff = w - 0.056 + 2*sw_polycd - 0.0672*(0.69 - w)
#         = 0.35 - 0.056 - 0.022848            = 0.271152 um
#     (sw_polycd is +-5.5e-9 at ss/ff, added to um: 1e-8 um, nothing; the last
#      term is the kit's current-crowding correction for w < 0.69 um)
#   R_body = R_sheet * L_eff / W_eff = R_sheet * 128.859 squares
#     tt: 2000 ohm/sq -> 257.72 kohm
#     ss: 2300 ohm/sq -> 296.38 kohm  (+15 %)
#     ff: 1700 ohm/sq -> 219.06 kohm  (-15 %)
# The two heads, 2 * 188.2/(W_eff + 1.41) * sw_poly_head_res = 224 ohm * (1, 1.125,
# 0.875), are under 0.1 % of the body and are left out of the hand value; at 0.1 V
# across 35 um the voltage coefficient is below 1e-4.
W_UM, L_UM = 0.35, 35.0
L_EFF = L_UM - 0.0592
W_EFF = W_UM - 0.056 - 0.0672 * (0.69 - W_UM)
SQUARES = L_EFF / W_EFF
HAND_KOHM = {"tt": 2000 * SQUARES / 1e3, "ss": 2300 * SQUARES / 1e3, "ff": 1700 * SQUARES / 1e3}

DECK = """\
* one res_xhigh_po_0p35, L = 35 um, 0.1 V across it
.include {header}
.temp 27
V_R a 0 0.1
XR_T a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
.control
set num_threads=1
op
let r_kohm = -0.1/i(v_r)/1e3
echo "r_kohm = $&r_kohm"
.endc
.end
"""


@pytest.fixture
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: these tests need the kit"


@pytest.fixture
def ngspice(kit):
    assert shutil.which("ngspice"), "ngspice not found on PATH: these tests need it"


def resistor_kohm(corner, run_dir):
    header = write_header(corner, run_dir / "corner.spice")
    deck = run_dir / "res.sp"
    deck.write_text(DECK.format(header=header.name))
    return run_deck(deck, run_dir, ["r_kohm"])["r_kohm"]


def off_by(value, hand):
    return abs(value / hand - 1)


def test_hand_value_is_plus_and_minus_15_percent_of_tt():
    assert HAND_KOHM["ss"] / HAND_KOHM["tt"] == pytest.approx(1.15)
    assert HAND_KOHM["ff"] / HAND_KOHM["tt"] == pytest.approx(0.85)
    assert HAND_KOHM["ss"] == pytest.approx(296.38, abs=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["ss", "ff"])
def test_corner_header_gives_hand_resistance(ngspice, tmp_path, name):
    corner = find_corner(read_corners(LIMITS), name)
    r_kohm = resistor_kohm(corner, tmp_path)
    assert off_by(r_kohm, HAND_KOHM[name]) < 0.01, (r_kohm, HAND_KOHM[name])


@pytest.mark.ngspice
def test_nominal_header_at_ss_misses_hand_resistance(ngspice, tmp_path):
    """The kit's own `.lib ss` pairing (ss transistors, nominal R and C) fails the check above."""
    corner = dict(find_corner(read_corners(LIMITS), "ss"), res="nom", cap="nom")
    text = "\n".join(header_lines(corner))
    assert "parameters_res_nom.spice" in text and "parameters_fet_ss.spice" in text
    r_kohm = resistor_kohm(corner, tmp_path)
    assert off_by(r_kohm, HAND_KOHM["tt"]) < 0.01, r_kohm  # it is the nominal resistor
    assert not off_by(r_kohm, HAND_KOHM["ss"]) < 0.01  # so the +15 % assertion would not hold


def test_rc_values_per_corner(kit):
    corners = read_corners(LIMITS)
    got = {name: rc_values(find_corner(corners, name)) for name in ("tt", "ss", "ff")}
    assert got["tt"]["r_sheet_ohm_sq"] == pytest.approx(2000)
    assert got["ss"]["r_sheet_ohm_sq"] == pytest.approx(2300)
    assert got["ff"]["r_sheet_ohm_sq"] == pytest.approx(1700)
    assert got["tt"]["c_area_f_um2"] == pytest.approx(2.0e-15)
    assert got["ss"]["c_area_f_um2"] == pytest.approx(2.23e-15)
    assert got["ff"]["c_area_f_um2"] == pytest.approx(1.77e-15)


def test_header_follows_the_corner_files(kit):
    text = "\n".join(header_lines(find_corner(read_corners(LIMITS), "ss")))
    for part in (
        ".param corner_factor=1",
        "continuous/parameters_fet_ss.spice",
        "continuous/parameters_res_high.spice",
        "continuous/parameters_cap_high.spice",
        "continuous/models_fet.spice",
        "corners/ss.spice",
        "rescap/res_high__cap_high.spice",
    ):
        assert part in text, part
    assert "_nom.spice" not in text and "typical" not in text


# --- crossings: ss transistors with low R and C, ff with high ---------------------------


def own_corner(name):
    return find_corner(read_own_corners(OWN, read_corners(LIMITS)), name)


@pytest.mark.ngspice
@pytest.mark.parametrize("name, hand", [("ss_lowrc", "ff"), ("ff_highrc", "ss")])
def test_crossing_header_gives_hand_resistance(ngspice, tmp_path, name, hand):
    """ss_lowrc must read the -15 % sheet (the hand value at ff), ff_highrc the +15 % one."""
    r_kohm = resistor_kohm(own_corner(name), tmp_path)
    assert off_by(r_kohm, HAND_KOHM[hand]) < 0.01, (r_kohm, HAND_KOHM[hand])


def test_crossing_header_pairs_process_with_its_r_and_c(kit):
    text = "\n".join(header_lines(own_corner("ss_lowrc")))
    for part in ("continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                 "continuous/parameters_cap_low.spice", "corners/ss.spice", "rescap/res_low__cap_low.spice"):
        assert part in text, part
    assert "_high" not in text and "_nom.spice" not in text and "corners/ff" not in text
    assert rc_values(own_corner("ss_lowrc"))["r_sheet_ohm_sq"] == pytest.approx(1700)
    assert rc_values(own_corner("ff_highrc"))["r_sheet_ohm_sq"] == pytest.approx(2300)


def test_own_corner_may_not_take_a_locked_name(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text(OWN.read_text().replace('name = "ff_highrc"', 'name = "ss"'))
    with pytest.raises(CornerError, match=r'corner "ss", key name \(line 13\): the locked corners already have'):
        read_own_corners(path, read_corners(LIMITS))


# --- corners gibsize cannot map ----------------------------------------------------------


def limits(tmp_path, corner_lines, kit="sky130"):
    path = tmp_path / "x.limits.toml"
    head = f'kind = "analog"\nkit = "{kit}"\n\n[[corner]]\nname = "x"\n'  # corner keys from line 6
    path.write_text(head + textwrap.dedent(corner_lines))
    return path


def test_unknown_res_value_names_file_key_and_line(tmp_path):
    path = limits(tmp_path, 'process = "ss"\nvdd = 1.8\ntemp = 27\nres = "mid"\ncap = "high"\n')
    with pytest.raises(CornerError) as err:
        read_corners(path)
    message = str(err.value)
    assert f'{path}: corner "x", key res = "mid" (line 9)' in message


def test_unknown_corner_key_names_it(tmp_path):
    path = limits(tmp_path, 'process = "ss"\nvdd = 1.8\ntemp = 27\nresistance = "high"\n')
    says = r'corner "x", key resistance = "high" \(line 9\): unknown corner key'
    with pytest.raises(CornerError, match=says):
        read_corners(path)


def test_unknown_process_names_it(tmp_path):
    path = limits(tmp_path, 'process = "xx"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(CornerError, match=r'key process = "xx" \(line 6\)'):
        read_corners(path)


def test_other_kit_is_refused_by_name(tmp_path):
    path = limits(tmp_path, 'process = "tt"\nvdd = 1.8\ntemp = 27\n', kit="nokit")
    says = r'line 2: kit = "nokit": gibsize maps the corners of the kit "sky130" only'
    with pytest.raises(CornerError, match=says):
        read_corners(path)


def test_missing_kit_file_names_it(kit, tmp_path):
    """A PDK_ROOT of links to the real kit with parameters_res_high.spice left out."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    fake = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    (fake / "continuous").mkdir(parents=True)
    (fake / "sky130.lib.spice").symlink_to(kit / "sky130.lib.spice")
    for part in ("corners", "rescap"):
        (fake / part).symlink_to(kit / part)
    for file in (kit / "continuous").iterdir():
        if file.name != "parameters_res_high.spice":
            (fake / "continuous" / file.name).symlink_to(file)
    corner = find_corner(read_corners(LIMITS), "ss")
    with pytest.raises(CornerError) as err:
        header_lines(corner, pdk_root=tmp_path / "pdk")
    message = str(err.value)
    assert 'corner "ss", key res = "high" (line 35)' in message
    assert "continuous/parameters_res_high.spice is missing" in message


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        header_lines(find_corner(read_corners(LIMITS), "tt"))


# --- the two resistor readings (design review, finding R12) -----------------------------

# The silicon reading's hand calculation is in the docstring of
# test_silicon_reading_restores_the_cards_slope.
TC1_TT = -1.47e-3 - 5e-7 * 2000
TC2 = 2.7e-6


def slope(temp_c):
    d = temp_c - 25
    return 1 + TC1_TT * d + TC2 * d * d


READING_DECK = """\
* one res_xhigh_po_0p35, L = 35 um, 0.1 V across it: .temp 85, then 27 and -40 in the same process
.include {header}
.temp 85
V_R a 0 0.1
XR_T a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
.control
set num_threads=1
op
let r85_kohm = -0.1/i(v_r)/1e3
echo "r85_kohm = $&r85_kohm"
option temp=27
op
let r27_kohm = -0.1/i(v_r)/1e3
echo "r27_kohm = $&r27_kohm"
option temp=-40
op
let rm40_kohm = -0.1/i(v_r)/1e3
echo "rm40_kohm = $&rm40_kohm"
.endc
.end
"""


def resistor_by_temp(reading, run_dir):
    corner = find_corner(read_corners(LIMITS), "tt")
    header = write_header(corner, run_dir / "corner.spice", reading=reading)
    deck = run_dir / "res.sp"
    deck.write_text(READING_DECK.format(header=header.name))
    return run_deck(deck, run_dir, ["r27_kohm", "r85_kohm", "rm40_kohm"])


def test_hand_slope_of_the_card():
    assert TC1_TT == pytest.approx(-2.47e-3)
    assert slope(85) / slope(27) == pytest.approx(0.86579, abs=1e-5)
    assert slope(-40) / slope(27) == pytest.approx(1.17776, abs=1e-5)


@pytest.mark.ngspice
def test_silicon_reading_restores_the_cards_slope(ngspice, tmp_path):
    """R12's test: the silicon reading moves a 0p35 x 35 um xhigh_po by the card's tc1/tc2.

    Hand calculation for the silicon reading, from the kit's card in subckt
    sky130_fd_pr__res_xhigh_po (continuous/models_resistors.spice):
      .model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
      tt: rs = 2000 ohm/sq -> tc1 = -1.47e-3 - 5e-7*2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2
      R(T) = R_25 * (1 + tc1*(T - 25) + tc2*(T - 25)^2), so with R_27 from the run:
      R_85  = R_27 * (1 + tc1*60 + tc2*3600) / (1 + tc1*2 + tc2*4)
            = R_27 * (1 - 0.1482 + 0.00972) / (1 - 0.00494 + 0.0000108)
            = R_27 * 0.86152 / 0.995071                               = R_27 * 0.86579
      R_-40 = R_27 * (1 + tc1*(-65) + tc2*4225) / (1 + tc1*2 + tc2*4)
            = R_27 * (1 + 0.16055 + 0.011408) / 0.995071
            = R_27 * 1.171958 / 0.995071                              = R_27 * 1.17776
    The heads (reshead, tc1 = -4.3e-4, tc2 = -1.3e-5, applied by ngspice) are 224 ohm
    of 257.9 kohm; their -7 % at 85 degC moves the whole by 6e-5, far inside 0.5 %.

    The run sets .temp 85 for the first op and `option temp` for the others, so
    `temper` in the body's expression follows both ways of setting it.
    """
    r = resistor_by_temp("silicon", tmp_path)
    assert off_by(r["r85_kohm"], r["r27_kohm"] * slope(85) / slope(27)) < 0.005, r
    assert off_by(r["rm40_kohm"], r["r27_kohm"] * slope(-40) / slope(27)) < 0.005, r
    assert off_by(r["r27_kohm"], HAND_KOHM["tt"] * slope(27)) < 0.01, r
    # written next to the header, not into the kit
    assert (tmp_path / "models_resistors.silicon.spice").is_file()


@pytest.mark.ngspice
def test_kit_reading_is_flat_in_temperature(ngspice, tmp_path):
    """The R12 fact: with the kit's own files the same resistor does not move with temperature."""
    r = resistor_by_temp("kit", tmp_path)
    assert off_by(r["r85_kohm"], r["r27_kohm"]) < 0.001, r
    assert off_by(r["rm40_kohm"], r["r27_kohm"]) < 0.001, r
    assert not (tmp_path / "models_resistors.silicon.spice").exists()


def test_kit_reading_is_todays_header(kit):
    corner = find_corner(read_corners(LIMITS), "ss")
    assert header_lines(corner, reading="kit") == header_lines(corner)


def test_silicon_header_replaces_only_the_resistor_models(kit, tmp_path):
    corner = find_corner(read_corners(LIMITS), "ss")
    kit_lines = [line for line in header_lines(corner) if not line.startswith("*")]
    header = write_header(corner, tmp_path / "h" / "corner.spice", reading="silicon")
    copy = tmp_path / "h" / "models_resistors.silicon.spice"
    silicon = [line for line in header.read_text().splitlines() if not line.startswith("*")]
    kit_only = [line for line in kit_lines if line not in silicon]
    silicon_only = [line for line in silicon if line not in kit_lines]
    assert len(kit_only) == 1 and kit_only[0].endswith('continuous/models_resistors.spice"')
    assert silicon_only == [f'.include "{copy.resolve()}"']
    text = copy.read_text()
    factor = "(1 + (-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper - 25) + (2.7e-6)*(temper - 25)**2)"
    assert "rbody t1 t2 resbody r = {" + factor + "*rbody*" in text
    assert ".model resbody r tc1 = 0 tc2 = 0 tnom = 25" in text
    assert ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25" in text  # the heads as they are


def test_unknown_reading_fails(kit):
    with pytest.raises(CornerError, match="unknown resistor reading 'hot'"):
        header_lines(find_corner(read_corners(LIMITS), "tt"), reading="hot")


def fake_kit(tmp_path, edit):
    """A PDK_ROOT of links to the real kit with models_resistors.spice replaced by edit(text)."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    fake = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    (fake / "continuous").mkdir(parents=True)
    (fake / "sky130.lib.spice").symlink_to(kit / "sky130.lib.spice")
    for part in ("corners", "rescap"):
        (fake / part).symlink_to(kit / part)
    for file in (kit / "continuous").iterdir():
        if file.name != "models_resistors.spice":
            (fake / "continuous" / file.name).symlink_to(file)
    models = fake / "continuous" / "models_resistors.spice"
    models.write_text(edit((kit / "continuous" / "models_resistors.spice").read_text()))
    return tmp_path / "pdk", models


def test_body_line_missing_names_file_and_lines(kit, tmp_path):
    root, models = fake_kit(tmp_path, lambda t: t.replace("rbody t1 t2 resbody", "rbody t1 t2 resbodyx"))
    with pytest.raises(CornerError) as err:
        write_header(find_corner(read_corners(LIMITS), "tt"), tmp_path / "h" / "c.spice", root, "silicon")
    message = str(err.value)
    assert str(models) in message and "lines 161-199" in message and "found 0 times" in message
    assert not (tmp_path / "h" / "models_resistors.silicon.spice").exists()


def test_body_line_twice_names_both_lines(kit, tmp_path):
    def twice(text):
        line = next(x for x in text.splitlines() if x.startswith("rbody t1 t2 resbody"))
        second = line.replace("rbody t1", "rbody2 t1")
        return text.replace(line, line.replace("{rbody*", "{rbody}\n" + second, 1), 1)

    root, models = fake_kit(tmp_path, twice)
    with pytest.raises(CornerError) as err:
        header_lines(find_corner(read_corners(LIMITS), "tt"), root, reading="silicon")
    assert f"{models}: line 191, line 192: the body on model resbody" in str(err.value)
    assert "found 2 times" in str(err.value)
    # the kit reading does not read the file's inside
    assert header_lines(find_corner(read_corners(LIMITS), "tt"), root, reading="kit")


def test_unreadable_card_names_file_and_line(kit, tmp_path):
    root, models = fake_kit(tmp_path, lambda t: t.replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6"))
    with pytest.raises(CornerError, match=rf"{models}: line 195: cannot read tc1, tc2, tnom"):
        header_lines(find_corner(read_corners(LIMITS), "tt"), root, reading="silicon")
