import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "tests" / "cases" / "slew_merge_XOR2.lib"
VERILOG = ROOT / "sta" / "slew_merge.v"
SCRIPT = ROOT / "sta" / "violators.tcl"
LIMIT = 10.0  # fF, written into the output pin of a copy

_ROW = re.compile(r"(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((VIOLATED|MET)\)")


def reports(tmp_path, load):
    """Rows of the full max_capacitance report and of its -violators form: (pin, slack, verdict)."""
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    text = LIBRARY.read_text()
    assert text.count("pin (Y) {") == 1 and "max_capacitance" not in text
    library = tmp_path / "limited.lib"
    library.write_text(text.replace("pin (Y) {", f"pin (Y) {{\n      max_capacitance : {LIMIT:g};"))
    values = {"jl_liberty": library, "jl_verilog": VERILOG, "jl_load": load}
    script = tmp_path / "run.tcl"
    script.write_text("".join(f"set {key} {{{value}}}\n" for key, value in values.items())
                      + f"source {{{SCRIPT}}}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    rows, current, finished = {}, None, False
    for line in text.splitlines():
        stripped = line.strip()
        if line.startswith("JLSTA report "):
            current = line.removeprefix("JLSTA report ")
            rows[current] = []
        elif line == "JLSTA done":
            finished = True
        elif not stripped or stripped == "max capacitance" or set(stripped) == {"-"} or stripped.startswith("Pin "):
            continue
        elif (match := _ROW.fullmatch(stripped)) and current:
            rows[current].append((match.group(1), float(match.group(4)), match.group(5)))
        else:
            pytest.fail(f"unparsed OpenSTA line: {line}")
    assert finished and set(rows) == {"full", "violators"}, text
    return rows


# A violation of under one unit of capacitance is marked VIOLATED in the full report and left out
# of the -violators form; one of over a unit is in both.
@pytest.mark.parametrize("load, listed", [(10.5, False), (10.9, False), (11.5, True)])
def test_violators_form_drops_a_small_violation(tmp_path, load, listed):
    rows = reports(tmp_path, load)
    assert ("gate/Y", pytest.approx(LIMIT - load), "VIOLATED") in rows["full"]
    assert any(row[0] == "gate/Y" for row in rows["violators"]) is listed


def test_met_limit_is_in_neither_form(tmp_path):
    rows = reports(tmp_path, 9.0)
    assert [row[2] for row in rows["full"] if row[0] == "gate/Y"] == ["MET"]
    assert rows["violators"] == []
