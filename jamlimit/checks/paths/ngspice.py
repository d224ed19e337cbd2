import math
import re
from pathlib import Path

from ... import characterise, kit, sequential, sets, spice
from .definitions import CLOCK_PIN, CORNER, DATA_PIN, EDGES, REGISTER_OUTPUT, SEGMENTS, PathError
from .netlist import ladder, register_edges


WINDOW_MARGIN = 1.5
STEPS = 5000         # maximum time step as a share of the window
ABSTOL = 1e-11         # A, ngspice current tolerance for one copy of a cell
SETTLE = 0.02          # share of the supply left at the end of a half window


# NGSPICE

def _window(plan, sta):
    shape, _ = characterise.waveform_shape(plan.header)
    ramp = shape[-1] * plan.slew * 1e-12
    delay = max(result["delay_ps"] for result in sta.values()) * 1e-12
    slew = max(max(result["slews"]) for result in sta.values()) * 1e-12
    half = _series(WINDOW_MARGIN * (ramp + delay + 2 * slew))
    t0 = 0.05 * half
    t1 = t0 + half
    stop = t1 + half
    return t0, t1, stop, stop / STEPS


def _series(value):
    """Round up to 1, 2 or 5 times a power of ten, so that a small change of the Liberty under test keeps
    the same deck and the same ngspice result."""
    decade = 10.0 ** math.floor(math.log10(value))
    for multiple in (1, 2, 5, 10):
        if multiple * decade >= value * (1 - 1e-12):
            return multiple * decade
    raise PathError(f"cannot size a window of {value:g} s")


def _delay_measure(name, first, first_edge, second, second_edge, header, vdd, after):
    delay_at = f" td={spice.number(after)}" if after else ""
    start = header.thresholds[f"input_threshold_pct_{first_edge}"] / 100 * vdd
    end = header.thresholds[f"output_threshold_pct_{second_edge}"] / 100 * vdd
    return (f"meas tran {name} trig v({first}) val={spice.number(start)}{delay_at} {first_edge}=1 "
            f"targ v({second}) val={spice.number(end)}{delay_at} {second_edge}=1")


def _slew_measure(name, node, edge, header, vdd, after):
    delay_at = f" td={spice.number(after)}" if after else ""
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    start, end = (lower, upper) if edge == "rise" else (upper, lower)
    return (f"meas tran {name} trig v({node}) val={spice.number(start)}{delay_at} {edge}=1 "
            f"targ v({node}) val={spice.number(end)}{delay_at} {edge}=1")


def _instance_line(name, cell, connections, spares, netlist):
    nodes = []
    for port in netlist.ports:
        if port in kit.RAILS:
            nodes.append(port)
        elif port in connections:
            nodes.append(connections[port])
        elif (name, port) in spares:
            nodes.append(spares[(name, port)])
        else:
            raise PathError(f"{cell} port {port} is no pin of its library")
    return f"X{name} {' '.join(nodes)} {cell}"


def _rails(sides):
    return {pin: "VDD" if level else "VSS" for pin, level in sides.items()}


def prepare_netlists(plan, folder):
    """Prepared netlist per cell, and per (cell, count) the copy that runs count copies in parallel."""
    folder = Path(folder)
    netlists = {}
    for cell in plan.path.cells:
        base, flavour = sets.split_name(cell)
        netlists[cell] = kit.prepare(base, flavour, folder)
    for cell, count in plan.parallel():
        file = folder / f"{parallel_name(cell, count)}.sp"
        text = parallel_netlist(netlists[cell][1].text, count)
        if not file.exists() or file.read_text() != text:
            file.write_text(text)
        netlists[(cell, count)] = (file, None)
    return netlists


def parallel_name(cell, count):
    return f"{cell}_x{count}"


def parallel_netlist(text, count):
    """A prepared netlist as count copies in parallel: every subcircuit renamed and every device, resistor and
    capacitor given m=count. The copies sit on the same nets in the same state, so one scaled instance carries
    their currents exactly and costs ngspice one cell instead of count."""
    if not isinstance(count, int) or count < 2:
        raise PathError(f"a parallel copy needs a whole count of at least 2, not {count}")
    lines = kit.logical_lines(text)
    names = {line.split()[1] for line in lines if line.split() and line.split()[0].lower() == ".subckt"}
    suffix = f"_x{count}"
    out = []
    for line in lines:
        words = re.split(r"\s\$", line, maxsplit=1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            words[1] += suffix
        elif head == ".ends":
            words[1:] = [word + suffix for word in words[1:]]
        elif head.startswith("x"):
            if words[-1] not in names:
                raise PathError(f"{words[0]} calls {words[-1]}, which the netlist does not hold")
            words[-1] += suffix
        elif head[0] in "nrc":
            if any(word.lower().startswith("m=") for word in words):
                raise PathError(f"{words[0]} already has a multiplier")
            words.append(f"m={count}")
        else:
            raise PathError(f"cannot run in parallel: {line.strip()}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def spice_deck(plan, netlists, window):
    """Deck of the whole path: rising input at t0, falling at t1, measures echoed as JLM lines."""
    path, header = plan.path, plan.header
    vdd = header.nom_voltage
    t0, t1, stop, step = window
    shape, levels = characterise.waveform_shape(header)
    slew = plan.slew * 1e-12
    rise = [f"{spice.number(t0 + a * slew)} {spice.number(vdd * v)}" for a, v in zip(shape, levels)]
    fall = [f"{spice.number(t1 + a * slew)} {spice.number(vdd * (1 - v))}" for a, v in zip(shape, levels)]

    missing = [parallel_name(*key) for key in plan.parallel() if key not in netlists]
    if missing:
        raise PathError(f"no netlist of the parallel copies {', '.join(missing)}")

    # CELLS
    spares = {(name, pin): port for port, name, pin, _ in plan.spice_spares()}
    cells = []
    for k, stage in enumerate(path.stages):
        connections = {**_rails(stage.sides), stage.input: plan.load_node(k), stage.output: plan.driver_node(k + 1)}
        cells.append(_instance_line(plan.instance(k), stage.cell, connections, spares, netlists[stage.cell][1]))
        for members, receiver in plan.groups(k + 1):
            connections = {**_rails(receiver.sides), receiver.input: plan.load_node(k + 1)}
            subckt = receiver.cell if len(members) == 1 else parallel_name(receiver.cell, len(members))
            cells.append(_instance_line(members[0], subckt, connections, spares, netlists[receiver.cell][1]))

    # WIRES AND LOADS
    wires = []
    for j in range(1, plan.count):
        wire = plan.wire(j)
        if wire:
            capacitances, resistances = ladder(wire)
            nodes = [plan.driver_node(j)] + [f"{plan.net(j)}_{i}" for i in range(1, SEGMENTS + 1)]
            wires += [f"C{nodes[i]} {nodes[i]} 0 {spice.number(value)}" for i, value in enumerate(capacitances)]
            wires += [f"R{nodes[i]} {nodes[i]} {nodes[i + 1]} {spice.number(value)}"
                      for i, value in enumerate(resistances)]
    loads = [f"Cout out 0 {spice.number(path.load * 1e-15)}"]
    loads += [f"C{port} {port} 0 {spice.number(load * 1e-15)}" for port, _, _, load in plan.spice_spares()]
    probes = ["in"] + [node for j in range(1, plan.count + 1)
                       for node in dict.fromkeys((plan.driver_node(j), plan.load_node(j)))]

    # MEASURES
    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    names = []
    for edge, after in (("rise", 0.0), ("fall", t1)):
        tag = edge[0]
        control.append(_delay_measure(f"d{tag}", "in", edge, "out", plan.edge_at(plan.count, edge), header, vdd,
                                      after))
        names.append(f"d{tag}")
        for k in range(plan.count):
            control.append(_delay_measure(f"s{k + 1}{tag}", plan.load_node(k), plan.edge_at(k, edge),
                                          plan.driver_node(k + 1), plan.edge_at(k + 1, edge), header, vdd, after))
            names.append(f"s{k + 1}{tag}")
        for j in range(1, plan.count + 1):
            control.append(_slew_measure(f"t{j}{tag}", plan.driver_node(j), plan.edge_at(j, edge), header, vdd,
                                         after))
            names.append(f"t{j}{tag}")
            if plan.wire(j):
                control.append(_slew_measure(f"f{j}{tag}", plan.load_node(j), plan.edge_at(j, edge), header, vdd,
                                             after))
                names.append(f"f{j}{tag}")
        settled = (t1 if edge == "rise" else stop) - 2 * step
        control.append(f"meas tran e{tag} find v(out) at={spice.number(settled)}")
        names.append(f"e{tag}")
    control += [f'echo "JLM {name} $&{name}"' for name in names]
    deck = spice.render(
        "path.sp", job=path.name, models=kit.model_file(CORNER),
        netlists="\n".join([f'.include "{netlists[cell][0]}"' for cell in path.cells]
                           + [f'.include "{netlists[key][0]}"' for key in plan.parallel()]),
        temp=spice.number(header.nom_temperature), vdd=spice.number(vdd), source="0 0 " + " ".join(rise + fall),
        abstol=spice.number(ABSTOL * max([count for _, count in plan.parallel()], default=1)),
        cells="\n".join(cells), wires="\n".join(wires), loads="\n".join(loads),
        saves=" ".join(f"v({node})" for node in probes), control="\n".join(control + ['echo "JLEND"', "quit"]))
    return deck, control, names


def simulate_path(plan, sta, folder, cache):
    folder = Path(folder).resolve()
    netlists = prepare_netlists(plan, folder.parent / "netlist")
    window = _window(plan, sta)
    deck, control, names = spice_deck(plan, netlists, window)
    includes = [kit.model_file(CORNER), kit.osdi_file()] + [path for path, _ in netlists.values()]
    point = spice.Point(plan.path.name, deck, {}, control, names, includes)
    results, cost = spice.simulate([point], folder, spice.Cache(cache), f"path {plan.path.name}")
    result = results[0]
    vdd = plan.header.nom_voltage
    measured = {}
    for edge in EDGES:
        tag = edge[0]
        messages = []
        missing = [name for name in result.failed if name[-1] == tag]
        if missing:
            messages.append(f"ngspice measure failed: {', '.join(missing)}; log under {folder}")
        output_edge = plan.edge_at(plan.count, edge)
        final = vdd if output_edge == "rise" else 0.0
        settled = result.values.get(f"e{tag}")
        if settled is not None and abs(settled - final) > SETTLE * vdd:
            messages.append(f"output did not settle in its window (v(out) = {settled:.4g} V)")
        delay = result.values.get(f"d{tag}")

        def picoseconds(name):
            return None if name not in result.values else result.values[name] * 1e12

        measured[edge] = {"edge": edge, "output_edge": output_edge,
                          "delay_ps": None if delay is None else delay * 1e12,
                          "stages": [picoseconds(f"s{k + 1}{tag}") for k in range(plan.count)],
                          "slews": [picoseconds(f"t{j}{tag}") for j in range(1, plan.count + 1)],
                          "far_slews": [picoseconds(f"f{j}{tag}") if plan.wire(j) else None
                                        for j in range(1, plan.count + 1)],
                          "messages": messages}
    return measured, {"points": cost.points, "cached": cost.cached + cost.repeats,
                      "core_seconds": cost.core_seconds}


# REGISTER PATH

def register_deck(path, cells, netlists, senses, sta):
    """The path in ngspice: QN of the launching register set low by .ic, its D at the level that raises QN at
    the first clock edge and lowers it at the second."""
    header = cells[path.launch].header
    vdd = header.nom_voltage
    shape, levels = characterise.waveform_shape(header)
    slew = path.slew * 1e-12
    ramp = shape[-1] * slew
    delay = max(result["delay_ps"] for result in sta.values()) * 1e-12
    transition = max(max(result["slews"]) for result in sta.values()) * 1e-12
    half = _series(WINDOW_MARGIN * (ramp + delay + 2 * transition))
    t0 = 0.05 * half
    ta = t0 + half
    tb = ta + (1 + sequential.BREAKPOINT_GAP) * ramp
    t1 = tb + ramp + half / 2
    stop = t1 + half
    step = stop / STEPS

    def ramp_points(start, low):
        return [f"{spice.number(start + a * slew)} {spice.number(vdd * (low + (1 - 2 * low) * v))}"
                for a, v in zip(shape, levels)]

    # A falling-edge register idles high, so its clock starts there
    active = active_edge(cells[path.launch])
    idle = 0 if active == "rise" else 1
    clock = [f"0 {spice.number(idle * vdd)}"] + ramp_points(t0, idle) + ramp_points(tb, 1 - idle) + ramp_points(t1, idle)
    # QN rises where the captured D gives 1, so D starts at the level that does
    launch_netlist = netlists[path.launch][1]
    nodes, inverting = sequential.output_gate(launch_netlist, REGISTER_OUTPUT)
    gate = (1 if inverting else 0) * vdd
    data_rise = 0 if "!" in _next_state(cells[path.launch]) else 1
    data = ["0", spice.number(data_rise * vdd)] + [
        item for point in ramp_points(ta, data_rise) for item in point.split()]

    count = len(path.logic)
    nets = [f"n{j + 1}" for j in range(count + 1)]
    instances = [(name, cell, pin, output) for name, cell, pin, output in path.instances()]
    lines = []
    for k, (name, cell, pin, output) in enumerate(instances):
        connections = {pin: "in" if k == 0 else nets[k - 1], output: nets[k] if k < count + 1 else "out"}
        if cell in (path.launch, path.capture):
            connections = {CLOCK_PIN: "in", DATA_PIN: "d" if k == 0 else nets[-1],
                           REGISTER_OUTPUT: nets[0] if k == 0 else "out"}
        lines.append(_instance_line(name, cell, connections, {}, netlists[cell][1]))
    lines.append(f"Vd d 0 PWL({' '.join(data)})")
    lines.append(".ic " + " ".join(f"v(xu1.{node})={spice.number(gate)}" for node in nodes))

    control = [f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}"]
    names = []
    for tag, qn_edge, after in (("r", "rise", t0), ("f", "fall", t1)):
        edges = register_edges(senses, qn_edge)
        control.append(_delay_measure(f"d{tag}", "in", active, nets[-1], edges[-1], header, vdd, after))
        control.append(_delay_measure(f"s1{tag}", "in", active, nets[0], edges[0], header, vdd, after))
        names += [f"d{tag}", f"s1{tag}"]
        for j in range(1, count + 1):
            control.append(_delay_measure(f"s{j + 1}{tag}", nets[j - 1], edges[j - 1], nets[j], edges[j], header,
                                          vdd, after))
            names.append(f"s{j + 1}{tag}")
        for j in range(count + 1):
            control.append(_slew_measure(f"t{j + 1}{tag}", nets[j], edges[j], header, vdd, after))
            names.append(f"t{j + 1}{tag}")
        control.append(f"meas tran q{tag} find v({nets[0]}) at={spice.number(after)}")
        names.append(f"q{tag}")
    control.append(f"let ended = time[length(time)-1]/{spice.number(stop)}")
    names.append("ended")
    control += [f'echo "JLM {name} $&{name}"' for name in names]
    deck = spice.render(
        "path.sp", job=path.name, models=kit.model_file(CORNER),
        netlists="\n".join(f'.include "{netlists[cell][0]}"' for cell in path.cells),
        temp=spice.number(header.nom_temperature), vdd=spice.number(vdd), source=" ".join(clock),
        cells="\n".join(lines), wires="", loads=f"Cout out 0 {spice.number(path.load * 1e-15)}",
        saves=" ".join(f"v({node})" for node in ["in"] + nets), control="\n".join(control + ['echo "JLEND"', "quit"]),
        abstol=spice.number(ABSTOL))
    return deck, control, names


def active_edge(cell):
    """Clock edge of a written register, from its clocked_on: rise, or fall for an inverted clock."""
    match = re.search(r'clocked_on\s*:\s*"([^"]*)"', Path(cell.path).read_text())
    if not match:
        raise PathError(f"{cell.path}: no clocked_on for {cell.cell}")
    return "fall" if match.group(1).strip().startswith("!") else "rise"


def _next_state(cell):
    """next_state of a written register, read from its file, since the Liberty reader keeps no ff group."""
    match = re.search(r'next_state\s*:\s*"([^"]*)"', Path(cell.path).read_text())
    if not match:
        raise PathError(f"{cell.path}: no next_state for {cell.cell}")
    return match.group(1)


def simulate_register_path(path, cells, senses, sta, folder, cache):
    folder = Path(folder).resolve()
    netlists = {}
    for cell in path.cells:
        base, flavour = sets.split_name(cell)
        netlists[cell] = kit.prepare(base, flavour, folder.parent / "netlist")
    deck, control, names = register_deck(path, cells, netlists, senses, sta)
    includes = [kit.model_file(CORNER), kit.osdi_file()] + [netlists[cell][0] for cell in path.cells]
    point = spice.Point(path.name, deck, {}, control, names, includes)
    results, _ = spice.simulate([point], folder, spice.Cache(cache), f"path {path.name}")
    result = results[0]
    reason = sequential.aborted(result)
    vdd = cells[path.launch].header.nom_voltage
    measured = {}
    for edge in EDGES:
        tag = edge[0]
        messages = [f"ngspice: {reason}; log under {folder}"] if reason else []
        missing = [name for name in result.failed if name.endswith(tag) and name != "ended"]
        if missing:
            messages.append(f"ngspice measure failed: {', '.join(missing)}; log under {folder}")
        before = result.values.get(f"q{tag}")
        start = 0.0 if edge == "rise" else vdd
        if before is not None and abs(before - start) > SETTLE * vdd:
            messages.append(f"the launching QN is {before:.4g} V before its {edge}, not {start:g} V")

        def picoseconds(name):
            return None if name not in result.values else result.values[name] * 1e12

        count = len(path.logic)
        measured[edge] = {"edge": edge, "output_edge": register_edges(senses, edge)[-1],
                          "delay_ps": None if reason else picoseconds(f"d{tag}"),
                          "stages": [picoseconds(f"s{k + 1}{tag}") for k in range(count + 1)],
                          "slews": [picoseconds(f"t{j + 1}{tag}") for j in range(count + 1)], "messages": messages}
    return measured
