import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import characterise as ch
from . import kit, logic, shipped, shipped_text, spice

EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}
MEASURES = ("b1", "d1", "s1", "e1", "b2", "d2", "s2", "e2", "ended")   # b: QN before the edge
CAPACITANCE_MEASURES = ("q_rise", "q_fall", "q_half_rise", "q_half_fall", "held", "ended")
DATA_LEAD = 0.5     # share of a half window, besides the clock ramp, between the idle edge and the next active one
INTERNAL_DIVISOR = 4    # fastest shipped output transition over this caps the step
BREAKPOINT_GAP = 0.5    # share of a ramp between the end of D's ramp and the start of the clock's
ISAT_HOLD = 20e-12   # s of transient after the .ic operating point, before the current is read
STATE_SETTING = ".ic on the gate net of the output stage (the slave latch node), found by connectivity"


class SequentialError(ch.CharacteriseError):
    pass


# SHIPPED REGISTER

@dataclass
class Register:
    variables: tuple       # the ff group's state and inverted state, (IQN, IQNN)
    clocked_on: str
    next_state: str
    clock: str             # clock pin
    active: str            # clock edge that captures, rise or fall
    data: str              # data pin
    clock_pins: list       # pins marked clock : true
    table_variables: list  # variable_1 and variable_2 of the template of the clock-to-output tables
    template: str          # that template's name in the shipped file

    def as_dict(self):
        return dict(self.__dict__, variables=list(self.variables), table_variables=list(self.table_variables))


def _pin_expression(text):
    """Pin name and whether it is inverted, for a clocked_on of one pin (CLK, !CLK or CLK')."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*('?)\s*", text)
    if not match:
        return None, None
    return match.group(2), bool(match.group(1)) != bool(match.group(3))


def read_register(path, cell):
    """The ff group, clock pins and edge-arc template of one flip-flop in a shipped file."""
    path = Path(path)
    text = shipped_text.read_text(path)
    library_start, header_end, (start, end) = shipped_text.slice_cell(text, path, cell)
    head = text[library_start:header_end]
    piece = (head if head.endswith("\n") else head + "\n") + text[start:end] + "\n}\n"
    try:
        library = parse_liberty(piece)
    except Exception as error:
        raise SequentialError(f"{path}: cannot parse cell {cell} ({getattr(error, 'e', error)!r})") from None
    where = f"{path} cell {cell}"
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise SequentialError(f"{where}: not found after parsing")
    group = groups[0]

    # STATE
    registers = group.get_groups("ff")
    if len(registers) != 1:
        raise SequentialError(f"{where}: {len(registers)} ff groups, not one")
    ff = registers[0]
    if len(ff.args) != 2:
        raise SequentialError(f"{where}: ff group names {len(ff.args)} variables, not two")
    clocked_on = shipped._one(ff, "clocked_on", where)
    next_state = shipped._one(ff, "next_state", where)
    if clocked_on is None or next_state is None:
        raise SequentialError(f"{where}: ff group without clocked_on or next_state")
    clocked_on, next_state = shipped._text(clocked_on), shipped._text(next_state)

    # PINS
    directions, clock_pins = {}, []
    for pin_group in group.get_groups("pin"):
        for name in pin_group.args:
            directions[name] = shipped._text(shipped._required(pin_group, "direction", f"{where} pin {name}"))
            flag = shipped._one(pin_group, "clock", f"{where} pin {name}")
            if flag is not None and shipped._text(flag).lower() == "true":
                clock_pins.append(name)
    clock, inverted = _pin_expression(clocked_on)
    if clock is None or directions.get(clock) != "input":
        raise SequentialError(f"{where}: clocked_on '{clocked_on}' is not one input pin")
    if clock_pins != [clock]:
        raise SequentialError(f"{where}: clock : true on {clock_pins or 'no pin'}, clocked_on names {clock}")
    data = [name for name, direction in directions.items() if direction == "input" and name != clock]
    if len(data) != 1:
        raise SequentialError(f"{where}: {len(data)} data inputs beside the clock, not one")
    try:
        levels = {logic.evaluate(next_state, {data[0]: level}) for level in (0, 1)}
    except logic.LogicError as error:
        raise SequentialError(f"{where}: next_state '{next_state}': {error}") from None
    if levels != {False, True}:
        raise SequentialError(f"{where}: next_state '{next_state}' does not follow {data[0]}")

    # EDGE ARC TEMPLATE
    templates = {g.args[0]: g for g in library.groups if g.group_name.endswith("_template") and g.args}
    found = set()
    for pin_group in group.get_groups("pin"):
        for timing in pin_group.get_groups("timing"):
            kind = shipped._one(timing, "timing_type", where)
            if kind is None or shipped._text(kind) not in EDGE_TYPES:
                continue
            for table in timing.groups:
                if table.group_name not in ch.TABLES:
                    continue
                name = table.args[0] if table.args else "scalar"
                if name not in templates:
                    raise SequentialError(f"{where}: {table.group_name} of the edge arc uses template {name}, "
                                          "which the header does not hold")
                found.add((name, tuple(shipped._text(shipped._required(templates[name], key, f"{where} {name}"))
                                       for key in ("variable_1", "variable_2"))))
    if len(found) != 1:
        raise SequentialError(f"{where}: the edge arc's tables use {len(found)} templates, not one")
    template, table_variables = found.pop()
    return Register(tuple(ff.args), clocked_on, next_state, clock, "fall" if inverted else "rise", data[0],
                    clock_pins, list(table_variables), template)


# CLOCK ARC

@dataclass
class ClockState:
    output: str
    related: str           # the clock pin
    data: str
    active: str            # rise or fall
    timing_type: str
    sense: str             # as shipped
    levels: dict           # output edge -> D level that gives it at the active edge
    sides: dict = field(default_factory=dict)
    when: str | None = None

    @property
    def label(self):
        return f"{self.output}.{self.related}"


@dataclass
class ClockArc:
    state: ClockState
    reference: shipped.Arc
    register: Register
    nodes: list            # gate nodes of the output stage, which hold the slave latch's level
    inverting: bool        # the output stage inverts its gate net

    @property
    def label(self):
        return self.state.label

    def point(self, job, slew, load, expected=None, other_load=None, tight=False, timing=None):
        return clock_point(job, self, slew, load, expected, other_load, tight, timing)

    def values(self, job, result):
        return clock_values(job, self, result)

    def currents(self, job, result):
        reason = aborted(result)
        if reason:
            return None, reason
        return ch.currents_from(job, self, result, edges=("rise", "fall"))

    def window(self, job, slew, load, expected=None):
        return window(job, self, slew, load, expected)

    def isat(self, job, edge):
        return isat(job, self, edge)

    def gate_level(self, output_level):
        """Level of the output stage's gate net that holds the output at the given level."""
        return 1 - output_level if self.inverting else output_level


def output_gate(netlist, pin):
    """Gate nodes of the output stage and whether it inverts: every device gated by one net, n to ground and
    p to the supply."""
    stage = kit.output_stage(netlist, pin)
    union = kit.nets(netlist)
    gates = [netlist.devices[device.name].gate for device in stage]
    nets = {union.find(gate) for gate in gates}
    if len(nets) != 1:
        raise SequentialError(f"{netlist.cell}/{pin}: the output stage is gated by {len(nets)} nets, so the state "
                              "cannot be set on one node")
    rails = {(device.polarity, device.rail) for device in stage}
    if rails == {("n", "VSS"), ("p", "VDD")}:
        return sorted(set(gates)), True
    raise SequentialError(f"{netlist.cell}/{pin}: the output stage is no inverter ({sorted(rails)})")


def clock_arcs(job):
    """The clock-to-output arc of each output of a flip-flop, with the D level for each output edge."""
    register = read_register(job.lib.path, job.name)
    arcs = []
    for pin in job.lib.outputs():
        if not pin.function:
            raise SequentialError(f"{job.name}/{pin.name} has no function")
        edges = [arc for arc in pin.arcs if arc.timing_type in EDGE_TYPES]
        if len(edges) != 1 or edges[0].related_pin != register.clock:
            raise SequentialError(f"{job.name}/{pin.name}: {len(edges)} edge arcs from {register.clock}, not one")
        arc = edges[0]
        if EDGE_TYPES[arc.timing_type] != register.active:
            raise SequentialError(f"{job.name}/{pin.name}: {arc.timing_type} against clocked_on "
                                  f"'{register.clocked_on}'")
        missing = [name for name in ch.TABLES if name not in arc.tables]
        if missing:
            raise SequentialError(f"{job.name}/{pin.name}: the edge arc has no {', '.join(missing)}")
        levels = {}
        for level in (0, 1):
            captured = logic.evaluate(register.next_state, {register.data: level})
            state = {register.variables[0]: captured, register.variables[1]: not captured}
            try:
                output = logic.evaluate(pin.function, state)
            except logic.LogicError as error:
                raise SequentialError(f"{job.name}/{pin.name}: function '{pin.function}': {error}") from None
            levels["rise" if output else "fall"] = level
        if set(levels) != {"rise", "fall"}:
            raise SequentialError(f"{job.name}/{pin.name} does not follow {register.data}")
        nodes, inverting = output_gate(job.netlist, pin.name)
        state = ClockState(pin.name, register.clock, register.data, register.active, arc.timing_type,
                           arc.timing_sense or "non_unate", levels)
        arcs.append(ClockArc(state, arc, register, nodes, inverting))
    if not arcs:
        raise SequentialError(f"{job.name} has no output")
    return arcs


# BENCH

def window(job, arc_state, slew, load, expected=None, tight=False):
    """First active edge at t0, D to its second level at ta, clock back to idle at tb, second active edge at
    t1, stop, and the maximum step, all in seconds."""
    shape, _ = ch.waveform_shape(job.header)
    ramp = shape[-1] * slew * job.time_scale
    delay, transition = expected or ch.estimate(job, arc_state, slew, load)
    half = ch.WINDOW_MARGIN * (shape[-1] * slew + delay + 2 * transition) * job.time_scale
    t0 = 0.05 * half + 1e-12
    ta = t0 + half
    # D settles while the master is closed, and the clock leaves half a ramp after D's ramp has ended. Where
    # a breakpoint of D and one of the clock fell a rounding apart, ngspice aborted there ("timestep too small")
    tb = ta + (1 + BREAKPOINT_GAP) * ramp
    t1 = tb + ramp + DATA_LEAD * half
    stop = t1 + half
    # A tight run takes the fine step only: at reltol 1e-5 the operating point under .ic did not converge
    if tight:
        return t0, ta, tb, t1, stop, stop / ch.TIGHT_STEPS
    step = ch.fastest_transition(job, arc_state, slew, load) * job.time_scale / ch.STEP_DIVISOR
    return t0, ta, tb, t1, stop, min(step, internal_step(job, arc_state))


def internal_step(job, arc_state):
    """Largest step that the latch's own nodes allow: a quarter of the fastest output transition in the shipped
    table. With the output's step alone, about a quarter of the points at heavy loads aborted ("timestep too
    small" at the gate of the clock's input inverter)."""
    tables = arc_state.reference.tables
    fastest = min(float(tables[name].values.min()) for name in ("rise_transition", "fall_transition"))
    return fastest * job.time_scale / INTERNAL_DIVISOR


def _ramp(start, low, high, shape, levels):
    """PWL points of one edge from low to high (levels as shares of the supply) starting at a parameter."""
    return [f"{{{start}+{a:.6g}*sl}} {{vdd*({low:g}+{high - low:g}*{v:.6g})}}" for a, v in zip(shape, levels)]


def _idle(state):
    """Clock level between active edges: low before a rising edge."""
    return 0 if state.active == "rise" else 1


def _sources(job, state, clock_edges, data_edges, data_start):
    """CLK toggles at each named parameter, starting from idle; D starts at data_start and toggles at each of
    its own."""
    shape, levels = ch.waveform_shape(job.header)
    lines = []
    for pin, edges, start in ((state.related, clock_edges, _idle(state)), (state.data, data_edges, data_start)):
        points, level = [f"0 {{vdd*{start:g}}}"], start
        for name in edges:
            points += _ramp(name, level, 1 - level, shape, levels)
            level = 1 - level
        lines.append(f"V{pin} {pin} 0 PWL(" + " ".join(points) + ")")
    return "\n".join(lines)


def _state_lines(arc_state, output_level, vdd):
    level = arc_state.gate_level(output_level) * vdd
    return ".ic " + " ".join(f"v(x1.{node})={spice.number(level)}" for node in arc_state.nodes)


def _render(job, arc_state, name, parameters, sources, loads, state, saves, control, senses=""):
    return spice.render(
        "dff.sp", job=f"{job.name} {job.corner} {name}", models=job.models, netlist=job.netlist_path,
        temp=spice.number(job.header.nom_temperature),
        vdd=spice.number(job.vdd), parameters=" ".join(f"{key}={value}" for key, value in parameters.items()),
        sources=sources, ports=" ".join(job.netlist.ports), cell=job.name, senses=senses, loads=loads, state=state,
        saves=saves, control="\n".join(control))


def _crossing(job, kind, edge):
    return spice.number(job.threshold(kind, edge) * job.vdd)


def clock_point(job, arc_state, slew, load, expected=None, other_load=None, tight=False, timing=None):
    """QN is set low and D is at its rise level, so the clock's active edge at t0 gives QN's rise; D goes to
    its fall level before the clock returns to idle, and the active edge at t1 gives QN's fall. A timing, where
    given, is a window of this bench in place of the point's own."""
    state = arc_state.state
    t0, ta, tb, t1, stop, step = timing or window(job, arc_state, slew, load, expected, tight)
    params = {"sl": spice.number(slew * job.time_scale), "cl": spice.number(load * job.cap_scale),
              "t0": spice.number(t0), "ta": spice.number(ta), "tb": spice.number(tb), "t1": spice.number(t1)}
    control = (clock_control(job, state, t0, ta, t1, stop, step)
               + ch._current_control(job, state, slew, t0, t1, stop, step, (state.active, state.active)))
    senses = [ch.sense_source(pin) for pin, _ in ch._loaded(job, state, other_load)]
    deck = _render(job, arc_state, f"{state.label} slew {slew:g} load {load:g}", params,
                   _sources(job, state, ["t0", "tb", "t1"], ["ta"], state.levels["rise"]),
                   ch._loads(job, state, other_load), _state_lines(arc_state, 0, job.vdd),
                   saves(job) + "".join(f" i({source})" for source in senses), control,
                   ch._senses(job, state, other_load))
    name = (f"{state.label} {slew:g} {load:g}" + ("" if other_load is None else f" others {other_load:g}")
            + (" tight" if tight else ""))
    return spice.Point(name, deck, params, control, list(MEASURES) + list(ch.CURRENT_MEASURES), job.includes)


def saves(job):
    return " ".join(f"v({pin.name})" for pin in list(job.lib.inputs()) + list(job.lib.outputs()))


def clock_control(job, state, t0, ta, t1, stop, step):
    """Measures of QN's rise after the active edge at t0 and its fall after the one at t1, with QN's level
    before each edge and after it has settled."""
    clock, out, active = state.related, state.output, state.active
    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    for tag, out_edge, after, settled in (("1", "rise", t0, ta), ("2", "fall", t1, stop - 2 * step)):
        delay_at = f" td={spice.number(after)}"
        if out_edge == "rise":
            start, end = _crossing(job, "slew_lower_threshold", "rise"), _crossing(job, "slew_upper_threshold", "rise")
        else:
            start, end = _crossing(job, "slew_upper_threshold", "fall"), _crossing(job, "slew_lower_threshold", "fall")
        control += [
            f"meas tran b{tag} find v({out}) at={spice.number(after)}",
            f"meas tran d{tag} trig v({clock}) val={_crossing(job, 'input_threshold', active)}{delay_at} {active}=1 "
            f"targ v({out}) val={_crossing(job, 'output_threshold', out_edge)}{delay_at} {out_edge}=1",
            f"meas tran s{tag} trig v({out}) val={start}{delay_at} {out_edge}=1 "
            f"targ v({out}) val={end}{delay_at} {out_edge}=1",
            f"meas tran e{tag} find v({out}) at={spice.number(settled)}"]
    control += _ended(stop)
    return control + [f'echo "JLM {name} $&{name}"' for name in MEASURES]


def _ended(stop):
    # A run that ngspice aborts keeps its data up to the abort, and measures on that data still succeed
    return [f"let ended = time[length(time)-1]/{spice.number(stop)}"]


def aborted(result):
    """Why a run counts as aborted: it gave no time vector, or its last time point is short of the stop."""
    if "ended" not in result.values:
        return "the run gave no time vector"
    if result.values["ended"] < 1 - 1e-9:
        return f"ngspice aborted the run at {100 * result.values['ended']:.3g} % of its window"
    return None


def clock_values(job, arc_state, result):
    """The four table values of one point, or None and the reason: a run that ended early, a state that was
    not set before an edge, an output that did not settle, or a failed measure."""
    reason = aborted(result)
    if reason:
        return None, reason
    vdd = job.vdd
    # A state that was not set is named before the measures that it made fail
    for tag, level, what in (("b1", 0.0, "before the first active edge"), ("e1", vdd, "after the first edge"),
                             ("b2", vdd, "before the second active edge"), ("e2", 0.0, "after the second edge")):
        if tag in result.values and abs(result.values[tag] - level) > ch.SETTLE * vdd:
            return None, f"QN is {result.values[tag]:.4g} V {what}, not {level:g} V"
    if result.failed:
        return None, f"measure failed: {', '.join(result.failed)}"
    scale = job.time_scale
    return {"cell_rise": result.values["d1"] / scale, "rise_transition": result.values["s1"] / scale,
            "cell_fall": result.values["d2"] / scale, "fall_transition": result.values["s2"] / scale}, None


# I_SAT AND CAPACITANCE

def isat(job, arc_state, edge):
    """DC current of the output stage with the output held at the rail it is leaving. An operating point
    steered by .nodeset fell back into QN's high state, so the latch is set by .ic and the current is read
    after a short hold, with the stage's gate level checked."""
    state = arc_state.state
    level = 1 if edge == "rise" else 0
    hold = job.vdd if edge == "fall" else 0.0
    sources = [f"V{state.related} {state.related} 0 {spice.number(_idle(state) * job.vdd)}",
               f"V{state.data} {state.data} 0 {spice.number(state.levels[edge] * job.vdd)}"]
    control = [f"tran {spice.number(ISAT_HOLD / 100)} {spice.number(ISAT_HOLD)}",
               f"meas tran isat find i(VHOLD) at={spice.number(ISAT_HOLD)}",
               f"meas tran gate find v(x1.{arc_state.nodes[0]}) at={spice.number(ISAT_HOLD)}",
               'echo "JLM isat $&isat"', 'echo "JLM gate $&gate"', 'echo "JLEND"']
    deck = _render(job, arc_state, f"{state.label} isat {edge}", {}, "\n".join(sources),
                   f"VHOLD {state.output} 0 {spice.number(hold)}", _state_lines(arc_state, level, job.vdd),
                   f"i(VHOLD) v(x1.{arc_state.nodes[0]})", control)
    point = spice.Point(f"isat {state.label} {edge}", deck, {}, [], ["isat", "gate"], job.includes)
    results, cost = spice.simulate([point], job.folder / "isat", job.cache, f"{job.name} isat", job.corner)
    job.cost.add(cost)
    result = results[0]
    if result.failed:
        raise SequentialError(f"{job.name} {state.label} {edge}: I_sat measure failed {result.failed}")
    gate = arc_state.gate_level(level) * job.vdd
    if abs(result.values["gate"] - gate) > ch.SETTLE * job.vdd:
        raise SequentialError(f"{job.name} {state.label} {edge}: the latch settled with the output stage's gate at "
                              f"{result.values['gate']:.4g} V, not {gate:g} V")
    current = abs(result.values["isat"])
    if current <= 0:
        raise SequentialError(f"{job.name} {state.label} {edge}: I_sat is zero")
    return current


def capacitance(job, pin, arc_state):
    """Written capacitance of D or CLK by the rule of every input (R19), with QN set low and held there: D
    swings with the clock idle, and the clock swings with D at the level that QN already holds."""
    state = arc_state.state
    if pin not in (state.related, state.data):
        raise SequentialError(f"{job.name}: {pin} is neither the clock nor the data pin")
    slews = arc_state.reference.tables["cell_rise"].index_1
    loads = arc_state.reference.tables["cell_rise"].index_2
    slew, load = float(slews[len(slews) // 2]), float(loads[0])
    t0, ta, _, _, _, step = window(job, arc_state, slew, load)
    stop = 2 * ta - t0
    params = {"sl": spice.number(slew * job.time_scale), "cl": spice.number(load * job.cap_scale),
              "t0": spice.number(t0), "ta": spice.number(ta)}
    clock = pin == state.related
    start = _idle(state) if clock else 0
    data_level = state.levels["fall"] if clock else 0
    sources = _sources(job, state, ["t0", "ta"] if clock else [], [] if clock else ["t0", "ta"], data_level)
    first = "rise" if start == 0 else "fall"
    spans = {first: (t0, ta), ("fall" if first == "rise" else "rise"): (ta, stop)}

    control = [f"tran {spice.number(step)} {spice.number(stop)}"]
    for edge, (begin, end) in spans.items():
        control += [
            f"meas tran q_{edge} integ i(V{pin}) from={spice.number(begin)} to={spice.number(end)}",
            f"meas tran t_half_{edge} when v({pin})={_crossing(job, 'input_threshold', edge)} {edge}=1 "
            f"td={spice.number(begin)}",
            f"meas tran q_half_{edge} integ i(V{pin}) from={spice.number(begin)} to=$&t_half_{edge}"]
    control += [f"meas tran held max v({state.output})"] + _ended(stop)
    control += [f'echo "JLM {name} $&{name}"' for name in CAPACITANCE_MEASURES] + ['echo "JLEND"']
    deck = _render(job, arc_state, f"{pin} capacitance", params, sources, ch._loads(job, state, None),
                   _state_lines(arc_state, 0, job.vdd), f"i(V{pin}) v({pin}) v({state.output})", control,
                   ch._senses(job, state, None))
    point = spice.Point(f"capacitance {pin}", deck, {}, [], list(CAPACITANCE_MEASURES), job.includes)
    results, cost = spice.simulate([point], job.folder / f"capacitance_{pin}", job.cache, f"{job.name} {pin}",
                                   job.corner)
    job.cost.add(cost)
    result = results[0]
    reason = aborted(result)
    if reason or result.failed:
        raise SequentialError(f"{job.name}/{pin} capacitance: {reason or f'measure failed {result.failed}'}")
    if result.values["held"] > ch.SETTLE * job.vdd:
        raise SequentialError(f"{job.name}/{pin} capacitance: QN left its set level (peak "
                              f"{result.values['held']:.4g} V)")
    half = {"rise": job.threshold("input_threshold", "rise"), "fall": 1 - job.threshold("input_threshold", "fall")}
    measured = ch.pin_capacitance(result.values, job.vdd, half, job.cap_scale)
    held = (f"{state.data} at {data_level}, QN set to 0 and held" if clock
            else f"{state.related} idle at {_idle(state)}, QN set to 0 and held")
    measured.update(clock=clock, held=held, slew=slew, load=load)
    return measured


def record(arc_states):
    """What the job record holds of the register and of how each bench set its state."""
    first = arc_states[0]
    return dict(first.register.as_dict(), state_setting=STATE_SETTING,
                state_nodes={arc.state.output: arc.nodes for arc in arc_states},
                data_levels={arc.state.output: arc.state.levels for arc in arc_states})
