import itertools
import json
import subprocess
from pathlib import Path

import pytest

from jamlimit import characterise as ch
from jamlimit import kit, logic, sets, shipped
from jamlimit.checks import verdicts
from jamlimit.studies import peer

CASES = Path(__file__).parent / "cases"
INVERTER = "INVx8_ASAP7_75t_R"


@pytest.fixture(scope="module")
def tables():
    return peer.comparison.read_tables(CASES / "peer_ours.lib"), peer.comparison.read_tables(CASES / "peer_charlib.lib")


@pytest.fixture(scope="module")
def comparison(tables):
    ours, theirs = tables
    return peer.comparison.compare(ours, theirs, 0.8)


def row(comparison, related, table):
    return next(item for item in comparison["rows"] if item["related"] == related and item["table"] == table)


# COMPARISON

def test_names_match_across_case_and_slews_map_back(comparison):
    rows = {(item["related"], item["table"]) for item in comparison["rows"]}
    assert rows == {("A", "cell_rise"), ("A", "cell_fall"), ("A", "rise_transition"), ("A", "fall_transition"),
                    ("B", "cell_rise")}
    assert row(comparison, "A", "cell_rise")["points"] == 9
    assert row(comparison, "A", "cell_rise")["worst_pct"] == 0


def test_points_just_past_5_pct_and_2_ps_are_outside(comparison):
    found = row(comparison, "A", "cell_fall")
    outside = {(point["slew"], point["load"]) for point in found["outside"]}
    # 100 -> 105.1 is past 5 % and 2 ps, 10 -> 12.1 is past 2 ps and 5 %; 104.9 and 11.9 are within one bound
    assert outside == {(5.0, 1.0), (5.0, 4.0)}
    assert found["worst_ps"] == pytest.approx(5.1)
    assert found["worst_pct"] == pytest.approx(21.0)
    assert found["worst_pct_at"] == [5.0, 4.0]
    assert found["median_pct"] == 0


@pytest.mark.parametrize("table, where", [("rise_transition", [5.0, 2.0]), ("fall_transition", [5.0, 1.0])])
def test_worst_difference_in_both_orders(comparison, table, where):
    found = row(comparison, "A", table)
    assert found["worst_pct"] == pytest.approx(-12.0)
    assert found["worst_pct_at"] == where
    assert found["worst_ps_at"] == where
    assert found["median_ps"] == 0


def test_a_bound_met_either_way_is_inside():
    assert not peer.comparison.outside(1.9, 19.0)
    assert not peer.comparison.outside(4.9, 4.9)
    assert peer.comparison.outside(2.1, 5.1)
    assert peer.comparison.outside(-2.1, -5.1)


def test_tables_held_by_one_side_are_listed(comparison):
    assert comparison["only_ours"] == ["NAND2X1_TEST/Y/A/B/cell_rise", "NAND2X1_TEST/Y/B/cell_fall"]
    assert comparison["only_theirs"] == []


def test_a_different_grid_is_named_and_only_like_points_compared(comparison):
    assert comparison["grids"] == ["NAND2X1_TEST/Y/B/cell_rise: ours 3 x 3, theirs 3 x 3, 3 x 2 like points"]
    found = row(comparison, "B", "cell_rise")
    assert found["points"] == 6
    assert {point["load"] for point in found["values"]} == {1.0, 2.0}
    assert found["worst_pct"] == pytest.approx(5.0)


def test_without_the_slew_mapping_no_slew_matches(tables):
    ours, theirs = tables
    assert peer.comparison.compared_points(peer.comparison.compare(ours, theirs, 1.0)) == 0


@pytest.mark.parametrize("name", ["peer_garbled.lib", "peer_no_time_unit.lib", "peer_short_row.lib"])
def test_a_garbled_file_fails(name):
    with pytest.raises(peer.attempts.PeerError):
        peer.comparison.read_tables(CASES / name)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(peer.attempts.PeerError, match="cannot read"):
        peer.comparison.read_tables(tmp_path / "none.lib")


# CONFIGURATION

@pytest.fixture(scope="module")
def inverter_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    job = ch.make_job("INVx8", "R", "tt", folder / "build", folder / "cache")
    result = {"cell": job.name, "base": "INVx8", "flavour": "R", "corner": "tt", "netlist": str(job.netlist_path),
              "shipped": job.lib.path}
    return result, job


def read_back(path):
    """The configuration as CharLib reads it: PyYAML in CharLib's own environment."""
    python = peer.attempts.charlib_python()
    text = subprocess.run([str(python), "-c", "import json, sys, yaml; "
                           "print(json.dumps(yaml.safe_load(open(sys.argv[1]))))", str(path)],
                          capture_output=True, text=True, check=True).stdout
    return json.loads(text)


def test_configuration_reads_back_as_the_job_record(inverter_record, tmp_path):
    result, job = inverter_record
    header = job.lib.header
    configured = peer.attempts.configuration(result, job.lib, kit.model_file("tt"), kit.spiceinit_text(), tmp_path,
                                             peer.attempts.ATTEMPTS[0])
    config = read_back(tmp_path / "config.yml")
    settings, cell = config["settings"], config["cells"][INVERTER.upper()]

    assert settings["logic_thresholds"] == {"low": header.thresholds["slew_lower_threshold_pct_rise"] / 100,
                                            "high": header.thresholds["slew_upper_threshold_pct_fall"] / 100,
                                            "low_to_high": header.thresholds["input_threshold_pct_rise"] / 100,
                                            "high_to_low": header.thresholds["output_threshold_pct_fall"] / 100}
    assert settings["named_nodes"]["vdd"] == {"name": "VDD", "voltage": header.nom_voltage}
    assert settings["temperature"] == header.nom_temperature
    assert settings["units"]["time"] == "ps" and settings["units"]["capacitive_load"] == "fF"

    shipped_index = job.lib.pins["Y"].arcs[0].tables["cell_rise"]
    assert cell["slews"][3] * configured["slew_span"] == pytest.approx(shipped_index.index_1[3])
    assert cell["loads"][2] == shipped_index.index_2[2]
    assert cell["functions"] == ["Y=(~A)"]
    assert configured["limit"] == 1 + 2 * 7 * 7

    netlist = Path(cell["netlist"]).read_text()
    assert netlist.lstrip().lower().startswith(f".subckt {INVERTER.lower()} ")
    assert sorted(netlist.splitlines()) == sorted(Path(result["netlist"]).read_text().splitlines())
    assert (tmp_path / ".spiceinit").read_text() == kit.spiceinit_text()


def test_control_attempt_loads_osdi_from_the_netlist(inverter_record, tmp_path):
    result, job = inverter_record
    peer.attempts.configuration(result, job.lib, kit.model_file("tt"), kit.spiceinit_text(), tmp_path,
                                peer.attempts.ATTEMPTS[2])
    netlist = (tmp_path / f"{INVERTER}.sp").read_text()
    assert f"pre_osdi {kit.osdi_file()}\n" in netlist
    assert netlist.rstrip().endswith(".endc")


def test_cell_first_refuses_a_netlist_without_the_cell():
    text = ".subckt PM_X%A a b\nr1 a b 1\n.ends\n"
    with pytest.raises(peer.attempts.PeerError, match="0 .subckt blocks"):
        peer.attempts.cell_first(text, "INVx8_ASAP7_75t_R")


def test_thresholds_charlib_cannot_take_are_refused(inverter_record):
    _, job = inverter_record
    header = shipped.Header(**{**job.lib.header.__dict__,
                               "thresholds": {**job.lib.header.thresholds, "output_threshold_pct_rise": 40.0}})
    with pytest.raises(peer.attempts.PeerError, match="rising delay threshold"):
        peer.attempts.thresholds(header)


# FUNCTIONS

def charlib_value(text, values):
    """CharLib's own evaluation: ~ becomes 'not' and Python evaluates the rest."""
    names = sorted(values)
    function = eval(f"lambda {','.join(names)}: int({text.replace('~', ' not ')})")
    return function(**values)


@pytest.mark.parametrize("cell", [cell for cell in sets.CELLS if cell not in sets.REGISTERS])
def test_functions_keep_their_truth_table(cell):
    lib = shipped.read_cell(shipped.shipped_path(shipped.lib_dir("asap7"), cell, "R", "tt"), sets.full_name(cell, "R"))
    inputs = [pin.name for pin in lib.inputs()]
    for pin in lib.outputs():
        text = peer.attempts.charlib_function(pin.function)
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            values = dict(zip(inputs, levels))
            assert charlib_value(text, values) == int(logic.evaluate(pin.function, values)), (pin.function, text)


@pytest.mark.parametrize("function", ["A * (B", "A + 1", "A +"])
def test_a_function_charlib_cannot_take_fails(function):
    with pytest.raises((peer.attempts.PeerError, logic.LogicError)):
        peer.attempts.charlib_function(function)


# ONE POINT

def test_one_point_holds_near_its_own_edge_and_away_from_the_other():
    assert peer.comparison.one_point_verdict(40.0, 40.0, 60.0)[0]
    assert peer.comparison.one_point_verdict(43.9, 40.0, 60.0)[0]
    assert not peer.comparison.one_point_verdict(44.1, 40.0, 60.0)[0]


def test_one_point_catches_a_factor_of_two_and_a_swapped_edge():
    assert not peer.comparison.one_point_verdict(80.0, 40.0, 60.0)[0]
    assert not peer.comparison.one_point_verdict(60.0, 40.0, 60.0)[0]


def test_one_point_is_undecided_where_the_edges_are_too_close():
    passed, _, _, detail = peer.comparison.one_point_verdict(40.0, 40.0, 42.0)
    assert not passed and detail.startswith("undecided")


def fake_comparison(values, scale):
    """A comparison whose CharLib values are our direct ones times scale, per table."""
    rows = []
    for table in ("cell_rise", "cell_fall"):
        rows.append({"pin": "Y", "related": "A", "when": "", "table": table, "points": 1,
                     "values": [{"slew": 20.0, "load": 23.04, "ours": values[table],
                                 "theirs": values[table] * scale[table]}]})
    return {"rows": rows}


@pytest.mark.spice
def test_one_point_against_our_direct_run(inverter_record, tmp_path):
    result, job = inverter_record
    state = ch.arc_states(job)[0]
    (values, reason), = ch.measure(job, [(state, 20.0, 23.04)], "expected")
    assert reason is None

    held = peer.comparison.one_point(result, fake_comparison(values, {"cell_rise": 1.02, "cell_fall": 1.02}),
                                     tmp_path / "build", tmp_path / "cache")
    assert held["passed"], held
    assert held["direct"] == pytest.approx(values[held["table"]], rel=1e-9)

    doubled = peer.comparison.one_point(result, fake_comparison(values, {"cell_rise": 2.0, "cell_fall": 2.0}),
                                        tmp_path / "build", tmp_path / "cache")
    assert not doubled["passed"]

    swapped = {"cell_rise": values["cell_fall"] / values["cell_rise"],
               "cell_fall": values["cell_rise"] / values["cell_fall"]}
    assert not peer.comparison.one_point(result, fake_comparison(values, swapped), tmp_path / "build",
                                         tmp_path / "cache")["passed"]


# CHARLIB ITSELF

@pytest.mark.spice
def test_attempt_records_charlib_error_and_count(inverter_record, tmp_path):
    result, job = inverter_record
    configured = peer.attempts.configuration(result, job.lib, kit.model_file("tt"), kit.spiceinit_text(), tmp_path,
                                             peer.attempts.ATTEMPTS[0])
    config = json.loads((tmp_path / "config.yml").read_text())
    cell = config["cells"][INVERTER.upper()]
    cell["slews"], cell["loads"] = cell["slews"][:1], cell["loads"][:1]
    (tmp_path / "config.yml").write_text(json.dumps(config))

    record = peer.attempts.run_attempt(tmp_path, 3)
    assert record["outcome"] in ("wrote", "failed")
    assert record["simulations"]["started"] == 3
    assert record["simulations"]["by_analysis"] == {"ac": 1, "transient": 2}
    if record["outcome"] == "failed":
        assert record["error"] and record["where"].startswith("charlib/")
    assert configured["limit"] == 99


@pytest.mark.spice
def test_attempt_stops_at_its_count(inverter_record, tmp_path):
    result, job = inverter_record
    peer.attempts.configuration(result, job.lib, kit.model_file("tt"), kit.spiceinit_text(), tmp_path,
                                peer.attempts.ATTEMPTS[0])
    record = peer.attempts.run_attempt(tmp_path, 2)
    assert record["outcome"] == "failed"
    assert record["error"].startswith("CountLimit: CharLib asked for simulation 3")
    assert record["simulations"]["started"] == 2


def test_no_charlib_environment_stops_the_study(monkeypatch, tmp_path):
    monkeypatch.setattr(peer.attempts, "CHARLIB_VENV", tmp_path / "none")
    with pytest.raises(peer.attempts.PeerError, match="no CharLib environment"):
        peer.study.chosen("sample", [])


# RECORD AND VERDICTS

def failed_record(result):
    return {"cell": result["cell"], "corner": result["corner"], "digest": peer.study.digest(result), "passed": False,
            "attempts": [{"attempt": "shared", "simulator": "ngspice-shared", "osdi_through": "spiceinit",
                          "outcome": "failed", "error": "IndexError: prop_in_out",
                          "where": "charlib/characterizer/Harness.py:139 in average_propagation_delay",
                          "limit": 99, "simulations": {"started": 99, "returned": 99}}]}


def study(records, set_name="sample"):
    return {"set": set_name, "cells": {f"{record['cell']}/{record['corner']}": record for record in records}}


RESULT = {"cell": INVERTER, "corner": "tt", "states": []}
OTHER = {"cell": "BUFx4f_ASAP7_75t_R", "corner": "tt", "states": []}
ROWS = [("jamlimit:peer:charlib", "CharLib fails", 1)]


def test_a_missing_record_fails_verdicts():
    items = verdicts.peer_items(None, [RESULT, OTHER], "sample")
    assert [item.key for item in items] == ["jamlimit:peer_run:charlib"] and not items[0].passed
    assert any("without a pending row" in problem for problem in verdicts.judge(items, ROWS, "sample"))


def test_a_stale_record_fails_verdicts():
    record = failed_record(RESULT)
    record["digest"] = "older"
    items = verdicts.peer_items(study([record]), [RESULT, OTHER], "sample")
    assert not items[0].passed and "older job record" in items[0].detail
    assert verdicts.judge(items, ROWS, "sample")


def test_a_record_of_another_set_fails():
    items = verdicts.peer_items(study([failed_record(RESULT)], "library"), [RESULT], "sample")
    assert not items[0].passed


def test_charlib_failure_stands_on_its_pending_row():
    items = verdicts.peer_items(study([failed_record(RESULT)]), [RESULT, OTHER], "sample")
    assert [(item.key, item.passed) for item in items] == [("jamlimit:peer_run:charlib", True),
                                                           ("jamlimit:peer:charlib", False)]
    assert "IndexError: prop_in_out" in items[1].detail
    assert verdicts.judge(items, ROWS, "sample") == []
    assert verdicts.judge(items, [], "sample")


def test_a_compared_record_passes_and_leaves_the_row_covering_nothing(comparison):
    record = failed_record(RESULT) | {"passed": True, "comparison": comparison}
    items = verdicts.peer_items(study([record]), [RESULT], "sample")
    assert all(item.passed for item in items)
    assert items[1].figure == pytest.approx(21.0)
    assert any("covers nothing" in problem for problem in verdicts.judge(items, ROWS, "sample"))


def test_load_refuses_a_garbled_record(tmp_path):
    assert peer.study.load(tmp_path / "peer.json") is None
    (tmp_path / "peer.json").write_text("{")
    with pytest.raises(peer.attempts.PeerError):
        peer.study.load(tmp_path / "peer.json")
    (tmp_path / "peer.json").write_text(json.dumps({"set": "sample", "cells": {"X/tt": {"passed": "no"}}}))
    with pytest.raises(peer.attempts.PeerError, match="garbled"):
        peer.study.load(tmp_path / "peer.json")


def test_report_gives_charlib_error_and_the_differences(comparison):
    attempt = failed_record(RESULT)["attempts"][0] | {
        "thresholds": {"low": 0.1, "high": 0.9, "low_to_high": 0.5, "high_to_low": 0.5}, "supply": 0.7,
        "temperature": 25.0, "slews": [5.0], "charlib_slews": [6.25], "loads": [1.0], "functions": ["Y=(~A)"],
        "grid_notes": [], "wall_seconds": 20.0, "versions": {"charlib": "1.0.0"}}
    failed = failed_record(RESULT) | {"attempts": [attempt], "load_average": [1.0], "load_average_after": [1.0]}
    text = peer.report.markdown(study([failed]) | {"run": "test", "ci_cut": True})
    assert "IndexError: prop_in_out" in text and "No table was compared" in text

    compared = failed | {"passed": True, "comparison": comparison,
                         "one_point": {"passed": True, "detail": "within"}}
    text = peer.report.markdown(study([compared]) | {"run": "test", "ci_cut": True})
    assert "| cell_fall | 9 | 0.00 | +21.00 | 0.00 | +5.10 | 2 |" in text
    assert "Only in ours: NAND2X1_TEST/Y/A/B/cell_rise" in text


# PICKS

def attempt(name, transient, finished, wall, core, started=None):
    return {"attempt": name, "wall_seconds": wall, "core_seconds": core, "slews": [5.0] * 7, "loads": [1.0] * 7,
            "simulations": {"started": started or finished, "returned": finished,
                            "by_analysis": {"transient": transient}}}


@pytest.mark.parametrize("order", [0, 1])
def test_speed_comes_from_the_attempt_that_finished_most(order):
    attempts = [attempt("shared", 98, 99, 19.6, 18.0), attempt("subprocess", 1, 1, 2.0, 1.0)]
    if order:
        attempts.reverse()
    speed = peer.comparison.charlib_speed(attempts)
    assert speed["attempt"] == "shared"
    assert speed["seconds_per_edge"] == pytest.approx(0.2)
    assert speed["core_seconds_per_edge"] == pytest.approx(18.0 / 98)
    assert speed["whole_grid"]


def test_a_run_that_stopped_part_way_gives_no_ratio():
    speed = peer.comparison.charlib_speed([attempt("shared", 98, 98, 19.6, 18.0, started=99)])
    assert not speed["whole_grid"]
    ours = {"seconds_per_edge": 0.1, "core_seconds_per_edge": 0.1}
    assert peer.report.speed_ratio({"speed": {"charlib": speed, "ours": ours}}) is None
    whole = peer.comparison.charlib_speed([attempt("shared", 98, 99, 19.6, 18.0)])
    assert peer.report.speed_ratio({"speed": {"charlib": whole, "ours": ours}}) == pytest.approx(2.0)


def test_speed_without_a_transient_run_is_none():
    started = attempt("subprocess", 0, 0, 2.0, 1.0) | {"simulations": {"started": 1}}
    assert peer.comparison.charlib_speed([started]) is None


@pytest.mark.parametrize("order", [0, 1])
def test_one_point_is_where_our_edges_differ_most(order):
    rise = [{"slew": 5.0, "load": 1.0, "ours": 10.0}, {"slew": 10.0, "load": 1.0, "ours": 10.0}]
    fall = [{"slew": 5.0, "load": 1.0, "ours": 11.0}, {"slew": 10.0, "load": 1.0, "ours": 20.0}]
    if order:
        rise.reverse()
        fall.reverse()
    rows = [{"pin": "Y", "related": "A", "when": "", "table": "cell_rise", "points": 2, "values": rise},
            {"pin": "Y", "related": "A", "when": "", "table": "cell_fall", "points": 2, "values": fall}]
    spread, pin, related, table, chosen = peer.comparison.pick_point({"rows": rows})
    assert chosen["slew"] == 10.0 and spread == pytest.approx(1.0)


def test_config_refuses_a_number_yaml_reads_as_text():
    text = peer.attempts.config_text({"loads": [0.72, 1.5e-3, 368.64], "name": "X1e5"})
    assert json.loads(text)["loads"][1] == 1.5e-3
    with pytest.raises(peer.attempts.PeerError, match="1e-05"):
        peer.attempts.config_text({"loads": [1e-05]})


def test_a_missing_job_record_stops_the_study():
    with pytest.raises(peer.attempts.PeerError, match=INVERTER):
        peer.study.chosen("sample", [{"cell": "BUFx4f_ASAP7_75t_R", "corner": "tt", "states": []}])


# THE DRIVER'S END

@pytest.mark.parametrize("body, outcome", [
    ("import sys; sys.exit(3)", "raises"),
    ("open('attempt.json', 'w').write('{')", "raises"),
    ("import os, signal; os.kill(os.getpid(), signal.SIGSEGV)", "SIGSEGV"),
    ("import time; time.sleep(30)", "timed out"),
])
def test_a_driver_that_ends_without_a_record(monkeypatch, tmp_path, body, outcome):
    driver = tmp_path / "driver.py"
    driver.write_text(body + "\n")
    monkeypatch.setattr(peer.attempts, "DRIVER", driver)
    monkeypatch.setattr(peer.attempts, "SECONDS_PER_SIMULATION", 0.5)
    folder = tmp_path / "run"
    folder.mkdir()
    if outcome == "raises":
        with pytest.raises(peer.attempts.PeerError):
            peer.attempts.run_attempt(folder, 2)
        return
    record = peer.attempts.run_attempt(folder, 2)
    assert record["outcome"] == "failed"
    assert outcome in record["error"] or outcome == record["where"]


def test_library_scope_leaves_out_the_flip_flops():
    scope = peer.study.scope("library")
    assert "DFFHQNx1_ASAP7_75t_R" not in scope and "INVx8_ASAP7_75t_SL" in scope
    assert len(scope) == 3 * (len(sets.CELLS) - len(sets.REGISTERS))


def test_no_module_beside_the_driver_takes_the_name_of_a_package_it_imports():
    folder = peer.attempts.DRIVER.parent
    names = {path.stem for path in folder.glob("*.py")} | {path.name for path in folder.iterdir() if path.is_dir()}
    assert not names & {"charlib", "PySpice", "numpy", "liberty", "matplotlib", "scipy", "yaml", "tasks"}
