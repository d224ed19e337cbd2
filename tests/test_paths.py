import re
from pathlib import Path

import pytest

from jamlimit import characterise as ch
from jamlimit import kit, sets, shipped, table
from jamlimit.checks.paths import definitions, judge, netlist, ngspice, opensta
from jamlimit.checks.paths.definitions import Receiver, Stage, TimingPath, Wire

CASES = Path(__file__).parent / "cases"
INV, BUF, XOR, ADDER = "INVx8_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"
LIBS = {cell: CASES / f"paths_{cell}.lib" for cell in (INV, BUF, XOR, ADDER)}


def chain(name, tie=0, slew=30, load=6, wires=None):
    stages = [Stage(INV, "A", "Y"), Stage(BUF, "A", "Y"), Stage(XOR, "A", "Y", {"B": tie})]
    return TimingPath(name, stages, slew, load, wires)


def timed(tmp_path, path, **options):
    plan = netlist.plan_path(path, LIBS)
    spef = None
    if path.wires:
        spef = tmp_path / f"{path.name}.spef"
        netlist.write_spef(plan, spef, options.pop("drop", ()))
        if "garble" in options:
            spef.write_text(options.pop("garble")(spef.read_text()))
    return plan, opensta.run_sta(plan, tmp_path / "sta", spef, **options)


# HAND SUM

def _arc(cell, output, related, when):
    arcs = [arc for arc in cell.pins[output].arcs if arc.related_pin == related and arc.when == when]
    assert len(arcs) == 1
    return arcs[0].tables


@pytest.mark.parametrize("tie, when", [(0, "!B"), (1, "B")])
def test_path_delay_is_the_sum_of_its_arcs(tmp_path, tie, when):
    plan, run = timed(tmp_path, chain("hand", tie))
    assert run.messages == []
    sta, messages = opensta.sta_delays(plan, run)
    assert messages == []

    # The unconditional XOR2 group is slower than both states, so a match also shows that OpenSTA took
    # the when group of the tied state
    cells = {cell: shipped.read_cell(file, cell) for cell, file in LIBS.items()}
    arcs = [_arc(cells[INV], "Y", "A", None), _arc(cells[BUF], "Y", "A", None), _arc(cells[XOR], "Y", "A", when)]
    loads = [cells[BUF].pins["A"].capacitance, cells[XOR].pins["A"].capacitance, 6.0]
    senses = ["negative_unate", "positive_unate", "positive_unate" if tie == 0 else "negative_unate"]
    for start in definitions.EDGES:
        edge, slew, total = start, 30.0, 0.0
        for tables, load, sense in zip(arcs, loads, senses):
            if sense == "negative_unate":
                edge = definitions.FLIP[edge]
            delay, transition = tables[f"cell_{edge}"], tables[f"{edge}_transition"]
            total += table.bilinear(delay.index_1, delay.index_2, delay.values, slew, load)
            slew = table.bilinear(transition.index_1, transition.index_2, transition.values, slew, load)
        assert sta[start]["output_edge"] == edge
        assert sta[start]["delay_ps"] == pytest.approx(total, abs=1e-3)


def test_hung_opensta_fails_on_its_guard(tmp_path, monkeypatch):
    hung = tmp_path / "bin" / "sta"
    hung.parent.mkdir()
    hung.write_text("#!/bin/sh\nexec sleep 600\n")
    hung.chmod(0o755)
    monkeypatch.setattr(opensta, "STA_TIMEOUT", 1)
    plan, run = timed(tmp_path, chain("hung"), command=str(hung))
    assert [message.split(";")[0] for message in run.messages] == [
        f"{hung} (OpenSTA) gave no result within 1 s, so it is taken as hung"]


# EDGES

def test_swapped_edge_fails_the_comparison(tmp_path):
    plan, run = timed(tmp_path, chain("swap"))
    sta, messages = opensta.sta_delays(plan, run)
    assert messages == []
    same = {edge: dict(sta[edge]) for edge in definitions.EDGES}
    for edge in definitions.EDGES:
        error, passed, messages = judge.compare(sta[edge], same[edge])
        assert passed and error == 0.0 and messages == []

    # The made-up delays of the two edges lie within the bound, so only the edge check catches the swap
    error, passed, messages = judge.compare(sta["rise"], same["fall"])
    assert abs(error) < judge.LIMIT_PCT
    assert not passed
    assert any("edges differ" in message for message in messages)


def test_stage_senses_must_match_opensta(tmp_path):
    plan, run = timed(tmp_path, chain("senses"))
    plan.senses[2] = "negative_unate"
    _, messages = opensta.sta_delays(plan, run)
    assert any("the stage senses give" in message for message in messages)


# MULTI-OUTPUT CELLS

def test_spare_output_carries_the_stated_load(tmp_path):
    stages = [Stage(INV, "A", "Y"), Stage(ADDER, "A", "SN", {"B": 0, "CI": 0}), Stage(BUF, "A", "Y")]
    plan, run = timed(tmp_path, TimingPath("adder", stages, 30, 3))
    assert run.messages == []
    assert ".CON(spare_u2_CON)" in (tmp_path / "sta" / "adder.v").read_text()
    sta, messages = opensta.sta_delays(plan, run)
    assert messages == []

    # SN takes its when arc for B = CI = 0, not the slower unconditional one
    adder = shipped.read_cell(LIBS[ADDER], ADDER)
    tables = _arc(adder, "SN", "A", "(!B * !CI)")
    points = {pin: (arrival, slew) for pin, _, arrival, slew in run.points[("calculated", "fall")]}
    delay = tables["cell_fall"]
    expected = table.bilinear(delay.index_1, delay.index_2, delay.values, points["u2/A"][1], 1.0)
    assert points["u2/SN"][0] - points["u2/A"][0] == pytest.approx(expected, abs=1e-3)

    netlists = {cell: kit.prepare(*cell.split("_ASAP7_75t_"), tmp_path / "netlist") for cell in plan.path.cells}
    deck, _, _ = ngspice.spice_deck(plan, netlists, (1e-12, 2e-10, 4e-10, 4e-13))
    assert "Cspare_u2_CON spare_u2_CON 0 3e-15" in deck
    assert "Cout out 0 3e-15" in deck
    adder_line = next(line for line in deck.splitlines() if line.startswith("Xu2 "))
    ports = dict(zip(netlists[ADDER][1].ports, adder_line.split()[1:-1]))
    assert ports == {"VSS": "VSS", "VDD": "VDD", "A": "n1", "B": "VSS", "CI": "VSS", "CON": "spare_u2_CON",
                     "SN": "n2"}


# SPEF

def test_wired_path_is_annotated(tmp_path):
    plan, run = timed(tmp_path, chain("wired", wires=[Wire(80, 1.2), Wire(200, 0.6)]))
    assert run.messages == []
    arrivals = {pin: arrival for pin, _, arrival, _ in run.points[("calculated", "rise")]}
    assert arrivals["u2/A"] > arrivals["u1/Y"]
    assert arrivals["u3/A"] > arrivals["u2/Y"]
    text = (tmp_path / "wired.spef").read_text()
    assert "*R_UNIT 1 KOHM" in text and "*C_UNIT 1 FF" in text
    assert re.search(r"^\*D_NET n1 1\.2$", text, re.M)


def test_missing_spef_net_fails(tmp_path):
    _, run = timed(tmp_path, chain("dropped", wires=[Wire(80, 1.2), Wire(200, 0.6)]), drop=("n2",))
    assert any("net n2 has no parasitics" in message for message in run.messages)


def test_garbled_spef_fails_with_the_opensta_message(tmp_path):
    garble = lambda text: text.replace("*RES\n1 u1:Y", "*RES\nu1:Y", 1)
    _, run = timed(tmp_path, chain("garbled", wires=[Wire(80, 1.2), Wire(200, 0.6)]), garble=garble)
    assert any(message.startswith("OpenSTA: Error") and "garbled.spef" in message for message in run.messages)
    assert run.points == {}


# SDF

def test_sdf_equals_the_arc_delays(tmp_path):
    plan, run = timed(tmp_path, chain("sdf", wires=[Wire(80, 1.2), Wire(200, 0.6)]))
    result = opensta.check_sdf(plan, run)
    assert result["passed"], result["messages"]
    assert result["worst_ps"] <= opensta.SDF_ROUNDING

    # OpenSTA writes every arc of XOR2 with its COND, the check picks the tied state's own
    entries = opensta.read_sdf(run.sdf)
    assert {entry[4] for entry in entries if entry[1] == "u3"} == {None, "B == 1'b0", "B == 1'b1"}

    text = run.sdf.read_text()
    changed = re.sub(r"(\(COND B == 1'b0\s+\(IOPATH A Y )\(([0-9.]+)::([0-9.]+)\)",
                     lambda m: f"{m.group(1)}({float(m.group(2)) + 1:.4f}::{float(m.group(3)) + 1:.4f})", text)
    assert changed != text
    run.sdf.write_text(changed)
    result = opensta.check_sdf(plan, run)
    assert not result["passed"]
    assert any("u3/A -> u3/Y" in message for message in result["messages"])


def test_garbled_sdf_fails_with_the_opensta_message(tmp_path):
    _, run = timed(tmp_path, chain("clean"))
    assert run.messages == []
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(run.sdf.read_text()[:-40])
    _, run = timed(tmp_path, chain("clean"), sdf=str(garbled))
    assert any(message.startswith("OpenSTA: Error") and "garbled.sdf" in message for message in run.messages)


# FAILURES BEFORE ANY RUN

def test_missing_library_fails_with_its_reason(tmp_path):
    majority = Stage("MAJIxp5_ASAP7_75t_R", "A", "Y", {"B": 1, "C": 0})
    records = judge.run_paths(LIBS, [TimingPath("majority", [Stage(INV, "A", "Y"), majority], 30, 4)],
                              tmp_path)
    assert [record["edge"] for record in records] == ["rise", "fall"]
    for record in records:
        assert not record["passed"] and record["sta_ps"] is None
        assert record["messages"] == ["no library for MAJIxp5_ASAP7_75t_R among the given files"]

    folders = netlist.find_libraries([tmp_path], [INV])[1]
    assert str(tmp_path) in folders[INV]


def test_path_through_an_unwritten_cell_is_not_judged(tmp_path):
    path = TimingPath("adder", [Stage(INV, "A", "Y"), Stage(ADDER, "A", "CON", {"B": 1, "CI": 0})], 30, 3)
    records = judge.run_paths(LIBS, [path], tmp_path, written={INV, BUF, XOR})
    assert [record["judged"] for record in records] == [False, False]
    assert all("FAx1_ASAP7_75t_R not in the written library" in record["messages"][0] for record in records)


def test_side_levels_must_sensitise(tmp_path):
    path = chain("loose")
    path.stages[2] = Stage(XOR, "A", "Y")
    with pytest.raises(definitions.PathError, match="side levels must cover exactly"):
        netlist.plan_path(path, LIBS)


def test_opensta_warning_fails(tmp_path):
    text = LIBS[BUF].read_text().replace("timing_sense : positive_unate;", "timing_sense : sideways;")
    warned = tmp_path / "warned.lib"
    warned.write_text(text)
    plan = netlist.plan_path(chain("warned"), {**LIBS, BUF: warned})
    run = opensta.run_sta(plan, tmp_path / "sta")
    assert any(message.startswith("OpenSTA: Warning") and "sideways" in message for message in run.messages)


# GATE

def test_gate_fails_on_a_made_up_library(tmp_path):
    # The hand-written INVx8 tables are several times slower than the cell, so ngspice must disagree
    path = TimingPath("slow", [Stage(INV, "A", "Y"), Stage(INV, "A", "Y")], 20, 8)
    records = judge.run_paths(LIBS, [path], tmp_path)
    for record in records:
        assert record["spice_ps"] > 0 and record["sta_ps"] > 2 * record["spice_ps"]
        assert record["error_pct"] > judge.LIMIT_PCT and not record["passed"]
        assert record["sdf_passed"]
        assert len(record["stages"]) == 2
    report = judge.write_report(records, [], tmp_path / "paths.md")
    rows = [line for line in report.read_text().splitlines() if re.match(r"\| slow \| (rise|fall) \| 20 \|", line)]
    assert len(rows) == 2 and all(row.endswith("| FAIL |") for row in rows)


def test_report_gives_the_reason_of_a_path_not_judged_in_place_of_figures(tmp_path):
    path = TimingPath("absent", [Stage(BUF, "A", "Y"), Stage(INV, "A", "Y")], 20, 8)
    records = judge.run_path(path, LIBS, tmp_path, written={BUF})
    assert [record["judged"] for record in records] == [False, False]
    text = judge.write_report(records, [], tmp_path / "paths.md").read_text()
    assert not re.search(r"^\| absent \| (rise|fall) \|", text, re.M)
    assert text.count(f"| absent | {INV} not in the written library |") == 1
    assert "## Messages" not in text


# WIRE UNITS

SETRC = "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01\n"


def test_layer_rc_in_the_liberty_units(tmp_path):
    setrc = tmp_path / "setRC.tcl"
    setrc.write_text(SETRC)
    header = shipped.read_cell(LIBS[INV], INV).header

    # Hand sum: 100 um of M2 is 4.62 kohm and 18.45 fF
    resistance, capacitance = definitions.layer_rc("M2", header, setrc)
    assert 100 * resistance == pytest.approx(4623.11)
    assert 100 * capacitance == pytest.approx(18.4542)

    with pytest.raises(definitions.PathError, match="no layer M9"):
        definitions.layer_rc("M9", header, setrc)
    with pytest.raises(definitions.PathError, match="cannot read"):
        definitions.layer_rc("M2", header, tmp_path / "missing.tcl")
    header.units["capacitance"] = (1e-12, "1pf")
    with pytest.raises(definitions.PathError, match="units"):
        definitions.layer_rc("M2", header, setrc)


# LIBRARY CHAINS

SAMPLE_WRITTEN = {"INVx8_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_SL", "AOI22xp5_ASAP7_75t_L"}


def test_fixed_paths_cover_the_sample_without_a_chain(tmp_path):
    setrc = tmp_path / "setRC.tcl"
    setrc.write_text(SETRC)
    fixed = definitions.sample_paths(shipped.read_cell(LIBS[INV], INV).header, setrc)
    assert definitions.chain_paths(SAMPLE_WRITTEN, fixed) == []


def test_library_gets_a_chain_for_each_flavour_through_every_written_cell(tmp_path):
    setrc = tmp_path / "setRC.tcl"
    setrc.write_text(SETRC)
    fixed = definitions.sample_paths(shipped.read_cell(LIBS[INV], INV).header, setrc)
    written = {f"{cell}_ASAP7_75t_{flavour}" for cell in ("INVx8", "BUFx4f", "AOI22xp5", "XOR2xp5", "MAJIxp5")
               for flavour in ("R", "L", "SL")}
    chains = definitions.chain_paths(written, fixed)
    assert [chain.name for chain in chains] == ["chain_R", "chain_L", "chain_SL"]
    for cell in written:
        assert any(chain.drives(cell) for chain in chains + fixed) and any(
            chain.receives(cell) for chain in chains + fixed), cell
    assert [stage.cell for stage in chains[1].stages] == [
        "INVx8_ASAP7_75t_L", "BUFx4f_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L",
        "MAJIxp5_ASAP7_75t_L", "INVx8_ASAP7_75t_L"]


def test_chain_is_planned_with_its_sides(tmp_path):
    [chain] = definitions.chain_paths({INV, BUF, XOR}, [])
    assert [(stage.cell, stage.input, stage.output, stage.sides) for stage in chain.stages] == [
        (INV, "A", "Y", {}), (BUF, "A", "Y", {}), (XOR, "A", "Y", {"B": 0}), (INV, "A", "Y", {})]
    plan = netlist.plan_path(chain, LIBS)
    assert plan is not None


def test_chain_leaves_out_a_cell_that_is_not_written(tmp_path):
    # A cell left out of the library is no stage of the chain, and the chain still ends in the inverter
    written = {"INVx8_ASAP7_75t_L", "MAJIxp5_ASAP7_75t_L"}
    [chain] = definitions.chain_paths(written, [])
    assert [stage.cell for stage in chain.stages] == ["INVx8_ASAP7_75t_L", "MAJIxp5_ASAP7_75t_L",
                                                       "INVx8_ASAP7_75t_L"]
    assert definitions.chain_paths({"MAJIxp5_ASAP7_75t_L"}, []) == []


# LIMITS

@pytest.mark.parametrize("transition, limit, over", [
    (336.0, 320.0, False), (336.1, 320.0, True),     # 5 % of 320 ps is the larger bound
    (22.0, 20.0, False), (22.1, 20.0, True),         # 2 ps is the larger bound
    (319.0, 320.0, False), (15.0, 20.0, False),
])
def test_over_limit_bounds(transition, limit, over):
    assert judge.over_limit(transition, limit) is over


@pytest.mark.parametrize("transition, limit", [(None, 320.0), (300.0, None), (300.0, 0.0)])
def test_over_limit_refuses_missing_values(transition, limit):
    with pytest.raises(definitions.PathError):
        judge.over_limit(transition, limit)


def _limited(tmp_path, name, cell, pin, value):
    text = LIBS[cell].read_text()
    block = re.search(rf"pin \({pin}\) \{{.*?\n    \}}", text, re.S).group(0)
    changed = re.sub(r"max_transition : [0-9.]+;", f"max_transition : {value};", block)
    if "max_transition" not in block:
        changed = block.replace("direction :", f"max_transition : {value};\n      direction :", 1)
    file = tmp_path / f"{name}.lib"
    file.write_text(text.replace(block, changed))
    return file


@pytest.mark.parametrize("driver, receiver, least", [(300, 320, 300), (320, 300, 300)])
def test_net_limit_takes_the_least_pin(tmp_path, driver, receiver, least):
    libs = {**LIBS, INV: _limited(tmp_path, "inv", INV, "Y", driver), BUF: _limited(tmp_path, "buf", BUF, "A", receiver)}
    plan = netlist.plan_path(chain("limits"), libs)
    assert plan.net_limit(1) == least


def _measured(plan, slews, far=None):
    return {"edge": "rise", "slews": slews, "far_slews": far or [None] * len(slews)}


def test_unflagged_net_over_its_limit_fails(tmp_path):
    plan = netlist.plan_path(chain("flags"), LIBS)
    measured = _measured(plan, [400.0, 30.0, 20.0])
    nets, messages = judge.judge_nets(plan, measured, {1: [], 2: [], 3: []})
    assert [net["over"] for net in nets] == [True, False, False]
    assert len(messages) == 1 and "net n1" in messages[0] and "does not flag" in messages[0]

    nets, messages = judge.judge_nets(plan, measured, {1: ["max slew"], 2: [], 3: []})
    assert messages == []


@pytest.mark.parametrize("driver_end, far_end", [(400.0, 30.0), (30.0, 400.0)])
def test_net_transition_is_the_greater_end(tmp_path, driver_end, far_end):
    path = chain("ends", wires=[Wire(80, 1.2), None])
    plan = netlist.plan_path(path, LIBS)
    nets, _ = judge.judge_nets(plan, _measured(plan, [driver_end, 30.0, 20.0], [far_end, None, None]),
                               {1: ["max slew"], 2: [], 3: []})
    assert nets[0]["spice_ps"] == 400.0 and nets[0]["over"]


def test_net_without_a_transition_fails(tmp_path):
    plan = netlist.plan_path(chain("empty"), LIBS)
    _, messages = judge.judge_nets(plan, _measured(plan, [None, 30.0, 20.0]), {1: [], 2: [], 3: []})
    assert messages == ["no ngspice transition on net n1"]


# OPENSTA CHECK REPORT

CHECKS = """JLSTA checks begin
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
u1/Y                                  320.00  326.57   -6.57 (VIOLATED)
u2/A                                  320.00  318.74    1.26 (MET)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
u1/Y                                   18.36   19.29   -0.93 (VIOLATED)

u2/Y                                  227.27    5.76  221.51 (MET)

JLSTA checks end
JLSTA done
"""


def _read(text):
    run = opensta.StaRun([], {}, Path("sta.log"), Path("out.sdf"))
    opensta._read_sta_output(run, text, 0)
    return run


def test_check_report_is_read():
    run = _read(CHECKS)
    assert run.flags == {"u1/Y": ["max slew", "max capacitance"]}
    assert not any("check" in message for message in run.messages)


def test_garbled_check_report_fails():
    run = _read(CHECKS.replace("u2/A                                  320.00  318.74", "u2/A 320.00 xx"))
    assert any("unparsed OpenSTA check line" in message for message in run.messages)
    run = _read(CHECKS.replace("JLSTA checks begin\n", "").replace("JLSTA checks end\n", "")
                .replace("max slew\n", "").replace("max capacitance\n", ""))
    assert any("printed no limit check report" in message or "unparsed" in message for message in run.messages)
    run = _read("JLSTA done\n")
    assert any("printed no limit check report" in message for message in run.messages)


# FAN-OUT

def test_fanout_receivers_load_the_net(tmp_path):
    receivers = [Receiver(XOR, "A", {"B": 1}, 2.0), Receiver(INV, "A", {}, 3.0)]
    stages = [Stage(INV, "A", "Y", {}, receivers), Stage(BUF, "A", "Y")]
    plan, run = timed(tmp_path, TimingPath("fan", stages, 30, 6))
    assert run.messages == []
    verilog = (tmp_path / "sta" / "fan.v").read_text()
    assert "XOR2xp5_ASAP7_75t_R r1_1 (.A(n1), .B(tie_r1_1_B), .Y(spare_r1_1_Y));" in verilog
    assert "INVx8_ASAP7_75t_R r1_2 (.A(n1), .Y(spare_r1_2_Y));" in verilog

    # Hand sum: the INVx8 stage sees the three written pin capacitances
    cells = {cell: shipped.read_cell(file, cell) for cell, file in LIBS.items()}
    load = cells[BUF].pins["A"].capacitance + cells[XOR].pins["A"].capacitance + cells[INV].pins["A"].capacitance
    assert plan.net_load(1) == pytest.approx(load)
    delay = _arc(cells[INV], "Y", "A", None)["cell_fall"]
    points = {pin: arrival for pin, _, arrival, _ in run.points[("calculated", "rise")]}
    assert points["u1/Y"] - points["u1/A"] == pytest.approx(
        table.bilinear(delay.index_1, delay.index_2, delay.values, 30.0, load), abs=1e-3)

    netlists = {cell: kit.prepare(*cell.split("_ASAP7_75t_"), tmp_path / "netlist") for cell in plan.path.cells}
    deck, _, _ = ngspice.spice_deck(plan, netlists, (1e-12, 2e-10, 4e-10, 4e-13))
    assert "Cspare_r1_1_Y spare_r1_1_Y 0 2e-15" in deck and "Cspare_r1_2_Y spare_r1_2_Y 0 3e-15" in deck
    receiver = next(line for line in deck.splitlines() if line.startswith("Xr1_1 "))
    ports = dict(zip(netlists[XOR][1].ports, receiver.split()[1:-1]))
    assert ports["A"] == "n1" and ports["B"] == "VDD" and ports["Y"] == "spare_r1_1_Y"


# PARALLEL RECEIVERS

def test_parallel_netlist_scales_every_element(tmp_path):
    _, prepared = kit.prepare("INVx8", "R", tmp_path)
    text = ngspice.parallel_netlist(prepared.text, 3)
    lines = text.splitlines()
    subckts = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert subckts and all(name.endswith("_x3") for name in subckts)
    assert f"{INV}_x3" in subckts
    elements = [line for line in lines if line[0] in "NnRrCc"]
    original = [line for line in prepared.text.splitlines() if line and line[0] in "NnRrCc"]
    assert len(elements) == len(original) > 100
    assert all(line.endswith(" m=3") for line in elements)
    calls = [line.split()[-1] for line in lines if line[0] in "Xx"]
    assert calls and all(name in subckts for name in calls)
    assert "$" not in text and not any(line.startswith("+") for line in lines)


@pytest.mark.parametrize("change, count, reason", [
    (lambda text: text, 1, "at least 2"),
    (lambda text: text, 2.5, "at least 2"),
    (lambda text: re.sub(r"^(NM0 .*)$", r"\1 m=2", text, count=1, flags=re.M), 3, "already has a multiplier"),
    (lambda text: text.replace("PM_INVx8_ASAP7_75t_R%Y\n", "PM_nokit%Y\n", 1), 3, "does not hold"),
    (lambda text: text.replace(".ends", "L1 a b 1n\n.ends", 1), 3, "cannot run in parallel"),
])
def test_parallel_netlist_refuses_what_it_cannot_scale(tmp_path, change, count, reason):
    _, prepared = kit.prepare("INVx8", "R", tmp_path)
    changed = change(prepared.text)
    assert count in (1, 2.5) or changed != prepared.text
    with pytest.raises(definitions.PathError, match=reason):
        ngspice.parallel_netlist(changed, count)


def _fan(name, loads, extra=()):
    receivers = [Receiver(INV, "A", {}, load) for load in loads] + list(extra)
    return TimingPath(name, [Stage(BUF, "A", "Y", {}, receivers), Stage(INV, "A", "Y")], 40, 1.0)


def test_alike_receivers_run_as_one_instance(tmp_path):
    path = _fan("alike", [1.0, 1.0, 2.0, 1.0], [Receiver(XOR, "A", {"B": 1}, 1.0)])
    plan = netlist.plan_path(path, LIBS)
    assert [(members, receiver.cell, receiver.load) for members, receiver in plan.groups(1)] == [
        (["r1_1", "r1_2", "r1_4"], INV, 1.0), (["r1_3"], INV, 2.0), (["r1_5"], XOR, 1.0)]
    assert plan.parallel() == [(INV, 3)]
    assert [(port, load) for port, _, _, load in plan.spice_spares()] == [
        ("spare_r1_1_Y", 3.0), ("spare_r1_3_Y", 2.0), ("spare_r1_5_Y", 1.0)]

    netlists = ngspice.prepare_netlists(plan, tmp_path / "netlist")
    deck, _, _ = ngspice.spice_deck(plan, netlists, (1e-12, 2e-10, 4e-10, 4e-13))
    assert f"Xr1_1 VSS VDD n1 spare_r1_1_Y {INV}_x3" in deck
    assert f"Xr1_3 VSS VDD n1 spare_r1_3_Y {INV}\n" in deck
    assert "Xr1_2 " not in deck and "Xr1_4 " not in deck
    assert "Cspare_r1_1_Y spare_r1_1_Y 0 3e-15" in deck and "Cspare_r1_2_Y" not in deck
    assert f'.include "{tmp_path / "netlist" / f"{INV}_x3.sp"}"' in deck
    assert ".options klu abstol=3e-11" in deck

    del netlists[(INV, 3)]
    with pytest.raises(definitions.PathError, match=f"{INV}_x3"):
        ngspice.spice_deck(plan, netlists, (1e-12, 2e-10, 4e-10, 4e-13))

    # OpenSTA still sees every receiver
    netlist.write_verilog(plan, tmp_path / "alike.v")
    verilog = (tmp_path / "alike.v").read_text()
    assert all(f"{INV} r1_{i} " in verilog for i in (1, 2, 3, 4))


def test_deck_without_alike_receivers_keeps_its_tolerance(tmp_path):
    plan = netlist.plan_path(_fan("apart", [1.0, 2.0]), LIBS)
    assert plan.parallel() == []
    deck, _, _ = ngspice.spice_deck(plan, ngspice.prepare_netlists(plan, tmp_path), (1e-12, 2e-10, 4e-10, 4e-13))
    assert ".options klu abstol=1e-11" in deck and "_x" not in deck


def test_parallel_receivers_match_separate_ones(tmp_path):
    # Loads 0.1 aF apart keep the receivers separate in the second deck
    records = {}
    for name, loads in (("grouped", [1.0] * 4), ("separate", [1.0 + 1e-4 * i for i in range(4)])):
        path = _fan(name, loads)
        records[name] = {record["edge"]: record for record in
                         judge.run_paths(LIBS, [path], tmp_path / "paths", tmp_path / "cache")}
    assert "_x4" in (tmp_path / "paths" / "grouped" / "spice" / "session.sp").read_text()
    assert "_x" not in (tmp_path / "paths" / "separate" / "spice" / "session.sp").read_text()
    for edge in definitions.EDGES:
        grouped, separate = records["grouped"][edge], records["separate"][edge]
        assert grouped["spice_ps"] == pytest.approx(separate["spice_ps"], rel=1e-3)
        for one, other in zip(grouped["stages"], separate["stages"]):
            assert one["spice_ps"] == pytest.approx(other["spice_ps"], rel=1e-3)
            assert one["spice_slew_ps"] == pytest.approx(other["spice_slew_ps"], rel=1e-3)


# FAN-OUT FAMILY

def test_family_brackets_each_count():
    counts = {key: 10 + i for i, key in enumerate(definitions.FANOUT_COUNTS)}
    family = definitions.fanout_family(counts)
    assert len(family) == 3 * len(counts) + 1
    for (driver, receiver), crossing in counts.items():
        members = [path for path in family if path.stages[0].cell == driver and path.stages[1].cell == receiver
                   and path.name != "fan_BUFx4f_R_INVx8_R_35"]
        assert [len(path.stages[0].fanout) + 1 for path in members] == [crossing - 1, crossing, crossing + 1]
        assert [path.expect_over for path in members] == [False, True, True]
        assert all(path.slew == "largest" and path.load == definitions.FANOUT_LOAD for path in members)
    review = [path for path in family if path.name == "fan_BUFx4f_R_INVx8_R_35"]
    assert len(review) == 1 and review[0].expect_over and len(review[0].stages[0].fanout) == 34


def test_family_without_a_count_fails():
    counts = dict(definitions.FANOUT_COUNTS)
    counts.pop((BUF, INV))
    with pytest.raises(definitions.PathError, match="no fan-out count"):
        definitions.fanout_family(counts)


def _bracketed(rise, fall, limit=320.0):
    return [{"edge": edge, "nets": [{"net": "n1", "spice_ps": value, "limit_ps": limit,
                                     "over": judge.over_limit(value, limit)}]}
            for edge, value in (("rise", rise), ("fall", fall))]


@pytest.mark.parametrize("rise, fall", [(337.0, 300.0), (300.0, 337.0)])
def test_family_member_over_where_expected_passes(rise, fall):
    path = definitions.fanout_path(definitions.BUF, INV, 32, True)
    assert judge.bracket(path, _bracketed(rise, fall)) is None
    member = definitions.fanout_path(definitions.BUF, INV, 31, False)
    assert "no longer brackets" in judge.bracket(member, _bracketed(rise, fall))


def test_family_member_under_where_over_expected_fails():
    path = definitions.fanout_path(definitions.BUF, INV, 32, True)
    message = judge.bracket(path, _bracketed(336.0, 300.0))
    assert "no longer brackets" in message and "336.0 ps" in message
    assert judge.bracket(definitions.fanout_path(definitions.BUF, INV, 31, False), _bracketed(336.0, 300.0)) is None


def test_family_member_without_its_net_fails():
    path = definitions.fanout_path(definitions.BUF, INV, 32, True)
    records = _bracketed(337.0, 300.0)
    records[1]["nets"] = []
    assert "no ngspice transition" in judge.bracket(path, records)
    assert judge.bracket(TimingPath("plain", path.stages, 40, 1.0), records) is None


def test_window_keeps_its_size_under_a_small_change():
    assert ngspice._series(1.01e-10) == pytest.approx(2e-10)
    assert ngspice._series(1.9e-10) == pytest.approx(2e-10)
    assert ngspice._series(2.0e-10) == pytest.approx(2e-10)
    assert ngspice._series(2.1e-10) == pytest.approx(5e-10)
    assert ngspice._series(6e-10) == pytest.approx(1e-9)


# GATE COVERAGE

def _covered(name, drivers, receivers, judged=True, over=False):
    return {"name": name, "judged": judged, "over_limit": over, "drivers": drivers, "receivers": receivers}


def test_gate_over_no_path_fails():
    assert judge.coverage([], {INV}) == ["the gate judged no path"]
    assert judge.coverage([_covered("a", [INV], [INV], judged=False)], {INV}) == ["the gate judged no path"]
    assert judge.coverage([_covered("a", [INV], [INV], over=True)], {INV}) == ["the gate judged no path"]


def test_gate_needs_every_written_cell_as_driver_and_receiver():
    records = [_covered("a", [INV, BUF], [BUF])]
    assert judge.coverage(records, {INV, BUF}) == [f"{INV} receives on no judged path"]
    records = [_covered("a", [INV], [INV, BUF])]
    assert judge.coverage(records, {INV, BUF}) == [f"{BUF} drives no judged path"]
    assert judge.coverage(records + [_covered("b", [BUF], [])], {INV, BUF}) == []


def test_missing_library_list_fails(tmp_path):
    with pytest.raises(definitions.PathError, match="library list"):
        judge.written_cells(tmp_path)
    (tmp_path / "written.json").write_text("{")
    with pytest.raises(definitions.PathError, match="library list"):
        judge.written_cells(tmp_path)


# SECOND SIMULATION

def test_path_delay_matches_the_characterisation_deck(tmp_path):
    # One BUFx4f_R stage at a grid point of its table where the edges differ by 8 %, timed by the path deck
    # and by the arc deck
    slew, load = 20.0, 46.08
    job = ch.make_job("BUFx4f", "R", "tt", tmp_path / "build", tmp_path / "cache")
    state = ch.arc_states(job)[0]
    values, _ = ch.measure(job, [(state, slew, load)], "second simulation")[0]

    path = TimingPath("single", [Stage(BUF, "A", "Y")], slew, load)
    sample = {BUF: Path(__file__).parent.parent / "samples" / "BUFx4f_ASAP7_75t_R.tt.lib"}
    records = judge.run_paths(sample, [path], tmp_path / "paths", tmp_path / "cache")
    delays = {record["edge"]: record["spice_ps"] for record in records}
    assert abs(values["cell_fall"] - values["cell_rise"]) > 0.05 * values["cell_fall"]
    assert delays["rise"] == pytest.approx(values["cell_rise"], rel=0.02)
    assert delays["fall"] == pytest.approx(values["cell_fall"], rel=0.02)
    slews = {record["edge"]: record["stages"][0]["spice_slew_ps"] for record in records}
    assert slews["rise"] == pytest.approx(values["rise_transition"], rel=0.02)
    assert slews["fall"] == pytest.approx(values["fall_transition"], rel=0.02)


# REGISTER PATHS

FLOP = "DFFHQNx1_ASAP7_75t_R"
# Both written by jamlimit run --set sample, so that ngspice can be held to them
REGISTER_LIBS = {FLOP: CASES / f"paths_{FLOP}.lib",
                 BUF: Path(__file__).parent.parent / "samples" / "BUFx4f_ASAP7_75t_R.tt.lib"}


def register_path(slew=40):
    return definitions.RegisterPath("launch", FLOP, [Stage(BUF, "A", "Y")], FLOP, slew=slew, load=5.76)


def test_register_arrival_is_the_sum_of_its_arcs(tmp_path):
    path = register_path()
    libraries, cells, senses = netlist.register_plan(path, REGISTER_LIBS)
    run = opensta.run_register_sta(path, libraries, cells, tmp_path / "sta")
    assert run.messages == []
    sta, messages = opensta.register_sta_delays(path, run, senses, 1e-12)
    assert messages == []
    flop, buffer = cells[FLOP], cells[BUF]
    clock_arc = flop.pins["QN"].arcs[0].tables
    buffer_arc = buffer.pins["Y"].arcs[0].tables

    # OpenSTA loads a net with the receiver's capacitance for the edge that it sees
    def capacitance(cell, pin, edge):
        text = Path(REGISTER_LIBS[cell]).read_text().split(f"pin ({pin})")[1]
        return float(re.search(rf"{edge}_capacitance : ([0-9.]+);", text).group(1))

    for edge in definitions.EDGES:
        after = edge
        delay, transition = clock_arc[f"cell_{edge}"], clock_arc[f"{edge}_transition"]
        load = capacitance(BUF, "A", edge)
        first = table.bilinear(delay.index_1, delay.index_2, delay.values, 40.0, load)
        slew = table.bilinear(transition.index_1, transition.index_2, transition.values, 40.0, load)
        delay = buffer_arc[f"cell_{after}"]
        second = table.bilinear(delay.index_1, delay.index_2, delay.values, slew, capacitance(FLOP, "D", after))
        assert sta[edge]["stages"] == pytest.approx([first, second], abs=1e-3)
        assert sta[edge]["delay_ps"] == pytest.approx(first + second, abs=1e-3)
        assert sta[edge]["output_edge"] == after


def test_register_path_against_ngspice(tmp_path):
    records = judge.run_register_path(register_path(), REGISTER_LIBS, tmp_path, tmp_path / "cache")
    assert [record["edge"] for record in records] == ["rise", "fall"]
    for record in records:
        assert record["passed"], record["messages"]
        assert abs(record["error_pct"]) <= judge.LIMIT_PCT
        assert record["drivers"] == [FLOP, BUF] and record["receivers"] == [BUF, FLOP]
        assert [net["net"] for net in record["nets"]] == ["n1", "n2"]
    # QN rises at the first edge, and through the buffer so does the capturing D
    assert [record["output_edge"] for record in records] == ["rise", "fall"]
    assert judge.coverage(records, {FLOP, BUF}) == []


def test_register_path_through_an_unwritten_cell_is_not_judged(tmp_path):
    records = judge.run_register_path(register_path(), REGISTER_LIBS, tmp_path, tmp_path / "cache", written={BUF})
    assert all(not record["judged"] for record in records)
    assert FLOP in records[0]["messages"][0]


def test_register_path_without_its_library_fails(tmp_path):
    records = judge.run_register_path(register_path(), {BUF: REGISTER_LIBS[BUF]}, tmp_path, tmp_path / "cache")
    assert all(record["judged"] and not record["passed"] for record in records)
    assert f"no library for {FLOP}" in records[0]["messages"][0]


def test_register_deck_sets_the_launching_state(tmp_path):
    path = register_path()
    libraries, cells, senses = netlist.register_plan(path, REGISTER_LIBS)
    netlists = {cell: kit.prepare(*sets.split_name(cell), tmp_path / "netlist") for cell in path.cells}
    sta = {edge: {"delay_ps": 90.0, "slews": [50.0, 12.0]} for edge in definitions.EDGES}
    deck, _, names = ngspice.register_deck(path, cells, netlists, senses, sta)
    assert re.search(r"^\.ic v\(xu1\.N_M11_g\)=0\.7 v\(xu1\.N_M23_g\)=0\.7$", deck, re.M)
    # D of the launching register starts low, so that QN rises at the first edge
    assert re.search(r"^Vd d 0 PWL\(0 0 ", deck, re.M)
    assert {"qr", "qf", "ended"} <= set(names)


def test_register_record_has_every_field_of_a_path_record():
    # The set's judge and report read both kinds of record alike
    plain = judge._record(chain("p"), "rise", [])
    launched = judge._register_record(register_path(), "rise", [])
    assert set(plain) <= set(launched)


# FALLING-EDGE REGISTERS

LOW_FLOP = "DFFLQNx1_ASAP7_75t_R"
# Written by jamlimit run --set library at commit 25355b6, so that ngspice can be held to it
LOW_LIBS = {LOW_FLOP: CASES / f"paths_{LOW_FLOP}.lib", BUF: REGISTER_LIBS[BUF]}


def test_register_clock_edge_is_read_from_the_written_library():
    rising, falling = (shipped.read_cell(REGISTER_LIBS[FLOP], FLOP), shipped.read_cell(LOW_LIBS[LOW_FLOP], LOW_FLOP))
    assert ngspice.active_edge(rising) == "rise" and ngspice.active_edge(falling) == "fall"


def test_falling_edge_register_path_against_ngspice(tmp_path):
    path = definitions.RegisterPath("low", LOW_FLOP, [Stage(BUF, "A", "Y")], LOW_FLOP, slew=40, load=5.76)
    records = judge.run_register_path(path, LOW_LIBS, tmp_path, tmp_path / "cache")
    for record in records:
        assert record["passed"], record["messages"]
        # The arrival counts from the clock's falling edge, not from its rising edge half a period before
        assert 0 < record["sta_ps"] < 500
        assert abs(record["error_pct"]) <= judge.LIMIT_PCT


def test_library_gets_a_register_path_for_each_written_register():
    written = {f"{cell}_ASAP7_75t_{flavour}" for cell in ("BUFx4f", "DFFHQNx1", "DFFLQNx1")
               for flavour in ("R", "L", "SL")} - {"BUFx4f_ASAP7_75t_SL"}
    chains = definitions.register_chains(written, definitions.register_paths())
    assert sorted(path.launch for path in chains) == sorted(written - {FLOP} - {f"BUFx4f_ASAP7_75t_{f}" for f in "RL"})
    for path in chains:
        assert path.capture == path.launch
        flavour = path.launch.rpartition("_")[2]
        assert [stage.cell for stage in path.logic] == ([] if flavour == "SL" else [f"BUFx4f_ASAP7_75t_{flavour}"])
    assert definitions.register_chains({FLOP, BUF}, definitions.register_paths()) == []
