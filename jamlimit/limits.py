import math
from dataclasses import dataclass

BRACKETS = (0.7, 1.0, 1.4)
BOUND_PCT = 5.0
BOUND_PS = 2.0


class LimitError(Exception):
    pass


def output_max_transition(lib, pin_name):
    """An output's own max_transition, else the library default (Liberty's rule), with its source."""
    if pin_name not in lib.pins:
        raise LimitError(f"{lib.cell} has no pin {pin_name}")
    pin = lib.pins[pin_name]
    if pin.direction != "output":
        raise LimitError(f"{lib.cell}/{pin_name} is not an output")
    if pin.max_transition is not None and pin.max_transition_source == "pin":
        return float(pin.max_transition), "pin"
    default = lib.header.default_max_transition
    if default is None:
        raise LimitError(f"{lib.cell}/{pin_name} has no max_transition and the library has no default")
    return float(default), "default_max_transition"


def least_input_max_transition(lib):
    values = [(pin.max_transition, pin.name) for pin in lib.inputs() if pin.max_transition is not None]
    if not values:
        raise LimitError(f"{lib.cell} has no input max_transition")
    return min(values)


def solve_load(fit, max_transition, slew, cap_scale, time_scale):
    """Load at which the transition model reaches max_transition; None where it never does."""
    intrinsic = fit.intercept + fit.slope * slew
    per_load = fit.extrinsic(1.0, cap_scale, time_scale)
    if not (math.isfinite(intrinsic) and math.isfinite(per_load)) or per_load <= 0:
        return None
    load = (max_transition - intrinsic) / per_load
    if not math.isfinite(load) or load <= 0:
        return None
    return load


def least_load(solved):
    """Least solved load over every state and edge; a state or edge without one fails the pin."""
    if not solved:
        raise LimitError("no arc state to take a limit from")
    missing = sorted(label for label, load in solved.items() if load is None or not math.isfinite(load))
    if missing:
        raise LimitError(f"no solved load for {', '.join(missing)}")
    label = min(solved, key=lambda key: (solved[key], key))
    return solved[label], label


def bound(max_transition, time_scale):
    return max(BOUND_PCT / 100.0 * max_transition, BOUND_PS * 1e-12 / time_scale)


def agrees(table_value, run_value, time_scale):
    """A direct run against a table value: error and whether it is within 5 % or 2 ps of the table."""
    if not (math.isfinite(table_value) and math.isfinite(run_value)):
        raise LimitError(f"cannot compare {run_value} with {table_value}")
    error = run_value - table_value
    return error, abs(error) <= bound(abs(table_value), time_scale)


def under_limit(transition, max_transition, time_scale):
    """A transition may exceed max_transition by no more than the bound."""
    if not (math.isfinite(transition) and math.isfinite(max_transition)):
        raise LimitError(f"cannot compare {transition} with {max_transition}")
    return transition - max_transition <= bound(max_transition, time_scale)


@dataclass
class Verdict:
    passed: bool
    limiting_error: float
    worst_other: float
    detail: str


def verify(max_transition, limiting, others, time_scale):
    """limiting: transition of the limiting state and edge; others: label -> transition at the same load."""
    allowed = bound(max_transition, time_scale)
    if limiting is None or not math.isfinite(limiting):
        return Verdict(False, math.nan, math.nan, "the limiting state gave no transition")
    error = limiting - max_transition
    problems = []
    if abs(error) > allowed:
        problems.append(f"limiting transition {limiting:.4g} is {error:+.3g} from {max_transition:g}")
    worst = -math.inf
    for label, value in sorted(others.items()):
        if value is None or not math.isfinite(value):
            problems.append(f"{label} gave no transition")
            continue
        worst = max(worst, value - max_transition)
        if value - max_transition > allowed:
            problems.append(f"{label} transition {value:.4g} exceeds {max_transition:g} by more than {allowed:.3g}")
    return Verdict(not problems, error, worst, "; ".join(problems) or "within bound")
