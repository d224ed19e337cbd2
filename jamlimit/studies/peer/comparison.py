import math
import shutil
import statistics
import time
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ... import characterise, shipped
from .attempts import PeerError


BOUND_PCT = 5.0
BOUND_PS = 2.0
ONE_POINT_PCT = 10.0
MATCH = 1e-6                    # relative tolerance when index values are matched
KINDS = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
         "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}
OTHER_EDGE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
              "fall_transition": "rise_transition"}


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
