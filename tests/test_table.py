import math

import numpy as np
import pytest

from jamlimit import table

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 3.0, 7.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 8.0],
          [6.0, 9.0, 15.0]]


# BILINEAR

def test_bilinear_in_last_interval_off_grid():
    # u = (30 - 20) / 20 = 0.5 along index_1, v = (6 - 3) / 4 = 0.75 along index_2
    expected = 0.5 * 0.25 * 5.0 + 0.5 * 0.25 * 9.0 + 0.5 * 0.75 * 8.0 + 0.5 * 0.75 * 15.0
    assert expected == 10.375
    assert table.bilinear(SLEWS, LOADS, VALUES, 30.0, 6.0) == pytest.approx(10.375, abs=1e-12)


def test_bilinear_first_interval_off_grid():
    # u = 0.25, v = 0.5
    expected = 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 5.0
    assert table.bilinear(SLEWS, LOADS, VALUES, 12.5, 2.0) == pytest.approx(expected, abs=1e-12)


def test_bilinear_hits_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


@pytest.mark.parametrize("x, y", [(40.01, 6.0), (9.99, 6.0), (30.0, 7.01), (30.0, 0.99)])
def test_bilinear_outside_grid_raises(x, y):
    with pytest.raises(table.TableError, match="outside"):
        table.bilinear(SLEWS, LOADS, VALUES, x, y)


def test_bilinear_extrapolates_from_end_interval_when_asked():
    # u = (50 - 20) / 20 = 1.5, v = (8 - 3) / 4 = 1.25
    u, v = 1.5, 1.25
    expected = (1 - u) * (1 - v) * 5.0 + u * (1 - v) * 9.0 + (1 - u) * v * 8.0 + u * v * 15.0
    assert table.bilinear(SLEWS, LOADS, VALUES, 50.0, 8.0, extrapolate=True) == pytest.approx(expected)


def test_bilinear_refuses_nan():
    values = np.array(VALUES)
    values[1, 2] = math.nan
    with pytest.raises(table.TableError, match="not finite"):
        table.bilinear(SLEWS, LOADS, values, 30.0, 6.0)


@pytest.mark.parametrize("values", [[row[:2] for row in VALUES], VALUES[:2], np.array(VALUES).T[:, :2]])
def test_bilinear_refuses_shape_mismatch(values):
    with pytest.raises(table.TableError):
        table.bilinear(SLEWS, LOADS, values, 30.0, 6.0)


def test_bilinear_refuses_unsorted_axis():
    with pytest.raises(table.TableError, match="increasing"):
        table.bilinear([10.0, 40.0, 20.0], LOADS, VALUES, 30.0, 6.0)


# MISSES

@pytest.mark.parametrize("predicted, missed", [(102.51, True), (102.49, False), (97.49, True), (97.51, False)])
def test_misses_share_governs(predicted, missed):
    assert table.misses(100.0, predicted, 2.5, 1.0) is missed


@pytest.mark.parametrize("predicted, missed", [(21.01, True), (20.99, False), (18.99, True), (19.01, False)])
def test_misses_floor_governs(predicted, missed):
    # 2.5 % of 20 ps is 0.5 ps, below the 1 ps floor
    assert table.misses(20.0, predicted, 2.5, 1.0) is missed


# CURVATURE

def test_curvature_picks_bending_axis():
    axis = np.array([0.0, 1.0, 2.0])
    bending = np.array([[3 * i * i + 2 * j for j in range(3)] for i in range(3)], dtype=float)

    # second derivative 6, interval width 1: 6 * 1 / 8
    assert table.curvature(axis, bending, 0, 0, 0) == pytest.approx(0.75)
    assert table.curvature(axis, bending, 0, 0, 1) == pytest.approx(0.0)

    assert table.curvature(axis, bending.T, 0, 0, 1) == pytest.approx(0.75)
    assert table.curvature(axis, bending.T, 0, 0, 0) == pytest.approx(0.0)
