"""Own corners and rows of the signoff configuration (signoff: in the sizing spec).

The configuration is tests/cases/own_signoff.toml, or a copy of it with one line changed, in tmp_path.
No ngspice runs here; the corner headers are written, not simulated.
"""

import math
from pathlib import Path

import pytest

from gibsize import optimize, spec
from gibsize.spec import SpecError
from gibsize.worstcase import aggregate, rows_from_limits, verdict

REPO = Path(__file__).resolve().parents[1]
GOOD = REPO / "designs" / "vco" / "spec.yaml"
CONFIG = REPO / "tests" / "cases" / "own_signoff.toml"
LIMITS = REPO / "signoff" / "vco.limits.toml"


def spec_with(tmp_path, config):
    """designs/vco/spec.yaml naming the configuration config."""
    text = GOOD.read_text()
    lines = [f"signoff: {config}" if line.startswith("signoff:") else line for line in text.splitlines()]
    path = tmp_path / "spec.yaml"
    path.write_text("\n".join(lines) + "\n")
    return path


def config_with(tmp_path, old, new):
    """tests/cases/own_signoff.toml with the line holding OLD replaced."""
    text = CONFIG.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "own_signoff.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(tmp_path, config):
    path = spec_with(tmp_path, config)
    with pytest.raises(SpecError) as err:
        spec.load(path, root=REPO)
    signoff_line = next(k for k, line in enumerate(path.read_text().splitlines(), 1) if line.startswith("signoff:"))
    assert str(err.value).startswith(f"{path}:{signoff_line}: signoff: ")
    return str(err.value)


def rec(figure, corner, temp, value, reading="kit"):
    return {"figure": figure, "corner": corner, "temp": temp, "sample": None, "reading": reading, "value": value}


# --- READING ------------------------------------------------------------------------------------------


def test_own_corners_and_rows_are_read(tmp_path):
    s = spec.load(spec_with(tmp_path, CONFIG), root=REPO)
    assert [c["name"] for c in s["corners"]] == ["tt", "ss", "ff"]
    low, high = s["own_corners"]
    assert (low["name"], low["process"], low["res"], low["cap"], low["vdd"]) == ("ss_lowrc", "ss", "low", "low", 1.8)
    assert (high["name"], high["process"], high["res"], high["cap"]) == ("ff_highrc", "ff", "high", "high")
    rows = {r["name"]: r for r in s["own_rows"]}
    assert list(rows) == ["own_linearity", "own_supply_shift", "own_startup"]
    assert rows["own_linearity"]["figure"] == "tune.linearity_pct" and rows["own_linearity"]["max"] == 2
    assert rows["own_linearity"]["corners"] == ["ss_lowrc", "ff_highrc"]
    assert rows["own_linearity"]["at"] == {"temp": [-40, 85]} and rows["own_linearity"]["own"]
    assert s["rows"]["own_supply_shift"]["bench"] == "supply" and s["rows"]["own_supply_shift"]["own"]


def test_stage2_runs_every_corner_at_each_temperature_it_needs(tmp_path):
    s = spec.load(spec_with(tmp_path, CONFIG), root=REPO)
    points = [(c["name"], t) for c, t in s["corner_temps"]]
    assert points == [(c, t) for c in ("tt", "ss", "ff") for t in (-40, 27, 85)] + [
        ("ss_lowrc", -40), ("ss_lowrc", 27), ("ss_lowrc", 85), ("ss_lowrc", 125),
        ("ff_highrc", -40), ("ff_highrc", 27), ("ff_highrc", 85)]


def test_project_configuration_is_read():
    s = spec.load(GOOD, root=REPO)
    assert s["signoff"] == "signoff/vco.toml"
    points = {(c["name"], t) for c, t in s["corner_temps"]}
    for corner in s["corners"] + s["own_corners"]:
        assert {(corner["name"], t) for t in (-40, 27, 85)} <= points


def test_transition_row_is_sized():
    s = spec.load(GOOD, root=REPO)
    row = s["rows"]["own_transition_loss"]
    assert row["bench"] == "transition" and row["figure"] == "transition.loss_pct" and row["own"]
    rows = optimize.spec_rows(s)
    stage2 = optimize.subset(rows, optimize.rows_by_source(s, rows), set(spec.STAGE2_BENCHES) | {"area"})
    assert "own_transition_loss" in [r["name"] for r in stage2]


def test_transition_row_over_the_limit_fails_the_verdict():
    s = spec.load(GOOD, root=REPO)
    row = next(r for r in optimize.spec_rows(s) if r["name"] == "own_transition_loss")
    at = [(c, t) for c in row["corners"] for t in (-40, 27, 85)]
    for worst, met in ((5.01, False), (4.99, True)):
        records = [rec("transition.loss_pct", c, t, 3.0, r) for c, t in at for r in ("kit", "silicon")]
        records[-1]["value"] = worst
        records.reverse()
        assert verdict(aggregate([row], records))["binding_pass"] is met


def test_row_of_an_unknown_bench_is_refused(tmp_path):
    config = config_with(tmp_path, 'figure = "tune.linearity_pct"', 'figure = "transitions.loss_pct"')
    assert "no stage-2 bench prints transitions.loss_pct" in refused(tmp_path, config)


def test_locked_rows_hold_at_own_corners_and_stage1_runs_the_model_there(tmp_path):
    """The locked rows are judged at the crossings too; stage 1 ranks on the rows of a model figure,
    own ones included, at every corner the model runs at (the crossings on their locked corner's
    tables); rows of other benches stay out."""
    s = spec.load(spec_with(tmp_path, CONFIG), root=REPO)
    rows = {r["name"]: r for r in optimize.spec_rows(s)}
    assert rows["linearity"]["corners"] == ["tt", "ss", "ff", "ss_lowrc", "ff_highrc"]
    assert rows["duty_mc_min"]["corners"] == ["tt"] and not rows["linearity"]["own"]
    stage1 = optimize.model_rows(s, list(rows.values()), optimize.rows_by_source(s, list(rows.values())))
    names = [r["name"] for r in stage1]
    assert names[:5] == ["supply_current", "f_at_vctrl_min", "f_at_vctrl_max", "linearity", "area"]
    assert all(r["figure"].startswith(("tune.", "transition.")) for r in stage1 if r["name"] != "area")
    assert "own_linearity" in names and "supply_shift" not in names
    assert all(r["corners"] == ["tt", "ss", "ff", "ss_lowrc", "ff_highrc"]
               for r in stage1 if not r["own"] and r["name"] != "area")


def test_crossing_jobs_carry_their_own_header(tmp_path, monkeypatch):
    s = spec.load(spec_with(tmp_path, CONFIG), root=REPO)
    monkeypatch.chdir(REPO)
    monkeypatch.setattr(optimize, "RUN_ROOT", tmp_path / "size")
    jobs, points = optimize.transistor_jobs(s, "cand0", REPO / "cells", ("startup",), ("kit",))
    assert len(jobs) == 16
    at = {(p["corner"], p["temp"]): deck for (deck, _, _), p in zip(jobs, points)}
    header = (at[("ss_lowrc", 125)].parent / "corner.spice").read_text()
    for part in ("parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                 "rescap/res_low__cap_low.spice"):
        assert part in header, part
    assert ".temp 125" in at[("ss_lowrc", 125)].read_text()
    assert ("ff_highrc", 125) not in at


# --- REFUSED -------------------------------------------------------------------------------------------


def test_own_row_naming_an_unknown_corner(tmp_path):
    config = config_with(tmp_path, 'corners = ["ss_lowrc"]', 'corners = ["ss_lowrc", "sf_lowrc"]')
    message = refused(tmp_path, config)
    assert f'{config}: row "own_startup" ([[spec]] at line 40), key corners: "sf_lowrc" is none of the corners' \
        in message


def test_own_row_whose_figure_no_bench_prints(tmp_path):
    config = config_with(tmp_path, 'figure = "supply.shift_pct"', 'figure = "supply.drift_pct"')
    message = refused(tmp_path, config)
    assert f'{config}: row "own_supply_shift" ([[spec]] at line 30): no stage-2 bench prints supply.drift_pct' \
        in message
    config = config_with(tmp_path, 'figure = "supply.shift_pct"', 'figure = "mismatch.freq_khz"')
    assert "no stage-2 bench prints mismatch.freq_khz" in refused(tmp_path, config)


@pytest.mark.parametrize("old, new, says", [
    ('include = "signoff/vco.limits.toml"', 'include = "signoff/bioamp.limits.toml"',
     "does not include the limits file signoff/vco.limits.toml"),
    ('name = "ff_highrc"', 'name = "ff"', 'corner "ff", key name (line 13): the locked corners already have'),
    ('res = "low"', 'res = "lowest"', 'corner "ss_lowrc", key res = "lowest" (line 9): unknown res corner'),
    ('name = "own_linearity"', 'name = "linearity"', "signoff/vco.limits.toml has a row of that name"),
    ("max = 200", "samples = 30\nmax = 200", "stage 2 runs no mismatch"),
    ("max = 3", "", 'row "own_supply_shift" ([[spec]] at line 30), key min/max: a row needs a min'),
])
def test_bad_configuration(tmp_path, old, new, says):
    assert says in refused(tmp_path, config_with(tmp_path, old, new))


def test_missing_or_garbled_configuration(tmp_path):
    assert "no such file" in refused(tmp_path, tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('include = "signoff/vco.limits.toml"\n[[corner]\nname = "x"\n')
    assert "cannot read it as TOML" in refused(tmp_path, garbled)


# --- WORST CASE ----------------------------------------------------------------------------------------


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_picks_the_crossing_over_a_main_corner(order):
    rows = {r["name"]: r for r in rows_from_limits(LIMITS, ["ss_lowrc", "ff_highrc"])}
    row = rows["linearity"]
    records = [rec("tune.linearity_pct", c, t, 1.5, rd) for c in row["corners"] for t in (-40, 27, 85)
               for rd in ("kit", "silicon")]
    records = [dict(r, value=2.45) if (r["corner"], r["temp"], r["reading"]) == ("ss_lowrc", -40, "kit") else r
               for r in records]
    records = [dict(r, value=1.9) if (r["corner"], r["temp"], r["reading"]) == ("ss", -40, "kit") else r
               for r in records]
    (result,) = aggregate([row], records[::order])
    assert result["worst"] == 2.45 and result["where"]["corner"] == "ss_lowrc" and result["where"]["temp"] == -40
    assert result["margin"] == pytest.approx((2 - 2.45) / 2) and not result["pass"]


@pytest.mark.parametrize("crossing, main, failed", [
    (2.45, 1.9, ["own_linearity"]),
    (1.9, 2.45, ["linearity"]),
])
def test_margin_takes_the_worse_of_a_locked_row_and_its_own_mirror(tmp_path, crossing, main, failed):
    s = spec.load(spec_with(tmp_path, CONFIG), root=REPO)
    locked = dict(next(r for r in rows_from_limits(LIMITS) if r["name"] == "linearity"))
    own = next(r for r in s["own_rows"] if r["name"] == "own_linearity")
    records = [rec("tune.linearity_pct", c, t, main, rd) for c in ("tt", "ss", "ff") for t in (-40, 27, 85)
               for rd in ("kit", "silicon")]
    records += [rec("tune.linearity_pct", c, t, crossing, rd) for c in ("ss_lowrc", "ff_highrc") for t in (-40, 85)
                for rd in ("kit", "silicon")]
    for rows in ([locked, own], [own, locked]):
        v = verdict(aggregate(rows, records))
        assert v["failed"] == failed
        assert v["binding_margin"] == pytest.approx((2 - 2.45) / 2)


def test_own_row_missing_a_crossing_is_not_measured(tmp_path):
    s = spec.load(spec_with(tmp_path, CONFIG), root=REPO)
    own = next(r for r in s["own_rows"] if r["name"] == "own_linearity")
    records = [rec("tune.linearity_pct", "ss_lowrc", t, 1.0, rd) for t in (-40, 85) for rd in ("kit", "silicon")]
    (result,) = aggregate([own], records)
    assert not result["measured"] and result["margin"] == -math.inf
    assert "no record of tune.linearity_pct at corner ff_highrc, -40 degC, kit reading" in result["message"]
