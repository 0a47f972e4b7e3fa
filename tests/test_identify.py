import pytest

from upvt import identify, pads, sample

BOX = {"vccd": [1.62, 1.98], "vddio": [2.97, 3.63], "temp": [-40.0, 125.0]}
RULES = {"version": identify.RULE_VERSION, "middle": ["vddio"], "share_pct": 2.0, "depth": 4}
ENTRIES = [(0.05, 1.0), (0.05, 5.0), (0.05, 30.0), (1.5, 1.0), (1.5, 5.0), (1.5, 30.0)]


def base(pvt, transition, load):
    """Linear on every axis, so the multilinear surface is exact on any grid."""
    vccd, vddio, temp = pvt
    return 1.0 + 0.1 * (1.98 - vccd) + 0.2 * (3.63 - vddio) + 0.001 * (temp + 40) \
        + 0.2 * transition + 0.03 * load


def hat(value, low, peak, high):
    if value <= low or value >= high:
        return 0.0
    if value <= peak:
        return (value - low) / (peak - low)
    return (high - value) / (high - peak)


BUMPS = {"temp": (-40.0, 42.5, 125.0), "vddio": (2.97, 3.135, 3.3)}


def bumped(axis, peak, share):
    """Values that rise by share at the peak line of one axis and by less towards the lines
    either side of it. Where the surface has those two lines, the relative error at the
    peak is share / (1 + share)."""
    position = ("vccd", "vddio", "temp").index(axis)
    low, peak, high = BUMPS[axis]

    def value(pvt, transition, load):
        return base(pvt, transition, load) * (
            1.0 + share * hat(pvt[position], low, peak, high))
    return value


def make_unit(name="dm=110,slow=0"):
    return identify.Unit(name, {"out_pad": {"entries": list(ENTRIES), "floor": 0.04,
                                            "quantities": ["cell_rise", "rise_transition"]}})


class Simulator:
    def __init__(self, functions):
        self.functions = functions
        self.calls = []

    def __call__(self, requests):
        self.calls.append(requests)
        found = {}
        for name, arcs in requests.items():
            function = self.functions[name]
            for arc, wanted in arcs.items():
                for quantity, scale in (("cell_rise", 1.0), ("rise_transition", 2.0)):
                    found.setdefault(name, {})[(arc, quantity)] = {
                        e: scale * function(*e) for e in wanted}
        return found


def run(functions, budget=None, rules=RULES):
    units = [make_unit(name) for name in functions]
    simulate = Simulator(functions)
    used = identify.identify(units, BOX, rules, budget, simulate)
    return units, used, simulate


def share_for(error_pct):
    error = error_pct / 100.0
    return error / (1.0 - error)


# LATTICE AND POINTS

def test_start_lines_are_the_edges_and_the_middle_vddio_line():
    lines = identify.start_lines(BOX, RULES)
    assert lines == {"vccd": [1.62, 1.98], "vddio": [2.97, 3.3, 3.63], "temp": [-40.0, 125.0]}
    assert len(identify.points_of(lines)) == 12


def test_first_round_holds_34_points():
    lines = identify.start_lines(BOX, RULES)
    middle = identify.intermediate_points(lines)
    assert len(middle) == 22
    assert sum(1 for axis in middle.values() if axis is None) == 2
    assert identify.first_round_points(BOX, RULES) == 34


def test_the_ci_corner_of_the_first_release_lies_on_the_lattice():
    assert not identify.off_lattice((1.8, 3.0525, 63.125), BOX, 4, 0.25)
    assert identify.off_lattice((1.9661, 3.2407, 48.3187), BOX, 4, 0.25)


@pytest.mark.parametrize("offset, clear", [(0.26, True), (0.24, False)])
def test_lattice_clearance_just_past_the_limit(offset, clear):
    step = {a: identify.finest_step(BOX, a, 4) for a in BOX}
    point = tuple(BOX[a][0] + (3 + offset) * step[a] for a in ("vccd", "vddio", "temp"))
    assert identify.off_lattice(point, BOX, 4, 0.25) is clear
    below = tuple(BOX[a][0] + (3 - offset) * step[a] for a in ("vccd", "vddio", "temp"))
    assert identify.off_lattice(below, BOX, 4, 0.25) is clear


def test_no_round_simulates_a_point_finer_than_the_lattice():
    lines = identify.start_lines(BOX, RULES)
    for _ in range(2):
        lines = identify.halved(lines, "temp")
    assert identify.can_halve(lines, "temp", BOX, 4)
    lines = identify.halved(lines, "temp")
    assert len(lines["temp"]) == 9
    assert not identify.can_halve(lines, "temp", BOX, 4)
    lattice = identify.lattice(BOX, 4)["temp"]
    assert {p[2] for p in identify.intermediate_points(lines)} <= set(lattice)


# ERRORS

def test_relative_error_against_a_hand_calculation():
    assert identify.relative_error(1.05, 1.0, 0.04) == pytest.approx(0.05)
    assert identify.relative_error(0.012, 0.010, 0.04) == pytest.approx(0.002 / 0.04)
    assert identify.relative_error(0.9, 1.0, 0.0) == pytest.approx(-0.1)


def test_the_error_floor_is_2_ps_over_5_percent():
    assert sample.error_floor() == pytest.approx(0.04)


@pytest.mark.parametrize("order", [("vddio", "temp"), ("temp", "vddio")])
def test_the_larger_axis_error_wins_in_both_orders(order):
    lines = identify.start_lines(BOX, RULES)
    rms = {"vccd": 0.1, order[0]: 0.9, order[1]: 1.1}
    assert identify.worst_axis(rms, lines, BOX, 4) == order[1]


def test_equal_axis_errors_take_the_first_axis():
    lines = identify.start_lines(BOX, RULES)
    assert identify.worst_axis({"vccd": 1.0, "vddio": 1.0, "temp": 0.5}, lines, BOX,
                               4) == "vccd"


@pytest.mark.parametrize("axis, peak", [("temp", 42.5), ("vddio", 3.135)])
def test_a_round_halves_the_axis_that_bends(axis, peak):
    units, _, _ = run({"dm=110,slow=0": bumped(axis, peak, 0.05)}, budget=34)
    unit = units[0]
    first = unit.rounds[0]
    assert first["axis"] == axis
    assert first["worst_pct"] == pytest.approx(100 * 0.05 / 1.05, rel=1e-6)
    others = [a for a in ("vccd", "vddio", "temp") if a != axis]
    assert all(first["rms_pct"][a] < 1e-9 for a in others)


def test_every_measured_round_is_told_as_it_ends(capsys):
    from upvt import sample
    units = [make_unit()]
    simulate = Simulator({"dm=110,slow=0": bumped("temp", 42.5, share_for(2.01))})
    simulate.counts = {"simulated": 7}
    identify.identify(units, BOX, RULES, 57, simulate, told=sample.round_line(simulate))
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[1].strip() for line in lines] == [
        "dm=110,slow=0 round 1", "dm=110,slow=0 round 2"]
    assert "worst 2.01%" in lines[0] and "7 transients simulated so far" in lines[0]


# STOPPING

@pytest.mark.parametrize("error_pct, stopped, rounds", [(1.99, "share", 1), (2.01, None, 2)])
def test_share_just_past_the_limit_on_each_side(error_pct, stopped, rounds):
    units, used, _ = run({"dm=110,slow=0": bumped("temp", 42.5, share_for(error_pct))},
                         budget=57)
    unit = units[0]
    assert unit.rounds[0]["worst_pct"] == pytest.approx(error_pct, rel=1e-6)
    assert len(unit.rounds) == rounds
    if stopped:
        assert unit.stopped == stopped
        assert identify.final_lines(unit)["temp"] == [-40.0, 125.0]
        assert len(used) == 34
    else:
        assert unit.rounds[0]["axis"] == "temp"
        assert identify.final_lines(unit)["temp"] == [-40.0, 42.5, 125.0]
        assert len(used) == 57


@pytest.mark.parametrize("budget, rounds, stopped", [(56, 1, "budget"), (57, 2, "share")])
def test_a_budget_one_point_short_of_a_round(budget, rounds, stopped):
    units, used, _ = run({"dm=110,slow=0": bumped("temp", 42.5, 0.05)}, budget=budget)
    unit = units[0]
    assert len(unit.rounds) == rounds
    assert unit.stopped == stopped
    if stopped == "budget":
        assert len(used) == 34
        assert unit.next_points == 23
        assert identify.final_lines(unit) == identify.start_lines(BOX, RULES)
        text = identify.summary(unit)
        assert "stopped by the budget" in text and "4.76%" in text and "23 more" in text
    else:
        assert len(used) == 57


def test_a_budget_of_33_is_refused_with_the_count():
    with pytest.raises(identify.IdentifyError, match="below the 34 PVT points"):
        run({"dm=110,slow=0": base}, budget=33)
    units, used, _ = run({"dm=110,slow=0": base}, budget=34)
    assert units[0].stopped == "share" and len(used) == 34


def test_modes_share_their_points_in_the_budget():
    units, used, _ = run({"dm=110,slow=0": bumped("temp", 42.5, 0.05),
                          "dm=111,slow=0": base}, budget=57)
    assert [u.stopped for u in units] == ["share", "share"]
    assert len(used) == 57
    assert identify.final_lines(units[1]) == identify.start_lines(BOX, RULES)


def test_the_worst_axis_at_its_finest_spacing_stops_the_unit():
    def stepped(pvt, transition, load):
        return base(pvt, transition, load) * (1.0 + 0.05 * (pvt[2] not in (-40.0, 125.0)))
    rules = dict(RULES, depth=2)
    units, _, _ = run({"dm=110,slow=0": stepped}, rules=rules)
    assert units[0].stopped == "depth"
    assert [r["axis"] for r in units[0].rounds] == ["temp", None]
    assert units[0].rounds[-1]["worst_pct"] > 2.0
    assert identify.final_lines(units[0])["vccd"] == [1.62, 1.98]


def test_a_worst_axis_that_cannot_be_halved_is_not_passed_over():
    lines = identify.start_lines(BOX, RULES)
    rms = {"vccd": 0.1, "vddio": 1.0, "temp": 0.2}
    assert identify.worst_axis(rms, lines, BOX, 2) is None
    assert identify.worst_axis(rms, lines, BOX, 3) == "vddio"


def test_the_next_round_counts_points_that_other_units_took():
    functions = {"dm=110,slow=0": bumped("vddio", 3.135, 0.05),
                 "dm=111,slow=0": bumped("temp", 42.5, 0.05)}
    units, used, _ = run(functions, budget=57)
    driven, pulled = units
    assert driven.rounds[0]["axis"] == "vddio" and pulled.rounds[0]["axis"] == "temp"
    # driven count after the pulled round
    assert pulled.stopped == "share" and len(pulled.rounds) == 2
    assert driven.stopped == "budget" and len(used) == 57
    lines = identify.halved(identify.start_lines(BOX, RULES), "vddio")
    assert driven.next_points == len(set(identify.intermediate_points(lines)) - used)


def test_a_rerun_with_the_same_inputs_reaches_the_same_grid():
    first, used, _ = run({"dm=110,slow=0": bumped("vddio", 3.135, 0.04)})
    again, used_again, _ = run({"dm=110,slow=0": bumped("vddio", 3.135, 0.04)})
    assert identify.final_lines(first[0]) == identify.final_lines(again[0])
    assert used == used_again


# SENTINELS

def test_intermediate_points_carry_sentinels_and_joining_points_are_completed():
    units, _, simulate = run({"dm=110,slow=0": bumped("temp", 42.5, 0.05)}, budget=57)
    first_round = simulate.calls[1]["dm=110,slow=0"]["out_pad"]
    at_temp_middle = {e for e in first_round if e[0] == (1.62, 2.97, 42.5)}
    assert {(t, c) for _, t, c in at_temp_middle} == {(0.05, 1.0), (0.05, 30.0), (1.5, 1.0),
                                                      (1.5, 30.0), (0.05, 5.0)} or \
        {(t, c) for _, t, c in at_temp_middle} == {(0.05, 1.0), (0.05, 30.0), (1.5, 1.0),
                                                   (1.5, 30.0), (1.5, 5.0)}
    second_round = simulate.calls[2]["dm=110,slow=0"]["out_pad"]
    completed = {(t, c) for p, t, c in second_round if p == (1.62, 2.97, 42.5)}
    assert completed | {(t, c) for _, t, c in at_temp_middle} == set(ENTRIES)


@pytest.mark.parametrize("curved", [5.0, 1.0])
def test_most_curved_entry_in_both_orders(curved):
    unit = make_unit()
    points = identify.points_of(identify.start_lines(BOX, RULES))
    for quantity in unit.arcs["out_pad"]["quantities"]:
        for p in points:
            for t, c in ENTRIES:
                bend = 0.3 if (c == 5.0 and t == curved) or (c == 5.0 and curved == 1.0
                                                             and t == 1.5) else 0.0
                unit.values[("out_pad", quantity)][(p, t, c)] = 1.0 + 0.03 * c + bend
    chosen = identify.most_curved(unit, "out_pad", points)
    assert chosen == ((0.05, 5.0) if curved == 5.0 else (1.5, 5.0))


# FAILED POINTS

def test_a_missing_point_fails_the_round():
    def dropping(requests):
        found = Simulator({"dm=110,slow=0": base})(requests)
        table = found["dm=110,slow=0"][("out_pad", "cell_rise")]
        if any(p[2] == 42.5 for p, _, _ in table):
            table.pop(next(e for e in sorted(table, key=repr) if e[0][2] == 42.5))
        return found
    with pytest.raises(identify.IdentifyError, match="without a value"):
        identify.identify([make_unit()], BOX, RULES, None, dropping)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf")])
def test_a_garbled_value_fails_the_round(garbled):
    def garbling(requests):
        found = Simulator({"dm=110,slow=0": base})(requests)
        table = found["dm=110,slow=0"][("out_pad", "rise_transition")]
        table[sorted(table, key=repr)[0]] = garbled
        return found
    with pytest.raises(identify.IdentifyError, match="came back as"):
        identify.identify([make_unit()], BOX, RULES, None, garbling)


def test_the_pad_description_gives_the_rules():
    rules = identify.rules(pads.load("sky130_fd_io__top_gpiov2"))
    assert rules["middle"] == ["vddio"] and rules["share_pct"] == 2.0 and rules["depth"] == 4


@pytest.mark.parametrize("given, message", [
    ({"middle": ["vdd"], "share_pct": 2.0, "depth": 4}, "middle"),
    ({"middle": ["vddio"], "share_pct": 5.0, "depth": 4}, "share_pct"),
    ({"middle": ["vddio"], "share_pct": 2.0, "depth": 1}, "depth"),
])
def test_garbled_rules_are_refused(given, message):
    with pytest.raises(ValueError, match=message):
        identify.rules({"pad": "nokit", "identification": given})
    with pytest.raises(ValueError, match="no \\[identification\\]"):
        identify.rules({"pad": "nokit"})
