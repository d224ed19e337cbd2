import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jamlimit import shipped, table

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "tests" / "cases" / "slew_merge_XOR2.lib"
VERILOG = ROOT / "sta" / "slew_merge.v"
SCRIPT = ROOT / "sta" / "slew_merge.tcl"
SLEW = 10.0
EDGES = ("rise", "fall")
GROUPS = {0: ("!B", "B"), 1: ("B", "!B")}  # tie level -> enabled and disabled when of A to Y

_SLEW = re.compile(r"JLSTA slew (rise|fall) (\S+)")
_GROUP = re.compile(r"(\w+) -> (\w+) combinational")
_CONDITION = re.compile(r"  Condition: (\S+)")
_ARC = re.compile(r"  [\^v] -> [\^v] \S+:\S+( disabled)?")


# OPENSTA RUN

def run_sta(tmp_path, tie, load, netlist_tie=False):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    verilog = VERILOG
    if netlist_tie:
        text = VERILOG.read_text()
        assert ".B(tie)" in text
        verilog = tmp_path / "slew_merge.v"
        verilog.write_text(text.replace(".B(tie)", f".B(1'b{tie})"))
    values = {"jl_liberty": LIBRARY, "jl_verilog": verilog, "jl_slew": SLEW, "jl_load": load,
              "jl_tie": "" if netlist_tie else tie}
    script = tmp_path / "run.tcl"
    script.write_text("".join(f"set {key} {{{value}}}\n" for key, value in values.items())
                      + f"source {{{SCRIPT}}}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    assert done.returncode == 0, f"sta exited with status {done.returncode}:\n{text}"
    return read_output(text)


def read_output(text):
    slews, edges, finished = {}, [], False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line == "JLSTA done":
            finished = True
        elif match := _SLEW.fullmatch(line):
            edge, value = match.groups()
            assert edge not in slews, f"second slew line for {edge}"
            slews[edge] = float(value)
        elif line.startswith("JLSTA edge "):
            edges.append(line.removeprefix("JLSTA edge "))
        else:
            pytest.fail(f"unparsed OpenSTA line: {line}")
    assert finished, f"OpenSTA stopped before the end of its script:\n{text}"
    assert set(slews) == set(EDGES)
    return slews, read_edges(edges)


def read_edges(lines):
    """report_edges lines as (related pin, when) -> disabled by constant."""
    groups = {}
    key = None
    for line in lines:
        if match := _GROUP.fullmatch(line):
            assert match.group(2) == "Y", line
            key = (match.group(1), None)
            groups[key] = False
        elif key is None:
            pytest.fail(f"report_edges line before the first group: {line}")
        elif line == "  Disabled by constant":
            groups[key] = True
        elif match := _CONDITION.fullmatch(line):
            disabled = groups.pop(key)
            key = (key[0], match.group(1))
            assert key not in groups, f"group {key} listed twice"
            groups[key] = disabled
        elif not _ARC.fullmatch(line):
            pytest.fail(f"unparsed report_edges line: {line}")
    return groups


# HAND VALUES

def hand_slew(when, edge, load):
    """Output transition of the A to Y group with this when, on a grid point of its table."""
    cell = shipped.read_cell(LIBRARY, "XOR2")
    arcs = [arc for arc in cell.pins["Y"].arcs if arc.related_pin == "A" and arc.when == when]
    assert len(arcs) == 1
    transition = arcs[0].tables[f"{edge}_transition"]
    assert SLEW in transition.index_1 and load in transition.index_2
    return table.bilinear(transition.index_1, transition.index_2, transition.values, SLEW, load)


# DISABLED GROUP

# With the side input on a port under case analysis, OpenSTA also counts the B to Y arcs, looked up
# at that port's slew of zero. Their tables are kept below the A groups so that only the disabled
# A group can account for the slew.
@pytest.mark.parametrize("netlist_tie", [False, True], ids=["case_analysis", "netlist_tie"])
@pytest.mark.parametrize("tie, load", [(0, 2.0), (1, 8.0)])
def test_output_slew_comes_from_the_disabled_group(tmp_path, tie, load, netlist_tie):
    slews, groups = run_sta(tmp_path, tie, load, netlist_tie)
    enabled, disabled = GROUPS[tie]
    assert groups == {("A", enabled): False, ("A", disabled): True, ("B", "A"): True, ("B", "!A"): True}
    for edge in EDGES:
        assert slews[edge] == pytest.approx(hand_slew(disabled, edge, load), abs=1e-6)
        assert slews[edge] > 2 * hand_slew(enabled, edge, load)


# LARGER ENABLED GROUP

@pytest.mark.parametrize("tie, load", [(0, 8.0), (1, 2.0)])
def test_larger_enabled_group_gives_the_slew(tmp_path, tie, load):
    slews, groups = run_sta(tmp_path, tie, load)
    enabled, disabled = GROUPS[tie]
    assert groups[("A", enabled)] is False and groups[("A", disabled)] is True
    for edge in EDGES:
        assert slews[edge] == pytest.approx(hand_slew(enabled, edge, load), abs=1e-6)
        assert slews[edge] > 2 * hand_slew(disabled, edge, load)
