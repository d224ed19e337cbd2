import re

import pytest

from jamlimit import characterise as ch
from jamlimit import kit, sets

INVERTER = "INVx8_ASAP7_75t_R"
BUFFER = "BUFx4f_ASAP7_75t_R"


def device_lines(text):
    return [line for line in text.splitlines() if re.match(r"^[Mm]\S*\s", line) or line.startswith("NM")]


@pytest.fixture(scope="module")
def inverter_text():
    return kit.prepare_text(INVERTER, "R")


# KIT LOOKUP

def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_dir("nokit")


def test_asap7_kit_found():
    assert (kit.kit_dir("asap7") / "netlist").is_dir()


def test_cell_missing_from_kit_file_names_the_file():
    with pytest.raises(kit.KitError, match=r"INVx99_ASAP7_75t_R is not in .*asap7sc7p5t_28_R\.sp"):
        kit.cut_cell("INVx99_ASAP7_75t_R", "R")


# MODEL CARDS

@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_each_corner_job_loads_its_own_card(corner):
    path = kit.model_file(corner)
    assert path.name == sets.MODEL_FILE[corner]
    assert kit.card_corner(path) == corner


@pytest.mark.parametrize("card, corner", [("tt", "ss"), ("ss", "tt"), ("tt", "ff"), ("ff", "tt"), ("ff", "ss"),
                                          ("ss", "ff")])
def test_corner_guard_refuses_a_card_of_another_corner(card, corner):
    path = kit.kit_dir() / "models" / "ngspice" / sets.MODEL_FILE[card]
    with pytest.raises(kit.KitError, match=f"corner guard: the {corner} job would load {path.name}, "
                                           f"whose title names corner {card}"):
        kit.check_corner(path, corner)


def test_job_refuses_a_card_of_another_corner(tmp_path):
    with pytest.raises(kit.KitError, match="corner guard: the ss job would load 7nm_TT.pm"):
        ch.Job("INVx8", "R", "ss", INVERTER, None, None, None, kit.model_file("tt"), tmp_path, None)


@pytest.mark.parametrize("title, count", [("", 0), ("** ASAP SS models v1.0\n** ASAP TT models v1.0\n", 2)])
def test_corner_guard_refuses_a_card_without_one_title(tmp_path, title, count):
    card = tmp_path / "7nm_SS.pm"
    card.write_text("* model card\n" + title + ".model nmos_rvt bsimcmg_va type = 1\n")
    with pytest.raises(kit.KitError, match=f"corner guard: .*7nm_SS.pm has {count} "):
        kit.check_corner(card, "ss")


def test_corner_guard_refuses_a_missing_card(tmp_path):
    with pytest.raises(kit.KitError, match="corner guard: cannot read model card .*7nm_FF.pm"):
        kit.check_corner(tmp_path / "7nm_FF.pm", "ff")


def test_made_up_corner_and_kit_fail_with_their_names(tmp_path, monkeypatch):
    with pytest.raises(kit.KitError, match="unknown corner 'fs'"):
        kit.model_file("fs")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.model_file("ff", "nokit")
    cards = tmp_path / "asap7" / "models" / "ngspice"
    cards.mkdir(parents=True)
    (cards / "7nm_TT.pm").write_text(kit.model_file("tt").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.model_file("tt") == cards / "7nm_TT.pm"
    with pytest.raises(kit.KitError, match=r"model card missing: .*7nm_FF\.pm"):
        kit.model_file("ff")


# PREPARED NETLIST

def test_prepare_renames_every_transistor(inverter_text):
    original = [line for block in kit.cut_cell(INVERTER, "R") for line in device_lines(block)]
    prepared = device_lines(inverter_text)
    assert len(original) == 16
    assert all("W=" in line for line in original)

    assert [line.split()[0] for line in prepared] == ["N" + line.split()[0] for line in original]
    assert not any("W=" in line.upper() for line in prepared)
    assert [line.split()[5] for line in prepared] == [line.split()[5] for line in original]
    assert {line.split()[5] for line in prepared} == {"nmos_rvt", "pmos_rvt"}


def test_prepared_inverter_passes_flavour_guard(inverter_text):
    netlist = kit.parse(inverter_text, INVERTER, "R")
    kit.check_flavour(netlist)
    assert len(netlist.devices) == 16
    assert netlist.ports == ["VSS", "VDD", "A", "Y"]


def test_sl_cell_passes_flavour_guard(tmp_path):
    path, netlist = kit.prepare("XOR2xp5", "SL", tmp_path)
    assert {device.model for device in netlist.devices.values()} == {"nmos_slvt", "pmos_slvt"}
    assert path.read_text().count("_slvt") == len(netlist.devices)


@pytest.mark.parametrize("old, new", [("nmos_rvt", "nmos_slvt"), ("pmos_rvt", "pmos_lvt")])
def test_flavour_guard_refuses_foreign_model(inverter_text, old, new):
    changed = inverter_text.replace(f" {old} ", f" {new} ", 1)
    netlist = kit.parse(changed, INVERTER, "R")
    assert sum(device.model == new for device in netlist.devices.values()) == 1
    with pytest.raises(kit.KitError, match=f"flavour guard: .*{new}"):
        kit.check_flavour(netlist)


def test_flavour_guard_refuses_wrong_flavour_claim(inverter_text):
    with pytest.raises(kit.KitError, match="flavour guard: INVx8_ASAP7_75t_R is flavour SL"):
        kit.check_flavour(kit.parse(inverter_text, INVERTER, "SL"))


def test_unrenamed_device_refused():
    raw = "".join(kit.cut_cell(INVERTER, "R"))
    with pytest.raises(kit.KitError, match="not renamed"):
        kit.parse(raw, INVERTER, "R")


# OUTPUT STAGE

def test_inverter_output_stage_is_every_finger(tmp_path):
    _, netlist = kit.prepare("INVx8", "R", tmp_path)
    stage = kit.output_stage(netlist, "Y")
    assert len(stage) == 16
    assert {device.name for device in stage} == set(netlist.devices)
    n_side = [device for device in stage if device.polarity == "n"]
    p_side = [device for device in stage if device.polarity == "p"]
    assert len(n_side) == 8 and len(p_side) == 8
    assert {device.rail for device in n_side} == {"VSS"}
    assert {device.rail for device in p_side} == {"VDD"}
    for device in n_side:
        assert netlist.devices[device.name].model == "nmos_rvt"


def test_buffer_output_stage_leaves_out_first_stage(tmp_path):
    _, netlist = kit.prepare("BUFx4f", "R", tmp_path)
    stage = {device.name: device for device in kit.output_stage(netlist, "Y")}
    assert set(stage) == {f"NM{index}" for index in (2, 3, 4, 5, 8, 9, 10, 11)}
    assert "NM0" not in stage and "NM6" not in stage
    assert {stage[f"NM{index}"].rail for index in (2, 3, 4, 5)} == {"VSS"}
    assert {stage[f"NM{index}"].rail for index in (8, 9, 10, 11)} == {"VDD"}


def test_output_stage_of_unknown_pin_fails(tmp_path):
    _, netlist = kit.prepare("INVx8", "R", tmp_path)
    with pytest.raises(kit.KitError, match="expected one"):
        kit.output_stage(netlist, "Z")
