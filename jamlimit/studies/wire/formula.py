import math
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import spice
from ...checks.paths import definitions


SEGMENTS = 20
CHECK_SEGMENTS = 100
RATIOS = tuple(float(f"{0.1 * 10 ** (k / 4):.4g}") for k in range(9))   # R/r_t and C/c_l, 0.1 to 10
GRID_DRIVER = 1e3        # ohm, the linear driver of the formula grid
GRID_LOAD = 10e-15       # F, its far-end load
GRID_SUPPLY = 1.0        # V of the ideal step
THESIS_PCT = 1.1
FAR = 0.9                # Sakurai's constants belong to the far end's 90 % point
LINEAR_STEPS = 4000      # maximum step of a linear run as a share of its window
LINEAR_SPAN = 4.0        # window of a linear run over the formula's 90 % time
SETTLE = 0.02            # share of the supply left at the end of a half window
LAYERS = ("M2", "M3", "M4", "M5", "M6", "M7")
LEFT_OUT = {"M1": "its capacitance in setRC.tcl is a placeholder (1e-10)"}
EDGES = ("rise", "fall")
LN2 = math.log(2.0)


class WireError(Exception):
    pass


# FORMULA

def sakurai(driver, resistance, capacitance, load):
    """Far-end 90 % time of a step through driver into a line of total resistance and capacitance and a load."""
    return 1.02 * capacitance * resistance + 2.21 * (load * driver + load * resistance + driver * capacitance)


def linear_driver(r_t):
    """A linear driver with the same 50 % slope as the drive model's r_t = V_d/I_sat."""
    return r_t / LN2


def fit_r90(loads, times):
    """r_90, its intercept and the fit's largest residual in percent, from far-end 90 % times against lumped
    load (SI units)."""
    loads = np.asarray(loads, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(loads) < 2 or len(loads) != len(times):
        raise WireError(f"r_90 needs two or more lumped loads with a time each, not {len(loads)} and {len(times)}")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(times))):
        raise WireError("a lumped 90 % time is not finite")
    if len(set(loads.tolist())) < 2:
        raise WireError("r_90 needs two different lumped loads")
    slope, intercept = np.polyfit(loads, times, 1)
    if not slope > 0:
        raise WireError(f"the 90 % time falls with load (slope {slope:g} s/F)")
    residual = np.max(np.abs(intercept + slope * loads - times) / times)
    return float(slope / 2.21), float(intercept), float(100 * residual)


def error_pct(predicted, measured):
    if not (math.isfinite(predicted) and math.isfinite(measured)) or measured <= 0:
        raise WireError(f"cannot compare {predicted} with {measured}")
    return 100.0 * (predicted - measured) / measured


def spread(errors):
    """Worst (largest in size, with its sign), median and range of signed errors."""
    if not errors:
        raise WireError("no errors to summarise")
    worst = max(errors, key=abs)
    return {"worst_pct": worst, "median_pct": statistics.median(errors), "least_pct": min(errors),
            "greatest_pct": max(errors), "count": len(errors)}


# LAYERS

@dataclass
class Layer:
    name: str
    resistance: float     # ohm per um
    capacitance: float    # fF per um

    def wire(self, length):
        """Total resistance (ohm) and capacitance (F) of a length in um."""
        if not (math.isfinite(length) and length >= 0):
            raise WireError(f"a wire of {length} um")
        return self.resistance * length, self.capacitance * length * 1e-15


def read_layer(name, header, setrc=None):
    if name in LEFT_OUT:
        raise WireError(f"layer {name} is left out: {LEFT_OUT[name]}")
    if name not in LAYERS:
        raise WireError(f"unknown layer {name}; the study uses {', '.join(LAYERS)}")
    try:
        resistance, capacitance = definitions.layer_rc(name, header, setrc)
    except definitions.PathError as error:
        raise WireError(str(error)) from None
    if not (resistance > 0 and capacitance > 0):
        raise WireError(f"layer {name} has {resistance:g} ohm and {capacitance:g} fF per um")
    return Layer(name, resistance, capacitance)


# DECKS

def ladder_lines(near, segments, shorted=False):
    """Pi sections from near to the far end; a shorted ladder has 0 V sources for its resistors."""
    nodes = [near] + [f"w{i}" for i in range(1, segments + 1)]
    lines = [f"Cw0 {nodes[0]} 0 {{cw/{2 * segments}}}"]
    lines += [f"Cw{i} {nodes[i]} 0 {{cw/{segments}}}" for i in range(1, segments)]
    lines.append(f"Cw{segments} {nodes[-1]} 0 {{cw/{2 * segments}}}")
    for i in range(segments):
        # ngspice raises a zero resistor to 1e-12 ohm, and a step through 1 kohm into 100 fF behind two such
        # resistors then read 27 % fast
        if shorted:
            lines.append(f"Vw{i + 1} {nodes[i]} {nodes[i + 1]} 0")
        else:
            lines.append(f"Rw{i + 1} {nodes[i]} {nodes[i + 1]} {{rw/{segments}}}")
    return "\n".join(lines), nodes[-1]


def echo_lines(names):
    return [f'echo "JLM {name} $&{name}"' for name in names]


def linear_point(name, driver, resistance, capacitance, load, segments=SEGMENTS):
    """A step through a resistor into the ladder (ohm and F); measures from the step's 50 % point."""
    for label, value in (("driver", driver), ("resistance", resistance), ("capacitance", capacitance),
                         ("load", load)):
        if not (math.isfinite(value) and value >= 0):
            raise WireError(f"{name}: {label} of {value}")
    if driver <= 0 or capacitance + load <= 0:
        raise WireError(f"{name}: a linear run needs a driver and some capacitance")
    stop = LINEAR_SPAN * sakurai(driver, resistance, capacitance, load)
    step = stop / LINEAR_STEPS
    rise = stop * 1e-6
    vdd = GRID_SUPPLY
    ladder, far = ladder_lines("near", segments, shorted=resistance == 0)
    params = {"rw": spice.number(resistance), "cw": spice.number(capacitance), "cl": spice.number(load),
              "rd": spice.number(driver), "tr": spice.number(rise)}
    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}",
               f"meas tran t90 trig v(src) val={vdd / 2:g} rise=1 targ v({far}) val={FAR * vdd:g} rise=1",
               f"meas tran d50 trig v(src) val={vdd / 2:g} rise=1 targ v({far}) val={vdd / 2:g} rise=1",
               f"meas tran end find v({far}) at={spice.number(stop - 2 * step)}"]
    control += echo_lines(("t90", "d50", "end"))
    deck = spice.render(
        "ladder.sp", job=f"{name}, linear driver, {segments} segments", includes="", temp="25",
        vdd=f"{vdd:g}", wire_resistance=params["rw"], wire_capacitance=params["cw"], load=params["cl"],
        parameters=f"rd={params['rd']} tr={params['tr']}", levels="",
        driver="Vstep src 0 PWL(0 0 {tr} {vdd})\nRdriver src near {rd}", ladder=ladder, far=far, loads="",
        saves=f"v(src) v({far})", control="\n".join(control), tolerance="")
    return spice.Point(name, deck, params, control, ["t90", "d50", "end"], [])


def linear_times(result):
    """Far-end 90 % and 50 % times in s; None where a measure failed or the far end did not settle."""
    if result.failed:
        return None, f"measure failed: {', '.join(result.failed)}"
    if result.values["end"] < (1 - SETTLE) * GRID_SUPPLY:
        return None, f"far end did not settle ({result.values['end']:.4g} V)"
    return {"t90": result.values["t90"], "d50": result.values["d50"]}, None


def simulate(points, folder, cache, title):
    """Points of one structure share a session; each other structure gets its own folder."""
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault(spice._shared_part(point.deck), []).append(index)
    results = [None] * len(points)
    cost = spice.SessionCost()
    for number, members in enumerate(groups.values()):
        found, spent = spice.simulate([points[i] for i in members], Path(folder) / f"session{number}", cache,
                                      title)
        cost.add(spent)
        for index, result in zip(members, found):
            results[index] = result
    return results, cost


# FORMULA GRID

def formula_grid(folder, cache, ratios=RATIOS):
    """Sakurai's formula against the 20-segment ladder's far-end 90 % time over R/r_t and C/c_l, and the
    ladder against 100 segments at the grid's corners."""
    driver, load = GRID_DRIVER, GRID_LOAD
    cases = [(r, c) for r in ratios for c in ratios]
    points = [linear_point(f"grid R/r_t {r:g} C/c_l {c:g}", driver, r * driver, c * load, load) for r, c in cases]
    corners = [(r, c) for r in (ratios[0], ratios[-1]) for c in (ratios[0], ratios[-1])]
    points += [linear_point(f"corner R/r_t {r:g} C/c_l {c:g}", driver, r * driver, c * load, load, CHECK_SEGMENTS)
               for r, c in corners]
    results, cost = simulate(points, folder, cache, "formula grid")
    rows, failures = [], []
    for (r, c), result in zip(cases, results[:len(cases)]):
        times, reason = linear_times(result)
        if times is None:
            failures.append(f"R/r_t {r:g}, C/c_l {c:g}: {reason}")
            continue
        formula = sakurai(driver, r * driver, c * load, load)
        rows.append({"r_ratio": r, "c_ratio": c, "ladder_ps": times["t90"] * 1e12, "formula_ps": formula * 1e12,
                     "error_pct": error_pct(formula, times["t90"])})
    checks = []
    for (r, c), result in zip(corners, results[len(cases):]):
        fine, reason = linear_times(result)
        coarse = next((row for row in rows if row["r_ratio"] == r and row["c_ratio"] == c), None)
        if fine is None or coarse is None:
            failures.append(f"ladder check at R/r_t {r:g}, C/c_l {c:g}: {reason or 'no 20-segment time'}")
            continue
        checks.append({"r_ratio": r, "c_ratio": c, "segments_20_ps": coarse["ladder_ps"],
                       "segments_100_ps": fine["t90"] * 1e12,
                       "error_pct": error_pct(coarse["ladder_ps"], fine["t90"] * 1e12)})
    record = {"driver_ohm": driver, "load_ff": load * 1e15, "ratios": list(ratios), "segments": SEGMENTS,
              "check_segments": CHECK_SEGMENTS, "rows": rows, "ladder_check": checks, "failures": failures,
              "thesis_pct": THESIS_PCT, "cost": cost_record(cost)}
    record["complete"] = not failures and len(rows) == len(cases) and len(checks) == len(corners)
    if rows:
        record["summary"] = spread([row["error_pct"] for row in rows])
        line = [row["error_pct"] for row in rows if row["r_ratio"] >= 1 and row["c_ratio"] >= 1]
        if line:
            record["line_summary"] = spread(line)
    if checks:
        record["ladder_worst_pct"] = max((check["error_pct"] for check in checks), key=abs)
    return record


def cost_record(cost):
    return {"points": cost.points, "cached": cost.cached, "repeats": cost.repeats,
            "core_seconds": cost.core_seconds, "peak_session_kb": cost.peak_kb}
