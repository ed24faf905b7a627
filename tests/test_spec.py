"""The sizing spec reader (gibsize.spec): bad specs stop with one message naming file, key and line.

Architecture, section 8 (bad input) and design review, finding R2 (every row of the locked table is
obtained by a bench or an estimate, or, for a stretch row, printed as not run).  The bad specs are
tests/cases/spec_*.yaml, or the project's designs/vco/spec.yaml with one line changed, in tmp_path.
"""

from pathlib import Path

import pytest

from gibsize import spec
from gibsize.spec import SpecError

REPO = Path(__file__).resolve().parents[1]
GOOD = REPO / "designs" / "vco" / "spec.yaml"
CASES = "tests/cases"


def load_case(name):
    return spec.load(f"{CASES}/{name}", root=REPO)


def changed(tmp_path, old, new):
    """designs/vco/spec.yaml with the line holding OLD replaced (or dropped if NEW is None)."""
    text = GOOD.read_text()
    assert text.count(old) == 1, old
    lines = [line if old not in line else new for line in text.splitlines()]
    path = tmp_path / "spec.yaml"
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    return path


def line_of(path, text):
    return next(k for k, line in enumerate(Path(path).read_text().splitlines(), 1) if text in line)


def test_good_spec_loads():
    s = spec.load(GOOD, root=REPO)
    assert s["kit"] == "sky130" and s["engine"] == "optuna"
    assert [c["name"] for c in s["corners"]] == ["tt", "ss", "ff"] and s["temps"] == [-40, 27, 85]
    assert s["rows"]["startup"] == {"obtain": "bench", "bench": "startup", "figure": "startup.t_start_us",
                                    "stretch": False, "limits": s["rows"]["startup"]["limits"]}
    assert s["rows"]["area"]["estimate"] == "device_area"
    assert s["rows"]["period_jitter"]["obtain"] == "not_run" and s["rows"]["period_jitter"]["stretch"]
    assert s["variables"]["c_t_m"] == {"low": 1, "high": 8, "type": "int", "unit": "1",
                                       "about": "units of C_T (vco)", "default": 4, "draw": None, "step": 1}
    assert spec.sizes(s, {"c_t_m": 6.0})["c_t_m"] == 6
    with pytest.raises(SpecError, match="outside 1 .. 8"):
        spec.sizes(s, {"c_t_m": 9})


def test_garbled_yaml():
    with pytest.raises(SpecError) as err:
        load_case("spec_garbled.yaml")
    assert str(err.value).startswith(f"{CASES}/spec_garbled.yaml:10: not valid YAML")
    assert "line 9" in str(err.value)  # the flow mapping left open


def test_unknown_key():
    with pytest.raises(SpecError) as err:
        load_case("spec_unknown_key.yaml")
    assert str(err.value).startswith(f'{CASES}/spec_unknown_key.yaml:7: unknown key "enginee" (known: design,')


def test_unknown_device():
    with pytest.raises(SpecError) as err:
        load_case("spec_unknown_device.yaml")
    message = str(err.value)
    assert message.startswith(f'{CASES}/spec_unknown_device.spice.j2:8: unknown device "made_up_pfet" '
                              "(XM_BAD of cell vco)")
    assert f"template of {CASES}/spec_unknown_device.yaml:5" in message


def test_kit_nokit_refused_by_name():
    with pytest.raises(SpecError) as err:
        load_case("spec_nokit.yaml")
    assert str(err.value).startswith(f'{CASES}/spec_nokit.yaml:3: kit "nokit" is not on this machine')


def test_binding_row_with_no_way_to_obtain_it(tmp_path):
    path = changed(tmp_path, "startup:", None)
    with pytest.raises(SpecError) as err:
        spec.load(path, root=REPO)
    assert str(err.value) == (f'{path}:{line_of(path, "rows:")}: row "startup" of signoff/vco.limits.toml '
                              "has no way to be obtained (rows:)")


def test_stretch_row_with_no_way_to_print_it(tmp_path):
    path = changed(tmp_path, "period_jitter:", None)
    with pytest.raises(SpecError, match=r'row "period_jitter" of signoff/vco.limits.toml has no way to be '
                                         r"printed \(rows:\)"):
        spec.load(path, root=REPO)


def test_binding_row_not_run_or_wrong_bench(tmp_path):
    path = changed(tmp_path, "startup:", '  startup: {not_run: "later"}')
    with pytest.raises(SpecError, match=rf'{path}:{line_of(path, "startup:")}: row "startup" .* is binding'):
        spec.load(path, root=REPO)
    path = changed(tmp_path, "supply_shift:", "  supply_shift: {bench: tune}")
    with pytest.raises(SpecError, match='bench "tune" does not print supply.shift_pct'):
        spec.load(path, root=REPO)


@pytest.mark.parametrize("line, says", [
    ("  r_vi_l:     {low: 400, high: 150, unit: um}", "low = 400 is not below high = 150"),
    ("  r_vi_l:     {low: 300, high: 400, unit: um}", "default 248 (the template's, designs/vco/vco.spice.j2:"),
    ("  c_t_m:      {low: 1.5, high: 8, type: int}", "low = 1.5 is not an int"),
    ("  r_vi_l:     {low: 150, high: 400, unit: um, defualt: 200}", 'unknown key "defualt" in variable r_vi_l'),
    ("  r_vi_x:     {low: 150, high: 400, unit: um}", 'unknown variable "r_vi_x"'),
    # a range that the layout cannot draw, refused by the variable's name
    ("  cmp_pair_w: {low: 0.4, high: 6, draw: w, unit: um}", "low = 0.4 um is under the least w the layout draws, 0.42 um"),
    ("  ota_ld_l:   {low: 0.1, high: 16, draw: l, unit: um}", "low = 0.1 um is under the least l the layout draws, 0.15 um"),
    ("  c_t_w:      {low: 12, high: 31, draw: mim, unit: um}", "high = 31 um is over the largest MiM unit, 30 um"),
    ("  r_hys1_l:   {low: 20, high: 300, draw: res, unit: um}", "low = 20 um is under the least res the layout draws, 21.33 um"),
    ("  mir_l:      {low: 4, high: 16, unit: um}", "variable mir_l: draw is w or l or mim or res"),
    ("  mir_l:      {low: 4, high: 16, draw: width, unit: um}", "not 'width'"),
    ("  c_t_m:      {low: 1, high: 8, type: int, draw: w}", "an int variable counts whole units and takes no draw"),
])
def test_bad_bounds(tmp_path, line, says):
    name = line.split(":")[0].strip()
    path = changed(tmp_path, f"  {name if name != 'r_vi_x' else 'r_vi_l'}:", line)
    with pytest.raises(SpecError) as err:
        spec.load(path, root=REPO)
    assert str(err.value).startswith(f"{path}:{line_of(path, line.strip()[:10])}: ")
    assert says in str(err.value)


@pytest.mark.parametrize("old, new, says", [
    ("engine:", "engine: scipy", 'engine "scipy"'),
    ("mismatch_samples:", "  mismatch_samples: 10", "mismatch_samples = 10: 20 .. 60"),
    ("candidates:", "  candidates: 0", "candidates = 0: a positive whole number"),
    ("readings:", "readings: [kit, measured]", 'reading "measured"'),
])
def test_bad_settings(tmp_path, old, new, says):
    path = changed(tmp_path, old, new)
    with pytest.raises(SpecError) as err:
        spec.load(path, root=REPO)
    assert str(err.value).startswith(f"{path}:{line_of(path, new.strip())}: ")
    assert says in str(err.value)


# SIZES ON WHAT THE LAYOUT DRAWS

@pytest.mark.parametrize("name, value, drawn", [
    ("cmp_pair_w", 2.7032, 2.7),        # a mosfet's W on the generators' 0.01 um grid
    ("ota_ld_w", 1.72447, 1.72),
    ("ota_ld_l", 15.6953, 15.7),        # a mosfet's L
    ("mir_l", 5.61086, 5.61),
    ("c_t_w", 20.0356, 20.04),          # a MiM unit's side
    ("r_vi_l", 282.313, 282.35),        # a bent resistor's extracted l: 12 x 23.31 + 11 x 0.13 + 1.20
    ("r_hys2_l", 79.1073, 79.11),       # 4 x 19.38 + 3 x 0.13 + 1.20
    ("ota_ld_m", 4, 4),                 # whole units stay as they are
])
def test_each_kind_of_variable_snaps_to_what_is_drawn(name, value, drawn):
    s = spec.load(GOOD, root=REPO)
    assert spec.sizes(s, {name: value})[name] == pytest.approx(drawn, abs=1e-9)


@pytest.mark.parametrize("value", [3, 5])
def test_count_off_its_step_is_refused(value):
    # ota_ld_m counts the fingers of a common-centroid pair: 2 or 4, never an odd count
    s = spec.load(GOOD, root=REPO)
    assert spec.sizes(s, {"ota_ld_m": 2})["ota_ld_m"] == 2
    with pytest.raises(SpecError, match=rf"ota_ld_m = {value} is off the step of 2 from 2"):
        spec.sizes(s, {"ota_ld_m": value})


@pytest.mark.parametrize("old, new, says", [
    ("  ota_ld_m:   {low: 2, high: 4, step: 2,", "  ota_ld_m:   {low: 2, high: 5, step: 2,", "high = 5 is off the step of 2 from low = 2"),
    ("  ota_ld_m:   {low: 2, high: 4, step: 2,", "  ota_ld_m:   {low: 2, high: 4, step: 0,", "step = 0 is not a whole number of at least 1"),
    ("  ota_ld_w:   {low: 1, high: 6, draw: w,", "  ota_ld_w:   {low: 1, high: 6, step: 2, draw: w,", "step counts whole units; only an int variable takes it"),
])
def test_bad_step(tmp_path, old, new, says):
    path = tmp_path / "spec.yaml"
    assert GOOD.read_text().count(old) == 1
    path.write_text(GOOD.read_text().replace(old, new))
    with pytest.raises(SpecError) as err:
        spec.load(path, root=REPO)
    assert says in str(err.value)


@pytest.mark.parametrize("old, new, says", [
    ("  drawn:", "  drawn: [vco_bias, vco]", 'drawn cell "vco" is not a cell under the top vco'),
    ("  drawn:", "  drawn: [vco_bias, vco_buf]", 'drawn cell "vco_buf" is not a cell under the top vco'),
    ("  route_allowance_fF:", "  route_allowance_fF: {vcap: 0}", "route allowance of vcap = 0: a positive number of fF"),
    ("  plans:", "  plans: designs/vco/plans.py", "layout: plans 'designs/vco/plans.py': no such file"),
    ("  ground:", None, "layout: ground is missing"),
])
def test_bad_layout_section(tmp_path, old, new, says):
    path = changed(tmp_path, old, new)
    with pytest.raises(SpecError) as err:
        spec.load(path, root=REPO)
    assert says in str(err.value)
    if new is not None:
        assert str(err.value).startswith(f"{path}:{line_of(path, new.strip())}: ")
