from pathlib import Path

import pytest

from jamlimit.shipped import ShippedError, lib_dir, read_cell, shipped_path

CASES = Path(__file__).parent / "cases"
SHAPE = CASES / "simple_tt_shape.lib"
SHAPE_CELL = "CASEXOR2_ASAP7_75t_R"


@pytest.fixture(scope="module")
def kit():
    return lib_dir("asap7")


# SHIPPED FILES

def test_inverter_from_invbuf(kit):
    path = shipped_path(kit, "INVx8", "R", "tt")
    assert path.name.startswith("asap7sc7p5t_INVBUF_RVT_TT_nldm_")
    cell = read_cell(path, "INVx8_ASAP7_75t_R")
    header = cell.header

    assert header.units["time"][0] == pytest.approx(1e-12)
    assert header.units["capacitance"] == (pytest.approx(1e-15), "1,ff")
    assert header.units["voltage"][0] == 1.0
    assert header.units["current"][0] == pytest.approx(1e-3)
    assert header.units["resistance"][0] == pytest.approx(1e3)
    assert header.thresholds["input_threshold_pct_rise"] == 50
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 10
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 90
    assert len(header.thresholds) == 8
    assert header.slew_derate == 1
    assert header.nom_voltage == 0.7
    assert header.nom_temperature == 25
    assert header.default_max_transition == 320
    assert header.driver_waveform["values"].shape == (7, 17)
    assert header.text.startswith("library (") and "cell (" not in header.text

    output = cell.pins["Y"]
    assert output.direction == "output" and output.function == "!A"
    assert output.max_capacitance == 368.64
    assert len(output.arcs) == 1
    arc = output.arcs[0]
    assert (arc.related_pin, arc.timing_sense, arc.timing_type) == ("A", "negative_unate", "combinational")
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for table in arc.tables.values():
        assert table.values.shape == (7, 7)
        assert table.index_2[0] == 5.76
        assert table.line > cell.line

    assert cell.pins["A"].max_transition == 320
    assert cell.pins["A"].max_transition_source == "pin"


def test_xor_from_simple(kit):
    cell = read_cell(shipped_path(kit, "XOR2xp5", "R", "tt"), "XOR2xp5_ASAP7_75t_R")
    output = cell.pins["Y"]
    assert (output.max_transition, output.max_transition_source) == (4000, "default_max_transition")
    for name in ("A", "B"):
        assert (cell.pins[name].max_transition, cell.pins[name].max_transition_source) == (320, "pin")
    assert output.arcs and all(arc.when for arc in output.arcs)


def test_linked_simple_rvt_ff_name_is_one_file(kit):
    path = shipped_path(kit, "XOR2xp5", "R", "ff")
    assert path.name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"
    assert (kit / "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz").resolve() == path


# CORNERS

@pytest.mark.parametrize("cell, flavour, limits", [
    ("XOR2xp5", "R", {"tt": 4000, "ff": 320, "ss": 4000}),
    ("XOR2xp5", "L", {"tt": 4000, "ff": 4000, "ss": 4000}),
    ("INVx8", "R", {"tt": 320, "ff": 320, "ss": 320}),
])
def test_header_facts_per_corner(kit, cell, flavour, limits):
    name = f"{cell}_ASAP7_75t_{flavour}"
    headers = {corner: read_cell(shipped_path(kit, cell, flavour, corner), name).header for corner in limits}
    assert {corner: header.nom_voltage for corner, header in headers.items()} == {"tt": 0.7, "ff": 0.77, "ss": 0.63}
    assert {corner: header.nom_temperature for corner, header in headers.items()} == {"tt": 25, "ff": 0, "ss": 100}
    assert {corner: header.default_max_transition for corner, header in headers.items()} == limits
    for corner, header in headers.items():
        assert header.operating_point["voltage"] == header.nom_voltage
        assert header.operating_point["temperature"] == header.nom_temperature


def test_simple_rvt_ff_output_limit_follows_its_default(kit):
    cell = read_cell(shipped_path(kit, "XOR2xp5", "R", "ff"), "XOR2xp5_ASAP7_75t_R")
    assert (cell.pins["Y"].max_transition, cell.pins["Y"].max_transition_source) == (320, "default_max_transition")
    assert "delay_template_7x7" in cell.header.text and "delay_template_7x7_x1" not in cell.header.text
    arc = cell.pins["Y"].arcs[0]
    assert arc.tables["cell_rise"].index_2 == [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]


def test_linked_pair_of_files_is_one_file(tmp_path):
    later = tmp_path / "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib"
    later.write_text(SHAPE.read_text())
    (tmp_path / "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib").symlink_to(later.name)
    assert shipped_path(tmp_path, "XOR2xp5", "R", "ff") == later.resolve()


def test_two_real_files_of_one_corner_fail_with_both_names(tmp_path):
    for date in ("211120", "250407"):
        (tmp_path / f"asap7sc7p5t_SIMPLE_RVT_FF_nldm_{date}.lib").write_text(SHAPE.read_text())
    with pytest.raises(ShippedError, match=r"2 files match .*_211120\.lib, .*_250407\.lib"):
        shipped_path(tmp_path, "XOR2xp5", "R", "ff")


def test_made_up_corner_fails_with_its_name(kit):
    with pytest.raises(ShippedError, match="corner 'fs' is not one of"):
        shipped_path(kit, "XOR2xp5", "R", "fs")


def test_corner_file_missing_fails_with_its_name(tmp_path):
    (tmp_path / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib").write_text(SHAPE.read_text())
    with pytest.raises(ShippedError, match=r"no file matches asap7sc7p5t_SIMPLE_RVT_SS_nldm_\*\.lib.*"
                                           r"asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120\.lib"):
        shipped_path(tmp_path, "XOR2xp5", "R", "ss")


# HAND-WRITTEN CASE

def test_shape_case_limits():
    cell = read_cell(SHAPE, SHAPE_CELL)
    assert cell.header.default_max_transition == 4000
    output, input_a = cell.pins["Y"], cell.pins["A"]
    assert (output.max_transition, output.max_transition_source) == (4000, "default_max_transition")
    assert (input_a.max_transition, input_a.max_transition_source) == (320, "pin")
    assert cell.pins["Y"].function == "(A ^ B)"
    assert cell.pg_pins == {"VDD": "primary_power", "VSS": "primary_ground"}


def test_shape_case_tables_and_lines():
    cell = read_cell(SHAPE, SHAPE_CELL)
    first, second = cell.pins["Y"].arcs
    assert first.tables["cell_rise"].index_1 == [10, 100]   # from the template
    assert first.tables["cell_rise"].values.tolist() == [[11, 42], [55, 90]]
    assert second.tables["cell_fall"].index_2 == [2, 16]    # from the table itself
    assert second.timing_type == "combinational" and second.sdf_cond is None

    lines = SHAPE.read_text().splitlines()
    assert lines[cell.line - 1].strip().startswith(f"cell ({SHAPE_CELL})")
    assert lines[cell.pins["B"].line - 1].strip() == "pin (B) {"
    assert lines[first.tables["rise_transition"].line - 1].strip().startswith("rise_transition")
    assert lines[cell.header.lines["time_unit"] - 1].strip().startswith("time_unit")
    assert cell.header.text in SHAPE.read_text()
    assert cell.header.driver_waveform["name"] == "CaseDriver:rise"


@pytest.mark.parametrize("old, new, message", [
    ('  nom_voltage : 0.7;\n', '', "missing nom_voltage"),
    ('  time_unit : "1ps";\n', '', "missing time_unit"),
    ('  default_max_transition : 4000;\n', '', "pin Y: no max_transition"),
    ('      direction : output;\n', '', "pin Y: missing direction"),
    ('"11, 42"', '"11, 42, 60"', "cell_rise: values have 2 rows"),
    ('"0, 20, 60, 110, 140"', '"0, 30, 60, 110, 140"', "slew 100 is not the shape"),
])
def test_shape_case_faults(tmp_path, old, new, message):
    text = SHAPE.read_text()
    assert old in text
    path = tmp_path / "fault.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ShippedError, match=message) as error:
        read_cell(path, SHAPE_CELL)
    assert str(path) in str(error.value)


# FAILURES

def test_missing_file(tmp_path):
    with pytest.raises(ShippedError, match="absent.lib.*does not exist"):
        read_cell(tmp_path / "absent.lib", SHAPE_CELL)


def test_garbled_header():
    path = CASES / "shipped_garbled_header.lib"
    with pytest.raises(ShippedError, match=r"line 6: cannot parse Liberty near 'nom_voltage 0.7;'") as error:
        read_cell(path, "CASEINV_ASAP7_75t_R")
    assert path.name in str(error.value)


def test_unknown_unit():
    path = CASES / "shipped_unknown_unit.lib"
    with pytest.raises(ShippedError, match="time_unit '1fortnight' is not a known unit") as error:
        read_cell(path, "CASEINV_ASAP7_75t_R")
    assert path.name in str(error.value)


def test_cell_not_in_file(kit):
    path = shipped_path(kit, "INVx8", "R", "tt")
    with pytest.raises(ShippedError, match="cell NOSUCHx1_ASAP7_75t_R is not in the file") as error:
        read_cell(path, "NOSUCHx1_ASAP7_75t_R")
    assert path.name in str(error.value)


def test_kit_lookup(tmp_path, monkeypatch):
    with pytest.raises(ShippedError, match="nokit"):
        lib_dir("nokit")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(ShippedError, match="NLDM does not exist"):
        lib_dir("asap7")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(ShippedError, match="FLOW_HOME is not set"):
        lib_dir("asap7")


def test_no_matching_file(tmp_path):
    with pytest.raises(ShippedError, match=r"no file matches asap7sc7p5t_INVBUF_RVT_TT_nldm_\*\.lib"):
        shipped_path(tmp_path, "INVx8", "R", "tt")


def test_backslash_line_break_inside_a_string():
    # The SEQ files' ICG cells break statetable strings with a backslash, which once read as an open string
    path = CASES / "sequential_dff.lib"
    assert '\\\n' in path.read_text()
    cell = read_cell(path, "CASEDFF_ASAP7_75t_R")
    assert cell.pins["QN"].arcs[0].timing_type == "rising_edge"
    assert cell.pins["CLK"].direction == "input"
