import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ... import logic, spice
from .definitions import DATA_PIN, EDGES, REGISTER_OUTPUT, REGISTER_PERIOD, PathError
from .netlist import register_edges, register_verilog, spef_nets, write_verilog


ROOT = Path(__file__).resolve().parents[3]
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
REGISTER_SCRIPT = ROOT / "sta" / "register.tcl"
SDF_DIGITS = 4
# OpenSTA holds delays in single precision, so a printed half unit can land either way
SDF_ROUNDING = 0.6 * 10 ** -SDF_DIGITS
STA_TIMEOUT = 60       # seconds for one OpenSTA run, a hang guard only
MARKS = {"^": "rise", "v": "fall"}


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


# REGISTER PATH

def run_register_sta(path, libraries, cells, folder, command="sta"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilog, log = folder / f"{path.name}.v", folder / "sta.log"
    log.unlink(missing_ok=True)
    register_verilog(path, verilog)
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


def register_sta_delays(path, run, senses, time_scale, active="rise"):
    """Data arrival at the capturing D per launching QN edge, and the delay and slew of each stage."""
    results, messages = {}, []
    offset = 0.0 if active == "rise" else REGISTER_PERIOD * 1e-12 / time_scale / 2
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
        edges = [edge] + [item for net_edge in register_edges(senses, edge)[1:] for item in (net_edge, net_edge)]
        edges.insert(1, edge)
        for (pin, mark, _, _), want in zip(points, edges):
            if mark != want:
                messages.append(f"OpenSTA has a {mark} at {pin} for the {edge} QN edge, not a {want}")
        # Arrivals count from the clock's active edge at the port, so the first stage is the arrival at QN. The
        # clock rises at 0 and falls at half its period, where a falling-edge register launches.
        arrivals = [0.0] + [points[2 * k][2] - offset for k in range(len(path.logic) + 1)]
        stages = [arrivals[k + 1] - arrivals[k] for k in range(len(path.logic) + 1)]
        slews = [points[2 * k][3] * time_scale * 1e12 for k in range(len(path.logic) + 1)]
        results[edge] = {"edge": edge, "output_edge": points[-1][1], "delay_ps": points[-1][2] - offset,
                         "stages": stages,
                         "slews": slews}
    return results, messages
