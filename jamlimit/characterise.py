from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, logic, sets, shipped, spice, table

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MEASURES = ("d1", "s1", "e1", "d2", "s2", "e2")
CURRENT_MEASURES = ("q1", "w1", "h1", "l1", "j1", "q2", "w2", "h2", "l2", "j2")
CURRENTS = ("peak", "charge", "square")    # A, C and A^2 s
SETTLE = 0.02        # share of the supply left at the end of a half window
SETTLE_CURRENT = 0.01    # share of an edge's peak current left at the end of its half window
WINDOW_MARGIN = 1.2
STEP_DIVISOR = 20        # maximum step as a share of the faster expected output transition
WINDOW_STEPS = 1000      # least maximum step, as a share of the window
TIGHT_STEPS = 10000      # maximum step of the tight reference, as a share of the window
TIGHT_RELTOL = 1e-5


class CharacteriseError(Exception):
    pass


@dataclass
class Job:
    cell: str
    flavour: str
    corner: str
    name: str
    lib: shipped.ShippedCell
    netlist_path: Path
    netlist: kit.Netlist
    models: Path
    folder: Path
    cache: spice.Cache
    cost: spice.SessionCost = field(default_factory=spice.SessionCost)

    def __post_init__(self):
        kit.check_corner(self.models, self.corner)

    @property
    def header(self):
        return self.lib.header

    @property
    def vdd(self):
        return self.header.nom_voltage

    @property
    def time_scale(self):
        return self.header.units["time"][0]

    @property
    def cap_scale(self):
        return self.header.units["capacitance"][0]

    @property
    def includes(self):
        return [self.models, self.netlist_path, kit.osdi_file()]

    def threshold(self, kind, edge):
        return self.header.thresholds[f"{kind}_pct_{edge}"] / 100.0


def make_job(cell, flavour, corner, build, cache_folder, lib_dir=None):
    name = sets.full_name(cell, flavour)
    folder = Path(build).resolve() / "run" / f"{name}.{corner}"
    path = shipped.shipped_path(lib_dir or shipped.lib_dir("asap7"), cell, flavour, corner)
    lib = shipped.read_cell(path, name)
    netlist_path, netlist = kit.prepare(cell, flavour, folder / "netlist")
    return Job(cell, flavour, corner, name, lib, netlist_path, netlist, kit.model_file(corner), folder,
               spice.Cache(cache_folder))


# ARC STATES

@dataclass
class ArcState:
    state: logic.State
    reference: shipped.Arc

    @property
    def label(self):
        return self.state.label

    def point(self, job, slew, load, expected=None, other_load=None, tight=False, timing=None):
        return arc_point(job, self, slew, load, expected, other_load, tight, timing)

    def values(self, job, result):
        return tables_from(job, self, result)

    def currents(self, job, result):
        return currents_from(job, self, result)

    def window(self, job, slew, load, expected=None):
        return window(job, self, slew, load, expected)


def arc_states(job):
    if job.name.rpartition("_ASAP7_75t_")[0] in sets.REGISTERS:
        from . import sequential   # it builds on this module
        return sequential.clock_arcs(job)
    inputs = [pin.name for pin in job.lib.inputs()]
    states = []
    for pin in job.lib.outputs():
        if not pin.function:
            raise CharacteriseError(f"{job.name}/{pin.name} has no function")
        groups = {}
        for arc in pin.arcs:
            if arc.related_pin not in inputs:
                continue  # groups related to an output pin are not written
            groups.setdefault(arc.related_pin, []).append(arc)
        for related, arcs in groups.items():
            conditional = [arc for arc in arcs if arc.when]
            if conditional:
                for arc in conditional:
                    found = logic.sensitise(pin.function, pin.name, related, inputs, arc.when)
                    if len(found) != 1:
                        raise CharacteriseError(f"{job.name}: when '{arc.when}' gives {len(found)} input vectors")
                    states.append(ArcState(found[0], arc))
            else:
                for state in logic.sensitise(pin.function, pin.name, related, inputs):
                    states.append(ArcState(state, arcs[0]))
    if not states:
        raise CharacteriseError(f"{job.name} has no arc to characterise")
    return states


# POINTS

def waveform_shape(header):
    wave = header.driver_waveform
    slews = np.asarray(wave["index_1"], dtype=float)
    times = np.asarray(wave["values"], dtype=float)
    shape = (times / slews[:, None]).mean(axis=0)
    return shape, np.asarray(wave["index_2"], dtype=float)


def estimate(job, arc_state, slew, load):
    """Delay and transition expected at a point, from the shipped table of the same arc."""
    tables = arc_state.reference.tables
    delay = max(table.bilinear(tables[name].index_1, tables[name].index_2, tables[name].values, slew, load, True)
                for name in ("cell_rise", "cell_fall"))
    transition = max(table.bilinear(tables[name].index_1, tables[name].index_2, tables[name].values, slew, load,
                                    True) for name in ("rise_transition", "fall_transition"))
    return max(delay, 1.0), max(transition, 1.0)


def fastest_transition(job, arc_state, slew, load, other_load=None):
    """The shortest output transition expected at a point, from the shipped tables, over both edges and, where
    the other outputs carry a load of their own, over their edges at that load too."""
    tables = arc_state.reference.tables
    transition = min(table.bilinear(tables[name].index_1, tables[name].index_2, tables[name].values, slew, load,
                                    True) for name in ("rise_transition", "fall_transition"))
    if other_load is not None:
        for pin in job.lib.outputs():
            if pin.name == arc_state.state.output:
                continue
            for arc in pin.arcs:
                if arc.related_pin != arc_state.state.related:
                    continue
                for name in ("rise_transition", "fall_transition"):
                    if name in arc.tables:
                        other = arc.tables[name]
                        transition = min(transition, table.bilinear(other.index_1, other.index_2, other.values,
                                                                    slew, other_load, True))
    return max(transition, 1.0)


def window(job, arc_state, slew, load, expected=None, tight=False, other_load=None):
    """Start of each input edge and the stop time, in seconds, with the maximum step. The step follows the
    faster output edge, and a tight run takes a tenth of a thousandth of the window instead."""
    shape, _ = waveform_shape(job.header)
    ramp = shape[-1] * slew
    delay, transition = expected or estimate(job, arc_state, slew, load)
    half = WINDOW_MARGIN * (ramp + delay + 2 * transition) * job.time_scale
    t0 = 0.05 * half + 1e-12
    t1 = t0 + half
    stop = t1 + half
    if tight:
        return t0, t1, stop, stop / TIGHT_STEPS
    # Never finer than a thousandth of the window: an output that waits for another output's heavy load
    # has a long window, and its own edge would otherwise cost tens of thousands of steps
    step = fastest_transition(job, arc_state, slew, load, other_load) * job.time_scale / STEP_DIVISOR
    return t0, t1, stop, max(step, stop / WINDOW_STEPS)


def _sources(job, state):
    shape, levels = waveform_shape(job.header)
    lines = []
    for pin in job.lib.inputs():
        name = pin.name
        rise = [f"{{t0+{a:.6g}*sl}} {{vdd*(lv_{name}+sw_{name}*{v:.6g})}}" for a, v in zip(shape, levels)]
        fall = [f"{{t1+{a:.6g}*sl}} {{vdd*(lv_{name}+sw_{name}*{1 - v:.6g})}}" for a, v in zip(shape, levels)]
        lines.append(f"V{name} {name} 0 PWL(0 {{vdd*lv_{name}}} " + " ".join(rise + fall) + ")")
    return "\n".join(lines)


def _levels(job, state):
    values = []
    for pin in job.lib.inputs():
        switching = pin.name == state.related
        values.append(f"lv_{pin.name}={0 if switching else state.sides[pin.name]}")
        values.append(f"sw_{pin.name}={1 if switching else 0}")
    return ".param " + " ".join(values)


def _point_params(job, state, slew, load, t0, t1):
    params = {"sl": spice.number(slew * job.time_scale), "cl": spice.number(load * job.cap_scale),
              "t0": spice.number(t0), "t1": spice.number(t1)}
    for pin in job.lib.inputs():
        switching = pin.name == state.related
        params[f"lv_{pin.name}"] = 0 if switching else state.sides[pin.name]
        params[f"sw_{pin.name}"] = 1 if switching else 0
    return params


def _edges(state):
    """Output edge after the input rises, then after it falls."""
    if state.sense == "negative_unate":
        return "fall", "rise"
    return "rise", "fall"


def _arc_control(job, state, t1, stop, step):
    vdd = job.vdd
    inp, out = state.related, state.output
    first, second = _edges(state)
    lower = {edge: job.threshold("slew_lower_threshold", edge) * vdd for edge in ("rise", "fall")}
    upper = {edge: job.threshold("slew_upper_threshold", edge) * vdd for edge in ("rise", "fall")}
    lines = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    for tag, in_edge, out_edge, after in (("1", "rise", first, 0.0), ("2", "fall", second, t1)):
        delay_at = f" td={spice.number(after)}" if after else ""
        in_level = job.threshold("input_threshold", in_edge) * vdd
        out_level = job.threshold("output_threshold", out_edge) * vdd
        lines.append(f"meas tran d{tag} trig v({inp}) val={spice.number(in_level)}{delay_at} {in_edge}=1 "
                     f"targ v({out}) val={spice.number(out_level)}{delay_at} {out_edge}=1")
        if out_edge == "rise":
            start, end = lower["rise"], upper["rise"]
        else:
            start, end = upper["fall"], lower["fall"]
        lines.append(f"meas tran s{tag} trig v({out}) val={spice.number(start)}{delay_at} {out_edge}=1 "
                     f"targ v({out}) val={spice.number(end)}{delay_at} {out_edge}=1")
        settled_at = (t1 if tag == "1" else stop) - 2 * step
        lines.append(f"meas tran e{tag} find v({out}) at={spice.number(settled_at)}")
    lines += [f"echo \"JLM {name} $&{name}\"" for name in MEASURES]
    return lines


def sense_source(pin):
    return f"VSENSE_{pin}"


def _loaded(job, state, other_load):
    """Every output carries the table's load, unless the other outputs are given their own (None: same)."""
    found = []
    for pin in job.lib.outputs():
        if pin.name == state.output or other_load is None:
            found.append((pin.name, "{cl}"))
        elif other_load > 0:
            found.append((pin.name, spice.number(other_load * job.cap_scale)))
    return found


def _loads(job, state, other_load):
    return "\n".join(f"C{pin} {pin}_load 0 {load}" for pin, load in _loaded(job, state, other_load))


def _senses(job, state, other_load):
    return "\n".join(f"{sense_source(pin)} {pin} {pin}_load 0" for pin, _ in _loaded(job, state, other_load))


def input_crossing(job, slew, edge):
    """Time from the start of an input edge to the input's delay threshold on the driver waveform, in s."""
    shape, levels = waveform_shape(job.header)
    if np.any(np.diff(levels) <= 0):
        raise CharacteriseError("the driver waveform's voltage index does not rise")
    level = job.threshold("input_threshold", edge)
    if edge == "fall":
        level = 1 - level
    return float(np.interp(level, levels, shape)) * slew * job.time_scale


def _current_control(job, state, slew, t0, t1, stop, step, in_edges=("rise", "fall")):
    """Each output edge's current from the input's delay threshold to the end of its half window: integral,
    integral of the square, greatest and least value, and the value where the settling check reads the output.
    in_edges are the input edges that start the two half windows (a flip-flop's clock has the same twice)."""
    sense = f"i({sense_source(state.output)})"
    lines = [f"let isquare = {sense}*{sense}"]
    for tag, in_edge, start, end in (("1", in_edges[0], t0, t1), ("2", in_edges[1], t1, stop)):
        span = f"from={spice.number(start + input_crossing(job, slew, in_edge))} to={spice.number(end)}"
        lines += [f"meas tran q{tag} integ {sense} {span}",
                  f"meas tran w{tag} integ isquare {span}",
                  f"meas tran h{tag} max {sense} {span}",
                  f"meas tran l{tag} min {sense} {span}",
                  f"meas tran j{tag} find {sense} at={spice.number(end - 2 * step)}"]
    lines += [f"echo \"JLM {name} $&{name}\"" for name in CURRENT_MEASURES]
    return lines


def arc_point(job, arc_state, slew, load, expected=None, other_load=None, tight=False, timing=None):
    state = arc_state.state
    t0, t1, stop, step = timing or window(job, arc_state, slew, load, expected, tight, other_load)
    params = _point_params(job, state, slew, load, t0, t1)
    control = _arc_control(job, state, t1, stop, step) + _current_control(job, state, slew, t0, t1, stop, step)
    outputs = [pin.name for pin in job.lib.outputs()]
    senses = [sense_source(pin) for pin, _ in _loaded(job, state, other_load)]
    deck = spice.render(
        "arc.sp", job=f"{job.name} {job.corner} {state.label} slew {slew:g} load {load:g}",
        models=job.models, netlist=job.netlist_path, temp=spice.number(job.header.nom_temperature),
        vdd=spice.number(job.vdd), slew=params["sl"], load=params["cl"], t0=params["t0"], t1=params["t1"],
        levels=_levels(job, state), sources=_sources(job, state), ports=" ".join(job.netlist.ports),
        cell=job.name, senses=_senses(job, state, other_load), loads=_loads(job, state, other_load),
        saves=" ".join([f"v({pin})" for pin in [p.name for p in job.lib.inputs()] + outputs]
                       + [f"i({source})" for source in senses]),
        control="\n".join(control),
        tolerance=f" reltol={TIGHT_RELTOL:g}" if tight else "")
    name = (f"{state.label} {slew:g} {load:g}" + ("" if other_load is None else f" others {other_load:g}")
            + (" tight" if tight else ""))
    return spice.Point(name, deck, params, control, list(MEASURES + CURRENT_MEASURES), job.includes)


def tables_from(job, arc_state, result):
    """The four table values of one point; None where a measure failed or the output did not settle."""
    failed = [name for name in result.failed if name in MEASURES]
    if failed:
        return None, f"measure failed: {', '.join(failed)}"
    first, second = _edges(arc_state.state)
    vdd = job.vdd
    finals = {"rise": vdd, "fall": 0.0}
    for tag, edge in (("e1", first), ("e2", second)):
        if abs(result.values[tag] - finals[edge]) > SETTLE * vdd:
            return None, f"output did not settle in its window ({tag} = {result.values[tag]:.4g} V)"
    scale = job.time_scale
    values = {f"cell_{first}": result.values["d1"] / scale, f"{first}_transition": result.values["s1"] / scale,
              f"cell_{second}": result.values["d2"] / scale, f"{second}_transition": result.values["s2"] / scale}
    return values, None


def currents_from(job, arc_state, result, edges=None):
    """Per output edge the signed peak current in A, the charge in C and the integral of the square in A^2 s;
    None where a measure failed, the current had not settled by the end of the half window, or the charge runs
    against the edge. edges names the output edge of each half window where the arc's own sense does not."""
    failed = [name for name in CURRENT_MEASURES if name in result.failed or name not in result.values]
    if failed:
        return None, f"current measure failed: {', '.join(failed)}"
    found = {}
    for tag, edge in zip("12", edges or _edges(arc_state.state)):
        high, low = result.values[f"h{tag}"], result.values[f"l{tag}"]
        peak = high if abs(high) >= abs(low) else low
        charge, square, tail = (result.values[f"{name}{tag}"] for name in "qwj")

        # A current still flowing at the end of the window means the window is short, not the current small
        if abs(tail) > SETTLE_CURRENT * abs(peak):
            return None, (f"{edge} current did not settle in its window ({tail:.3g} A at the end against a peak "
                          f"of {abs(peak):.3g} A)")
        if charge == 0 or (charge > 0) != (edge == "rise"):
            return None, f"{edge} charge {charge:.3g} C runs against the edge"
        if not square > 0:
            return None, f"{edge} integral of the squared current is {square:.3g}"
        found[edge] = {"peak": peak, "charge": charge, "square": square}
    return found, None


# GRIDS

@dataclass
class StateTables:
    arc_state: ArcState
    slews: list
    loads: list
    points: dict = field(default_factory=dict)     # (slew, load) -> table values
    currents: dict = field(default_factory=dict)   # (slew, load) -> (currents_from record, reason)
    failures: dict = field(default_factory=dict)   # (slew, load) -> reason
    midpoint_errors: dict = field(default_factory=dict)
    rounds: int = 0
    misses: list = field(default_factory=list)

    def array(self, name):
        return np.array([[self.points[(s, c)][name] for c in self.loads] for s in self.slews])

    @property
    def failed(self):
        return bool(self.failures) or bool(self.misses)


def measure(job, requests, title, other_load=None, expected=None, tight=False, timings=None, currents=None):
    """Simulate (arc_state, slew, load) requests in one session; returns values or failure per request.
    Timings, where given, set each request's window and step in place of its own. A list given as currents gets
    the output current record or its failure per request."""
    if timings is None:
        timings = [None] * len(requests)
    if len(timings) != len(requests):
        raise CharacteriseError(f"{len(timings)} timings for {len(requests)} requests")
    points = [arc_state.point(job, slew, load, None if expected is None else expected(arc_state, slew, load),
                              other_load, tight, timing) for (arc_state, slew, load), timing in zip(requests, timings)]
    if not points:
        return []
    results, cost = spice.simulate(points, job.folder / "session", job.cache, f"{job.name} {title}",
                                   job.corner)
    job.cost.add(cost)
    if currents is not None:
        currents += [arc_state.currents(job, result) for (arc_state, _, _), result in zip(requests, results)]
    return [arc_state.values(job, result) for (arc_state, _, _), result in zip(requests, results)]


def fill(job, grids, title):
    requests = []
    for grid in grids:
        for s in grid.slews:
            for c in grid.loads:
                if (s, c) not in grid.points and (s, c) not in grid.failures:
                    requests.append((grid, s, c))
    currents = []
    answers = measure(job, [(grid.arc_state, s, c) for grid, s, c in requests], title, currents=currents)
    for (grid, s, c), (values, reason), found in zip(requests, answers, currents, strict=True):
        grid.currents[(s, c)] = found
        if values is None:
            grid.failures[(s, c)] = reason
        else:
            grid.points[(s, c)] = values


def base_grids(job, states):
    grids = []
    for arc_state in states:
        reference = arc_state.reference.tables["cell_rise"]
        grids.append(StateTables(arc_state, [float(s) for s in reference.index_1],
                                 [float(c) for c in reference.index_2]))
    fill(job, grids, "base grid")
    return grids


# CAPACITANCE AND ISAT

# Every limit of the sample is reached on a rising input, so rise_capacitance is the whole-swing charge, the
# only share that let OpenSTA flag every fan-out net of the path bench over its limit. A falling input serves
# the delay, and the timed paths held their bound for 0.80 to 0.90 of the whole swing (R27 in
# doc/design_review.rst).
FALL_SHARE = 0.85

# Input pins whose written capacitance cannot meet both the timed-path bound and the flag rule, by cell, corner
# and pin; their cells are left out of that corner's library with this reason. The path bench that measures
# these misses runs at the typical corner only.
CAPACITANCE_MISSES = {
    ("INVx8_ASAP7_75t_R", "tt", "A"): (
        "model miss: no written capacitance of INVx8_R A serves both the timed-path bound and the flag rule; "
        "at its whole-swing charge (4.54 fF rising) p3 (AOI22xp5_L into four INVx8_R, 40 ps) is +11.1 % slow "
        "in OpenSTA against the 10 % bound, p3 holds only up to 0.985 of the whole swing, and below 0.97 of it "
        "a fan-out net into INVx8_R 5.9 % over max_transition in ngspice goes unflagged (R27)"),
}


def capacitance(job, pin, arc_state):
    slews = arc_state.reference.tables["cell_rise"].index_1
    loads = arc_state.reference.tables["cell_rise"].index_2
    slew, load = float(slews[len(slews) // 2]), float(loads[0])
    t0, t1, stop, step = window(job, arc_state, slew, load)
    state = arc_state.state
    params = _point_params(job, state, slew, load, t0, t1)
    outputs = [p.name for p in job.lib.outputs()]
    # Share of the swing that the input has covered at its delay threshold
    half = {"rise": job.threshold("input_threshold", "rise"), "fall": 1 - job.threshold("input_threshold", "fall")}
    deck = spice.render(
        "capacitance.sp", job=f"{job.name} {job.corner} {pin} via {state.label}", models=job.models,
        netlist=job.netlist_path, temp=spice.number(job.header.nom_temperature), vdd=spice.number(job.vdd),
        slew=params["sl"], load=params["cl"], t0=params["t0"], t1=params["t1"],
        levels=_levels(job, state), sources=_sources(job, state), ports=" ".join(job.netlist.ports),
        cell=job.name, loads="\n".join(f"C{name} {name} 0 {{cl}}" for name in outputs),
        saves=f"i(V{pin}) v({pin})", sense=f"V{pin}", pin=pin, step=spice.number(step), stop=spice.number(stop),
        from_rise=spice.number(t0), to_rise=spice.number(t1), from_fall=spice.number(t1), to_fall=spice.number(stop),
        half_rise=spice.number(job.threshold("input_threshold", "rise") * job.vdd),
        half_fall=spice.number(job.threshold("input_threshold", "fall") * job.vdd))
    measures = ["q_rise", "q_fall", "q_half_rise", "q_half_fall"]
    point = spice.Point(f"capacitance {pin}", deck, {}, [], measures, job.includes)
    results, cost = spice.simulate([point], job.folder / f"capacitance_{pin}", job.cache, f"{job.name} {pin}",
                                   job.corner)
    job.cost.add(cost)
    result = results[0]
    if result.failed:
        raise CharacteriseError(f"{job.name}/{pin} capacitance: measure failed {result.failed}")
    measured = pin_capacitance(result.values, job.vdd, half, job.cap_scale)
    if (job.name, job.corner, pin) in CAPACITANCE_MISSES:
        measured["miss"] = CAPACITANCE_MISSES[(job.name, job.corner, pin)]
    return measured


def pin_capacitance(values, vdd, half, cap_scale):
    """Written pin capacitance per input edge from the charge over the whole swing: all of it rising and
    FALL_SHARE of it falling. The charge to the input's delay threshold, over that part of the swing, is kept
    beside it."""
    measured = {}
    for edge in ("rise", "fall"):
        swing = abs(values[f"q_{edge}"]) / vdd / cap_scale
        to_half = abs(values[f"q_half_{edge}"]) / (half[edge] * vdd) / cap_scale
        if not (swing > 0 and to_half > 0):
            raise CharacteriseError(f"input charge is not positive ({edge}: {swing:g} over the swing, "
                                    f"{to_half:g} to the threshold)")
        measured[f"{edge}_swing"] = swing
        measured[f"{edge}_threshold"] = to_half
    measured["rise"] = measured["rise_swing"]
    measured["fall"] = FALL_SHARE * measured["fall_swing"]
    return measured


def isat(job, arc_state, edge):
    """DC current of the output stage with the output held at the rail it is leaving."""
    if not isinstance(arc_state, ArcState):
        return arc_state.isat(job, edge)
    state = arc_state.state
    first, second = _edges(state)
    related_level = 1 if edge == first else 0
    lines = []
    for pin in job.lib.inputs():
        level = related_level if pin.name == state.related else state.sides[pin.name]
        lines.append(f"V{pin.name} {pin.name} 0 {spice.number(level * job.vdd)}")
    hold = job.vdd if edge == "fall" else 0.0
    deck = spice.render(
        "isat.sp", job=f"{job.name} {job.corner} {state.label} {edge}", models=job.models, netlist=job.netlist_path,
        temp=spice.number(job.header.nom_temperature), vdd=spice.number(job.vdd), sources="\n".join(lines),
        ports=" ".join(job.netlist.ports), cell=job.name, output=state.output, hold=spice.number(hold),
        others="")
    point = spice.Point(f"isat {state.label} {edge}", deck, {}, [], ["isat"], job.includes)
    results, cost = spice.simulate([point], job.folder / "isat", job.cache, f"{job.name} isat", job.corner)
    job.cost.add(cost)
    result = results[0]
    if result.failed:
        raise CharacteriseError(f"{job.name} {state.label} {edge}: I_sat measure failed")
    current = abs(result.values["isat"])
    if current <= 0:
        raise CharacteriseError(f"{job.name} {state.label} {edge}: I_sat is zero")
    return current
