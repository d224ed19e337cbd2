import argparse
import sys
from pathlib import Path

from . import characterise as ch
from . import kit, project, shipped, spice

BOUND_PCT = 0.5
ARCS = (("INVx8", "R", None), ("FAx1", "R", ("SN.A.B1CI0", "CON.A.B1CI0")))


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


def worst(rows):
    """Worst absolute change per kind (delay, transition); no rows is an error, never a pass."""
    if not rows:
        raise StepError("no point was compared")
    found = {}
    for row in rows:
        kind = "delay" if row["table"].startswith("cell_") else "transition"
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
        found = worst(rows)
    except (StepError, ch.CharacteriseError, kit.KitError, shipped.ShippedError, spice.SpiceError) as error:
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
