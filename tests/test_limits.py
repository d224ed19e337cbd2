import copy
import math
from pathlib import Path

import pytest

from jamlimit import limits, shipped
from jamlimit.model import Fit

CASES = Path(__file__).parent / "cases"
SHAPE_CELL = "CASEXOR2_ASAP7_75t_R"
PS, FF = 1e-12, 1e-15


@pytest.fixture(scope="module")
def shape_lib():
    return shipped.read_cell(CASES / "simple_tt_shape.lib", SHAPE_CELL)


def linear_fit(intercept=10.0, slope=0.5, voltage=0.5, isat=1e-3):
    return Fit("transition", "rise", intercept, slope, voltage, isat, 0.0, 0.0, 49)


# MAX_TRANSITION

def test_output_max_transition_takes_output_default(shape_lib):
    assert shape_lib.pins["A"].max_transition == 320
    assert shape_lib.pins["B"].max_transition == 320
    assert shape_lib.header.default_max_transition == 4000

    value, source = limits.output_max_transition(shape_lib, "Y")
    assert value == 4000
    assert source == "default_max_transition"


def test_output_max_transition_takes_own_value(shape_lib):
    lib = copy.deepcopy(shape_lib)
    lib.pins["Y"].max_transition = 250.0
    lib.pins["Y"].max_transition_source = "pin"
    assert limits.output_max_transition(lib, "Y") == (250.0, "pin")


def test_output_max_transition_refuses_input_and_unknown_pin(shape_lib):
    with pytest.raises(limits.LimitError, match="not an output"):
        limits.output_max_transition(shape_lib, "A")
    with pytest.raises(limits.LimitError, match="no pin Z"):
        limits.output_max_transition(shape_lib, "Z")


def test_output_max_transition_without_default_fails(shape_lib):
    lib = copy.deepcopy(shape_lib)
    lib.header.default_max_transition = None
    with pytest.raises(limits.LimitError, match="no default"):
        limits.output_max_transition(lib, "Y")


@pytest.mark.parametrize("a, b, expected", [(200.0, 320.0, (200.0, "A")), (320.0, 200.0, (200.0, "B"))])
def test_least_input_max_transition_in_both_orders(shape_lib, a, b, expected):
    lib = copy.deepcopy(shape_lib)
    lib.pins["A"].max_transition = a
    lib.pins["B"].max_transition = b
    assert limits.least_input_max_transition(lib) == expected


# LEAST LOAD

def test_least_load_takes_least_in_both_orders():
    assert limits.least_load({"Y.A:rise": 120.0, "Y.A:fall": 95.0}) == (95.0, "Y.A:fall")
    assert limits.least_load({"Y.A:rise": 95.0, "Y.A:fall": 120.0}) == (95.0, "Y.A:rise")
    assert limits.least_load({"Y.A:fall": 120.0, "Y.A:rise": 95.0}) == (95.0, "Y.A:rise")


@pytest.mark.parametrize("missing", [None, math.nan, math.inf])
def test_least_load_missing_edge_fails_pin(missing):
    with pytest.raises(limits.LimitError, match="Y.A:fall"):
        limits.least_load({"Y.A:rise": 95.0, "Y.A:fall": missing})


def test_least_load_of_nothing_fails():
    with pytest.raises(limits.LimitError):
        limits.least_load({})


# SOLVE LOAD

def test_solve_load_by_hand():
    # intrinsic 10 + 0.5 * 100 = 60 ps, then 1e-15 * 0.5 / 1e-3 / 1e-12 = 0.5 ps per fF
    fit = linear_fit()
    assert fit.extrinsic(1.0, FF, PS) == pytest.approx(0.5)
    load = limits.solve_load(fit, 320.0, 100.0, FF, PS)
    assert load == pytest.approx(520.0)
    assert fit(100.0, load, FF, PS) == pytest.approx(320.0)
    assert limits.solve_load(linear_fit(intercept=269.0), 320.0, 100.0, FF, PS) == pytest.approx(2.0)


@pytest.mark.parametrize("fit", [linear_fit(intercept=400.0), linear_fit(intercept=270.0), linear_fit(voltage=0.0)])
def test_solve_load_never_reached(fit):
    # intrinsic 450 ps and exactly 320 ps, then no drive term at all
    assert limits.solve_load(fit, 320.0, 100.0, FF, PS) is None


# VERIFY

@pytest.mark.parametrize("limiting, passed", [(336.1, False), (335.9, True), (303.9, False), (304.1, True)])
def test_verify_share_bound(limiting, passed):
    assert limits.bound(320.0, PS) == pytest.approx(16.0)
    verdict = limits.verify(320.0, limiting, {}, PS)
    assert verdict.passed is passed
    assert verdict.limiting_error == pytest.approx(limiting - 320.0)


@pytest.mark.parametrize("limiting, passed", [(32.1, False), (31.9, True), (27.9, False), (28.1, True)])
def test_verify_floor_bound(limiting, passed):
    # 5 % of 30 ps is 1.5 ps, below the 2 ps floor
    assert limits.bound(30.0, PS) == pytest.approx(2.0)
    assert limits.verify(30.0, limiting, {}, PS).passed is passed


@pytest.mark.parametrize("other, passed", [(336.1, False), (335.9, True), (250.0, True)])
def test_verify_other_state(other, passed):
    verdict = limits.verify(320.0, 321.0, {"Y.B:fall": other}, PS)
    assert verdict.passed is passed
    assert verdict.worst_other == pytest.approx(other - 320.0)


def test_verify_worst_other_in_both_orders():
    first = limits.verify(320.0, 321.0, {"Y.A:fall": 300.0, "Y.B:rise": 337.0}, PS)
    second = limits.verify(320.0, 321.0, {"Y.A:fall": 337.0, "Y.B:rise": 300.0}, PS)
    assert not first.passed and not second.passed
    assert first.worst_other == pytest.approx(17.0) and second.worst_other == pytest.approx(17.0)


@pytest.mark.parametrize("limiting, others", [(None, {}), (math.nan, {}), (320.0, {"Y.B:fall": None}),
                                              (320.0, {"Y.B:fall": math.nan})])
def test_verify_missing_transition_fails(limiting, others):
    assert not limits.verify(320.0, limiting, others, PS).passed


# DIRECT RUNS AGAINST TABLES

@pytest.mark.parametrize("run, passed", [(105.1, False), (104.9, True), (94.9, False), (95.1, True)])
def test_agrees_share_bound_both_ways(run, passed):
    error, ok = limits.agrees(100.0, run, 1e-12)
    assert ok is passed and error == pytest.approx(run - 100.0)


@pytest.mark.parametrize("run, passed", [(22.1, False), (21.9, True), (17.9, False), (18.1, True)])
def test_agrees_floor_bound_both_ways(run, passed):
    assert limits.agrees(20.0, run, 1e-12)[1] is passed


@pytest.mark.parametrize("table, run", [(math.nan, 10.0), (10.0, math.inf)])
def test_agrees_refuses_garbled_values(table, run):
    with pytest.raises(limits.LimitError):
        limits.agrees(table, run, 1e-12)


@pytest.mark.parametrize("transition, passed", [(4200.1, False), (4199.9, True), (1000.0, True)])
def test_under_limit(transition, passed):
    assert limits.under_limit(transition, 4000.0, 1e-12) is passed
    with pytest.raises(limits.LimitError):
        limits.under_limit(math.nan, 4000.0, 1e-12)
