import gzip
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jamlimit import cli, flow, liberty, records, sets, shipped, spice
from jamlimit.checks import mapping, report, verdicts
from jamlimit.checks.paths import judge
from jamlimit.studies import wire

INVERTER = "INVx8_ASAP7_75t_R"
ONE_CELL = ["--only", INVERTER, "--jobs", "1"]
SAMPLE = [sets.full_name(cell, flavour) for cell, flavour in sets.SETS["sample"]]


@pytest.fixture
def no_jobs(monkeypatch):
    """A run that gets past its checks fails the test instead of simulating."""
    def started(*args, **kwargs):
        raise AssertionError("a job started")
    monkeypatch.setattr(cli, "characterise", started)


@pytest.fixture
def built(tmp_path):
    """A build root with an earlier good result of the inverter: job record, library and library list."""
    root = tmp_path / "build"
    library = root / "sample" / "lib" / "tt" / f"{INVERTER}.lib"
    texts = {root / "sample" / "jobs" / f"{INVERTER}.tt.json": json.dumps({"cell": INVERTER, "errors": []}),
             library: "library (earlier) {\n}\n",
             root / "sample" / "written.json": json.dumps({"written": [str(library)], "left_out": {}})}
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root, {path: (text, path.stat().st_mtime_ns) for path, text in texts.items()}


def unchanged(files):
    return all(path.read_text() == text and path.stat().st_mtime_ns == stamp for path, (text, stamp) in files.items())


def stopped_run(root, *options):
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--build", str(root), *ONE_CELL, *options])
    return str(stop.value.code)


# OPTIONS

@pytest.mark.parametrize("option, value", [("--only", ""), ("--only", f"{INVERTER},"), ("--jobs", "0"),
                                           ("--jobs", "-1"), ("--jobs", "two")])
def test_bad_option_is_a_clear_error(no_jobs, capsys, option, value):
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", option, value])
    assert stop.value.code == 2
    assert f"error: argument {option}" in capsys.readouterr().err


def test_set_and_jobs_show_their_defaults(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "--set {corners,library,sample} cell set (default: sample)" in text
    assert f"(default: {len(os.sched_getaffinity(0))}, the cores that this process may use)" in text


# TOOLS AND VARIABLES

@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_unset_variable_stops_the_run(no_jobs, built, monkeypatch, variable):
    root, files = built
    monkeypatch.delenv(variable)
    message = stopped_run(root)
    assert variable in message and "no job started" in message
    assert unchanged(files)


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_variable_on_an_empty_folder_stops_the_run(no_jobs, built, monkeypatch, tmp_path, variable):
    root, files = built
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv(variable, str(tmp_path / "empty"))
    message = stopped_run(root)
    assert f"{variable}={tmp_path / 'empty'}" in message
    assert unchanged(files)


def test_ngspice_off_path_stops_the_run(no_jobs, built, monkeypatch, tmp_path):
    root, files = built
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert "ngspice is not on PATH" in stopped_run(root)
    assert unchanged(files)


# SHIPPED LIBERTY AND KIT NETLIST

@pytest.fixture(scope="module")
def shipped_inverter():
    path = shipped.shipped_path(shipped.lib_dir("asap7"), "INVx8", "R", "tt")
    return path, gzip.decompress(path.read_bytes()).decode()


def cell_span(text, name):
    """Offsets of a cell group from its line to the line of the next cell."""
    start = text.rfind("\n", 0, text.index(f"cell ({name})")) + 1
    following = re.compile(r"^\s*cell \(", re.M).search(text, start + 1)
    return start, following.start()


def flow_home(tmp_path, replaced, name, data):
    """A FLOW_HOME whose asap7 Liberty folder links the machine's files but for one, given as data."""
    folder = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    for path in replaced.parent.iterdir():
        if path != replaced:
            (folder / path.name).symlink_to(path)
    (folder / name).write_bytes(data)
    return tmp_path / "flow", folder / name


def gzip_cut(path, text):
    return path.name, path.read_bytes()[:path.stat().st_size // 2]


def text_cut(path, text):
    return path.name[:-3], text[:len(text) // 2].encode()


def boundary_cut(path, text):
    return path.name[:-3], text[:cell_span(text, INVERTER)[1]].encode()


@pytest.mark.parametrize("cut", [gzip_cut, text_cut, boundary_cut])
def test_cut_shipped_file_stops_the_run_at_its_line(no_jobs, built, monkeypatch, tmp_path, shipped_inverter, cut):
    root, files = built
    path, text = shipped_inverter
    home, copy = flow_home(tmp_path, path, *cut(path, text))
    monkeypatch.setenv("FLOW_HOME", str(home))
    message = stopped_run(root)
    assert re.search(rf"{re.escape(str(copy))} line [1-9]\d*: ", message), message
    assert unchanged(files)


def test_cell_missing_from_shipped_file_stops_the_run(no_jobs, built, monkeypatch, tmp_path, shipped_inverter):
    root, files = built
    path, text = shipped_inverter
    start, end = cell_span(text, INVERTER)
    home, copy = flow_home(tmp_path, path, path.name[:-3], (text[:start] + text[end:]).encode())
    monkeypatch.setenv("FLOW_HOME", str(home))
    assert f"{copy}: cell {INVERTER} is not in the file" in stopped_run(root)
    assert unchanged(files)


def pdk_root(tmp_path, text):
    """A PDK_ROOT with the machine's model cards and a given R netlist."""
    kit = Path(os.environ["PDK_ROOT"]) / "asap7"
    folder = tmp_path / "pdk" / "asap7"
    (folder / "netlist").mkdir(parents=True)
    (folder / "models").symlink_to(kit / "models")
    netlist = folder / "netlist" / "asap7sc7p5t_28_R.sp"
    netlist.write_text(text)
    return tmp_path / "pdk", netlist


@pytest.fixture(scope="module")
def inverter_netlist():
    text = (Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp").read_text()
    start = text.index(f".subckt {INVERTER} ")
    end = text.index(".ends", start) + len(".ends\n")
    return text, start, end


def test_cell_missing_from_kit_netlist_stops_the_run(no_jobs, built, monkeypatch, tmp_path, inverter_netlist):
    root, files = built
    text, start, end = inverter_netlist
    home, netlist = pdk_root(tmp_path, text[:start] + text[end:])
    monkeypatch.setenv("PDK_ROOT", str(home))
    assert f"{INVERTER} is not in {netlist}" in stopped_run(root)
    assert unchanged(files)


def test_cut_kit_netlist_stops_the_run(no_jobs, built, monkeypatch, tmp_path, inverter_netlist):
    root, files = built
    text, start, end = inverter_netlist
    home, netlist = pdk_root(tmp_path, text[:(start + end) // 2])
    monkeypatch.setenv("PDK_ROOT", str(home))
    assert f"{netlist}: subckt {INVERTER} has no .ends" in stopped_run(root)
    assert unchanged(files)


# RUNS IN PROCESSES

POLLS = 600   # of 0.1 s


def wait_for(condition, polls=POLLS):
    for _ in range(polls):
        if condition():
            return True
        time.sleep(0.1)
    return condition()


def processes(folder):
    """Live processes that work in folder or name it on their command line: (id, command, folder)."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
            where = os.readlink(entry / "cwd")
        except OSError:
            continue
        if str(folder) in command or where == str(folder) or where.startswith(f"{folder}/"):
            found.append((int(entry.name), command, where))
    return found


def sessions(root):
    return [pid for pid, command, where in processes(root) if command.startswith("ngspice")]


def start_run(tmp_path):
    root = tmp_path / "build"
    with open(tmp_path / "run.out", "w") as out:
        run = subprocess.Popen([sys.executable, "-m", "jamlimit.cli", "run", "--build", str(root), *ONE_CELL],
                               cwd=tmp_path, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return run, root


def end_run(run, tmp_path):
    for pid, _, _ in processes(tmp_path):
        os.kill(pid, signal.SIGKILL)
    if run.poll() is None:
        run.kill()
    run.wait()


@pytest.mark.spice
def test_second_run_of_a_set_stops_at_once(tmp_path):
    run, root = start_run(tmp_path)
    lock = root / "sample" / "run.lock"
    try:
        held = wait_for(lambda: lock.exists() and lock.read_text() == f"{run.pid}\n")
        assert held, (tmp_path / "run.out").read_text()
        second = subprocess.run([sys.executable, "-m", "jamlimit.cli", "run", "--build", str(root), *ONE_CELL],
                                cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert second.returncode == 1
        assert f"another jamlimit run of this set holds {lock} (process {run.pid})" in second.stderr
        assert run.poll() is None
    finally:
        end_run(run, tmp_path)


@pytest.mark.spice
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_stopped_run_leaves_no_process(tmp_path, number):
    run, root = start_run(tmp_path)
    try:
        assert wait_for(lambda: sessions(root)), (tmp_path / "run.out").read_text()
        run.send_signal(number)
        assert wait_for(lambda: run.poll() is not None)
        assert wait_for(lambda: not processes(tmp_path)), processes(tmp_path)
        assert run.returncode == 128 + number
        assert f"stopped by {signal.Signals(number).name}" in (tmp_path / "run.out").read_text()
    finally:
        end_run(run, tmp_path)


# RESULT FILES

def good(cell=INVERTER, points=40):
    return {"cell": cell, "base": sets.split_name(cell)[0], "flavour": sets.split_name(cell)[1], "corner": "tt",
            "errors": [], "cost": {"points": points}}


def crashed(cell=INVERTER):
    return dict(good(cell), crashed="SpiceError: ngspice is not on PATH", errors=["crash: ngspice is not on PATH"])


def test_crashed_job_leaves_the_last_good_record(tmp_path):
    record = flow.save(good(), tmp_path)
    kept = record.read_text()
    failure = flow.save(crashed(), tmp_path)
    assert record.read_text() == kept
    assert failure.name == f"{INVERTER}.tt.failed.json" and "crashed" in json.loads(failure.read_text())

    assert flow.save(good(points=41), tmp_path) == record
    assert json.loads(record.read_text())["cost"]["points"] == 41
    assert not failure.exists()


def cut_writes(monkeypatch):
    """Every text write from here on stops halfway, as a full disk or a kill would leave it."""
    def half(path, text, *args, **kwargs):
        with open(path, "w") as stream:
            stream.write(text[:len(text) // 2])
        raise OSError("no space left on device")
    monkeypatch.setattr(Path, "write_text", half)


def test_stopped_job_record_write_leaves_the_last_record(tmp_path, monkeypatch):
    record = flow.save(good(), tmp_path)
    kept = record.read_text()
    cut_writes(monkeypatch)
    with pytest.raises(OSError):
        flow.save(good(points=41), tmp_path)
    assert record.read_text() == kept
    assert [path.name for path in tmp_path.iterdir()] == [record.name]


def test_stopped_library_write_leaves_the_last_library(built, monkeypatch):
    root, files = built
    monkeypatch.setattr(shipped, "read_cell", lambda path, name: None)
    monkeypatch.setattr(report, "pin_model_misses", lambda result: {})
    monkeypatch.setattr(liberty, "write", lambda result, lib, path, command: Path(path).write_text(
        "library (later) {\n}\n"))
    cut_writes(monkeypatch)
    with pytest.raises(OSError):
        cli.write_libraries([dict(good(), shipped="unused")], root / "sample", "jamlimit run")
    assert unchanged(files)
    assert sorted(path.name for path in (root / "sample" / "lib" / "tt").iterdir()) == [f"{INVERTER}.lib"]


@pytest.fixture
def fake_run(monkeypatch):
    """cmd_run on given job results, with libraries written as one line each."""
    def use(results):
        monkeypatch.setattr(flow, "check_inputs", lambda cells, corners: None)
        monkeypatch.setattr(cli, "characterise", lambda *args: results)
        monkeypatch.setattr(shipped, "read_cell", lambda path, name: name)
        monkeypatch.setattr(report, "pin_model_misses", lambda result: result.get("misses", {}))
        monkeypatch.setattr(liberty, "write", lambda result, lib, path, command: Path(path).write_text(
            f"library ({lib}) {{\n}}\n"))
    return use


def test_failed_job_is_named_and_its_library_kept(built, fake_run):
    root, files = built
    buffer, xor = "BUFx4f_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_SL"
    fake_run([crashed(), dict(good(buffer), shipped=""), dict(good(xor), shipped="", misses={"Y": 30.0})])
    assert cli.main(["run", "--build", str(root), "--jobs", "1"]) == 1

    library = root / "sample" / "lib" / "tt" / f"{INVERTER}.lib"
    assert library.read_text() == files[library][0]
    written = json.loads((root / "sample" / "written.json").read_text())
    assert written["written"] == [str(root / "sample" / "lib" / "tt" / f"{buffer}.lib")]
    assert list(written["failed"]) == [f"{INVERTER}/tt"] and list(written["left_out"]) == [f"{xor}/tt"]


def test_failed_job_of_a_partial_run_fails_the_run(built, fake_run):
    root, files = built
    fake_run([crashed()])
    assert cli.main(["run", "--build", str(root), *ONE_CELL]) == 1
    assert unchanged(files)


def test_stopped_report_write_leaves_the_last_report(tmp_path, monkeypatch):
    findings = tmp_path / "findings.md"
    findings.write_text("# earlier findings\n")
    cut_writes(monkeypatch)
    with pytest.raises(OSError):
        report.write_reports([], tmp_path, "unit run", tmp_path / "signoff", {"written": [], "left_out": {}},
                             verdicts.Tally(1, 0, 0, []))
    assert findings.read_text() == "# earlier findings\n"


def test_crashed_job_is_printed_and_written_apart(tmp_path, monkeypatch, capsys):
    def crash(*args):
        raise spice.SpiceError("ngspice is not on PATH")
    monkeypatch.setattr(flow, "run_job", crash)
    results = cli.characterise("sample", tmp_path / "sample", tmp_path / "cache", 1, {INVERTER})
    assert results[0]["crashed"] == "SpiceError: ngspice is not on PATH"
    assert f"{INVERTER} tt: FAILED" in capsys.readouterr().out
    assert [path.name for path in (tmp_path / "sample" / "jobs").iterdir()] == [f"{INVERTER}.tt.failed.json"]


def test_corner_set_runs_each_cell_at_each_of_its_corners(tmp_path, monkeypatch):
    def crash(cell, flavour, corner, *args):
        raise spice.SpiceError(f"stopped {cell} {corner}")
    monkeypatch.setattr(flow, "run_job", crash)
    results = cli.characterise("corners", tmp_path / "corners", tmp_path / "cache", 2)
    assert [(result["cell"], result["corner"]) for result in results] == [
        (INVERTER, "ff"), (INVERTER, "ss"), ("XOR2xp5_ASAP7_75t_SL", "ff"), ("XOR2xp5_ASAP7_75t_SL", "ss")]
    assert all(result["crashed"] == f"SpiceError: stopped {result['base']} {result['corner']}" for result in results)


@pytest.mark.parametrize("command", ["paths", "explain", "wire"])
def test_studies_refuse_a_set_without_the_typical_corner(command):
    with pytest.raises(SystemExit, match=f"runs at tt, which the corners set does not build"):
        cli.main([command, "--set", "corners"])


# REFUSED LIBRARIES

def checkout(folder, monkeypatch):
    """A jamlimit checkout in folder, which the commands run in; its signoff/pending is the package's."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pyproject.toml").write_text('[project]\nname = "jamlimit"\n')
    monkeypatch.chdir(folder)
    monkeypatch.setattr(cli, "ROOT", folder)
    return folder


@pytest.fixture
def sample_build(tmp_path, monkeypatch, make_job_record):
    """The build/sample of a checkout in tmp_path, every job recorded and every library newer than its record;
    a command that gets past its checks fails the test."""
    checkout(tmp_path, monkeypatch)
    build = tmp_path / "build" / "sample"
    for name in SAMPLE:
        record = build / "jobs" / f"{name}.tt.json"
        library = build / "lib" / "tt" / f"{name}.lib"
        for path, text in ((record, json.dumps(make_job_record(name))), (library, f"library ({name}) {{\n}}\n")):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        os.utime(record, ns=(10**18, 10**18))
        os.utime(library, ns=(10**18 + 1, 10**18 + 1))
    (build / "written.json").write_text(json.dumps({"written": [str(build / "lib" / "tt" / f"{name}.lib")
                                                                for name in SAMPLE], "left_out": {}}))
    read = records.inputs(build, "sample", "verdicts.json")
    (build / "verdicts.json").write_text(json.dumps([{"key": "jamlimit:study:wire", "passed": False,
                                                      "detail": "not built", "figure": None, "bound": None}]))
    records.tie(build, "verdicts.json", read)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("jamlimit:study:wire  not built\n")

    def ran(*args, **kwargs):
        raise AssertionError("the command ran")
    for module, name in ((mapping, "check_mapping"), (verdicts, "collect"), (report, "write_reports"),
                         (judge, "run_set"), (wire.study, "run_set")):
        monkeypatch.setattr(module, name, ran)
    return build


def failed_job(build):
    path = build / "jobs" / f"{INVERTER}.tt.failed.json"
    path.write_text(json.dumps(crashed()))
    return path


def older_library(build):
    path = build / "lib" / "tt" / f"{INVERTER}.lib"
    os.utime(path, ns=(10**18 - 1, 10**18 - 1))
    return path


def missing_record(build):
    path = build / "jobs" / f"{SAMPLE[-1]}.tt.json"
    path.unlink()
    return path


@pytest.mark.parametrize("command", ["map", "verdicts", "report", "paths", "explain", "wire"])
@pytest.mark.parametrize("defect", [failed_job, older_library, missing_record])
def test_command_refuses_what_is_not_current(sample_build, command, defect):
    named = defect(sample_build)
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--set", "sample"])
    assert str(named) in str(stop.value.code)


@pytest.mark.parametrize("command", ["map", "verdicts", "report", "paths", "wire"])
def test_command_takes_a_current_build(sample_build, command):
    with pytest.raises(AssertionError, match="the command ran"):
        cli.main([command, "--set", "sample"])


# PER-JOB LINE

def test_job_cost_counts_repeats():
    cost = spice.SessionCost(points=40, cached=3)
    cost.repeats = 7
    assert flow.cost_record(cost, time.monotonic())["repeats"] == 7
    assert flow.cost_record(spice.SessionCost(), time.monotonic())["repeats"] == 0


def test_job_line_shows_repeats_apart_from_cached(tmp_path, monkeypatch, capsys):
    result = dict(good(), cost={"points": 40, "repeats": 7, "cached": 3, "core_seconds": 12.5,
                                "peak_session_kb": 3072})
    monkeypatch.setattr(flow, "run_job", lambda *args: result)
    cli.characterise("sample", tmp_path / "sample", tmp_path / "cache", 1, {INVERTER})
    assert (f"{INVERTER} tt: 40 points simulated, 7 repeats, 3 cached, 12.5 core-s, peak session 3.0 MB"
            in capsys.readouterr().out)
