import re
from dataclasses import dataclass
from pathlib import Path

from ... import __version__, logic, shipped, spice
from .definitions import CLOCK_PIN, DATA_PIN, FLIP, REGISTER_OUTPUT, SEGMENTS, PathError, TimingPath


# LIBRARIES

def find_libraries(lib_dirs, cells):
    """Liberty file per cell, from a cell-to-file mapping or as <cell>.lib in the first folder holding it."""
    found, missing = {}, {}
    if isinstance(lib_dirs, dict):
        for cell in cells:
            if cell in lib_dirs and Path(lib_dirs[cell]).is_file():
                found[cell] = Path(lib_dirs[cell]).resolve()
            else:
                missing[cell] = f"no library for {cell} among the given files"
        return found, missing
    folders = [Path(lib_dirs)] if isinstance(lib_dirs, (str, Path)) else [Path(folder) for folder in lib_dirs]
    for cell in cells:
        for folder in folders:
            if (folder / f"{cell}.lib").is_file():
                found[cell] = (folder / f"{cell}.lib").resolve()
                break
        else:
            missing[cell] = f"no library {cell}.lib in {', '.join(str(folder) for folder in folders)}"
    return found, missing


def _check_headers(cells):
    first_name, first = next(iter(cells.items()))
    for name, cell in cells.items():
        header = cell.header
        for label, mine, theirs in (
                ("nom_voltage", header.nom_voltage, first.header.nom_voltage),
                ("nom_temperature", header.nom_temperature, first.header.nom_temperature),
                ("time unit", header.units["time"][0], first.header.units["time"][0]),
                ("capacitance unit", header.units["capacitance"][0], first.header.units["capacitance"][0]),
                ("resistance unit", header.units["resistance"][0], first.header.units["resistance"][0]),
                ("thresholds", header.thresholds, first.header.thresholds)):
            if mine != theirs:
                raise PathError(f"{name} and {first_name} differ in {label}")
        if header.driver_waveform is None:
            raise PathError(f"{cell.path} has no normalized_driver_waveform to drive ngspice with")


def read_libraries(lib_dirs, cells):
    """Liberty file and its reading per cell, every file found and all headers alike."""
    found, missing = find_libraries(lib_dirs, cells)
    if missing:
        raise PathError("; ".join(missing.values()))
    read = {}
    for cell, file in found.items():
        try:
            read[cell] = shipped.read_cell(file, cell)
        except shipped.ShippedError as error:
            raise PathError(f"cannot read {file}: {error}") from None
    _check_headers(read)
    return found, read


def _sense(where, cell_name, input_pin, output_pin, sides, cell):
    pins = cell.pins
    if input_pin not in pins or pins[input_pin].direction != "input":
        raise PathError(f"{where} {cell_name} has no input pin {input_pin}")
    if output_pin is not None and (output_pin not in pins or pins[output_pin].direction != "output"):
        raise PathError(f"{where} {cell_name} has no output pin {output_pin}")
    expected = {pin.name for pin in cell.inputs()} - {input_pin}
    if set(sides) != expected:
        raise PathError(f"{where} {cell_name}: the side levels must cover exactly {sorted(expected)}, "
                        f"not {sorted(sides)}")
    if any(level not in (0, 1) for level in sides.values()):
        raise PathError(f"{where} {cell_name}: side levels must be 0 or 1")
    if output_pin is None:
        return None
    function = pins[output_pin].function
    if not function:
        raise PathError(f"{cell_name}/{output_pin} has no function")
    low = logic.evaluate(function, {**sides, input_pin: 0})
    high = logic.evaluate(function, {**sides, input_pin: 1})
    if low == high:
        raise PathError(f"{cell_name}/{output_pin} does not follow {input_pin} with {sides}")
    return "positive_unate" if high else "negative_unate"


# PLAN

@dataclass
class Plan:
    path: TimingPath
    libraries: dict     # cell -> Liberty file
    cells: dict         # cell -> shipped.ShippedCell
    senses: list        # per stage
    slew: float = 0.0   # ps at the input port

    @property
    def header(self):
        return self.cells[self.path.stages[0].cell].header

    @property
    def time_scale(self):
        return self.header.units["time"][0]

    @property
    def cap_scale(self):
        return self.header.units["capacitance"][0]

    @property
    def count(self):
        return len(self.path.stages)

    def instance(self, k):
        return f"u{k + 1}"

    def receiver_instance(self, k, i):
        return f"r{k + 1}_{i + 1}"

    def net(self, j):
        """Net j enters stage j; net 0 is the input port and the last one the output port."""
        if j == 0:
            return "in"
        return "out" if j == self.count else f"n{j}"

    def wire(self, j):
        return self.path.wires[j - 1] if self.path.wires and 0 < j < self.count else None

    def driver_node(self, j):
        return self.net(j)

    def load_node(self, j):
        return f"{self.net(j)}_{SEGMENTS}" if self.wire(j) else self.net(j)

    def receivers(self, j):
        """Instances on net j besides the path's own stage: (instance, Receiver)."""
        if j < 1:
            return []
        return [(self.receiver_instance(j - 1, i), receiver)
                for i, receiver in enumerate(self.path.stages[j - 1].fanout)]

    def edge_at(self, j, edge):
        """Transition of net j when the input port makes the given one."""
        for sense in self.senses[:j]:
            if sense == "negative_unate":
                edge = FLIP[edge]
        return edge

    def instances(self):
        """Every instance: (name, cell, input pin, net index of its input, side levels, spare load or None)."""
        items = []
        for k, stage in enumerate(self.path.stages):
            items.append((self.instance(k), stage.cell, stage.input, k, stage.sides, None))
            items += [(name, receiver.cell, receiver.input, k + 1, receiver.sides, receiver.load)
                      for name, receiver in self.receivers(k + 1)]
        return items

    def ties(self):
        return [(f"tie_{name}_{pin}", name, pin, level)
                for name, _, _, _, sides, _ in self.instances() for pin, level in sorted(sides.items())]

    def spares(self):
        """Outputs off the path: (port, instance, pin, load in fF)."""
        path_outputs = {self.instance(k): stage.output for k, stage in enumerate(self.path.stages)}
        items = []
        for name, cell, _, _, _, load in self.instances():
            for pin in self.cells[cell].outputs():
                if path_outputs.get(name) != pin.name:
                    items.append((f"spare_{name}_{pin.name}", name, pin.name,
                                  self.path.load if load is None else load))
        return items

    def groups(self, j):
        """Receivers on net j as ngspice runs them: alike receivers (same cell, input, sides and load) form one
        instance of that many copies in parallel, named after the first. Returns [(members, Receiver)]."""
        groups = {}
        for name, receiver in self.receivers(j):
            key = (receiver.cell, receiver.input, tuple(sorted(receiver.sides.items())), receiver.load)
            groups.setdefault(key, ([], receiver))[0].append(name)
        return list(groups.values())

    def parallel(self):
        """(cell, count) of every receiver group that ngspice runs as copies in parallel."""
        return list(dict.fromkeys((receiver.cell, len(members)) for j in range(1, self.count + 1)
                                  for members, receiver in self.groups(j) if len(members) > 1))

    def spice_spares(self):
        """Spare outputs as ngspice loads them: a group's first instance carries the load of all its copies."""
        counts, merged = {}, set()
        for j in range(1, self.count + 1):
            for members, _ in self.groups(j):
                counts[members[0]] = len(members)
                merged.update(members[1:])
        return [(port, name, pin, load * counts.get(name, 1)) for port, name, pin, load in self.spares()
                if name not in merged]

    def hops(self):
        """Pins along the path as OpenSTA names them; a net hop and a cell hop alternate."""
        points = ["in"]
        for k, stage in enumerate(self.path.stages):
            points += [f"{self.instance(k)}/{stage.input}", f"{self.instance(k)}/{stage.output}"]
        return points + ["out"]

    def net_load(self, j):
        """Load of net j in the library's capacitance unit, from the written pin capacitances."""
        if j == self.count:
            total = self.path.load * 1e-15 / self.cap_scale
        else:
            following = self.path.stages[j]
            total = self._pin_capacitance(following.cell, following.input)
        total += sum(self._pin_capacitance(receiver.cell, receiver.input) for _, receiver in self.receivers(j))
        wire = self.wire(j)
        return total + (wire.capacitance * 1e-15 / self.cap_scale if wire else 0.0)

    def _pin_capacitance(self, cell, pin):
        capacitance = self.cells[cell].pins[pin].capacitance
        if capacitance is None:
            raise PathError(f"{cell}/{pin} has no capacitance")
        return capacitance

    def net_limit(self, j):
        """Least max_transition over the pins on net j (driver output and every receiving input)."""
        pins = [self.cells[self.path.stages[j - 1].cell].pins[self.path.stages[j - 1].output]]
        if j < self.count:
            pins.append(self.cells[self.path.stages[j].cell].pins[self.path.stages[j].input])
        pins += [self.cells[receiver.cell].pins[receiver.input] for _, receiver in self.receivers(j)]
        limits = [pin.max_transition for pin in pins if pin.max_transition is not None]
        if not limits:
            raise PathError(f"net {self.net(j)} has no max_transition on any of its pins")
        return min(limits)


def plan_path(path, lib_dirs):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", path.name):
        raise PathError(f"path name '{path.name}' is not a plain identifier")
    if not path.stages:
        raise PathError(f"{path.name} has no stages")
    if path.wires is not None and len(path.wires) != len(path.stages) - 1:
        raise PathError(f"{path.name} has {len(path.wires)} wires for {len(path.stages) - 1} internal nets")
    found, cells = read_libraries(lib_dirs, path.cells)
    senses = [_sense(plan_instance, stage.cell, stage.input, stage.output, stage.sides, cells[stage.cell])
              for plan_instance, stage in ((f"u{k + 1}", stage) for k, stage in enumerate(path.stages))]
    for k, stage in enumerate(path.stages):
        for i, receiver in enumerate(stage.fanout):
            _sense(f"r{k + 1}_{i + 1}", receiver.cell, receiver.input, None, receiver.sides, cells[receiver.cell])
    plan = Plan(path, found, cells, senses)
    plan.slew = _input_slew(plan)
    _check_ranges(plan)
    return plan


def _input_slew(plan):
    first = plan.path.stages[0]
    arcs = [arc for arc in plan.cells[first.cell].pins[first.output].arcs
            if arc.related_pin == first.input and "cell_rise" in arc.tables]
    if not arcs:
        raise PathError(f"{first.cell} has no arc from {first.input} to {first.output}")
    slews = arcs[0].tables["cell_rise"].index_1
    if plan.path.slew == "largest":
        return slews[-1] * plan.time_scale / 1e-12
    if isinstance(plan.path.slew, str):
        raise PathError(f"{plan.path.name}: input slew '{plan.path.slew}' is neither a number nor 'largest'")
    slew = plan.path.slew * 1e-12 / plan.time_scale
    if not slews[0] <= slew <= slews[-1]:
        raise PathError(f"input slew {plan.path.slew:g} ps lies outside {slews[0]:g} to {slews[-1]:g} of the table")
    return float(plan.path.slew)


def _check_ranges(plan):
    """A path under the gate keeps every net within its driver's max_capacitance; an over-limit case and the
    fan-out family, which are built around the limit, need not."""
    if plan.path.over_limit or plan.path.expect_over is not None:
        return
    for j in range(1, plan.count + 1):
        stage = plan.path.stages[j - 1]
        limit = plan.cells[stage.cell].pins[stage.output].max_capacitance
        load = plan.net_load(j)
        if limit is not None and load > limit:
            raise PathError(f"{plan.instance(j - 1)} {stage.cell}/{stage.output} drives {load:g}, over its "
                            f"max_capacitance {limit:g}")
    for port, name, pin, load in plan.spares():
        cell = next(cell for instance, cell, *_ in plan.instances() if instance == name)
        limit = plan.cells[cell].pins[pin].max_capacitance
        value = load * 1e-15 / plan.cap_scale
        if limit is not None and value > limit:
            raise PathError(f"{name} {cell}/{pin} drives {value:g}, over its max_capacitance {limit:g}")


# NETLIST AND PARASITICS

def write_verilog(plan, file):
    path = plan.path
    inputs = ["in"] + [port for port, *_ in plan.ties()]
    outputs = ["out"] + [port for port, *_ in plan.spares()]
    lines = [f"module {path.name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    internal = [plan.net(j) for j in range(1, plan.count)]
    if internal:
        lines.append(f"  wire {', '.join(internal)};")
    ties = {(name, pin): port for port, name, pin, _ in plan.ties()}
    spares = {(name, pin): port for port, name, pin, _ in plan.spares()}
    path_outputs = {plan.instance(k): (stage.output, k + 1) for k, stage in enumerate(path.stages)}
    for name, cell, input_pin, j, _, _ in plan.instances():
        connections = []
        for pin in plan.cells[cell].pins:
            if pin == input_pin:
                connections.append(f".{pin}({plan.net(j)})")
            elif name in path_outputs and pin == path_outputs[name][0]:
                connections.append(f".{pin}({plan.net(path_outputs[name][1])})")
            elif (name, pin) in ties:
                connections.append(f".{pin}({ties[(name, pin)]})")
            elif (name, pin) in spares:
                connections.append(f".{pin}({spares[(name, pin)]})")
        lines.append(f"  {cell} {name} ({', '.join(connections)});")
    lines.append("endmodule")
    Path(file).write_text("\n".join(lines) + "\n")


def ladder(wire):
    """Node capacitances (F) and segment resistances (ohm) of a ladder of pi sections, driver end first."""
    share = wire.capacitance * 1e-15 / SEGMENTS
    capacitances = [share / 2] + [share] * (SEGMENTS - 1) + [share / 2]
    return capacitances, [wire.resistance / SEGMENTS] * SEGMENTS


_SPEF_UNITS = {
    "time": ((1e-12, "PS"), (1e-9, "NS")),
    "capacitance": ((1e-15, "FF"), (1e-12, "PF")),
    "resistance": ((1.0, "OHM"), (1e3, "KOHM")),
}


def _spef_unit(kind, scale):
    for base, name in _SPEF_UNITS[kind]:
        for multiplier in (1, 10, 100):
            if abs(scale - multiplier * base) <= 1e-9 * scale:
                return multiplier, name, multiplier * base
    raise PathError(f"no SPEF spelling for a {kind} unit of {scale:g}")


def spef_nets(plan):
    """One entry per wired net: name, driver pin and cell, [(load pin, cell)] at the far end, and the wire."""
    nets = []
    for j in range(1, plan.count):
        wire = plan.wire(j)
        if wire:
            driver, following = plan.path.stages[j - 1], plan.path.stages[j]
            loads = [(f"{plan.instance(j)}:{following.input}", following.cell)]
            loads += [(f"{name}:{receiver.input}", receiver.cell) for name, receiver in plan.receivers(j)]
            nets.append((plan.net(j), f"{plan.instance(j - 1)}:{driver.output}", driver.cell, loads, wire))
    return nets


def write_spef(plan, file, drop=()):
    """SPEF of the path's wired nets in the Liberty header's units; nets named in drop are left out."""
    units = {kind: _spef_unit(kind, plan.header.units[kind][0]) for kind in _SPEF_UNITS}
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{plan.path.name}"', '*DATE ""', '*VENDOR "jamlimit"',
             '*PROGRAM "jamlimit.paths"', f'*VERSION "{__version__}"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]"]
    for kind, keyword in (("time", "T_UNIT"), ("capacitance", "C_UNIT"), ("resistance", "R_UNIT")):
        multiplier, name, _ = units[kind]
        lines.append(f"*{keyword} {multiplier} {name}")
    lines += ["*L_UNIT 1 HENRY", ""]
    cap_unit, res_unit = units["capacitance"][2], units["resistance"][2]
    for net, driver, driver_cell, loads, wire in spef_nets(plan):
        if net in drop:
            continue
        capacitances, resistances = ladder(wire)
        first_load = loads[0][0]
        nodes = [driver] + [f"{net}:{i}" for i in range(1, SEGMENTS)] + [first_load]
        lines += [f"*D_NET {net} {spice.number(wire.capacitance * 1e-15 / cap_unit)}", "*CONN",
                  f"*I {driver} O *D {driver_cell}"]
        lines += [f"*I {pin} I *D {cell}" for pin, cell in loads]
        lines.append("*CAP")
        lines += [f"{i} {node} {spice.number(value / cap_unit)}"
                  for i, (node, value) in enumerate(zip(nodes, capacitances), 1)]
        lines.append("*RES")
        resistors = list(zip(nodes, nodes[1:], resistances))
        resistors += [(first_load, pin, 0.0) for pin, _ in loads[1:]]
        lines += [f"{i} {first} {second} {spice.number(value / res_unit)}"
                  for i, (first, second, value) in enumerate(resistors, 1)]
        lines += ["*END", ""]
    Path(file).write_text("\n".join(lines))


# REGISTER PATH

def register_plan(path, lib_dirs):
    found, cells = read_libraries(lib_dirs, path.cells)
    for cell in (path.launch, path.capture):
        pins = cells[cell].pins
        if not (pins.get(CLOCK_PIN) and pins.get(DATA_PIN) and pins.get(REGISTER_OUTPUT)):
            raise PathError(f"{cell} has no {CLOCK_PIN}, {DATA_PIN} and {REGISTER_OUTPUT} pins")
    senses = [_sense(f"u{k + 2}", stage.cell, stage.input, stage.output, stage.sides, cells[stage.cell])
              for k, stage in enumerate(path.logic)]
    if any(stage.sides or stage.fanout for stage in path.logic):
        raise PathError(f"{path.name}: the register bench ties no side input and takes no fan-out")
    return found, cells, senses


def register_edges(senses, edge):
    """Edge of each net after the launching QN's edge: QN, then each logic stage's output."""
    edges = [edge]
    for sense in senses:
        edges.append(FLIP[edges[-1]] if sense == "negative_unate" else edges[-1])
    return edges


def register_verilog(path, file):
    count = len(path.logic)
    nets = [f"n{j + 1}" for j in range(count + 1)]
    lines = [f"module {path.name} (in, d, out);", "  input in, d;", "  output out;", f"  wire {', '.join(nets)};",
             f"  {path.launch} u1 (.{CLOCK_PIN}(in), .{DATA_PIN}(d), .{REGISTER_OUTPUT}(n1));"]
    for k, stage in enumerate(path.logic):
        lines.append(f"  {stage.cell} u{k + 2} (.{stage.input}({nets[k]}), .{stage.output}({nets[k + 1]}));")
    lines += [f"  {path.capture} u{count + 2} (.{CLOCK_PIN}(in), .{DATA_PIN}({nets[-1]}), .{REGISTER_OUTPUT}(out));",
              "endmodule"]
    Path(file).write_text("\n".join(lines) + "\n")
