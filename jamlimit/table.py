import numpy as np
from scipy.interpolate import RegularGridInterpolator


class TableError(Exception):
    pass


def _check_axis(axis, name):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or len(axis) < 2:
        raise TableError(f"{name} needs at least two points")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} must be finite and strictly increasing: {list(axis)}")
    return axis


def bilinear(index_1, index_2, values, x, y, extrapolate=False):
    """Liberty lookup: bilinear on linear axes; outside the grid only when asked, from the end intervals."""
    index_1 = _check_axis(index_1, "index_1")
    index_2 = _check_axis(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"values are {values.shape}, index is {len(index_1)} x {len(index_2)}")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    if not extrapolate:
        tolerance = 1e-9
        if not (index_1[0] - tolerance <= x <= index_1[-1] + tolerance
                and index_2[0] - tolerance <= y <= index_2[-1] + tolerance):
            raise TableError(f"({x}, {y}) lies outside the table")
    # With no fill value the interpolator carries the end intervals on, as Liberty's lookup does
    lookup = RegularGridInterpolator((index_1, index_2), values, method="linear", bounds_error=False,
                                     fill_value=None)
    return float(lookup([[x, y]])[0])


def misses(simulated, predicted, percent=2.5, absolute=1.0):
    """A refinement miss: off by more than both the share and the absolute floor."""
    error = abs(simulated - predicted)
    return error > max(percent / 100.0 * abs(simulated), absolute)


def curvature(axis, values, i, j, along):
    """Estimated bilinear error of cell (i, j) due to bending along one axis (0: index_1, 1: index_2)."""
    values = np.asarray(values, dtype=float)
    if along == 1:
        values = values.T
        i, j = j, i
    n = len(axis)
    if n < 3:
        return 0.0
    k = min(max(i, 1), n - 2)
    h0 = axis[k] - axis[k - 1]
    h1 = axis[k + 1] - axis[k]
    worst = 0.0
    for column in (j, j + 1):
        slope0 = (values[k, column] - values[k - 1, column]) / h0
        slope1 = (values[k + 1, column] - values[k, column]) / h1
        second = 2 * (slope1 - slope0) / (h0 + h1)
        width = axis[i + 1] - axis[i]
        worst = max(worst, abs(second) * width ** 2 / 8)
    return worst
