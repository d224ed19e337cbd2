import math
import subprocess

import pytest

from jamlimit import characterise as ch
from jamlimit import kit
from jamlimit.checks import verdicts
from jamlimit.studies import resistance

INVERTER = "INVx8_ASAP7_75t_R"
PS = 1e-12


@pytest.fixture(scope="module")
def inverter_job(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    return ch.make_job("INVx8", "R", "tt", folder / "build", folder / "cache")


@pytest.fixture(scope="module")
def adder_job(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder")
    return ch.make_job("FAx1", "R", "tt", folder / "build", folder / "cache")


def first_state(job, pin):
    return next(arc_state for arc_state in ch.arc_states(job) if arc_state.state.output == pin)


# THE COPY

@pytest.mark.parametrize("which", ["inverter_job", "adder_job"])
def test_copy_differs_only_by_resistors_and_their_nodes(request, tmp_path, which):
    job = request.getfixturevalue(which)
    before = job.netlist_path.read_bytes()
    pins = [pin.name for pin in job.lib.outputs()]
    ohms = {(pin, polarity): 100.0 + 10 * index for index, (pin, polarity)
            in enumerate((pin, polarity) for pin in pins for polarity in "np")}
    copy = resistance.study.copy_job(job, ohms, tmp_path / "copy")
    assert job.netlist_path.read_bytes() == before
    assert copy.netlist_path != job.netlist_path

    original = job.netlist_path.read_text().splitlines()
    changed = copy.netlist_path.read_text().splitlines()
    resistors = {line.split()[1]: line.split() for line in changed if line.startswith("Rsource_")}
    kept = [line for line in changed if not line.startswith("Rsource_")]
    assert len(kept) == len(original)

    stage = {device.name: (pin, device) for pin in pins for device in kit.output_stage(job.netlist, pin)}
    moved = set()
    for old_line, new_line in zip(original, kept):
        if old_line == new_line:
            continue
        old_words, new_words = old_line.split(), new_line.split()
        differing = [index for index, (a, b) in enumerate(zip(old_words, new_words)) if a != b]
        assert len(old_words) == len(new_words) and len(differing) == 1, (old_line, new_line)
        index = differing[0]
        name, node = new_words[0], new_words[index]
        pin, device = stage[name]

        # the rail side of the channel, never the terminal on the output pin's PM_ instance
        assert index == {"drain": 1, "source": 3}[device.source_terminal]
        assert old_words[index] == device.source_net
        _, nodes, _ = next(inst for inst in job.netlist.instances if inst[2] == f"PM_{job.name}%{pin}")
        assert old_words[index] not in nodes

        # one resistor from the new node to the old source net, at the value of its pin and polarity
        assert resistors[node][2] == device.source_net
        assert float(resistors[node][3]) == pytest.approx(ohms[(pin, device.polarity)])
        moved.add(name)
    assert moved == set(stage)
    assert len(resistors) == len({(pin, device.polarity, device.source_net) for pin, device in stage.values()})


def test_fingers_on_one_source_node_share_one_resistor(inverter_job):
    resistors = kit.source_resistors(inverter_job.netlist, {("Y", "n"): 80.0, ("Y", "p"): 120.0})
    assert [(item.polarity, item.source_net, len(item.devices), item.ohms) for item in resistors] == [
        ("n", "VSS", 8, 80.0), ("p", "VDD", 8, 120.0)]


@pytest.mark.parametrize("value", [0.0, -5.0, math.nan, None])
def test_copy_refuses_a_resistance_that_is_not_positive(inverter_job, value):
    with pytest.raises(kit.KitError, match="not positive"):
        kit.source_resistors(inverter_job.netlist, {("Y", "n"): value})


@pytest.mark.parametrize("which, pins", [("inverter_job", ["Y"]), ("adder_job", ["CON", "SN"])])
def test_source_resistor_lowers_isat(request, tmp_path, which, pins):
    job = request.getfixturevalue(which)
    for pin in pins:
        state = first_state(job, pin)
        zero = {edge: ch.isat(job, state, edge) for edge in ("rise", "fall")}
        ohms = {(pin, resistance.prediction.EDGE_POLARITY[edge]):
                resistance.prediction.source_resistance(0.10, job.vdd, zero[edge]) for edge in ("rise", "fall")}
        copy = resistance.study.copy_job(job, ohms, tmp_path / pin)
        for edge in ("rise", "fall"):
            assert ch.isat(copy, state, edge) < 0.95 * zero[edge], (pin, edge)


# PLACEMENT AGAINST A DECK WRITTEN BY HAND

def hand_isat(job, folder, edge, supply_ohms=0.0, drain_ohms=0.0):
    """I_sat of INVx8 with a resistor in the rail that feeds the edge, or between Y and its hold source."""
    vss, vdd = ("vss_cell", "vdd") if edge == "fall" else ("0", "vdd_cell")
    lines = ["* hand-placed source resistor", f'.include "{job.models}"', f'.include "{job.netlist_path}"',
             ".options klu abstol=1e-11", ".temp 25", "VDD vdd 0 0.7",
             f"VA A 0 {0.7 if edge == 'fall' else 0}",
             f"RSUPPLY {'vss_cell 0' if edge == 'fall' else 'vdd_cell vdd'} {supply_ohms or 1e-6:g}",
             f"X1 {vss} {vdd} A Y {job.name}",
             f"RDRAIN Y held {drain_ohms or 1e-6:g}",
             f"VHOLD held 0 {0.7 if edge == 'fall' else 0}",
             ".control", "op", 'echo "UNIT isat $&i(VHOLD)"', ".endc", ".end"]
    folder.mkdir(parents=True)
    kit.write_spiceinit(folder)
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = [line.split() for line in run.stdout.splitlines() if line.startswith("UNIT isat")]
    assert run.returncode == 0 and len(found) == 1 and len(found[0]) == 3, run.stdout[-2000:]
    return abs(float(found[0][2]))


def test_placement_matches_resistor_in_the_rail_by_hand(inverter_job, tmp_path):
    # Unequal values, so that resistors swapped between the n and p sides show as well
    ohms = {"fall": 80.0, "rise": 120.0}
    copy = resistance.study.copy_job(inverter_job, {("Y", "n"): ohms["fall"], ("Y", "p"): ohms["rise"]},
                                     tmp_path / "copy")
    state = first_state(inverter_job, "Y")
    for edge in ("rise", "fall"):
        zero = ch.isat(inverter_job, state, edge)
        placed = ch.isat(copy, state, edge)
        by_hand = hand_isat(inverter_job, tmp_path / f"hand_{edge}", edge, supply_ohms=ohms[edge])
        on_drain = hand_isat(inverter_job, tmp_path / f"drain_{edge}", edge, drain_ohms=ohms[edge])
        doubled = hand_isat(inverter_job, tmp_path / f"double_{edge}", edge, supply_ohms=2 * ohms[edge])

        assert placed == pytest.approx(by_hand, rel=1e-3)
        # the bound is far tighter than the change a drain-side or doubled resistor makes
        assert abs(on_drain - placed) > 20e-3 * zero
        assert abs(doubled - placed) > 20e-3 * zero


def hand_delays(job, folder, slew, load, n_ohms, p_ohms):
    """Delays in ps of INVx8 with resistors in its VSS and VDD lines, from a deck of our own."""
    wave = job.header.driver_waveform
    times = wave["values"][list(wave["index_1"]).index(slew)]
    points = ["0 0"] + [f"{20 + t:.6g}p {0.7 * v:.6g}" for t, v in zip(times, wave["index_2"])]
    points += [f"{1020 + t:.6g}p {0.7 * (1 - v):.6g}" for t, v in zip(times, wave["index_2"])]
    lines = ["* hand-placed source resistors, transient", f'.include "{job.models}"',
             f'.include "{job.netlist_path}"', ".options klu abstol=1e-11", ".temp 25", "VDD vdd 0 0.7",
             f"VA A 0 PWL({' '.join(points)})", f"RN vss_cell 0 {n_ohms:g}", f"RP vdd_cell vdd {p_ohms:g}",
             f"X1 vss_cell vdd_cell A Y {job.name}", f"CY Y 0 {load:g}f", ".control", "tran 0.2p 2000p 0 0.2p",
             "meas tran fall trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 fall=1",
             "meas tran rise trig v(A) val=0.35 fall=1 targ v(Y) val=0.35 rise=1",
             'echo "UNIT fall $&fall"', 'echo "UNIT rise $&rise"', ".endc", ".end"]
    folder.mkdir(parents=True)
    kit.write_spiceinit(folder)
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {line.split()[1]: float(line.split()[2]) / PS for line in run.stdout.splitlines()
             if line.startswith("UNIT ") and len(line.split()) == 3}
    assert run.returncode == 0 and set(found) == {"rise", "fall"}, run.stdout[-2000:]
    return found


def test_measured_shift_matches_resistors_in_the_rails_by_hand(inverter_job, tmp_path):
    slew, load, n_ohms, p_ohms = 40.0, 100.0, 80.0, 120.0
    state = first_state(inverter_job, "Y")
    copy = resistance.study.copy_job(inverter_job, {("Y", "n"): n_ohms, ("Y", "p"): p_ohms}, tmp_path / "copy")
    expected = resistance.study.scaled(inverter_job, 1.5)
    [(without, _)] = ch.measure(inverter_job, [(state, slew, load)], "unit", expected=expected)
    [(placed, _)] = ch.measure(copy, [(state, slew, load)], "unit", expected=expected)
    plain = hand_delays(inverter_job, tmp_path / "plain", slew, load, 1e-6, 1e-6)
    by_hand = hand_delays(inverter_job, tmp_path / "hand", slew, load, n_ohms, p_ohms)
    for edge in ("rise", "fall"):
        shift = placed[f"cell_{edge}"] - without[f"cell_{edge}"]
        hand_shift = by_hand[edge] - plain[edge]
        # swapped sides would show, since the two resistors and shifts differ by half
        assert shift == pytest.approx(hand_shift, rel=0.02)


# PREDICTION

def test_predicted_shift_by_hand():
    # 200 fF x 0.40 V x (1/0.64 mA - 1/0.80 mA) = 80e-15 C V x 312.5 /A = 25 ps
    assert resistance.prediction.predicted_shift(200.0, 0.40, 0.80e-3, 0.64e-3, 1e-15, PS) == pytest.approx(25.0)
    # currents in the other order give the opposite sign
    assert resistance.prediction.predicted_shift(200.0, 0.40, 0.64e-3, 0.80e-3, 1e-15, PS) == pytest.approx(-25.0)


def test_source_resistance_by_hand():
    # 0.10 x 0.7 V / 0.75 mA = 93.33 ohm
    assert resistance.prediction.source_resistance(0.10, 0.7, 0.75e-3) == pytest.approx(93.333, rel=1e-4)


@pytest.mark.parametrize("current", [None, math.nan])
def test_prediction_refuses_a_missing_isat(current):
    with pytest.raises(resistance.prediction.ResistanceError, match="missing"):
        resistance.prediction.predicted_shift(200.0, 0.40, 0.80e-3, current, 1e-15, PS)
    with pytest.raises(resistance.prediction.ResistanceError, match="missing"):
        resistance.prediction.predicted_shift(200.0, 0.40, current, 0.64e-3, 1e-15, PS)


@pytest.mark.parametrize("current", [0.0, -0.64e-3])
def test_prediction_refuses_a_current_that_is_not_positive(current):
    with pytest.raises(resistance.prediction.ResistanceError, match="not positive"):
        resistance.prediction.predicted_shift(200.0, 0.40, 0.80e-3, current, 1e-15, PS)
    with pytest.raises(resistance.prediction.ResistanceError, match="not positive"):
        resistance.prediction.source_resistance(0.10, 0.7, current)


def test_targets_take_the_delay_fit_and_currents_of_each_edge(inverter_job):
    fits = {"delay_rise": {"voltage": 0.43}, "delay_fall": {"voltage": 0.41},
            "transition_rise": {"voltage": 0.87}, "transition_fall": {"voltage": 0.78}}
    result = {"limits": {"Y": {"max_capacitance": 227.3, "limiting": "Y.A:rise"}},
              "isat": {"Y.A": {"rise": 0.75e-3, "fall": 0.85e-3}}, "states": [{"state": "Y.A", "fits": fits}]}
    [target], problems = resistance.study.targets(inverter_job, result)
    assert problems == []
    assert target.v_d == {"rise": 0.43, "fall": 0.41}
    assert target.isat == {"rise": 0.75e-3, "fall": 0.85e-3}
    assert target.loads == {"max_capacitance": 227.3, "middle": 46.08}
    assert target.slew == 40.0


def test_targets_name_a_pin_without_current(inverter_job):
    result = {"limits": {"Y": {"max_capacitance": 227.3, "limiting": "Y.A:rise"}},
              "isat": {"Y.A": {"rise": 0.75e-3}}, "states": [{"state": "Y.A", "fits": {
                  "delay_rise": {"voltage": 0.43}, "delay_fall": {"voltage": 0.41}}}]}
    found, problems = resistance.study.targets(inverter_job, result)
    assert found == [] and problems == ["Y: state Y.A has no I_sat fall"]


# LOCAL SLOPE

def test_local_slope_and_shift_by_hand():
    # INVx8_R Y fall at 227.03 fF and 40 ps, the figures of the sample run
    loads = resistance.prediction.neighbour_loads(227.03)
    assert loads == pytest.approx((113.515, 340.545))
    slope = resistance.prediction.local_slope(loads, (66.7256, 165.406))
    assert slope == pytest.approx(0.43466, rel=1e-4)                 # 98.6804 ps over 227.03 fF

    # 0.43466 ps/fF is 434.66 ohm, times I_sat(0) 0.851745 mA gives 0.37022 V
    v_d = resistance.prediction.local_voltage(slope, 0.851745e-3, 1e-15, PS)
    assert v_d == pytest.approx(0.37022, rel=1e-4)

    # drop 0.22, I_sat 0.573786 mA: 227.03 fF x 0.37022 V x (1/0.573786 mA - 1/0.851745 mA)
    # = 98.6804 ps x (0.851745/0.573786 - 1) = 47.80 ps, against 53.72 ps with the whole-grid 0.41605 V
    shift = resistance.prediction.predicted_shift(227.03, v_d, 0.851745e-3, 0.573786e-3, 1e-15, PS)
    assert shift == pytest.approx(47.804, rel=1e-4)
    grid = resistance.prediction.predicted_shift(227.03, 0.41605, 0.851745e-3, 0.573786e-3, 1e-15, PS)
    assert grid == pytest.approx(53.722, rel=1e-4)


def test_local_slope_refuses_swapped_or_equal_loads():
    with pytest.raises(resistance.prediction.ResistanceError, match="not above"):
        resistance.prediction.local_slope((340.95, 113.65), (91.0, 40.0))
    with pytest.raises(resistance.prediction.ResistanceError, match="not above"):
        resistance.prediction.local_slope((113.65, 113.65), (40.0, 40.0))


@pytest.mark.parametrize("delays", [(None, 91.0), (40.0, math.nan), (40.0, None)])
def test_local_slope_refuses_a_missing_delay(delays):
    with pytest.raises(resistance.prediction.ResistanceError, match="missing"):
        resistance.prediction.local_slope((113.65, 340.95), delays)


def test_local_voltage_refuses_a_slope_that_is_not_positive():
    with pytest.raises(resistance.prediction.ResistanceError, match="not positive"):
        resistance.prediction.local_voltage(resistance.prediction.local_slope((113.65, 340.95), (91.0, 40.0)), 1.7e-3,
                                            1e-15, PS)


def test_swing_current_and_drop_ratio_by_hand():
    # 100 fF x 0.56 V (10 % to 90 % of 0.7 V) over 50 ps = 1.12 mA, and over 62.5 ps = 0.896 mA
    zero = resistance.prediction.swing_current(100.0, 50.0, 0.56, 1e-15, PS)
    placed = resistance.prediction.swing_current(100.0, 62.5, 0.56, 1e-15, PS)
    assert (zero, placed) == pytest.approx((1.12e-3, 0.896e-3))

    # DC I_sat 1.70 to 1.15 mA (32.35 %) against the swing's 20 %
    ratio, dc, swing = resistance.prediction.drop_ratio(1.70e-3, 1.15e-3, zero, placed)
    assert (dc, swing) == pytest.approx((0.32353, 0.20), rel=1e-4)
    assert ratio == pytest.approx(1.6176, rel=1e-4)

    # a swing current that did not fall gives no ratio
    assert resistance.prediction.drop_ratio(1.70e-3, 1.15e-3, zero, zero)[0] is None


def test_shared_timing_holds_every_load_of_a_case(inverter_job):
    state = first_state(inverter_job, "Y")
    load, scale = 46.08, 1.4
    t0, t1, stop, step = resistance.study.shared_timing(inverter_job, state, 40.0, load, scale)
    for near in (load, *resistance.prediction.neighbour_loads(load)):
        scaled = resistance.study.scaled(inverter_job, scale)
        own = ch.window(inverter_job, state, 40.0, near, scaled(state, 40.0, near))
        assert stop >= own[2] and t1 - t0 >= own[1] - own[0]
        assert step <= own[3]


def test_timings_not_one_per_request_fail(inverter_job):
    state = first_state(inverter_job, "Y")
    timing = resistance.study.shared_timing(inverter_job, state, 40.0, 46.08, 1.4)
    with pytest.raises(ch.CharacteriseError, match="1 timings for 2 requests"):
        ch.measure(inverter_job, [(state, 40.0, 23.04), (state, 40.0, 69.12)], "unit", timings=[timing])


def slope_target(job):
    return resistance.study.Target("Y", first_state(job, "Y"), "rise", 227.3, 40.0, 46.08,
                             {"rise": 1.50e-3, "fall": 1.70e-3}, {"rise": 0.46, "fall": 0.45})


def run(fall_delay, fall_transition):
    return {"cell_fall": fall_delay, "fall_transition": fall_transition, "cell_rise": 50.0, "rise_transition": 80.0}


def case_currents(target):
    return {("Y", edge, fraction): (fraction * 1000, current, None) for edge in ("rise", "fall")
            for fraction, current in zip(resistance.prediction.FRACTIONS, (1.66e-3, 1.50e-3, 1.15e-3))}


def test_case_is_judged_on_the_local_slope(inverter_job):
    target = slope_target(inverter_job)
    zero = (run(60.0, 100.0), None)
    near = [(run(40.0, 60.0), None), (run(91.0, 140.0), None)]
    # measured shifts 1.25, 7.5 and 24.0 ps against the local prediction 51 ps x (1.70/I - 1)
    runs = [(run(61.25, 101.0), None), (run(67.5, 110.0), None), (run(84.0, 131.0), None)]
    case = resistance.study.judged_case(inverter_job, target, "fall", "max_capacitance", 227.3, zero, near, runs,
                                        case_currents(target))
    assert case["local"]["slope"] == pytest.approx(51.0 / 227.3)
    assert case["v_d"] == pytest.approx(0.38143, rel=1e-4) and case["v_d_grid"] == 0.45
    predicted = [value["predicted"] for value in case["values"]]
    assert predicted == pytest.approx([51.0 * (1.70 / 1.66 - 1), 51.0 * (1.70 / 1.50 - 1), 24.391], rel=1e-4)
    assert [value["result"] for value in case["values"]] == ["hold", "hold", "hold"]

    # the whole-grid figure stands beside it, 227.3 fF x 0.45 V x (1/1.15 mA - 1/1.70 mA) = 28.78 ps
    assert case["values"][2]["predicted_grid"] == pytest.approx(28.776, rel=1e-4)
    # DC drop 32.35 % against the swing's 1 - 100/131 = 23.66 %
    assert case["values"][2]["swing_drop"] == pytest.approx(31 / 131)
    assert case["values"][2]["drop_ratio"] == pytest.approx((1 - 1.15 / 1.70) / (31 / 131))


@pytest.mark.parametrize("near, reason", [
    ([(None, "measure failed: d1"), (run(91.0, 140.0), None)], "run at 113.7: measure failed: d1"),
    ([(run(91.0, 140.0), None), (run(40.0, 60.0), None)], "local load slope -0.224373 ps/fF is not positive"),
])
def test_case_without_a_local_slope_fails(inverter_job, near, reason):
    target = slope_target(inverter_job)
    runs = [(run(61.25, 101.0), None), (run(67.5, 110.0), None), (run(84.0, 131.0), None)]
    case = resistance.study.judged_case(inverter_job, target, "fall", "max_capacitance", 227.3,
                                        (run(60.0, 100.0), None), near, runs, case_currents(target))
    assert [value["result"] for value in case["values"]] == ["failed"] * 3
    assert all(reason in value["reason"] for value in case["values"]), case["values"][0]["reason"]
    # the whole-grid figure is still reported, and never judged
    assert all(value["predicted_grid"] is not None for value in case["values"])


def test_case_without_a_run_with_resistor_keeps_no_ratio(inverter_job):
    target = slope_target(inverter_job)
    near = [(run(40.0, 60.0), None), (run(91.0, 140.0), None)]
    runs = [(run(61.25, 101.0), None), (None, "output did not settle"), (run(84.0, 131.0), None)]
    case = resistance.study.judged_case(inverter_job, target, "fall", "max_capacitance", 227.3,
                                        (run(60.0, 100.0), None), near, runs, case_currents(target))
    failed = case["values"][1]
    assert failed["result"] == "failed" and failed["drop_ratio"] is None
    assert "no swing current with R_s" in failed["swing_reason"]
    text = resistance.report.markdown([{"cell": INVERTER, "corner": "tt", "cases": [case], "findings": [],
                                        "problems": []}], "unit")
    assert "| Y | Y.A | fall | 227.3 | 113.7, 341 | 40.00, 91.00 | 0.2244 | 0.381 | 0.450 |" in text
    assert "| 28.78 | 23.7 % | 1.367 |" in text


def test_local_slope_matches_a_deck_written_by_hand(inverter_job, tmp_path):
    # The study's runs around the middle load at one shared window, against our own deck at each load
    state = first_state(inverter_job, "Y")
    slew, load = 40.0, 46.08
    loads = resistance.prediction.neighbour_loads(load)
    timing = resistance.study.shared_timing(inverter_job, state, slew, load, 1.4)
    runs = ch.measure(inverter_job, [(state, slew, near) for near in loads], "unit", timings=[timing, timing])
    by_hand = [hand_delays(inverter_job, tmp_path / f"hand_{index}", slew, near, 1e-6, 1e-6)
               for index, near in enumerate(loads)]
    for edge in ("rise", "fall"):
        slope = resistance.prediction.local_slope(loads, [values[f"cell_{edge}"] for values, _ in runs])
        hand_slope = (by_hand[1][edge] - by_hand[0][edge]) / (loads[1] - loads[0])
        assert slope == pytest.approx(hand_slope, rel=0.005), edge


# JUDGE

@pytest.mark.parametrize("predicted, holds", [
    (105.01, False), (104.99, True), (94.99, False), (95.01, True),     # 5 % of a 100 ps shift
    (12.01, False), (11.99, True), (7.99, False), (8.01, True),         # 2 ps on a 10 ps shift
])
def test_judge_just_past_each_bound(predicted, holds):
    measured = 100.0 if predicted > 50 else 10.0
    error, allowed, verdict = resistance.prediction.judge(predicted, measured, PS)
    assert verdict is holds
    assert error == pytest.approx(predicted - measured)
    assert allowed == pytest.approx(5.0 if measured == 100.0 else 2.0)


def values(predicted, measured):
    return [{"fraction": fraction, "predicted": p, "measured": m}
            for fraction, p, m in zip(resistance.prediction.FRACTIONS, predicted, measured)]


def test_case_under_2ps_at_every_value_is_unresolved():
    case = resistance.prediction.judge_case(values([0.5, 2.5, 6.0], [0.3, 1.5, 1.99]), PS)
    assert [value["result"] for value in case] == ["unresolved"] * 3


def test_case_reaching_2ps_once_is_judged():
    case = resistance.prediction.judge_case(values([0.5, 2.5, 2.1], [0.3, 1.5, 2.0]), PS)
    assert [value["result"] for value in case] == ["hold", "hold", "hold"]
    case = resistance.prediction.judge_case(values([0.5, 2.5, 4.1], [0.3, 1.5, 2.0]), PS)
    assert [value["result"] for value in case] == ["hold", "hold", "miss"]


def test_case_value_without_a_measure_or_a_prediction_fails():
    case = resistance.prediction.judge_case(values([1.0, None, 10.0], [None, 5.0, 10.0]), PS)
    assert [value["result"] for value in case] == ["failed", "failed", "hold"]
    assert "failed" in resistance.prediction.counts([{"cases": [{"values": case}]}])


def test_judge_refuses_a_missing_shift():
    with pytest.raises(resistance.prediction.ResistanceError, match="missing"):
        resistance.prediction.judge(None, 10.0, PS)
    with pytest.raises(resistance.prediction.ResistanceError, match="missing"):
        resistance.prediction.judge(10.0, math.nan, PS)


# FINDINGS

def test_solve_resistance_meets_the_target():
    # A stage that behaves as 700 ohm in series with R_s: 0.7 V / (700 + R)
    calls = []

    def current_at(ohms):
        calls.append(ohms)
        return 0.7 / (700.0 + ohms)
    ohms, current, trials = resistance.prediction.solve_resistance(current_at, 1e-3, 0.2e-3, 300.0)
    assert ohms == pytest.approx(2800.0, rel=2e-3)
    assert current == pytest.approx(0.2e-3, rel=resistance.prediction.SEARCH_TOLERANCE)
    assert len(calls) == len(trials) <= resistance.prediction.SEARCH_RUNS


def test_solve_resistance_stops_after_its_count():
    with pytest.raises(resistance.prediction.ResistanceError, match="16 I_sat runs"):
        resistance.prediction.solve_resistance(lambda ohms: 0.9e-3, 1e-3, 0.2e-3, 300.0)


def test_solve_resistance_refuses_a_target_above_isat():
    with pytest.raises(resistance.prediction.ResistanceError, match="not below"):
        resistance.prediction.solve_resistance(lambda ohms: 0.9e-3, 1e-3, 1.2e-3, 300.0)


def finding_row(max_transition, receiver):
    return {"max_transition": max_transition, "source": "default_max_transition", "shipped": 23.04,
            "receiver_max_transition": receiver, "receiver_load": 21.69}


def test_other_cause_where_the_output_follows_a_higher_default():
    assert resistance.prediction.other_cause(finding_row(4000.0, 320.0)) == (
        "the limit follows the 4000 ps default_max_transition; at the inputs' 320 ps the load is 21.69 fF "
        "(-6 % from the shipped)")
    assert resistance.prediction.other_cause(finding_row(320.0, 320.0)) is None


# VERDICTS

def record(result, results, findings=()):
    cases = [{"pin": "Y", "edge": "rise", "load": 227.3, "load_kind": "max_capacitance", "values": [
        dict(value, ohms=20.0 * (index + 1)) for index, value in enumerate(results)]}]
    return {"cells": {f"{result['cell']}/tt": {"cell": result["cell"], "corner": "tt",
                                               "digest": resistance.prediction.digest(result), "cases": cases,
                                               "findings": list(findings), "problems": []}}}


RESULT = {"cell": INVERTER, "corner": "tt", "limits": {}}
HOLD = {"fraction": 0.02, "predicted": 10.0, "measured": 10.1, "error": -0.1, "result": "hold"}
MISS = {"fraction": 0.10, "predicted": 31.55, "measured": 26.87, "error": 4.68, "result": "miss"}


def by_key(items):
    return {item.key: item for item in items}


def test_missing_study_fails():
    items = by_key(verdicts.resistance_items([RESULT], None))
    assert not items[f"jamlimit:resistance_run:{INVERTER}/tt"].passed


def test_study_of_an_older_record_fails():
    study = record(dict(RESULT, limits={"Y": {"pin": "Y", "error": "no solved load"}}), [HOLD])
    items = by_key(verdicts.resistance_items([RESULT], study))
    assert not items[f"jamlimit:resistance_run:{INVERTER}/tt"].passed
    assert "older job record" in items[f"jamlimit:resistance_run:{INVERTER}/tt"].detail


def test_study_of_a_rerun_from_the_cache_is_current():
    study = record(dict(RESULT, run="an older run", cost={"points": 40}), [HOLD])
    items = by_key(verdicts.resistance_items([dict(RESULT, cost={"points": 0, "cached": 40})], study))
    assert items[f"jamlimit:resistance_run:{INVERTER}/tt"].passed


def test_miss_fails_with_its_error_and_holding_cell_passes():
    items = by_key(verdicts.resistance_items([RESULT], record(RESULT, [HOLD, MISS])))
    assert items[f"jamlimit:resistance_run:{INVERTER}/tt"].passed
    item = items[f"jamlimit:resistance:{INVERTER}/tt"]
    assert not item.passed
    assert "Y rise at 227.3 fF, drop 0.1 (40 ohm): predicted 31.55 ps, measured 26.87 ps, error +4.68 ps (+17.4 %)" \
        in item.detail
    assert item.figure == pytest.approx(17.42, rel=1e-3)
    assert by_key(verdicts.resistance_items([RESULT], record(RESULT, [HOLD])))[
        f"jamlimit:resistance:{INVERTER}/tt"].passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_is_the_figure_in_both_orders(order):
    smaller = dict(MISS, fraction=0.22, predicted=35.05, measured=32.81, error=2.24)
    item = by_key(verdicts.resistance_items([RESULT], record(RESULT, [MISS, smaller][::order])))[
        f"jamlimit:resistance:{INVERTER}/tt"]
    assert item.figure == pytest.approx(17.42, rel=1e-3)


def test_miss_on_a_zero_shift_is_listed():
    value = dict(MISS, measured=0.0, error=31.55)
    assert resistance.prediction.error_share(value) == math.inf
    item = by_key(verdicts.resistance_items([RESULT], record(RESULT, [value])))[f"jamlimit:resistance:{INVERTER}/tt"]
    assert not item.passed and "(+inf %)" in item.detail
    assert item.figure is None


def test_unresolved_and_failed_cases_do_not_pass():
    unresolved = dict(HOLD, measured=1.2, result="unresolved")
    failed = dict(HOLD, measured=None, result="failed", reason="run with R_s: measure failed")
    for value in (unresolved, failed):
        items = by_key(verdicts.resistance_items([RESULT], record(RESULT, [value])))
        assert not items[f"jamlimit:resistance:{INVERTER}/tt"].passed
    items = by_key(verdicts.resistance_items([RESULT], record(RESULT, [failed])))
    assert not items[f"jamlimit:resistance_run:{INVERTER}/tt"].passed


def test_undecided_finding_fails():
    finding = {"pin": "Y", "decided": False, "answer": "undecided: an I_sat with R_s was not measured"}
    items = by_key(verdicts.resistance_items([RESULT], record(RESULT, [HOLD], [finding])))
    assert not items[f"jamlimit:resistance_finding:{INVERTER}/tt/Y"].passed
    assert not items[f"jamlimit:resistance_run:{INVERTER}/tt"].passed

