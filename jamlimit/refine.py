import numpy as np

from . import sets, shipped, table
from .characterise import TABLES, CharacteriseError, fill, measure


MAX_ROUNDS = 2
MAX_AXIS_POINTS = 13


def _midpoints(grid):
    return [((grid.slews[i] + grid.slews[i + 1]) / 2, (grid.loads[j] + grid.loads[j + 1]) / 2, i, j)
            for i in range(len(grid.slews) - 1) for j in range(len(grid.loads) - 1)]


def check_midpoints(job, grids, title):
    """Simulate every grid cell's midpoint; return per grid the cells that bilinear interpolation misses."""
    requests = []
    for grid in grids:
        if grid.failures:
            continue
        for s, c, i, j in _midpoints(grid):
            requests.append((grid, s, c, i, j))
    answers = measure(job, [(grid.arc_state, s, c) for grid, s, c, _, _ in requests], title)
    found = {id(grid): [] for grid in grids}
    for (grid, s, c, i, j), (values, reason) in zip(requests, answers):
        if values is None:
            grid.failures[(s, c)] = reason
            continue
        for name in TABLES:
            predicted = table.bilinear(grid.slews, grid.loads, grid.array(name), s, c)
            error = abs(values[name] - predicted)
            grid.midpoint_errors[(s, c, name)] = (values[name], predicted)
            floor = 1e-12 / job.time_scale
            if table.misses(values[name], predicted, 2.5, floor):
                found[id(grid)].append((error / max(abs(values[name]), floor), i, j, name))
    return found


def _choose(grid, missed, new_slews, new_loads):
    """Add the worse axis of each missed cell to the new index values, largest misses first, within the cap."""
    for _, i, j, name in sorted(missed, reverse=True):
        values = grid.array(name)
        along_slew = table.curvature(np.array(grid.slews), values, i, j, 0)
        along_load = table.curvature(np.array(grid.loads), values, i, j, 1)
        order = [(0, i), (1, j)] if along_slew >= along_load else [(1, j), (0, i)]
        for axis, k in order:
            values_axis, chosen = (grid.slews, new_slews) if axis == 0 else (grid.loads, new_loads)
            middle = (values_axis[k] + values_axis[k + 1]) / 2
            if middle in chosen:
                break
            if len(values_axis) + len(chosen) < MAX_AXIS_POINTS:
                chosen.add(middle)
                break


def _apply(grid, new_slews, new_loads):
    grid.slews = sorted(set(grid.slews) | new_slews)
    grid.loads = sorted(set(grid.loads) | new_loads)


def split(grid, missed):
    """Split the worse axis of each missed cell of one grid."""
    new_slews, new_loads = set(), set()
    _choose(grid, missed, new_slews, new_loads)
    _apply(grid, new_slews, new_loads)
    return bool(new_slews or new_loads)


def pin_groups(grids):
    """Grids of one output and related pin, which share their axes so that the slowest state can be merged."""
    groups = {}
    for grid in grids:
        groups.setdefault((grid.arc_state.state.output, grid.arc_state.state.related), []).append(grid)
    for key, members in groups.items():
        first = members[0]
        for other in members[1:]:
            if other.slews != first.slews or other.loads != first.loads:
                raise CharacteriseError(f"states of {key[0]} from {key[1]} start on different grids")
    return list(groups.values())


def split_group(members, found):
    new_slews, new_loads = set(), set()
    for grid in members:
        if found.get(id(grid)):
            _choose(grid, found[id(grid)], new_slews, new_loads)
    for grid in members:
        _apply(grid, new_slews, new_loads)
    return bool(new_slews or new_loads)


def refine(job, grids):
    """At most two rounds of splits, then one last midpoint check that decides each table."""
    groups = pin_groups(grids)
    for round_number in range(1, MAX_ROUNDS + 1):
        found = check_midpoints(job, grids, f"midpoints, round {round_number}")
        changed = False
        for members in groups:
            if any(grid.failures for grid in members):
                continue
            if any(found[id(grid)] for grid in members):
                for grid in members:
                    grid.rounds = round_number
                changed |= split_group(members, found)
        if not changed:
            break
        fill(job, grids, f"split rows, round {round_number}")
    found = check_midpoints(job, grids, "midpoints, final")
    for grid in grids:
        grid.misses = sorted(found[id(grid)], reverse=True)


def extend_loads_down(grid, least_pin_capacitance):
    """Prepend loads, each half the first, until the axis starts at or below the least input pin."""
    if least_pin_capacitance <= 0:
        raise CharacteriseError(f"least input pin capacitance {least_pin_capacitance} is not positive")
    while grid.loads[0] > least_pin_capacitance:
        grid.loads.insert(0, grid.loads[0] / 2)


def least_input_capacitance(flavour, corner, lib_dir=None):
    """The smallest shipped input pin capacitance over the cells of one flavour; sets only the load range."""
    folder = lib_dir or shipped.lib_dir("asap7")
    values = []
    for cell in sets.CELLS:
        lib = shipped.read_cell(shipped.shipped_path(folder, cell, flavour, corner), sets.full_name(cell, flavour))
        values += [pin.capacitance for pin in lib.inputs() if pin.capacitance]
    if not values:
        raise CharacteriseError(f"no shipped input capacitance for flavour {flavour}")
    return min(values)


def extend_loads(grid, max_capacitance):
    """Append loads, each twice the last, until the axis reaches the pin's limit."""
    while grid.loads[-1] < max_capacitance:
        grid.loads.append(min(grid.loads[-1] * 2, max(max_capacitance, grid.loads[-1] * 1.25)))
