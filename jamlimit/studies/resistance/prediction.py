import math

from ... import records


FRACTIONS = (0.02, 0.10, 0.22)     # source drop at the unperturbed I_sat, as a share of V_DD
BOUND_PCT = 5.0
BOUND_PS = 2.0
EDGE_POLARITY = {"rise": "p", "fall": "n"}
LOADS = ("max_capacitance", "middle")
SPAN = 0.5                         # loads of the local slope, judged load times 1 - SPAN and 1 + SPAN
SEARCH_RUNS = 16                   # I_sat runs to find the resistance that meets a shipped limit
SEARCH_TOLERANCE = 1e-3            # on the current, as a share of the target
WINDOW_FALLBACK = 2.0              # window scale where no I_sat with R_s was measured


class ResistanceError(Exception):
    pass


def digest(result):
    """Content of a job record, so that a study of an older record is known as such."""
    return records.job_digest(result)


# PREDICTION

def _positive(value, what, unit):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResistanceError(f"{what} is missing")
    if value <= 0:
        raise ResistanceError(f"{what} {value:g} {unit} is not positive")
    return float(value)


def source_resistance(fraction, vdd, isat_zero):
    """R_s at which the drop at the unperturbed I_sat is the given share of V_DD."""
    return fraction * _positive(vdd, "V_DD", "V") / _positive(isat_zero, "I_sat without R_s", "A")


def predicted_shift(load, v_d, isat_zero, isat_resistor, cap_scale, time_scale):
    """Delay shift through the extrinsic term alone, C_L V_d (1/I_sat(R_s) - 1/I_sat(0)), in library time."""
    zero = _positive(isat_zero, "I_sat without R_s", "A")
    with_resistor = _positive(isat_resistor, "I_sat with R_s", "A")
    voltage = _positive(v_d, "V_d", "V")
    capacitance = _positive(load, "load", "library units")
    return capacitance * cap_scale * voltage * (1 / with_resistor - 1 / zero) / time_scale


def neighbour_loads(load):
    """The two loads around a judged one whose delays give the local load slope."""
    centre = _positive(load, "judged load", "library units")
    return centre * (1 - SPAN), centre * (1 + SPAN)


def local_slope(loads, delays):
    """Load slope of the delay between two loads, in library time per library capacitance."""
    (lower, upper), (delay_lower, delay_upper) = loads, delays
    for value, what in ((delay_lower, "delay at the lower load"), (delay_upper, "delay at the upper load")):
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise ResistanceError(f"{what} is missing")
    if not _positive(upper, "upper load", "library units") > _positive(lower, "lower load", "library units"):
        raise ResistanceError(f"upper load {upper:g} is not above the lower load {lower:g}")
    return (delay_upper - delay_lower) / (upper - lower)


def local_voltage(slope, isat_zero, cap_scale, time_scale):
    """V_d of the extrinsic term at one slew and load: the local load slope times I_sat(0)."""
    return (_positive(slope, "local load slope", "ps/fF") * time_scale / cap_scale
            * _positive(isat_zero, "I_sat without R_s", "A"))


def swing_current(load, transition, swing, cap_scale, time_scale):
    """Mean current into the lumped load between the output's slew thresholds: the charge it takes there,
    C_L times the voltage between the thresholds, over the transition time."""
    return (_positive(load, "load", "library units") * cap_scale * _positive(swing, "threshold swing", "V")
            / (_positive(transition, "output transition", "library units") * time_scale))


def drop_ratio(isat_zero, isat, swing_zero, swing):
    """The DC I_sat drop over the drop of the swing-averaged current, and both drops; None where the
    swing-averaged current did not fall."""
    dc = 1 - _positive(isat, "I_sat with R_s", "A") / _positive(isat_zero, "I_sat without R_s", "A")
    averaged = 1 - (_positive(swing, "swing current with R_s", "A")
                    / _positive(swing_zero, "swing current without R_s", "A"))
    return (dc / averaged if averaged > 0 else None), dc, averaged


# JUDGE

def floor(time_scale):
    return BOUND_PS * 1e-12 / time_scale


def judge(predicted, measured, time_scale):
    """Error of a predicted shift against the measured one, the bound (5 % of the measured shift or 2 ps,
    whichever is larger) and whether it holds."""
    for value, what in ((predicted, "predicted shift"), (measured, "measured shift")):
        if value is None or not math.isfinite(value):
            raise ResistanceError(f"{what} is missing")
    error = predicted - measured
    allowed = max(BOUND_PCT / 100 * abs(measured), floor(time_scale))
    return error, allowed, abs(error) <= allowed


def judge_case(values, time_scale):
    """Set the result of each value of one case (cell, pin, edge and load over the three resistances).
    A value without a measured or predicted shift fails; where every measured shift is under 2 ps the
    case is unresolved, never passed."""
    if not values:
        raise ResistanceError("a case without values")
    measured = [value["measured"] for value in values if value.get("measured") is not None]
    unresolved = bool(measured) and all(abs(shift) < floor(time_scale) for shift in measured)
    for value in values:
        if value.get("measured") is None or value.get("predicted") is None:
            value["result"] = "failed"
            value.setdefault("reason", "no measured shift" if value.get("measured") is None
                             else "no predicted shift")
        elif unresolved:
            value["result"] = "unresolved"
        else:
            value["error"], value["allowed"], holds = judge(value["predicted"], value["measured"], time_scale)
            value["result"] = "hold" if holds else "miss"
    return values


def error_share(value):
    """A judged value's error in percent of its measured shift."""
    if not value["measured"]:
        return math.copysign(math.inf, value["error"])
    return 100 * value["error"] / abs(value["measured"])


def counts(records):
    found = {"hold": 0, "miss": 0, "unresolved": 0, "failed": 0}
    for record in records:
        for case in record.get("cases", []):
            for value in case["values"]:
                found[value["result"]] += 1
    return found


# FINDINGS

def solve_resistance(current_at, isat_zero, target, guess, runs=SEARCH_RUNS, tolerance=SEARCH_TOLERANCE):
    """Resistance at which current_at(R) gives the target current, by regula falsi on 1/I, which is near
    linear in R. Returns the resistance, its current and the trials; at most runs calls."""
    zero = _positive(isat_zero, "I_sat without R_s", "A")
    goal = _positive(target, "target current", "A")
    if goal >= zero:
        raise ResistanceError(f"target current {goal:g} A is not below I_sat(0) {zero:g} A")
    low, high = (0.0, 1 / zero - 1 / goal), None
    resistance = _positive(guess, "first resistance", "ohm")
    trials, kept = [], None
    for _ in range(runs):
        current = _positive(current_at(resistance), f"I_sat at {resistance:.4g} ohm", "A")
        trials.append((resistance, current))
        if abs(current / goal - 1) <= tolerance:
            return resistance, current, trials
        gap = 1 / current - 1 / goal
        if gap < 0:
            low = (resistance, gap)
            if kept == "low" and high is not None:
                high = (high[0], high[1] / 2)
            kept = "low"
        else:
            high = (resistance, gap)
            if kept == "high":
                low = (low[0], low[1] / 2)
            kept = "high"

        # Extrapolate until the target is bracketed, then cut the bracket
        if high is None:
            slope = (gap - (1 / zero - 1 / goal)) / resistance
            resistance = resistance * 2 if slope <= 0 else min(8 * resistance, 1.05 * (resistance - gap / slope))
        else:
            resistance = low[0] - low[1] * (high[0] - low[0]) / (high[1] - low[1])
    raise ResistanceError(f"no resistance gave {goal:.4g} A within {100 * tolerance:g} % in {runs} I_sat runs")


def other_cause(row):
    """Where the output follows a max_transition above its inputs' own, the load at the inputs' value."""
    receiver, load = row.get("receiver_max_transition"), row.get("receiver_load")
    if receiver is None or load is None or not row["max_transition"] > receiver:
        return None
    source = "default_max_transition" if row["source"] == "default_max_transition" else "own max_transition"
    share = 100 * (load - row["shipped"]) / row["shipped"]
    return (f"the limit follows the {row['max_transition']:g} ps {source}; at the inputs' {receiver:g} ps the load "
            f"is {load:.4g} fF ({share:+.0f} % from the shipped)")
