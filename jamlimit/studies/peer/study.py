import hashlib
import json
import os
from pathlib import Path

from ... import kit, sets, shipped
from ...files import plain, write_file
from .attempts import ATTEMPTS, PeerError, charlib_python, configuration, run_attempt
from .comparison import charlib_speed, compare, compared_points, one_point, own_speed, read_tables
from .report import markdown


SCOPE = {"sample": ["INVx8_ASAP7_75t_R"]}   # CI cut (R12); any other set takes every cell


def scope(set_name):
    """Cells of a set that CharLib runs on; its combinational harness takes no flip-flop."""
    return SCOPE.get(set_name) or [sets.full_name(cell, flavour) for cell, flavour in sets.SETS[set_name]
                                   if cell not in sets.REGISTERS]


def digest(result):
    return hashlib.sha256(json.dumps(result, sort_keys=True, default=str).encode()).hexdigest()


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
