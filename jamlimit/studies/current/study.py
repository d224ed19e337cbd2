import hashlib
import json
import math
import os
import re
import tomllib
from pathlib import Path

from .. import sets, shipped
from ..files import plain, write_file

EDGES = ("rise", "fall")
NAMES = ("peak", "charge", "square")
UNITS = {"peak": "A", "charge": "C", "square": "A^2 s"}
TOGGLE_HZ = 1e9       # rate of the report's RMS when no rule file names one
DENSITY_UNITS = {"mA/um": 1e-3, "mA/\u00b5m": 1e-3, "mA/\u03bcm": 1e-3}     # to A per um of width
RATE_UNITS = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9}
CELL_LEF = "asap7sc7p5t_28_{flavour}_1x_*.lef"
TECH_LEF = "asap7_tech_*.lef"


class CurrentError(Exception):
    pass


def digest(result):
    """Content of a job record, so that a study of an older record is known as such."""
    return hashlib.sha256(json.dumps(result, sort_keys=True, default=str).encode()).hexdigest()


def rms(square, rate):
    """RMS current at a toggle rate with one rise and one fall a period, from the summed squared integrals."""
    return math.sqrt(rate * square)


def fitting_rate(edges):
    """Highest toggle rate at which both edges fit into one period, each taken as a pulse of its own charge and
    squared integral (width Q²/∫i² dt)."""
    return 1 / sum(edges[edge]["charge"] ** 2 / edges[edge]["square"] for edge in EDGES)


# RULE FILE

_HEADER = re.compile(r"^\s*\[\s*([^\[\]]+?)\s*\]")
_ASSIGN = re.compile(r"^\s*((?:[A-Za-z0-9_-]+|\"[^\"]*\"|'[^']*')"
                     r"(?:\s*\.\s*(?:[A-Za-z0-9_-]+|\"[^\"]*\"|'[^']*'))*)\s*=")
_QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*")


def _parts(text):
    return tuple(part.strip().strip("\"'") for part in text.split("."))


def _key_lines(text):
    """Line of each table header and key of a TOML text, by dotted path; the first definition wins."""
    found, table = {}, ()
    for number, line in enumerate(text.splitlines(), 1):
        header = _HEADER.match(line)
        if header:
            table = _parts(header.group(1))
            found.setdefault(table, number)
            continue
        assign = _ASSIGN.match(line)
        if assign:
            found.setdefault(table + _parts(assign.group(1)), number)
    return found


def _line(lines, path):
    while path:
        if path in lines:
            return lines[path]
        path = path[:-1]
    return 1


class _Reader:
    def __init__(self, path, text):
        self.path = path
        self.lines = _key_lines(text)

    def fail(self, key, message):
        raise CurrentError(f"{self.path}:{_line(self.lines, key)}: {message}")

    def known(self, table, allowed, key=()):
        for name in table:
            if name not in allowed:
                self.fail(key + (name,), f"unknown key {'.'.join(key + (name,))}; known here: "
                          + ", ".join(sorted(allowed)))

    def table(self, parent, name, key=()):
        if name not in parent:
            self.fail(key, f"no [{'.'.join(key + (name,))}] table")
        if not isinstance(parent[name], dict):
            self.fail(key + (name,), f"{'.'.join(key + (name,))} is not a table")
        return parent[name]

    def quantity(self, table, key, units):
        dotted = ".".join(key)
        if key[-1] not in table:
            self.fail(key[:-1], f"no {dotted}")
        value = table[key[-1]]
        example = next(iter(units))
        if isinstance(value, bool) or not isinstance(value, (str, int, float)):
            self.fail(key, f"{dotted} must be a number and a unit, as \"1 {example}\"")
        if not isinstance(value, str):
            self.fail(key, f"{dotted} = {value} has no unit; write it as \"{value} {example}\"")
        match = _QUANTITY.fullmatch(value)
        if not match:
            self.fail(key, f"{dotted} = {value!r} is not a number and a unit")
        number, unit = float(match.group(1)), match.group(2)
        if not unit:
            self.fail(key, f"{dotted} = {value!r} has no unit; write it as \"{value.strip()} {example}\"")
        if unit not in units:
            self.fail(key, f"{dotted}: unit {unit!r} is not one of {', '.join(units)}")
        if not (math.isfinite(number) and number > 0):
            self.fail(key, f"{dotted} = {value!r} is not positive")
        return number * units[unit]


def read_rules(path):
    """The group's current-density rule file; every fault names its line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CurrentError(f"cannot read the rule file {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"line (\d+)", str(error))
        raise CurrentError(f"{path}:{found.group(1) if found else 1}: not a TOML file: {error}") from None
    reader = _Reader(path, text)

    reader.known(data, {"toggle_rate", "source", "layers"})
    source = reader.table(data, "source")
    reader.known(source, {"title", "section"}, ("source",))
    for name in ("title", "section"):
        if not isinstance(source.get(name), str) or not source[name].strip():
            reader.fail(("source", name) if name in source else ("source",),
                        f"source.{name} must name the group's document")
    rate = reader.quantity(data, ("toggle_rate",), RATE_UNITS)

    layers = reader.table(data, "layers")
    if not layers:
        reader.fail(("layers",), "no layer is given")
    found = {}
    for name, entry in layers.items():
        key = ("layers", name)
        if not isinstance(entry, dict):
            reader.fail(key, f"layers.{name} is not a table")
        reader.known(entry, {"peak", "rms"}, key)
        found[name] = {"peak": reader.quantity(entry, key + ("peak",), DENSITY_UNITS),
                       "rms": reader.quantity(entry, key + ("rms",), DENSITY_UNITS),
                       "written": {"peak": entry["peak"], "rms": entry["rms"]}, "line": _line(reader.lines, key)}
    return {"file": str(path), "source": {"title": source["title"].strip(), "section": source["section"].strip()},
            "toggle_rate_hz": rate, "toggle_rate": data["toggle_rate"], "layers": found}


def check_layers(cells, rules):
    """Every routing layer that an output pin has shapes on must have limits."""
    used = {}
    for cell in cells:
        for pin, layers in cell["widths"].items():
            for layer, width in layers.items():
                if width["type"] == "ROUTING":
                    used.setdefault(layer, []).append(f"{cell['cell']}/{pin}")
    missing = sorted(set(used) - set(rules["layers"]))
    if missing:
        given = ", ".join(f"{name} (line {entry['line']})" for name, entry in rules["layers"].items())
        raise CurrentError(f"{rules['file']}: no limits for layer " + "; ".join(
            f"{layer}, which {', '.join(used[layer])} use" for layer in missing) + f"; the file gives {given}")


# LEF

def lef_folder(kit="asap7"):
    if kit != "asap7":
        raise CurrentError(f"no LEF known for kit '{kit}'")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise CurrentError("FLOW_HOME is not set, cannot find the asap7 LEF folder")
    folder = Path(home) / "platforms" / "asap7" / "lef"
    if not folder.is_dir():
        raise CurrentError(f"FLOW_HOME={home} holds no asap7 LEF: {folder} does not exist")
    return folder


def _one(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise CurrentError(f"{folder} holds {len(found)} files named {pattern}, not one")
    return found[0]


def cell_lef(folder, flavour):
    return _one(folder, CELL_LEF.format(flavour=flavour))


def tech_lef(folder):
    return _one(folder, TECH_LEF)


def layer_types(path):
    """Type of every layer that a technology LEF defines (ROUTING, CUT, ...)."""
    types, layer = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == "LAYER" and not line[:1].isspace():
            layer = words[1]
        elif layer and len(words) >= 2 and words[0] == "TYPE":
            types.setdefault(layer, words[1])
        elif layer and words == ["END", layer]:
            layer = None
    if not types:
        raise CurrentError(f"{path} defines no layer")
    return types


_RECT = re.compile(r"RECT\s+(?:MASK\s+\d+\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;")


def pin_shapes(path, cell):
    """Direction and rectangles (width and height in um, with their lines) per layer of every pin of one macro.
    A shape that is not a RECT is refused, because its width is not read."""
    lines = Path(path).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.split() == ["MACRO", cell]), None)
    if start is None:
        raise CurrentError(f"{path} has no MACRO {cell}")
    pins, pin, port, layer = {}, None, False, None
    for index in range(start + 1, len(lines)):
        number, text = index + 1, lines[index].split("#", 1)[0].strip()
        words = text.split()
        if not words:
            continue
        if words == ["END", cell]:
            return pins
        if pin is None:
            if words[0] == "PIN" and len(words) == 2:
                pin = words[1]
                pins[pin] = {"direction": None, "layers": {}, "line": number}
            continue
        if words == ["END", pin]:
            pin, port, layer = None, False, None
        elif not port:
            if words[0] == "DIRECTION" and len(words) >= 2:
                pins[pin]["direction"] = words[1].rstrip(";")
            elif words[0] == "PORT":
                port = True
        elif words == ["END"]:
            port, layer = False, None
        elif words[0] == "LAYER" and len(words) >= 2:
            layer = words[1].rstrip(";")
        elif words[0] == "RECT" and layer and (match := _RECT.fullmatch(text)):
            left, bottom, right, top = (float(value) for value in match.groups())
            # Rounded to 1e-6 um, so that coordinates on the LEF grid give exact widths
            pins[pin]["layers"].setdefault(layer, []).append((round(abs(right - left), 6), round(abs(top - bottom), 6),
                                                              number))
        else:
            raise CurrentError(f"{path}:{number}: pin {pin} of {cell}: cannot read {text!r}")
    raise CurrentError(f"{path}: MACRO {cell} has no END")


def output_widths(path, cell, outputs, types):
    """Narrowest width of each output pin's shapes on each of its layers, in um; a pin with no shape fails."""
    pins = pin_shapes(path, cell)
    found = {}
    for name in outputs:
        pin = pins.get(name)
        if pin is None:
            raise CurrentError(f"{path}: MACRO {cell} has no PIN {name}")
        if pin["direction"] != "OUTPUT":
            raise CurrentError(f"{path}:{pin['line']}: pin {name} of {cell} is {pin['direction']}, not OUTPUT")
        if not pin["layers"]:
            raise CurrentError(f"{path}:{pin['line']}: output pin {name} of {cell} has no shape")
        found[name] = {}
        for layer, shapes in pin["layers"].items():
            width, line = min((min(across, along), line) for across, along, line in shapes)
            if layer not in types:
                raise CurrentError(f"{path}:{line}: layer {layer} of pin {name} is not in the technology LEF")
            if width <= 0:
                raise CurrentError(f"{path}:{line}: a shape of pin {name} of {cell} on {layer} has no width")
            found[name][layer] = {"width_um": width, "shapes": len(shapes), "line": line, "type": types[layer]}
    return found


# PER PIN

def _greatest(candidates):
    """The first of the largest; none for no candidate."""
    return max(candidates, key=lambda item: item["value"]) if candidates else None


def pin_currents(result, pin, vdd, cap_scale):
    """Greatest peak and greatest sum of the squared integrals of both edges over every state and point of the
    pin's grid, the same over the direct runs at max_capacitance, and the least share of C_L·V_DD counted."""
    states = [state for state in result.get("states", []) if state.get("output") == pin]
    problems = [] if states else [f"{pin}: no arc state in the job record"]
    peaks, squares, shares = [], [], []
    points = 0
    for state in states:
        label = state["state"]
        currents = state.get("currents")
        if not currents:
            problems.append(f"{pin} {label}: no current record")
            continue
        failures = currents.get("failures", {})
        problems += [f"{pin} {label} at {key}: {reason}" for key, reason in sorted(failures.items())]
        for i, slew in enumerate(state["slews"]):
            for j, load in enumerate(state["loads"]):
                try:
                    values = {edge: {name: currents[edge][name][i][j] for name in NAMES} for edge in EDGES}
                except (KeyError, IndexError, TypeError):
                    problems.append(f"{pin} {label}: the current record does not match the grid")
                    break
                if any(value is None for edge in EDGES for value in values[edge].values()):
                    if f"{slew:g}/{load:g}" not in failures:
                        problems.append(f"{pin} {label} at {slew:g}/{load:g}: no current and no reason")
                    continue
                points += 1
                share = {edge: abs(values[edge]["charge"]) / (load * cap_scale * vdd) for edge in EDGES}
                for edge in EDGES:
                    where = {"state": label, "edge": edge, "slew": slew, "load": load}
                    peaks.append(dict(where, value=abs(values[edge]["peak"]), signed=values[edge]["peak"]))
                    shares.append(dict(where, value=share[edge]))
                squares.append({"state": label, "slew": slew, "load": load,
                                "value": values["rise"]["square"] + values["fall"]["square"],
                                "rise": values["rise"]["square"], "fall": values["fall"]["square"],
                                "fitting_rate_hz": fitting_rate(values),
                                "charge_share": min(share.values())})
    least_share = min(shares, key=lambda item: item["value"]) if shares else None
    record = {"pin": pin, "states": len(states), "points": points, "peak": _greatest(peaks),
              "square": _greatest(squares), "least_charge_share": least_share,
              "at_limit": _at_limit(result, pin, states, problems), "problems": problems}
    if not points:
        problems.append(f"{pin}: no point with a current record")
    return record


def _at_limit(result, pin, states, problems):
    limit = result.get("limits", {}).get(pin, {})
    if "max_capacitance" not in limit:
        problems.append(f"{pin}: no max_capacitance ({limit.get('error', 'no limit record')})")
        return None
    runs = limit.get("verification", {}).get("currents")
    if runs is None:
        problems.append(f"{pin}: no current record of the direct runs at max_capacitance")
        return None
    slew, load = limit["slew"], limit["max_capacitance"]
    peaks, squares = [], []
    for state in states:
        label = state["state"]
        found = runs.get(label)
        if found is None or "failed" in found:
            problems.append(f"{pin} {label} at max_capacitance: "
                            + ("no current record" if found is None else found["failed"]))
            continue
        for edge in EDGES:
            peaks.append({"state": label, "edge": edge, "slew": slew, "load": load,
                          "value": abs(found[edge]["peak"]), "signed": found[edge]["peak"]})
        squares.append({"state": label, "slew": slew, "load": load,
                        "value": found["rise"]["square"] + found["fall"]["square"],
                        "rise": found["rise"]["square"], "fall": found["fall"]["square"],
                        "fitting_rate_hz": fitting_rate(found)})
    return {"slew": slew, "load": load, "peak": _greatest(peaks), "square": _greatest(squares)}


def judged_figures(entry):
    """The pin's greatest peak and squared sum over its grid and its runs at max_capacitance."""
    at_limit = entry.get("at_limit") or {}
    peak = _greatest([item for item in (entry.get("peak"), at_limit.get("peak")) if item])
    square = _greatest([item for item in (entry.get("square"), at_limit.get("square")) if item])
    return peak, square


def judge(peak, square, width_um, limits, rate):
    """One pin on one layer: the peak and the RMS at the rule's rate against density times width, and the
    highest toggle rate at which the RMS limit still holds."""
    peak_limit = limits["peak"] * width_um
    rms_limit = limits["rms"] * width_um
    found = rms(square, rate)
    return {"peak": peak, "peak_limit": peak_limit, "rms": found, "rms_limit": rms_limit,
            "highest_rate_hz": rms_limit ** 2 / square, "share_pct": 100 * max(peak / peak_limit, found / rms_limit),
            "passed": peak <= peak_limit and found <= rms_limit}


def judge_cell(cell, rules):
    judged = {}
    for pin, entry in cell["pins"].items():
        rows = judged.setdefault(pin, [])
        peak, square = judged_figures(entry)
        widths = cell["widths"].get(pin)
        if not widths or peak is None or square is None:
            rows.append({"layer": "unjudged", "judged": True, "passed": False,
                         "detail": "not judged: " + ("no width from the LEF" if not widths else "no current")})
            continue
        for layer, width in sorted(widths.items()):
            if width["type"] != "ROUTING":
                rows.append({"layer": layer, "judged": False, "width_um": width["width_um"],
                             "detail": f"{layer} is a {width['type'].lower()} layer, which a limit per um of width "
                                       "does not fit"})
                continue
            found = judge(peak["value"], square["value"], width["width_um"], rules["layers"][layer],
                          rules["toggle_rate_hz"])
            rows.append(dict(found, layer=layer, judged=True, width_um=width["width_um"], peak_at=peak,
                             square_at=square, fitting_rate_hz=square.get("fitting_rate_hz")))
    return judged


# SET

def study_cell(result, folder, types):
    record = {"cell": result["cell"], "corner": result["corner"], "digest": digest(result),
              "job_run": result.get("run"), "final_pass": result.get("final_pass"), "pins": {}, "widths": {},
              "problems": []}
    if "states" not in result:
        record["problems"].append("the job record holds no grid: " + "; ".join(result.get("errors", [])))
        return record
    try:
        lib = shipped.read_cell(result["shipped"], result["cell"])
    except (shipped.ShippedError, OSError, KeyError) as error:
        record["problems"].append(f"cannot read the shipped header: {error}")
        return record
    header = lib.header
    record.update(vdd=header.nom_voltage, time_scale=header.units["time"][0],
                  cap_scale=header.units["capacitance"][0])
    outputs = [pin.name for pin in lib.outputs()]
    for pin in outputs:
        entry = pin_currents(result, pin, header.nom_voltage, header.units["capacitance"][0])
        record["pins"][pin] = entry
        record["problems"] += entry["problems"]
    try:
        record["widths"] = output_widths(cell_lef(folder, result["flavour"]), result["cell"], outputs, types)
    except (CurrentError, OSError) as error:
        record["problems"].append(f"pin widths: {error}")
    return record


def run_set(set_name, build, rules_path=None, run="", folder=None):
    """The study of one built set, written to build/<set>/current.json and reports/current.md."""
    build = Path(build)
    rules = None if rules_path is None else read_rules(rules_path)
    folder = Path(folder) if folder else lef_folder()
    types = layer_types(tech_lef(folder))
    cells = []
    for cell, flavour in sets.SETS[set_name]:
        for corner in sets.SET_CORNERS[set_name]:
            name = sets.full_name(cell, flavour)
            path = build / "jobs" / f"{name}.{corner}.json"
            try:
                result = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                cells.append({"cell": name, "corner": corner, "digest": None, "pins": {}, "widths": {},
                              "problems": [f"cannot read the job record {path}: {error}"]})
                continue
            cells.append(study_cell(result, folder, types))
    if rules is not None:
        check_layers(cells, rules)
        for cell in cells:
            cell["judged"] = judge_cell(cell, rules)
    record = {"set": set_name, "run": run, "rules": rules,
              "toggle_rate_hz": TOGGLE_HZ if rules is None else rules["toggle_rate_hz"], "units": UNITS,
              "lef": str(folder), "cells": cells}
    write_file(build / "current.json", json.dumps(record, indent=1, default=plain))
    write_report(record, build / "reports" / "current.md")
    return record


def load(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CurrentError(f"cannot read the current study {path}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("cells"), list) or "rules" not in record:
        raise CurrentError(f"cannot read the current study {path}: not a study record")
    return record


def unfinished(record):
    return [f"{cell['cell']}: {problem}" for cell in record["cells"] for problem in cell["problems"]]


# REPORT

def _rate(hz):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if hz >= scale:
            return f"{hz / scale:.4g} {unit}"
    return f"{hz:.4g} Hz"


def _ma(value, digits=3):
    return "" if value is None else f"{value * 1e3:.{digits}f}"


def _where(item, cell, edge=True):
    if not item:
        return ""
    slew = item["slew"] * cell.get("time_scale", 1e-12) / 1e-12
    load = item["load"] * cell.get("cap_scale", 1e-15) / 1e-15
    return f"{item['state']}{' ' + item['edge'] if edge else ''}, {slew:g} ps, {load:.4g} fF"


def _fits(item):
    return "" if not item or "fitting_rate_hz" not in item else _rate(item["fitting_rate_hz"])


def _rms(item, rate):
    return None if not item else rms(item["value"], rate)


def _pins(record):
    for cell in record["cells"]:
        for pin, entry in cell["pins"].items():
            yield cell, pin, entry


def write_report(record, path):
    rate = record["toggle_rate_hz"]
    runs = sorted({cell.get("job_run") or "an unlabelled run" for cell in record["cells"] if cell.get("digest")})
    lines = ["# Output current", "", f"Made by `{record['run']}`." if record["run"] else "",
             f"The currents come from the job records of `{'`; `'.join(runs)}`." if runs else
             "No job record could be read.", "",
             "Every characterisation run senses the cell's output current through a 0 V source between the output "
             "port and its load. For each output edge it integrates the current and its square, and takes the "
             "peak of |i|, from the input's 50 % crossing to the end of that edge's half window. A point whose "
             "current has not fallen to 1 % of its peak by the end of the half window has no record. The RMS "
             f"at a toggle rate f, with one rise and one fall a period, is sqrt(f·(∫i² rise + ∫i² fall)), which "
             f"holds while both edges fit into one period. Each edge is taken as a pulse of width Q²/∫i² dt for "
             "that, and the last column gives the rate at which the two widths fill the period. Above it the "
             "figure describes no waveform that the cell can drive, and can exceed the peak. The RMS is given "
             f"here at {_rate(rate)}"
             + (", the rate of the rule file" if record["rules"] else
                ", and at another rate it scales with the square root of f") + ".", "",
             "## Greatest currents over the grid", "",
             "Over every arc state and point of the pin's grid. The grid is the written table grid, or the "
             "shipped index where the final pass was skipped. It keeps the shipped index, whose last loads can lie "
             "beyond the derived max_capacitance, so the greatest figure can lie at a load over the limit.", "",
             f"| cell | pin | states | points | peak (mA) | where | RMS at {_rate(rate)} (mA) | where | edges fit up to |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        lines.append(f"| {cell['cell']} | {pin} | {entry['states']} | {entry['points']} | "
                     f"{_ma((entry['peak'] or {}).get('value'))} | {_where(entry['peak'], cell)} | "
                     f"{_ma(_rms(entry['square'], rate))} | {_where(entry['square'], cell, False)} | "
                     f"{_fits(entry['square'])} |")
    lines += ["", "## At max_capacitance", "",
              "The direct runs of every state of the pin at its derived max_capacitance and the largest index slew.",
              "", f"| cell | pin | max_capacitance (fF) | peak (mA) | where | RMS at {_rate(rate)} (mA) | state | "
              "edges fit up to |", "|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        at_limit = entry.get("at_limit")
        if not at_limit:
            lines.append(f"| {cell['cell']} | {pin} | | | | | | |")
            continue
        square = at_limit["square"] or {}
        lines.append(f"| {cell['cell']} | {pin} | {at_limit['load'] * cell['cap_scale'] / 1e-15:.4g} | "
                     f"{_ma((at_limit['peak'] or {}).get('value'))} | {_where(at_limit['peak'], cell)} | "
                     f"{_ma(_rms(at_limit['square'], rate))} | {square.get('state', '')} | "
                     f"{_fits(at_limit['square'])} |")
    lines += ["", "## Charge counted", "",
              "The charge of an edge is C_L·ΔV over its interval, so its share of C_L·V_DD shows how much of the "
              "swing falls after the input's 50 % crossing. The least share over the grid is given per pin, and the "
              "lesser share of the two edges at the point of the greatest RMS.", "",
              "| cell | pin | least share | where | share at the greatest RMS |", "|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        share = entry.get("least_charge_share")
        there = (entry.get("square") or {}).get("charge_share")
        lines.append(f"| {cell['cell']} | {pin} | {'' if not share else format(share['value'], '.3f')} | "
                     f"{_where(share, cell)} | {'' if there is None else format(there, '.3f')} |")
    lines += ["", "## Pin widths", "",
              f"The narrowest shape of each output pin on each layer, from the flavour's LEF in `{record['lef']}`.",
              "", "| cell | pin | layer | type | width (um) | shapes |", "|---|---|---|---|---|---|"]
    for cell in record["cells"]:
        for pin, layers in cell["widths"].items():
            lines += [f"| {cell['cell']} | {pin} | {layer} | {width['type'].lower()} | {width['width_um']:g} | "
                      f"{width['shapes']} |" for layer, width in sorted(layers.items())]
    lines += ["", "## Current density", ""]
    rules = record["rules"]
    if rules is None:
        lines += ["No current-density rule file was supplied by the group, so the check was not run. It fails "
                  "as `jamlimit:current:rule_file`, which stands on the pending list.", ""]
    else:
        lines += [f"Judged against `{rules['file']}` ({rules['source']['title']}, section "
                  f"{rules['source']['section']}) at {_rate(rate)}. A pin holds when its greatest peak and RMS, "
                  "over the grid and the runs at max_capacitance, are at most the density limit times its width.",
                  "", "| cell | pin | layer | width (um) | peak (mA) | limit (mA) | RMS (mA) | limit (mA) | "
                  "highest rate | edges fit up to | result |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in record["cells"]:
            for pin, rows in cell.get("judged", {}).items():
                for row in rows:
                    if "peak" not in row:
                        lines.append(f"| {cell['cell']} | {pin} | {row['layer']} | | | | | | | | "
                                     f"{'FAIL, ' if row['judged'] else ''}{row['detail']} |")
                        continue
                    lines.append(f"| {cell['cell']} | {pin} | {row['layer']} | {row['width_um']:g} | "
                                 f"{_ma(row['peak'])} | {_ma(row['peak_limit'])} | {_ma(row['rms'])} | "
                                 f"{_ma(row['rms_limit'])} | {_rate(row['highest_rate_hz'])} | "
                                 f"{_fits(row['square_at'])} | "
                                 f"{'pass' if row['passed'] else 'FAIL'} |")
        lines.append("")
    problems = unfinished(record)
    if problems:
        lines += ["## Messages", ""] + [f"- {text}" for text in problems] + [""]
    return write_file(path, "\n".join(lines) + "\n")


def summary_lines(record):
    rate = record["toggle_rate_hz"]
    lines = []
    for cell, pin, entry in _pins(record):
        at_limit = entry.get("at_limit") or {}
        lines.append(f"{cell['cell']}/{pin}: greatest peak {_ma((entry['peak'] or {}).get('value'))} mA, RMS at "
                     f"{_rate(rate)} {_ma(_rms(entry['square'], rate))} mA over {entry['points']} points; at "
                     f"max_capacitance {_ma((at_limit.get('peak') or {}).get('value'))} mA and "
                     f"{_ma(_rms(at_limit.get('square'), rate))} mA")
    for cell in record["cells"]:
        for pin, rows in cell.get("judged", {}).items():
            for row in rows:
                if row["judged"]:
                    lines.append(f"{'pass' if row.get('passed') else 'FAIL'} {cell['cell']}/{pin} {row['layer']}"
                                 + (f": {row['share_pct']:.1f} % of the limit" if "share_pct" in row else
                                    f": {row['detail']}"))
    if record["rules"] is None:
        lines.append("no current-density rule file was supplied, so the check was not run")
    return lines
