import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__, characterise, kit, logic, project, sets, shipped, spice
from .files import write_file

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
REGISTER_SCRIPT = ROOT / "sta" / "register.tcl"
CORNER = "tt"
LIMIT_PCT = 10.0       # OpenSTA against ngspice, per path and input edge
FLAG_PCT = 5.0         # a net this far over max_transition in ngspice must be flagged
FLAG_PS = 2.0
SDF_DIGITS = 4
# OpenSTA holds delays in single precision, so a printed half unit can land either way
SDF_ROUNDING = 0.6 * 10 ** -SDF_DIGITS
SEGMENTS = 20          # pi sections per wired net
WINDOW_MARGIN = 1.5
STEPS = 5000         # maximum time step as a share of the window
ABSTOL = 1e-11         # A, ngspice current tolerance for one copy of a cell
SETTLE = 0.02          # share of the supply left at the end of a half window
STA_TIMEOUT = 60       # seconds for one OpenSTA run, a hang guard only
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}
MARKS = {"^": "rise", "v": "fall"}


class PathError(Exception):
    pass


# PATHS

@dataclass
class Receiver:
    cell: str
    input: str
    sides: dict = field(default_factory=dict)
    load: float = 0.0   # fF on each of its outputs


@dataclass
class Stage:
    cell: str
    input: str
    output: str
    sides: dict = field(default_factory=dict)    # side input -> 0 or 1
    fanout: list = field(default_factory=list)   # receivers beside the path on the output net


@dataclass
class Wire:
    resistance: float   # ohm, whole net
    capacitance: float  # fF, whole net


@dataclass
class TimingPath:
    name: str
    stages: list
    slew: float | str           # ps, 10-90 % at the input port, or "largest" for the last index slew
    load: float                 # fF on the output port and on every spare output of a path stage
    wires: list | None = None   # one Wire or None per internal net, written as SPEF
    over_limit: bool = False    # built to break a limit: judged on OpenSTA's flag, not on delay
    expect_over: bool | None = None   # fan-out family: whether ngspice puts the first net over its limit

    @property
    def spef(self):
        return any(self.wires or [])

    @property
    def cells(self):
        names = []
        for stage in self.stages:
            names += [stage.cell] + [receiver.cell for receiver in stage.fanout]
        return list(dict.fromkeys(names))

    def drives(self, cell):
        return any(stage.cell == cell for stage in self.stages)

    def receives(self, cell):
        return any(stage.cell == cell for stage in self.stages[1:]) or any(
            receiver.cell == cell for stage in self.stages for receiver in stage.fanout)


def layer_rc(layer, header, setrc=None):
    """Resistance (ohm) and capacitance (fF) per micron of a routing layer, from the platform's setRC.tcl,
    whose numbers are in the Liberty's resistance and capacitance units."""
    if setrc is None:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise PathError("FLOW_HOME is not set, cannot find the asap7 platform's setRC.tcl")
        setrc = Path(home) / "platforms" / "asap7" / "setRC.tcl"
    file = Path(setrc)
    units = (header.units["resistance"][0], header.units["capacitance"][0])
    if not (abs(units[0] / 1e3 - 1) < 1e-9 and abs(units[1] / 1e-15 - 1) < 1e-9):
        raise PathError(f"setRC.tcl is read in kohm and fF per micron, and the Liberty's units are {units}")
    try:
        text = file.read_text()
    except OSError as error:
        raise PathError(f"cannot read {file}: {error}") from None
    match = re.search(rf"^set_layer_rc -layer {re.escape(layer)} -resistance (\S+) -capacitance (\S+)\s*$", text,
                      re.MULTILINE)
    if not match:
        raise PathError(f"{file} has no layer {layer}")
    resistance, capacitance = (float(value) for value in match.groups())
    return resistance * 1e3, capacitance


INV = Stage("INVx8_ASAP7_75t_R", "A", "Y")
BUF = Stage("BUFx4f_ASAP7_75t_R", "A", "Y")
XOR = Stage("XOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 0})
AOI = Stage("AOI22xp5_ASAP7_75t_L", "A1", "Y", {"A2": 1, "B1": 0, "B2": 0})
INV_LOAD = 5.76                 # fF, on the receivers' outputs and the path output
M2_LENGTH = 50.0                # um of M2 after the first INVx8 of the wired path


def _aoi_into(receivers):
    """AOI22xp5_L driving a number of INVx8_R, one of them on the path."""
    aoi = Stage("AOI22xp5_ASAP7_75t_L", "A1", "Y", {"A2": 1, "B1": 1, "B2": 0},
                [Receiver(INV.cell, "A", {}, INV_LOAD) for _ in range(receivers - 1)])
    return [aoi, INV]


def sample_paths(header, setrc=None):
    """The fixed path set of the sample; the wired path takes its M2 from setRC.tcl in the header's units."""
    resistance, capacitance = layer_rc("M2", header, setrc)
    wire = Wire(resistance * M2_LENGTH, capacitance * M2_LENGTH)
    return [
        TimingPath("p1", [INV, XOR, AOI, BUF], slew=20, load=INV_LOAD),
        TimingPath("p2", [INV, BUF, INV], slew=20, load=INV_LOAD),
        TimingPath("p3", _aoi_into(4), slew=40, load=INV_LOAD),
        TimingPath("p3s", _aoi_into(4), slew="largest", load=INV_LOAD),
        TimingPath("p4", [INV, XOR, AOI, BUF], slew=20, load=INV_LOAD, wires=[wire, None, None]),
        TimingPath("p5", [BUF, Stage("AOI22xp5_ASAP7_75t_L", "B2", "Y", {"A1": 0, "A2": 0, "B1": 1}),
                          Stage("XOR2xp5_ASAP7_75t_SL", "B", "Y", {"A": 1}), INV], slew=80, load=INV_LOAD),
        TimingPath("p6", [Stage("XOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 1},
                                [Receiver(BUF.cell, "A", {}, INV_LOAD) for _ in range(2)]), BUF], slew=40,
                   load=INV_LOAD),
        TimingPath("p7", [INV, Stage("FAx1_ASAP7_75t_R", "A", "CON", {"B": 1, "CI": 0}), INV], slew=20,
                   load=INV_LOAD),
        TimingPath("over", _aoi_into(5), slew="largest", load=INV_LOAD, over_limit=True),
        TimingPath("p8", [BUF, XOR, AOI, BUF], slew=20, load=INV_LOAD),
        TimingPath("p9", [BUF, XOR, AOI, BUF], slew=20, load=INV_LOAD, wires=[wire, None, None]),
        TimingPath("p10", [BUF, Stage("AOI22xp5_ASAP7_75t_L", "B2", "Y", {"A1": 0, "A2": 0, "B1": 1}),
                           Stage("XOR2xp5_ASAP7_75t_SL", "B", "Y", {"A": 1}), BUF], slew=80, load=INV_LOAD),
    ] + fanout_family()


# FAN-OUT FAMILY

FANOUT_LOAD = 1.0               # fF on every receiver output of the family
FANOUT_DRIVERS = [INV, BUF, Stage("XOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 1}),
                  Stage("AOI22xp5_ASAP7_75t_L", "B1", "Y", {"A1": 0, "A2": 1, "B2": 1})]
FANOUT_RECEIVERS = [INV.cell, BUF.cell]
# Least count of receivers at which ngspice puts the driven net more than 5 % or 2 ps over its
# max_transition at the largest index slew, found by bisection with these decks (commit 4f1fea0) on the
# sample libraries of commit 34fa060; bracket() fails a member when a change moves the crossing
FANOUT_COUNTS = {
    (INV.cell, INV.cell): 52, (INV.cell, BUF.cell): 229,
    (BUF.cell, INV.cell): 32, (BUF.cell, BUF.cell): 144,
    ("XOR2xp5_ASAP7_75t_SL", INV.cell): 5, ("XOR2xp5_ASAP7_75t_SL", BUF.cell): 23,
    ("AOI22xp5_ASAP7_75t_L", INV.cell): 5, ("AOI22xp5_ASAP7_75t_L", BUF.cell): 19,
}


def _short(cell):
    base, flavour = sets.split_name(cell)
    return f"{base}_{flavour}"


def fanout_path(driver, receiver, count, expect_over=None):
    """The driver into count inputs A of the receiver, one of them on the path, every receiver output with
    FANOUT_LOAD, at the largest index slew."""
    if count < 1:
        raise PathError(f"a fan-out of {count} receivers")
    first = Stage(driver.cell, driver.input, driver.output, dict(driver.sides),
                  [Receiver(receiver, "A", {}, FANOUT_LOAD) for _ in range(count - 1)])
    return TimingPath(f"fan_{_short(driver.cell)}_{_short(receiver)}_{count}", [first, Stage(receiver, "A", "Y")],
                      slew="largest", load=FANOUT_LOAD, expect_over=expect_over)


def fanout_family(counts=None):
    """Each driver into each receiver, one under, at and one over the count at which ngspice crosses."""
    counts = FANOUT_COUNTS if counts is None else counts
    family = []
    for driver in FANOUT_DRIVERS:
        for receiver in FANOUT_RECEIVERS:
            crossing = counts.get((driver.cell, receiver))
            if not isinstance(crossing, int) or crossing < 2:
                raise PathError(f"no fan-out count for {driver.cell} into {receiver}")
            family += [fanout_path(driver, receiver, count, count >= crossing)
                       for count in (crossing - 1, crossing, crossing + 1)]
    # The review case that opened the family (R27), 15 % over in ngspice
    family.append(fanout_path(BUF, INV.cell, 35, True))
    return family


CHAIN = (("INVx8", "A", {}), ("BUFx4f", "A", {}), ("AOI22xp5", "A1", {"A2": 1, "B1": 0, "B2": 0}),
         ("XOR2xp5", "A", {"B": 0}), ("MAJIxp5", "A", {"B": 1, "C": 0}))


def chain_paths(written, fixed):
    """One chain per flavour through its written cells, ending in its INVx8, for every flavour with a written
    cell that the fixed paths leave without a judged path as driver or as receiver (the library set)."""
    judged = [path for path in fixed if not path.over_limit and set(path.cells) <= set(written)]
    uncovered = {cell for cell in written
                 if not any(path.drives(cell) for path in judged) or not any(path.receives(cell) for path in judged)}
    chains = []
    for flavour in sets.FLAVOURS:
        if not any(sets.split_name(cell)[1] == flavour for cell in uncovered):
            continue
        stages = [Stage(sets.full_name(base, flavour), pin, "Y", dict(sides)) for base, pin, sides in CHAIN
                  if sets.full_name(base, flavour) in written]
        inverter = sets.full_name("INVx8", flavour)
        if inverter in written:
            stages.append(Stage(inverter, "A", "Y"))
        if len(stages) > 1:
            chains.append(TimingPath(f"chain_{flavour}", stages, slew=20, load=INV_LOAD))
    return chains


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
    found, missing = find_libraries(lib_dirs, path.cells)
    if missing:
        raise PathError("; ".join(missing.values()))
    cells = {}
    for cell, file in found.items():
        try:
            cells[cell] = shipped.read_cell(file, cell)
        except shipped.ShippedError as error:
            raise PathError(f"cannot read {file}: {error}") from None
    _check_headers(cells)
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


# OPENSTA

@dataclass
class StaRun:
    messages: list             # why the run cannot be used; empty when it ran clean
    points: dict               # (calculated or annotated, edge) -> [(pin, edge, arrival ps, slew ps)]
    log: Path
    sdf: Path
    flags: dict = field(default_factory=dict)   # pin -> checks it violates (max slew, max capacitance)


def _tcl(value):
    text = str(value)
    if re.search(r"[{}\\\n]", text):
        raise PathError(f"cannot pass '{text}' to Tcl")
    return "{" + text + "}"


def _tcl_list(values):
    return "[list " + " ".join(_tcl(value) for value in values) + "]" if values else "{}"


_POINT = re.compile(r"JLSTA point (calculated|annotated) (rise|fall) (\S+) ([\^v]) (\S+) (\S+)")
_COUNT = re.compile(r"JLSTA paths (calculated|annotated) (rise|fall) (\d+)")
_CHECK_ROW = re.compile(r"(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((VIOLATED|MET)\)")
_CHECK_SECTIONS = ("max slew", "max capacitance")


def run_sta(plan, folder, spef=None, sdf=None, command="sta"):
    """Time the path in OpenSTA; sdf names a file to read back in place of the one OpenSTA writes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = plan.path.name
    verilog, written, annotation, log = (folder / f"{name}.v", folder / f"{name}.sdf", folder / "annotation.txt",
                                         folder / "sta.log")
    for stale in (written, annotation, log):
        stale.unlink(missing_ok=True)
    write_verilog(plan, verilog)
    run = StaRun([], {}, log, written)
    if shutil.which(command) is None:
        run.messages.append(f"{command} (OpenSTA) is not on PATH")
        return run
    values = {
        "jl_liberty": _tcl_list([plan.libraries[cell] for cell in plan.path.cells]),
        "jl_verilog": _tcl(verilog),
        "jl_top": name,
        "jl_input": "in",
        "jl_output": "out",
        "jl_slew": spice.number(plan.slew * 1e-12 / plan.time_scale),
        "jl_load": spice.number(plan.path.load * 1e-15 / plan.cap_scale),
        "jl_ties": _tcl_list([item for port, _, _, level in plan.ties() for item in (port, level)]),
        "jl_spares": _tcl_list([item for port, _, _, load in plan.spares()
                                for item in (port, spice.number(load * 1e-15 / plan.cap_scale))]),
        "jl_spef": _tcl(Path(spef).resolve() if spef else ""),
        "jl_annotation": _tcl(annotation),
        "jl_sdf": _tcl(written),
        "jl_sdf_read": _tcl(Path(sdf).resolve() if sdf else written),
        "jl_sdf_digits": SDF_DIGITS,
    }
    script = folder / "run.tcl"
    script.write_text("".join(f"set {key} {value}\n" for key, value in values.items())
                      + f"source {_tcl(STA_SCRIPT)}\n")
    # OpenSTA gives no count to bound a script by, so a guard far above its run time stays
    try:
        done = subprocess.run([command, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        run.messages.append(f"{command} (OpenSTA) gave no result within {STA_TIMEOUT} s, so it is taken as hung; "
                            f"script {script}")
        return run
    text = done.stdout + done.stderr
    log.write_text(text)
    _read_sta_output(run, text, done.returncode)
    if spef and not run.messages:
        _check_annotation(plan, run, annotation)
    return run


def _read_sta_output(run, text, returncode, tags=("calculated", "annotated")):
    counts = {}
    finished = False
    checks = None        # None outside the check report, else the open section or ""
    checked = False
    for line in text.splitlines():
        if checks is not None:
            if line == "JLSTA checks end":
                checks, checked = None, True
            elif line.strip() in _CHECK_SECTIONS:
                checks = line.strip()
            elif not line.strip() or set(line.strip()) == {"-"} or re.fullmatch(r"Pin\s+Limit\s+\w+\s+Slack",
                                                                               line.strip()):
                continue
            elif (match := _CHECK_ROW.fullmatch(line.strip())) and checks:
                if match.group(5) == "VIOLATED":
                    run.flags.setdefault(match.group(1), []).append(checks)
            else:
                run.messages.append(f"unparsed OpenSTA check line: {line}")
            continue
        if not line.strip():
            continue
        if re.match(r"(Warning|Error)\b", line):
            run.messages.append(f"OpenSTA: {line.strip()}")
        elif line == "JLSTA done":
            finished = True
        elif line == "JLSTA checks begin":
            checks = ""
        elif match := _POINT.fullmatch(line):
            tag, edge, pin, mark, arrival, slew = match.groups()
            try:
                point = (pin, MARKS[mark], float(arrival) * 1e12, float(slew))
            except ValueError:
                run.messages.append(f"unparsed OpenSTA line: {line}")
                continue
            run.points.setdefault((tag, edge), []).append(point)
        elif match := _COUNT.fullmatch(line):
            counts[match.group(1), match.group(2)] = int(match.group(3))
        else:
            run.messages.append(f"unparsed OpenSTA line: {line}")
    if returncode != 0:
        run.messages.append(f"OpenSTA exited with status {returncode}; log {run.log}")
    elif not finished:
        run.messages.append(f"OpenSTA stopped before the end of its script; log {run.log}")
    elif not checked:
        run.messages.append(f"OpenSTA printed no limit check report; log {run.log}")
    for tag in tags:
        for edge in EDGES:
            if finished and counts.get((tag, edge)) != 1:
                run.messages.append(f"OpenSTA found {counts.get((tag, edge), 0)} {tag} paths for the {edge} "
                                    f"input edge, not one")


def _read_annotation(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    lists = {}
    position = 0
    for kind in ("unannotated", "partially unannotated"):
        if position >= len(lines):
            raise PathError("the annotation report ends early")
        match = re.fullmatch(rf"Found (\d+) {kind} drivers\.", lines[position])
        if not match:
            raise PathError(f"unparsed annotation line: {lines[position]}")
        count = int(match.group(1))
        lists[kind] = lines[position + 1:position + 1 + count]
        if len(lists[kind]) != count:
            raise PathError("the annotation report lists fewer drivers than it counts")
        position += 1 + count
    if position != len(lines):
        raise PathError(f"unparsed annotation line: {lines[position]}")
    return lists


def _check_annotation(plan, run, file):
    if not file.is_file():
        run.messages.append("OpenSTA wrote no annotation report")
        return
    try:
        lists = _read_annotation(file.read_text())
    except PathError as error:
        run.messages.append(f"{file}: {error}")
        return
    for net, driver, *_ in spef_nets(plan):
        pin = driver.replace(":", "/")
        for kind, drivers in lists.items():
            if pin in drivers:
                run.messages.append(f"net {net} has no parasitics in OpenSTA ({kind} driver {pin})")


def sta_delays(plan, run):
    """Path delay, output slew and per-stage delay and slew per input edge, from the calculated points."""
    results, messages = {}, []
    expected = plan.hops()
    for edge in EDGES:
        points = run.points.get(("calculated", edge), [])
        pins = [point[0] for point in points]
        if pins != expected:
            messages.append(f"OpenSTA's {edge} path runs through {pins}, not {expected}")
            continue
        for index, (pin, mark, _, _) in enumerate(points):
            want = plan.edge_at(index // 2, edge)
            if mark != want:
                messages.append(f"OpenSTA has a {mark} at {pin} for the {edge} input edge, the stage senses "
                                f"give a {want}")
        stages = [points[2 * k + 2][2] - points[2 * k + 1][2] for k in range(plan.count)]
        slews = [points[2 * k + 2][3] * plan.time_scale * 1e12 for k in range(plan.count)]
        results[edge] = {"edge": edge, "output_edge": points[-1][1], "delay_ps": points[-1][2] - points[0][2],
                         "slew_ps": points[-1][3] * plan.time_scale * 1e12, "stages": stages, "slews": slews}
    return results, messages


def net_flags(plan, run):
    """Net index -> the OpenSTA checks that any pin of the net violates."""
    flags = {}
    for j in range(1, plan.count + 1):
        pins = [f"{plan.instance(j - 1)}/{plan.path.stages[j - 1].output}"]
        if j < plan.count:
            pins.append(f"{plan.instance(j)}/{plan.path.stages[j].input}")
        else:
            pins.append("out")
        pins += [f"{name}/{receiver.input}" for name, receiver in plan.receivers(j)]
        flags[j] = sorted({check for pin in pins for check in run.flags.get(pin, [])})
    return flags


# SDF

def _sexpr(text):
    stack = [[]]
    for token in re.findall(r'"[^"]*"|\(|\)|[^\s()"]+', text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise PathError("unbalanced ')' in SDF")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise PathError("unclosed '(' in SDF")
    return stack[0]


def _flat(items):
    return " ".join(f"({_flat(item)})" if isinstance(item, list) else item for item in items)


def _triple(value):
    if not isinstance(value, list) or len(value) > 1:
        raise PathError(f"SDF value ({_flat(value) if isinstance(value, list) else value}) is not a triple")
    if not value:
        return None
    numbers = [float(part) for part in value[0].split(":") if part]
    if not numbers:
        raise PathError(f"SDF value ({value[0]}) has no number")
    return numbers[-1]


def _edges(values):
    if len(values) not in (1, 2):
        raise PathError(f"SDF delay with {len(values)} values")
    rise = _triple(values[0])
    return {"rise": rise, "fall": _triple(values[1]) if len(values) == 2 else rise}


_SCALE = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


def read_sdf(file):
    """IOPATH and INTERCONNECT delays in ps: [(kind, instance, from, to, condition or None, {rise, fall})]."""
    try:
        return _read_sdf(file)
    except (IndexError, TypeError, ValueError) as error:
        raise PathError(f"{file}: unreadable SDF ({error!r})") from None


def _read_sdf(file):
    tree = _sexpr(Path(file).read_text())
    if len(tree) != 1 or not tree[0] or tree[0][0] != "DELAYFILE":
        raise PathError(f"{file} is not one DELAYFILE")
    scale = 1.0
    entries = []
    for item in tree[0][1:]:
        if not isinstance(item, list) or not item:
            continue
        if item[0] == "TIMESCALE":
            match = re.fullmatch(r"([0-9.]+)\s*([munpf]?s)", "".join(item[1:]))
            if not match:
                raise PathError(f"{file}: unreadable TIMESCALE {_flat(item[1:])}")
            scale = float(match.group(1)) * _SCALE[match.group(2)]
        elif item[0] == "CELL":
            instance = None
            for part in item[1:]:
                if part[0] == "INSTANCE":
                    instance = part[1] if len(part) > 1 else ""
            for delay in (part for part in item[1:] if part[0] == "DELAY"):
                for absolute in delay[1:]:
                    if absolute[0] != "ABSOLUTE":
                        raise PathError(f"{file}: unexpected {absolute[0]} delay")
                    for entry in absolute[1:]:
                        condition = None
                        if entry[0] == "COND":
                            condition, entry = _flat(entry[1:-1]), entry[-1]
                        if entry[0] not in ("IOPATH", "INTERCONNECT"):
                            raise PathError(f"{file}: unexpected SDF entry {entry[0]}")
                        values = {edge: None if value is None else value * scale
                                  for edge, value in _edges(entry[3:]).items()}
                        entries.append((entry[0], instance, entry[1], entry[2], condition, values))
    return entries


def _holds(condition, sides):
    text = re.sub(r"(\w+)\s*==\s*1'b([01])", lambda m: m.group(1) if m.group(2) == "1" else f"!{m.group(1)}",
                  condition)
    text = text.replace("&&", "*").replace("||", "+").replace("~", "!").replace("&", "*").replace("|", "+")
    try:
        return logic.evaluate(text, sides)
    except logic.LogicError as error:
        raise PathError(f"cannot read SDF condition '{condition}': {error}") from None


def _sdf_value(plan, entries, first, second, mark):
    """The SDF delay that OpenSTA's hop from first to second uses, at the given transition of second."""
    if "/" in first and first.split("/")[0] == second.split("/")[0]:
        instance, from_pin = first.split("/")
        to_pin = second.split("/")[1]
        sides = plan.path.stages[int(instance[1:]) - 1].sides
        found = [entry for entry in entries
                 if entry[0] == "IOPATH" and entry[1] == instance and entry[2] == from_pin and entry[3] == to_pin]
        active = [entry for entry in found if entry[4] is not None and _holds(entry[4], sides)]
        if not active:
            active = [entry for entry in found if entry[4] is None]
        what = f"IOPATH {instance} {from_pin} {to_pin}"
    else:
        active = [entry for entry in entries if entry[0] == "INTERCONNECT" and entry[2] == first and entry[3] == second]
        what = f"INTERCONNECT {first} {second}"
    if len(active) != 1:
        raise PathError(f"SDF has {len(active)} entries for {what} under the path's side levels")
    value = active[0][5][mark]
    if value is None:
        raise PathError(f"SDF {what} has no {mark} value")
    return value


def check_sdf(plan, run):
    """Every SDF hop delay against OpenSTA's own, then the path read back from the SDF."""
    result = {"passed": False, "worst_ps": None, "messages": []}
    try:
        entries = read_sdf(run.sdf)
    except (OSError, PathError) as error:
        result["messages"].append(f"SDF: {error}")
        return result
    rounding = SDF_ROUNDING
    worst = 0.0
    for edge in EDGES:
        points = run.points.get(("calculated", edge), [])
        annotated = run.points.get(("annotated", edge), [])
        for (first, _, start, _), (second, mark, end, _) in zip(points, points[1:]):
            try:
                value = _sdf_value(plan, entries, first, second, mark)
            except PathError as error:
                result["messages"].append(f"SDF: {error}")
                continue
            difference = abs(value - (end - start))
            worst = max(worst, difference)
            if difference > rounding:
                result["messages"].append(f"SDF {first} -> {second} ({edge} input): {value:g} ps in the file, "
                                          f"{end - start:g} ps in OpenSTA")
        if len(annotated) != len(points) or not points:
            result["messages"].append(f"SDF read back gives {len(annotated)} points for the {edge} path, "
                                      f"calculated {len(points)}")
            continue
        delay = points[-1][2] - points[0][2]
        back = annotated[-1][2] - annotated[0][2]
        if abs(back - delay) > rounding * (len(points) - 1):
            result["messages"].append(f"SDF read back gives {back:g} ps for the {edge} path, calculated {delay:g} ps")
    result["worst_ps"] = worst
    result["passed"] = not result["messages"]
    return result


# NGSPICE

def _window(plan, sta):
    shape, _ = characterise.waveform_shape(plan.header)
    ramp = shape[-1] * plan.slew * 1e-12
    delay = max(result["delay_ps"] for result in sta.values()) * 1e-12
    slew = max(max(result["slews"]) for result in sta.values()) * 1e-12
    half = _series(WINDOW_MARGIN * (ramp + delay + 2 * slew))
    t0 = 0.05 * half
    t1 = t0 + half
    stop = t1 + half
    return t0, t1, stop, stop / STEPS


def _series(value):
    """Round up to 1, 2 or 5 times a power of ten, so that a small change of the Liberty under test keeps
    the same deck and the same ngspice result."""
    decade = 10.0 ** math.floor(math.log10(value))
    for multiple in (1, 2, 5, 10):
        if multiple * decade >= value * (1 - 1e-12):
            return multiple * decade
    raise PathError(f"cannot size a window of {value:g} s")


def _delay_measure(name, first, first_edge, second, second_edge, header, vdd, after):
    delay_at = f" td={spice.number(after)}" if after else ""
    start = header.thresholds[f"input_threshold_pct_{first_edge}"] / 100 * vdd
    end = header.thresholds[f"output_threshold_pct_{second_edge}"] / 100 * vdd
    return (f"meas tran {name} trig v({first}) val={spice.number(start)}{delay_at} {first_edge}=1 "
            f"targ v({second}) val={spice.number(end)}{delay_at} {second_edge}=1")


def _slew_measure(name, node, edge, header, vdd, after):
    delay_at = f" td={spice.number(after)}" if after else ""
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    start, end = (lower, upper) if edge == "rise" else (upper, lower)
    return (f"meas tran {name} trig v({node}) val={spice.number(start)}{delay_at} {edge}=1 "
            f"targ v({node}) val={spice.number(end)}{delay_at} {edge}=1")


def _instance_line(name, cell, connections, spares, netlist):
    nodes = []
    for port in netlist.ports:
        if port in kit.RAILS:
            nodes.append(port)
        elif port in connections:
            nodes.append(connections[port])
        elif (name, port) in spares:
            nodes.append(spares[(name, port)])
        else:
            raise PathError(f"{cell} port {port} is no pin of its library")
    return f"X{name} {' '.join(nodes)} {cell}"


def _rails(sides):
    return {pin: "VDD" if level else "VSS" for pin, level in sides.items()}


def prepare_netlists(plan, folder):
    """Prepared netlist per cell, and per (cell, count) the copy that runs count copies in parallel."""
    folder = Path(folder)
    netlists = {}
    for cell in plan.path.cells:
        base, flavour = sets.split_name(cell)
        netlists[cell] = kit.prepare(base, flavour, folder)
    for cell, count in plan.parallel():
        file = folder / f"{parallel_name(cell, count)}.sp"
        text = parallel_netlist(netlists[cell][1].text, count)
        if not file.exists() or file.read_text() != text:
            file.write_text(text)
        netlists[(cell, count)] = (file, None)
    return netlists


def parallel_name(cell, count):
    return f"{cell}_x{count}"


def parallel_netlist(text, count):
    """A prepared netlist as count copies in parallel: every subcircuit renamed and every device, resistor and
    capacitor given m=count. The copies sit on the same nets in the same state, so one scaled instance carries
    their currents exactly and costs ngspice one cell instead of count."""
    if not isinstance(count, int) or count < 2:
        raise PathError(f"a parallel copy needs a whole count of at least 2, not {count}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    names = {line.split()[1] for line in lines if line.split() and line.split()[0].lower() == ".subckt"}
    suffix = f"_x{count}"
    out = []
    for line in lines:
        words = re.split(r"\s\$", line, maxsplit=1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            words[1] += suffix
        elif head == ".ends":
            words[1:] = [word + suffix for word in words[1:]]
        elif head.startswith("x"):
            if words[-1] not in names:
                raise PathError(f"{words[0]} calls {words[-1]}, which the netlist does not hold")
            words[-1] += suffix
        elif head[0] in "nrc":
            if any(word.lower().startswith("m=") for word in words):
                raise PathError(f"{words[0]} already has a multiplier")
            words.append(f"m={count}")
        else:
            raise PathError(f"cannot run in parallel: {line.strip()}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def spice_deck(plan, netlists, window):
    """Deck of the whole path: rising input at t0, falling at t1, measures echoed as JLM lines."""
    path, header = plan.path, plan.header
    vdd = header.nom_voltage
    t0, t1, stop, step = window
    shape, levels = characterise.waveform_shape(header)
    slew = plan.slew * 1e-12
    rise = [f"{spice.number(t0 + a * slew)} {spice.number(vdd * v)}" for a, v in zip(shape, levels)]
    fall = [f"{spice.number(t1 + a * slew)} {spice.number(vdd * (1 - v))}" for a, v in zip(shape, levels)]

    missing = [parallel_name(*key) for key in plan.parallel() if key not in netlists]
    if missing:
        raise PathError(f"no netlist of the parallel copies {', '.join(missing)}")

    # CELLS
    spares = {(name, pin): port for port, name, pin, _ in plan.spice_spares()}
    cells = []
    for k, stage in enumerate(path.stages):
        connections = {**_rails(stage.sides), stage.input: plan.load_node(k), stage.output: plan.driver_node(k + 1)}
        cells.append(_instance_line(plan.instance(k), stage.cell, connections, spares, netlists[stage.cell][1]))
        for members, receiver in plan.groups(k + 1):
            connections = {**_rails(receiver.sides), receiver.input: plan.load_node(k + 1)}
            subckt = receiver.cell if len(members) == 1 else parallel_name(receiver.cell, len(members))
            cells.append(_instance_line(members[0], subckt, connections, spares, netlists[receiver.cell][1]))

    # WIRES AND LOADS
    wires = []
    for j in range(1, plan.count):
        wire = plan.wire(j)
        if wire:
            capacitances, resistances = ladder(wire)
            nodes = [plan.driver_node(j)] + [f"{plan.net(j)}_{i}" for i in range(1, SEGMENTS + 1)]
            wires += [f"C{nodes[i]} {nodes[i]} 0 {spice.number(value)}" for i, value in enumerate(capacitances)]
            wires += [f"R{nodes[i]} {nodes[i]} {nodes[i + 1]} {spice.number(value)}"
                      for i, value in enumerate(resistances)]
    loads = [f"Cout out 0 {spice.number(path.load * 1e-15)}"]
    loads += [f"C{port} {port} 0 {spice.number(load * 1e-15)}" for port, _, _, load in plan.spice_spares()]
    probes = ["in"] + [node for j in range(1, plan.count + 1)
                       for node in dict.fromkeys((plan.driver_node(j), plan.load_node(j)))]

    # MEASURES
    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    names = []
    for edge, after in (("rise", 0.0), ("fall", t1)):
        tag = edge[0]
        control.append(_delay_measure(f"d{tag}", "in", edge, "out", plan.edge_at(plan.count, edge), header, vdd,
                                      after))
        names.append(f"d{tag}")
        for k in range(plan.count):
            control.append(_delay_measure(f"s{k + 1}{tag}", plan.load_node(k), plan.edge_at(k, edge),
                                          plan.driver_node(k + 1), plan.edge_at(k + 1, edge), header, vdd, after))
            names.append(f"s{k + 1}{tag}")
        for j in range(1, plan.count + 1):
            control.append(_slew_measure(f"t{j}{tag}", plan.driver_node(j), plan.edge_at(j, edge), header, vdd,
                                         after))
            names.append(f"t{j}{tag}")
            if plan.wire(j):
                control.append(_slew_measure(f"f{j}{tag}", plan.load_node(j), plan.edge_at(j, edge), header, vdd,
                                             after))
                names.append(f"f{j}{tag}")
        settled = (t1 if edge == "rise" else stop) - 2 * step
        control.append(f"meas tran e{tag} find v(out) at={spice.number(settled)}")
        names.append(f"e{tag}")
    control += [f'echo "JLM {name} $&{name}"' for name in names]
    deck = spice.render(
        "path.sp", job=path.name, models=kit.model_file(CORNER),
        netlists="\n".join([f'.include "{netlists[cell][0]}"' for cell in path.cells]
                           + [f'.include "{netlists[key][0]}"' for key in plan.parallel()]),
        temp=spice.number(header.nom_temperature), vdd=spice.number(vdd), source="0 0 " + " ".join(rise + fall),
        abstol=spice.number(ABSTOL * max([count for _, count in plan.parallel()], default=1)),
        cells="\n".join(cells), wires="\n".join(wires), loads="\n".join(loads),
        saves=" ".join(f"v({node})" for node in probes), control="\n".join(control + ['echo "JLEND"', "quit"]))
    return deck, control, names


def simulate_path(plan, sta, folder, cache):
    folder = Path(folder).resolve()
    netlists = prepare_netlists(plan, folder.parent / "netlist")
    window = _window(plan, sta)
    deck, control, names = spice_deck(plan, netlists, window)
    includes = [kit.model_file(CORNER), kit.osdi_file()] + [path for path, _ in netlists.values()]
    point = spice.Point(plan.path.name, deck, {}, control, names, includes)
    results, cost = spice.simulate([point], folder, spice.Cache(cache), f"path {plan.path.name}")
    result = results[0]
    vdd = plan.header.nom_voltage
    measured = {}
    for edge in EDGES:
        tag = edge[0]
        messages = []
        missing = [name for name in result.failed if name[-1] == tag]
        if missing:
            messages.append(f"ngspice measure failed: {', '.join(missing)}; log under {folder}")
        output_edge = plan.edge_at(plan.count, edge)
        final = vdd if output_edge == "rise" else 0.0
        settled = result.values.get(f"e{tag}")
        if settled is not None and abs(settled - final) > SETTLE * vdd:
            messages.append(f"output did not settle in its window (v(out) = {settled:.4g} V)")
        delay = result.values.get(f"d{tag}")

        def picoseconds(name):
            return None if name not in result.values else result.values[name] * 1e12

        measured[edge] = {"edge": edge, "output_edge": output_edge,
                          "delay_ps": None if delay is None else delay * 1e12,
                          "stages": [picoseconds(f"s{k + 1}{tag}") for k in range(plan.count)],
                          "slews": [picoseconds(f"t{j}{tag}") for j in range(1, plan.count + 1)],
                          "far_slews": [picoseconds(f"f{j}{tag}") if plan.wire(j) else None
                                        for j in range(1, plan.count + 1)],
                          "messages": messages}
    return measured, {"points": cost.points, "cached": cost.cached + cost.repeats,
                      "core_seconds": cost.core_seconds}


# GATE

def compare(sta, measured, limit_pct=LIMIT_PCT):
    """Error of OpenSTA against ngspice for one path edge; edges that do not correspond fail."""
    messages = []
    if (sta["edge"], sta["output_edge"]) != (measured["edge"], measured["output_edge"]):
        messages.append(f"edges differ: OpenSTA {sta['edge']} to {sta['output_edge']}, ngspice "
                        f"{measured['edge']} to {measured['output_edge']}")
    if measured["delay_ps"] is None or measured["delay_ps"] <= 0:
        return None, False, messages + ["no ngspice delay to compare with"]
    error = 100.0 * (sta["delay_ps"] - measured["delay_ps"]) / measured["delay_ps"]
    if abs(error) > limit_pct:
        messages.append(f"OpenSTA is {error:+.1f} % off ngspice, over the {limit_pct:g} % bound")
    return error, not messages, messages


def over_limit(transition, limit):
    """True where a real transition exceeds max_transition by more than 5 % or 2 ps, whichever is larger."""
    if transition is None or limit is None or limit <= 0:
        raise PathError(f"cannot judge a transition of {transition} against a limit of {limit}")
    return transition - limit > max(FLAG_PCT / 100 * limit, FLAG_PS)


def judge_nets(plan, measured, flags):
    """Per net: ngspice's transition at both ends, the net's limit, and whether OpenSTA flags it."""
    nets, messages = [], []
    limit_ps = {}
    for j in range(1, plan.count + 1):
        limit_ps[j] = plan.net_limit(j) * plan.time_scale * 1e12
    for j in range(1, plan.count + 1):
        values = [measured["slews"][j - 1], measured["far_slews"][j - 1]]
        present = [value for value in values if value is not None]
        if not present:
            messages.append(f"no ngspice transition on net {plan.net(j)}")
            continue
        transition = max(present)
        over = over_limit(transition, limit_ps[j])
        net = {"net": plan.net(j), "edge": plan.edge_at(j, measured["edge"]), "spice_ps": transition,
               "limit_ps": limit_ps[j], "over": over, "flags": flags[j]}
        nets.append(net)
        if over and not flags[j]:
            messages.append(f"net {plan.net(j)} reaches {transition:.1f} ps in ngspice against a max_transition of "
                            f"{limit_ps[j]:g} ps, and OpenSTA does not flag it")
    return nets, messages


def describe(path):
    """One line of the path's stages, side levels, fan-out and wires."""
    parts = []
    for k, stage in enumerate(path.stages):
        sides = ", ".join(f"{pin}={level}" for pin, level in sorted(stage.sides.items()))
        text = f"{stage.cell} {stage.input} to {stage.output}" + (f" ({sides})" if sides else "")
        if stage.fanout:
            counts = {}
            for receiver in stage.fanout:
                counts[(receiver.cell, receiver.input, receiver.load)] = counts.get(
                    (receiver.cell, receiver.input, receiver.load), 0) + 1
            text += "".join(f", beside {count} {cell} {pin} each with {load:g} fF"
                            for (cell, pin, load), count in counts.items())
        if path.wires and k < len(path.wires) and path.wires[k]:
            wire = path.wires[k]
            text += f", then {wire.resistance / 1e3:.3g} kohm and {wire.capacitance:.3g} fF in {SEGMENTS} sections"
        parts.append(text)
    slew = "the largest index slew" if path.slew == "largest" else f"{path.slew:g} ps"
    return "; ".join(parts) + f"; {path.load:g} fF at the output, {slew} at the input"


def _record(path, edge, messages, **values):
    record = {"name": path.name, "edge": edge, "judged": True, "over_limit": path.over_limit,
              "expect_over": path.expect_over, "cost": None,
              "description": describe(path),
              "output_edge": None, "sta_ps": None, "spice_ps": None, "error_pct": None, "passed": False,
              "spef": path.spef, "sdf_passed": False, "sdf_worst_ps": None, "stages": [], "nets": [],
              "cells": path.cells, "drivers": [stage.cell for stage in path.stages],
              "receivers": [cell for cell in path.cells if path.receives(cell)], "messages": list(messages)}
    record.update(values)
    return record


def run_path(path, lib_dirs, workdir, cache=None, written=None):
    """Two records, one per input edge; a path through a cell outside the written set is not judged."""
    folder = Path(workdir).resolve() / path.name
    absent = [cell for cell in path.cells if written is not None and cell not in written]
    if absent:
        return [_record(path, edge, [f"not judged: {', '.join(absent)} not in the written library"], judged=False)
                for edge in EDGES]
    try:
        plan = plan_path(path, lib_dirs)
    except (PathError, logic.LogicError) as error:
        return [_record(path, edge, [str(error)]) for edge in EDGES]

    try:
        spef = None
        if path.spef:
            folder.mkdir(parents=True, exist_ok=True)
            spef = folder / f"{path.name}.spef"
            write_spef(plan, spef)
        run = run_sta(plan, folder / "sta", spef)
    except (PathError, OSError) as error:
        return [_record(path, edge, [f"OpenSTA: {error}"]) for edge in EDGES]
    if run.messages:
        return [_record(path, edge, run.messages) for edge in EDGES]
    sta, messages = sta_delays(plan, run)
    if messages:
        return [_record(path, edge, messages) for edge in EDGES]
    sdf = check_sdf(plan, run)
    flags = net_flags(plan, run)

    try:
        measured, cost = simulate_path(plan, sta, folder / "spice", cache or Path(workdir) / "cache")
    except (PathError, kit.KitError, spice.SpiceError, ValueError) as error:
        return [_record(path, edge, [f"ngspice: {error}"], sta_ps=sta[edge]["delay_ps"], sdf_passed=sdf["passed"],
                        sdf_worst_ps=sdf["worst_ps"]) for edge in EDGES]

    records = []
    for edge in EDGES:
        error, within, messages = compare(sta[edge], measured[edge])
        if path.over_limit:
            messages = [f"not gated on delay (over-limit case): {message}" for message in messages
                        if "bound" in message] + [message for message in messages if "bound" not in message]
            within = error is not None and all("bound" in message for message in messages)
        try:
            nets, net_messages = judge_nets(plan, measured[edge], flags)
        except PathError as problem:
            nets, net_messages = [], [str(problem)]
        messages = measured[edge]["messages"] + messages + net_messages + sdf["messages"]
        stages = [{"instance": plan.instance(k), "cell": stage.cell, "sta_ps": sta[edge]["stages"][k],
                   "spice_ps": measured[edge]["stages"][k], "sta_slew_ps": sta[edge]["slews"][k],
                   "spice_slew_ps": measured[edge]["slews"][k]} for k, stage in enumerate(path.stages)]
        passed = within and sdf["passed"] and not measured[edge]["messages"] and not net_messages
        records.append(_record(path, edge, messages, output_edge=sta[edge]["output_edge"],
                               sta_ps=sta[edge]["delay_ps"], spice_ps=measured[edge]["delay_ps"], error_pct=error,
                               passed=passed, sdf_passed=sdf["passed"], sdf_worst_ps=sdf["worst_ps"], stages=stages,
                               nets=nets, slew_ps=plan.slew, cost=cost))
    if path.over_limit and not any(net["over"] for record in records for net in record["nets"]):
        for record in records:
            record["passed"] = False
            record["messages"].append("no net of this over-limit case is over its max_transition in ngspice")
    problem = bracket(path, records)
    if problem:
        for record in records:
            record["passed"] = False
            record["messages"].append(problem)
    return records


def bracket(path, records):
    """A family member whose first net is over its limit in ngspice where its count says it is not, or the
    reverse, no longer brackets the crossing, so its counts must be found again."""
    if path.expect_over is None:
        return None
    first = [net for record in records for net in record["nets"] if net["net"] == "n1"]
    if len(first) != len(EDGES):
        return "no ngspice transition of the driven net to place the fan-out count against the limit"
    over = any(net["over"] for net in first)
    if over == path.expect_over:
        return None
    worst = max(first, key=lambda net: net["spice_ps"] / net["limit_ps"])
    found, expected = ("over" if state else "not over" for state in (over, path.expect_over))
    return (f"the fan-out count no longer brackets ngspice's crossing: the driven net reaches "
            f"{worst['spice_ps']:.1f} ps against {worst['limit_ps']:g} ps, {found} the limit where the count "
            f"expects {expected}")


def coverage(records, written):
    """Problems of the gate as a whole: no judged path, or a written cell never timed as driver or receiver."""
    judged = [record for record in records if record["judged"] and not record["over_limit"]]
    if not judged:
        return ["the gate judged no path"]
    problems = []
    for cell in sorted(written):
        if not any(cell in record["drivers"] for record in judged):
            problems.append(f"{cell} drives no judged path")
        if not any(cell in record["receivers"] for record in judged):
            problems.append(f"{cell} receives on no judged path")
    return problems


def run_paths(lib_dirs, paths, workdir, cache=None, written=None):
    """Time each path in OpenSTA and ngspice; one record per path and input edge."""
    records = []
    for path in paths:
        records += run_path(path, lib_dirs, workdir, cache, written)
    return records


# REPORT

def _cell(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def _result(record):
    if not record["judged"]:
        return "not judged"
    return "pass" if record["passed"] else "FAIL"


def write_report(records, problems, path, run=""):
    lines = ["# Paths in OpenSTA against ngspice", "",
             f"Made by `{run}`." if run else "", "",
             f"A path passes when OpenSTA's delay from the input's 50 % crossing to the output's is within "
             f"{LIMIT_PCT:g} % of ngspice for that input edge, every SDF delay equals OpenSTA's own, and every net "
             f"whose ngspice transition exceeds its max_transition by more than {FLAG_PCT:g} % or {FLAG_PS:g} ps is "
             f"flagged by OpenSTA. The over-limit case is judged on the flag alone. Each member of the fan-out family "
             f"(`fan_<driver>_<receiver>_<count>`) is judged on both, and also fails when ngspice no longer puts "
             f"its driven net over the limit at the count where the family expects it, or does so below.", "",
             "| path | input edge | slew (ps) | SPEF | OpenSTA (ps) | ngspice (ps) | error (%) | SDF | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        sdf = "pass" if record["sdf_passed"] else ("fail" if record["sta_ps"] is not None else "")
        if record["sdf_passed"] is None:
            sdf = "not checked"
        error = "" if record["error_pct"] is None else f"{record['error_pct']:+.1f}"
        lines.append(f"| {record['name']} | {record['edge']} | {_cell(record.get('slew_ps'), 0)} | "
                     f"{'yes' if record['spef'] else 'no'} | {_cell(record['sta_ps'], 2)} | "
                     f"{_cell(record['spice_ps'], 2)} | {error} | {sdf} | {_result(record)} |")
    lines += ["", "## Paths", "", "| path | stages |", "|---|---|"]
    lines += [f"| {record['name']} | {record['description']} |" for record in records if record["edge"] == "rise"]
    lines += ["", "## Stages", "",
              "| path | input edge | instance | cell | delay OpenSTA (ps) | delay ngspice (ps) | "
              "slew OpenSTA (ps) | slew ngspice (ps) |", "|---|---|---|---|---|---|---|---|"]
    for record in records:
        for stage in record["stages"]:
            lines.append(f"| {record['name']} | {record['edge']} | {stage['instance']} | {stage['cell']} | "
                         f"{_cell(stage['sta_ps'], 2)} | {_cell(stage['spice_ps'], 2)} | "
                         f"{_cell(stage['sta_slew_ps'], 2)} | {_cell(stage['spice_slew_ps'], 2)} |")
    lines += ["", "## Nets against max_transition", "",
              "| path | input edge | net | net edge | ngspice (ps) | max_transition (ps) | over | OpenSTA flags |",
              "|---|---|---|---|---|---|---|---|"]
    for record in records:
        for net in record["nets"]:
            lines.append(f"| {record['name']} | {record['edge']} | {net['net']} | {net['edge']} | "
                         f"{net['spice_ps']:.1f} | {net['limit_ps']:g} | {'yes' if net['over'] else 'no'} | "
                         f"{', '.join(net['flags']) or 'none'} |")
    notes = [f"- {record['name']} {record['edge']}: {message}" for record in records for message in record["messages"]]
    notes += [f"- gate: {problem}" for problem in problems]
    if notes:
        lines += ["", "## Messages", ""] + notes
    return write_file(path, "\n".join(line for line in lines if line is not None) + "\n")


# REGISTER PATHS

@dataclass
class RegisterPath:
    """CLK to QN of one flip-flop, through logic, into D of another on the same clock."""
    name: str
    launch: str                 # flip-flop cell
    logic: list                 # Stages between QN and the capturing D, without side inputs
    capture: str                # flip-flop cell
    slew: float                 # ps at the clock port
    load: float                 # fF on the capturing register's QN
    over_limit: bool = False
    spef: bool = False

    @property
    def cells(self):
        return list(dict.fromkeys([self.launch] + [stage.cell for stage in self.logic] + [self.capture]))

    def instances(self):
        """(instance, cell, input pin, output pin) along the path, the capturing register last."""
        items = [("u1", self.launch, CLOCK_PIN, REGISTER_OUTPUT)]
        items += [(f"u{k + 2}", stage.cell, stage.input, stage.output) for k, stage in enumerate(self.logic)]
        return items + [(f"u{len(self.logic) + 2}", self.capture, DATA_PIN, REGISTER_OUTPUT)]


CLOCK_PIN, DATA_PIN, REGISTER_OUTPUT = "CLK", "D", "QN"
REGISTER_PERIOD = 10000.0   # ps, long enough that no check of the capturing register concerns the gate


def register_paths():
    # BUFx4f_R stands between the registers, because INVx8_R is left out of the library (R27)
    return [RegisterPath("r1", "DFFHQNx1_ASAP7_75t_R", [Stage(BUF.cell, "A", "Y")], "DFFHQNx1_ASAP7_75t_R",
                         slew=40, load=INV_LOAD)]


def _register_record(path, edge, messages, **values):
    stages = "; ".join(f"{cell} {pin} to {output}" for _, cell, pin, output in path.instances()[:-1])
    record = {"name": path.name, "edge": edge, "judged": True, "over_limit": False,
              "description": (f"{stages}; into {path.capture} D on the same clock; {path.load:g} fF on its QN, "
                              f"{path.slew:g} ps at the clock; the edge is the launching QN's, the delay the data "
                              "arrival at D from the clock's 50 % crossing"),
              "output_edge": None, "sta_ps": None, "spice_ps": None, "error_pct": None, "passed": False,
              "spef": False, "sdf_passed": None, "sdf_worst_ps": None, "stages": [], "nets": [],
              "cells": path.cells, "drivers": [cell for _, cell, _, _ in path.instances()[:-1]],
              "receivers": [cell for _, cell, _, _ in path.instances()[1:]], "messages": list(messages)}
    record.update(values)
    return record


def _register_plan(path, lib_dirs):
    found, missing = find_libraries(lib_dirs, path.cells)
    if missing:
        raise PathError("; ".join(missing.values()))
    cells = {}
    for cell, file in found.items():
        try:
            cells[cell] = shipped.read_cell(file, cell)
        except shipped.ShippedError as error:
            raise PathError(f"cannot read {file}: {error}") from None
    _check_headers(cells)
    for cell in (path.launch, path.capture):
        pins = cells[cell].pins
        if not (pins.get(CLOCK_PIN) and pins.get(DATA_PIN) and pins.get(REGISTER_OUTPUT)):
            raise PathError(f"{cell} has no {CLOCK_PIN}, {DATA_PIN} and {REGISTER_OUTPUT} pins")
    senses = [_sense(f"u{k + 2}", stage.cell, stage.input, stage.output, stage.sides, cells[stage.cell])
              for k, stage in enumerate(path.logic)]
    if any(stage.sides or stage.fanout for stage in path.logic):
        raise PathError(f"{path.name}: the register bench ties no side input and takes no fan-out")
    return found, cells, senses


def _register_edges(senses, edge):
    """Edge of each net after the launching QN's edge: QN, then each logic stage's output."""
    edges = [edge]
    for sense in senses:
        edges.append(FLIP[edges[-1]] if sense == "negative_unate" else edges[-1])
    return edges


def _register_verilog(path, file):
    count = len(path.logic)
    nets = [f"n{j + 1}" for j in range(count + 1)]
    lines = [f"module {path.name} (in, d, out);", "  input in, d;", "  output out;", f"  wire {', '.join(nets)};",
             f"  {path.launch} u1 (.{CLOCK_PIN}(in), .{DATA_PIN}(d), .{REGISTER_OUTPUT}(n1));"]
    for k, stage in enumerate(path.logic):
        lines.append(f"  {stage.cell} u{k + 2} (.{stage.input}({nets[k]}), .{stage.output}({nets[k + 1]}));")
    lines += [f"  {path.capture} u{count + 2} (.{CLOCK_PIN}(in), .{DATA_PIN}({nets[-1]}), .{REGISTER_OUTPUT}(out));",
              "endmodule"]
    Path(file).write_text("\n".join(lines) + "\n")


def run_register_sta(path, libraries, cells, folder, command="sta"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilog, log = folder / f"{path.name}.v", folder / "sta.log"
    log.unlink(missing_ok=True)
    _register_verilog(path, verilog)
    run = StaRun([], {}, log, folder / f"{path.name}.sdf")
    if shutil.which(command) is None:
        run.messages.append(f"{command} (OpenSTA) is not on PATH")
        return run
    header = cells[path.launch].header
    time_scale, cap_scale = header.units["time"][0], header.units["capacitance"][0]
    capture = f"u{len(path.logic) + 2}"
    values = {"jl_liberty": _tcl_list([libraries[cell] for cell in path.cells]), "jl_verilog": _tcl(verilog),
              "jl_top": path.name, "jl_clock": "in", "jl_data": "d", "jl_output": "out",
              "jl_period": spice.number(REGISTER_PERIOD * 1e-12 / time_scale),
              "jl_slew": spice.number(path.slew * 1e-12 / time_scale),
              "jl_load": spice.number(path.load * 1e-15 / cap_scale),
              "jl_launch": f"u1/{REGISTER_OUTPUT}", "jl_capture": f"{capture}/{DATA_PIN}"}
    script = folder / "run.tcl"
    script.write_text("".join(f"set {key} {value}\n" for key, value in values.items())
                      + f"source {_tcl(REGISTER_SCRIPT)}\n")
    try:
        done = subprocess.run([command, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        run.messages.append(f"OpenSTA timed out after {STA_TIMEOUT} s")
        return run
    text = done.stdout + done.stderr
    log.write_text(text)
    _read_sta_output(run, text, done.returncode, tags=("calculated",))
    return run


def register_sta_delays(path, run, senses, time_scale):
    """Data arrival at the capturing D per launching QN edge, and the delay and slew of each stage."""
    results, messages = {}, []
    expected = [f"u1/{REGISTER_OUTPUT}"]
    for name, _, pin, output in path.instances()[1:-1]:
        expected += [f"{name}/{pin}", f"{name}/{output}"]
    expected.append(f"u{len(path.logic) + 2}/{DATA_PIN}")
    for edge in EDGES:
        points = run.points.get(("calculated", edge), [])
        pins = [point[0] for point in points]
        if pins != expected:
            messages.append(f"OpenSTA's path for the {edge} QN edge runs through {pins}, not {expected}")
            continue
        edges = [edge] + [item for net_edge in _register_edges(senses, edge)[1:] for item in (net_edge, net_edge)]
        edges.insert(1, edge)
        for (pin, mark, _, _), want in zip(points, edges):
            if mark != want:
                messages.append(f"OpenSTA has a {mark} at {pin} for the {edge} QN edge, not a {want}")
        # Arrivals count from the clock's edge at the port, so the first stage is the arrival at QN
        arrivals = [0.0] + [points[2 * k][2] for k in range(len(path.logic) + 1)]
        stages = [arrivals[k + 1] - arrivals[k] for k in range(len(path.logic) + 1)]
        slews = [points[2 * k][3] * time_scale * 1e12 for k in range(len(path.logic) + 1)]
        results[edge] = {"edge": edge, "output_edge": points[-1][1], "delay_ps": points[-1][2], "stages": stages,
                         "slews": slews}
    return results, messages


def register_deck(path, cells, netlists, senses, sta):
    """The path in ngspice: QN of the launching register set low by .ic, its D at the level that raises QN at
    the first clock edge and lowers it at the second."""
    from . import sequential   # it builds on characterise, which this module also imports

    header = cells[path.launch].header
    vdd = header.nom_voltage
    shape, levels = characterise.waveform_shape(header)
    slew = path.slew * 1e-12
    ramp = shape[-1] * slew
    delay = max(result["delay_ps"] for result in sta.values()) * 1e-12
    transition = max(max(result["slews"]) for result in sta.values()) * 1e-12
    half = _series(WINDOW_MARGIN * (ramp + delay + 2 * transition))
    t0 = 0.05 * half
    ta = t0 + half
    tb = ta + (1 + sequential.BREAKPOINT_GAP) * ramp
    t1 = tb + ramp + half / 2
    stop = t1 + half
    step = stop / STEPS

    def ramp_points(start, low):
        return [f"{spice.number(start + a * slew)} {spice.number(vdd * (low + (1 - 2 * low) * v))}"
                for a, v in zip(shape, levels)]

    clock = ["0 0"] + ramp_points(t0, 0) + ramp_points(tb, 1) + ramp_points(t1, 0)
    # QN rises where the captured D gives 1, so D starts at the level that does
    launch_netlist = netlists[path.launch][1]
    nodes, inverting = sequential.output_gate(launch_netlist, REGISTER_OUTPUT)
    gate = (1 if inverting else 0) * vdd
    data_rise = 0 if "!" in _next_state(cells[path.launch]) else 1
    data = ["0", spice.number(data_rise * vdd)] + [
        item for point in ramp_points(ta, data_rise) for item in point.split()]

    count = len(path.logic)
    nets = [f"n{j + 1}" for j in range(count + 1)]
    instances = [(name, cell, pin, output) for name, cell, pin, output in path.instances()]
    lines = []
    for k, (name, cell, pin, output) in enumerate(instances):
        connections = {pin: "in" if k == 0 else nets[k - 1], output: nets[k] if k < count + 1 else "out"}
        if cell in (path.launch, path.capture):
            connections = {CLOCK_PIN: "in", DATA_PIN: "d" if k == 0 else nets[-1],
                           REGISTER_OUTPUT: nets[0] if k == 0 else "out"}
        lines.append(_instance_line(name, cell, connections, {}, netlists[cell][1]))
    lines.append(f"Vd d 0 PWL({' '.join(data)})")
    lines.append(".ic " + " ".join(f"v(xu1.{node})={spice.number(gate)}" for node in nodes))

    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    names = []
    for tag, qn_edge, after in (("r", "rise", t0), ("f", "fall", t1)):
        edges = _register_edges(senses, qn_edge)
        control.append(_delay_measure(f"d{tag}", "in", "rise", nets[-1], edges[-1], header, vdd, after))
        control.append(_delay_measure(f"s1{tag}", "in", "rise", nets[0], edges[0], header, vdd, after))
        names += [f"d{tag}", f"s1{tag}"]
        for j in range(1, count + 1):
            control.append(_delay_measure(f"s{j + 1}{tag}", nets[j - 1], edges[j - 1], nets[j], edges[j], header,
                                          vdd, after))
            names.append(f"s{j + 1}{tag}")
        for j in range(count + 1):
            control.append(_slew_measure(f"t{j + 1}{tag}", nets[j], edges[j], header, vdd, after))
            names.append(f"t{j + 1}{tag}")
        control.append(f"meas tran q{tag} find v({nets[0]}) at={spice.number(after)}")
        names.append(f"q{tag}")
    control.append(f"let ended = time[length(time)-1]/{spice.number(stop)}")
    names.append("ended")
    control += [f'echo "JLM {name} $&{name}"' for name in names]
    deck = spice.render(
        "path.sp", job=path.name, models=kit.model_file(CORNER),
        netlists="\n".join(f'.include "{netlists[cell][0]}"' for cell in path.cells),
        temp=spice.number(header.nom_temperature), vdd=spice.number(vdd), source=" ".join(clock),
        cells="\n".join(lines), wires="", loads=f"Cout out 0 {spice.number(path.load * 1e-15)}",
        saves=" ".join(f"v({node})" for node in ["in"] + nets), control="\n".join(control + ['echo "JLEND"', "quit"]),
        abstol=spice.number(ABSTOL))
    return deck, control, names


def _next_state(cell):
    """next_state of a written register, read from its file, since the Liberty reader keeps no ff group."""
    match = re.search(r'next_state\s*:\s*"([^"]*)"', Path(cell.path).read_text())
    if not match:
        raise PathError(f"{cell.path}: no next_state for {cell.cell}")
    return match.group(1)


def simulate_register_path(path, cells, senses, sta, folder, cache):
    from . import sequential

    folder = Path(folder).resolve()
    netlists = {}
    for cell in path.cells:
        base, flavour = sets.split_name(cell)
        netlists[cell] = kit.prepare(base, flavour, folder.parent / "netlist")
    deck, control, names = register_deck(path, cells, netlists, senses, sta)
    includes = [kit.model_file(CORNER), kit.osdi_file()] + [netlists[cell][0] for cell in path.cells]
    point = spice.Point(path.name, deck, {}, control, names, includes)
    results, _ = spice.simulate([point], folder, spice.Cache(cache), f"path {path.name}")
    result = results[0]
    reason = sequential.aborted(result)
    vdd = cells[path.launch].header.nom_voltage
    measured = {}
    for edge in EDGES:
        tag = edge[0]
        messages = [f"ngspice: {reason}; log under {folder}"] if reason else []
        missing = [name for name in result.failed if name.endswith(tag) and name != "ended"]
        if missing:
            messages.append(f"ngspice measure failed: {', '.join(missing)}; log under {folder}")
        before = result.values.get(f"q{tag}")
        start = 0.0 if edge == "rise" else vdd
        if before is not None and abs(before - start) > SETTLE * vdd:
            messages.append(f"the launching QN is {before:.4g} V before its {edge}, not {start:g} V")

        def picoseconds(name):
            return None if name not in result.values else result.values[name] * 1e12

        count = len(path.logic)
        measured[edge] = {"edge": edge, "output_edge": _register_edges(senses, edge)[-1],
                          "delay_ps": None if reason else picoseconds(f"d{tag}"),
                          "stages": [picoseconds(f"s{k + 1}{tag}") for k in range(count + 1)],
                          "slews": [picoseconds(f"t{j + 1}{tag}") for j in range(count + 1)], "messages": messages}
    return measured


def run_register_path(path, lib_dirs, workdir, cache=None, written=None):
    """Two records, one per edge of the launching QN; the delay is the data arrival at the capturing D."""
    folder = Path(workdir).resolve() / path.name
    absent = [cell for cell in path.cells if written is not None and cell not in written]
    if absent:
        return [_register_record(path, edge, [f"not judged: {', '.join(absent)} not in the written library"],
                                 judged=False) for edge in EDGES]
    try:
        libraries, cells, senses = _register_plan(path, lib_dirs)
        run = run_register_sta(path, libraries, cells, folder / "sta")
    except (PathError, logic.LogicError, OSError) as error:
        return [_register_record(path, edge, [str(error)]) for edge in EDGES]
    if run.messages:
        return [_register_record(path, edge, run.messages) for edge in EDGES]
    header = cells[path.launch].header
    sta, messages = register_sta_delays(path, run, senses, header.units["time"][0])
    if messages:
        return [_register_record(path, edge, messages) for edge in EDGES]
    try:
        measured = simulate_register_path(path, cells, senses, sta, folder / "spice", cache or Path(workdir) / "cache")
    except (PathError, kit.KitError, spice.SpiceError, ValueError) as error:
        return [_register_record(path, edge, [f"ngspice: {error}"], sta_ps=sta[edge]["delay_ps"]) for edge in EDGES]

    records = []
    instances = path.instances()
    for edge in EDGES:
        error, within, messages = compare(sta[edge], measured[edge])
        nets, net_messages = [], []
        edges = _register_edges(senses, edge)
        for j, (name, cell, _, output) in enumerate(instances[:-1]):
            receiver_cell, receiver_pin = instances[j + 1][1], instances[j + 1][2]
            limits = [pin.max_transition for pin in (cells[cell].pins[output], cells[receiver_cell].pins[receiver_pin])
                      if pin.max_transition is not None]
            transition = measured[edge]["slews"][j]
            if not limits or transition is None:
                net_messages.append(f"net n{j + 1} has no limit or no ngspice transition")
                continue
            limit = min(limits) * header.units["time"][0] * 1e12
            flags = sorted({check for pin in (f"{name}/{output}", f"{instances[j + 1][0]}/{receiver_pin}")
                            for check in run.flags.get(pin, [])})
            over = over_limit(transition, limit)
            nets.append({"net": f"n{j + 1}", "edge": edges[j], "spice_ps": transition, "limit_ps": limit,
                         "over": over, "flags": flags})
            if over and not flags:
                net_messages.append(f"net n{j + 1} reaches {transition:.1f} ps in ngspice against a max_transition "
                                    f"of {limit:g} ps, and OpenSTA does not flag it")
        stages = [{"instance": name, "cell": cell, "sta_ps": sta[edge]["stages"][k],
                   "spice_ps": measured[edge]["stages"][k], "sta_slew_ps": sta[edge]["slews"][k],
                   "spice_slew_ps": measured[edge]["slews"][k]} for k, (name, cell, _, _) in enumerate(instances[:-1])]
        messages = measured[edge]["messages"] + messages + net_messages
        passed = within and not measured[edge]["messages"] and not net_messages
        records.append(_register_record(path, edge, messages, output_edge=sta[edge]["output_edge"],
                                        sta_ps=sta[edge]["delay_ps"], spice_ps=measured[edge]["delay_ps"],
                                        error_pct=error, passed=passed, stages=stages, nets=nets,
                                        slew_ps=float(path.slew)))
    return records


# COMMAND

def written_cells(build, corner=CORNER):
    """Cells of the last run's library list at one corner; a missing list is an error, never an empty set."""
    file = Path(build) / "written.json"
    try:
        written = json.loads(file.read_text())["written"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PathError(f"cannot read the library list {file}: {error}") from None
    return {Path(path).stem for path in written if Path(path).parent.name == corner}


def run_set(build, cache, lib_dirs=None, run=""):
    build = Path(build)
    lib_dirs = [Path(folder) for folder in lib_dirs] if lib_dirs else [build / "lib" / CORNER]
    written = written_cells(build)
    header = None
    for cell in sorted(written):
        found, _ = find_libraries(lib_dirs, [cell])
        if found:
            header = shipped.read_cell(found[cell], cell).header
            break
    if header is None:
        raise PathError(f"no written library in {', '.join(str(folder) for folder in lib_dirs)}")
    fixed = sample_paths(header)
    records = run_paths(lib_dirs, fixed + chain_paths(written, fixed), build / "paths", cache, written)
    for path in register_paths():
        records += run_register_path(path, lib_dirs, build / "paths", cache, written)
    problems = coverage(records, written)
    passed = not problems and all(record["passed"] for record in records if record["judged"])
    write_file(build / "paths.json", json.dumps({"records": records, "problems": problems, "passed": passed},
                                                 indent=1))
    report = write_report(records, problems, build / "reports" / "paths.md", run)
    for record in records:
        figures = (f"OpenSTA {_cell(record['sta_ps'], 2)} ps, ngspice {_cell(record['spice_ps'], 2)} ps"
                   + ("" if record["error_pct"] is None else f" ({record['error_pct']:+.1f} %)"))
        print(f"{_result(record):10} {record['name']} {record['edge']}: {figures}"
              + "".join(f"; {message}" for message in record["messages"]))
    for problem in problems:
        print(f"FAIL gate: {problem}")
    family = [record for record in records if record["expect_over"] is not None]
    for label, chosen in (("bench", records), ("fan-out family", family)):
        costs = [record["cost"] for record in chosen if record["edge"] == EDGES[0] and record.get("cost")]
        print(f"{label}: {len(costs)} paths simulated or cached, {sum(cost['points'] for cost in costs)} points "
              f"run, {sum(cost['cached'] for cost in costs)} cached, "
              f"{sum(cost['core_seconds'] for cost in costs):.1f} core-s")
    print(f"path report in {report}")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jamlimit.paths")
    parser.add_argument("--set", default="sample", choices=sorted(sets.SETS))
    parser.add_argument("--build", type=Path, help="folder of the set folders and the simulation cache (default: "
                        "build/ of the checkout the command runs in)")
    parser.add_argument("--lib-dir", action="append", help="folder of <cell>.lib files, searched in order")
    args = parser.parse_args(argv)
    try:
        found = project.build(args.build, args.set, ("paths", "reports"), cache=True)
    except project.ProjectError as error:
        raise SystemExit(f"jamlimit.paths: {error}") from None
    return run_set(found.folder, found.cache, args.lib_dir)


if __name__ == "__main__":
    sys.exit(main())
