import json
import shutil
import time
from pathlib import Path

from . import characterise as ch
from . import kit, limits, model, refine, sequential, sets, shipped, spice
from .files import plain, write_file

EDGES = ("rise", "fall")


def _key(point):
    return f"{point[0]:g}/{point[1]:g}"


def _grid_record(grid):
    record = {"state": grid.arc_state.label, "output": grid.arc_state.state.output,
              "related": grid.arc_state.state.related, "sides": grid.arc_state.state.sides,
              "sense": grid.arc_state.state.sense, "when": grid.arc_state.state.when,
              "timing_type": getattr(grid.arc_state.state, "timing_type", "combinational"),
              "slews": grid.slews, "loads": grid.loads, "rounds": grid.rounds,
              "failures": {_key(point): reason for point, reason in grid.failures.items()},
              "misses": [{"error_pct": 100 * error, "cell": [i, j], "table": name} for error, i, j, name in grid.misses]}
    if not grid.failures:
        record["tables"] = {name: grid.array(name).tolist() for name in ch.TABLES}
    record["currents"] = _current_record(grid)
    return record


def _current_record(grid):
    """Output current per edge on the grid, as arrays like the tables; null where a point has no current
    record, with its reason under failures."""
    arrays = {edge: {name: [[None] * len(grid.loads) for _ in grid.slews] for name in ch.CURRENTS}
              for edge in EDGES}
    failures = {}
    for i, s in enumerate(grid.slews):
        for j, c in enumerate(grid.loads):
            found, reason = grid.currents.get((s, c), (None, "no current record"))
            if found is None:
                failures[_key((s, c))] = reason
                continue
            for edge in EDGES:
                for name in ch.CURRENTS:
                    arrays[edge][name][i][j] = found[edge][name]
    return dict(arrays, failures=failures)


def _fit_state(job, grid, isat):
    fits = {}
    slews, loads = [], []
    for (s, c) in grid.points:
        slews.append(s)
        loads.append(c)
    for edge in EDGES:
        for kind, name in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            values = [grid.points[(s, c)][name] for s, c in zip(slews, loads)]
            fits[(kind, edge)] = model.fit(kind, edge, slews, loads, values, isat[edge], job.cap_scale,
                                           job.time_scale)
    return fits


def _against_kit(job, grid, fits):
    errors = {}
    for (kind, edge), fit in fits.items():
        name = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
        reference = grid.arc_state.reference.tables.get(name)
        if reference is None:
            raise model.ModelError(f"{job.name} {grid.arc_state.label}: no shipped {name} table")
        errors[f"{kind}_{edge}"] = model.against_table(fit, reference.index_1, reference.index_2, reference.values,
                                                       job.cap_scale, job.time_scale)
    return errors


def _unseen(job, grid, fits):
    """Fit error on the refinement midpoints, none of which entered the fit, split by whether they lie
    inside the base grid that the fit saw or beyond it on an extended axis."""
    base = grid.arc_state.reference.tables["cell_rise"]
    inside, beyond = {}, {}
    for (s, c, name), (simulated, _) in grid.midpoint_errors.items():
        edge = "rise" if "rise" in name else "fall"
        kind = "delay" if name.startswith("cell_") else "transition"
        within = base.index_1[0] <= s <= base.index_1[-1] and base.index_2[0] <= c <= base.index_2[-1]
        (inside if within else beyond).setdefault(f"{kind}_{edge}", []).append(
            model.error_pct(fits[(kind, edge)](s, c, job.cap_scale, job.time_scale), simulated))
    return inside, beyond


def _two_pass(job, pin_grids, fits, target, slew, title):
    """First solve on the base-grid fit, then three bracketing runs, a refit and a second solve."""
    first = {}
    for grid in pin_grids:
        for edge in EDGES:
            fit = fits.get((grid.arc_state.label, "transition", edge))
            label = f"{grid.arc_state.label}:{edge}"
            first[label] = None if fit is None else limits.solve_load(fit, target, slew, job.cap_scale,
                                                                       job.time_scale)

    requests, owners = [], []
    for grid in pin_grids:
        for edge in EDGES:
            label = f"{grid.arc_state.label}:{edge}"
            if first[label] is None:
                continue
            for factor in limits.BRACKETS:
                requests.append((grid.arc_state, slew, first[label] * factor))
                owners.append((edge, label))
    answers = ch.measure(job, requests, title)
    bracket = {}
    for (edge, label), (_, _, load), (values, _) in zip(owners, requests, answers, strict=True):
        bracket.setdefault(label, []).append((load, None if values is None else values[f"{edge}_transition"]))

    second = {}
    for grid in pin_grids:
        for edge in EDGES:
            label = f"{grid.arc_state.label}:{edge}"
            points = bracket.get(label, [])
            if len(points) != len(limits.BRACKETS) or any(value is None for _, value in points):
                second[label] = None
                continue
            isat = fits[(grid.arc_state.label, "transition", edge)].isat
            refit = model.fit_at_slew("transition", edge, [p[0] for p in points], [p[1] for p in points], isat,
                                      job.cap_scale, job.time_scale)
            second[label] = limits.solve_load(refit, target, 0.0, job.cap_scale, job.time_scale)
    return first, second


def _direct_runs(job, pin_grids, slew, load, limiting, target, title, currents=None):
    """Every state of a pin at one load: the limiting state must land on target, the others stay under it. A
    dict given as currents gets each state's output current record."""
    found = []
    answers = ch.measure(job, [(grid.arc_state, slew, load) for grid in pin_grids], title, currents=found)
    if currents is not None:
        for grid, (record, reason) in zip(pin_grids, found, strict=True):
            currents[grid.arc_state.label] = record if record is not None else {"failed": reason}
    transitions = {}
    for grid, (values, _) in zip(pin_grids, answers):
        for edge in EDGES:
            transitions[f"{grid.arc_state.label}:{edge}"] = None if values is None else values[f"{edge}_transition"]
    others = {label: value for label, value in transitions.items() if label != limiting}
    return transitions, limits.verify(target, transitions[limiting], others, job.time_scale)


def _pin_limit(job, pin_name, grids, fits):
    max_transition, source = limits.output_max_transition(job.lib, pin_name)
    pin_grids = [grid for grid in grids if grid.arc_state.state.output == pin_name]
    slew = max(max(grid.slews) for grid in pin_grids)
    record = {"pin": pin_name, "max_transition": max_transition, "source": source, "slew": slew,
              "shipped_max_capacitance": job.lib.pins[pin_name].max_capacitance}
    first, second = _two_pass(job, pin_grids, fits, max_transition, slew, f"{pin_name} brackets")
    record["first"] = first
    record["second"] = second

    load, limiting = limits.least_load(second)
    record["max_capacitance"] = load
    record["limiting"] = limiting
    first_least = limits.least_load(first)[0]
    record["first_estimate"] = first_least
    record["first_error_pct"] = 100 * (first_least - load) / load

    currents = {}
    transitions, verdict = _direct_runs(job, pin_grids, slew, load, limiting, max_transition,
                                        f"{pin_name} verification", currents)
    record["verification"] = {"passed": verdict.passed, "limiting_transition": transitions[limiting],
                              "error": verdict.limiting_error,
                              "error_pct": 100 * verdict.limiting_error / max_transition,
                              "worst_other_excess": verdict.worst_other, "detail": verdict.detail,
                              "transitions": transitions, "currents": currents}
    receiver, receiver_pin = limits.least_input_max_transition(job.lib)
    record["receiver_limit"] = {"max_transition": receiver, "pin": receiver_pin}
    if receiver == max_transition:
        record["receiver_limit"].update(load=load, limiting=limiting, same_as_max_capacitance=True)
    else:
        _, receiver_second = _two_pass(job, pin_grids, fits, receiver, slew, f"{pin_name} receiver brackets")
        receiver_load, receiver_limiting = limits.least_load(receiver_second)
        transitions, check = _direct_runs(job, pin_grids, slew, receiver_load, receiver_limiting, receiver,
                                          f"{pin_name} receiver-limited load")
        record["receiver_limit"].update(load=receiver_load, limiting=receiver_limiting,
                                        same_as_max_capacitance=False,
                                        direct_run={"passed": check.passed, "transition":
                                                    transitions[receiver_limiting],
                                                    "error_pct": 100 * check.limiting_error / receiver,
                                                    "detail": check.detail})
    return record


def _other_expected(job, other_pins, other_load):
    """Window estimate where an output waits for another output that carries its own load."""
    def expected(arc_state, slew, load):
        delay, transition = ch.estimate(job, arc_state, slew, load)
        if not other_load:
            return delay, transition
        extra_delay, extra_transition = 0.0, 0.0
        for pin in other_pins:
            arcs = [arc for arc in pin.arcs if arc.related_pin == arc_state.state.related]
            if arcs:
                other_delay, other_transition = ch.estimate(job, ch.ArcState(arc_state.state, arcs[0]), slew,
                                                            other_load)
                extra_delay = max(extra_delay, other_delay + other_transition)
                extra_transition = max(extra_transition, other_transition)
        return delay + extra_delay, max(transition, extra_transition)
    return expected


def _other_loads(job, grids, pin_limits):
    """Direct runs of each state with the other outputs unloaded and at their own max_capacitance."""
    outputs = job.lib.outputs()
    checks, problems = [], []
    for grid in grids:
        if grid.failures:
            problems.append(f"{grid.arc_state.label}: base grid has failed points")
            continue
        state = grid.arc_state.state
        others = [pin for pin in outputs if pin.name != state.output]
        own = pin_limits.get(state.output, {})
        other_limits = [pin_limits.get(pin.name, {}).get("max_capacitance") for pin in others]
        if "max_capacitance" not in own or None in other_limits:
            problems.append(f"{grid.arc_state.label}: no limit to load the outputs with")
            continue
        slew = grid.slews[len(grid.slews) // 2]
        light = grid.loads[0]
        table_values = grid.points[(slew, light)]
        for other_load in (0.0, min(other_limits)):
            expected = _other_expected(job, others, other_load)
            answers = ch.measure(job, [(grid.arc_state, slew, light), (grid.arc_state, own["slew"],
                                                                      own["max_capacitance"])],
                                 f"{grid.arc_state.label} others at {other_load:g}", other_load, expected)
            (light_values, light_reason), (limit_values, limit_reason) = answers
            check = {"state": grid.arc_state.label, "other_load": other_load, "slew": slew, "load": light,
                     "errors": {}, "limit": None}
            if light_values is None:
                check["failed"] = light_reason
            else:
                for name in ch.TABLES:
                    error, passed = limits.agrees(table_values[name], light_values[name], job.time_scale)
                    check["errors"][name] = {"table": table_values[name], "run": light_values[name],
                                             "error": error, "passed": passed}
            if limit_values is None:
                check["failed"] = (check.get("failed", "") + " " + limit_reason).strip()
            else:
                worst = max(limit_values["rise_transition"], limit_values["fall_transition"])
                check["limit"] = {"load": own["max_capacitance"], "transition": worst,
                                  "max_transition": own["max_transition"],
                                  "passed": limits.under_limit(worst, own["max_transition"], job.time_scale)}
            check["passed"] = ("failed" not in check and all(item["passed"] for item in check["errors"].values())
                               and check["limit"]["passed"])
            checks.append(check)
    return {"checks": checks, "problems": problems,
            "passed": not problems and all(check["passed"] for check in checks)}


def run_job(cell, flavour, corner, build, cache_folder, lib_dir=None):
    started = time.monotonic()
    job = ch.make_job(cell, flavour, corner, build, cache_folder, lib_dir)
    states = ch.arc_states(job)
    result = {"cell": job.name, "base": cell, "flavour": flavour, "corner": corner, "shipped": str(job.lib.path),
              "netlist": str(job.netlist_path), "errors": []}
    registered = cell in sets.REGISTERS
    if registered:
        result["register"] = sequential.record(states)

    # BASE GRID
    grids = ch.base_grids(job, states)

    # DRIVE MODEL
    fits, isats = {}, {}
    for grid in grids:
        label = grid.arc_state.label
        try:
            isats[label] = {edge: ch.isat(job, grid.arc_state, edge) for edge in EDGES}
            if grid.failures:
                raise model.ModelError(f"{label}: base grid has failed points")
            for (kind, edge), fit in _fit_state(job, grid, isats[label]).items():
                fits[(label, kind, edge)] = fit
        except (model.ModelError, ch.CharacteriseError) as error:
            result["errors"].append(f"model {label}: {error}")
    result["isat"] = isats

    # LIMITS
    result["limits"] = {}
    for pin in job.lib.outputs():
        try:
            result["limits"][pin.name] = _pin_limit(job, pin.name, grids, fits)
        except (limits.LimitError, model.ModelError) as error:
            result["limits"][pin.name] = {"pin": pin.name, "error": str(error)}
            result["errors"].append(f"limit {pin.name}: {error}")

    # OTHER OUTPUTS
    if len(job.lib.outputs()) > 1:
        result["other_loads"] = _other_loads(job, grids, result["limits"])

    # FINAL GRID
    # A cell that misses with its outputs loaded apart is left out, so its final pass would write nothing.
    if result.get("other_loads", {}).get("passed", True):
        # Tables start at or below the smallest input pin of the cell family, because OpenSTA would
        # otherwise extrapolate from the first interval (INVx8 at 0.5 fF: 30 % slow).
        least_pin = refine.least_input_capacitance(flavour, corner, lib_dir)
        result["least_input_capacitance"] = least_pin
        for grid in grids:
            refine.extend_loads_down(grid, least_pin)
            limit = result["limits"].get(grid.arc_state.state.output, {}).get("max_capacitance")
            if limit is not None:
                refine.extend_loads(grid, limit)
        ch.fill(job, grids, "extended loads")
        refine.refine(job, grids)
        result["final_pass"] = "done"
    else:
        result["final_pass"] = "skipped, because the outputs miss when loaded apart"

    # MODEL ERRORS
    result["states"] = []
    for grid in grids:
        label = grid.arc_state.label
        record = _grid_record(grid)
        state_fits = {f"{kind}_{edge}": fits[(label, kind, edge)].as_dict()
                      for kind in ("delay", "transition") for edge in EDGES if (label, kind, edge) in fits}
        record["fits"] = state_fits
        if len(state_fits) == 4:
            own = {(kind, edge): fits[(label, kind, edge)] for kind in ("delay", "transition") for edge in EDGES}
            try:
                record["against_kit"] = _against_kit(job, grid, own)
                record["unseen"], record["unseen_beyond_base"] = _unseen(job, grid, own)
            except model.ModelError as error:
                result["errors"].append(f"model {label}: {error}")
        result["states"].append(record)

    # INPUT CAPACITANCE
    result["capacitance"] = {}
    measure_capacitance = sequential.capacitance if registered else ch.capacitance
    for pin in job.lib.inputs():
        # A flip-flop's data pin has no arc of its own, so its bench is the clock arc's
        owner = next((grid.arc_state for grid in grids if registered or grid.arc_state.state.related == pin.name),
                     None)
        if owner is None:
            result["errors"].append(f"capacitance {pin.name}: no arc from this pin")
            continue
        try:
            result["capacitance"][pin.name] = measure_capacitance(job, pin.name, owner)
        except (ch.CharacteriseError, spice.SpiceError) as error:
            result["errors"].append(f"capacitance {pin.name}: {error}")

    result["cost"] = cost_record(job.cost, started)
    return result


def cost_record(cost, started):
    # Sessions of an older spice module count no repeats
    return {"points": cost.points, "repeats": getattr(cost, "repeats", 0), "cached": cost.cached,
            "core_seconds": cost.core_seconds, "peak_session_kb": cost.peak_kb,
            "wall_seconds": time.monotonic() - started}


# INPUTS

class InputError(Exception):
    pass


def check_inputs(cells, corners, lib_dir=None):
    """Everything the jobs of a run read, checked before the first one starts: the simulator, the kit files,
    each cell's subckt and its shipped Liberty, and every shipped cell that sets the load range."""
    try:
        # SIMULATOR
        if shutil.which("ngspice") is None:
            raise InputError("ngspice is not on PATH")
        spice.ngspice_version()

        # KIT
        kit.osdi_file()
        for corner in corners:
            kit.model_file(corner)
        for cell, flavour in cells:
            name = sets.full_name(cell, flavour)
            kit.check_flavour(kit.parse(kit.prepare_text(name, flavour), name, flavour))

        # SHIPPED LIBERTY
        folder = lib_dir or shipped.lib_dir("asap7")
        for corner in corners:
            for cell, flavour in cells:
                shipped.read_cell(shipped.shipped_path(folder, cell, flavour, corner), sets.full_name(cell, flavour))
            for flavour in sorted({flavour for _, flavour in cells}):
                refine.least_input_capacitance(flavour, corner, folder)
    except (kit.KitError, shipped.ShippedError, spice.SpiceError, ch.CharacteriseError, OSError) as error:
        raise InputError(str(error)) from None


# RESULT FILES

def save(result, folder):
    """A crashed job is written beside the last good record, which it leaves in place; a good one replaces
    that record and clears the failure."""
    folder = Path(folder)
    stem = f"{result['cell']}.{result['corner']}"
    failed = folder / f"{stem}.failed.json"
    text = json.dumps(result, indent=1, default=plain)
    if result.get("crashed"):
        return write_file(failed, text)
    path = write_file(folder / f"{stem}.json", text)
    failed.unlink(missing_ok=True)
    return path


