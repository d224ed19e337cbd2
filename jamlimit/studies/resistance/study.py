import dataclasses
import json
import math
import time
from pathlib import Path

from .. import characterise as ch
from .. import flow, kit, limits, records, spice
from ..checks import report
from ..files import plain, write_file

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


# STUDY OF ONE CELL

@dataclasses.dataclass
class Target:
    pin: str
    arc_state: ch.ArcState
    limiting_edge: str
    max_capacitance: float
    slew: float
    middle_load: float
    isat: dict            # edge -> I_sat without R_s
    v_d: dict             # edge -> fitted V_d

    @property
    def loads(self):
        return {"max_capacitance": self.max_capacitance, "middle": self.middle_load}


def targets(job, result):
    """Each output pin's limiting state, with its currents and fitted V_d; a pin without them is a problem."""
    states = {arc_state.label: arc_state for arc_state in ch.arc_states(job)}
    fitted = {state["state"]: state.get("fits", {}) for state in result.get("states", [])}
    found, problems = [], []
    for pin, record in sorted(result.get("limits", {}).items()):
        if "max_capacitance" not in record:
            problems.append(f"{pin}: no derived limit ({record.get('error', 'not recorded')})")
            continue
        label, _, edge = record["limiting"].rpartition(":")
        currents = result.get("isat", {}).get(label, {})
        fits = fitted.get(label, {})
        missing = [f"I_sat {name}" for name in ("rise", "fall") if name not in currents]
        missing += [f"delay_{name} fit" for name in ("rise", "fall") if f"delay_{name}" not in fits]
        if label not in states or missing:
            problems.append(f"{pin}: state {label} " + ("is not an arc state of the cell" if label not in states
                                                         else "has no " + ", ".join(missing)))
            continue
        index = states[label].reference.tables["cell_rise"]
        found.append(Target(pin, states[label], edge, record["max_capacitance"],
                            float(index.index_1[len(index.index_1) // 2]),
                            float(index.index_2[len(index.index_2) // 2]),
                            {name: currents[name] for name in ("rise", "fall")},
                            {name: fits[f"delay_{name}"]["voltage"] for name in ("rise", "fall")}))
    return found, problems


def copy_job(job, ohms, folder, name=None):
    """A job on a copy of the prepared netlist with source resistors; the original is never written."""
    folder = Path(folder)
    text = kit.with_source_resistors(job.netlist, kit.source_resistors(job.netlist, ohms))
    path = folder / "netlist" / f"{name or job.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return dataclasses.replace(job, netlist_path=path, folder=folder)


def _isat(job, arc_state, edge):
    try:
        return ch.isat(job, arc_state, edge), None
    except (ch.CharacteriseError, spice.SpiceError) as error:
        return None, str(error)


def _measure(job, requests, title, expected=None, timings=None):
    try:
        return ch.measure(job, requests, title, expected=expected, timings=timings)
    except spice.SpiceError as error:
        return [(None, f"session failed: {error}")] * len(requests)


def scaled(job, scale, least_transition=0.0):
    """Window estimate for a slower stage: the shipped table's figures times the scale."""
    def expected(arc_state, slew, load):
        delay, transition = ch.estimate(job, arc_state, slew, load)
        return delay * scale, max(transition * scale, least_transition)
    return expected


def shared_timing(job, arc_state, slew, load, scale):
    """Window and step of every run at one judged load and around it: the window of the upper load of the
    local slope at the scale, and the step of the lower one, which is the finest of the three."""
    lower, upper = neighbour_loads(load)
    if not isinstance(arc_state, ch.ArcState):
        # A bench of its own (the flip-flop's) sizes its window and step by its own rule
        timing = arc_state.window(job, slew, upper, scaled(job, scale)(arc_state, slew, upper))
        return (*timing[:-1], min(timing[-1], arc_state.window(job, slew, lower)[-1]))
    t0, t1, stop, _ = ch.window(job, arc_state, slew, upper, scaled(job, scale)(arc_state, slew, upper))
    step = ch.fastest_transition(job, arc_state, slew, lower) * job.time_scale / ch.STEP_DIVISOR
    return t0, t1, stop, max(step, stop / ch.WINDOW_STEPS)


def threshold_swing(job, edge):
    return (job.threshold("slew_upper_threshold", edge) - job.threshold("slew_lower_threshold", edge)) * job.vdd


def judged_case(job, target, edge, kind, load, zero, near, runs, currents):
    """One case over the three resistances, judged on the local V_d. The whole-grid prediction and the ratio of
    the DC to the swing-averaged current drop are kept beside each value and never judged."""
    name, transition = f"cell_{edge}", f"{edge}_transition"
    zero_values, zero_reason = zero
    loads = neighbour_loads(load)
    case = {"pin": target.pin, "state": target.arc_state.label, "edge": edge, "load_kind": kind, "load": load,
            "slew": target.slew, "isat_zero": target.isat[edge], "v_d": None, "v_d_grid": target.v_d[edge],
            "local": {"loads": list(loads), "delays": [None if values is None else values[name] for values, _ in near],
                      "slope": None},
            "delay_zero": None if zero_values is None else zero_values[name], "swing_zero": None}

    # LOCAL SLOPE
    local_problem = "; ".join(f"run at {around:.4g}: {reason}" for around, (values, reason) in zip(loads, near)
                              if values is None)
    if not local_problem:
        try:
            case["local"]["slope"] = local_slope(loads, case["local"]["delays"])
            case["v_d"] = local_voltage(case["local"]["slope"], target.isat[edge], job.cap_scale, job.time_scale)
        except ResistanceError as error:
            local_problem = str(error)
    if zero_values is not None:
        try:
            case["swing_zero"] = swing_current(load, zero_values[transition], threshold_swing(job, edge),
                                               job.cap_scale, job.time_scale)
        except ResistanceError as error:
            case["swing_reason"] = str(error)

    # VALUES
    values = []
    for fraction, (run_values, run_reason) in zip(FRACTIONS, runs, strict=True):
        ohm, current, reason = currents[(target.pin, edge, fraction)]
        value = {"fraction": fraction, "ohms": ohm, "isat": current, "predicted": None, "predicted_grid": None,
                 "measured": None, "delay": None if run_values is None else run_values[name], "swing": None,
                 "isat_drop": None, "swing_drop": None, "drop_ratio": None}
        problems = []
        if zero_values is None:
            problems.append(f"run without R_s: {zero_reason}")
        if run_values is None:
            problems.append(f"run with R_s: {run_reason}")
        if not problems:
            value["measured"] = run_values[name] - zero_values[name]
        if local_problem:
            problems.append(f"local slope: {local_problem}")
        else:
            try:
                value["predicted"] = predicted_shift(load, case["v_d"], target.isat[edge], current, job.cap_scale,
                                                     job.time_scale)
            except ResistanceError as error:
                problems.append(f"prediction: {reason or error}")
        if problems:
            value["reason"] = "; ".join(problems)

        # Reported beside the judged prediction
        try:
            value["predicted_grid"] = predicted_shift(load, target.v_d[edge], target.isat[edge], current,
                                                      job.cap_scale, job.time_scale)
        except ResistanceError as error:
            value["grid_reason"] = reason or str(error)
        try:
            if run_values is None or case["swing_zero"] is None:
                raise ResistanceError("no swing current " + ("with" if run_values is None else "without") + " R_s")
            value["swing"] = swing_current(load, run_values[transition], threshold_swing(job, edge), job.cap_scale,
                                           job.time_scale)
            value["drop_ratio"], value["isat_drop"], value["swing_drop"] = drop_ratio(
                target.isat[edge], current, case["swing_zero"], value["swing"])
        except ResistanceError as error:
            value["swing_reason"] = str(error)
        values.append(value)
    case["values"] = judge_case(values, job.time_scale)
    return case


def study_cell(result, build, cache_folder, lib_dir=None):
    started = time.monotonic()
    job = ch.make_job(result["base"], result["flavour"], result["corner"], build, cache_folder, lib_dir)
    folder = job.folder / "resistance"
    plain = dataclasses.replace(job, folder=folder / "without")
    record = {"cell": result["cell"], "corner": result["corner"], "digest": digest(result), "vdd": job.vdd,
              "fractions": list(FRACTIONS), "cases": [], "findings": [], "values": {}}
    found, record["problems"] = targets(job, result)

    # COPIES AND CURRENTS
    copies, currents = {}, {}
    for index, fraction in enumerate(FRACTIONS, 1):
        ohms = {(target.pin, EDGE_POLARITY[edge]): source_resistance(fraction, job.vdd, target.isat[edge])
                for target in found for edge in ("rise", "fall")}
        copies[fraction] = copy_job(plain, ohms, folder / f"source_{index}")
        for target in found:
            for edge in ("rise", "fall"):
                ohm = ohms[(target.pin, EDGE_POLARITY[edge])]
                current, reason = _isat(copies[fraction], target.arc_state, edge)
                currents[(target.pin, edge, fraction)] = (ohm, current, reason)
                record["values"].setdefault(target.pin, []).append(
                    {"edge": edge, "fraction": fraction, "ohms": ohm, "isat_zero": target.isat[edge],
                     "isat": current, "reason": reason})

    # One window and step for the runs with and without R_s and around each judged load
    ratios = [target.isat[edge] / currents[(target.pin, edge, FRACTIONS[-1])][1] for target in found
              for edge in ("rise", "fall") if currents[(target.pin, edge, FRACTIONS[-1])][1]]
    scale = max(ratios) if ratios else WINDOW_FALLBACK
    judged = [(target, kind, load) for target in found for kind, load in target.loads.items()]
    timings = [shared_timing(job, target.arc_state, target.slew, load, scale) for target, _, load in judged]

    # DIRECT RUNS
    requests = [(target.arc_state, target.slew, load) for target, _, load in judged]
    around = [(target.arc_state, target.slew, near) for target, _, load in judged for near in neighbour_loads(load)]
    without = _measure(plain, requests + around, "source resistance, none",
                       timings=timings + [timing for timing in timings for _ in range(2)])
    with_resistor = {fraction: _measure(copies[fraction], requests, f"source resistance {fraction:g}",
                                        timings=timings) for fraction in FRACTIONS}

    # CASES
    for position, (target, kind, load) in enumerate(judged):
        near = without[len(judged) + 2 * position:len(judged) + 2 * position + 2]
        runs = [with_resistor[fraction][position] for fraction in FRACTIONS]
        for edge in ("rise", "fall"):
            record["cases"].append(judged_case(job, target, edge, kind, load, without[position], near, runs,
                                               currents))

    # FINDINGS
    for row in report.findings([result]):
        if row["finding"]:
            record["findings"].append(explain_finding(plain, row, result, found, currents, folder))

    record["cost"] = flow.cost_record(job.cost, started)
    return record


def explain_finding(job, row, result, found, currents, folder):
    """Whether a source resistance in the limiting stage can move the derived limit onto the shipped one."""
    answer = {"pin": row["pin"], "derived": row["derived"], "shipped": row["shipped"], "state": row["state"],
              "edge": row["edge"], "max_transition": row["max_transition"], "other_cause": other_cause(row),
              "decided": False}
    target = next((target for target in found if target.pin == row["pin"]), None)
    if target is None:
        answer["answer"] = "undecided: the pin has no limiting state to study"
        return answer
    edge = row["edge"]
    zero = target.isat[edge]
    measured = [currents[(target.pin, edge, fraction)] for fraction in FRACTIONS]
    if any(current is None for _, current, _ in measured):
        answer["answer"] = "undecided: an I_sat with R_s was not measured"
        return answer

    # A resistance only lowers I_sat, and with it the derived limit
    if row["derived"] <= row["shipped"]:
        if all(current < zero for _, current, _ in measured):
            answer.update(decided=True, accounts=False, answer=(
                "no positive R_s can: the derived limit is already below the shipped one, and I_sat fell at each "
                "of the three resistances"))
        else:
            answer["answer"] = "undecided: an I_sat with R_s was not below I_sat(0)"
        return answer

    # Same intrinsic term and V, so the limit scales with I_sat
    goal = zero * row["shipped"] / row["derived"]
    ohm, current, _ = measured[-1]
    slope = (1 / current - 1 / zero) / ohm
    polarity = EDGE_POLARITY[edge]
    trials = []

    def current_at(resistance):
        copy = copy_job(job, {(target.pin, polarity): resistance}, folder / f"finding_{target.pin}",
                        f"{job.name}.{len(trials)}")
        trials.append(resistance)
        value, reason = _isat(copy, target.arc_state, edge)
        if value is None:
            raise ResistanceError(f"I_sat at {resistance:.4g} ohm: {reason}")
        return value

    try:
        if slope <= 0:
            raise ResistanceError("I_sat did not fall with R_s")
        resistance, reached, _ = solve_resistance(current_at, zero, goal, (1 / goal - 1 / zero) / slope)
    except ResistanceError as error:
        answer["answer"] = f"undecided: {error}"
        return answer
    answer.update(ohms=resistance, drop=resistance * zero / job.vdd, isat_zero=zero, isat=reached,
                  search_runs=len(trials))

    # CHECK RUN
    copy = copy_job(job, {(target.pin, polarity): resistance}, folder / f"finding_{target.pin}_check")
    slew = result["limits"][row["pin"]]["slew"]
    [(values, reason)] = _measure(copy, [(target.arc_state, slew, row["shipped"])], f"{row['pin']} at the shipped "
                                  "limit", scaled(job, zero / reached, row["max_transition"]))
    if values is None:
        answer["answer"] = f"undecided: the check run gave no transition ({reason})"
        return answer
    transition = values[f"{edge}_transition"]
    allowed = limits.bound(row["max_transition"], job.time_scale)
    holds = abs(transition - row["max_transition"]) <= allowed
    answer.update(decided=True, accounts=holds, transition=transition, allowed=allowed, slew=slew)
    answer["answer"] = (
        f"{'yes' if holds else 'no'}: R_s {resistance:.4g} ohm (drop {answer['drop']:.2f} of V_DD) brings the"
        f" model's limit onto the shipped one, and the direct run there gives {transition:.4g} ps against"
        f" {row['max_transition']:g} ps ({'within' if holds else 'outside'} {allowed:.3g} ps)")
    return answer


def study_job(args):
    result, build, cache = args
    try:
        return study_cell(result, Path(build), Path(cache))
    except Exception as error:  # a crashed study is reported by name, never dropped
        return {"cell": result["cell"], "corner": result["corner"], "digest": digest(result),
                "crashed": f"{type(error).__name__}: {error}", "cases": [], "findings": [], "problems": []}


# RECORDS AND REPORT

def undecided(record):
    """Everything in a cell's record that did not give a figure."""
    found = list(record.get("problems", []))
    if record.get("crashed"):
        found.append(f"crashed: {record['crashed']}")
    for case in record.get("cases", []):
        for value in case["values"]:
            if value["result"] == "failed":
                found.append(f"{case['pin']} {case['edge']} at {case['load_kind']} load, drop {value['fraction']:g}: "
                             f"{value.get('reason', 'failed')}")
    for finding in record.get("findings", []):
        if not finding["decided"]:
            found.append(f"finding {finding['pin']}: {finding['answer']}")
    return found


def misses(record):
    return [(case, value) for case in record.get("cases", []) for value in case["values"]
            if value["result"] in ("miss", "unresolved")]


def beside(value):
    """The figures kept beside a judged value: the whole-grid prediction and the drop ratio."""
    grid = value.get("predicted_grid")
    ratio = value.get("drop_ratio")
    return (f"whole-grid prediction {'none' if grid is None else f'{grid:.2f} ps'}, "
            f"DC over swing drop {'none' if ratio is None else f'{ratio:.3f}'}")


def cost_line(record):
    cost = record.get("cost", {})
    return (f"{cost.get('points', 0)} points simulated, {cost.get('cached', 0) + cost.get('repeats', 0)} cached, "
            f"{cost.get('core_seconds', 0):.1f} core-s")


def load(path):
    try:
        study = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ResistanceError(f"cannot read the resistance records {path}: {error}") from None
    if not (isinstance(study, dict) and isinstance(study.get("cells"), dict)):
        raise ResistanceError(f"{path}: the resistance records hold no cells")
    return study


def write(records, build, run):
    study = {"run": run, "fractions": list(FRACTIONS),
             "cells": {f"{record['cell']}/{record['corner']}": record for record in records}}
    path = write_file(Path(build) / "resistance.json", json.dumps(study, indent=1, default=plain))
    text = markdown(records, run)
    write_file(Path(build) / "reports" / "resistance.md", text)
    return path


def _ps(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def _volts(value):
    return "none" if value is None else f"{value:.3f}"


def markdown(records, run):
    total = counts(records)
    lines = ["# Series source resistance", "", f"Made by `{run}`.", "",
             "A copy of each cell's prepared netlist gets a resistor in the source of every output-stage transistor, "
             "found through the output pin's `PM_` instance and traced to its rail. Fingers whose sources meet at "
             "one node share one resistor, and the drain side gets none. For each output pin the values are set "
             "from the limiting state's I_sat without R_s, so that the source drop R_s·I_sat/V_DD is "
             + ", ".join(f"{fraction:g}" for fraction in FRACTIONS) + " of V_DD on each edge (the p-channel "
             "resistors from the rising edge, the n-channel ones from the falling edge). I_sat is measured again "
             "with `isat.sp` on each copy, and the predicted shift is C_L·V_d·(1/I_sat(R_s) − 1/I_sat(0)). V_d is "
             "the extrinsic term as the model holds it at the judged slew and load: the load slope of the delay "
             f"between {1 - SPAN:g} and {1 + SPAN:g} times the judged load, in runs without R_s at the same slew, "
             "times I_sat(0). No run with R_s enters a fit.", "",
             "The direct runs are of the limiting state of each pin at the middle slew of the shipped index, at the "
             "pin's derived max_capacitance and at the middle load of the shipped index. The runs with and without "
             "R_s and the two runs of the local slope share one window and time step. A prediction holds where it "
             f"lies within {BOUND_PCT:g} % of the measured shift or {BOUND_PS:g} ps, whichever is larger. A case "
             f"whose measured shift is under {BOUND_PS:g} ps at every value is unresolved.", "",
             "Two figures stand beside each value and are not judged. The whole-grid prediction takes V_d from the "
             "delay fit over the whole base grid, which has no cross term of slew and load. The drop ratio is the "
             "drop of the DC I_sat over the drop of the current averaged over the output's swing, both against the "
             "runs without R_s. That current is the charge that the lumped load takes between the output's slew "
             "thresholds over the transition time, from the same direct runs. A ratio above 1 means that the DC "
             "current loses more to R_s than the current that charges the load.", "",
             "## Cases", "",
             "A case is one cell, pin, edge, load and value.", "",
             "| hold | miss | unresolved | failed |", "|---|---|---|---|",
             f"| {total['hold']} | {total['miss']} | {total['unresolved']} | {total['failed']} |", "",
             "| cell | cases | hold | miss | unresolved | failed | points | core-s |", "|---|---|---|---|---|---|---|---|"]
    for record in records:
        mine = counts([record])
        cost = record.get("cost", {})
        lines.append(f"| {record['cell']} | {sum(mine.values())} | {mine['hold']} | {mine['miss']} |"
                     f" {mine['unresolved']} | {mine['failed']} | {cost.get('points', 0)} |"
                     f" {cost.get('core_seconds', 0):.1f} |")
    lines += ["", "Points are the ngspice points simulated by the study, I_sat runs included, and core-s their"
              " ngspice time. Points found in the cache are not counted."]

    for record in records:
        lines += ["", f"## {record['cell']} {record['corner']}", ""]
        if record.get("crashed"):
            lines.append(f"The study crashed: {record['crashed']}.")
            continue
        lines += ["| pin | state | edge | load (fF) | lower, upper (fF) | delays (ps) | slope (ps/fF) | V_d local (V) |"
                  " V_d grid (V) |", "|---|---|---|---|---|---|---|---|---|"]
        for case in record["cases"]:
            local = case["local"]
            delays = ", ".join(_ps(delay) for delay in local["delays"])
            slope = "none" if local["slope"] is None else f"{local['slope']:.4f}"
            lines.append(f"| {case['pin']} | {case['state']} | {case['edge']} | {case['load']:.4g} |"
                         f" {local['loads'][0]:.4g}, {local['loads'][1]:.4g} | {delays} | {slope} |"
                         f" {_volts(case['v_d'])} | {_volts(case['v_d_grid'])} |")
        lines += ["", "| pin | edge | load (fF) | drop | R_s (ohm) | I_sat (mA) | I_sat drop | predicted (ps) |"
                  " measured (ps) | error (ps) | bound (ps) | result | whole grid (ps) | swing drop | drop ratio |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for case in record["cases"]:
            for value in case["values"]:
                drop = ("none" if value["isat"] is None
                        else f"{100 * (1 - value['isat'] / case['isat_zero']):.1f} %")
                current = "none" if value["isat"] is None else f"{value['isat'] * 1e3:.4g}"
                swing = "none" if value.get("swing_drop") is None else f"{100 * value['swing_drop']:.1f} %"
                ratio = "none" if value.get("drop_ratio") is None else f"{value['drop_ratio']:.3f}"
                lines.append(f"| {case['pin']} | {case['edge']} | {case['load']:.4g} |"
                             f" {value['fraction']:g} | {value['ohms']:.4g} | {current} | {drop} |"
                             f" {_ps(value['predicted'])} | {_ps(value['measured'])} | {_ps(value.get('error'))} |"
                             f" {_ps(value.get('allowed'))} | {value['result']} | {_ps(value.get('predicted_grid'))} |"
                             f" {swing} | {ratio} |")
        for problem in undecided(record):
            lines.append(f"- {problem}")

    listed = [(record, case, value) for record in records for case, value in misses(record)]
    lines += ["", "## Misses and unresolved cases", ""]
    if not listed:
        lines.append("Every case holds.")
    for record, case, value in listed:
        if value["result"] == "miss":
            share = error_share(value)
            lines.append(f"- miss: {record['cell']} {case['pin']} {case['edge']} at {case['load']:.4g} fF, drop "
                         f"{value['fraction']:g} ({value['ohms']:.4g} ohm): predicted {value['predicted']:.2f} ps, "
                         f"measured {value['measured']:.2f} ps, error {value['error']:+.2f} ps ({share:+.1f} %); "
                         f"{beside(value)}")
        else:
            lines.append(f"- unresolved: {record['cell']} {case['pin']} {case['edge']} at {case['load']:.4g} fF, drop"
                         f" {value['fraction']:g}: measured {value['measured']:.2f} ps")

    lines += ["", "## Findings", "",
              "For each finding of the findings report, the resistance in the limiting stage that would move the "
              "derived max_capacitance onto the shipped one through the same extrinsic term is the one at which "
              "I_sat falls by the ratio of the two limits. It is found with `isat.sp` runs on copies that carry "
              f"resistors in that stage and edge only (at most {SEARCH_RUNS} runs, to {100 * SEARCH_TOLERANCE:g} % "
              "of the current), and one direct run at that resistance, at the shipped max_capacitance and the "
              "largest index slew, checks that the limiting transition lands on max_transition within "
              f"{limits.BOUND_PCT:g} % or {limits.BOUND_PS:g} ps. Where the derived limit is already below the "
              "shipped one, no positive resistance can move it up.", "",
              "| cell | pin | derived (fF) | shipped (fF) | limiting | source resistance | other cause |",
              "|---|---|---|---|---|---|---|"]
    rows = [(record, finding) for record in records for finding in record.get("findings", [])]
    for record, finding in rows:
        lines.append(f"| {record['cell']} | {finding['pin']} | {finding['derived']:.4g} | {finding['shipped']:.4g} |"
                     f" {finding['state']} {finding['edge']} | {finding['answer']} |"
                     f" {finding['other_cause'] or 'none found'} |")
    if not rows:
        lines.append("| none | | | | | | |")
    return "\n".join(lines) + "\n"
