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

from jamlimit import cli, shipped

INVERTER = "INVx8_ASAP7_75t_R"
ONE_CELL = ["--only", INVERTER, "--jobs", "1"]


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
    assert "--set {library,sample} cell set (default: sample)" in text
    assert f"(default: {os.cpu_count()}, the cores of this machine)" in text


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
