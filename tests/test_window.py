from types import SimpleNamespace

import numpy as np
import pytest

from jamlimit import characterise as ch
from jamlimit import logic, refine, spice, table

JOB = SimpleNamespace(vdd=0.7, time_scale=1e-12)
INVERTING = SimpleNamespace(state=logic.State("Y", "A", {}, "negative_unate", None))


def result(e1, e2):
    return spice.Result({"d1": 10e-12, "s1": 12e-12, "e1": e1, "d2": 11e-12, "s2": 14e-12, "e2": e2}, [])


def test_settled_point_gives_tables_by_edge():
    values, reason = ch.tables_from(JOB, INVERTING, result(0.001, 0.699))
    assert reason is None
    assert values == pytest.approx({"cell_fall": 10, "fall_transition": 12, "cell_rise": 11, "rise_transition": 14})


@pytest.mark.parametrize("e1, e2", [(0.015, 0.699), (0.001, 0.685)])
def test_transition_cut_by_window_fails(e1, e2):
    values, reason = ch.tables_from(JOB, INVERTING, result(e1, e2))
    assert values is None and "did not settle" in reason


@pytest.mark.parametrize("e1, e2", [(0.0139, 0.699), (0.001, 0.6861)])
def test_settled_just_inside(e1, e2):
    assert ch.tables_from(JOB, INVERTING, result(e1, e2))[0] is not None


def test_failed_measure_fails_point():
    values, reason = ch.tables_from(JOB, INVERTING, spice.Result({}, ["s2"]))
    assert values is None and "s2" in reason


def grid_with(values, slews, loads):
    grid = ch.StateTables(None, list(slews), list(loads))
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            grid.points[(s, c)] = {name: values[i][j] for name in ch.TABLES}
    return grid


def test_split_takes_the_bending_axis():
    slews, loads = [0.0, 10.0, 20.0, 30.0], [0.0, 10.0, 20.0]
    bent_in_slew = [[s * s + c for c in loads] for s in slews]
    grid = grid_with(bent_in_slew, slews, loads)
    assert refine.split(grid, [(0.1, 1, 0, "cell_rise")])
    assert grid.slews == [0.0, 10.0, 15.0, 20.0, 30.0] and grid.loads == loads

    bent_in_load = [[s + c * c for c in loads] for s in slews]
    grid = grid_with(bent_in_load, slews, loads)
    assert refine.split(grid, [(0.1, 1, 0, "cell_rise")])
    assert grid.slews == slews and grid.loads == [0.0, 5.0, 10.0, 20.0]


def test_split_stops_at_thirteen_points():
    slews = [float(k) for k in range(13)]
    loads = [0.0, 10.0, 20.0]
    grid = grid_with([[s * s + c for c in loads] for s in slews], slews, loads)
    refine.split(grid, [(0.1, 5, 0, "cell_rise")])
    assert len(grid.slews) == 13 and grid.loads == [0.0, 5.0, 10.0, 20.0]


def test_extend_loads_reaches_limit():
    grid = ch.StateTables(None, [5.0, 10.0], [1.0, 23.04])
    refine.extend_loads(grid, 200.0)
    assert grid.loads[-1] >= 200.0 and grid.loads[:2] == [1.0, 23.04]
    assert np.all(np.diff(grid.loads) > 0)


def test_extend_loads_down_reaches_least_pin():
    grid = ch.StateTables(None, [5.0, 10.0], [5.76, 11.52])
    refine.extend_loads_down(grid, 0.51)
    assert grid.loads == [0.36, 0.72, 1.44, 2.88, 5.76, 11.52]
    grid = ch.StateTables(None, [5.0, 10.0], [0.36, 0.72])
    refine.extend_loads_down(grid, 0.51)
    assert grid.loads == [0.36, 0.72]
    with pytest.raises(ch.CharacteriseError):
        refine.extend_loads_down(grid, 0.0)


def test_states_of_one_pin_must_start_on_one_grid():
    def grid(related, loads):
        state = logic.State("Y", related, {}, "negative_unate", None)
        return ch.StateTables(SimpleNamespace(state=state, label=f"Y.{related}"), [5.0, 10.0], loads)
    same = [grid("A", [1.0, 2.0]), grid("A", [1.0, 2.0]), grid("B", [1.0, 4.0])]
    assert sorted(len(members) for members in refine.pin_groups(same)) == [1, 2]
    with pytest.raises(ch.CharacteriseError, match="different grids"):
        refine.pin_groups([grid("A", [1.0, 2.0]), grid("A", [1.0, 3.0])])


def test_split_group_moves_every_state_of_a_pin():
    slews, loads = [0.0, 10.0, 20.0, 30.0], [0.0, 10.0, 20.0]
    bent = grid_with([[s * s + c for c in loads] for s in slews], slews, loads)
    flat = grid_with([[s + c for c in loads] for s in slews], slews, loads)
    assert refine.split_group([bent, flat], {id(bent): [(0.1, 1, 0, "cell_rise")]})
    assert bent.slews == flat.slews == [0.0, 10.0, 15.0, 20.0, 30.0]
