import json
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from ... import logic
from ...files import write_file


ROOT = Path(__file__).resolve().parents[3]
CHARLIB_VENV = ROOT / ".venv-charlib"
# Python puts the driver's folder first on its path, so no module beside it may take the name of a package
# that CharLib imports (this one is not named charlib for that reason)
DRIVER = Path(__file__).with_name("charlib_driver.py")
ATTEMPTS = (                               # name, PySpice simulator, where bsimcmg.osdi is loaded
    ("shared", "ngspice-shared", "spiceinit"),
    ("subprocess", "ngspice-subprocess", "spiceinit"),
    ("subprocess_control", "ngspice-subprocess", "netlist"),
)
SECONDS_PER_SIMULATION = 120    # only against a hung simulator; the real limit is the count
TIME_UNITS = {1e-12: "ps", 1e-9: "ns"}
CAP_UNITS = {1e-15: "fF", 1e-12: "pF"}


class PeerError(Exception):
    pass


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
