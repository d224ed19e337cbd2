import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from jamlimit import characterise as ch
from jamlimit import kit, sequential, spice

CASES = Path(__file__).parent / "cases"
SLEW, LOAD = 40.0, 23.04      # ps, fF; QN's rise and fall delays differ by about 6 % here


@pytest.fixture(scope="module")
def jobs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequential")
    return {cell: ch.make_job(cell, "R", "tt", folder / "build", folder / "cache") for cell in ("DFFHQNx1", "DFFLQNx1")}


def run(job, point, folder):
    results, _ = spice.simulate([point], folder, job.cache, f"{job.name} test")
    return results[0]


# SHIPPED REGISTER

@pytest.mark.parametrize("cell, clocked_on, active", [("DFFHQNx1", "CLK", "rise"), ("DFFLQNx1", "!CLK", "fall")])
def test_register_from_the_shipped_file(jobs, cell, clocked_on, active):
    register = sequential.read_register(jobs[cell].lib.path, jobs[cell].name)
    assert register.variables == ("IQN", "IQNN")
    assert (register.clocked_on, register.active, register.next_state) == (clocked_on, active, "!D")
    assert (register.clock, register.data, register.clock_pins) == ("CLK", "D", ["CLK"])
    assert register.table_variables == ["input_net_transition", "total_output_net_capacitance"]


@pytest.mark.parametrize("cell, timing_type", [("DFFHQNx1", "rising_edge"), ("DFFLQNx1", "falling_edge")])
def test_clock_arc_and_its_data_levels(jobs, cell, timing_type):
    [arc] = ch.arc_states(jobs[cell])
    assert arc.label == "QN.CLK"
    assert (arc.state.timing_type, arc.state.sense) == (timing_type, "non_unate")
    # QN is !D as captured, so D low gives QN's rise
    assert arc.state.levels == {"rise": 0, "fall": 1}
    assert arc.inverting and arc.nodes == ["N_M11_g", "N_M23_g"]
    assert arc.gate_level(0) == 1 and arc.gate_level(1) == 0


@pytest.mark.parametrize("text, found", [("CLK", ("CLK", False)), ("!CLK", ("CLK", True)), ("CLK'", ("CLK", True)),
                                         ("!CLK'", ("CLK", False)), (" ! CLK ", ("CLK", True)),
                                         ("CLK*EN", (None, None)), ("", (None, None))])
def test_clocked_on_of_one_pin(text, found):
    assert sequential._pin_expression(text) == found


@pytest.mark.parametrize("old, new, message", [
    ('clocked_on : "CLK";', 'clocked_on : "CLK * D";', "is not one input pin"),
    ("      clock : true;\n", "", "clock : true on no pin"),
    ('next_state : "!D";', 'next_state : "1";', "does not follow D"),
    ("    ff (IQN, IQNN) {", "    ff (IQN) {", "names 1 variables"),
    ("(delay_template_7x7) {\n          index_1", "(nosuch_template) {\n          index_1", "uses template nosuch_template"),
])
def test_garbled_register_fails(tmp_path, old, new, message):
    text = (CASES / "sequential_dff.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sequential.SequentialError, match=message):
        sequential.read_register(path, "CASEDFF_ASAP7_75t_R")


def test_case_register_is_read():
    register = sequential.read_register(CASES / "sequential_dff.lib", "CASEDFF_ASAP7_75t_R")
    assert (register.clock, register.active, register.template) == ("CLK", "rise", "delay_template_7x7")


def test_output_stage_that_is_no_inverter_fails():
    netlist = kit.parse(kit.prepare_text("FAx1_ASAP7_75t_R", "R"), "FAx1_ASAP7_75t_R", "R")
    with pytest.raises(sequential.SequentialError, match="SN"):
        sequential.output_gate(netlist, "SN")


# WINDOW

def test_window_order_and_steps(jobs):
    job = jobs["DFFHQNx1"]
    [arc] = ch.arc_states(job)
    shape, _ = ch.waveform_shape(job.header)
    t0, ta, tb, t1, stop, step = sequential.window(job, arc, SLEW, LOAD)
    assert 0 < t0 < ta < tb < t1 < stop
    assert tb - ta == pytest.approx((1 + sequential.BREAKPOINT_GAP) * shape[-1] * SLEW * 1e-12)
    fastest = min(float(arc.reference.tables[name].values.min()) for name in ("rise_transition", "fall_transition"))
    assert sequential.internal_step(job, arc) == pytest.approx(fastest * 1e-12 / 4)
    assert step <= sequential.internal_step(job, arc)


# STATE BEFORE THE EVENT

def test_state_is_set_before_the_edge_with_d_low(jobs, tmp_path):
    # DFFLQNx1 with D low captures QN high. The operating point already holds QN at VDD, so a bench that did
    # not set the state would see no edge; the .ic on the slave latch puts QN low first.
    job = jobs["DFFLQNx1"]
    [arc] = ch.arc_states(job)
    assert arc.state.levels["rise"] == 0
    point = arc.point(job, SLEW, LOAD)
    assert "PWL(0 {vdd*0}" in point.deck.split(f"V{arc.state.data} ")[1]
    result = run(job, point, tmp_path / "set")
    assert result.values["b1"] == pytest.approx(0.0, abs=0.01)
    values, reason = arc.values(job, result)
    assert reason is None and values["cell_rise"] > 0

    unset = spice.Point(point.name, re.sub(r"^\.ic .*$", "", point.deck, flags=re.M), point.params, point.control,
                        point.measures, point.includes)
    result = run(job, unset, tmp_path / "unset")
    assert result.values["b1"] == pytest.approx(job.vdd, abs=0.01)
    values, reason = arc.values(job, result)
    assert values is None and "before the first active edge" in reason


def test_aborted_run_fails_its_point(jobs, tmp_path):
    # A relaxation loop with no stable state stops ngspice at ta with "timestep too small". The first edge
    # is over by then, so its measures succeed on the data kept up to the abort.
    job = jobs["DFFHQNx1"]
    [arc] = ch.arc_states(job)
    point = arc.point(job, 5.0, 0.72)
    trap = "\n".join(["Vjl_trip jl_trip 0 PWL(0 0 {ta} 0 {ta+1e-10} 1)",
                      "Bjl_loop jl_loop 0 V = v(jl_hold) > 0.5*v(jl_trip) ? 0 : v(jl_trip)",
                      "Rjl_loop jl_loop jl_hold 1k", "Cjl_loop jl_hold 0 1f", ".save"])
    aborting = spice.Point(point.name, point.deck.replace(".save", trap, 1), point.params, point.control,
                           point.measures, point.includes)
    result = run(job, aborting, tmp_path / "abort")
    log = (tmp_path / "abort" / "session.log").read_text()
    assert "Timestep too small" in log
    assert {"b1", "d1", "s1"} <= set(result.values)
    values, reason = arc.values(job, result)
    assert values is None and "aborted" in reason

    values, reason = arc.values(job, run(job, point, tmp_path / "whole"))
    assert reason is None


@pytest.mark.parametrize("values, problem", [
    ({"ended": 0.42}, "aborted the run at 42"),
    ({"ended": 1 - 2e-9}, "aborted"),
    ({}, "no time vector"),
])
def test_run_short_of_its_stop_is_aborted(values, problem):
    assert problem in sequential.aborted(spice.Result(values, []))


def test_run_that_reached_its_stop_is_not_aborted():
    assert sequential.aborted(spice.Result({"ended": 1.0}, [])) is None
    assert sequential.aborted(spice.Result({"ended": 1 - 1e-10}, [])) is None


@pytest.mark.parametrize("tag, value, problem", [
    ("b1", 0.05, "before the first active edge"), ("e1", 0.6, "after the first edge"),
    ("b2", 0.6, "before the second active edge"), ("e2", 0.05, "after the second edge"),
])
def test_state_checks_around_each_edge(jobs, tag, value, problem):
    job = jobs["DFFHQNx1"]
    [arc] = ch.arc_states(job)
    good = {"b1": 0.0, "d1": 50e-12, "s1": 20e-12, "e1": 0.7, "b2": 0.7, "d2": 60e-12, "s2": 25e-12, "e2": 0.0,
            "ended": 1.0}
    values, reason = arc.values(job, spice.Result(good, []))
    assert reason is None
    assert values == pytest.approx({"cell_rise": 50, "rise_transition": 20, "cell_fall": 60, "fall_transition": 25})
    values, reason = arc.values(job, spice.Result(dict(good, **{tag: value}), []))
    assert values is None and problem in reason


def test_failed_measure_fails_the_point(jobs):
    job = jobs["DFFHQNx1"]
    [arc] = ch.arc_states(job)
    values, reason = arc.values(job, spice.Result({"ended": 1.0}, ["d2"]))
    assert values is None and "d2" in reason


# SECOND SIMULATION

def hand_written(job, folder):
    """DFFHQNx1_R in a deck of its own: one clock cycle with D high sets QN low, then D falls and the next
    rising edge gives QN's rise, then D rises and the third gives QN's fall."""
    wave = job.header.driver_waveform
    times = wave["values"][list(wave["index_1"]).index(SLEW)]

    def edge(at, rising):
        return [f"{at + t:.6g}p {0.7 * (v if rising else 1 - v):.6g}" for t, v in zip(times, wave["index_2"])]

    clock = ["0 0"] + edge(20, True) + edge(400, False) + edge(900, True) + edge(1300, False) + edge(1800, True)
    data = ["0 0.7"] + edge(500, False) + edge(1400, True)
    names = ("rise_delay", "rise_slew", "fall_delay", "fall_slew", "before")
    deck = "\n".join([
        f"* hand-written DFFHQNx1_R at a {SLEW:g} ps clock and {LOAD:g} fF",
        f'.include "{job.models}"',
        f'.include "{job.netlist_path}"',
        ".options klu",
        ".temp 25",
        "VDD VDD 0 0.7",
        "VSS VSS 0 0",
        f"VCLK CLK 0 PWL({' '.join(clock)})",
        f"VD D 0 PWL({' '.join(data)})",
        f"X1 VSS VDD CLK D QN {job.name}",
        f"CQN QN 0 {LOAD:g}f",
        ".control",
        "tran 0.5p 2400p 0 0.5p",
        "meas tran before find v(QN) at=890p",
        "meas tran rise_delay trig v(CLK) val=0.35 rise=2 targ v(QN) val=0.35 rise=1",
        "meas tran rise_slew trig v(QN) val=0.07 rise=1 targ v(QN) val=0.63 rise=1",
        "meas tran fall_delay trig v(CLK) val=0.35 rise=3 targ v(QN) val=0.35 fall=2",
        "meas tran fall_slew trig v(QN) val=0.63 fall=2 targ v(QN) val=0.07 fall=2",
        *[f'echo "UNIT {name} $&{name}"' for name in names],
        ".endc",
        ".end",
    ]) + "\n"
    folder.mkdir(parents=True)
    kit.write_spiceinit(folder)
    (folder / "hand.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "UNIT":
            found[words[1]] = float(words[2])
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert set(found) == set(names), done.stdout[-2000:]
    return found


def test_clock_to_qn_against_a_hand_written_cycle(jobs, tmp_path):
    job = jobs["DFFHQNx1"]
    [arc] = ch.arc_states(job)
    [(values, reason)] = ch.measure(job, [(arc, SLEW, LOAD)], "second simulation")
    assert reason is None
    hand = hand_written(job, tmp_path / "hand")
    assert hand["before"] == pytest.approx(0.0, abs=0.01)
    assert abs(values["cell_rise"] - values["cell_fall"]) > 0.04 * values["cell_fall"]
    assert values["cell_rise"] == pytest.approx(hand["rise_delay"] / 1e-12, rel=0.01)
    assert values["cell_fall"] == pytest.approx(hand["fall_delay"] / 1e-12, rel=0.01)
    assert values["rise_transition"] == pytest.approx(hand["rise_slew"] / 1e-12, rel=0.01)
    assert values["fall_transition"] == pytest.approx(hand["fall_slew"] / 1e-12, rel=0.01)


# I_SAT AND CAPACITANCE

def test_isat_holds_the_latch_for_each_edge(jobs):
    job = jobs["DFFHQNx1"]
    [arc] = ch.arc_states(job)
    rise, fall = ch.isat(job, arc, "rise"), ch.isat(job, arc, "fall")
    # The p-device of the output stage has 3 fins like the n-device and drives less
    assert 0 < rise < fall


@pytest.mark.parametrize("cell", ["DFFHQNx1", "DFFLQNx1"])
def test_capacitance_with_the_state_held(jobs, cell):
    job = jobs[cell]
    [arc] = ch.arc_states(job)
    clock = sequential.capacitance(job, "CLK", arc)
    data = sequential.capacitance(job, "D", arc)
    assert clock["clock"] and not data["clock"]
    assert "QN set to 0 and held" in clock["held"] and "D at 1" in clock["held"]
    assert data["held"].startswith(f"CLK idle at {0 if cell == 'DFFHQNx1' else 1}")
    for record in (clock, data):
        for edge in ("rise", "fall"):
            assert 0 < record[f"{edge}_threshold"] < record[f"{edge}_swing"]
        # The rule of every input (R27): the whole swing rising, a share of it falling
        assert record["rise"] == pytest.approx(record["rise_swing"])
        assert record["fall"] == pytest.approx(ch.FALL_SHARE * record["fall_swing"])


def test_capacitance_of_another_pin_fails(jobs):
    job = jobs["DFFHQNx1"]
    [arc] = ch.arc_states(job)
    with pytest.raises(sequential.SequentialError, match="neither the clock nor the data pin"):
        sequential.capacitance(job, "QN", arc)


# COST OF SETTING THE STATE

def cycle_point(job, arc, slew, load):
    """The bench with the state set by one clock cycle with D high instead of .ic: the set-up edge and the
    clock's return come first, and every time after them moves by one half window."""
    t0, ta, tb, t1, stop, step = sequential.window(job, arc, slew, load)
    half = ta - t0
    ramp = (tb - ta) / (1 + sequential.BREAKPOINT_GAP)
    times = {"ts": t0, "tv": t0 + half, "tu": t0 + half + (tb - ta), "t0": t0 + half + (tb - ta) + ramp + half / 2}
    shift = times["t0"] - t0
    times.update(ta=ta + shift, tb=tb + shift, t1=t1 + shift)
    params = {"sl": spice.number(slew * job.time_scale), "cl": spice.number(load * job.cap_scale)}
    params.update({name: spice.number(value) for name, value in times.items()})
    control = sequential.clock_control(job, arc.state, times["t0"], times["ta"], times["t1"], stop + shift, step)
    deck = sequential._render(job, arc, "cycle", params,
                              sequential._sources(job, arc.state, ["ts", "tu", "t0", "tb", "t1"], ["tv", "ta"], 1),
                              ch._loads(job, arc.state, None), "", sequential.saves(job), control,
                              ch._senses(job, arc.state, None))
    return spice.Point("cycle", deck, params, control, list(sequential.MEASURES), job.includes)


def rows(log):
    return [int(number) for number in re.findall(r"No\. of Data Rows : (\d+)", log.read_text())]


def test_state_by_ic_takes_fewer_time_points_than_a_set_up_cycle(jobs, tmp_path):
    # A cache of its own, so that every point is simulated here
    job = dataclasses.replace(jobs["DFFHQNx1"], cache=spice.Cache(tmp_path / "cache"))
    [arc] = ch.arc_states(job)
    corners = [(5.0, 0.72), (320.0, 46.08)]
    by_ic = [arc.point(job, slew, load) for slew, load in corners]
    by_cycle = [cycle_point(job, arc, slew, load) for slew, load in corners]
    values = {}
    for name, points in (("ic", by_ic), ("cycle", by_cycle)):
        results, _ = spice.simulate(points, tmp_path / name, job.cache, f"{job.name} {name}")
        values[name] = [arc.values(job, result) for result in results]
        assert all(reason is None for _, reason in values[name])
    for (ic, _), (cycle, _) in zip(values["ic"], values["cycle"]):
        assert ic == pytest.approx(cycle, rel=0.002)
    found = {name: rows(tmp_path / name / "session.log") for name in ("ic", "cycle")}
    assert len(found["ic"]) == len(found["cycle"]) == len(corners)
    for ic, cycle in zip(found["ic"], found["cycle"]):
        assert ic < 0.85 * cycle
