import hashlib
import json
import math
import os
import re
import shutil
import signal
import statistics
import subprocess
import time
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import characterise, kit, logic, sets, shipped
from ..files import plain, write_file

ROOT = Path(__file__).resolve().parents[2]
CHARLIB_VENV = ROOT / ".venv-charlib"
DRIVER = Path(__file__).with_name("charlib_driver.py")

SCOPE = {"sample": ["INVx8_ASAP7_75t_R"]}   # CI cut (R12); any other set takes every cell
ATTEMPTS = (                               # name, PySpice simulator, where bsimcmg.osdi is loaded
    ("shared", "ngspice-shared", "spiceinit"),
    ("subprocess", "ngspice-subprocess", "spiceinit"),
    ("subprocess_control", "ngspice-subprocess", "netlist"),
)
BOUND_PCT = 5.0
BOUND_PS = 2.0
ONE_POINT_PCT = 10.0
SECONDS_PER_SIMULATION = 120    # only against a hung simulator; the real limit is the count
MATCH = 1e-6                    # relative tolerance when index values are matched
TIME_UNITS = {1e-12: "ps", 1e-9: "ns"}
CAP_UNITS = {1e-15: "fF", 1e-12: "pF"}
KINDS = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
         "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}
OTHER_EDGE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
              "fall_transition": "rise_transition"}


class PeerError(Exception):
    pass


def scope(set_name):
    """Cells of a set that CharLib runs on; its combinational harness takes no flip-flop."""
    return SCOPE.get(set_name) or [sets.full_name(cell, flavour) for cell, flavour in sets.SETS[set_name]
                                   if cell not in sets.REGISTERS]


def digest(result):
    return hashlib.sha256(json.dumps(result, sort_keys=True, default=str).encode()).hexdigest()


# CONFIGURATION

def charlib_function(expression):
    """A Liberty function in CharLib's syntax. Every operation gets its own parentheses, because CharLib
    evaluates the text with Python's eval after turning ~ into 'not', which binds looser than & and |."""
    tokens = logic._tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise PeerError(f"function '{expression}' ends too early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            return f"(~{primary()})"
        if token == "(":
            text = either()
            if take() != ")":
                raise PeerError(f"unbalanced parenthesis in '{expression}'")
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            text = token.upper()
        else:
            raise PeerError(f"CharLib cannot take '{token}' in '{expression}'")
        while peek() == "'":
            take()
            text = f"(~{text})"
        return text

    def both():
        text = primary()
        while peek() in ("*", "&") or (peek() is not None and peek() not in ("+", "|", "^", ")")):
            if peek() in ("*", "&"):
                take()
            text = f"({text}&{primary()})"
        return text

    def exclusive():
        text = both()
        while peek() == "^":
            take()
            text = f"({text}^{both()})"
        return text

    def either():
        text = exclusive()
        while peek() in ("+", "|"):
            take()
            text = f"({text}|{exclusive()})"
        return text

    text = either()
    if position != len(tokens):
        raise PeerError(f"trailing text in '{expression}'")
    return text


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def cell_first(text, cell):
    """The prepared netlist with the cell's own .subckt on top. CharLib takes the first .subckt line that
    holds the cell's name, and the PM_ subcircuits before it hold that name too."""
    head, blocks = [], []
    for line in text.splitlines(keepends=True):
        match = SUBCKT.match(line)
        if match:
            blocks.append((match.group(1), [line]))
        elif blocks:
            blocks[-1][1].append(line)
        else:
            head.append(line)
    own = [lines for name, lines in blocks if name.lower() == cell.lower()]
    if len(own) != 1:
        raise PeerError(f"the netlist holds {len(own)} .subckt blocks of {cell}")
    rest = [line for name, lines in blocks if name.lower() != cell.lower() for line in lines]
    return "".join(head + own[0] + rest)


def _one(values, what):
    if len(set(values)) != 1:
        raise PeerError(f"CharLib takes one {what}, the library gives {sorted(set(values))}")
    return values[0]


def thresholds(header):
    """CharLib's logic thresholds as shares of the supply. It takes one slew pair for both edges, and one
    delay threshold per edge that it uses for input and output alike."""
    pct = header.thresholds
    return {"low": _one([pct["slew_lower_threshold_pct_rise"], pct["slew_lower_threshold_pct_fall"]],
                        "lower slew threshold") / 100,
            "high": _one([pct["slew_upper_threshold_pct_rise"], pct["slew_upper_threshold_pct_fall"]],
                         "upper slew threshold") / 100,
            "low_to_high": _one([pct["input_threshold_pct_rise"], pct["output_threshold_pct_rise"]],
                                "rising delay threshold") / 100,
            "high_to_low": _one([pct["input_threshold_pct_fall"], pct["output_threshold_pct_fall"]],
                                "falling delay threshold") / 100}


def slew_span(header):
    """Our index slew over the length of CharLib's ramp. CharLib drives a linear ramp over the whole swing for
    the index value, so we give it our slew divided by this, which puts its slew thresholds exactly our slew
    apart."""
    levels = thresholds(header)
    return (levels["high"] - levels["low"]) * header.slew_derate


def _unit(scale, names, what):
    for known, name in names.items():
        if abs(scale - known) <= 1e-9 * known:
            return name
    raise PeerError(f"no CharLib spelling for a {what} unit of {scale:g}")


def base_grid(lib):
    """The shipped index of the cell's arcs, which CharLib takes once per cell."""
    grids = {}
    for pin in lib.outputs():
        for arc in pin.arcs:
            if arc.related_pin in {inp.name for inp in lib.inputs()} and "cell_rise" in arc.tables:
                table = arc.tables["cell_rise"]
                grids[(tuple(table.index_1), tuple(table.index_2))] = f"{pin.name} from {arc.related_pin}"
    if not grids:
        raise PeerError(f"{lib.cell} has no shipped arc with a grid")
    (slews, loads), first = next(iter(grids.items()))
    notes = [f"the shipped arc {where} has another grid; CharLib runs the grid of {first} on every arc"
             for where in list(grids.values())[1:]]
    return [float(s) for s in slews], [float(c) for c in loads], notes


def simulations_needed(lib, slews, loads):
    """One AC run per input and one transient per test vector and point; CharLib's test vectors are the
    sensitising side vectors of each input, each in both directions."""
    inputs = [pin.name for pin in lib.inputs()]
    vectors = sum(2 * len(logic.sensitise(pin.function, pin.name, related, inputs))
                  for pin in lib.outputs() for related in inputs
                  if any(arc.related_pin == related for arc in pin.arcs))
    return len(inputs) + vectors * len(slews) * len(loads)


def configuration(result, lib, model_file, spiceinit, folder, attempt):
    """Write CharLib's run folder for one cell and one attempt: config.yml, the netlist and .spiceinit."""
    name, simulator, osdi_through = attempt
    header = lib.header
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist_text = cell_first(Path(result["netlist"]).read_text(), result["cell"])
    if osdi_through == "netlist":
        # ngspice -s reads no .spiceinit, so this attempt loads the library from a control block
        osdi = spiceinit.split("\n")[0].split(None, 1)[1]
        netlist_text += f".control\npre_osdi {osdi}\npre_set num_threads=1\n.endc\n"
    netlist = folder / f"{result['cell']}.sp"
    netlist.write_text(netlist_text)
    (folder / ".spiceinit").write_text(spiceinit)

    slews, loads, notes = base_grid(lib)
    span = slew_span(header)
    charlib_slews = [float(f"{slew / span:.6g}") for slew in slews]
    power = next((n for n, kind in lib.pg_pins.items() if kind == "primary_power"), "VDD")
    ground = next((n for n, kind in lib.pg_pins.items() if kind == "primary_ground"), "VSS")
    levels = thresholds(header)
    settings = {
        "lib_name": f"charlib_{result['cell']}_{result['corner']}",
        "units": {"time": _unit(header.units["time"][0], TIME_UNITS, "time"), "voltage": "V",
                  "capacitive_load": _unit(header.units["capacitance"][0], CAP_UNITS, "capacitance")},
        "named_nodes": {"vdd": {"name": power, "voltage": header.nom_voltage},
                        "vss": {"name": ground, "voltage": 0.0}},
        "logic_thresholds": levels,
        "temperature": header.nom_temperature,
        "simulator": simulator,
        "results_dir": "results",
        "debug_dir": "debug",
        "nom_voltage": header.nom_voltage,
        "nom_temperature": header.nom_temperature,
    }
    settings.update({key: value for key, value in header.thresholds.items()})
    cell = {
        "netlist": str(netlist),
        "models": [str(model_file)],
        "inputs": [pin.name.upper() for pin in lib.inputs()],
        "outputs": [pin.name.upper() for pin in lib.outputs()],
        "functions": [f"{pin.name.upper()}={charlib_function(pin.function)}" for pin in lib.outputs()],
        "slews": charlib_slews,
        "loads": loads,
        "area": lib.area,
        "plots": "none",
    }
    write_file(folder / "config.yml", config_text({"settings": settings, "cells": {result["cell"].upper(): cell}}))
    return {"attempt": name, "simulator": simulator, "osdi_through": osdi_through, "folder": str(folder),
            "slews": slews, "charlib_slews": charlib_slews, "loads": loads, "slew_span": span,
            "supply": header.nom_voltage, "temperature": header.nom_temperature, "thresholds": levels,
            "functions": cell["functions"], "grid_notes": notes,
            "limit": simulations_needed(lib, slews, loads)}


def config_text(document):
    """CharLib's YAML, written as JSON. PyYAML reads a number in exponent form without a decimal point (1e-05)
    as text, so such a number is refused here."""
    text = json.dumps(document, indent=1)
    found = re.search(r"(?<![\w.])\d+[eE][-+]?\d+", text)
    if found:
        raise PeerError(f"the number {found.group(0)} would reach CharLib as text")
    return text


# RUNNING CHARLIB

def charlib_python():
    python = CHARLIB_VENV / "bin" / "python"
    if not python.exists():
        raise PeerError(f"no CharLib environment: {python} is missing (make venv-charlib)")
    return python


def run_attempt(folder, limit):
    """Run CharLib once through the driver. CharLib's own failure, a crash of its process and a hang are the
    attempt's outcome; a driver that ends without a record is our failure and raises."""
    folder = Path(folder)
    home = folder / "home"
    home.mkdir(exist_ok=True)
    (folder / "attempt.json").unlink(missing_ok=True)
    env = dict(os.environ, HOME=str(home), MPLBACKEND="Agg", MPLCONFIGDIR=str(home), OMP_NUM_THREADS="1")
    timeout = SECONDS_PER_SIMULATION * limit
    log = folder / "charlib.txt"
    with open(log, "w") as out:
        process = subprocess.Popen([str(charlib_python()), str(DRIVER), str(folder), "--limit", str(limit)],
                                   cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            return {"outcome": "failed", "error": f"no answer from CharLib after {timeout} s", "where": "timed out",
                    "liberty": [], "log": str(log)}
        except BaseException:
            process.kill()
            process.wait()
            raise
    record_path = folder / "attempt.json"
    if code < 0:
        return {"outcome": "failed", "error": f"the CharLib process ended by {signal.Signals(-code).name}",
                "where": "process", "liberty": [], "log": str(log), "log_tail": _tail(log)}
    if code != 0 or not record_path.exists():
        raise PeerError(f"the CharLib driver ended with exit {code} and no record; log {log}")
    try:
        record = json.loads(record_path.read_text())
    except ValueError as error:
        raise PeerError(f"garbled driver record {record_path}: {error}") from None
    record["log"] = str(log)
    return record


def _tail(path, count=20):
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return lines[-count:]


# READING LIBERTY

def _floats(value, where):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise PeerError(f"{where}: {error}") from None
    if not np.all(np.isfinite(array)):
        raise PeerError(f"{where}: a value is not finite")
    return array


def read_tables(path):
    """Every NLDM timing table of a Liberty file, in ps and fF, keyed by cell (upper case, as CharLib writes
    it), pin, related pin, when and table name. Whatever cannot be read in full raises."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise PeerError(f"cannot read {path}: {error}") from None
    except Exception as error:   # liberty-parser raises its own and lark's errors
        raise PeerError(f"{path} is not Liberty: {type(error).__name__}: {str(error)[:200]}") from None
    scales = {}
    for attribute, base in (("time_unit", "s"), ("capacitive_load_unit", "f")):
        value = library.get(attribute)
        if value is None:
            raise PeerError(f"{path}: no {attribute}")
        try:
            scales[attribute] = shipped._unit(value, attribute, base, str(path))[0]
        except shipped.ShippedError as error:
            raise PeerError(str(error)) from None
    to_ps = scales["time_unit"] / 1e-12
    to_ff = scales["capacitive_load_unit"] / 1e-15
    tables = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = timing.get("related_pin")
                when = timing.get("when")
                if related is None:
                    raise PeerError(f"{path}: {cell.args[0]}/{pin.args[0]} has a timing group without related_pin")
                related, when = shipped._text(related), "" if when is None else shipped._text(when)
                for name in KINDS:
                    for group in timing.get_groups(name):
                        where = f"{path}: {cell.args[0]}/{pin.args[0]} from {related} {name}"
                        try:
                            index_1 = _floats(group.get_array("index_1"), where).ravel() * to_ps
                            index_2 = _floats(group.get_array("index_2"), where).ravel() * to_ff
                            values = _floats(group.get_array("values"), where) * to_ps
                        except (KeyError, AttributeError, TypeError, ValueError) as error:
                            raise PeerError(f"{where}: {type(error).__name__} {error}") from None
                        if values.shape != (len(index_1), len(index_2)):
                            raise PeerError(f"{where}: values {values.shape} do not fit the index "
                                            f"{len(index_1)} x {len(index_2)}")
                        key = (shipped._text(cell.args[0]).upper(), shipped._text(pin.args[0]), related, when,
                               name)
                        if key in tables:
                            raise PeerError(f"{where}: the table appears twice")
                        tables[key] = (index_1, index_2, values)
    if not tables:
        raise PeerError(f"{path} holds no timing table")
    return tables


# COMPARISON

def _match(values, wanted):
    for index, value in enumerate(values):
        if abs(value - wanted) <= MATCH * max(abs(wanted), 1e-12):
            return index
    return None


def outside(difference_ps, difference_pct):
    return abs(difference_ps) > BOUND_PS and abs(difference_pct) > BOUND_PCT


def _label(key):
    return "/".join(part for part in key if part)


def compare(ours, theirs, slew_span=1.0):
    """Point by point over the tables that both hold, at the index points that both hold. Their slews are
    multiplied by slew_span to give ours. Tables that only one side holds, and grids that differ, are listed."""
    rows, grids = [], []
    for key in sorted(set(ours) & set(theirs)):
        our_slews, our_loads, our_values = ours[key]
        their_slews, their_loads, their_values = theirs[key]
        pairs_slew = [(i, _match(their_slews * slew_span, slew)) for i, slew in enumerate(our_slews)]
        pairs_load = [(j, _match(their_loads, load)) for j, load in enumerate(our_loads)]
        pairs_slew = [(i, k) for i, k in pairs_slew if k is not None]
        pairs_load = [(j, k) for j, k in pairs_load if k is not None]
        if len(pairs_slew) != len(our_slews) or len(pairs_load) != len(our_loads) or \
                len(their_slews) != len(our_slews) or len(their_loads) != len(our_loads):
            grids.append(f"{_label(key)}: ours {len(our_slews)} x {len(our_loads)}, theirs {len(their_slews)} x "
                         f"{len(their_loads)}, {len(pairs_slew)} x {len(pairs_load)} like points")
        points = []
        for i, k in pairs_slew:
            for j, m in pairs_load:
                mine, other = float(our_values[i, j]), float(their_values[k, m])
                difference = other - mine
                share = math.inf if mine == 0 else 100.0 * difference / abs(mine)
                points.append({"slew": float(our_slews[i]), "load": float(our_loads[j]), "ours": mine,
                               "theirs": other, "ps": difference, "pct": share})
        kind, edge = KINDS[key[4]]
        row = {"cell": key[0], "pin": key[1], "related": key[2], "when": key[3], "table": key[4], "kind": kind,
               "edge": edge, "points": len(points)}
        if points:
            worst_pct = max(points, key=lambda point: abs(point["pct"]))
            worst_ps = max(points, key=lambda point: abs(point["ps"]))
            row.update(median_pct=statistics.median(abs(point["pct"]) for point in points),
                       worst_pct=worst_pct["pct"], worst_pct_at=[worst_pct["slew"], worst_pct["load"]],
                       median_ps=statistics.median(abs(point["ps"]) for point in points),
                       worst_ps=worst_ps["ps"], worst_ps_at=[worst_ps["slew"], worst_ps["load"]],
                       outside=[point for point in points if outside(point["ps"], point["pct"])])
        row["values"] = points
        rows.append(row)
    return {"rows": rows, "grids": grids,
            "only_ours": [_label(key) for key in sorted(set(ours) - set(theirs))],
            "only_theirs": [_label(key) for key in sorted(set(theirs) - set(ours))]}


def compared_points(comparison):
    return sum(row["points"] for row in comparison["rows"])


# ONE POINT AGAINST A DIRECT RUN

def one_point_verdict(theirs, own, other):
    """CharLib's value against our direct run of the same table (own) and of the other edge (other). It holds
    within ONE_POINT_PCT of its own edge, and only when the other edge lies outside that bound, so that a
    swapped edge would have been seen."""
    own_pct = 100.0 * (theirs - own) / abs(own)
    other_pct = 100.0 * (theirs - other) / abs(other)
    if abs(other_pct) <= ONE_POINT_PCT:
        return False, own_pct, other_pct, (f"undecided: the other edge lies within {ONE_POINT_PCT:g} % as well, "
                                           "so a swapped edge would not be seen")
    if abs(own_pct) > ONE_POINT_PCT:
        return False, own_pct, other_pct, f"misses our direct run by {own_pct:+.1f} %"
    return True, own_pct, other_pct, f"within {ONE_POINT_PCT:g} % of our direct run ({own_pct:+.1f} %)"


def pick_point(comparison):
    """The like point and table where our own two edges differ most, so that a swapped edge shows."""
    best = None
    rows = {(row["pin"], row["related"], row["when"], row["table"]): row for row in comparison["rows"]}
    for (pin, related, when, table), row in rows.items():
        if when or row["points"] == 0:
            continue
        partner = rows.get((pin, related, when, OTHER_EDGE[table]))
        if partner is None:
            continue
        for point in row["values"]:
            other = next((p for p in partner["values"] if p["slew"] == point["slew"]
                          and p["load"] == point["load"]), None)
            if other is None:
                continue
            spread = abs(point["ours"] - other["ours"]) / min(abs(point["ours"]), abs(other["ours"]))
            if best is None or spread > best[0]:
                best = (spread, pin, related, table, point)
    return best


def one_point(result, comparison, folder, cache):
    """Run our own deck at one point of CharLib's tables and judge CharLib's value there."""
    found = pick_point(comparison)
    if found is None:
        return {"passed": False, "detail": "no like point with both edges to run"}
    _, pin, related, table, point = found
    job = characterise.make_job(result["base"], result["flavour"], result["corner"], folder, cache)
    states = [state for state in characterise.arc_states(job)
              if state.state.output == pin and state.state.related == related]
    if len(states) != 1:
        return {"passed": False, "detail": f"{pin} from {related} has {len(states)} states; CharLib writes "
                "the worst of them, which one run cannot stand for"}
    (values, reason), = characterise.measure(job, [(states[0], point["slew"], point["load"])], "peer point")
    if values is None:
        return {"passed": False, "detail": f"our direct run failed: {reason}"}
    passed, own_pct, other_pct, detail = one_point_verdict(point["theirs"], values[table], values[OTHER_EDGE[table]])
    return {"passed": passed, "detail": detail, "pin": pin, "related": related, "table": table,
            "slew": point["slew"], "load": point["load"], "charlib": point["theirs"], "direct": values[table],
            "direct_other": values[OTHER_EDGE[table]], "error_pct": own_pct, "other_pct": other_pct}


# SPEED

def own_speed(result, folder):
    """Our base grid of the cell from an empty cache, for the speed beside CharLib's."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    job = characterise.make_job(result["base"], result["flavour"], result["corner"], folder, folder / "cache")
    started = time.monotonic()
    grids = characterise.base_grids(job, characterise.arc_states(job))
    wall = time.monotonic() - started
    failed = sum(len(grid.failures) for grid in grids)
    edges = 2 * job.cost.points
    return {"points": job.cost.points, "edges": edges, "failed": failed, "core_seconds": job.cost.core_seconds,
            "wall_seconds": wall, "seconds_per_edge": wall / edges if edges else None,
            "core_seconds_per_edge": job.cost.core_seconds / edges if edges else None}


def charlib_speed(attempts):
    """Seconds per simulated edge of the attempt that finished the most runs. An attempt that failed part way
    covers the whole grid only where its finished transients hold every point in both directions."""
    best = None
    for attempt in attempts:
        simulations = attempt.get("simulations") or {}
        edges = (simulations.get("by_analysis") or {}).get("transient", 0)
        finished = simulations.get("returned", 0)
        edges_finished = edges - (simulations.get("started", 0) - finished)
        if edges and (best is None or finished > best["finished"]):
            best = {"attempt": attempt["attempt"], "edges": edges, "finished": finished,
                    "started": simulations.get("started", 0), "wall_seconds": attempt["wall_seconds"],
                    "core_seconds": attempt["core_seconds"], "seconds_per_edge": attempt["wall_seconds"] / edges,
                    "core_seconds_per_edge": attempt["core_seconds"] / edges,
                    "whole_grid": edges_finished >= 2 * len(attempt.get("slews", [])) * len(attempt.get("loads", []))}
    return best


# ONE CELL

def study_cell(result, build, cache):
    name, corner = result["cell"], result["corner"]
    folder = Path(build) / "peer" / f"{name}.{corner}"
    lib = shipped.read_cell(result["shipped"], name)
    model_file, spiceinit = kit.model_file(corner), kit.spiceinit_text()
    record = {"cell": name, "corner": corner, "digest": digest(result), "attempts": [],
              "load_average": list(os.getloadavg())}

    for attempt in ATTEMPTS:
        configured = configuration(result, lib, model_file, spiceinit, folder / attempt[0], attempt)
        outcome = run_attempt(folder / attempt[0], configured["limit"])
        record["attempts"].append(configured | outcome)
        if outcome["outcome"] == "wrote":
            break
    record["speed"] = {"charlib": charlib_speed(record["attempts"]), "ours": own_speed(result, folder / "own")}
    record["load_average_after"] = list(os.getloadavg())

    written = next((attempt for attempt in record["attempts"] if attempt["outcome"] == "wrote"), None)
    if written is None:
        record["passed"] = False
        return record
    ours_path = Path(build) / "lib" / corner / f"{name}.lib"
    if not ours_path.exists():
        record.update(passed=False, comparison={"error": f"our library {ours_path} was not written"})
        return record
    try:
        comparison = compare(read_tables(ours_path), read_tables(written["liberty"][0]), written["slew_span"])
    except PeerError as error:
        record.update(passed=False, comparison={"error": str(error)})
        return record
    record["comparison"] = comparison
    record["one_point"] = one_point(result, comparison, folder / "direct", cache)
    record["passed"] = compared_points(comparison) > 0 and record["one_point"]["passed"]
    return record


def failure_text(record):
    """CharLib's error on each back end, or what else kept the cell from a comparison."""
    if record.get("passed"):
        return ""
    texts = []
    for attempt in record["attempts"]:
        simulations = attempt.get("simulations") or {}
        count = (f", {simulations.get('started', 0)} of {attempt['limit']} simulations started and "
                 f"{simulations.get('returned', 0)} finished" if simulations else "")
        texts.append(f"{attempt['attempt']}: {short_error(attempt['error'])} in {attempt.get('where')}{count}")
    if "comparison" in record and "error" in record["comparison"]:
        texts.append(record["comparison"]["error"])
    if "one_point" in record and not record["one_point"]["passed"]:
        texts.append("one point: " + record["one_point"]["detail"])
    return "; ".join(texts)


# THE SET

def chosen(set_name, results):
    """The job records of the set's scope; a missing one, or no CharLib environment, stops the study."""
    charlib_python()
    wanted = scope(set_name)
    found = [result for result in results if result["cell"] in wanted and "states" in result]
    missing = sorted(set(wanted) - {result["cell"] for result in found})
    if missing:
        raise PeerError(f"no usable job record of {', '.join(missing)}")
    return found


def study_job(args):
    result, build, cache = args
    return study_cell(result, build, cache)


def write(records, build, set_name, run):
    study = {"set": set_name, "run": run, "scope": scope(set_name), "ci_cut": set_name in SCOPE,
             "cells": {f"{record['cell']}/{record['corner']}": record for record in records}}
    write_file(Path(build) / "peer.json", json.dumps(study, indent=1, default=plain))
    write_file(Path(build) / "reports" / "peer.md", markdown(study))
    return study


def load(path):
    """The study's record, or None where there is none; a garbled record raises."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        study = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PeerError(f"cannot read the CharLib record {path}: {error}") from None
    if not (isinstance(study, dict) and isinstance(study.get("cells"), dict) and isinstance(study.get("set"), str)):
        raise PeerError(f"{path}: the CharLib record holds no cells")
    for tail, record in study["cells"].items():
        if not (isinstance(record, dict) and isinstance(record.get("passed"), bool) and record.get("attempts")):
            raise PeerError(f"{path}: the record of {tail} is garbled")
    return study


# REPORT

def _one_line(text, length=240):
    text = " ".join(str(text).split())
    return text if len(text) <= length else text[:length - 3] + "..."


def short_error(text, length=240):
    """An exception on one line: its first line and the lines of ngspice's output that say what went wrong."""
    lines = [line.strip() for line in str(text).splitlines() if line.strip()]
    if not lines:
        return ""
    telling = list(dict.fromkeys(line for line in lines[1:] if re.search(r"error|unknown|unable", line, re.IGNORECASE)))
    return _one_line(" ".join(lines[:1] + telling[:3]), length)


def _number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}g}"


def speed_ratio(record, figure="seconds_per_edge"):
    speed = record.get("speed") or {}
    charlib, ours = speed.get("charlib"), speed.get("ours")
    if not charlib or not charlib.get("whole_grid") or not ours or not ours.get(figure):
        return None
    return charlib[figure] / ours[figure]


def summary_lines(study):
    lines = []
    for tail, record in study["cells"].items():
        outcome = "compared" if record["passed"] else "FAILED"
        wall, core = speed_ratio(record), speed_ratio(record, "core_seconds_per_edge")
        lines.append(f"{tail}: {outcome}" + (f", {failure_text(record)}" if not record["passed"] else
                                             f", {compared_points(record['comparison'])} like points")
                     + ("" if wall is None else f"; CharLib takes {wall:.2f} times our wall time and {core:.2f} "
                        "times our core-seconds per simulated edge"))
    return lines


def markdown(study):
    versions = next((attempt.get("versions") for record in study["cells"].values()
                     for attempt in record["attempts"] if attempt.get("versions")), None) or {}
    cut = ("CI's cut of the sample (R12 of the design review), INVx8_R over its base grid" if study["ci_cut"]
           else f"every cell of the {study['set']} set over its base grid")
    lines = ["# CharLib as a peer", "",
             f"Run: {study['run']}. CharLib {versions.get('charlib')} with PySpice {versions.get('PySpice')}, "
             f"numpy {versions.get('numpy')} and liberty-parser {versions.get('liberty-parser')} in "
             f"`.venv-charlib`, on {cut}. Every back end that CharLib and PySpice offer is tried in turn until one "
             "writes a Liberty file.", ""]

    lines += ["## Attempts", "",
              "| cell | attempt | bsimcmg.osdi loaded by | outcome | simulations started / finished / needed "
              "| wall s | error | stopped in |", "|---|---|---|---|---|---|---|---|"]
    for tail, record in study["cells"].items():
        for attempt in record["attempts"]:
            simulations = attempt.get("simulations") or {}
            loaded = ".spiceinit" if attempt["osdi_through"] == "spiceinit" else "pre_osdi in the netlist"
            lines.append(f"| {tail} | {attempt['attempt']} ({attempt['simulator']}) | {loaded} | "
                         f"{attempt['outcome']} | {simulations.get('started', '-')} / "
                         f"{simulations.get('returned', '-')} / {attempt['limit']} | "
                         f"{_number(attempt.get('wall_seconds'))} | "
                         f"{'' if attempt['outcome'] == 'wrote' else short_error(attempt['error']).replace('|', '/')} | "
                         f"{attempt.get('where') or ''}"
                         + (f" ({attempt['innermost']})" if attempt.get("innermost") else "") + " |")
    lines.append("")
    for tail, record in study["cells"].items():
        for attempt in record["attempts"]:
            printed = attempt.get("printed_measures") or {}
            transient = ((attempt.get("simulations") or {}).get("by_analysis") or {}).get("transient", 0)
            if printed and attempt["outcome"] != "wrote":
                lines.append(f"On {tail}, attempt {attempt['attempt']}, ngspice printed "
                             + ", ".join(f"{name} {count} times" for name, count in printed.items())
                             + f" over {transient} transient runs before CharLib stopped, so the device model "
                             "loaded and the runs finished; CharLib stopped while reading the measures back.")
    lines.append("")

    lines += ["## Configuration", "",
              "CharLib gets the prepared netlist with the cell's own `.subckt` moved first, the kit's model card "
              "by `.include`, and `.spiceinit` with the OSDI library and one thread in its run folder. Cell and pin "
              "names are given in capitals, as CharLib compares them that way. Where CharLib cannot take what we "
              "use, it runs its own method:", "",
              "- Input: CharLib drives a linear ramp over the whole swing for its index value, so it is given our "
              "slew divided by the share of the swing between the slew thresholds, and its index is mapped back "
              "before points are matched. Our decks use the shipped driver waveform, whose tail is slower.",
              "- Side states: CharLib takes none. It runs every sensitising vector of the function, in both "
              "directions, and writes for each arc and edge the one with the greatest mean delay, without `when`. "
              "It is compared with our timing group without `when`, which for several states is the slowest "
              "value at each point.",
              "- Other outputs: CharLib leaves every output but the measured one unloaded, where we load them all.",
              "- Solver and step: CharLib's decks have no KLU option and take its own step, a quarter of the least "
              "slew, and its own stop time.", "",
              "| cell | supply V | temperature C | slew thresholds | delay thresholds rise / fall | our slews (ps) "
              "| CharLib's slews | loads (fF) | functions |", "|---|---|---|---|---|---|---|---|---|"]
    for tail, record in study["cells"].items():
        first = record["attempts"][0]
        levels = first["thresholds"]
        lines.append(f"| {tail} | {first['supply']:g} | {first['temperature']:g} | {levels['low']:g}, "
                     f"{levels['high']:g} | {levels['low_to_high']:g} / {levels['high_to_low']:g} | "
                     f"{', '.join(f'{s:g}' for s in first['slews'])} | "
                     f"{', '.join(f'{s:g}' for s in first['charlib_slews'])} | "
                     f"{', '.join(f'{c:g}' for c in first['loads'])} | {'; '.join(first['functions'])} |")
        for note in first["grid_notes"]:
            lines.append(f"\n{tail}: {note}.")
    lines.append("")

    lines += ["## Table differences", ""]
    compared = [(tail, record) for tail, record in study["cells"].items() if "rows" in record.get("comparison", {})]
    if not compared:
        lines += ["No table was compared, because CharLib wrote no Liberty file on any back end. The comparison "
                  "has failed with CharLib's error above.", ""]
    else:
        lines += [f"CharLib minus ours at each like point; a point is outside when it differs by more than "
                  f"{BOUND_PCT:g} % and more than {BOUND_PS:g} ps.", "",
                  "| cell | pin | related | when | table | points | median % | worst % | median ps | worst ps "
                  "| outside |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for tail, record in compared:
            for row in record["comparison"]["rows"]:
                if not row["points"]:
                    lines.append(f"| {tail} | {row['pin']} | {row['related']} | {row['when']} | {row['table']} | 0 "
                                 "| - | - | - | - | - |")
                    continue
                lines.append(f"| {tail} | {row['pin']} | {row['related']} | {row['when']} | {row['table']} | "
                             f"{row['points']} | {row['median_pct']:.2f} | {row['worst_pct']:+.2f} | "
                             f"{row['median_ps']:.2f} | {row['worst_ps']:+.2f} | {len(row['outside'])} |")
            comparison = record["comparison"]
            for text in comparison["grids"]:
                lines.append(f"\nGrid differs: {text}.")
            if comparison["only_ours"]:
                lines.append(f"\nOnly in ours: {', '.join(comparison['only_ours'])}.")
            if comparison["only_theirs"]:
                lines.append(f"\nOnly in CharLib's: {', '.join(comparison['only_theirs'])}.")
        lines.append("")
        lines += ["## One point against a direct run", ""]
        for tail, record in compared:
            point = record.get("one_point", {})
            if "table" in point:
                lines.append(f"{tail} {point['pin']} from {point['related']} {point['table']} at {point['slew']:g} ps "
                             f"and {point['load']:g} fF: CharLib {point['charlib']:.4g} ps, our direct run "
                             f"{point['direct']:.4g} ps and {point['direct_other']:.4g} ps on the other edge; "
                             f"{point['detail']}.")
            else:
                lines.append(f"{tail}: {point.get('detail', 'not run')}.")
        lines.append("")

    lines += ["## Speed", "",
              "Both from an empty cache in the same run on the same machine, one after the other. CharLib "
              "simulates one input edge per run; each of our runs holds both edges of a point.", "",
              "| cell | simulator | simulated edges | wall s | core-s | wall s per edge | core-s per edge "
              "| load average before / after |",
              "|---|---|---|---|---|---|---|---|"]
    for tail, record in study["cells"].items():
        speed = record.get("speed") or {}
        load = f"{record['load_average'][0]:.1f} / {record.get('load_average_after', [math.nan])[0]:.1f}"
        charlib, ours = speed.get("charlib"), speed.get("ours")
        if charlib:
            part = "" if charlib.get("whole_grid") else ", part of one vector's grid"
            lines.append(f"| {tail} | CharLib, {charlib['attempt']} ({charlib['finished']} of {charlib['started']} "
                         f"runs finished{part}) | {charlib['edges']} | {charlib['wall_seconds']:.1f} | "
                         f"{charlib['core_seconds']:.1f} | {charlib['seconds_per_edge']:.3f} | "
                         f"{charlib['core_seconds_per_edge']:.3f} | {load} |")
        else:
            lines.append(f"| {tail} | CharLib | no transient run | - | - | - | - | {load} |")
        if ours:
            lines.append(f"| {tail} | ours, base grid | {ours['edges']} | {ours['wall_seconds']:.1f} | "
                         f"{ours['core_seconds']:.1f} | {_number(ours['seconds_per_edge'])} | "
                         f"{_number(ours['core_seconds_per_edge'])} | {load} |")
        wall, core = speed_ratio(record), speed_ratio(record, "core_seconds_per_edge")
        if wall is not None:
            lines.append(f"\n{tail}: CharLib takes {wall:.2f} times our wall time and {core:.2f} times our "
                         "core-seconds per simulated edge.\n")
    return "\n".join(lines).rstrip() + "\n"
