import copy
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from jamlimit import liberty, shipped

CASES = Path(__file__).parent / "cases"

INVERTER = "INVx8_ASAP7_75t_R"
SLEWS = [5.0, 40.0, 320.0]


def made_up_tables():
    return {name: [[1.0 + 10 * k + i + 3 * j for j in range(3)] for i in range(3)]
            for k, name in enumerate(liberty.TABLE_NAMES)}


def inverter_result(loads=(5.76, 100.0, 400.0), max_capacitance=400.0):
    state = {"state": "Y.A", "output": "Y", "related": "A", "sides": {}, "sense": "negative_unate", "when": None,
             "slews": list(SLEWS), "loads": list(loads), "rounds": 0, "failures": {}, "misses": [],
             "tables": made_up_tables()}
    return {"cell": INVERTER, "corner": "tt", "errors": [], "states": [state],
            "capacitance": {"A": {"rise": 1.2, "fall": 1.3}},
            "limits": {"Y": {"pin": "Y", "max_capacitance": max_capacitance, "verification": {"passed": True}}}}


# MERGE

def test_merge_slowest_in_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.0, 7.0]]
    expected = [[2.0, 5.0], [3.0, 7.0]]
    assert liberty.merge_slowest([first, second]).tolist() == expected
    assert liberty.merge_slowest([second, first]).tolist() == expected


def test_merge_slowest_refuses_different_shapes():
    with pytest.raises(liberty.LibertyError, match="different grids"):
        liberty.merge_slowest([[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0, 3.0], [3.0, 4.0, 5.0]]])
    with pytest.raises(liberty.LibertyError):
        liberty.merge_slowest([])


# WRITE REFUSALS

@pytest.mark.parametrize("last_load", [399.9, 399.99])
def test_write_refuses_load_axis_short_of_max_capacitance(inverter_lib, tmp_path, last_load):
    result = inverter_result(loads=(5.76, 100.0, last_load))
    with pytest.raises(liberty.LibertyError, match="below max_capacitance"):
        liberty.write(result, inverter_lib, tmp_path / "short.lib", "unit")
    assert not (tmp_path / "short.lib").exists()


def test_write_accepts_load_axis_reaching_max_capacitance(inverter_lib, tmp_path):
    assert liberty.write(inverter_result(), inverter_lib, tmp_path / "full.lib", "unit").is_file()


def test_write_refuses_result_with_errors(inverter_lib, tmp_path):
    result = inverter_result()
    result["errors"] = ["model Y.A: base grid has failed points"]
    with pytest.raises(liberty.LibertyError, match="errors"):
        liberty.write(result, inverter_lib, tmp_path / "errors.lib", "unit")


def test_write_refuses_limit_that_failed_its_run(inverter_lib, tmp_path):
    result = inverter_result()
    result["limits"]["Y"]["verification"]["passed"] = False
    with pytest.raises(liberty.LibertyError, match="no max_capacitance that passed its direct run"):
        liberty.write(result, inverter_lib, tmp_path / "failed_run.lib", "unit")


def test_write_refuses_missing_capacitance(inverter_lib, tmp_path):
    result = inverter_result()
    result["capacitance"] = {}
    with pytest.raises(liberty.LibertyError, match="no measured capacitance"):
        liberty.write(result, inverter_lib, tmp_path / "nocap.lib", "unit")


def test_write_refuses_pin_whose_capacitance_misses(inverter_lib, tmp_path):
    result = inverter_result()
    result["capacitance"]["A"]["miss"] = "model miss: made up for the test"
    with pytest.raises(liberty.LibertyError, match="A: model miss: made up for the test"):
        liberty.write(result, inverter_lib, tmp_path / "miss.lib", "unit")
    assert not (tmp_path / "miss.lib").exists()
    result["capacitance"]["A"]["miss"] = ""
    assert liberty.write(result, inverter_lib, tmp_path / "kept.lib", "unit").is_file()


@pytest.mark.parametrize("change", ["misses", "failures", "nan"])
def test_write_refuses_failed_table(inverter_lib, tmp_path, change):
    result = inverter_result()
    state = result["states"][0]
    if change == "misses":
        state["misses"] = [{"error_pct": 3.1, "cell": [1, 1], "table": "cell_rise"}]
    elif change == "failures":
        state["failures"] = {"40/100": "measure failed: d1"}
    else:
        state["tables"]["cell_fall"][2][1] = float("nan")
    with pytest.raises(liberty.LibertyError):
        liberty.write(result, inverter_lib, tmp_path / "failed.lib", "unit")


# WRITTEN LIBRARY

def test_written_library_parses(inverter_lib, tmp_path):
    result = inverter_result()
    path = liberty.write(copy.deepcopy(result), inverter_lib, tmp_path / "written.lib", "unit")

    library = parse_liberty(path.read_text())
    cells = library.get_groups("cell", INVERTER)
    assert len(cells) == 1
    pins = {group.args[0]: group for group in cells[0].get_groups("pin")}
    assert set(pins) == {"A", "Y"}
    assert pins["Y"]["max_capacitance"] == 400
    assert pins["A"]["capacitance"] == pytest.approx(1.25)

    timings = pins["Y"].get_groups("timing")
    assert len(timings) == 1
    for name in liberty.TABLE_NAMES:
        groups = timings[0].get_groups(name)
        assert len(groups) == 1
        assert groups[0].get_array("index_1").ravel().tolist() == SLEWS
        assert groups[0].get_array("index_2").ravel().tolist() == [5.76, 100.0, 400.0]
        assert np.array_equal(groups[0].get_array("values"), np.array(result["states"][0]["tables"][name]))


def test_written_library_reads_back(inverter_lib, tmp_path):
    result = inverter_result()
    path = liberty.write(copy.deepcopy(result), inverter_lib, tmp_path / "written.lib", "unit")
    cell = shipped.read_cell(path, INVERTER)

    assert cell.header.units == inverter_lib.header.units
    assert cell.header.thresholds == inverter_lib.header.thresholds
    assert cell.header.default_max_transition == inverter_lib.header.default_max_transition
    assert cell.pins["Y"].max_capacitance == 400
    arc = cell.pins["Y"].arcs[0]
    assert (arc.related_pin, arc.timing_sense) == ("A", "negative_unate")
    assert arc.tables["rise_transition"].values.tolist() == result["states"][0]["tables"]["rise_transition"]


# STATES OF ONE PIN

def two_state_result():
    result = inverter_result()
    fast = result["states"][0]
    fast.update(state="Y.A.B0", sides={"B": 0}, when="!B")
    slow = copy.deepcopy(fast)
    slow.update(state="Y.A.B1", sides={"B": 1}, when="B")
    slow["tables"] = {name: [[value + 50 for value in row] for row in rows] for name, rows in fast["tables"].items()}
    result["states"] = [fast, slow]
    return result


def test_unconditional_group_holds_slowest_state(inverter_lib, tmp_path):
    path = liberty.write(two_state_result(), inverter_lib, tmp_path / "two.lib", "unit")
    library = parse_liberty(path.read_text())
    timings = library.get_groups("cell")[0].get_groups("pin", "Y")[0].get_groups("timing")
    plain = [timing for timing in timings if "when" not in timing]
    assert len(timings) == 3 and len(plain) == 1
    merged = plain[0].get_groups("cell_rise")[0].get_array("values")
    assert np.array_equal(merged, np.array(two_state_result()["states"][1]["tables"]["cell_rise"]))


@pytest.mark.parametrize("missing", [0, 1])
def test_cell_with_a_failed_state_is_refused(inverter_lib, tmp_path, missing):
    result = two_state_result()
    result["states"][missing]["failures"] = {"320/400": "measure failed: s2"}
    del result["states"][missing]["tables"]
    with pytest.raises(liberty.LibertyError, match="failed or misses"):
        liberty.write(result, inverter_lib, tmp_path / "missing.lib", "unit")
    assert not (tmp_path / "missing.lib").exists()


@pytest.mark.parametrize("passed", [False, True])
def test_cell_missing_with_outputs_loaded_apart_is_refused(inverter_lib, tmp_path, passed):
    result = inverter_result()
    result["other_loads"] = {"checks": [], "problems": [], "passed": passed}
    target = tmp_path / "apart.lib"
    if passed:
        assert liberty.write(result, inverter_lib, target, "unit").is_file()
    else:
        with pytest.raises(liberty.LibertyError, match="other outputs"):
            liberty.write(result, inverter_lib, target, "unit")
        assert not target.exists()


# FLIP-FLOPS

def register_result():
    result = inverter_result()
    state = result["states"][0]
    state.update(state="QN.CLK", output="QN", related="CLK", sense="non_unate", timing_type="rising_edge")
    result.update(cell="CASEDFF_ASAP7_75t_R", capacitance={"CLK": {"rise": 0.4, "fall": 0.41},
                                                           "D": {"rise": 0.5, "fall": 0.49}},
                  limits={"QN": {"pin": "QN", "max_capacitance": 400.0, "verification": {"passed": True}}},
                  register={"variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D",
                            "clock_pins": ["CLK"],
                            "table_variables": ["input_net_transition", "total_output_net_capacitance"]})
    return result


def test_register_written_with_its_ff_group_and_clock(tmp_path):
    lib = shipped.read_cell(CASES / "sequential_dff.lib", "CASEDFF_ASAP7_75t_R")
    path = liberty.write(register_result(), lib, tmp_path / "dff.lib", "unit")
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    [ff] = cell.get_groups("ff")
    assert ff.args == ["IQN", "IQNN"]
    assert str(ff["clocked_on"]).strip('"') == "CLK" and str(ff["next_state"]).strip('"') == "!D"
    pins = {group.args[0]: group for group in cell.get_groups("pin")}
    assert str(pins["CLK"]["clock"]) == "true" and "clock" not in pins["D"]
    [timing] = pins["QN"].get_groups("timing")
    assert str(timing["timing_type"]) == "rising_edge" and str(timing["timing_sense"]) == "non_unate"
    assert str(pins["QN"]["function"]).strip('"') == "IQN"


def test_register_template_takes_the_shipped_variables(tmp_path):
    lib = shipped.read_cell(CASES / "sequential_dff.lib", "CASEDFF_ASAP7_75t_R")
    result = register_result()
    result["register"]["table_variables"] = ["input_net_transition", "total_output_net_capacitance"]
    text = liberty.write(result, lib, tmp_path / "same.lib", "unit").read_text()
    assert "lu_table_template (delay_template_3x3) {" in text
    result["register"]["table_variables"] = ["total_output_net_capacitance", "input_net_transition"]
    text = liberty.write(result, lib, tmp_path / "swapped.lib", "unit").read_text()
    assert "variable_1 : total_output_net_capacitance;" in text
    assert "delay_template_3x3 " not in text and "(delay_template_3x3)" not in text


def test_combinational_cell_has_no_ff_group_or_clock(inverter_lib, tmp_path):
    text = liberty.write(inverter_result(), inverter_lib, tmp_path / "inv.lib", "unit").read_text()
    assert "ff (" not in text and "clock :" not in text and "timing_type : combinational;" in text
