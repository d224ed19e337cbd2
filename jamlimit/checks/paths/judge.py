import json
from pathlib import Path

from ... import kit, logic, shipped, spice
from ...files import write_file
from .definitions import (CORNER, EDGES, SEGMENTS, PathError, chain_paths, register_chains, register_paths,
                          sample_paths)
from .netlist import find_libraries, plan_path, register_edges, register_plan, write_spef
from .ngspice import active_edge, simulate_path, simulate_register_path
from .opensta import check_sdf, net_flags, register_sta_delays, run_register_sta, run_sta, sta_delays


LIMIT_PCT = 10.0       # OpenSTA against ngspice, per path and input edge
FLAG_PCT = 5.0         # a net this far over max_transition in ngspice must be flagged
FLAG_PS = 2.0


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


def _reason(record):
    """Why a path is not judged, from its messages."""
    return "; ".join(message.removeprefix("not judged: ") for message in record["messages"]) or "no reason recorded"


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
    for record in (record for record in records if record["judged"]):
        sdf = "pass" if record["sdf_passed"] else ("fail" if record["sta_ps"] is not None else "")
        if record["sdf_passed"] is None:
            sdf = "not checked"
        error = "" if record["error_pct"] is None else f"{record['error_pct']:+.1f}"
        lines.append(f"| {record['name']} | {record['edge']} | {_cell(record.get('slew_ps'), 0)} | "
                     f"{'yes' if record['spef'] else 'no'} | {_cell(record['sta_ps'], 2)} | "
                     f"{_cell(record['spice_ps'], 2)} | {error} | {sdf} | {_result(record)} |")
    unjudged = dict.fromkeys((record["name"], _reason(record)) for record in records if not record["judged"])
    if unjudged:
        lines += ["", "## Paths not judged", "", "| path | reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in unjudged]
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
    notes = [f"- {record['name']} {record['edge']}: {message}" for record in records if record["judged"]
             for message in record["messages"]]
    notes += [f"- gate: {problem}" for problem in problems]
    if notes:
        lines += ["", "## Messages", ""] + notes
    return write_file(path, "\n".join(line for line in lines if line is not None) + "\n")


# REGISTER PATH

def _register_record(path, edge, messages, **values):
    stages = "; ".join(f"{cell} {pin} to {output}" for _, cell, pin, output in path.instances()[:-1])
    record = {"name": path.name, "edge": edge, "judged": True, "over_limit": False, "expect_over": None, "cost": None,
              "description": (f"{stages}; into {path.capture} D on the same clock; {path.load:g} fF on its QN, "
                              f"{path.slew:g} ps at the clock; the edge is the launching QN's, the delay the data "
                              "arrival at D from the clock's 50 % crossing"),
              "output_edge": None, "sta_ps": None, "spice_ps": None, "error_pct": None, "passed": False,
              "spef": False, "sdf_passed": None, "sdf_worst_ps": None, "stages": [], "nets": [],
              "cells": path.cells, "drivers": [cell for _, cell, _, _ in path.instances()[:-1]],
              "receivers": [cell for _, cell, _, _ in path.instances()[1:]], "messages": list(messages)}
    record.update(values)
    return record


def run_register_path(path, lib_dirs, workdir, cache=None, written=None):
    """Two records, one per edge of the launching QN; the delay is the data arrival at the capturing D."""
    folder = Path(workdir).resolve() / path.name
    absent = [cell for cell in path.cells if written is not None and cell not in written]
    if absent:
        return [_register_record(path, edge, [f"not judged: {', '.join(absent)} not in the written library"],
                                 judged=False) for edge in EDGES]
    try:
        libraries, cells, senses = register_plan(path, lib_dirs)
        run = run_register_sta(path, libraries, cells, folder / "sta")
    except (PathError, logic.LogicError, OSError) as error:
        return [_register_record(path, edge, [str(error)]) for edge in EDGES]
    if run.messages:
        return [_register_record(path, edge, run.messages) for edge in EDGES]
    header = cells[path.launch].header
    try:
        active = active_edge(cells[path.launch])
    except PathError as error:
        return [_register_record(path, edge, [str(error)]) for edge in EDGES]
    sta, messages = register_sta_delays(path, run, senses, header.units["time"][0], active)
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
        edges = register_edges(senses, edge)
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
    fixed_registers = register_paths()
    for path in fixed_registers + register_chains(written, fixed_registers):
        records += run_register_path(path, lib_dirs, build / "paths", cache, written)
    problems = coverage(records, written)
    passed = not problems and all(record["passed"] for record in records if record["judged"])
    write_file(build / "paths.json", json.dumps({"records": records, "problems": problems, "passed": passed},
                                                 indent=1))
    report = write_report(records, problems, build / "reports" / "paths.md", run)
    for record in records:
        if not record["judged"]:
            print(f"{_result(record):10} {record['name']} {record['edge']}: {_reason(record)}")
            continue
        figures = (f"OpenSTA {_cell(record['sta_ps'], 2)} ps, ngspice {_cell(record['spice_ps'], 2)} ps"
                   + ("" if record["error_pct"] is None else f" ({record['error_pct']:+.1f} %)"))
        print(f"{_result(record):10} {record['name']} {record['edge']}: {figures}"
              + "".join(f"; {message}" for message in record["messages"]))
    for problem in problems:
        print(f"FAIL gate: {problem}")
    # The register path's records hold no fan-out count
    family = [record for record in records if record.get("expect_over") is not None]
    for label, chosen in (("bench", records), ("fan-out family", family)):
        costs = [record["cost"] for record in chosen if record["edge"] == EDGES[0] and record.get("cost")]
        print(f"{label}: {len(costs)} paths simulated or cached, {sum(cost['points'] for cost in costs)} points "
              f"run, {sum(cost['cached'] for cost in costs)} cached, "
              f"{sum(cost['core_seconds'] for cost in costs):.1f} core-s")
    print(f"path report in {report}")
    return 0 if passed else 1
