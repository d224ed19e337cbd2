import argparse
import json
import sys
from pathlib import Path

from . import characterise as ch
from . import kit, limits, project, shipped, spice
from .studies.wire import formula, prediction

BOUND_PCT = 0.5
ARCS = (("INVx8", "R", None), ("FAx1", "R", ("SN.A.B1CI0", "CON.A.B1CI0")))
# Longest M2 wire of each output, from jamlimit wire --set library at commit 671cabb
WIRES = (("INVx8_ASAP7_75t_R", "Y", 166.0), ("XOR2xp5_ASAP7_75t_SL", "Y", 93.0))
WIRE_LENGTHS = (0.0, 100.0)   # um of M2 at the middle index slew, beside the longest wire at the largest


class StepError(Exception):
    pass


def grid_requests(job, labels=None):
    """Every point of the shipped index of each chosen arc state."""
    states = ch.arc_states(job)
    if labels is not None:
        states = [state for state in states if state.label in labels]
        missing = set(labels) - {state.label for state in states}
        if missing:
            raise StepError(f"{job.name} has no arc state {', '.join(sorted(missing))}")
    requests = []
    for state in states:
        index = state.reference.tables["cell_rise"]
        requests += [(state, float(slew), float(load)) for slew in index.index_1 for load in index.index_2]
    return requests


def compare(job, requests, title):
    """Change of every table value of the production deck against the tight reference, in per cent."""
    plain = ch.measure(job, requests, title)
    tight = ch.measure(job, requests, f"{title} tight", tight=True)
    rows = []
    for (state, slew, load), (values, problem), (reference, reference_problem) in zip(requests, plain, tight,
                                                                                     strict=True):
        where = f"{job.name} {state.label} {slew:g} ps {load:g} fF"
        if values is None or reference is None:
            raise StepError(f"{where}: no value ({problem or reference_problem})")
        for name in ch.TABLES:
            if not reference[name] > 0:
                raise StepError(f"{where}: reference {name} is {reference[name]}")
            rows.append({"where": where, "table": name, "value": values[name], "reference": reference[name],
                         "change_pct": 100.0 * (values[name] - reference[name]) / reference[name]})
    return rows


def wire_points(job, case, layer, longest):
    """The wire study's cell runs of one pin: no wire and 100 um of M2 at the middle slew, and the longest
    M2 wire at the largest slew, each with its production step and with the tight one."""
    found = []
    for slew, length in [(case.middle_slew, length) for length in WIRE_LENGTHS] + [(case.search_slew, longest)]:
        rc = layer.wire(length)
        expected = case.expected(job, rc, slew)
        found.append((slew, length, [prediction.cell_point(job, case.arc_state, slew, rc, case.load, case.load,
                                                           expected, f"{case.pin} M2 {length:g} um at {slew:g}",
                                                           tight=tight)
                                     for tight in (False, True)]))
    return found


def compare_wires(job, case, layer, longest, title):
    """Change of every far-end figure of the wire study's step against the tight reference, in per cent."""
    requests = wire_points(job, case, layer, longest)
    points = [point for _, _, pair in requests for point in pair]
    results, cost = formula.simulate(points, job.folder / "step", job.cache, f"{job.name} {title}")
    job.cost.add(cost)
    rows = []
    for number, (slew, length, _) in enumerate(requests):
        where = f"{job.name} {case.arc_state.label} M2 {length:g} um at {slew:g} ps"
        usual, problem = prediction.far_end(job, case.arc_state, results[2 * number])
        reference, reference_problem = prediction.far_end(job, case.arc_state, results[2 * number + 1])
        if usual is None or reference is None:
            raise StepError(f"{where}: no value ({problem or reference_problem})")
        for edge in formula.EDGES:
            for name, kind in (("far_90", "far-end 90 % time"), ("transition", "far-end transition")):
                if not reference[edge][name] > 0:
                    raise StepError(f"{where}: reference {edge} {name} is {reference[edge][name]}")
                rows.append({"where": where, "table": f"{edge} {name}", "kind": kind, "value": usual[edge][name],
                             "reference": reference[edge][name],
                             "change_pct": 100.0 * (usual[edge][name] - reference[edge][name])
                             / reference[edge][name]})
    return rows


def wire_rows(build, cache, records, wires=WIRES):
    """Every fixed wire point, from the job records of a built set (a folder of <cell>.tt.json)."""
    rows, cost = [], spice.SessionCost()
    for name, pin, longest in wires:
        path = Path(records) / f"{name}.tt.json"
        try:
            result = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise StepError(f"cannot read the job record {path} ({error}); run jamlimit run --set sample first")
        try:
            job = prediction.make_job(result, build, cache)
            case = prediction.pin_case(job, result, pin)
            layer = formula.read_layer("M2", job.header)
        except (formula.WireError, limits.LimitError, KeyError) as error:
            raise StepError(f"{name}/{pin}: {error}") from None
        rows += compare_wires(job, case, layer, longest, "wire step check")
        cost.add(job.cost)
    return rows, cost


def worst(rows):
    """Worst absolute change per kind (delay, transition and the wire's far-end figures); no rows is an error,
    never a pass."""
    if not rows:
        raise StepError("no point was compared")
    found = {}
    for row in rows:
        kind = row.get("kind") or ("delay" if row["table"].startswith("cell_") else "transition")
        if kind not in found or abs(row["change_pct"]) > abs(found[kind]["change_pct"]):
            found[kind] = row
    return found


def run(build, cache, arcs=ARCS, points=None):
    rows, cost = [], spice.SessionCost()
    for cell, flavour, labels in arcs:
        job = ch.make_job(cell, flavour, "tt", build, cache)
        requests = grid_requests(job, labels)
        if points is not None:
            requests = [request for request in requests if (request[0].label, request[1], request[2]) in points]
        rows += compare(job, requests, "step check")
        cost.add(job.cost)
    return rows, cost


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jamlimit check-step")
    parser.add_argument("--build", type=Path, help="folder of the set folders and the simulation cache (default: "
                        "build/ of the checkout the command runs in)")
    args = parser.parse_args(argv)
    try:
        build = project.build(args.build, "step", cache=True)
    except project.ProjectError as error:
        raise SystemExit(f"jamlimit: {error}") from None
    try:
        rows, cost = run(build.folder, build.cache)
        wired, wire_cost = wire_rows(build.folder, build.cache, build.root / "sample" / "jobs")
        rows += wired
        cost.add(wire_cost)
        found = worst(rows)
    except (StepError, ch.CharacteriseError, kit.KitError, shipped.ShippedError, spice.SpiceError,
            formula.WireError) as error:
        print(f"check-step: {error}")
        return 1
    passed = all(abs(row["change_pct"]) <= BOUND_PCT for row in found.values())
    for kind, row in sorted(found.items()):
        print(f"{kind}: worst change {row['change_pct']:+.3f} % at {row['where']} {row['table']} "
              f"({row['value']:.4g} ps against {row['reference']:.4g} ps)")
    print(f"{len(rows)} values, {cost.points} points simulated, {cost.core_seconds:.0f} core-s; "
          f"{'pass' if passed else 'FAIL'} against {BOUND_PCT:g} %")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
