import json
import math
import statistics
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import kit, limits, logic, sets, shipped, spice
from .checks.paths import definitions, judge, netlist, opensta
from .files import plain, write_file
from .records import RecordError, job_path, read_job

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
CELL_STEPS = 100         # maximum step of a cell run as a share of its half window
STEP_DIVISOR = 40        # and as a share of the expected far-end 90 % time
CELL_SPAN = 4.0          # half window over the expected far-end 90 % time, besides the input ramp
TIGHT_FACTOR = 10        # the step check's reference takes a tenth of the cell run's step
SETTLE = 0.02            # share of the supply left at the end of a half window
LAYERS = ("M2", "M3", "M4", "M5", "M6", "M7")
LEFT_OUT = {"M1": "its capacitance in setRC.tcl is a placeholder (1e-10)"}
LENGTHS = (25.0, 100.0, 400.0)   # um, the cell comparison on every layer
DOUBLINGS = 12
SEARCH_STEPS = 8
ROUNDS = 3               # searches per layer, each on the slowest state of the last direct run
FIRST_GUESS = 50.0       # um, where the drive model gives no positive guess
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


# LIMITS

def far_end_limit(driver_lib, driver_pin, receiver_lib, receiver_pin):
    """The least of the driving output's max_transition and the receiving input's, each from its own file."""
    driver, source = limits.output_max_transition(driver_lib, driver_pin)
    if receiver_pin not in receiver_lib.pins or receiver_lib.pins[receiver_pin].direction != "input":
        raise WireError(f"{receiver_lib.cell} has no input pin {receiver_pin}")
    receiver = receiver_lib.pins[receiver_pin].max_transition
    if receiver is None or not math.isfinite(receiver) or receiver <= 0:
        raise WireError(f"{receiver_lib.cell}/{receiver_pin} has no max_transition")
    limit = min(driver, receiver)
    set_by = "both" if receiver == driver else "receiver" if receiver < driver else "driver"
    return {"limit": limit, "set_by": set_by,
            "driver": driver, "driver_source": source, "driver_file": str(driver_lib.path),
            "receiver": receiver, "receiver_pin": receiver_pin, "receiver_file": str(receiver_lib.path)}


def receiver(capacitance):
    """The input pin with the largest whole-swing charge and that charge per volt (the larger edge)."""
    values = {}
    for pin, record in capacitance.items():
        try:
            edges = [float(record["rise_swing"]), float(record["fall_swing"])]
        except (KeyError, TypeError, ValueError):
            raise WireError(f"input pin {pin} has no whole-swing capacitance") from None
        if not all(math.isfinite(value) and value > 0 for value in edges):
            raise WireError(f"input pin {pin} has a capacitance of {edges}")
        values[pin] = max(edges)
    if not values:
        raise WireError("the cell has no measured input capacitance")
    pin = max(sorted(values), key=lambda name: values[name])
    return pin, values[pin]


def judge(transition, limit, time_scale):
    """A direct run at the reported length: within 5 % or 2 ps of the limit."""
    if transition is None or not math.isfinite(transition):
        return False, "the direct run gave no far-end transition"
    allowed = limits.bound(limit, time_scale)
    error = transition - limit
    if abs(error) > allowed:
        return False, f"far-end transition {transition:.4g} is {error:+.3g} from {limit:g} (allowed {allowed:.3g})"
    return True, "within bound"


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


def _measures(names):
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
    control += _measures(("t90", "d50", "end"))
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


def cell_point(job, arc_state, slew, wire, load, other_load, expected, name, tight=False):
    """The cell drives the ladder from its output pin; the input follows the library's driver waveform.
    slew and loads in library units, wire as ohm and F, expected far-end 90 % time in s. A tight run is the
    step check's reference."""
    state = arc_state.state
    shape, _ = ch.waveform_shape(job.header)
    ramp = shape[-1] * slew * job.time_scale
    half = ramp + CELL_SPAN * max(expected, 1e-12)
    t0 = 0.05 * half + 1e-12
    t1 = t0 + half
    stop = t1 + half
    step = min(half / CELL_STEPS, max(expected, 1e-12) / STEP_DIVISOR)
    if tight:
        step /= TIGHT_FACTOR
    resistance, capacitance = wire
    params = ch._point_params(job, state, slew, load, t0, t1)
    params.update(rw=spice.number(resistance), cw=spice.number(capacitance))
    ladder, far = ladder_lines(state.output, SEGMENTS, shorted=resistance == 0)
    vdd = job.vdd
    first, second = ch._edges(state)
    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    for tag, in_edge, out_edge, after in (("1", "rise", first, 0.0), ("2", "fall", second, t1)):
        delay_at = f" td={spice.number(after)}" if after else ""
        in_level = job.threshold("input_threshold", in_edge) * vdd
        far_level = (FAR if out_edge == "rise" else 1 - FAR) * vdd
        lower = job.threshold("slew_lower_threshold", out_edge) * vdd
        upper = job.threshold("slew_upper_threshold", out_edge) * vdd
        start, end = (lower, upper) if out_edge == "rise" else (upper, lower)
        control.append(f"meas tran n{tag} trig v({state.related}) val={spice.number(in_level)}{delay_at} "
                       f"{in_edge}=1 targ v({far}) val={spice.number(far_level)}{delay_at} {out_edge}=1")
        control.append(f"meas tran f{tag} trig v({far}) val={spice.number(start)}{delay_at} {out_edge}=1 "
                       f"targ v({far}) val={spice.number(end)}{delay_at} {out_edge}=1")
        settled_at = (t1 if tag == "1" else stop) - 2 * step
        control.append(f"meas tran e{tag} find v({far}) at={spice.number(settled_at)}")
    measures = ["n1", "f1", "e1", "n2", "f2", "e2"]
    control += _measures(measures)
    others = [pin.name for pin in job.lib.outputs() if pin.name != state.output]
    inputs = [pin.name for pin in job.lib.inputs()]
    deck = spice.render(
        "ladder.sp", job=f"{job.name} {job.corner} {name}",
        includes=f'.include "{job.models}"\n.include "{job.netlist_path}"',
        temp=spice.number(job.header.nom_temperature), vdd=spice.number(vdd), wire_resistance=params["rw"],
        wire_capacitance=params["cw"], load=params["cl"],
        parameters=f"sl={params['sl']} t0={params['t0']} t1={params['t1']}", levels=ch._levels(job, state),
        driver=ch._sources(job, state) + f"\nX1 {' '.join(job.netlist.ports)} {job.name}", ladder=ladder, far=far,
        loads="\n".join(f"C{pin} {pin} 0 {spice.number(other_load * job.cap_scale)}" for pin in others),
        saves=" ".join(f"v({node})" for node in inputs + [state.output, far]), control="\n".join(control),
        tolerance=f" reltol={ch.TIGHT_RELTOL:g}" if tight else "")
    return spice.Point(name + (" tight" if tight else ""), deck, params, control, measures, job.includes)


def far_end(job, arc_state, result):
    """Per output edge, the far-end 90 % time from the input's threshold and the far-end transition, in
    library time; None where a measure failed or the far end did not settle in its window."""
    if result.failed:
        return None, f"measure failed: {', '.join(result.failed)}"
    first, second = ch._edges(arc_state.state)
    finals = {"rise": job.vdd, "fall": 0.0}
    values = {}
    for tag, edge in (("1", first), ("2", second)):
        if abs(result.values[f"e{tag}"] - finals[edge]) > SETTLE * job.vdd:
            return None, f"far end did not settle in its window (e{tag} = {result.values[f'e{tag}']:.4g} V)"
        values[edge] = {"far_90": result.values[f"n{tag}"] / job.time_scale,
                        "transition": result.values[f"f{tag}"] / job.time_scale}
    return values, None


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
              "thesis_pct": THESIS_PCT, "cost": _cost(cost)}
    record["complete"] = not failures and len(rows) == len(cases) and len(checks) == len(corners)
    if rows:
        record["summary"] = spread([row["error_pct"] for row in rows])
        line = [row["error_pct"] for row in rows if row["r_ratio"] >= 1 and row["c_ratio"] >= 1]
        if line:
            record["line_summary"] = spread(line)
    if checks:
        record["ladder_worst_pct"] = max((check["error_pct"] for check in checks), key=abs)
    return record


def _cost(cost):
    return {"points": cost.points, "cached": cost.cached, "repeats": cost.repeats,
            "core_seconds": cost.core_seconds, "peak_session_kb": cost.peak_kb}


# SEARCH

@dataclass
class Search:
    length: float                 # um, reported
    zero: bool                    # the driver is over the limit with no wire
    trail: list = field(default_factory=list)   # (length, far-end transition) of every probe
    bracket: tuple = ()


def search(transition_at, limit, allowed, guess, doublings=DOUBLINGS, steps=SEARCH_STEPS):
    """Longest length whose far-end transition reaches the limit: a probe at no wire, at most doublings
    from the guess to bracket the limit, then at most steps of regula falsi (Illinois), and the length
    interpolated in the last bracket. transition_at(length) gives a transition or None."""
    trail = []

    def probe(length):
        value = transition_at(length)
        if value is None or not math.isfinite(value):
            raise WireError(f"no far-end transition at {length:.4g} um")
        trail.append((length, value))
        return value

    start = probe(0.0)
    if start > limit:
        return Search(0.0, True, trail)
    if not (math.isfinite(guess) and guess > 0):
        raise WireError(f"a search cannot start from {guess} um")

    # BRACKET
    low, low_value, high = 0.0, start, guess
    for _ in range(doublings + 1):
        high_value = probe(high)
        if high_value > limit:
            break
        low, low_value, high = high, high_value, 2 * high
    else:
        raise WireError(f"the far-end transition stays under {limit:g} up to {low:g} um")

    # REGULA FALSI
    weight_low, weight_high = low_value - limit, high_value - limit
    last = None
    for _ in range(steps):
        if min(limit - low_value, high_value - limit) <= allowed / 4:
            break
        length = low + (high - low) * -weight_low / (weight_high - weight_low)
        value = probe(length)
        if value > limit:
            high, high_value, weight_high = length, value, value - limit
            if last == "high":
                weight_low /= 2
            last = "high"
        else:
            low, low_value, weight_low = length, value, value - limit
            if last == "low":
                weight_high /= 2
            last = "low"
    length = low + (high - low) * (limit - low_value) / (high_value - low_value)
    return Search(length, False, trail, (low, low_value, high, high_value))


def first_guess(fit, slew, load, layer, limit, time_scale, cap_scale):
    """Length at which the lumped transition model reaches the limit with the wire's capacitance, halved for
    the wire's resistance; FIRST_GUESS where the model gives none."""
    per_load = fit["voltage"] / fit["isat"] * cap_scale / time_scale       # library time per library load
    room = limit - fit["intercept"] - fit["slope"] * slew - per_load * load
    if not (math.isfinite(room) and per_load > 0 and room > 0):
        return FIRST_GUESS
    length = room / per_load / (layer.capacitance * 1e-15 / cap_scale) / 2
    return length if math.isfinite(length) and length > 1.0 else FIRST_GUESS


# CELL

def make_job(result, build, cache):
    """The cell of a job record, prepared in its own folder under build/<set>/wire/."""
    name = result["cell"]
    base, flavour = sets.split_name(name)
    folder = Path(build).resolve() / "wire" / f"{name}.{result['corner']}"
    lib = shipped.read_cell(result["shipped"], name)
    netlist_path, netlist = kit.prepare(base, flavour, folder / "netlist")
    return ch.Job(base, flavour, result["corner"], name, lib, netlist_path, netlist, kit.model_file(result["corner"]),
                  folder, spice.Cache(cache))


@dataclass
class Case:
    """One output pin: its limiting state, that state's fits, the receiver and the far-end limit."""
    pin: str
    arc_state: ch.ArcState
    states: list            # every state of the pin
    fits: dict              # delay_rise ... transition_fall, as in the job record
    receiver: str
    load: float             # c_l, library capacitance
    limit: dict
    middle_slew: float      # library time
    search_slew: float

    def expected(self, job, wire, slew, load=None):
        """Far-end 90 % time in s from the drive model and the formula, to size a window."""
        far_load = (self.load if load is None else load) * job.cap_scale
        return max(intrinsic(self.fits[f"delay_{edge}"], slew, job.time_scale)
                   + sakurai(linear_driver(self.fits[f"delay_{edge}"]["r_t"]), wire[0], wire[1], far_load)
                   for edge in EDGES)


def _state_fits(result, label):
    found = [state for state in result.get("states", []) if state["state"] == label]
    if len(found) != 1:
        raise WireError(f"{result['cell']}: {len(found)} job records of state {label}")
    fits = found[0].get("fits", {})
    wanted = [f"{kind}_{edge}" for kind in ("delay", "transition") for edge in EDGES]
    if sorted(fits) != sorted(wanted):
        raise WireError(f"{result['cell']} {label}: the job holds the fits {sorted(fits)}")
    return fits


def pin_case(job, result, pin):
    limit_record = result.get("limits", {}).get(pin)
    if not limit_record or "max_capacitance" not in limit_record:
        reason = f" ({limit_record['error']})" if limit_record and "error" in limit_record else ""
        raise WireError(f"{job.name}/{pin} has no limit in its job record{reason}")
    label = limit_record["limiting"].rpartition(":")[0]
    states = [arc_state for arc_state in ch.arc_states(job) if arc_state.state.output == pin]
    arc_state = next((arc_state for arc_state in states if arc_state.label == label), None)
    if arc_state is None:
        raise WireError(f"{job.name}: no arc state {label}")
    receiving, load = receiver(result.get("capacitance", {}))
    index = arc_state.reference.tables["cell_rise"].index_1
    return Case(pin, arc_state, states, _state_fits(result, label), receiving, load,
                far_end_limit(job.lib, pin, job.lib, receiving), float(index[len(index) // 2]),
                float(limit_record["slew"]))


def intrinsic(fit, slew, time_scale):
    return (fit["intercept"] + fit["slope"] * slew) * time_scale


def predict(fit, r_90, wire, load, slew, time_scale):
    """Far-end 90 % time in s by r_t/ln 2 with the drive model's intrinsic term, and by r_90 with its own
    intercept; wire as ohm and F, load in F."""
    resistance, capacitance = wire
    linear = intrinsic(fit, slew, time_scale) + sakurai(linear_driver(fit["r_t"]), resistance, capacitance, load)
    ninety = r_90["intercept_s"] + sakurai(r_90["ohm"], resistance, capacitance, load)
    return linear, ninety


def _run(job, points, folder, title):
    results, cost = simulate(points, folder, job.cache, f"{job.name} {title}")
    job.cost.add(cost)
    return results


def lumped_fit(job, case, folder):
    """r_90 per edge from the cell's far-end 90 % time against the lumped loads of the shipped index, at the
    middle index slew."""
    loads = [float(value) for value in case.arc_state.reference.tables["cell_rise"].index_2]
    points = [cell_point(job, case.arc_state, case.middle_slew, (0.0, 0.0), value, case.load,
                         case.expected(job, (0.0, 0.0), case.middle_slew, value), f"{case.pin} lumped {value:g}")
              for value in loads]
    measured = []
    for value, run in zip(loads, _run(job, points, folder, f"{case.pin} lumped")):
        values, reason = far_end(job, case.arc_state, run)
        if values is None:
            raise WireError(f"{job.name}/{case.pin} at a lumped {value:g}: {reason}")
        measured.append(values)
    fitted = {}
    for edge in EDGES:
        ohm, intercept, residual = fit_r90([value * job.cap_scale for value in loads],
                                           [values[edge]["far_90"] * job.time_scale for values in measured])
        r_t = case.fits[f"delay_{edge}"]["r_t"]
        fitted[edge] = {"ohm": ohm, "intercept_s": intercept, "residual_max_pct": residual, "r_t_ohm": r_t,
                        "linear_ohm": linear_driver(r_t)}
    return fitted, [{"load": value, **values} for value, values in zip(loads, measured)]


def compare(job, case, layers, lengths, r_90, folder):
    """The transistor-level cell into the ladder at the middle index slew, against both predictions."""
    cases = [(layer, length) for layer in layers.values() for length in lengths]
    points = [cell_point(job, case.arc_state, case.middle_slew, layer.wire(length), case.load, case.load,
                         case.expected(job, layer.wire(length), case.middle_slew),
                         f"{case.pin} {layer.name} {length:g} um") for layer, length in cases]
    rows = []
    for (layer, length), run in zip(cases, _run(job, points, folder, f"{case.pin} wires")):
        wire = layer.wire(length)
        values, reason = far_end(job, case.arc_state, run)
        for edge in EDGES:
            row = {"layer": layer.name, "length": length, "edge": edge, "resistance_ohm": wire[0],
                   "capacitance_ff": wire[1] * 1e15}
            if values is None:
                row["failed"] = reason
            else:
                linear, ninety = predict(case.fits[f"delay_{edge}"], r_90[edge], wire, case.load * job.cap_scale,
                                         case.middle_slew, job.time_scale)
                measured = values[edge]["far_90"] * job.time_scale
                row.update(spice_ps=measured * 1e12, linear_ps=linear * 1e12, r90_ps=ninety * 1e12,
                           linear_error_pct=error_pct(linear, measured), r90_error_pct=error_pct(ninety, measured))
            rows.append(row)
    return rows


def slower_edge(values):
    """The larger far-end transition of the two output edges of one run."""
    return max(values[edge]["transition"] for edge in EDGES)


def steeper(fits):
    """The transition fit of the edge whose transition grows fastest with load."""
    return max((fits[f"transition_{edge}"] for edge in EDGES), key=lambda fit: fit["voltage"] / fit["isat"])


def slowest(transitions):
    """The state with the largest far-end transition; None where no state gave one."""
    found = {label: value for label, value in transitions.items() if value is not None and math.isfinite(value)}
    return max(sorted(found), key=lambda label: found[label]) if found else None


def judge_states(transitions, searched, limit, time_scale):
    """The direct run of every state at the reported length: the searched state within 5 % or 2 ps of the
    limit, and no other state over it by more than that. A state without a transition fails."""
    passed, detail = judge(transitions.get(searched), limit, time_scale)
    problems = [] if passed else [detail]
    for label, value in sorted(transitions.items()):
        if label == searched:
            continue
        if value is None or not math.isfinite(value):
            problems.append(f"{label} gave no far-end transition")
        elif not limits.under_limit(value, limit, time_scale):
            problems.append(f"{label} reaches {value:.4g}, over {limit:g} by more than the bound")
    return not problems, "; ".join(problems) or "within bound"


def far_transitions(job, case, layer, length, slew, states, folder, title):
    """The larger far-end transition of the two edges per state, None where a run failed, with reasons."""
    wire = layer.wire(length)
    points = [cell_point(job, arc_state, slew, wire, case.load, case.load, case.expected(job, wire, slew),
                         f"{arc_state.label} {layer.name} {length:.6g} um at {slew:g}") for arc_state in states]
    transitions, reasons = {}, []
    for arc_state, run in zip(states, _run(job, points, folder, title)):
        values, reason = far_end(job, arc_state, run)
        transitions[arc_state.label] = None if values is None else slower_edge(values)
        if values is None:
            reasons.append(f"{arc_state.label}: {reason}")
    return transitions, reasons


def longest_wire(job, case, layer, folder, written_lib):
    """The bounded search on one state, then one direct run of every state at the reported length. The search
    starts on the pin's limiting state at lumped load; where another state is slower at the reported length, it
    runs again on that state, at most ROUNDS times in all."""
    limit = case.limit["limit"]
    entry = {"layer": layer.name, "limit": limit, "slew": case.search_slew, "rounds": []}
    searched = case.arc_state
    states = {arc_state.label: arc_state for arc_state in case.states}
    guess = first_guess(steeper(case.fits), case.search_slew, case.load, layer, limit, job.time_scale,
                        job.cap_scale)
    for number in range(1, ROUNDS + 1):
        def transition_at(length, searched=searched):
            found, _ = far_transitions(job, case, layer, length, case.search_slew, [searched],
                                       folder / "search", f"{case.pin} {layer.name} search")
            return found[searched.label]

        try:
            found = search(transition_at, limit, limits.bound(limit, job.time_scale), guess)
        except WireError as error:
            entry.update(state=searched.label, passed=False, detail=f"search failed on {searched.label}: {error}")
            return entry
        entry.update(state=searched.label, length=found.length, zero=found.zero,
                     probes=[list(item) for item in found.trail], bracket=list(found.bracket))
        if found.zero:
            entry.update(passed=True, transition=found.trail[0][1], error_pct=None, spef=None,
                         detail=f"{searched.label} is over the limit with no wire ({found.trail[0][1]:.4g} against "
                                f"{limit:g}), so the longest wire is zero")
            return entry

        # DIRECT RUN
        transitions, reasons = far_transitions(job, case, layer, found.length, case.search_slew, case.states,
                                               folder / "direct", f"{case.pin} {layer.name} direct")
        passed, detail = judge_states(transitions, searched.label, limit, job.time_scale)
        entry["rounds"].append({"state": searched.label, "length": found.length,
                                "transition": transitions[searched.label], "passed": passed})
        slowest_label = slowest(transitions)
        if passed or reasons or slowest_label == searched.label:
            break
        searched, guess = states[slowest_label], found.length

    own = transitions[searched.label]
    if len(entry["rounds"]) > 1:
        detail += f" after {len(entry['rounds'])} searches, the last on {searched.label}"
    entry.update(transition=own, error_pct=None if own is None else 100.0 * (own - limit) / limit,
                 others={label: value for label, value in transitions.items() if label != searched.label},
                 passed=passed, detail="; ".join(reasons + [detail]) if reasons else detail)
    entry["spef"] = spef_check(job, case, layer, found.length, folder / "spef", written_lib)
    return entry


def study_pin(job, result, pin, folder, written_lib, setrc=None, layers=LAYERS, lengths=LENGTHS):
    case = pin_case(job, result, pin)
    record = {"pin": pin, "state": case.arc_state.label, "receiver": case.receiver, "load": case.load,
              "far_end_limit": case.limit, "middle_slew": case.middle_slew, "search_slew": case.search_slew,
              "fits": {key: {name: fit[name] for name in ("intercept", "slope", "voltage", "isat", "r_t")}
                       for key, fit in case.fits.items()}}
    found = {name: read_layer(name, job.header, setrc) for name in layers}
    record["layers"] = {name: {"ohm_per_um": layer.resistance, "ff_per_um": layer.capacitance}
                        for name, layer in found.items()}
    record["r_90"], record["lumped"] = lumped_fit(job, case, folder / "lumped")
    record["comparison"] = compare(job, case, found, lengths, record["r_90"], folder / "compare")
    record["longest"] = {name: longest_wire(job, case, layer, folder / name, written_lib)
                         for name, layer in found.items()}
    return record


# SPEF

def wire_path(job, case, layer, length):
    """The driving state into the wire and the cell's own receiving input, as a timed path with one wired net."""
    inputs = [pin.name for pin in job.lib.inputs()]
    receiving = None
    for output in job.lib.outputs():
        try:
            receiving = logic.sensitise(output.function, output.name, case.receiver, inputs)[0]
            break
        except logic.LogicError:
            continue
    if receiving is None:
        raise WireError(f"{job.name}/{case.receiver} reaches no output")
    resistance, capacitance = layer.wire(length)
    state = case.arc_state.state
    stages = [definitions.Stage(job.name, state.related, case.pin, dict(state.sides)),
              definitions.Stage(job.name, case.receiver, receiving.output, dict(receiving.sides))]
    return definitions.TimingPath(f"wire_{case.pin}_{layer.name}", stages, case.middle_slew * job.time_scale / 1e-12,
                            case.load * job.cap_scale / 1e-15, [definitions.Wire(resistance, capacitance * 1e15)])


def spef_check(job, case, layer, length, folder, written_lib):
    """The wire as SPEF, read by OpenSTA with the written library; a cell outside the written library is not
    judged, as in the timed paths."""
    if written_lib is None:
        return {"judged": False, "passed": None, "detail": f"not judged: {job.name} is not in the written library"}
    folder = Path(folder)
    try:
        path = wire_path(job, case, layer, length)
        plan = netlist.plan_path(path, {job.name: written_lib})
        folder.mkdir(parents=True, exist_ok=True)
        spef = folder / f"{path.name}.spef"
        netlist.write_spef(plan, spef)
        run = opensta.run_sta(plan, folder / "sta", spef)
    except (WireError, definitions.PathError, logic.LogicError, OSError) as error:
        return {"judged": True, "passed": False, "detail": f"SPEF: {error}"}
    return {"judged": True, "passed": not run.messages, "file": str(spef),
            "detail": "; ".join(run.messages) or "OpenSTA reads it with no warning"}


# SET

NOT_STUDIED = "its cell bench drives a combinational input, and a flip-flop's clock bench is not in the study yet"


def study_cell(result, build, cache, written_lib=None, setrc=None):
    record = {"cell": result["cell"], "corner": result["corner"], "job_run": result.get("run"), "pins": {}}
    if sets.split_name(result["cell"])[0] in sets.REGISTERS:
        record["not_studied"] = NOT_STUDIED
        return record
    try:
        job = make_job(result, build, cache)
    except (kit.KitError, shipped.ShippedError, ValueError, OSError) as error:
        record["error"] = f"cannot prepare {result['cell']}: {error}"
        return record
    for pin in job.lib.outputs():
        try:
            record["pins"][pin.name] = study_pin(job, result, pin.name, job.folder / "runs" / pin.name, written_lib,
                                                 setrc)
        except (WireError, limits.LimitError, ch.CharacteriseError, spice.SpiceError, logic.LogicError) as error:
            record["pins"][pin.name] = {"pin": pin.name, "error": str(error)}
    record["cost"] = _cost(job.cost)
    return record


def _cell_task(arguments):
    try:
        return study_cell(*arguments)
    except Exception as error:  # a crashed cell is reported by name, never dropped
        result = arguments[0]
        return {"cell": result.get("cell"), "corner": result.get("corner"), "pins": {},
                "error": f"crash: {type(error).__name__}: {error}"}


def _grid_task(arguments):
    folder, cache = arguments
    try:
        return formula_grid(folder, spice.Cache(cache))
    except Exception as error:
        return {"complete": False, "rows": [], "ladder_check": [],
                "failures": [f"crash: {type(error).__name__}: {error}"]}


def job_records(build, set_name):
    """The job record of every cell of the set; one that is missing or unreadable is kept as an error."""
    records = []
    for cell, flavour in sets.SETS[set_name]:
        for corner in sets.STUDY_CORNERS:
            name = sets.full_name(cell, flavour)
            try:
                records.append(read_job(job_path(build, name, corner), name, corner))
            except RecordError as error:
                records.append({"cell": name, "corner": corner, "error": str(error)})
    return records


def run_set(set_name, build, cache, jobs, run="", setrc=None, executor=None):
    """The whole study of one set, written to build/<set>/wire.json and reports/wire.md. executor(jobs) gives
    the pool; the command passes its own, whose workers end with the run."""
    build, cache = Path(build).resolve(), Path(cache).resolve()
    written = judge.written_cells(build)
    results = job_records(build, set_name)
    tasks = []
    # Longest first, as in the characterisation, so that the largest cell starts at once
    for result in sorted(results, key=lambda item: sets.CELLS.index(sets.split_name(item["cell"])[0]),
                         reverse=True):
        if "error" in result:
            continue
        library = build / "lib" / result["corner"] / f"{result['cell']}.lib"
        tasks.append((result, build, cache, str(library) if result["cell"] in written else None, setrc))
    with (executor or (lambda count: ProcessPoolExecutor(max_workers=count)))(jobs) as pool:
        grid = pool.submit(_grid_task, (build / "wire" / "formula", cache))
        cells = list(pool.map(_cell_task, tasks))
    cells += [{"cell": result["cell"], "corner": result["corner"], "pins": {}, "error": result["error"]}
              for result in results if "error" in result]
    order = [result["cell"] for result in results]
    cells.sort(key=lambda record: order.index(record["cell"]))
    record = {"set": set_name, "run": run, "layers": list(LAYERS), "lengths": list(LENGTHS),
              "left_out_layers": LEFT_OUT, "formula": grid.result(), "cells": cells}
    record["cost"] = total_cost(record)
    write_file(build / "wire.json", json.dumps(record, indent=1, default=plain))
    write_report(record, build / "reports" / "wire.md")
    return record


def total_cost(record):
    parts = [record["formula"].get("cost", {})] + [cell.get("cost", {}) for cell in record["cells"]]
    return {name: sum(part.get(name, 0) for part in parts)
            for name in ("points", "cached", "repeats", "core_seconds")}


# REPORT

def _number(value, digits=1, sign=False):
    if value is None:
        return ""
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def _pins(record):
    for cell in record["cells"]:
        for pin, entry in cell["pins"].items():
            yield cell, pin, entry


def formula_markdown(grid):
    lines = ["## Sakurai's formula against the ladder", ""]
    if not grid.get("rows"):
        return lines + ["The formula grid gave no result."] + [f"- {text}" for text in grid.get("failures", [])]
    ratios = grid["ratios"]
    summary = grid["summary"]
    worst = next(row for row in grid["rows"] if row["error_pct"] == summary["worst_pct"])
    lines += [f"A step through a linear driver of {grid['driver_ohm'] / 1e3:g} kohm drives a {grid['segments']}-segment "
              f"RC ladder of total resistance R and capacitance C and a far-end load c_l of {grid['load_ff']:g} fF. "
              "The formula T = 1.02·C·R + 2.21·(c_l·r_t + c_l·R + r_t·C) is compared with the far end's 90 % "
              f"crossing over {len(ratios)} values each of R/r_t and C/c_l from {ratios[0]:g} to {ratios[-1]:g}. "
              "An error is the formula's time against the ladder's.", "",
              "| figure | formula against the ladder |", "|---|---|",
              f"| worst | {summary['worst_pct']:+.2f} % (R/r_t {worst['r_ratio']:g}, C/c_l {worst['c_ratio']:g}) |",
              f"| median | {summary['median_pct']:+.2f} % |",
              f"| range | {summary['least_pct']:+.2f} % to {summary['greatest_pct']:+.2f} % |",
              f"| points | {summary['count']} |"]
    line = grid.get("line_summary")
    if line:
        lines.append(f"| range where R/r_t and C/c_l are both 1 or more | {line['least_pct']:+.2f} % to "
                     f"{line['greatest_pct']:+.2f} % over {line['count']} points |")
    lines += [f"| thesis | within {grid['thesis_pct']:g} % |", "",
              "Error in percent by R/r_t (rows) and C/c_l (columns):", "",
              "| R/r_t | " + " | ".join(f"{value:g}" for value in ratios) + " |",
              "|---|" + "---|" * len(ratios)]
    table = {(row["r_ratio"], row["c_ratio"]): row["error_pct"] for row in grid["rows"]}
    for r in ratios:
        lines.append(f"| {r:g} | " + " | ".join(_number(table.get((r, c)), 2, True) for c in ratios) + " |")
    lines += ["", f"The ladder's own error, {grid['segments']} segments against {grid['check_segments']} at the "
              "grid's corners, is not charged to the formula:", "",
              "| R/r_t | C/c_l | 20 segments (ps) | 100 segments (ps) | difference (%) |", "|---|---|---|---|---|"]
    lines += [f"| {check['r_ratio']:g} | {check['c_ratio']:g} | {check['segments_20_ps']:.3f} | "
              f"{check['segments_100_ps']:.3f} | {check['error_pct']:+.3f} |" for check in grid["ladder_check"]]
    lines += [f"- {text}" for text in grid.get("failures", [])]
    return lines


def slope_ratio(fitted):
    """The 90 % load slope over the 50 % one, 2.21·r_90/r_t; a linear resistor gives 2.21/ln 2."""
    return 2.21 * fitted["ohm"] / fitted["r_t_ohm"]


def prediction_markdown(record):
    lines = ["## The cells' prediction", "",
             "Each output pin's limiting state drives the ladder at the middle slew of its index, with c_l at the far "
             "end and every other output loaded with c_l. The figure is the time from the input's delay threshold to "
             "the far end's 90 % crossing. The cell's prediction takes r_90, fitted on the cell's far-end 90 % times "
             "at the lumped loads of the shipped index (slope over 2.21), with its own intercept. The thesis's "
             "direct reading is given beside it: the linear driver r_t/ln 2, which has the drive model's 50 % slope "
             "r_t = V_d/I_sat, with the model's intrinsic term t_0 + k_s·s. A transistor is no linear resistor, so "
             "its 90 % load slope is a smaller multiple of its 50 % slope than a resistor's "
             f"2.21/ln 2 = {2.21 / LN2:.2f}, and r_t/ln 2 puts the far end late. Neither prediction is fitted on a "
             f"wire run. Errors are the prediction against ngspice, over lengths of "
             f"{', '.join(f'{value:g}' for value in record['lengths'])} um and both output edges.", "",
             "| cell | pin | state | edge | r_90 (kohm) | r_90 intercept (ps) | r_90 fit, worst residual (%) | "
             "r_t (kohm) | r_t/ln 2 (kohm) | 90 % slope over 50 % slope |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        for edge, fitted in entry.get("r_90", {}).items():
            lines.append(f"| {cell['cell']} | {pin} | {entry['state']} | {edge} | {fitted['ohm'] / 1e3:.3f} | "
                         f"{fitted['intercept_s'] * 1e12:.2f} | {fitted['residual_max_pct']:.2f} | "
                         f"{fitted['r_t_ohm'] / 1e3:.3f} | {fitted['linear_ohm'] / 1e3:.3f} | "
                         f"{slope_ratio(fitted):.2f} |")
    lines += ["", "| cell | pin | layer | r_90 median (%) | r_90 worst (%) | r_t/ln 2 median (%) | "
              "r_t/ln 2 worst (%) | runs |", "|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        for layer in record["layers"]:
            rows = [row for row in entry.get("comparison", []) if row["layer"] == layer and "failed" not in row]
            if not rows:
                continue
            linear = spread([row["linear_error_pct"] for row in rows])
            ninety = spread([row["r90_error_pct"] for row in rows])
            lines.append(f"| {cell['cell']} | {pin} | {layer} | {ninety['median_pct']:+.1f} | "
                         f"{ninety['worst_pct']:+.1f} | {linear['median_pct']:+.1f} | {linear['worst_pct']:+.1f} | "
                         f"{len(rows)} |")
    return lines


def longest_markdown(record):
    left_out = ", ".join(f"{name}, because {reason}" for name, reason in record["left_out_layers"].items())
    lines = ["## Longest wires under max_transition", "",
             "The far-end limit is the least of the driving pin's max_transition and the receiving input's, each "
             "read from its own Liberty file. The receiver is the cell's own input pin with the largest "
             "whole-swing charge, which is c_l. The search runs the pin's limiting state at lumped load at the "
             "largest index slew, brackets the limit by doubling and narrows it by at most "
             f"{SEARCH_STEPS} steps of regula falsi. One direct run of every state of the pin at the reported length "
             "then judges it: the searched state within 5 % or 2 ps of the limit, and no other state over it by "
             "more. Where another state is slower there, the search runs again on that state, at most "
             f"{ROUNDS} times in all. A driver over the limit with no wire is reported as zero length. Left out: "
             f"{left_out}.", "",
             "| cell | pin | receiver | c_l (fF) | limit (ps) | set by | layer | searched state | length (um) | "
             "R (kohm) | C (fF) | direct run (ps) | error (%) | result | SPEF |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        if "error" in entry:
            lines.append(f"| {cell['cell']} | {pin} | | | | | | | | | | | | FAIL | |")
            continue
        limit = entry["far_end_limit"]
        for layer, found in entry["longest"].items():
            per_um = entry["layers"][layer]
            length = found.get("length")
            spef = found.get("spef") or {}
            spef_text = "" if not spef else ("not judged" if not spef["judged"] else
                                             "pass" if spef["passed"] else "FAIL")
            resistance = None if length is None else per_um["ohm_per_um"] * length / 1e3
            capacitance = None if length is None else per_um["ff_per_um"] * length
            lines.append(
                f"| {cell['cell']} | {pin} | {entry['receiver']} | {entry['load']:.3f} | {limit['limit']:g} | "
                f"{limit['set_by']} | {layer} | {found.get('state', '')} | {_number(length, 1)} | "
                f"{_number(resistance, 3)} | "
                f"{_number(capacitance, 2)} | {_number(found.get('transition'), 1)} | "
                f"{_number(found.get('error_pct'), 2, True)} | {'pass' if found.get('passed') else 'FAIL'} | "
                f"{spef_text} |")
    return lines


def write_report(record, path):
    cost = record["cost"]
    runs = sorted({cell["job_run"] or "an unlabelled run" for cell in record["cells"] if "job_run" in cell})
    lines = ["# Wire study", "", f"Made by `{record['run']}`." if record["run"] else "",
             f"Fits, limits and input capacitances come from the job records of `{'`; `'.join(runs)}`." if runs
             else "No job record could be read.", "",
             f"The study ran {cost['points']} ngspice points in {cost['core_seconds']:.0f} core-seconds, and "
             f"{cost['cached']} more came from the cache.", ""]
    if record["set"] == "sample":
        lines += ["CI runs the whole study on the sample set, which is its cut of the combinational cell-flavours. "
                  "The library set runs by the same command, `jamlimit wire --set library`, outside CI.", ""]
    lines += formula_markdown(record["formula"]) + [""]
    lines += prediction_markdown(record) + [""]
    lines += longest_markdown(record) + [""]
    notes = [f"- {cell['cell']}: {cell['error']}" for cell in record["cells"] if "error" in cell]
    notes += [f"- {cell['cell']}: not studied, because {cell['not_studied']}" for cell in record["cells"]
              if "not_studied" in cell]
    notes += [f"- {cell['cell']}/{pin}: {entry['error']}" for cell, pin, entry in _pins(record) if "error" in entry]
    for cell, pin, entry in _pins(record):
        notes += [f"- {cell['cell']}/{pin} {row['layer']} {row['length']:g} um {row['edge']}: {row['failed']}"
                  for row in entry.get("comparison", []) if "failed" in row]
        for layer, found in entry.get("longest", {}).items():
            if not found.get("passed"):
                notes.append(f"- {cell['cell']}/{pin} {layer}: {found['detail']}")
            spef = found.get("spef") or {}
            if spef.get("judged") is False or spef.get("passed") is False:
                notes.append(f"- {cell['cell']}/{pin} {layer} SPEF: {spef['detail']}")
    if notes:
        lines += ["## Messages", ""] + notes + [""]
    lines += ["## Cost", "", "| part | points | cached | core-seconds |", "|---|---|---|---|"]
    parts = [("formula grid", record["formula"].get("cost", {}))]
    parts += [(cell["cell"], cell.get("cost", {})) for cell in record["cells"]]
    lines += [f"| {name} | {part.get('points', 0)} | {part.get('cached', 0)} | {part.get('core_seconds', 0):.1f} |"
              for name, part in parts]
    return write_file(path, "\n".join(lines) + "\n")


# SUMMARY

def unfinished(record):
    """What the study could not measure: a failure to run, never a miss of a bound."""
    found = [f"formula grid: {text}" for text in record["formula"].get("failures", [])]
    if not record["formula"].get("complete"):
        found.append("the formula grid is not complete")
    for cell in record["cells"]:
        if "error" in cell:
            found.append(f"{cell['cell']}: {cell['error']}")
    for cell, pin, entry in _pins(record):
        if "error" in entry:
            found.append(f"{cell['cell']}/{pin}: {entry['error']}")
            continue
        found += [f"{cell['cell']}/{pin} {row['layer']} {row['length']:g} um {row['edge']}: {row['failed']}"
                  for row in entry["comparison"] if "failed" in row]
        for layer, item in entry["longest"].items():
            if item.get("transition") is None:
                found.append(f"{cell['cell']}/{pin} {layer}: {item['detail']}")
    return found


def summary_lines(record):
    lines = [f"not studied {cell['cell']}: {cell['not_studied']}" for cell in record["cells"] if "not_studied" in cell]
    summary = record["formula"].get("summary")
    if summary:
        lines.append(f"formula against the {SEGMENTS}-segment ladder: worst {summary['worst_pct']:+.2f} %, median "
                     f"{summary['median_pct']:+.2f} %, range {summary['least_pct']:+.2f} % to "
                     f"{summary['greatest_pct']:+.2f} % over {summary['count']} points (thesis: {THESIS_PCT:g} %)")
    compared = [row for _, _, entry in _pins(record) for row in entry.get("comparison", []) if "failed" not in row]
    if compared:
        ninety = spread([row["r90_error_pct"] for row in compared])
        linear = spread([row["linear_error_pct"] for row in compared])
        lines.append(f"cells into the ladder: r_90 median {ninety['median_pct']:+.1f} %, r_t/ln 2 median "
                     f"{linear['median_pct']:+.1f} % over {len(compared)} runs")
    for cell, pin, entry in _pins(record):
        if "error" in entry:
            lines.append(f"FAIL {cell['cell']}/{pin}: {entry['error']}")
            continue
        for layer, item in entry["longest"].items():
            length = "" if item.get("length") is None else f"{item['length']:.1f} um, "
            lines.append(f"{'pass' if item.get('passed') else 'FAIL'} {cell['cell']}/{pin} {layer}: {length}"
                         f"{item['detail']}")
    cost = record["cost"]
    lines.append(f"wire study: {cost['points']} points simulated, {cost['cached']} cached, "
                 f"{cost['core_seconds']:.1f} core-s")
    return lines
