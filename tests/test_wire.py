import copy
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from jamlimit import characterise as ch
from jamlimit import kit, model, shipped, spice
from jamlimit.checks.paths import definitions, netlist, opensta
from jamlimit.studies.wire import formula, longest, prediction, report, study

CASES = Path(__file__).parent / "cases"
SHAPE_CELL = "CASEXOR2_ASAP7_75t_R"
INV = "INVx8_ASAP7_75t_R"
SETRC = ("set_layer_rc -layer M1 -resistance 7.04175E-02 -capacitance 1e-10\n"
         "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01\n")
LN10 = math.log(10.0)


@pytest.fixture(scope="module")
def shape_lib():
    return shipped.read_cell(CASES / "simple_tt_shape.lib", SHAPE_CELL)


@pytest.fixture
def setrc(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text(SETRC)
    return path


def linear(tmp_path, points):
    results, _ = formula.simulate(points, tmp_path / "run", spice.Cache(tmp_path / "cache"), "unit")
    found = []
    for result in results:
        times, reason = formula.linear_times(result)
        assert reason is None
        found.append(times)
    return found


# FORMULA BY HAND

def test_sakurai_by_hand():
    # 1.02 x 100 fF x 1 kohm + 2.21 x (100 + 100 + 100) ps
    assert formula.sakurai(1e3, 1e3, 100e-15, 100e-15) == pytest.approx(765e-12)
    # a lumped load alone: 2.21 r_t c_l, where the true 90 % point is ln 10 r_t c_l
    assert formula.sakurai(1e3, 0.0, 0.0, 100e-15) == pytest.approx(221e-12)


def test_prediction_by_hand():
    # r_t = 693.147 ohm is 1 kohm as a linear driver; intrinsic 10 + 0.25 x 40 = 20 ps
    fit = {"intercept": 10.0, "slope": 0.25, "r_t": 1e3 * math.log(2)}
    ninety = {"ohm": 800.0, "intercept_s": 15e-12}
    linear_s, ninety_s = prediction.predict(fit, ninety, (1e3, 100e-15), 10e-15, 40.0, 1e-12)
    # 20 + 102 + 2.21 x (10 + 10 + 100) ps
    assert linear_s == pytest.approx(387.2e-12)
    # 15 + 102 + 2.21 x (8 + 10 + 80) ps
    assert ninety_s == pytest.approx(333.58e-12)


def test_error_sign_and_spread():
    assert formula.error_pct(90.0, 100.0) == pytest.approx(-10.0)
    assert formula.spread([-3.0, 1.0, 2.0]) == {"worst_pct": -3.0, "median_pct": 1.0, "least_pct": -3.0,
                                                "greatest_pct": 2.0, "count": 3}
    assert formula.spread([3.0, -1.0, -2.0])["worst_pct"] == 3.0
    with pytest.raises(formula.WireError):
        formula.spread([])
    with pytest.raises(formula.WireError):
        formula.error_pct(1.0, 0.0)


# R_90 FIT

def test_r90_fit_recovers_a_line():
    loads = [1e-15, 5e-15, 20e-15, 40e-15]
    times = [5e-12 + 2.21 * 800.0 * load for load in loads]
    ohm, intercept, residual = formula.fit_r90(loads, times)
    assert ohm == pytest.approx(800.0)
    assert intercept == pytest.approx(5e-12)
    assert residual == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("loads, times, message", [
    ([1e-15], [1e-12], "two or more"),
    ([1e-15, 2e-15], [1e-12], "two or more"),
    ([1e-15, 2e-15], [1e-12, math.nan], "not finite"),
    ([1e-15, 1e-15], [1e-12, 2e-12], "two different"),
    ([1e-15, 2e-15], [2e-12, 1e-12], "falls with load"),
])
def test_r90_fit_refuses_garbled_input(loads, times, message):
    with pytest.raises(formula.WireError, match=message):
        formula.fit_r90(loads, times)


# LADDER AGAINST HAND SUMS

@pytest.mark.spice
def test_lumped_rc_ninety_percent_point(tmp_path):
    [times] = linear(tmp_path, [formula.linear_point("lumped", 2e3, 0.0, 0.0, 50e-15)])
    assert times["t90"] == pytest.approx(LN10 * 2e3 * 50e-15, rel=2e-3)
    assert times["d50"] == pytest.approx(math.log(2) * 2e3 * 50e-15, rel=2e-3)


@pytest.mark.spice
def test_ladder_without_resistance_is_its_lumped_capacitance(tmp_path):
    point = formula.linear_point("no resistance", 1e3, 0.0, 50e-15, 10e-15)
    assert "Vw1 near w1 0" in point.deck and "Rw1" not in point.deck
    [times] = linear(tmp_path, [point])
    assert times["t90"] == pytest.approx(LN10 * 1e3 * 60e-15, rel=2e-3)


@pytest.mark.spice
def test_plain_resistor_driver_is_recovered(tmp_path):
    # The drive model fitted to a 1 kohm resistor's 50 % delays gives r_t = V_d/I_sat = ln 2 x 1 kohm
    loads = [2.0, 5.0, 10.0, 20.0, 50.0]     # fF
    found = linear(tmp_path, [formula.linear_point(f"resistor {load:g}", 1e3, 0.0, 0.0, load * 1e-15)
                              for load in loads])
    delays = [times["d50"] / 1e-12 for times in found]
    isat = formula.GRID_SUPPLY / 1e3
    fit = model.fit_at_slew("delay", "rise", loads, delays, isat, 1e-15, 1e-12)
    assert formula.linear_driver(fit.resistance) == pytest.approx(1e3, rel=0.01)

    # r_90 of the same resistor, slope over 2.21, is ln 10 / 2.21 kohm
    ohm, intercept, _ = formula.fit_r90([load * 1e-15 for load in loads], [times["t90"] for times in found])
    assert ohm == pytest.approx(1e3 * LN10 / 2.21, rel=0.01)
    assert abs(intercept) < 0.2e-12


@pytest.mark.spice
def test_formula_grid_against_hand_sums(tmp_path):
    record = formula.formula_grid(tmp_path / "grid", spice.Cache(tmp_path / "cache"), ratios=(0.1, 10.0))
    assert record["complete"] and record["failures"] == []
    assert len(record["rows"]) == 4 and len(record["ladder_check"]) == 4
    rows = {(row["r_ratio"], row["c_ratio"]): row for row in record["rows"]}

    # Formula at R = 100 ohm, C = 1 fF: 1.02 x 0.1 + 2.21 x (10 + 1 + 1) ps
    assert rows[(0.1, 0.1)]["formula_ps"] == pytest.approx(26.622)

    # Nearly lumped, so ln 10 times the Elmore delay 1k x 11 fF + 100 x (0.5 + 10) fF = 12.05 ps
    assert rows[(0.1, 0.1)]["ladder_ps"] == pytest.approx(LN10 * 12.05, rel=0.01)
    assert rows[(0.1, 0.1)]["error_pct"] == pytest.approx(100 * (26.622 / rows[(0.1, 0.1)]["ladder_ps"] - 1))

    # The grid is symmetric in R/r_t and C/c_l, which a swapped axis would not show but a wrong ratio would
    assert rows[(0.1, 10.0)]["ladder_ps"] == pytest.approx(rows[(10.0, 0.1)]["ladder_ps"], rel=1e-3)
    assert all(abs(check["error_pct"]) < 0.1 for check in record["ladder_check"])
    assert record["line_summary"]["count"] == 1
    assert record["line_summary"]["worst_pct"] == rows[(10.0, 10.0)]["error_pct"]


def test_linear_run_that_did_not_settle_fails():
    result = spice.Result({"t90": 1e-12, "d50": 0.5e-12, "end": 0.9}, [])
    assert formula.linear_times(result) == (None, "far end did not settle (0.9 V)")
    assert formula.linear_times(spice.Result({"end": 1.0}, ["t90", "d50"]))[0] is None


# LAYERS

def test_layer_by_hand(setrc, shape_lib):
    # 100 um of M2 is 4.62 kohm and 18.45 fF
    layer = formula.read_layer("M2", shape_lib.header, setrc)
    resistance, capacitance = layer.wire(100.0)
    assert resistance == pytest.approx(4623.11)
    assert capacitance == pytest.approx(18.4542e-15)


@pytest.mark.parametrize("layer, message", [("M1", "left out"), ("M9", "unknown layer"), ("m2", "unknown layer")])
def test_layer_outside_the_study_fails(setrc, shape_lib, layer, message):
    with pytest.raises(formula.WireError, match=message):
        formula.read_layer(layer, shape_lib.header, setrc)


def test_missing_setrc_fails(tmp_path, shape_lib):
    with pytest.raises(formula.WireError, match="cannot read"):
        formula.read_layer("M2", shape_lib.header, tmp_path / "setRC.tcl")


def test_setrc_without_the_layer_fails(tmp_path, shape_lib):
    path = tmp_path / "setRC.tcl"
    path.write_text("set_layer_rc -layer M3 -resistance 3.6E-02 -capacitance 1.5E-01\n")
    with pytest.raises(formula.WireError, match="no layer M2"):
        formula.read_layer("M2", shape_lib.header, path)


def test_unknown_liberty_unit_fails(setrc, shape_lib):
    header = copy.deepcopy(shape_lib.header)
    header.units["resistance"] = (1.0, "1ohm")
    with pytest.raises(formula.WireError, match="units"):
        formula.read_layer("M2", header, setrc)


def test_negative_length_fails(setrc, shape_lib):
    with pytest.raises(formula.WireError):
        formula.read_layer("M2", shape_lib.header, setrc).wire(-1.0)


# FAR-END LIMIT (R7)

def _with_limits(lib, output=None, inputs=None):
    lib = copy.deepcopy(lib)
    if output is not None:
        lib.pins["Y"].max_transition = output
        lib.pins["Y"].max_transition_source = "pin"
    if inputs is not None:
        for pin in lib.inputs():
            pin.max_transition = inputs
    return lib


def test_far_end_limit_takes_the_receiver_under_a_default_driver(shape_lib):
    # SIMPLE at TT: the output follows the 4000 ps default, every input carries 320 ps
    limit = prediction.far_end_limit(shape_lib, "Y", shape_lib, "A")
    assert (limit["limit"], limit["set_by"], limit["driver"], limit["receiver"]) == (320, "receiver", 4000, 320)


@pytest.mark.parametrize("driver, receiver, expected, set_by", [
    (250.0, 400.0, 250.0, "driver"), (400.0, 250.0, 250.0, "receiver"), (300.0, 300.0, 300.0, "both")])
def test_far_end_limit_takes_the_least_in_both_orders(shape_lib, driver, receiver, expected, set_by):
    # Each value from its own file: the driver's inputs and the receiver's output carry decoys
    driving = _with_limits(shape_lib, output=driver, inputs=10.0)
    receiving = _with_limits(shape_lib, output=5.0, inputs=receiver)
    limit = prediction.far_end_limit(driving, "Y", receiving, "B")
    assert (limit["limit"], limit["set_by"]) == (expected, set_by)


def test_far_end_limit_refuses_a_missing_input_limit(shape_lib):
    receiving = copy.deepcopy(shape_lib)
    receiving.pins["B"].max_transition = None
    with pytest.raises(formula.WireError, match="no max_transition"):
        prediction.far_end_limit(shape_lib, "Y", receiving, "B")
    with pytest.raises(formula.WireError, match="no input pin Y"):
        prediction.far_end_limit(shape_lib, "Y", shape_lib, "Y")


@pytest.mark.parametrize("a, b, expected", [((1.0, 1.2), (1.5, 0.9), ("B", 1.5)), ((1.5, 0.9), (1.0, 1.2), ("A", 1.5))])
def test_receiver_takes_the_largest_pin_in_both_orders(a, b, expected):
    capacitance = {"A": {"rise_swing": a[0], "fall_swing": a[1]}, "B": {"rise_swing": b[0], "fall_swing": b[1]}}
    assert prediction.receiver(capacitance) == expected


@pytest.mark.parametrize("capacitance", [{}, {"A": {"rise_swing": 1.0}}, {"A": {"rise_swing": 1.0,
                                                                              "fall_swing": math.nan}},
                                         {"A": {"rise_swing": "x", "fall_swing": 1.0}}])
def test_receiver_refuses_garbled_capacitance(capacitance):
    with pytest.raises(formula.WireError):
        prediction.receiver(capacitance)


# SEARCH

def counted(function):
    calls = []

    def transition_at(length):
        calls.append(length)
        return function(length)
    return transition_at, calls


def test_search_lands_on_the_limit():
    # 50 + 0.5 L + 0.01 L^2 reaches 320 at L = 141.21 um
    transition_at, calls = counted(lambda length: 50 + 0.5 * length + 0.01 * length ** 2)
    found = longest.search(transition_at, 320.0, 16.0, 40.0)
    assert not found.zero
    assert found.length == pytest.approx(141.21, rel=0.01)
    assert len(calls) <= 1 + longest.DOUBLINGS + 1 + longest.SEARCH_STEPS


def test_search_interpolates_in_the_last_bracket():
    # A line is found exactly: 100 + 2 L reaches 320 at 110 um
    found = longest.search(lambda length: 100 + 2 * length, 320.0, 16.0, 50.0)
    assert found.length == pytest.approx(110.0)
    assert found.bracket[0] <= found.length <= found.bracket[2]


def test_search_starting_past_the_limit_takes_the_first_doubling():
    found = longest.search(lambda length: 100 + 2 * length, 320.0, 16.0, 500.0)
    assert found.length == pytest.approx(110.0)


@pytest.mark.parametrize("at_zero, zero", [(320.01, True), (320.0, False), (319.0, False)])
def test_driver_just_past_the_limit_with_no_wire_is_zero_length(at_zero, zero):
    transition_at, calls = counted(lambda length: at_zero + 2 * length)
    found = longest.search(transition_at, 320.0, 16.0, 50.0)
    assert found.zero is zero
    if zero:
        assert found.length == 0.0 and calls == [0.0]
    else:
        assert found.length == pytest.approx((320.0 - at_zero) / 2, abs=1e-9)


def test_search_without_a_crossing_fails():
    with pytest.raises(formula.WireError, match="stays under"):
        longest.search(lambda length: 100.0, 320.0, 16.0, 50.0)


def test_search_with_a_failed_run_fails():
    with pytest.raises(formula.WireError, match="no far-end transition at 100 um"):
        longest.search(lambda length: None if length > 60 else 100 + length, 320.0, 16.0, 50.0)


def test_search_stops_at_its_count():
    transition_at, calls = counted(lambda length: 50 + 1e-4 * length ** 3)
    longest.search(transition_at, 320.0, 1e-9, 1.0, doublings=20, steps=3)
    doublings = sum(1 for length in calls[1:] if math.log2(length).is_integer())
    assert len(calls) == 1 + doublings + 3


@pytest.mark.parametrize("transition, passed", [
    (336.0, True), (336.01, False), (304.0, True), (303.99, False), (320.0, True), (None, False),
    (math.nan, False)])
def test_direct_run_just_past_the_bound(transition, passed):
    # 5 % of 320 ps is the larger bound
    assert longest.judge(transition, 320.0, 1e-12)[0] is passed


@pytest.mark.parametrize("transition, passed", [(22.0, True), (22.01, False), (18.0, True), (17.99, False)])
def test_direct_run_just_past_the_two_picosecond_bound(transition, passed):
    assert longest.judge(transition, 20.0, 1e-12)[0] is passed


@pytest.mark.parametrize("transitions, passed, message", [
    ({"Y.A.B0": 330.0, "Y.A.B1": 300.0}, True, "within bound"),
    ({"Y.A.B0": 330.0, "Y.A.B1": 336.0}, True, "within bound"),
    ({"Y.A.B0": 330.0, "Y.A.B1": 336.01}, False, "Y.A.B1 reaches 336"),
    ({"Y.A.B1": 336.01, "Y.A.B0": 330.0}, False, "Y.A.B1 reaches 336"),
    ({"Y.A.B0": 303.0, "Y.A.B1": 300.0}, False, "far-end transition 303"),
    ({"Y.A.B0": 330.0, "Y.A.B1": None}, False, "Y.A.B1 gave no far-end transition"),
    ({"Y.A.B1": 300.0}, False, "no far-end transition"),
])
def test_direct_run_of_every_state(transitions, passed, message):
    verdict = longest.judge_states(transitions, "Y.A.B0", 320.0, 1e-12)
    assert verdict[0] is passed and message in verdict[1]


@pytest.mark.parametrize("transitions, expected", [
    ({"Y.A": 330.0, "Y.B": 300.0}, "Y.A"), ({"Y.A": 300.0, "Y.B": 330.0}, "Y.B"),
    ({"Y.B": 330.0, "Y.A": 300.0}, "Y.B"), ({"Y.A": None, "Y.B": 300.0}, "Y.B"), ({"Y.A": None}, None)])
def test_slowest_state_in_both_orders(transitions, expected):
    assert longest.slowest(transitions) == expected


def fake_pin(monkeypatch, curves, rounds=None):
    """A pin of two states whose far-end transitions follow the given functions of length, without ngspice."""
    def far_transitions(job, case, layer, length, slew, states, folder, title):
        return {state.label: curves[state.label](length) for state in states}, []

    monkeypatch.setattr(longest, "far_transitions", far_transitions)
    monkeypatch.setattr(longest, "spef_check", lambda *args: None)
    if rounds:
        monkeypatch.setattr(longest, "ROUNDS", rounds)
    states = [SimpleNamespace(label=label) for label in curves]
    fit = {"intercept": 20.0, "slope": 0.0, "voltage": 1.0, "isat": 1e-3}
    case = SimpleNamespace(limit={"limit": 320.0}, search_slew=320.0, states=states, arc_state=states[0],
                           fits={"transition_rise": fit, "transition_fall": fit}, load=4.5, pin="Y")
    job = SimpleNamespace(time_scale=1e-12, cap_scale=1e-15)
    return job, case, formula.Layer("M2", 46.2311, 0.184542)


def test_longest_wire_searches_again_on_a_slower_state(monkeypatch, tmp_path):
    # Y.A, the limiting state at lumped load, reaches 320 ps at 110 um, where Y.B is at 344 ps (over 336);
    # Y.B reaches 320 ps at 100 um
    job, case, layer = fake_pin(monkeypatch, {"Y.A": lambda length: 100 + 2 * length,
                                              "Y.B": lambda length: 80 + 2.4 * length})
    entry = longest.longest_wire(job, case, layer, tmp_path, None)
    assert entry["passed"] and entry["state"] == "Y.B"
    assert entry["length"] == pytest.approx(100.0)
    assert [item["state"] for item in entry["rounds"]] == ["Y.A", "Y.B"]
    assert "after 2 searches, the last on Y.B" in entry["detail"]


def test_longest_wire_with_its_rounds_spent_fails(monkeypatch, tmp_path):
    job, case, layer = fake_pin(monkeypatch, {"Y.A": lambda length: 100 + 2 * length,
                                              "Y.B": lambda length: 80 + 2.4 * length}, rounds=1)
    entry = longest.longest_wire(job, case, layer, tmp_path, None)
    assert not entry["passed"] and entry["state"] == "Y.A"
    assert "Y.B reaches 344" in entry["detail"]


def test_longest_wire_of_a_state_over_the_limit_with_no_wire(monkeypatch, tmp_path):
    # Y.A is under the limit with no wire, Y.B is not, so the second search reports zero length
    job, case, layer = fake_pin(monkeypatch, {"Y.A": lambda length: 100 + 2 * length,
                                              "Y.B": lambda length: 330 + 2 * length})
    entry = longest.longest_wire(job, case, layer, tmp_path, None)
    assert entry["passed"] and entry["zero"] and entry["length"] == 0.0 and entry["state"] == "Y.B"


@pytest.mark.parametrize("rise, fall, expected", [(65.0, 57.0, 65.0), (57.0, 65.0, 65.0)])
def test_slower_edge_in_both_orders(rise, fall, expected):
    assert longest.slower_edge({"rise": {"transition": rise}, "fall": {"transition": fall}}) == expected


@pytest.mark.parametrize("rise, fall, expected", [(0.9, 0.7, "rise"), (0.7, 0.9, "fall")])
def test_steeper_edge_in_both_orders(rise, fall, expected):
    fits = {"transition_rise": {"voltage": rise, "isat": 1e-3, "edge": "rise"},
            "transition_fall": {"voltage": fall, "isat": 1e-3, "edge": "fall"}}
    assert longest.steeper(fits)["edge"] == expected


def test_first_guess_from_the_lumped_model(setrc, shape_lib):
    layer = formula.read_layer("M2", shape_lib.header, setrc)
    fit = {"intercept": 20.0, "slope": 0.0, "voltage": 1.0, "isat": 1e-3}
    # 1 ps per fF: room for 300 - 20 - 4 = 276 fF, or 1495.6 um of M2, halved
    guess = longest.first_guess(fit, 100.0, 4.0, layer, 300.0, 1e-12, 1e-15)
    assert guess == pytest.approx(276 / 0.184542 / 2)
    assert longest.first_guess(fit, 100.0, 400.0, layer, 300.0, 1e-12, 1e-15) == longest.FIRST_GUESS


# CELL RUNS

def test_cell_run_that_did_not_settle_fails():
    state = SimpleNamespace(state=SimpleNamespace(sense="negative_unate"))
    job = SimpleNamespace(vdd=0.7, time_scale=1e-12)
    values = {"n1": 1e-11, "f1": 1e-11, "e1": 0.2, "n2": 1e-11, "f2": 1e-11, "e2": 0.7}
    assert "did not settle" in prediction.far_end(job, state, spice.Result(values, []))[1]
    assert "measure failed" in prediction.far_end(job, state, spice.Result({}, ["n1"]))[1]
    values["e1"] = 0.0
    found, _ = prediction.far_end(job, state, spice.Result(values, []))
    assert found["fall"]["far_90"] == pytest.approx(10.0)


@pytest.fixture(scope="module")
def inverter_job(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wire_job")
    return ch.make_job("INVx8", "R", "tt", folder / "build", folder / "cache")


@pytest.mark.spice
def test_cell_into_no_wire_matches_the_arc_deck(inverter_job, tmp_path):
    # A second deck at the same point: transitions per edge as in arc.sp, so a swapped edge shows
    job = inverter_job
    [state] = ch.arc_states(job)
    [(table, reason)] = ch.measure(job, [(state, 40.0, 23.04)], "unit")
    assert reason is None
    point = prediction.cell_point(job, state, 40.0, (0.0, 0.0), 23.04, 0.0, 60e-12, "unit lumped")
    results, _ = formula.simulate([point], tmp_path / "run", job.cache, "unit")
    found, reason = prediction.far_end(job, state, results[0])
    assert reason is None
    assert abs(table["rise_transition"] - table["fall_transition"]) > 0.05 * table["fall_transition"]
    for edge in formula.EDGES:
        assert found[edge]["transition"] == pytest.approx(table[f"{edge}_transition"], rel=0.01)
        assert table[f"cell_{edge}"] < found[edge]["far_90"] < table[f"cell_{edge}"] + table[f"{edge}_transition"]


# The longest M2 wire of INVx8_R (166 um), the worst point of jamlimit check-step's wire part at 671cabb
@pytest.mark.spice
def test_cell_into_a_wire_holds_against_a_tight_step(inverter_job, tmp_path):
    job = inverter_job
    [state] = ch.arc_states(job)
    wire_rc = (46.2311 * 166.0, 0.184542e-15 * 166.0)
    point = prediction.cell_point(job, state, 320.0, wire_rc, 4.5, 4.5, 400e-12, "unit wire")
    tight = prediction.cell_point(job, state, 320.0, wire_rc, 4.5, 4.5, 400e-12, "unit wire", tight=True)
    assert "reltol=1e-05" in tight.deck and "reltol" not in point.deck
    results, _ = formula.simulate([point, tight], tmp_path / "run", job.cache, "unit")
    usual, _ = prediction.far_end(job, state, results[0])
    reference, _ = prediction.far_end(job, state, results[1])
    for edge in formula.EDGES:
        for name in ("far_90", "transition"):
            assert usual[edge][name] == pytest.approx(reference[edge][name], rel=0.005)


# SPEF

def test_wire_as_spef_read_by_opensta(tmp_path, setrc):
    lib = shipped.read_cell(CASES / f"paths_{INV}.lib", INV)
    job = SimpleNamespace(name=INV, lib=lib, time_scale=1e-12, cap_scale=1e-15)
    state = SimpleNamespace(state=SimpleNamespace(related="A", sides={}))
    case = SimpleNamespace(pin="Y", arc_state=state, receiver="A", middle_slew=40.0, load=4.5)
    layer = formula.read_layer("M2", lib.header, setrc)
    path = longest.wire_path(job, case, layer, 100.0)
    plan = netlist.plan_path(path, {INV: CASES / f"paths_{INV}.lib"})
    spef = tmp_path / "wire.spef"
    netlist.write_spef(plan, spef)

    # The net carries the hand sum of 100 um of M2, 18.45 fF and 4.62 kohm over 20 sections
    text = spef.read_text()
    assert "*C_UNIT 1 FF" in text and "*R_UNIT 1 KOHM" in text
    assert re.search(r"^\*D_NET n1 18\.4542$", text, re.MULTILINE)
    resistors = re.findall(r"^\d+ \S+ \S+ ([0-9.e+-]+)$", text.split("*RES")[1], re.MULTILINE)
    assert len(resistors) == definitions.SEGMENTS
    assert sum(float(value) for value in resistors) == pytest.approx(4.62311, rel=1e-5)

    run = opensta.run_sta(plan, tmp_path / "sta", spef)
    assert run.messages == []


def test_spef_of_a_cell_outside_the_library_is_not_judged():
    job = SimpleNamespace(name="FAx1_ASAP7_75t_R")
    record = longest.spef_check(job, None, None, 10.0, Path("unused"), None)
    assert record["judged"] is False and record["passed"] is None


def test_spef_without_opensta_fails(tmp_path, setrc, monkeypatch):
    lib = shipped.read_cell(CASES / f"paths_{INV}.lib", INV)
    job = SimpleNamespace(name=INV, lib=lib, time_scale=1e-12, cap_scale=1e-15)
    state = SimpleNamespace(state=SimpleNamespace(related="A", sides={}))
    case = SimpleNamespace(pin="Y", arc_state=state, receiver="A", middle_slew=40.0, load=4.5)
    layer = formula.read_layer("M2", lib.header, setrc)
    monkeypatch.setattr(opensta.shutil, "which", lambda name: None)
    record = longest.spef_check(job, case, layer, 100.0, tmp_path, CASES / f"paths_{INV}.lib")
    assert record["judged"] and record["passed"] is False and "not on PATH" in record["detail"]


def test_slope_ratio_of_a_resistor_and_of_a_transistor():
    # A resistor R: r_t = R ln 2 from its 50 % delay and r_90 = R, so 2.21/ln 2 = 3.188
    assert report.slope_ratio({"ohm": 1000.0, "r_t_ohm": 1000.0 * math.log(2)}) == pytest.approx(3.188, abs=1e-3)
    # INVx8_R fall in the review's probe: 90 % slope 2.37 times the 50 % one, so r_90 = 2.37 r_t / 2.21
    assert report.slope_ratio({"ohm": 2.37 * 500.0 / 2.21, "r_t_ohm": 500.0}) == pytest.approx(2.37)


# JOB RECORDS

def test_missing_job_record_is_kept_as_an_error(tmp_path):
    records = study.job_records(tmp_path, "sample")
    assert len(records) == 6 and all("cannot read the job record" in record["error"] for record in records)


def test_flip_flop_is_recorded_as_not_studied(tmp_path):
    record = study.study_cell({"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "run": "unit"}, tmp_path,
                              tmp_path / "cache")
    assert record["pins"] == {} and record["not_studied"] == study.NOT_STUDIED and "error" not in record
    summary = {"set": "sample", "formula": {"complete": True, "failures": []}, "cells": [record]}
    assert report.unfinished(summary) == []


def test_pin_without_a_limit_fails():
    job = SimpleNamespace(name=INV)
    with pytest.raises(formula.WireError, match="no limit"):
        prediction.pin_case(job, {"limits": {"Y": {"pin": "Y", "error": "no solved load"}}}, "Y")
    with pytest.raises(formula.WireError, match="no limit"):
        prediction.pin_case(job, {"limits": {}}, "Y")


# REPORT

def report_record():
    grid = {"driver_ohm": 1e3, "load_ff": 10.0, "ratios": [0.1, 10.0], "segments": 20, "check_segments": 100,
            "thesis_pct": 1.1, "failures": [], "complete": True,
            "rows": [{"r_ratio": r, "c_ratio": c, "ladder_ps": 100.0, "formula_ps": 100.0 + error,
                      "error_pct": error} for (r, c), error in (((0.1, 0.1), -3.85), ((0.1, 10.0), -3.4),
                                                                ((10.0, 0.1), -3.4), ((10.0, 10.0), 0.72))],
            "ladder_check": [{"r_ratio": 10.0, "c_ratio": 10.0, "segments_20_ps": 1473.43,
                              "segments_100_ps": 1473.17, "error_pct": 0.018}],
            "cost": {"points": 85, "cached": 0, "core_seconds": 6.1}}
    grid["summary"] = formula.spread([row["error_pct"] for row in grid["rows"]])
    fits = {edge: {"ohm": 582.0, "intercept_s": 18.3e-12, "residual_max_pct": 0.4, "r_t_ohm": 572.0,
                   "linear_ohm": 825.0} for edge in formula.EDGES}
    comparison = [{"layer": "M2", "length": 25.0, "edge": edge, "resistance_ohm": 1155.8, "capacitance_ff": 4.61,
                   "spice_ps": 41.2, "linear_ps": 44.0, "r90_ps": 47.1, "linear_error_pct": 6.9,
                   "r90_error_pct": 14.3} for edge in formula.EDGES]
    pin = {"pin": "Y", "state": "Y.A", "receiver": "A", "load": 4.539,
           "far_end_limit": {"limit": 320.0, "set_by": "both"},
           "layers": {"M2": {"ohm_per_um": 46.2311, "ff_per_um": 0.184542}}, "r_90": fits, "comparison": comparison,
           "longest": {"M2": {"layer": "M2", "state": "Y.A", "length": 166.3, "transition": 319.9, "error_pct": -0.03,
                              "passed": True, "detail": "within bound",
                              "spef": {"judged": True, "passed": True, "detail": "OpenSTA reads it with no warning"}}}}
    cells = [{"cell": INV, "corner": "tt", "job_run": "jamlimit run --set sample at commit abc1234", "pins": {"Y": pin},
              "cost": {"points": 69, "cached": 0, "core_seconds": 21.1}},
             {"cell": "FAx1_ASAP7_75t_R", "corner": "tt", "pins": {}, "error": "crash: SpiceError: no log"}]
    record = {"set": "sample", "run": "jamlimit wire --set sample at commit abc1234", "layers": ["M2"],
              "lengths": [25.0], "left_out_layers": formula.LEFT_OUT, "formula": grid, "cells": cells}
    record["cost"] = study.total_cost(record)
    return record


def test_report_holds_every_section_and_names_its_runs(tmp_path):
    text = report.write_report(report_record(), tmp_path / "wire.md").read_text()
    for heading in ("## Sakurai's formula against the ladder", "## The cells' prediction",
                    "## Longest wires under max_transition", "## Messages", "## Cost"):
        assert heading in text
    assert "Made by `jamlimit wire --set sample at commit abc1234`." in text
    assert "job records of `jamlimit run --set sample at commit abc1234`" in text
    assert "| worst | -3.85 % (R/r_t 0.1, C/c_l 0.1) |" in text
    # r_90 is the cell's prediction and comes first; r_t/ln 2 follows as the thesis's direct reading
    assert "| INVx8_ASAP7_75t_R | Y | M2 | +14.3 | +14.3 | +6.9 | +6.9 | 2 |" in text
    assert "| INVx8_ASAP7_75t_R | Y | Y.A | rise | 0.582 | 18.30 | 0.40 | 0.572 | 0.825 | 2.25 |" in text
    assert "| M2 | Y.A | 166.3 | 7.688 | 30.69 | 319.9 | -0.03 | pass | pass |" in text
    assert "M1, because its capacitance in setRC.tcl is a placeholder" in text
    assert "- FAx1_ASAP7_75t_R: crash: SpiceError: no log" in text
    assert report.unfinished(report_record()) == ["FAx1_ASAP7_75t_R: crash: SpiceError: no log"]


def test_summary_gives_both_predictions_r90_first():
    lines = report.summary_lines(report_record())
    assert "cells into the ladder: r_90 median +14.3 %, r_t/ln 2 median +6.9 % over 2 runs" in lines
