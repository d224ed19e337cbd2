import dataclasses
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from jamlimit import characterise as ch
from jamlimit import cli, logic, sets, shipped, spice
from jamlimit.checks import verdicts
from jamlimit.studies import current

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RULES = CASES / "current_rules.toml"
PINS = CASES / "current_pins.lef"
TYPES = {"M1": "ROUTING", "M2": "ROUTING", "V1": "CUT"}
VDD, CAP = 0.7, 1e-15


# RULE FILE

def test_rule_file_reads_limits_rate_and_source():
    rules = current.rules.read_rules(RULES)
    assert rules["toggle_rate_hz"] == pytest.approx(1e9)
    assert rules["source"] == {"title": "jamlimit test rules", "section": "1"}
    assert rules["layers"]["M1"]["peak"] == pytest.approx(2.0e-3)      # A per um
    assert rules["layers"]["M2"]["rms"] == pytest.approx(1.25e-3)
    assert (rules["layers"]["M1"]["line"], rules["layers"]["M2"]["line"]) == (8, 12)


@pytest.mark.parametrize("name, line, words", [
    ("current_rules_garbled.toml", 9, "not a TOML file"),
    ("current_rules_zero.toml", 14, "layers.M2.rms = '0 mA/um' is not positive"),
    ("current_rules_negative.toml", 9, "layers.M1.peak = '-2.0 mA/um' is not positive"),
    ("current_rules_no_unit.toml", 9, "layers.M1.peak = 2.0 has no unit"),
    ("current_rules_rate_no_unit.toml", 2, "toggle_rate = '1' has no unit"),
    ("current_rules_unknown_key.toml", 11, "unknown key layers.M1.avg"),
    ("current_rules_no_source.toml", 4, "source.section must name the group's document"),
])
def test_faulty_rule_file_names_its_line(name, line, words):
    with pytest.raises(current.rules.CurrentError) as error:
        current.rules.read_rules(CASES / name)
    assert f"{CASES / name}:{line}: " in str(error.value)
    assert words in str(error.value)


def test_unknown_unit_and_missing_file_fail(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(RULES.read_text().replace('rms = "1.0 mA/um"', 'rms = "1.0 A/cm"'))
    with pytest.raises(current.rules.CurrentError, match=r"rules.toml:10: layers.M1.rms: unit 'A/cm'"):
        current.rules.read_rules(path)
    with pytest.raises(current.rules.CurrentError, match="cannot read the rule file"):
        current.rules.read_rules(tmp_path / "none.toml")


def test_missing_layer_names_the_pin_that_uses_it():
    cells = [{"cell": "FAx1_ASAP7_75t_R", "widths": {"CON": {"M1": {"type": "ROUTING"}, "M2": {"type": "ROUTING"},
                                                            "V1": {"type": "CUT"}}}}]
    current.rules.check_layers(cells, current.rules.read_rules(RULES))
    with pytest.raises(current.rules.CurrentError, match=r"no limits for layer M2, which FAx1_ASAP7_75t_R/CON use; "
                                                   r"the file gives M1 \(line 8\)"):
        current.rules.check_layers(cells, current.rules.read_rules(CASES / "current_rules_no_m2.toml"))


# PIN WIDTHS

def test_inverter_output_width_by_hand():
    # INVx8_ASAP7_75t_R Y in the R LEF: three M1 rectangles, 0.428 by 0.018, 0.018 by 0.216 and 0.428 by 0.018
    folder = current.lef.lef_folder()
    types = current.lef.layer_types(current.lef.tech_lef(folder))
    widths = current.lef.output_widths(current.lef.cell_lef(folder, "R"), "INVx8_ASAP7_75t_R", ["Y"], types)
    assert widths["Y"].keys() == {"M1"}
    assert widths["Y"]["M1"]["width_um"] == 0.018
    assert (widths["Y"]["M1"]["shapes"], widths["Y"]["M1"]["type"]) == (3, "ROUTING")


def test_full_adder_carry_has_two_metals_and_a_cut():
    folder = current.lef.lef_folder()
    types = current.lef.layer_types(current.lef.tech_lef(folder))
    widths = current.lef.output_widths(current.lef.cell_lef(folder, "SL"), "FAx1_ASAP7_75t_SL", ["CON", "SN"], types)
    assert {layer: entry["type"] for layer, entry in widths["CON"].items()} == {"M1": "ROUTING", "M2": "ROUTING",
                                                                               "V1": "CUT"}
    assert widths["SN"].keys() == {"M1"}


@pytest.mark.parametrize("macro", ["NARROW_FIRST", "NARROW_LAST"])
def test_width_is_the_narrowest_shape_in_either_order(macro):
    widths = current.lef.output_widths(PINS, macro, ["Y"], TYPES)
    assert widths["Y"]["M1"]["width_um"] == 0.018
    assert widths["Y"]["M1"]["shapes"] == 2


def test_width_is_per_layer():
    widths = current.lef.output_widths(PINS, "NARROW_FIRST", ["Y"], TYPES)
    assert widths["Y"]["M2"]["width_um"] == 0.054


@pytest.mark.parametrize("macro, pins, words", [
    ("NO_SHAPE", ["Y"], "current_pins.lef:43: output pin Y of NO_SHAPE has no shape"),
    ("POLYGON_PIN", ["Y"], "current_pins.lef:58: pin Y of POLYGON_PIN: cannot read 'POLYGON"),
    ("MISSING", ["Y"], "has no MACRO MISSING"),
    ("NARROW_FIRST", ["Z"], "MACRO NARROW_FIRST has no PIN Z"),
    ("NARROW_FIRST", ["A"], "pin A of NARROW_FIRST is INPUT, not OUTPUT"),
])
def test_unreadable_pin_fails(macro, pins, words):
    with pytest.raises(current.rules.CurrentError, match=re.escape(words)):
        current.lef.output_widths(PINS, macro, pins, TYPES)


def test_layer_outside_the_technology_fails():
    with pytest.raises(current.rules.CurrentError, match="layer M2 of pin Y is not in the technology LEF"):
        current.lef.output_widths(PINS, "NARROW_FIRST", ["Y"], {"M1": "ROUTING"})


def test_lef_folder_needs_the_kit_and_flow_home(monkeypatch):
    with pytest.raises(current.rules.CurrentError, match="nokit"):
        current.lef.lef_folder("nokit")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(current.rules.CurrentError, match="FLOW_HOME is not set"):
        current.lef.lef_folder()


# JUDGE

LIMITS = {"peak": 2.0e-3, "rms": 1.0e-3}      # A per um
WIDTH = 0.018
PEAK_LIMIT = 2.0e-3 * WIDTH
SQUARE_AT_LIMIT = (1.0e-3 * WIDTH) ** 2 / 1e9     # A^2 s whose RMS at 1 GHz is the limit


@pytest.mark.parametrize("share, passed", [(1 + 1e-6, False), (1 - 1e-6, True)])
def test_peak_just_past_and_just_inside(share, passed):
    found = current.study.judge(PEAK_LIMIT * share, SQUARE_AT_LIMIT / 4, WIDTH, LIMITS, 1e9)
    assert found["passed"] is passed
    assert found["peak_limit"] == pytest.approx(PEAK_LIMIT)


@pytest.mark.parametrize("share, passed", [(1 + 1e-5, False), (1 - 1e-5, True)])
def test_rms_just_past_and_just_inside(share, passed):
    found = current.study.judge(PEAK_LIMIT / 2, SQUARE_AT_LIMIT * share, WIDTH, LIMITS, 1e9)
    assert found["passed"] is passed
    assert found["rms"] == pytest.approx(1.0e-3 * WIDTH * math.sqrt(share))


def test_highest_rate_holds_the_rms_limit():
    found = current.study.judge(PEAK_LIMIT / 2, SQUARE_AT_LIMIT / 4, WIDTH, LIMITS, 1e9)
    assert found["highest_rate_hz"] == pytest.approx(4e9)
    assert current.study.judge(PEAK_LIMIT / 2, SQUARE_AT_LIMIT / 4, WIDTH, LIMITS, 4e9 * (1 - 1e-6))["passed"]
    assert not current.study.judge(PEAK_LIMIT / 2, SQUARE_AT_LIMIT / 4, WIDTH, LIMITS, 4e9 * (1 + 1e-6))["passed"]


def test_fitting_rate_of_two_square_pulses():
    # 0.5 mA for 200 ps and 0.3 mA for 300 ps fill a period of 500 ps
    edges = {"rise": {"charge": 0.5e-3 * 200e-12, "square": 0.5e-3 ** 2 * 200e-12},
             "fall": {"charge": -0.3e-3 * 300e-12, "square": 0.3e-3 ** 2 * 300e-12}}
    assert current.study.fitting_rate(edges) == pytest.approx(2e9)


def test_rms_takes_both_edges_of_one_period():
    assert current.rules.rms(3e-19 + 1e-19, 1e9) == pytest.approx(math.sqrt(4e-10))
    assert current.rules.rms(4e-19, 4e9) == pytest.approx(2 * current.rules.rms(4e-19, 1e9))


# GREATEST OVER THE GRID

SLEWS, LOADS = [5.0, 320.0], [1.0, 100.0]


def edge_arrays(peak, square, sign):
    charge = [[sign * load * CAP * VDD for load in LOADS] for _ in SLEWS]
    return {"peak": [[sign * value for value in row] for row in peak], "charge": charge, "square": square}


def flat(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def state(label, rise_peak=None, fall_peak=None, rise_square=None, fall_square=None, failures=None):
    return {"state": label, "output": "Y", "slews": SLEWS, "loads": LOADS,
            "currents": {"rise": edge_arrays(rise_peak or flat(1e-4), rise_square or flat(1e-20), 1),
                         "fall": edge_arrays(fall_peak or flat(1e-4), fall_square or flat(1e-20), -1),
                         "failures": failures or {}}}


def at_limit(first, second):
    def run(peak, square):
        return {"rise": {"peak": peak, "charge": 1.4e-13, "square": square},
                "fall": {"peak": -peak / 2, "charge": -1.4e-13, "square": square}}
    return {"Y": {"max_capacitance": 200.0, "slew": 320.0,
                  "verification": {"currents": {"Y.A": run(*first), "Y.B": run(*second)}}}}


def job(states, limits=None):
    return {"cell": "INVx8_ASAP7_75t_R", "corner": "tt", "states": states,
            "limits": limits or at_limit((1e-4, 1e-20), (1e-4, 1e-20))}


def test_greatest_peak_and_rms_in_both_orders():
    high = [[1e-4, 1e-4], [1e-4, 9e-4]]
    heavy = [[1e-20, 6e-19], [1e-20, 1e-20]]
    for order in ((state("Y.A", fall_peak=high), state("Y.B", rise_square=heavy)),
                  (state("Y.B", rise_square=heavy), state("Y.A", fall_peak=high))):
        entry = current.study.pin_currents(job(list(order)), "Y", VDD, CAP)
        assert not entry["problems"]
        assert entry["points"] == 8
        assert (entry["peak"]["value"], entry["peak"]["signed"]) == (9e-4, -9e-4)
        assert (entry["peak"]["state"], entry["peak"]["edge"], entry["peak"]["slew"], entry["peak"]["load"]) == \
            ("Y.A", "fall", 320.0, 100.0)
        assert entry["square"]["value"] == pytest.approx(6e-19 + 1e-20)
        assert (entry["square"]["state"], entry["square"]["slew"], entry["square"]["load"]) == ("Y.B", 5.0, 100.0)
        assert entry["square"]["charge_share"] == pytest.approx(1.0)


def test_greatest_at_max_capacitance_in_both_orders():
    for first, second, winner in (((3e-4, 1e-20), (2e-4, 5e-20), ("Y.A", "Y.B")),
                                  ((2e-4, 5e-20), (3e-4, 1e-20), ("Y.B", "Y.A"))):
        entry = current.study.pin_currents(job([state("Y.A"), state("Y.B")], at_limit(first, second)), "Y", VDD, CAP)
        assert not entry["problems"]
        assert (entry["at_limit"]["peak"]["value"], entry["at_limit"]["peak"]["state"]) == (3e-4, winner[0])
        assert entry["at_limit"]["peak"]["edge"] == "rise"
        assert (entry["at_limit"]["square"]["value"], entry["at_limit"]["square"]["state"]) == (1e-19, winner[1])
        assert entry["at_limit"]["load"] == 200.0


def test_judged_figure_is_the_greater_of_grid_and_limit_runs():
    for grid_peak, limit_peak in ((5e-4, 3e-4), (3e-4, 5e-4)):
        entry = current.study.pin_currents(job([state("Y.A", rise_peak=[[1e-4, 1e-4], [1e-4, grid_peak]])],
                                               at_limit((limit_peak, 1e-20), (limit_peak, 1e-20))), "Y", VDD, CAP)
        peak, _ = current.study.judged_figures(entry)
        assert peak["value"] == 5e-4
        assert peak["load"] == (100.0 if grid_peak > limit_peak else 200.0)


def test_least_charge_share():
    entry = current.study.pin_currents(job([state("Y.A")]), "Y", VDD, CAP)
    assert entry["least_charge_share"]["value"] == pytest.approx(1.0)


def test_failed_points_are_problems_not_zeros():
    failed = state("Y.A", failures={"5/1": "rise current did not settle in its window"})
    for edge in ("rise", "fall"):
        for name in current.study.NAMES:
            failed["currents"][edge][name][0][0] = None
    entry = current.study.pin_currents(job([failed, state("Y.B")]), "Y", VDD, CAP)
    assert entry["points"] == 7
    assert entry["problems"] == ["Y Y.A at 5/1: rise current did not settle in its window"]


@pytest.mark.parametrize("damage, words", [
    (lambda record: record["states"][0]["currents"]["rise"]["square"][1].__setitem__(1, None),
     "Y Y.A at 320/100: no current and no reason"),
    (lambda record: record["states"][0].pop("currents"), "Y Y.A: no current record"),
    (lambda record: record["states"][0]["currents"]["fall"]["peak"].pop(), "does not match the grid"),
    (lambda record: record["limits"]["Y"]["verification"].pop("currents"), "no current record of the direct runs"),
    (lambda record: record["limits"]["Y"]["verification"]["currents"].__setitem__("Y.A", {"failed": "ngspice"}),
     "Y Y.A at max_capacitance: ngspice"),
    (lambda record: record["limits"].__setitem__("Y", {"error": "no crossing"}), "no max_capacitance (no crossing)"),
    (lambda record: record.__setitem__("states", []), "no arc state"),
])
def test_missing_or_garbled_record_fails(damage, words):
    record = job([state("Y.A"), state("Y.B")])
    damage(record)
    entry = current.study.pin_currents(record, "Y", VDD, CAP)
    assert any(words in problem for problem in entry["problems"]), entry["problems"]


# CURRENT OF ONE POINT

INVERTING = SimpleNamespace(state=logic.State("Y", "A", {}, "negative_unate", None))


def measured(**change):
    values = {"d1": 10e-12, "s1": 12e-12, "e1": 0.001, "d2": 11e-12, "s2": 14e-12, "e2": 0.699,
              "q1": -1.6e-13, "w1": 7e-17, "h1": 2e-9, "l1": -6e-4, "j1": -2e-9,
              "q2": 1.6e-13, "w2": 6e-17, "h2": 5e-4, "l2": 3e-9, "j2": 4e-9}
    values.update(change)
    return spice.Result(values, [])


def test_point_currents_follow_the_edges():
    found, reason = ch.currents_from(None, INVERTING, measured())
    assert reason is None
    assert found["fall"] == {"peak": -6e-4, "charge": -1.6e-13, "square": 7e-17}
    assert found["rise"] == {"peak": 5e-4, "charge": 1.6e-13, "square": 6e-17}


@pytest.mark.parametrize("tail, settled", [(6.01e-6, False), (5.99e-6, True), (-6.01e-6, False)])
def test_unsettled_current_fails_the_record(tail, settled):
    found, reason = ch.currents_from(None, INVERTING, measured(j1=tail))
    assert (found is not None) is settled
    if not settled:
        assert "fall current did not settle" in reason


@pytest.mark.parametrize("change", [{"q1": 1.6e-13}, {"q2": -1.6e-13}, {"q2": 0.0}])
def test_charge_against_the_edge_fails(change):
    found, reason = ch.currents_from(None, INVERTING, measured(**change))
    assert found is None and "runs against the edge" in reason


def test_failed_current_measure_keeps_the_tables():
    result = measured()
    del result.values["w2"]
    result.failed.append("w2")
    assert ch.currents_from(None, INVERTING, result) == (None, "current measure failed: w2")
    values, reason = ch.tables_from(SimpleNamespace(vdd=0.7, time_scale=1e-12), INVERTING, result)
    assert reason is None and values["cell_rise"] == pytest.approx(11)


# SECOND SIMULATION AND HAND CALCULATION

def written_max_capacitance():
    # INVx8_R Y's max_capacitance in the job record of jamlimit run --set sample; the cell itself is left out of
    # the library since R27, so no committed Liberty holds it
    return 227.03


def finer(point, factor):
    tran = point.control[0]
    words = tran.split()
    step = spice.number(float(words[1]) / factor)
    line = f"tran {step} {words[2]} 0 {step}"
    return dataclasses.replace(point, name=f"{point.name} finer", deck=point.deck.replace(tran, line),
                               control=[line] + point.control[1:])


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("current")
    job = ch.make_job("INVx8", "R", "tt", folder / "build", folder / "cache")
    [arc_state] = ch.arc_states(job)
    return job, arc_state


def test_charge_at_max_capacitance_is_load_times_supply(inverter):
    job, arc_state = inverter
    load = written_max_capacitance()
    slew = max(arc_state.reference.tables["cell_rise"].index_1)
    results, _ = spice.simulate([ch.arc_point(job, arc_state, slew, load)], job.folder / "charge", job.cache,
                                "charge")
    found, reason = ch.currents_from(job, arc_state, results[0])
    assert reason is None
    hand = load * job.cap_scale * job.vdd
    # The interval starts at the input's 50 % crossing, before which the output has barely moved at this load
    assert found["rise"]["charge"] == pytest.approx(hand, rel=0.01)
    assert found["fall"]["charge"] == pytest.approx(-hand, rel=0.01)
    assert found["rise"]["peak"] > 0 > found["fall"]["peak"]


@pytest.mark.parametrize("position", ["fastest", "limit"])
def test_peak_and_square_hold_against_a_step_four_times_finer(inverter, position):
    job, arc_state = inverter
    slews = arc_state.reference.tables["cell_rise"].index_1
    slew, load = (min(slews), 5.76) if position == "fastest" else (max(slews), written_max_capacitance())
    point = ch.arc_point(job, arc_state, slew, load)
    results, _ = spice.simulate([point, finer(point, 4)], job.folder / position, job.cache, position)
    (plain, plain_reason), (fine, fine_reason) = (ch.currents_from(job, arc_state, result) for result in results)
    assert plain_reason is None and fine_reason is None
    for edge in ("rise", "fall"):
        assert plain[edge]["peak"] == pytest.approx(fine[edge]["peak"], rel=0.01)
        assert plain[edge]["square"] == pytest.approx(fine[edge]["square"], rel=0.01)
        assert plain[edge]["charge"] == pytest.approx(fine[edge]["charge"], rel=0.01)


# STUDY AND VERDICTS

def sample_record(name, base_record, corner="tt"):
    """A record that the schema takes, with the current figures of this test on every output of the cell."""
    base, flavour = sets.split_name(name)
    path = shipped.shipped_path(shipped.lib_dir("asap7"), base, flavour, corner)
    lib = shipped.read_cell(path, name)
    record = base_record(name, corner)
    template = record["states"][0]
    states, limits = [], {}
    for pin in lib.outputs():
        entry = dict(template, **state(f"{pin.name}.X", rise_peak=flat(1e-5), fall_peak=flat(1e-5)))
        entry["output"] = pin.name
        states.append(entry)
        # 0.04 mA at max_capacitance: over M1's 0.036 mA and under M2's 0.045 mA in the test rules
        limit = dict(record["limits"]["Y"], **at_limit((4e-5, 2e-20), (4e-5, 2e-20))["Y"])
        limit["verification"] = dict(record["limits"]["Y"]["verification"], **limit["verification"])
        limit["verification"]["currents"] = {f"{pin.name}.X": limit["verification"]["currents"]["Y.A"]}
        limit["pin"] = pin.name
        limits[pin.name] = limit
    record.update(shipped=str(path), run="unit", states=states, limits=limits)
    record.pop("other_loads")
    return record


@pytest.fixture
def built(tmp_path, monkeypatch, make_job_record):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    build = tmp_path / "build" / "sample"
    for cell, flavour in sets.SETS["sample"]:
        name = sets.full_name(cell, flavour)
        path = build / "jobs" / f"{name}.tt.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(sample_record(name, make_job_record)))
    return build


def records(build):
    return [json.loads(path.read_text()) for path in sorted((build / "jobs").glob("*.json"))]


def test_study_without_rules_exits_zero_and_fails_the_rule_item(built, capsys):
    assert cli.main(["current", "--set", "sample", "--build", str(built.parent)]) == 0
    assert "no current-density rule file was supplied" in capsys.readouterr().out
    study = current.study.load(built / "current.json")
    assert study["rules"] is None and study["toggle_rate_hz"] == 1e9
    assert "scales with the square root of f" in (built / "reports" / "current.md").read_text()
    items = verdicts.current_items(records(built), study, "sample")
    failed = [item.key for item in items if not item.passed]
    assert failed == ["jamlimit:current:rule_file"]
    assert "not run" in items[-1].detail
    rows = [row for row in verdicts.read_pending(ROOT / "signoff" / "pending") if row[0].startswith("jamlimit:current")]
    assert rows and verdicts.judge(items, rows, "sample") == []
    # The sample's own row is the rule file's; the library's one point that did not settle stands apart
    [rule] = [row for row in rows if row[0] == "jamlimit:current:rule_file"]
    assert "not run" in rule[1] and "no current-density rule file" in rule[1]
    assert all(row[0].startswith("jamlimit:current_run:FAx1_ASAP7_75t_") for row in rows if row is not rule)


def test_study_with_rules_judges_every_pin_and_layer(built):
    assert cli.main(["current", "--set", "sample", "--build", str(built.parent), "--rules", str(RULES)]) == 0
    study = current.study.load(built / "current.json")
    items = {item.key: item for item in verdicts.current_items(records(built), study, "sample")}
    assert items["jamlimit:current:rule_file"].passed
    carry = items["jamlimit:current:FAx1_ASAP7_75t_R/tt/CON/M2"]
    assert carry.passed and carry.bound == 100.0
    assert "jamlimit:current:FAx1_ASAP7_75t_R/tt/CON/V1" not in items
    assert carry.figure == pytest.approx(100 * 4e-5 / 4.5e-5)
    inverter = items["jamlimit:current:INVx8_ASAP7_75t_R/tt/Y/M1"]
    assert not inverter.passed and inverter.figure == pytest.approx(100 * 4e-5 / 3.6e-5)
    assert "RMS limit held up to" in inverter.detail


def test_study_refuses_a_rule_file_without_a_used_layer(built):
    with pytest.raises(SystemExit, match="no limits for layer M2, which FAx1_ASAP7_75t_R/CON use"):
        cli.main(["current", "--set", "sample", "--build", str(built.parent), "--rules", str(CASES / "current_rules_no_m2.toml")])
    assert not (built / "current.json").exists()


def test_incomplete_study_exits_non_zero(built):
    path = built / "jobs" / "INVx8_ASAP7_75t_R.tt.json"
    record = json.loads(path.read_text())
    record["states"][0]["currents"]["failures"] = {"5/1": "rise current did not settle in its window"}
    for edge in ("rise", "fall"):
        record["states"][0]["currents"][edge]["peak"][0][0] = None
    path.write_text(json.dumps(record))
    assert cli.main(["current", "--set", "sample", "--build", str(built.parent)]) == 1
    items = verdicts.current_items(records(built), current.study.load(built / "current.json"), "sample")
    run = next(item for item in items if item.key == "jamlimit:current_run:INVx8_ASAP7_75t_R/tt")
    assert not run.passed and "did not settle" in run.detail


def test_missing_or_stale_study_fails_the_verdicts(built):
    items = verdicts.current_items(records(built), None, "sample")
    assert [(item.key, item.passed) for item in items] == [("jamlimit:current:run", False)]
    assert verdicts.judge(items, [("jamlimit:current:rule_file", "not run", 1)], "sample")

    cli.main(["current", "--set", "sample", "--build", str(built.parent)])
    path = built / "jobs" / "BUFx4f_ASAP7_75t_R.tt.json"
    record = json.loads(path.read_text())
    record["run"] = "a later run"
    path.write_text(json.dumps(record))
    items = verdicts.current_items(records(built), current.study.load(built / "current.json"), "sample")
    stale = next(item for item in items if item.key == "jamlimit:current_run:BUFx4f_ASAP7_75t_R/tt")
    assert not stale.passed and "older job record" in stale.detail


def test_garbled_study_record_fails(tmp_path):
    path = tmp_path / "current.json"
    path.write_text("{")
    with pytest.raises(current.rules.CurrentError, match="cannot read the current study"):
        current.study.load(path)
    path.write_text("[]")
    with pytest.raises(current.rules.CurrentError, match="not a study record"):
        current.study.load(path)
