"""gibsize.layout.route: the channel assignment, trunks, jumpers and the floor plan's rows."""

import copy

import pytest

from gibsize.layout import devices, route

NFET = "sky130_fd_pr__nfet_01v8"


def nfet(name, left, gate, right, l=1.0):
    return {"name": name, "role": None, "geom": devices.mos_unit(NFET, 1.0, l),
            "nets": {"left": left, "right": right, "gate": gate}}


def nrow(name, units):
    return {"name": name, "ring": "p", "ring_net": "vss", "units": units}


# LEFT-EDGE ASSIGNMENT

@pytest.mark.parametrize("spans", [
    {"a": [0.0, 5.0], "b": [4.0, 9.0]},
    {"b": [4.0, 9.0], "a": [0.0, 5.0]},
    {"a": [0.0, 9.0], "b": [4.0, 5.0]},
    {"b": [4.0, 5.0], "a": [0.0, 9.0]},
])
def test_overlapping_trunks_never_share_a_track(spans):
    tracks = route.left_edge(spans)
    assert tracks["a"] != tracks["b"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_trunks_share_a_track_just_past_the_gap_only(order):
    gap = route.TRUNK_GAP
    apart = {"a": [0.0, 2.0], "b": [2.0 + gap, 6.0]}
    close = {"a": [0.0, 2.0], "b": [2.0 + gap - 0.005, 6.0]}
    assert len(set(route.left_edge({net: apart[net] for net in order}).values())) == 1
    assert len(set(route.left_edge({net: close[net] for net in order}).values())) == 2


def test_ring_net_takes_the_track_next_to_the_ring():
    tracks = route.left_edge({"a": [-5.0, 0.0], "vss": [-4.0, -4.0], "b": [1.0, 3.0]}, first="vss")
    assert tracks["vss"] == 0 and tracks["a"] == 1 and tracks["b"] == 0


@pytest.mark.parametrize("order", [("long", "pad"), ("pad", "long")])
def test_one_pin_pad_sits_nearest_the_ring(order):
    spans = {"vss": [-10.0, 10.0], "long": [-8.0, 8.0], "pad": [1.0, 1.0]}
    tracks = route.left_edge({net: spans[net] for net in ("vss",) + order}, first="vss")
    assert tracks == {"vss": 0, "pad": 1, "long": 2}


def test_backward_span_fails():
    with pytest.raises(ValueError, match="trunk of a ends at 1 before it starts at 2"):
        route.left_edge({"a": [2.0, 1.0]})


# TRUNKS AND JUMPERS OF PLACED ROWS

def test_net_with_one_pin_gets_no_trunk():
    rows = route.place_rows([nrow("solo", [nfet("M_A", "vss", "a", "y"), nfet("M_B", "vss", "b", "y")])])
    gate = next(x for net, x, *_ in rows[0]["terms"] if net == "a")
    assert rows[0]["spans"]["down"]["a"] == [gate, gate]
    blocks, tracks = route.route(rows)
    (x0, _, x1, _), = tracks["a"]
    assert x1 - x0 == pytest.approx(2 * route.TRUNK_END)
    # y has two pins: its trunk runs from the one to the other
    ys = sorted(x for net, x, *_ in rows[0]["terms"] if net == "y")
    assert rows[0]["spans"]["up"]["y"] == ys


def test_net_in_two_rows_joins_by_a_jumper_within_its_span():
    rows = route.place_rows([nrow("low", [nfet("M_A", "vss", "g", "n1"), nfet("M_B", "vss", "g", "n2")]),
                             nrow("high", [nfet("M_C", "vss", "n1", "z"), nfet("M_D", "vss", "n2", "z")])])
    jumpers = {net: (x, low, high) for row in rows for net, x, low, high in row["jumpers"]}
    assert set(jumpers) == {"n1", "n2", "vss"}
    for net in ("n1", "n2"):
        x, low, high = jumpers[net]
        assert (low, high) == ((0, "up"), (1, "down"))
        pins = [t[1] for row in rows for t in row["terms"] if t[0] == net]
        assert min(pins) - route.CLEAR <= x <= max(pins) + route.CLEAR
    # no other net's column between the rows within CLEAR of a jumper
    columns = [t for t in rows[0]["terms"] if t[3] == "up"] + [t for t in rows[1]["terms"] if t[3] == "down"]
    for net, (x, *_rest) in jumpers.items():
        assert all(abs(x - t[1]) >= route.CLEAR - 1e-9 for t in columns if t[0] != net)
    xs = sorted(x for x, *_rest in jumpers.values())
    assert all(b - a >= route.CLEAR - 1e-9 for a, b in zip(xs, xs[1:]))


def test_ring_joins_its_own_channels_without_a_jumper():
    rows = route.place_rows([nrow("only", [nfet("M_A", "vss", "vss", "y")])])
    assert rows[0]["jumpers"] == []


# GARBLED FLOOR PLANS

def good_rows():
    return [nrow("first", [nfet("M_A", "vss", "a", "y")]), nrow("second", [nfet("M_B", "vss", "y", "z")])]


@pytest.mark.parametrize("garble, message", [
    (lambda rows: rows[1].update(units=[]), "row second has no units"),
    (lambda rows: rows[1].pop("units"), "row second: no name or no list of units"),
    (lambda rows: rows[1].pop("name"), "row 2 from the bottom: no name or no list of units"),
    (lambda rows: rows[0].update(ring="x"), "row first: ring 'x'"),
    (lambda rows: rows[0].update(ring_net=None), "row first: ring 'p' with net None"),
    (lambda rows: rows[1]["units"][0].pop("geom"), "row second: unit 'M_B' has no geometry or nets"),
    (lambda rows: rows[1]["units"][0]["geom"].update(kind="bjt"), "row second: unit 'M_B' has no geometry or nets"),
    (lambda rows: rows[0]["units"].append("M_C"), "row first: unit 'M_C' has no geometry or nets"),
    (lambda rows: rows[1]["units"][0].update(gate_side="up"), "row second: unit 'M_B' takes its gate up"),
    (lambda rows: rows[1]["units"][0].update(gate_side="left"), "row second: unit 'M_B' takes its gate left"),
])
def test_garbled_floor_plan_fails_naming_its_row(garble, message):
    rows = copy.deepcopy(good_rows())
    garble(rows)
    with pytest.raises(ValueError, match=message):
        route.place_rows(rows)


def test_empty_floor_plan_fails():
    with pytest.raises(ValueError, match="no list of rows"):
        route.place_rows([])


# TURNED UNITS

@pytest.mark.parametrize("turn, sides", [(0, ["down", "down"]), (90, ["up", "down"]), (270, ["down", "up"])])
def test_turned_resistor_keeps_its_pads_at_one_end(turn, sides):
    flat = devices.res_unit(0.35, 19.38, 4)
    unit = devices.res_unit(0.35, 19.38, 4, turn)
    assert (unit["half_x"], unit["half_y"]) == ((flat["half_x"], flat["half_y"]) if not turn
                                                else (flat["half_y"], flat["half_x"]))
    (xa, ya), (xb, yb) = unit["pads"]
    if turn:
        assert xa == xb and abs(xa) == pytest.approx(abs(flat["pads"][0][1]))
        assert (xa < 0) == (turn == 90)
    row = {"name": "r", "ring": "p", "ring_net": "vss",
           "units": [{"name": "R", "role": None, "geom": unit, "nets": {"p": "a", "n": "b"}, "x": 0.0}]}
    assert [t[3] for t in route.terminals(row)] == sides


@pytest.mark.parametrize("turn", [45, 180])
def test_resistor_turned_another_way_fails(turn):
    with pytest.raises(ValueError, match=f"turned by {turn}: only 0, 90 and 270"):
        devices.res_unit(0.35, 19.38, 4, turn)


def test_mim_turned_half_a_turn_leaves_north():
    flat, turned = devices.mim_unit(10, 10), devices.mim_unit(10, 10, 180)
    for plate in ("top", "bottom"):
        assert turned[plate] == (-flat[plate][0], -flat[plate][1]) and turned[plate][1] > 0
    with pytest.raises(ValueError, match="MiM turned by 90: only 0 and 180"):
        devices.mim_unit(10, 10, 90)
    unit = {"name": "C", "role": None, "geom": turned, "nets": {"top": "t", "bottom": "b"}, "x": 0.0, "y": 0.0}
    row = {"name": "cap", "ring": None, "ring_net": None, "units": [unit]}
    assert {t[0]: t[3] for t in route.terminals(row)} == {"t": "up", "b": "up"}
    # every stub box lies north of the unit's centre
    boxes = [line.split()[2:6] for line in route.mim_stubs(unit) if line.startswith("box values")]
    assert boxes and all(float(y0[:-2]) > 0 for _x0, y0, _x1, _y1 in boxes)


def test_mosfet_turned_a_quarter_puts_its_channel_along_y():
    flat = devices.mos_unit(NFET, 1.72, 15.7)
    unit = devices.mos_unit(NFET, 1.72, 15.7, 90)
    assert (unit["half_x"], unit["half_y"]) == (flat["half_y"], flat["half_x"])
    assert unit["left"] == (0.0, -flat["left"][0]) and unit["right"] == (0.0, -flat["right"][0])
    assert unit["gate"] == (flat["gate"][1], 0.0) and unit["gate"][0] < 0
    x0, y0, x1, y1 = unit["gate_pad"]
    assert x0 < x1 and y0 < y1 and x0 <= unit["gate"][0] <= x1
    row = {"name": "m", "ring": "p", "ring_net": "vss",
           "units": [{"name": "M", "role": None, "geom": unit, "nets": {"left": "s", "right": "d", "gate": "g"},
                      "x": 0.0}]}
    assert {t[0]: t[3] for t in route.terminals(row)} == {"s": "up", "d": "down", "g": "down"}
    with pytest.raises(ValueError, match="mosfet turned by 270: only 0 and 90"):
        devices.mos_unit(NFET, 1.0, 1.0, 270)


def boxes(lines, layer):
    """(x0, y0, x1, y1) of every box that LINES paint on LAYER."""
    out = []
    for k, line in enumerate(lines):
        if line.startswith("box values") and (line.endswith(f"paint {layer}")
                                              or lines[k + 1:k + 2] == [f"paint {layer}"]
                                              or lines[k + 1:k + 3][-1:] == [f"paint {layer}"]):
            out.append(tuple(float(v[:-2]) for v in line.split(";")[0].split()[2:6]))
    return out


def test_turned_short_unit_keeps_its_strips_metal_apart():
    unit = {"name": "M_S", "role": None, "geom": devices.mos_unit(NFET, 0.42, 0.15, 90),
            "nets": {"left": "s", "right": "d", "gate": "g"}}
    rows = route.place_rows([nrow("short", [unit])])
    blocks, _ = route.route(rows)
    nets = {comment.split()[1]: lines for comment, lines in blocks if comment.startswith("net ")}
    for layer in ("metal1", "metal2"):
        top = [b for b in boxes(nets["s"], layer) if b[1] < rows[0]["y"] + 0.5 and b[3] > rows[0]["y"]]
        low = [b for b in boxes(nets["d"], layer) if b[3] > rows[0]["y"] - 0.5 and b[1] < rows[0]["y"]]
        assert top and low
        gap = min(a[1] for a in top) - max(b[3] for b in low)
        assert gap >= 0.14 - 1e-9, (layer, gap)


def test_turned_gate_taken_up_rises_beside_the_unit():
    unit = {"name": "M_U", "role": None, "geom": devices.mos_unit(NFET, 1.0, 0.15, 90),
            "nets": {"left": "s", "right": "d", "gate": "g"}, "gate_side": "up"}
    rows = route.place_rows([nrow("up", [unit])])
    sides = {t[0]: t[3] for t in rows[0]["terms"]}
    assert sides == {"s": "up", "d": "down", "g": "up"}
    assert "g" in rows[0]["above_y"] and "g" not in rows[0]["below_y"]


# JUMPERS: ON BOTH TRUNKS, APART, ROUND ARRAYS AND MATCHED GROUPS

def jumpers_of(rows):
    return [(net, x, low, high) for row in rows for net, x, low, high in row["jumpers"]]


def test_jumper_lies_on_both_trunks_when_the_spans_do_not_meet():
    # n leaves the low row at its left end and enters the high row at its right end
    rows = route.place_rows([
        nrow("low", [nfet("M_A", "vss", "g", "n"), nfet("M_B", "vss", "g", "p"), nfet("M_C", "vss", "g", "p")]),
        nrow("high", [nfet("M_D", "vss", "q", "z"), nfet("M_E", "vss", "q", "z"), nfet("M_F", "vss", "n", "z")])])
    (net, x, low, high), = [j for j in jumpers_of(rows) if j[0] == "n"]
    for index, side in (low, high):
        x0, x1 = rows[index]["spans"][side]["n"]
        assert x0 - 1e-9 <= x <= x1 + 1e-9


def symmetric_rows(middle=None):
    """Two nets whose pins stand mirrored about x = 0 in both rows, so that both would jump at 0."""
    low = nrow("low", [nfet("M_A", "vss", "g", "n1"), nfet("M_B", "vss", "g", "n2"),
                       nfet("M_C", "n2", "g", "vss"), nfet("M_D", "n1", "g", "vss")])
    high = nrow("high", [nfet("M_E", "vss", "n1", "z"), nfet("M_F", "vss", "n2", "z"),
                         nfet("M_G", "z", "n2", "vss"), nfet("M_H", "z", "n1", "vss")])
    return [low] + ([middle] if middle else []) + [high]


@pytest.mark.parametrize("first", ["a", "b"])
def test_jumpers_of_two_nets_keep_clear_of_each_other(first):
    # two nets with the same spans both want x = 0; whichever is placed first takes it
    empty = [{"terms": [], "units": [], "x_lo": -10.0, "x_hi": 10.0} for _ in range(2)]
    low, high = (0, "up"), (1, "down")
    spans = {low: {"a": [-5.0, 5.0], "b": [-5.0, 5.0]}, high: {"a": [-5.0, 5.0], "b": [-5.0, 5.0]}}
    other = "b" if first == "a" else "a"
    x = route.jumper_x(empty, spans, [], first, low, high)
    assert x == pytest.approx(0.0, abs=route.JUMP_STEP)
    y = route.jumper_x(empty, spans, [(first, x, low, high)], other, low, high)
    assert abs(y - x) >= route.CLEAR - 1e-9
    assert route.jumper_x(empty, spans, [(other, x, low, high)], other, low, high) == x   # its own


@pytest.mark.parametrize("kind", ["mim", "matched"])
def test_jumper_goes_round_a_mim_or_a_matched_group(kind):
    if kind == "mim":
        units = [{"name": "C_A", "role": None, "geom": devices.mim_unit(12.0, 12.0), "nets": {"top": "t", "bottom": "u"}}]
        middle = {"name": "cap", "ring": None, "ring_net": None, "units": units}
    else:
        units = [dict(nfet(f"M_M{k}", "vss", "h", "vss", l=4.0), matched=True) for k in range(6)]
        middle = nrow("pair", units)
    rows = route.place_rows(symmetric_rows(middle))
    box = [(u["x"] - u["geom"]["half_x"], u["x"] + u["geom"]["half_x"]) for u in rows[1]["units"]]
    for net, x, low, high in jumpers_of(rows):
        if low[0] < 1 < high[0] or (low[0], high[0]) == (0, 2):
            assert all(x <= x0 - route.CLEAR + 1e-9 or x >= x1 + route.CLEAR - 1e-9 for x0, x1 in box), (net, x)
