import argparse
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__, characterise, kit, logic, sets, shipped, spice

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
CORNER = "tt"
LIMIT_PCT = 10.0       # OpenSTA against ngspice, per path and input edge
SDF_DIGITS = 4
SEGMENTS = 3           # pi sections per wired net
WINDOW_MARGIN = 1.5
SETTLE = 0.02          # share of the supply left at the end of a half window
STA_TIMEOUT = 60       # seconds for one OpenSTA run
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}
MARKS = {"^": "rise", "v": "fall"}


class PathError(Exception):
    pass


# PATHS

@dataclass
class Stage:
    cell: str
    input: str
    output: str
    sides: dict = field(default_factory=dict)   # side input -> 0 or 1


@dataclass
class Wire:
    resistance: float   # ohm, whole net
    capacitance: float  # fF, whole net


@dataclass
class TimingPath:
    name: str
    stages: list
    slew: float                 # ps, 10-90 % at the input port
    load: float                 # fF on the output port and on every spare output
    wires: list | None = None   # one Wire per internal net, written as SPEF

    @property
    def spef(self):
        return bool(self.wires)

    @property
    def cells(self):
        return list(dict.fromkeys(stage.cell for stage in self.stages))


INV = Stage("INVx8_ASAP7_75t_R", "A", "Y")
BUF = Stage("BUFx4f_ASAP7_75t_R", "A", "Y")
XOR_AOI = [INV,
           Stage("XOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 0}),
           Stage("AOI22xp5_ASAP7_75t_L", "A1", "Y", {"A2": 1, "B1": 0, "B2": 0}),
           BUF]
FULL_ADDER = "FAx1_ASAP7_75t_R"

SAMPLE_PATHS = [
    TimingPath("path_a", XOR_AOI, slew=20, load=4),
    TimingPath("path_b", XOR_AOI, slew=20, load=4, wires=[Wire(40, 0.8), Wire(120, 1.5), Wire(250, 1.2)]),
    TimingPath("path_c", [INV, BUF, INV], slew=40, load=12),
]
FULL_ADDER_PATHS = [
    TimingPath("path_d", [INV, Stage(FULL_ADDER, "A", "CON", {"B": 1, "CI": 0}), INV], slew=30, load=3),
    TimingPath("path_e", [INV, Stage(FULL_ADDER, "A", "SN", {"B": 0, "CI": 0}), BUF], slew=30, load=3),
]


def sample_paths(lib_dirs):
    """The sample paths; those through the full adder only when its library was written."""
    found, _ = find_libraries(lib_dirs, [FULL_ADDER])
    return SAMPLE_PATHS + (FULL_ADDER_PATHS if found else [])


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


def _sense(stage, cell):
    pins = cell.pins
    where = stage.cell
    if stage.input not in pins or pins[stage.input].direction != "input":
        raise PathError(f"{where} has no input pin {stage.input}")
    if stage.output not in pins or pins[stage.output].direction != "output":
        raise PathError(f"{where} has no output pin {stage.output}")
    sides = {pin.name for pin in cell.inputs()} - {stage.input}
    if set(stage.sides) != sides:
        raise PathError(f"{where}: the side levels must cover exactly {sorted(sides)}, not {sorted(stage.sides)}")
    if any(level not in (0, 1) for level in stage.sides.values()):
        raise PathError(f"{where}: side levels must be 0 or 1")
    function = pins[stage.output].function
    if not function:
        raise PathError(f"{where}/{stage.output} has no function")
    low = logic.evaluate(function, {**stage.sides, stage.input: 0})
    high = logic.evaluate(function, {**stage.sides, stage.input: 1})
    if low == high:
        raise PathError(f"{where}/{stage.output} does not follow {stage.input} with {stage.sides}")
    return "positive_unate" if high else "negative_unate"


# PLAN

@dataclass
class Plan:
    path: TimingPath
    libraries: dict     # cell -> Liberty file
    cells: dict         # cell -> shipped.ShippedCell
    senses: list        # per stage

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

    def edge_at(self, j, edge):
        """Transition of net j when the input port makes the given one."""
        for sense in self.senses[:j]:
            if sense == "negative_unate":
                edge = FLIP[edge]
        return edge

    def ties(self):
        return [(f"tie_{self.instance(k)}_{pin}", k, pin, level)
                for k, stage in enumerate(self.path.stages) for pin, level in sorted(stage.sides.items())]

    def spares(self):
        return [(f"spare_{self.instance(k)}_{pin.name}", k, pin.name)
                for k, stage in enumerate(self.path.stages)
                for pin in self.cells[stage.cell].outputs() if pin.name != stage.output]

    def hops(self):
        """Pins along the path as OpenSTA names them; a net hop and a cell hop alternate."""
        points = ["in"]
        for k, stage in enumerate(self.path.stages):
            points += [f"{self.instance(k)}/{stage.input}", f"{self.instance(k)}/{stage.output}"]
        return points + ["out"]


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
    plan = Plan(path, found, cells, [_sense(stage, cells[stage.cell]) for stage in path.stages])
    _check_ranges(plan)
    return plan


def _check_ranges(plan):
    path = plan.path
    stated = path.load * 1e-15 / plan.cap_scale
    for k, stage in enumerate(path.stages):
        cell = plan.cells[stage.cell]
        if k + 1 < plan.count:
            following = path.stages[k + 1]
            capacitance = plan.cells[following.cell].pins[following.input].capacitance
            if capacitance is None:
                raise PathError(f"{following.cell}/{following.input} has no capacitance")
            wire = plan.wire(k + 1)
            load = capacitance + (wire.capacitance * 1e-15 / plan.cap_scale if wire else 0.0)
        else:
            load = stated
        for pin in cell.outputs():
            limit = pin.max_capacitance
            value = load if pin.name == stage.output else stated
            if limit is not None and value > limit:
                raise PathError(f"{plan.instance(k)} {stage.cell}/{pin.name} drives {value:g}, over its "
                                f"max_capacitance {limit:g}")
    first = plan.cells[path.stages[0].cell].pins[path.stages[0].output]
    arcs = [arc for arc in first.arcs if arc.related_pin == path.stages[0].input and "cell_rise" in arc.tables]
    if not arcs:
        raise PathError(f"{path.stages[0].cell} has no arc from {path.stages[0].input} to {path.stages[0].output}")
    slews = arcs[0].tables["cell_rise"].index_1
    slew = path.slew * 1e-12 / plan.time_scale
    if not slews[0] <= slew <= slews[-1]:
        raise PathError(f"input slew {path.slew:g} ps lies outside {slews[0]:g} to {slews[-1]:g} of the table")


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
    ties = {(k, pin): port for port, k, pin, _ in plan.ties()}
    spares = {(k, pin): port for port, k, pin in plan.spares()}
    for k, stage in enumerate(path.stages):
        connections = []
        for pin in plan.cells[stage.cell].pins:
            if pin == stage.input:
                connections.append(f".{pin}({plan.net(k)})")
            elif pin == stage.output:
                connections.append(f".{pin}({plan.net(k + 1)})")
            elif (k, pin) in ties:
                connections.append(f".{pin}({ties[(k, pin)]})")
            elif (k, pin) in spares:
                connections.append(f".{pin}({spares[(k, pin)]})")
        lines.append(f"  {stage.cell} {plan.instance(k)} ({', '.join(connections)});")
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
    """One entry per wired net: name, driver and load pins with their cells, and the wire."""
    nets = []
    for j in range(1, plan.count):
        wire = plan.wire(j)
        if wire:
            driver, load = plan.path.stages[j - 1], plan.path.stages[j]
            nets.append((plan.net(j), f"{plan.instance(j - 1)}:{driver.output}", driver.cell,
                         f"{plan.instance(j)}:{load.input}", load.cell, wire))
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
    for net, driver, driver_cell, load, load_cell, wire in spef_nets(plan):
        if net in drop:
            continue
        capacitances, resistances = ladder(wire)
        nodes = [driver] + [f"{net}:{i}" for i in range(1, SEGMENTS)] + [load]
        lines += [f"*D_NET {net} {spice.number(wire.capacitance * 1e-15 / cap_unit)}", "*CONN",
                  f"*I {driver} O *D {driver_cell}", f"*I {load} I *D {load_cell}", "*CAP"]
        lines += [f"{i} {node} {spice.number(value / cap_unit)}"
                  for i, (node, value) in enumerate(zip(nodes, capacitances), 1)]
        lines.append("*RES")
        lines += [f"{i} {first} {second} {spice.number(value / res_unit)}"
                  for i, (first, second, value) in enumerate(zip(nodes, nodes[1:], resistances), 1)]
        lines += ["*END", ""]
    Path(file).write_text("\n".join(lines))


# OPENSTA

@dataclass
class StaRun:
    messages: list             # why the run cannot be used; empty when it ran clean
    points: dict               # (calculated or annotated, edge) -> [(pin, edge, arrival ps, slew ps)]
    log: Path
    sdf: Path


def _tcl(value):
    text = str(value)
    if re.search(r"[{}\\\n]", text):
        raise PathError(f"cannot pass '{text}' to Tcl")
    return "{" + text + "}"


def _tcl_list(values):
    return "[list " + " ".join(_tcl(value) for value in values) + "]" if values else "{}"


_POINT = re.compile(r"JLSTA point (calculated|annotated) (rise|fall) (\S+) ([\^v]) (\S+) (\S+)")
_COUNT = re.compile(r"JLSTA paths (calculated|annotated) (rise|fall) (\d+)")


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
        "jl_slew": spice.number(plan.path.slew * 1e-12 / plan.time_scale),
        "jl_load": spice.number(plan.path.load * 1e-15 / plan.cap_scale),
        "jl_ties": _tcl_list([item for port, _, _, level in plan.ties() for item in (port, level)]),
        "jl_spares": _tcl_list([port for port, _, _ in plan.spares()]),
        "jl_spef": _tcl(Path(spef).resolve() if spef else ""),
        "jl_annotation": _tcl(annotation),
        "jl_sdf": _tcl(written),
        "jl_sdf_read": _tcl(Path(sdf).resolve() if sdf else written),
        "jl_sdf_digits": SDF_DIGITS,
    }
    script = folder / "run.tcl"
    script.write_text("".join(f"set {key} {value}\n" for key, value in values.items())
                      + f"source {_tcl(STA_SCRIPT)}\n")
    try:
        done = subprocess.run([command, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        run.messages.append(f"OpenSTA timed out after {STA_TIMEOUT} s")
        return run
    text = done.stdout + done.stderr
    log.write_text(text)
    _read_sta_output(run, text, done.returncode)
    if spef and not run.messages:
        _check_annotation(plan, run, annotation)
    return run


def _read_sta_output(run, text, returncode):
    counts = {}
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.match(r"(Warning|Error)\b", line):
            run.messages.append(f"OpenSTA: {line.strip()}")
        elif line == "JLSTA done":
            finished = True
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
    for tag in ("calculated", "annotated"):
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
    """Path delay, output slew and hop delays per input edge, from the calculated points."""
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
        results[edge] = {"edge": edge, "output_edge": points[-1][1], "delay_ps": points[-1][2] - points[0][2],
                         "slew_ps": points[-1][3] * plan.time_scale * 1e12, "stages": stages}
    return results, messages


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
    rounding = 0.5 * 10 ** -SDF_DIGITS * 1.0001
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
    ramp = shape[-1] * plan.path.slew * 1e-12
    delay = max(result["delay_ps"] for result in sta.values()) * 1e-12
    slew = max(result["slew_ps"] for result in sta.values()) * 1e-12
    half = WINDOW_MARGIN * (ramp + delay + 2 * slew)
    t0 = 0.05 * half + 1e-12
    t1 = t0 + half
    stop = t1 + half
    return t0, t1, stop, stop / 1000.0


def _measure(name, first, first_edge, second, second_edge, header, vdd, after):
    delay_at = f" td={spice.number(after)}" if after else ""
    start = header.thresholds[f"input_threshold_pct_{first_edge}"] / 100 * vdd
    end = header.thresholds[f"output_threshold_pct_{second_edge}"] / 100 * vdd
    return (f"meas tran {name} trig v({first}) val={spice.number(start)}{delay_at} {first_edge}=1 "
            f"targ v({second}) val={spice.number(end)}{delay_at} {second_edge}=1")


def spice_deck(plan, netlists, window):
    """Deck of the whole path: rising input at t0, falling at t1, measures echoed as JLM lines."""
    path, header = plan.path, plan.header
    vdd = header.nom_voltage
    t0, t1, stop, step = window
    shape, levels = characterise.waveform_shape(header)
    slew = path.slew * 1e-12
    rise = [f"{spice.number(t0 + a * slew)} {spice.number(vdd * v)}" for a, v in zip(shape, levels)]
    fall = [f"{spice.number(t1 + a * slew)} {spice.number(vdd * (1 - v))}" for a, v in zip(shape, levels)]
    load = spice.number(path.load * 1e-15)
    lines = [f"* jamlimit path {path.name}", f'.include "{kit.model_file(CORNER)}"']
    lines += [f'.include "{netlists[cell][0]}"' for cell in path.cells]
    lines += ["* The current tolerance is 10 pA as in the characterisation decks, where the KLU operating",
              "* point of BUFx4f stalls at the default of 1 pA.",
              ".options klu abstol=1e-11",
              f".temp {spice.number(header.nom_temperature)}",
              f"VDD VDD 0 {spice.number(vdd)}",
              "VSS VSS 0 0",
              "Vin in 0 PWL(0 0 " + " ".join(rise + fall) + ")"]

    # CELLS
    spares = {(k, pin): port for port, k, pin in plan.spares()}
    for k, stage in enumerate(path.stages):
        nodes = []
        for port in netlists[stage.cell][1].ports:
            if port in kit.RAILS:
                nodes.append(port)
            elif port == stage.input:
                nodes.append(plan.load_node(k))
            elif port == stage.output:
                nodes.append(plan.driver_node(k + 1))
            elif port in stage.sides:
                nodes.append("VDD" if stage.sides[port] else "VSS")
            elif (k, port) in spares:
                nodes.append(spares[(k, port)])
            else:
                raise PathError(f"{stage.cell} port {port} is no pin of its library")
        lines.append(f"X{plan.instance(k)} {' '.join(nodes)} {stage.cell}")

    # WIRES AND LOADS
    for j in range(1, plan.count):
        wire = plan.wire(j)
        if wire:
            capacitances, resistances = ladder(wire)
            nodes = [plan.driver_node(j)] + [f"{plan.net(j)}_{i}" for i in range(1, SEGMENTS + 1)]
            lines += [f"C{nodes[i]} {nodes[i]} 0 {spice.number(value)}" for i, value in enumerate(capacitances)]
            lines += [f"R{nodes[i]} {nodes[i]} {nodes[i + 1]} {spice.number(value)}"
                      for i, value in enumerate(resistances)]
    lines.append(f"Cout out 0 {load}")
    lines += [f"C{port} {port} 0 {load}" for port in spares.values()]
    probes = ["in"] + [node for j in range(1, plan.count) for node in dict.fromkeys(
        (plan.driver_node(j), plan.load_node(j)))] + ["out"]
    lines.append(".save " + " ".join(f"v({node})" for node in probes))

    # MEASURES
    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    names = []
    for edge, after in (("rise", 0.0), ("fall", t1)):
        tag = edge[0]
        control.append(_measure(f"d{tag}", "in", edge, "out", plan.edge_at(plan.count, edge), header, vdd, after))
        names.append(f"d{tag}")
        for k in range(plan.count):
            control.append(_measure(f"s{k + 1}{tag}", plan.load_node(k), plan.edge_at(k, edge),
                                    plan.driver_node(k + 1), plan.edge_at(k + 1, edge), header, vdd, after))
            names.append(f"s{k + 1}{tag}")
        settled = (t1 if edge == "rise" else stop) - 2 * step
        control.append(f"meas tran e{tag} find v(out) at={spice.number(settled)}")
        names.append(f"e{tag}")
    control += [f'echo "JLM {name} $&{name}"' for name in names]
    deck = "\n".join(lines + [".control"] + control + ['echo "JLEND"', "quit", ".endc", ".end"]) + "\n"
    return deck, control, names


def simulate_path(plan, sta, folder, cache):
    folder = Path(folder).resolve()
    netlists = {}
    for cell in plan.path.cells:
        base, flavour = sets.split_name(cell)
        netlists[cell] = kit.prepare(base, flavour, folder.parent / "netlist")
    window = _window(plan, sta)
    deck, control, names = spice_deck(plan, netlists, window)
    includes = [kit.model_file(CORNER), kit.osdi_file()] + [netlists[cell][0] for cell in plan.path.cells]
    point = spice.Point(plan.path.name, deck, {}, control, names, includes)
    results, _ = spice.simulate([point], folder, spice.Cache(cache), f"path {plan.path.name}")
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
        measured[edge] = {"edge": edge, "output_edge": output_edge,
                          "delay_ps": None if delay is None else delay * 1e12,
                          "stages": [None if f"s{k + 1}{tag}" not in result.values else
                                     result.values[f"s{k + 1}{tag}"] * 1e12 for k in range(plan.count)],
                          "messages": messages}
    return measured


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


def _record(path, edge, messages, **values):
    record = {"name": path.name, "edge": edge, "output_edge": None, "sta_ps": None, "spice_ps": None,
              "error_pct": None, "passed": False, "spef": path.spef, "sdf_passed": False, "sdf_worst_ps": None,
              "stages": [], "messages": list(messages)}
    record.update(values)
    return record


def run_path(path, lib_dirs, workdir, cache=None):
    folder = Path(workdir).resolve() / path.name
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

    try:
        measured = simulate_path(plan, sta, folder / "spice", cache or Path(workdir) / "cache")
    except (PathError, kit.KitError, spice.SpiceError, ValueError) as error:
        return [_record(path, edge, [f"ngspice: {error}"], sta_ps=sta[edge]["delay_ps"], sdf_passed=sdf["passed"],
                        sdf_worst_ps=sdf["worst_ps"]) for edge in EDGES]

    records = []
    for edge in EDGES:
        error, passed, messages = compare(sta[edge], measured[edge])
        messages = measured[edge]["messages"] + messages + sdf["messages"]
        stages = [{"instance": plan.instance(k), "cell": stage.cell, "sta_ps": sta[edge]["stages"][k],
                   "spice_ps": measured[edge]["stages"][k]} for k, stage in enumerate(path.stages)]
        records.append(_record(path, edge, messages, output_edge=sta[edge]["output_edge"],
                               sta_ps=sta[edge]["delay_ps"], spice_ps=measured[edge]["delay_ps"], error_pct=error,
                               passed=passed and sdf["passed"] and not measured[edge]["messages"],
                               sdf_passed=sdf["passed"], sdf_worst_ps=sdf["worst_ps"], stages=stages))
    return records


def run_paths(lib_dir, paths, workdir, cache=None):
    """Time each path in OpenSTA and ngspice; one record per path and input edge."""
    records = []
    for path in paths:
        records += run_path(path, lib_dir, workdir, cache)
    return records


# REPORT

def _cell(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def write_report(records, path):
    lines = ["# Paths in OpenSTA against ngspice", "",
             f"A path passes when OpenSTA's delay from the input's 50 % crossing to the output's is within "
             f"{LIMIT_PCT:g} % of ngspice for that input edge, and every SDF delay equals OpenSTA's own.", "",
             "| path | edge | SPEF | OpenSTA (ps) | ngspice (ps) | error (%) | SDF | result |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        sdf = "pass" if record["sdf_passed"] else ("fail" if record["sta_ps"] is not None else "")
        error = "" if record["error_pct"] is None else f"{record['error_pct']:+.1f}"
        lines.append(f"| {record['name']} | {record['edge']} | {'yes' if record['spef'] else 'no'} | "
                     f"{_cell(record['sta_ps'], 2)} | {_cell(record['spice_ps'], 2)} | {error} | {sdf} | "
                     f"{'pass' if record['passed'] else 'FAIL'} |")
    notes = [f"- {record['name']} {record['edge']}: {message}" for record in records for message in record["messages"]]
    if notes:
        lines += ["", "## Messages", ""] + notes
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMAND

def run_set(set_name, lib_dirs=None):
    build = ROOT / "build" / set_name
    lib_dirs = [Path(folder) for folder in lib_dirs] if lib_dirs else [build / "lib" / CORNER]
    records = run_paths(lib_dirs, sample_paths(lib_dirs), build / "paths", ROOT / "build" / "cache")
    (build / "paths.json").write_text(json.dumps(records, indent=1))
    report = write_report(records, build / "reports" / "paths.md")
    for record in records:
        figures = (f"OpenSTA {_cell(record['sta_ps'], 2)} ps, ngspice {_cell(record['spice_ps'], 2)} ps"
                   + ("" if record["error_pct"] is None else f" ({record['error_pct']:+.1f} %)"))
        print(f"{'pass' if record['passed'] else 'FAIL':4} {record['name']} {record['edge']}: {figures}"
              + "".join(f"; {message}" for message in record["messages"]))
    print(f"path report in {report}")
    return 0 if records and all(record["passed"] for record in records) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jamlimit.paths")
    parser.add_argument("--set", default="sample", choices=sorted(sets.SETS))
    parser.add_argument("--lib-dir", action="append", help="folder of <cell>.lib files, searched in order")
    args = parser.parse_args(argv)
    return run_set(args.set, args.lib_dir)


if __name__ == "__main__":
    sys.exit(main())
