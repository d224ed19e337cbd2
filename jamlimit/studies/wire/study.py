import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ... import characterise as ch
from ... import kit, limits, logic, sets, shipped, spice
from ...checks.paths.judge import written_cells
from ...files import plain, write_file
from ...records import RecordError, job_path, read_job
from .formula import LAYERS, LEFT_OUT, WireError, cost_record, formula_grid, read_layer
from .longest import longest_wire
from .prediction import compare, lumped_fit, make_job, pin_case
from .report import write_report


LENGTHS = (25.0, 100.0, 400.0)   # um, the cell comparison on every layer


# PIN

def study_pin(job, result, pin, folder, written_lib, setrc=None, layers=LAYERS, lengths=LENGTHS):
    case = pin_case(job, result, pin)
    record = {"pin": pin, "state": case.arc_state.label, "receiver": case.receiver, "load": case.load,
              "far_end_limit": case.limit, "middle_slew": case.middle_slew, "search_slew": case.search_slew,
              "fits": {key: {name: fit[name] for name in ("intercept", "slope", "voltage", "isat", "r_t")}
                       for key, fit in case.fits.items()}}
    found = {name: read_layer(name, job.header, setrc) for name in layers}
    record["layers"] = {name: {"ohm_per_um": layer.resistance, "ff_per_um": layer.capacitance}
                        for name, layer in found.items()}
    record["r_90"], record["lumped"] = lumped_fit(job, case, folder / "lumped")
    record["comparison"] = compare(job, case, found, lengths, record["r_90"], folder / "compare")
    record["longest"] = {name: longest_wire(job, case, layer, folder / name, written_lib)
                         for name, layer in found.items()}
    return record


# SET

NOT_STUDIED = "its cell bench drives a combinational input, and a flip-flop's clock bench is not in the study yet"


def study_cell(result, build, cache, written_lib=None, setrc=None):
    record = {"cell": result["cell"], "corner": result["corner"], "job_run": result.get("run"), "pins": {}}
    if sets.split_name(result["cell"])[0] in sets.REGISTERS:
        record["not_studied"] = NOT_STUDIED
        return record
    try:
        job = make_job(result, build, cache)
    except (kit.KitError, shipped.ShippedError, ValueError, OSError) as error:
        record["error"] = f"cannot prepare {result['cell']}: {error}"
        return record
    for pin in job.lib.outputs():
        try:
            record["pins"][pin.name] = study_pin(job, result, pin.name, job.folder / "runs" / pin.name, written_lib,
                                                 setrc)
        except (WireError, limits.LimitError, ch.CharacteriseError, spice.SpiceError, logic.LogicError) as error:
            record["pins"][pin.name] = {"pin": pin.name, "error": str(error)}
    record["cost"] = cost_record(job.cost)
    return record


def _cell_task(arguments):
    try:
        return study_cell(*arguments)
    except Exception as error:  # a crashed cell is reported by name, never dropped
        result = arguments[0]
        return {"cell": result.get("cell"), "corner": result.get("corner"), "pins": {},
                "error": f"crash: {type(error).__name__}: {error}"}


def _grid_task(arguments):
    folder, cache = arguments
    try:
        return formula_grid(folder, spice.Cache(cache))
    except Exception as error:
        return {"complete": False, "rows": [], "ladder_check": [],
                "failures": [f"crash: {type(error).__name__}: {error}"]}


def job_records(build, set_name):
    """The job record of every cell of the set; one that is missing or unreadable is kept as an error."""
    records = []
    for cell, flavour in sets.SETS[set_name]:
        for corner in sets.STUDY_CORNERS:
            name = sets.full_name(cell, flavour)
            try:
                records.append(read_job(job_path(build, name, corner), name, corner))
            except RecordError as error:
                records.append({"cell": name, "corner": corner, "error": str(error)})
    return records


def run_set(set_name, build, cache, jobs, run="", setrc=None, executor=None):
    """The whole study of one set, written to build/<set>/wire.json and reports/wire.md. executor(jobs) gives
    the pool; the command passes its own, whose workers end with the run."""
    build, cache = Path(build).resolve(), Path(cache).resolve()
    written = written_cells(build)
    results = job_records(build, set_name)
    tasks = []
    # Longest first, as in the characterisation, so that the largest cell starts at once
    for result in sorted(results, key=lambda item: sets.CELLS.index(sets.split_name(item["cell"])[0]),
                         reverse=True):
        if "error" in result:
            continue
        library = build / "lib" / result["corner"] / f"{result['cell']}.lib"
        tasks.append((result, build, cache, str(library) if result["cell"] in written else None, setrc))
    with (executor or (lambda count: ProcessPoolExecutor(max_workers=count)))(jobs) as pool:
        grid = pool.submit(_grid_task, (build / "wire" / "formula", cache))
        cells = list(pool.map(_cell_task, tasks))
    cells += [{"cell": result["cell"], "corner": result["corner"], "pins": {}, "error": result["error"]}
              for result in results if "error" in result]
    order = [result["cell"] for result in results]
    cells.sort(key=lambda record: order.index(record["cell"]))
    record = {"set": set_name, "run": run, "layers": list(LAYERS), "lengths": list(LENGTHS),
              "left_out_layers": LEFT_OUT, "formula": grid.result(), "cells": cells}
    record["cost"] = total_cost(record)
    write_file(build / "wire.json", json.dumps(record, indent=1, default=plain))
    write_report(record, build / "reports" / "wire.md")
    return record


def total_cost(record):
    parts = [record["formula"].get("cost", {})] + [cell.get("cost", {}) for cell in record["cells"]]
    return {name: sum(part.get(name, 0) for part in parts)
            for name in ("points", "cached", "repeats", "core_seconds")}
