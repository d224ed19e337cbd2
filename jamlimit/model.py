from dataclasses import dataclass

import lmfit
import numpy as np


class ModelError(Exception):
    pass


@dataclass
class Fit:
    kind: str            # delay or transition
    edge: str            # rise or fall (output edge)
    intercept: float     # t_0 or u_0, library time
    slope: float         # k_s or u_s, per library time of slew
    voltage: float       # V_d or V_t, volts
    isat: float          # amperes, measured
    residual_rms: float
    residual_max_pct: float
    points: int

    def extrinsic(self, load, cap_scale, time_scale):
        return load * cap_scale * self.voltage / self.isat / time_scale

    def __call__(self, slew, load, cap_scale, time_scale):
        return self.intercept + self.slope * slew + self.extrinsic(load, cap_scale, time_scale)

    @property
    def resistance(self):
        return self.voltage / self.isat

    def as_dict(self):
        return dict(self.__dict__, r_t=self.resistance)


def fit(kind, edge, slews, loads, values, isat, cap_scale, time_scale):
    """value = a + b*slew + load*V/I_sat, with I_sat fixed and V positive."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (len(slews) == len(loads) == len(values)) or len(values) < 3:
        raise ModelError(f"{kind} {edge}: need three or more points of equal length")
    if not (np.all(np.isfinite(slews)) and np.all(np.isfinite(loads)) and np.all(np.isfinite(values))):
        raise ModelError(f"{kind} {edge}: a fitted point is not finite")
    if not np.isfinite(isat) or isat <= 0:
        raise ModelError(f"{kind} {edge}: I_sat {isat} is not a positive current")
    scale = cap_scale / isat / time_scale

    def residual(params):
        p = params.valuesdict()
        return p["a"] + p["b"] * slews + loads * scale * p["v"] - values

    params = lmfit.Parameters()
    params.add("a", value=float(np.min(values)))
    params.add("b", value=0.0)
    params.add("v", value=0.35, min=0.0)
    result = lmfit.minimize(residual, params, method="leastsq")
    if not result.success:
        raise ModelError(f"{kind} {edge}: fit did not converge ({result.message})")
    best = result.params.valuesdict()
    if not all(np.isfinite(list(best.values()))):
        raise ModelError(f"{kind} {edge}: fit gave a value that is not finite")
    errors = residual(result.params)
    relative = np.abs(errors) / np.maximum(np.abs(values), 1e-30)
    return Fit(kind, edge, float(best["a"]), float(best["b"]), float(best["v"]), float(isat),
               float(np.sqrt(np.mean(errors ** 2))), float(100 * relative.max()), len(values))


def fit_at_slew(kind, edge, loads, values, isat, cap_scale, time_scale):
    """Two-parameter refit at one slew: value = a + load*V/I_sat."""
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(loads) < 2 or len(loads) != len(values):
        raise ModelError(f"{kind} {edge}: need two or more bracketing points")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(values))):
        raise ModelError(f"{kind} {edge}: a bracketing point is not finite")
    if not np.isfinite(isat) or isat <= 0:
        raise ModelError(f"{kind} {edge}: I_sat {isat} is not a positive current")
    scale = cap_scale / isat / time_scale

    def residual(params):
        p = params.valuesdict()
        return p["a"] + loads * scale * p["v"] - values

    params = lmfit.Parameters()
    params.add("a", value=float(values[0]))
    params.add("v", value=0.35, min=0.0)
    result = lmfit.minimize(residual, params, method="leastsq")
    best = result.params.valuesdict()
    if not result.success or not all(np.isfinite(list(best.values()))):
        raise ModelError(f"{kind} {edge}: bracketing fit failed")
    errors = residual(result.params)
    relative = np.abs(errors) / np.maximum(np.abs(values), 1e-30)
    return Fit(kind, edge, float(best["a"]), 0.0, float(best["v"]), float(isat),
               float(np.sqrt(np.mean(errors ** 2))), float(100 * relative.max()), len(values))


def error_pct(model_value, reference):
    if not (np.isfinite(model_value) and np.isfinite(reference)):
        raise ModelError(f"error of a value that is not finite ({model_value}, {reference})")
    if reference == 0:
        raise ModelError("reference value is zero")
    return 100.0 * abs(model_value - reference) / abs(reference)


def against_table(fit_, index_1, index_2, values, cap_scale, time_scale):
    """Model error in percent at every grid point of a table of the same arc and edge."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ModelError("reference table does not match its index")
    return [error_pct(fit_(s, c, cap_scale, time_scale), values[i, j])
            for i, s in enumerate(index_1) for j, c in enumerate(index_2)]
