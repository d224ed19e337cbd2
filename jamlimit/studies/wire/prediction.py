import math
from dataclasses import dataclass
from pathlib import Path

from ... import characterise as ch
from ... import kit, limits, sets, shipped, spice
from .formula import (EDGES, FAR, SEGMENTS, SETTLE, WireError, echo_lines, error_pct, fit_r90, ladder_lines,
                      linear_driver, sakurai, simulate)


CELL_STEPS = 100         # maximum step of a cell run as a share of its half window
STEP_DIVISOR = 40        # and as a share of the expected far-end 90 % time
CELL_SPAN = 4.0          # half window over the expected far-end 90 % time, besides the input ramp
TIGHT_FACTOR = 10        # the step check's reference takes a tenth of the cell run's step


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


# CELL DECK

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
    control += echo_lines(measures)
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


def run_points(job, points, folder, title):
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
    for value, run in zip(loads, run_points(job, points, folder, f"{case.pin} lumped")):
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
    for (layer, length), run in zip(cases, run_points(job, points, folder, f"{case.pin} wires")):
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
