import dataclasses
import time
from pathlib import Path

from ... import characterise as ch
from ... import flow, kit, limits, spice
from ...checks import report
from .prediction import (EDGE_POLARITY, FRACTIONS, WINDOW_FALLBACK, ResistanceError, digest, drop_ratio, judge_case,
                         local_slope, local_voltage, neighbour_loads, other_cause, predicted_shift, solve_resistance,
                         source_resistance, swing_current)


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
