import math
from dataclasses import dataclass, field
from pathlib import Path

from ... import limits, logic
from ...checks.paths import definitions, netlist, opensta
from .formula import EDGES, WireError
from .prediction import cell_point, far_end, run_points


DOUBLINGS = 12
SEARCH_STEPS = 8
ROUNDS = 3               # searches per layer, each on the slowest state of the last direct run
FIRST_GUESS = 50.0       # um, where the drive model gives no positive guess


# LIMIT

def judge(transition, limit, time_scale):
    """A direct run at the reported length: within 5 % or 2 ps of the limit."""
    if transition is None or not math.isfinite(transition):
        return False, "the direct run gave no far-end transition"
    allowed = limits.bound(limit, time_scale)
    error = transition - limit
    if abs(error) > allowed:
        return False, f"far-end transition {transition:.4g} is {error:+.3g} from {limit:g} (allowed {allowed:.3g})"
    return True, "within bound"


# SEARCH

@dataclass
class Search:
    length: float                 # um, reported
    zero: bool                    # the driver is over the limit with no wire
    trail: list = field(default_factory=list)   # (length, far-end transition) of every probe
    bracket: tuple = ()


def search(transition_at, limit, allowed, guess, doublings=DOUBLINGS, steps=SEARCH_STEPS):
    """Longest length whose far-end transition reaches the limit: a probe at no wire, at most doublings
    from the guess to bracket the limit, then at most steps of regula falsi (Illinois), and the length
    interpolated in the last bracket. transition_at(length) gives a transition or None."""
    trail = []

    def probe(length):
        value = transition_at(length)
        if value is None or not math.isfinite(value):
            raise WireError(f"no far-end transition at {length:.4g} um")
        trail.append((length, value))
        return value

    start = probe(0.0)
    if start > limit:
        return Search(0.0, True, trail)
    if not (math.isfinite(guess) and guess > 0):
        raise WireError(f"a search cannot start from {guess} um")

    # BRACKET
    low, low_value, high = 0.0, start, guess
    for _ in range(doublings + 1):
        high_value = probe(high)
        if high_value > limit:
            break
        low, low_value, high = high, high_value, 2 * high
    else:
        raise WireError(f"the far-end transition stays under {limit:g} up to {low:g} um")

    # REGULA FALSI
    weight_low, weight_high = low_value - limit, high_value - limit
    last = None
    for _ in range(steps):
        if min(limit - low_value, high_value - limit) <= allowed / 4:
            break
        length = low + (high - low) * -weight_low / (weight_high - weight_low)
        value = probe(length)
        if value > limit:
            high, high_value, weight_high = length, value, value - limit
            if last == "high":
                weight_low /= 2
            last = "high"
        else:
            low, low_value, weight_low = length, value, value - limit
            if last == "low":
                weight_high /= 2
            last = "low"
    length = low + (high - low) * (limit - low_value) / (high_value - low_value)
    return Search(length, False, trail, (low, low_value, high, high_value))


def first_guess(fit, slew, load, layer, limit, time_scale, cap_scale):
    """Length at which the lumped transition model reaches the limit with the wire's capacitance, halved for
    the wire's resistance; FIRST_GUESS where the model gives none."""
    per_load = fit["voltage"] / fit["isat"] * cap_scale / time_scale       # library time per library load
    room = limit - fit["intercept"] - fit["slope"] * slew - per_load * load
    if not (math.isfinite(room) and per_load > 0 and room > 0):
        return FIRST_GUESS
    length = room / per_load / (layer.capacitance * 1e-15 / cap_scale) / 2
    return length if math.isfinite(length) and length > 1.0 else FIRST_GUESS


def slower_edge(values):
    """The larger far-end transition of the two output edges of one run."""
    return max(values[edge]["transition"] for edge in EDGES)


def steeper(fits):
    """The transition fit of the edge whose transition grows fastest with load."""
    return max((fits[f"transition_{edge}"] for edge in EDGES), key=lambda fit: fit["voltage"] / fit["isat"])


def slowest(transitions):
    """The state with the largest far-end transition; None where no state gave one."""
    found = {label: value for label, value in transitions.items() if value is not None and math.isfinite(value)}
    return max(sorted(found), key=lambda label: found[label]) if found else None


def judge_states(transitions, searched, limit, time_scale):
    """The direct run of every state at the reported length: the searched state within 5 % or 2 ps of the
    limit, and no other state over it by more than that. A state without a transition fails."""
    passed, detail = judge(transitions.get(searched), limit, time_scale)
    problems = [] if passed else [detail]
    for label, value in sorted(transitions.items()):
        if label == searched:
            continue
        if value is None or not math.isfinite(value):
            problems.append(f"{label} gave no far-end transition")
        elif not limits.under_limit(value, limit, time_scale):
            problems.append(f"{label} reaches {value:.4g}, over {limit:g} by more than the bound")
    return not problems, "; ".join(problems) or "within bound"


def far_transitions(job, case, layer, length, slew, states, folder, title):
    """The larger far-end transition of the two edges per state, None where a run failed, with reasons."""
    wire = layer.wire(length)
    points = [cell_point(job, arc_state, slew, wire, case.load, case.load, case.expected(job, wire, slew),
                         f"{arc_state.label} {layer.name} {length:.6g} um at {slew:g}") for arc_state in states]
    transitions, reasons = {}, []
    for arc_state, run in zip(states, run_points(job, points, folder, title)):
        values, reason = far_end(job, arc_state, run)
        transitions[arc_state.label] = None if values is None else slower_edge(values)
        if values is None:
            reasons.append(f"{arc_state.label}: {reason}")
    return transitions, reasons


def longest_wire(job, case, layer, folder, written_lib):
    """The bounded search on one state, then one direct run of every state at the reported length. The search
    starts on the pin's limiting state at lumped load; where another state is slower at the reported length, it
    runs again on that state, at most ROUNDS times in all."""
    limit = case.limit["limit"]
    entry = {"layer": layer.name, "limit": limit, "slew": case.search_slew, "rounds": []}
    searched = case.arc_state
    states = {arc_state.label: arc_state for arc_state in case.states}
    guess = first_guess(steeper(case.fits), case.search_slew, case.load, layer, limit, job.time_scale,
                        job.cap_scale)
    for number in range(1, ROUNDS + 1):
        def transition_at(length, searched=searched):
            found, _ = far_transitions(job, case, layer, length, case.search_slew, [searched],
                                       folder / "search", f"{case.pin} {layer.name} search")
            return found[searched.label]

        try:
            found = search(transition_at, limit, limits.bound(limit, job.time_scale), guess)
        except WireError as error:
            entry.update(state=searched.label, passed=False, detail=f"search failed on {searched.label}: {error}")
            return entry
        entry.update(state=searched.label, length=found.length, zero=found.zero,
                     probes=[list(item) for item in found.trail], bracket=list(found.bracket))
        if found.zero:
            entry.update(passed=True, transition=found.trail[0][1], error_pct=None, spef=None,
                         detail=f"{searched.label} is over the limit with no wire ({found.trail[0][1]:.4g} against "
                                f"{limit:g}), so the longest wire is zero")
            return entry

        # DIRECT RUN
        transitions, reasons = far_transitions(job, case, layer, found.length, case.search_slew, case.states,
                                               folder / "direct", f"{case.pin} {layer.name} direct")
        passed, detail = judge_states(transitions, searched.label, limit, job.time_scale)
        entry["rounds"].append({"state": searched.label, "length": found.length,
                                "transition": transitions[searched.label], "passed": passed})
        slowest_label = slowest(transitions)
        if passed or reasons or slowest_label == searched.label:
            break
        searched, guess = states[slowest_label], found.length

    own = transitions[searched.label]
    if len(entry["rounds"]) > 1:
        detail += f" after {len(entry['rounds'])} searches, the last on {searched.label}"
    entry.update(transition=own, error_pct=None if own is None else 100.0 * (own - limit) / limit,
                 others={label: value for label, value in transitions.items() if label != searched.label},
                 passed=passed, detail="; ".join(reasons + [detail]) if reasons else detail)
    entry["spef"] = spef_check(job, case, layer, found.length, folder / "spef", written_lib)
    return entry


# SPEF

def wire_path(job, case, layer, length):
    """The driving state into the wire and the cell's own receiving input, as a timed path with one wired net."""
    inputs = [pin.name for pin in job.lib.inputs()]
    receiving = None
    for output in job.lib.outputs():
        try:
            receiving = logic.sensitise(output.function, output.name, case.receiver, inputs)[0]
            break
        except logic.LogicError:
            continue
    if receiving is None:
        raise WireError(f"{job.name}/{case.receiver} reaches no output")
    resistance, capacitance = layer.wire(length)
    state = case.arc_state.state
    stages = [definitions.Stage(job.name, state.related, case.pin, dict(state.sides)),
              definitions.Stage(job.name, case.receiver, receiving.output, dict(receiving.sides))]
    return definitions.TimingPath(f"wire_{case.pin}_{layer.name}", stages, case.middle_slew * job.time_scale / 1e-12,
                                  case.load * job.cap_scale / 1e-15, [definitions.Wire(resistance, capacitance * 1e15)])


def spef_check(job, case, layer, length, folder, written_lib):
    """The wire as SPEF, read by OpenSTA with the written library; a cell outside the written library is not
    judged, as in the timed paths."""
    if written_lib is None:
        return {"judged": False, "passed": None, "detail": f"not judged: {job.name} is not in the written library"}
    folder = Path(folder)
    try:
        path = wire_path(job, case, layer, length)
        plan = netlist.plan_path(path, {job.name: written_lib})
        folder.mkdir(parents=True, exist_ok=True)
        spef = folder / f"{path.name}.spef"
        netlist.write_spef(plan, spef)
        run = opensta.run_sta(plan, folder / "sta", spef)
    except (WireError, definitions.PathError, logic.LogicError, OSError) as error:
        return {"judged": True, "passed": False, "detail": f"SPEF: {error}"}
    return {"judged": True, "passed": not run.messages, "file": str(spef),
            "detail": "; ".join(run.messages) or "OpenSTA reads it with no warning"}
