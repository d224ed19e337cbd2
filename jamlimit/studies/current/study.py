import hashlib
import json
from pathlib import Path

from ... import sets, shipped
from ...files import plain, write_file
from .lef import cell_lef, layer_types, lef_folder, output_widths, tech_lef
from .report import write_report
from .rules import CurrentError, check_layers, read_rules, rms


EDGES = ("rise", "fall")
NAMES = ("peak", "charge", "square")
UNITS = {"peak": "A", "charge": "C", "square": "A^2 s"}
TOGGLE_HZ = 1e9       # rate of the report's RMS when no rule file names one


def digest(result):
    """Content of a job record, so that a study of an older record is known as such."""
    return hashlib.sha256(json.dumps(result, sort_keys=True, default=str).encode()).hexdigest()


def fitting_rate(edges):
    """Highest toggle rate at which both edges fit into one period, each taken as a pulse of its own charge and
    squared integral (width Q²/∫i² dt)."""
    return 1 / sum(edges[edge]["charge"] ** 2 / edges[edge]["square"] for edge in EDGES)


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
