from pathlib import Path

from jamlimit.checks.mapping import check_mapping
from jamlimit.sets import CELLS, full_name

CASES = Path(__file__).parent / "cases"


def test_inverter_and_buffer(tmp_path):
    result = check_mapping([CASES / "mapping_invbuf_R.lib"], tmp_path)
    assert result["passed"], result["message"]
    assert result["equivalent"]
    assert result["generic_left"] == []
    assert set(result["cells_used"]) == {"INVx8_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"}


def test_six_cells(tmp_path):
    libs = [CASES / f"mapping_{full_name(cell, 'R')}.lib" for cell in CELLS]
    result = check_mapping(libs, tmp_path)
    assert result["passed"], result["message"]
    assert result["equivalent"]
    assert result["generic_left"] == []
    assert set(result["cells_used"]) == {full_name(cell, "R") for cell in CELLS}


def test_wrong_function(tmp_path):
    result = check_mapping([CASES / "mapping_wrong_inv_R.lib"], tmp_path)
    assert not result["passed"]
    assert not result["equivalent"]
    assert "not equivalent" in result["message"]


def test_missing_library(tmp_path):
    missing = tmp_path / "INVx8_ASAP7_75t_R.lib"
    result = check_mapping([CASES / "mapping_BUFx4f_ASAP7_75t_R.lib", missing], tmp_path)
    assert not result["passed"]
    assert str(missing) in result["message"]


def test_missing_yosys(tmp_path):
    result = check_mapping([CASES / "mapping_invbuf_R.lib"], tmp_path, yosys=str(tmp_path / "yosys"))
    assert not result["passed"]
    assert "yosys" in result["message"]


def test_hung_yosys_fails_on_its_guard(tmp_path):
    hung = tmp_path / "bin" / "yosys"
    hung.parent.mkdir()
    hung.write_text("#!/bin/sh\nexec sleep 600\n")
    hung.chmod(0o755)
    result = check_mapping([CASES / "mapping_invbuf_R.lib"], tmp_path / "run", yosys=str(hung), timeout=1)
    assert not result["passed"]
    assert result["message"].startswith("yosys gave no result within 1 s"), result["message"]


# REGISTERS

def test_flip_flops_both_edges(tmp_path):
    libs = [CASES / f"mapping_{full_name(cell, 'R')}.lib" for cell in ("INVx8", "DFFHQNx1", "DFFLQNx1")]
    result = check_mapping(libs, tmp_path)
    assert result["passed"], result["message"]
    assert "DFF: dfflibmap" in result["method"]
    # Two inverters of part_inv and one after each QN
    assert result["cells_used"] == {"INVx8_ASAP7_75t_R": 4, "DFFHQNx1_ASAP7_75t_R": 1, "DFFLQNx1_ASAP7_75t_R": 1}
    log = (tmp_path / "mapping.log").read_text()
    assert log.count("Induction step proven: SUCCESS!") == 2


def test_flip_flop_behind_a_wrong_inverter(tmp_path):
    # dfflibmap puts an inverter after QN, and this INVx8 is declared a buffer, so the proof over cycles fails
    libs = [CASES / "mapping_wrong_inv_R.lib", CASES / "mapping_DFFHQNx1_ASAP7_75t_R.lib"]
    result = check_mapping(libs, tmp_path)
    assert not result["passed"]
    assert not result["equivalent"]
    assert "not equivalent" in result["message"] and "part_dff_rise" in result["message"]


def test_flip_flop_without_an_inverter_is_left_unused(tmp_path):
    result = check_mapping([CASES / "mapping_DFFHQNx1_ASAP7_75t_R.lib"], tmp_path)
    assert not result["passed"]
    assert "cells not used: DFFHQNx1_ASAP7_75t_R" in result["message"]
