"""The worst-case aggregator (gibsize.worstcase) on hand-built tables and the locked rows.

Design review, finding R2 (samples, statistic, corners and at honoured; stretch rows outside the
verdict; a binding row with no figure fails), finding R12 and the second review's case 2 (both
resistor readings judged), and case 1 (an all-stretch table still ranks its candidates).
No simulation: every value here is written by hand.
"""

import math
from pathlib import Path

import pytest

from gibsize.worstcase import LimitsError, aggregate, format_table, rows_from_limits, verdict

REPO = Path(__file__).resolve().parents[1]
VCO_LIMITS = REPO / "signoff" / "vco.limits.toml"
BIOAMP_LIMITS = REPO / "signoff" / "bioamp.limits.toml"
CORNERS = ["tt", "ss", "ff"]
TEMPS = [-40, 27, 85]


def row(name, figure, **keys):
    """A hand-built row as rows_from_limits gives it: every corner, no at, no samples, binding."""
    base = {"name": name, "figure": figure, "min": None, "max": None, "unit": "", "at": {},
            "corners": CORNERS, "samples": None, "statistic": None, "stretch": False}
    base.update(keys)
    return base


def rec(figure, corner, temp, value, reading="kit", sample=None):
    return {"figure": figure, "corner": corner, "temp": temp, "sample": sample,
            "reading": reading, "value": value}


def grid(rows, value_of, readings=("kit", "silicon")):
    """Records for every point each row expects, valued value_of(row) (the same everywhere)."""
    out = []
    for r in rows:
        temps = r["at"].get("temp")
        for corner in r["corners"]:
            if r["samples"]:
                out += [rec(r["figure"], corner, 27, value_of(r), sample=s) for s in range(r["samples"])]
            elif temps:
                out += [rec(r["figure"], corner, t, value_of(r), reading=rd) for t in temps for rd in readings]
            else:
                out.append(rec(r["figure"], corner, 27, value_of(r)))
    return out


def temp_grid(figure, value, special=()):
    """The 3 corners x 3 temperatures x 2 readings of a temperature row, all at `value`,
    then the (corner, temp, reading, value) points of `special` replacing theirs."""
    points = {(c, t, rd): value for c in CORNERS for t in TEMPS for rd in ("kit", "silicon")}
    for corner, temp, reading, v in special:
        points[(corner, temp, reading)] = v
    return [rec(figure, c, t, v, reading=rd) for (c, t, rd), v in points.items()]


F_MIN = row("f_at_vctrl_min", "tune.f_vmin_khz", max=60, unit="kHz", at={"temp": TEMPS})
F_MAX = row("f_at_vctrl_max", "tune.f_vmax_khz", min=140, unit="kHz", at={"temp": TEMPS})
GAIN = row("gain", "ac.gain_db", min=39, max=41, unit="dB", at={"temp": TEMPS})
MC_SIGMA = row("mc_sigma", "mismatch.freq_khz", max=0.03, samples=30, statistic="sigma/mean",
               corners=["tt"], stretch=True)
DUTY_MC = row("duty_mc_min", "mismatch.duty_min_pct", min=45, samples=30, corners=["tt"])


# --- worst value and margin ------------------------------------------------------------------------


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_takes_the_largest(order):
    # 50 kHz everywhere, 55 at tt 27 degC, 59 at ff 85 degC silicon: worst 59, margin (60 - 59)/60
    records = temp_grid("tune.f_vmin_khz", 50.0, [("tt", 27, "kit", 55.0), ("ff", 85, "silicon", 59.0)])
    (r,) = aggregate([F_MIN], records[::order])
    assert r["pass"] and r["worst"] == 59.0
    assert r["where"] == {"corner": "ff", "temp": 85, "sample": None, "reading": "silicon"}
    assert r["margin"] == pytest.approx(1 / 60)


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_takes_the_smallest(order):
    # 150 kHz everywhere, 145 at tt, 139 at ss -40 degC silicon: worst 139, margin (139 - 140)/140
    records = temp_grid("tune.f_vmax_khz", 150.0, [("tt", 27, "kit", 145.0), ("ss", -40, "silicon", 139.0)])
    (r,) = aggregate([F_MAX], records[::order])
    assert not r["pass"] and r["measured"] and r["worst"] == 139.0
    assert r["where"]["corner"] == "ss" and r["where"]["temp"] == -40
    assert r["margin"] == pytest.approx(-1 / 140)


def test_row_with_both_limits_is_judged_against_each():
    # 40 dB, 39.5 at ss, 40.8 at ff: min margin 0.5/39 = 1.28 %, max margin 0.2/41 = 0.49 % decides
    records = temp_grid("ac.gain_db", 40.0, [("ss", 85, "kit", 39.5), ("ff", -40, "kit", 40.8)])
    (r,) = aggregate([GAIN], records)
    by_kind = {c["kind"]: c for c in r["checks"]}
    assert by_kind["min"]["worst"] == 39.5 and by_kind["min"]["margin"] == pytest.approx(0.5 / 39)
    assert by_kind["max"]["worst"] == 40.8 and by_kind["max"]["margin"] == pytest.approx(0.2 / 41)
    assert r["pass"] and r["limit"] == ("max", 41) and r["margin"] == pytest.approx(0.2 / 41)
    # 38 dB at one point fails the min side alone: (38 - 39)/39
    (r,) = aggregate([GAIN], temp_grid("ac.gain_db", 40.0, [("tt", 27, "silicon", 38.0)]))
    assert not r["pass"] and r["limit"] == ("min", 39) and r["margin"] == pytest.approx(-1 / 39)


# --- samples and statistic -------------------------------------------------------------------------

# 30 samples, 15 at 103 kHz and 15 at 97 kHz: mean 100; sum of squared deviations 30 x 9 = 270;
# sigma with ddof = 1: sqrt(270 / 29) = 3.05129; sigma/mean = 0.0305129 > 0.03, margin
# (0.03 - 0.0305129)/0.03 = -1.710 %. (With ddof = 0, sigma = 3 would sit exactly on the limit.)
# 15 at 102 and 15 at 98: sqrt(120 / 29) = 2.03419, sigma/mean = 0.0203419, margin +32.19 %.
SIGMA_CASES = [(103.0, 97.0, 0.0305129, -0.0171), (102.0, 98.0, 0.0203419, 0.32194)]


@pytest.mark.parametrize("high, low, ratio, margin", SIGMA_CASES)
@pytest.mark.parametrize("layout", ["alternate", "high_first", "low_first"])
def test_sigma_over_mean_of_known_samples(high, low, ratio, margin, layout):
    values = {"alternate": [high, low] * 15, "high_first": [high] * 15 + [low] * 15,
              "low_first": [low] * 15 + [high] * 15}[layout]
    records = [rec("mismatch.freq_khz", "tt", 27, v, sample=s) for s, v in enumerate(values)]
    (r,) = aggregate([MC_SIGMA], records)
    assert r["measured"] and r["worst"] == pytest.approx(ratio, rel=1e-5)
    assert r["margin"] == pytest.approx(margin, abs=2e-4)
    assert r["pass"] == (margin >= 0)
    assert r["where"]["sample"] == "0..29"


def test_every_sample_must_hold_and_names_the_sample():
    records = [rec("mismatch.duty_min_pct", "tt", 27, 48.0 if s != 17 else 44.1, sample=s) for s in range(30)]
    for order in (1, -1):
        (r,) = aggregate([DUTY_MC], records[::order])
        assert not r["pass"] and r["worst"] == 44.1 and r["where"]["sample"] == 17


@pytest.mark.parametrize("samples", [range(29), list(range(30)) + [5], range(31)])
def test_too_few_or_wrong_samples_fail_unmeasured(samples):
    records = [rec("mismatch.duty_min_pct", "tt", 27, 48.0, sample=s) for s in samples]
    (r,) = aggregate([DUTY_MC], records)
    assert not r["measured"] and not r["pass"] and r["margin"] == -math.inf
    assert "samples" in r["message"]


def test_three_sigma_is_about_the_mean():
    # samples 9, 10, 11: mean 10, sigma (ddof 1) = 1; max 13 -> mean + 3 sigma = 13, margin 0
    row3 = row("i3", "mismatch.i_ua", max=13, min=7, samples=3, statistic="3sigma", corners=["tt"])
    records = [rec("mismatch.i_ua", "tt", 27, v, sample=s) for s, v in enumerate([9.0, 10.0, 11.0])]
    (r,) = aggregate([row3], records)
    assert {c["kind"]: c["worst"] for c in r["checks"]} == pytest.approx({"max": 13.0, "min": 7.0})
    assert r["pass"] and r["margin"] == pytest.approx(0.0, abs=1e-12)


# --- corners, at and readings ----------------------------------------------------------------------


def test_corners_and_at_are_honoured():
    # a failing duty of 30 % at ss is outside duty_mc_min's corners = ["tt"]
    records = [rec("mismatch.duty_min_pct", c, 27, 48.0 if c == "tt" else 30.0, sample=s)
               for c in CORNERS for s in range(30)]
    (r,) = aggregate([DUTY_MC], records)
    assert r["pass"] and r["worst"] == 48.0
    # a failing 70 kHz at 125 degC is outside at.temp = [-40, 27, 85]
    records = temp_grid("tune.f_vmin_khz", 50.0) + [rec("tune.f_vmin_khz", "ss", 125, 70.0)]
    (r,) = aggregate([F_MIN], records)
    assert r["pass"] and r["worst"] == 50.0
    # a corner the row does not name, as sizing might add one
    (r,) = aggregate([F_MIN], temp_grid("tune.f_vmin_khz", 50.0) + [rec("tune.f_vmin_khz", "sf", 27, 70.0)])
    assert r["pass"]


def test_both_readings_are_judged_for_temperature_rows():
    # second review, case 2: every kit value passes, ss -40 degC in the silicon reading gives 135 kHz
    records = temp_grid("tune.f_vmax_khz", 157.0, [("ss", -40, "silicon", 135.0)])
    (r,) = aggregate([F_MAX], records)
    assert not r["pass"] and r["where"]["reading"] == "silicon"
    # a missing silicon reading is not a pass
    kit_only = [x for x in records if x["reading"] == "kit"]
    (r,) = aggregate([F_MAX], kit_only)
    assert not r["measured"] and r["margin"] == -math.inf and "silicon reading" in r["message"]
    # asked for the kit reading alone, a silicon record present still counts
    (r,) = aggregate([F_MAX], records, readings=("kit",))
    assert not r["pass"] and r["worst"] == 135.0


def test_row_without_at_takes_the_kit_reading_and_a_cornerless_record():
    area = row("area", "vco.area_um2", max=40000, unit="um2")
    (r,) = aggregate([area], [rec("vco.area_um2", None, None, 30000.0),
                              rec("vco.area_um2", None, None, 50000.0, reading="silicon")])
    assert r["pass"] and r["worst"] == 30000.0 and r["margin"] == pytest.approx(0.25)


# --- not measured ----------------------------------------------------------------------------------


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "58.1", True])
def test_a_bad_value_in_a_binding_row_fails(bad):
    records = temp_grid("tune.f_vmin_khz", 50.0, [("ss", -40, "silicon", bad)])
    (r,) = aggregate([F_MIN], records)
    assert not r["pass"] and not r["measured"] and r["margin"] == -math.inf
    assert "corner ss, -40 degC, silicon reading" in r["message"]
    v = verdict([r])
    assert not v["binding_pass"] and v["binding_margin"] == -math.inf and v["failed"] == ["f_at_vctrl_min"]


def test_a_missing_point_fails_and_is_named():
    records = [x for x in temp_grid("tune.f_vmin_khz", 50.0) if not (x["corner"] == "ff" and x["temp"] == 85)]
    (r,) = aggregate([F_MIN], records)
    assert not r["pass"] and r["margin"] == -math.inf
    assert "no record of tune.f_vmin_khz at corner ff, 85 degC" in r["message"]
    (r,) = aggregate([F_MIN], [])
    assert not r["pass"] and len(r["messages"]) == 7  # 6 named points and "... and 12 more"


# --- verdict and ranking ---------------------------------------------------------------------------


def test_a_failing_stretch_row_leaves_the_verdict_alone():
    good = temp_grid("tune.f_vmin_khz", 54.0)
    wide = [rec("mismatch.freq_khz", "tt", 27, v, sample=s) for s, v in enumerate([110.0, 90.0] * 15)]
    results = aggregate([F_MIN, MC_SIGMA], good + wide)
    assert not results[1]["pass"]
    v = verdict(results)
    assert v["binding_pass"] and v["failed"] == []
    assert v["binding_margin"] == pytest.approx(0.1)
    assert v["stretch_margin"] < 0


def test_all_stretch_table_ranks_by_stretch_margin():
    # second review, case 1, with bioamp.limits.toml's rows (every one stretch): A has 40 dB gain and
    # 4 uVrms noise, B 20 dB and 50 uVrms; the other figures are alike and pass in both.
    rows = rows_from_limits(BIOAMP_LIMITS)
    assert all(r["stretch"] for r in rows)
    common = {"ac.f_low_hz": 0.3, "ac.f_high_hz": 2000.0, "noise.nef": 3.0, "op.idd_ua": 4.0,
              "op.vout_v": 0.9, "ac.cmrr_db": 80.0, "ac.psrr_db": 70.0, "tran.thd_pct": 0.5}
    cand_a = {**common, "ac.gain_db": 40.0, "noise.vin_uvrms": 4.0}
    cand_b = {**common, "ac.gain_db": 20.0, "noise.vin_uvrms": 50.0}
    a = verdict(aggregate(rows, grid(rows, lambda r: cand_a[r["figure"]])))
    b = verdict(aggregate(rows, grid(rows, lambda r: cand_b[r["figure"]])))
    assert a["binding_pass"] and b["binding_pass"] and a["binding_margin"] == b["binding_margin"] == math.inf
    # A: the least stretch margin is gain_max's (41 - 40)/41; B: noise's (5 - 50)/5 = -9
    assert a["stretch_margin"] == pytest.approx(1 / 41) and b["stretch_margin"] == pytest.approx(-9.0)
    for pair in ([a, b], [b, a]):
        assert max(pair, key=lambda v: v["rank_key"]) is a


def test_binding_margin_ranks_before_stretch():
    near = verdict([{"name": "f", "stretch": False, "pass": True, "margin": 0.01},
                    {"name": "s", "stretch": True, "pass": True, "margin": 5.0}])
    far = verdict([{"name": "f", "stretch": False, "pass": True, "margin": 0.02},
                   {"name": "s", "stretch": True, "pass": False, "margin": -3.0}])
    assert max([near, far], key=lambda v: v["rank_key"]) is far


# --- the locked file and the table -----------------------------------------------------------------


def test_rows_of_the_locked_vco_table():
    rows = {r["name"]: r for r in rows_from_limits(VCO_LIMITS)}
    assert len(rows) == 14
    assert rows["duty_mc_min"]["corners"] == ["tt"] and rows["duty_mc_min"]["samples"] == 30
    assert rows["area"]["at"] == {} and rows["area"]["corners"] == CORNERS
    assert rows["mc_sigma"]["statistic"] == "sigma/mean" and rows["mc_sigma"]["stretch"]
    assert rows["f_at_vctrl_max"]["min"] == 140 and rows["f_at_vctrl_max"]["at"] == {"temp": TEMPS}
    # every row at a comfortable value, every expected point present: all pass
    rows = list(rows.values())
    results = aggregate(rows, grid(rows, lambda r: r["max"] * 0.5 if r["min"] is None else r["min"] * 1.1))
    assert all(r["pass"] for r in results), [r["message"] for r in results if not r["pass"]]
    assert verdict(results)["binding_pass"]
    text = format_table(results)
    assert text.count("\n") == 15 and "| mc_sigma (stretch) [sigma/mean] |" in text


def test_a_row_the_aggregator_cannot_judge_stops(tmp_path):
    bad = tmp_path / "bad.limits.toml"
    bad.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "f"\nfigure = "tune.f_khz"\nmax = 1\n'
                   'at = {vdd = [1.62]}\n')
    with pytest.raises(LimitsError, match=r'row "f" \(\[\[spec\]\] at line 4\), key at'):
        rows_from_limits(bad)


def test_table_names_an_unmeasured_row():
    (r,) = aggregate([F_MIN], [])
    assert "| f_at_vctrl_min | not measured | <= 60 kHz | -inf |" in format_table([r])
