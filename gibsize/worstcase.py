"""Worst case: the worst value and margin of each row, locked or own, over corners, temperatures and samples.

Plain functions over data (architecture, §3 Worst case; design review, findings R2 and R7):

    rows_from_limits(path)      the [[spec]] rows of a limits TOML, as dicts
    rows_from_config(path, ..)  the rows a signoff configuration adds (the project's own)
    aggregate(rows, records)    per row: worst value, where it occurs, margin, pass or fail
    verdict(results)            binding pass, binding margin, stretch margin, the rank key
    format_table(results)       markdown lines for the sizing report

A record is one printed figure of one run:
    {"figure": "tune.f_vmin_khz", "corner": "ss", "temp": -40,
     "sample": None or int, "reading": "kit" or "silicon", "value": float or None}

Rules, row by row:
- Limits. A max row's worst is its largest value, a min row's its smallest; a row with both is judged
  against each, and its margin is the smaller. The margin is normalised:
      max row:  (limit - worst) / |limit|        min row:  (worst - limit) / |limit|
  negative fails, zero passes. (A limit of 0 would divide by zero: that margin is left unnormalised.
  No locked row has one.)
- Corners. Only records at the row's corners count (default: every [[corner]] of the file, and of
  the signoff configuration where it adds some, as signoff judges them).
- Temperatures and readings. A row with at = {temp = [...]} takes the records at those temperatures,
  and needs every corner x temperature x reading, readings ("kit", "silicon") by default: the kit as
  signoff reads it, and the resistors' card slope restored (design review R12; second review, case 2).
  Records of either reading count, whatever `readings` asks for. A row without `at` takes every record
  of its figure at any temperature, in the "kit" reading only, and needs one at each of its corners;
  such a row (and only such a row) also takes a record whose corner is None as holding at every
  corner: a figure no corner bears on, like the device-area estimate.
- Samples. A row with samples = n takes mismatch records only (sample an int) and needs exactly the
  samples 0 .. n-1, once each, at each of its corners (and temperature and reading, if it has `at`);
  a row without samples takes nominal records only (sample None).
- Statistic, over the n samples of one corner (x temperature x reading), then compared with the limit:
  "mean"; "sigma", the sample standard deviation (ddof = 1, divisor n - 1); "sigma/mean", that sigma
  over |mean|; "3sigma", about the mean as signoff's manual has it: mean + 3 sigma against a max,
  mean - 3 sigma against a min.
- Not measured. A missing expected point, too few samples, a value that is None, NaN, inf or not a
  number: the row fails with margin -inf and a message naming the point. Never a pass.
- Stretch rows are computed, printed and given a margin like any row, but gate nothing: verdict()
  keeps them out of binding_pass and binding_margin, and uses the worst of them only to rank
  candidates whose binding margins are equal (second review, case 1: an all-stretch table).
"""

import math
import numbers
import statistics
import tomllib
from pathlib import Path

READINGS = ("kit", "silicon")
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
RECORD_KEYS = ("figure", "corner", "temp", "sample", "reading", "value")
SPEC_KEYS = (
    "name", "figure", "min", "max", "unit", "about", "cell", "at", "corners", "reason",
    "samples", "statistic", "stretch", "out_of_reach",
)
SHOWN_POINTS = 6  # missing points named in a message before "... and N more"


class LimitsError(Exception):
    """A limits file whose rows the aggregator cannot judge; the message names file, row, key and line."""


# --- the limits file ------------------------------------------------------------------------------


def _spec_lines(text):
    """Line of each [[spec]] header, in order."""
    return [n for n, line in enumerate(text.splitlines(), start=1) if line.strip() == "[[spec]]"]


def _number(value):
    """True for a real, finite number (bool is not one)."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _read(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise LimitsError(f"{path}: cannot read the {what} ({err.strerror})") from err
    try:
        return path, text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise LimitsError(f"{path}: not valid TOML: {err}") from err


def rows_from_limits(path, own_corners=()):
    """The [[spec]] rows of a limits TOML, as a list of dicts.

    Each dict: name, figure, min, max (None where absent), unit, cell, at ({"temp": [...]}, or {}),
    corners (the row's, or every [[corner]] name of the file and then own_corners: signoff judges a
    row with no corners key at the corners a configuration adds as well),
    samples (int or None), statistic (str or None), stretch (bool), line (of its [[spec]] header),
    own (False).
    A row the aggregator cannot judge stops with a LimitsError naming file, row, key and line.
    """
    path, text, data = _read(path, "limits file")
    corner_names = [c.get("name") for c in data.get("corner", [])]
    if not corner_names or not all(isinstance(n, str) for n in corner_names):
        raise LimitsError(f"{path}: no [[corner]] with a name")
    if not data.get("spec", []):
        raise LimitsError(f"{path}: no [[spec]] row")
    return _rows(path, text, data, corner_names + list(own_corners), own=False)


def rows_from_config(path, corner_names):
    """The [[spec]] rows a signoff configuration adds to its limits file, as rows_from_limits gives them
    but with own = True; corner_names are the locked corners and the configuration's own. A row with no
    corners key holds at every one of them, as signoff judges it. There may be none."""
    path, text, data = _read(path, "signoff configuration")
    return _rows(path, text, data, list(corner_names), own=True)


def _rows(path, text, data, corner_names, own):
    specs = data.get("spec", [])
    lines = _spec_lines(text)

    rows = []
    for k, spec in enumerate(specs):
        line = lines[k] if k < len(lines) else None
        name = spec.get("name")

        def fail(key, message):
            raise LimitsError(f'{path}: row "{name}" ([[spec]] at line {line}), key {key}: {message}')

        for key in spec:
            if key not in SPEC_KEYS:
                fail(key, f"unknown key; the aggregator knows {', '.join(SPEC_KEYS)}")
        for key in ("name", "figure"):
            if not isinstance(spec.get(key), str):
                fail(key, "missing or not a string")
        if "min" not in spec and "max" not in spec:
            fail("min/max", "a row needs a min, a max or both")
        for key in ("min", "max"):
            if key in spec and not _number(spec[key]):
                fail(key, f"{spec[key]!r} is not a finite number")
        at = spec.get("at", {})
        if not isinstance(at, dict):
            fail("at", "not a table")
        for key in at:
            if key != "temp":
                fail("at", f"at.{key}: the aggregator judges at.temp only, and cannot honour {key}")
        temps = None
        if "temp" in at:
            temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
            if not temps or not all(_number(t) for t in temps):
                fail("at", f"at.temp = {at['temp']!r}: needs one or more numbers")
        corners = spec.get("corners", corner_names)
        if not isinstance(corners, list) or not corners:
            fail("corners", "needs a list of corner names")
        for c in corners:
            if c not in corner_names:
                fail("corners", f'"{c}" is none of the corners ({", ".join(corner_names)})')
        samples = spec.get("samples")
        if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
            fail("samples", f"{samples!r} is not a positive whole number")
        statistic = spec.get("statistic")
        if statistic is not None:
            if statistic not in STATISTICS:
                fail("statistic", f'"{statistic}" unknown; the aggregator knows {", ".join(STATISTICS)}')
            if samples is None:
                fail("statistic", "a statistic needs samples")
            if statistic != "mean" and samples < 2:
                fail("statistic", "sigma needs at least 2 samples")
        stretch = spec.get("stretch", False)
        if not isinstance(stretch, bool):
            fail("stretch", "not true or false")
        rows.append({
            "name": name,
            "figure": spec["figure"],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "cell": spec.get("cell"),
            "at": {"temp": temps} if temps is not None else {},
            "corners": list(corners),
            "samples": samples,
            "statistic": statistic,
            "stretch": stretch,
            "line": line,
            "own": own,
        })
    return rows


# --- the aggregator -------------------------------------------------------------------------------


def _check_record(record, index):
    """Records are built by gibsize itself: a malformed one is a bug and stops the run."""
    for key in RECORD_KEYS:
        if key not in record:
            raise ValueError(f"record {index} has no key {key}: {record!r}")
    if record["reading"] not in READINGS:
        raise ValueError(f"record {index}: reading {record['reading']!r} is not one of {READINGS}")
    sample = record["sample"]
    if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int)):
        raise ValueError(f"record {index}: sample {sample!r} is neither None nor a whole number")


def _temp_text(temp):
    return "any temperature" if temp is None else f"{temp:g} degC"


def _point(corner, temp=None, reading=None, sample=None):
    """'corner ss, -40 degC, silicon reading, sample 3' for messages."""
    parts = [f"corner {corner}"]
    if temp is not None:
        parts.append(_temp_text(temp))
    if reading is not None:
        parts.append(f"{reading} reading")
    if sample is not None:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def _limits(row):
    """[(kind, limit)] of a row, max first."""
    return [(kind, row[kind]) for kind in ("max", "min") if row.get(kind) is not None]


def _margin(kind, limit, worst):
    scale = abs(limit) if limit != 0 else 1.0
    return (limit - worst) / scale if kind == "max" else (worst - limit) / scale


def _statistic(name, values, kind):
    mean = statistics.fmean(values)
    if name == "mean":
        return mean
    sigma = statistics.stdev(values)  # sample standard deviation, divisor n - 1
    if name == "sigma":
        return sigma
    if name == "sigma/mean":
        return sigma / abs(mean) if mean != 0 else math.inf
    return mean + 3 * sigma if kind == "max" else mean - 3 * sigma  # "3sigma", about the mean


def _summarise(messages):
    if len(messages) <= SHOWN_POINTS:
        return messages
    return messages[:SHOWN_POINTS] + [f"... and {len(messages) - SHOWN_POINTS} more"]


def _judge_row(row, records, readings):
    """One row's result; see the module's docstring for the rules."""
    figure = row["figure"]
    temps = (row.get("at") or {}).get("temp")
    if temps is not None and not isinstance(temps, (list, tuple)):
        temps = [temps]
    samples = row.get("samples")
    statistic = row.get("statistic")
    corners = row["corners"]
    row_readings = tuple(readings) if temps is not None else ("kit",)

    # the records this row takes
    taken = []
    for rec in records:
        if rec["figure"] != figure:
            continue
        if (rec["sample"] is None) != (samples is None):
            continue
        if rec["corner"] is None:
            if temps is not None or samples is not None:
                continue  # a corner-free record holds only for a row without at and samples
        elif rec["corner"] not in corners:
            continue
        if temps is None:
            if rec["reading"] != "kit":
                continue
        elif rec["temp"] is None or not any(rec["temp"] == t for t in temps):
            continue
        taken.append(rec)

    # group the records by point: (corner, temp, reading); temp and reading are None without `at`
    def group_key(rec):
        if temps is None:
            return (rec["corner"], None, None)
        return (rec["corner"], next(t for t in temps if rec["temp"] == t), rec["reading"])

    groups = {}
    for rec in taken:
        groups.setdefault(group_key(rec), []).append(rec)
    expected = [
        (c, t, r) for c in corners for t in (temps if temps is not None else [None])
        for r in (row_readings if temps is not None else [None])
    ]
    problems = []
    for point in expected:
        corner, temp, reading = point
        recs = list(groups.get(point, []))
        if temps is None and samples is None:
            recs += groups.get((None, None, None), [])
        if not recs:
            problems.append(f"no record of {figure} at {_point(corner, temp, reading)}")
            continue
        if samples is not None:
            seen = {}
            for rec in recs:
                seen[rec["sample"]] = seen.get(rec["sample"], 0) + 1
            missing = [s for s in range(samples) if s not in seen]
            extra = sorted(s for s in seen if not 0 <= s < samples)
            twice = sorted(s for s, n in seen.items() if n > 1)
            where = f"{figure} at {_point(corner, temp, reading)}"
            if missing:
                problems.append(
                    f"{len(missing)} of samples = {samples} missing for {where}"
                    f" (first missing: sample {missing[0]});"
                    f" the row needs samples 0 .. {samples - 1} once each"
                )
            if extra:
                problems.append(f"samples {extra} beyond samples = {samples} for {where}")
            if twice:
                problems.append(f"samples {twice} recorded twice for {where}")
    for rec in taken:
        if not _number(rec["value"]):
            numeric = isinstance(rec["value"], numbers.Real) and not isinstance(rec["value"], bool)
            shown = "not finite" if numeric else "not a number"
            problems.append(
                f"{figure} at {_point(rec['corner'], rec['temp'], rec['reading'], rec['sample'])}"
                f" is {rec['value']!r} ({shown})"
            )

    result = {
        "name": row["name"],
        "figure": figure,
        "unit": row.get("unit", ""),
        "stretch": bool(row.get("stretch", False)),
        "statistic": statistic,
        "checks": [],
        "count": len(taken),
    }
    if problems:
        first = problems[0]
        result.update({
            "measured": False, "pass": False, "margin": -math.inf, "worst": None,
            "limit": _limits(row)[0], "where": None,
            "messages": [f'row "{row["name"]}" not measured: {m}' for m in _summarise(problems)],
        })
        result["message"] = f'row "{row["name"]}" not measured: {first}'
        return result

    # the value(s) judged: every record, or one statistic per point over its samples
    for kind, limit in _limits(row):
        if statistic is None:
            judged = [
                (rec["value"], {"corner": rec["corner"], "temp": rec["temp"], "sample": rec["sample"],
                                "reading": rec["reading"]})
                for rec in taken
            ]
        else:
            judged = []
            for point in expected:
                recs = sorted(groups[point], key=lambda rec: rec["sample"])
                value = _statistic(statistic, [rec["value"] for rec in recs], kind)
                temp = point[1] if temps is not None else recs[0]["temp"]
                judged.append((value, {"corner": point[0], "temp": temp,
                                       "sample": f"0..{samples - 1}", "reading": point[2] or "kit"}))
        worst, where = judged[0]
        for value, at in judged[1:]:
            if (value > worst) if kind == "max" else (value < worst):
                worst, where = value, at
        if not math.isfinite(worst):
            result.update({
                "measured": False, "pass": False, "margin": -math.inf, "worst": None,
                "limit": (kind, limit), "where": where,
            })
            result["message"] = (
                f'row "{row["name"]}" not measured: {statistic} is {worst} at corner {where["corner"]}'
            )
            result["messages"] = [result["message"]]
            return result
        margin = _margin(kind, limit, worst)
        result["checks"].append({
            "kind": kind, "limit": limit, "worst": worst, "where": where,
            "margin": margin, "pass": margin >= 0,
        })

    deciding = min(result["checks"], key=lambda check: check["margin"])
    result.update({
        "measured": True,
        "pass": all(check["pass"] for check in result["checks"]),
        "margin": deciding["margin"],
        "worst": deciding["worst"],
        "limit": (deciding["kind"], deciding["limit"]),
        "where": deciding["where"],
        "messages": [],
        "message": "",
    })
    return result


def aggregate(rows, records, readings=READINGS):
    """Per row, in the rows' order: a dict with
        name, figure, unit, stretch, statistic,
        measured  False where a point is missing or a value is not a finite number,
        pass      every limit met (never True when not measured),
        margin    normalised, the smaller over the row's limits; -inf when not measured,
        worst     the deciding value (None when not measured),
        limit     ("max" | "min", value) of the deciding limit,
        where     {"corner", "temp", "sample", "reading"} of the worst value; for a statistic,
                  sample is "0..n-1",
        checks    one {kind, limit, worst, where, margin, pass} per limit of the row,
        count     records taken, message / messages  why a row is not measured.
    `readings` are those a row with at temperatures must have (spec.yaml `readings`).
    """
    records = list(records)
    for index, record in enumerate(records):
        _check_record(record, index)
    for reading in readings:
        if reading not in READINGS:
            raise ValueError(f"reading {reading!r} is not one of {READINGS}")
    return [_judge_row(row, records, readings) for row in rows]


def verdict(results):
    """The candidate's verdict from aggregate()'s results.

    binding_pass    every binding (non-stretch) row passes; True for a table with no binding row
    binding_margin  the smallest margin of the binding rows (-inf if one is not measured; +inf if none)
    stretch_margin  the smallest normalised margin of the stretch rows (+inf if none)
    rank_key        (binding_margin, stretch_margin): the larger key is the better candidate, so
                    binding margin decides and the stretch rows only break its ties
    failed          names of the binding rows that fail
    """
    binding = [r for r in results if not r["stretch"]]
    stretch = [r for r in results if r["stretch"]]
    binding_margin = min((r["margin"] for r in binding), default=math.inf)
    stretch_margin = min((r["margin"] for r in stretch), default=math.inf)
    return {
        "binding_pass": all(r["pass"] for r in binding),
        "binding_margin": binding_margin,
        "stretch_margin": stretch_margin,
        "rank_key": (binding_margin, stretch_margin),
        "failed": [r["name"] for r in binding if not r["pass"]],
    }


# --- the report table -----------------------------------------------------------------------------


def _where_text(where):
    if not where:
        return ""
    parts = [str(where["corner"]) if where["corner"] is not None else "no corner"]
    if where.get("temp") is not None:
        parts.append(f"{where['temp']:g} degC")
    if where.get("sample") is not None:
        word = "sample" if isinstance(where["sample"], int) else "samples"
        parts.append(f"{word} {where['sample']}")
    if where.get("reading") and where["reading"] != "kit":
        parts.append(f"{where['reading']} reading")
    return ", ".join(parts)


def _limit_text(kind, limit, unit):
    sign = "<=" if kind == "max" else ">="
    return f"{sign} {limit:g} {unit}".rstrip()


def format_table(results):
    """Markdown lines: row, worst, limit, margin %, where. Stretch rows are marked and gate nothing;
    `where` names the reading when it is silicon (kit otherwise), an unmeasured row its first missing point."""
    lines = ["| row | worst | limit | margin % | where |", "|---|---|---|---|---|"]
    for r in results:
        name = r["name"] + (" (stretch)" if r["stretch"] else "")
        if r["statistic"]:
            name += f" [{r['statistic']}]"
        kind, limit = r["limit"]
        if not r["measured"]:
            note = r["message"].split(": ", 1)[1].replace("|", "/")
            lines.append(f"| {name} | not measured | {_limit_text(kind, limit, r['unit'])} | -inf | {note} |")
            continue
        unit = "" if r["statistic"] == "sigma/mean" else r["unit"]
        worst = f"{r['worst']:.4g} {unit}".rstrip()
        limits = ", ".join(_limit_text(c["kind"], c["limit"], r["unit"]) for c in r["checks"])
        verdict_word = "" if r["pass"] else " FAIL"
        margin = f"{100 * r['margin']:+.1f}{verdict_word}"
        lines.append(f"| {name} | {worst} | {limits} | {margin} | {_where_text(r['where'])} |")
    return "\n".join(lines)
