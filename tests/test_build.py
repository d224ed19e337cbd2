import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import job_record
from jamlimit import cli, flow, liberty, sets, shipped, spice
from jamlimit.checks import mapping, report
from jamlimit.checks.paths import definitions, judge
from jamlimit.studies import resistance, wire

INVERTER = "INVx8_ASAP7_75t_R"
SAMPLE = [sets.full_name(cell, flavour) for cell, flavour in sets.SETS["sample"]]
COMMANDS = ["run", "explain", "map", "paths", "wire", "verdicts", "report"]
PENDING = "jamlimit:study:wire  not built\n"
CHECK_MAPPING = mapping.check_mapping


def make_checkout(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pyproject.toml").write_text('[project]\nname = "jamlimit"\nversion = "0.1.0"\n')
    return folder


def snapshot(folder):
    """Text and time stamp of every file under folder."""
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in sorted(Path(folder).rglob("*"))
            if path.is_file()}


@pytest.fixture
def fake_libraries(monkeypatch):
    """Runs that check no input and write each library as one line."""
    monkeypatch.setattr(flow, "check_inputs", lambda cells, corners: None)
    monkeypatch.setattr(shipped, "read_cell", lambda path, name: name)
    monkeypatch.setattr(report, "pin_model_misses", lambda result: result.get("misses", {}))
    monkeypatch.setattr(liberty, "write", lambda result, lib, path, command: Path(path).write_text(
        f"library ({lib}) {{\n  cell ({lib}) {{\n  }}\n}} /* {result.get('note', '')} */\n"))


@pytest.fixture
def fake_jobs(monkeypatch, fake_libraries):
    """Runs whose jobs give the records handed in."""
    def use(results):
        def characterise(set_name, build, cache, workers, only=None, run="", client=None):
            done = [dict(result, run=run) for result in results if not only or result["cell"] in only]
            for result in done:
                flow.save(result, Path(build) / "jobs")
            return done
        monkeypatch.setattr(cli, "characterise", characterise)
    return use


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A checkout in tmp_path that the commands run in, with its own signoff/pending."""
    root = make_checkout(tmp_path / "clone")
    (root / "signoff").mkdir()
    (root / "signoff" / "pending").write_text(PENDING)
    monkeypatch.setattr(cli, "ROOT", root)
    monkeypatch.chdir(root)
    return root


def build_set(root, note=""):
    """build/sample with a current job record and library of every cell and its library list."""
    folder = root / "build" / "sample"
    listed = []
    for name in SAMPLE:
        path = folder / "jobs" / f"{name}.tt.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(job_record(name)))
        library = folder / "lib" / "tt" / f"{name}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(f"library ({name}) {{\n  cell ({name}) {{\n  }}\n}} /* {note} */\n")
        listed.append(str(library))
    (folder / "written.json").write_text(json.dumps({"written": listed, "left_out": {}}))
    return folder


@pytest.fixture
def studies(monkeypatch):
    """The later commands with their simulations and tools replaced by small stand-ins that write the same
    result files; the ties, checks and verdicts are the real ones."""
    class Serial:
        map = staticmethod(lambda function, items: [function(item) for item in items])

    class Pool:
        def __init__(self, *args, **kwargs):
            pass

        def __enter__(self):
            return Serial()

        def __exit__(self, *args):
            return False

    def study(args):
        result = args[0]
        return {"cell": result["cell"], "corner": result["corner"], "digest": resistance.prediction.digest(result),
                "cases": [], "findings": [], "problems": [], "cost": {}}

    def timed(build, cache, lib_dirs=None, run=""):
        (Path(build) / "paths.json").write_text(json.dumps({"records": [], "problems": [], "passed": True}))
        return 0

    def wired(set_name, build, cache, jobs, run="", executor=None):
        record = {"set": set_name, "run": run, "layers": [], "lengths": [], "cells": [],
                  "formula": {"complete": True, "failures": []}}
        (Path(build) / "wire.json").write_text(json.dumps(record))
        return record

    monkeypatch.setattr(cli, "executor", lambda *args, **kwargs: Pool())
    monkeypatch.setattr(resistance.study, "study_job", study)
    monkeypatch.setattr(mapping, "check_mapping", lambda libs, folder: {"passed": True, "ran": True, "method": "",
                                                                        "message": f"{len(libs)} libraries"})
    monkeypatch.setattr(judge, "run_set", timed)
    monkeypatch.setattr(wire.study, "run_set", wired)
    monkeypatch.setattr(wire.report, "summary_lines", lambda record: [])
    monkeypatch.setattr(wire.report, "unfinished", lambda record: [])
    monkeypatch.setattr(report, "write_reports", lambda *args, **kwargs: ([], []))


def stopped(*argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(list(argv))
    return str(stop.value.code)


def run_all(*options):
    for command in ("explain", "map", "paths", "wire", "verdicts"):
        cli.main([command, "--jobs", "1", *options] if command in ("explain", "wire") else [command, *options])


# TOOLS

@pytest.fixture
def path_without(tmp_path, monkeypatch):
    """PATH of links to the machine's tools but for the named ones."""
    def use(*names):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        for tool in ("ngspice", "yosys", "sta", "git"):
            found = shutil.which(tool)
            if found and tool not in names:
                (folder / tool).symlink_to(found)
        monkeypatch.setenv("PATH", str(folder))
        return folder
    return use


@pytest.mark.parametrize("command, tool", [("map", "yosys"), ("paths", "sta"), ("paths", "ngspice"),
                                           ("wire", "ngspice"), ("wire", "sta"), ("explain", "ngspice")])
def test_command_without_its_tool_stops_before_it_starts(project, path_without, command, tool):
    folder = build_set(project)
    before = snapshot(folder)
    path_without(tool)
    assert f"{tool} not on PATH; nothing was run" in stopped(command)
    assert snapshot(folder) == before


def test_map_without_yosys_keeps_the_good_mapping(project, studies, path_without):
    folder = build_set(project)
    cli.main(["map"])
    good = snapshot(folder)
    path_without("yosys")
    assert stopped("map") == "jamlimit: yosys not on PATH; nothing was run"
    assert snapshot(folder) == good


def test_yosys_that_cannot_run_leaves_its_failure_beside_the_last_mapping(project, studies, monkeypatch,
                                                                           path_without):
    folder = build_set(project)
    cli.main(["map"])
    kept = (folder / "mapping.json").read_text()
    monkeypatch.setattr(mapping, "check_mapping", CHECK_MAPPING)
    bin_folder = path_without("yosys")
    (bin_folder / "yosys").write_text("not a program\n")
    (bin_folder / "yosys").chmod(0o755)

    assert cli.main(["map"]) == 1
    assert (folder / "mapping.json").read_text() == kept
    failure = json.loads((folder / "mapping.failed.json").read_text())
    assert failure["command"] == "jamlimit map --set sample" and "cannot run yosys" in failure["error"]
    message = stopped("verdicts")
    assert f"the last attempt to write {folder / 'mapping.json'} failed" in message
    assert message.endswith("run jamlimit map --set sample")


@pytest.mark.parametrize("command, module, error", [("paths", judge, definitions.PathError),
                                                     ("wire", wire.study, wire.formula.WireError)])
def test_failed_study_leaves_its_failure_beside_the_last_result(project, studies, monkeypatch, command, module,
                                                                 error):
    folder = build_set(project)
    run_all()
    kept = (folder / f"{command}.json").read_text()

    def stopped_study(*args, **kwargs):
        raise error("no written library in the library list")
    monkeypatch.setattr(module, "run_set", stopped_study)
    assert stopped(command, *(["--jobs", "1"] if command == "wire" else [])) == (
        "jamlimit: no written library in the library list")
    assert (folder / f"{command}.json").read_text() == kept
    failure = json.loads((folder / f"{command}.failed.json").read_text())
    assert failure == {"command": f"jamlimit {command} --set sample", "error": "no written library in the library list"}
    message = stopped("verdicts")
    assert f"the last attempt to write {folder / f'{command}.json'} failed" in message
    assert message.endswith(f"run jamlimit {command} --set sample")


# JOB RECORDS

BAD_RECORDS = {
    "a list": (lambda record: [], "the record is a list, not an object"),
    "limits removed": (lambda record: {key: value for key, value in record.items() if key != "limits"},
                       "key limits is missing"),
    "fits a string": (lambda record: dict(record, states=[dict(record["states"][0], fits="fits")]),
                      "key states[0].fits is a text, not an object"),
}


@pytest.mark.parametrize("command", ["report", "verdicts", "map", "paths", "explain", "wire"])
@pytest.mark.parametrize("kind", BAD_RECORDS)
def test_bad_job_record_stops_the_command_and_writes_nothing(project, studies, command, kind):
    folder = build_set(project)
    run_all()
    cli.main(["report"])
    for name in ("summary.md", "findings.md"):
        (folder / "reports" / name).write_text(f"# earlier {name}\n")
    change, message = BAD_RECORDS[kind]
    bad = folder / "jobs" / f"{SAMPLE[2]}.tt.json"
    bad.write_text(json.dumps(change(json.loads(bad.read_text()))))
    library = folder / "lib" / "tt" / f"{SAMPLE[2]}.lib"
    os.utime(library, ns=(bad.stat().st_mtime_ns + 1,) * 2)
    before = snapshot(folder)

    text = stopped(command, *(["--jobs", "1"] if command in ("explain", "wire") else []))
    assert f"job record {bad}: {message}" in text
    assert snapshot(folder) == before


# READ-ONLY BUILD FOLDER

def immutable(folder, on):
    """A folder that refuses writes even to root, which passes over the permission bits."""
    if on:
        folder.chmod(0o555)
    if os.geteuid() == 0:
        subprocess.run(["chattr", "+i" if on else "-i", str(folder)], check=True)
    if not on:
        folder.chmod(0o755)


@pytest.fixture
def read_only(project):
    held = []

    def use(folder):
        immutable(folder, True)
        held.append(folder)
    yield use
    for folder in held:
        immutable(folder, False)


@pytest.mark.parametrize("command", COMMANDS)
def test_read_only_set_folder_is_one_line_naming_it(project, studies, fake_jobs, read_only, command):
    folder = build_set(project)
    fake_jobs([job_record(name) for name in SAMPLE])
    read_only(folder)
    with pytest.raises(PermissionError):
        (folder / "probe").write_text("")
    before = snapshot(folder)
    text = stopped(command, *(["--jobs", "1"] if command in ("run", "explain", "wire") else []))
    assert text.startswith(f"jamlimit: cannot write to {folder}: ") and "\n" not in text
    assert snapshot(folder) == before


@pytest.mark.parametrize("command", ["run", "explain", "paths", "wire"])
def test_read_only_cache_is_one_line_naming_it(project, studies, fake_jobs, read_only, command):
    build_set(project)
    fake_jobs([job_record(name) for name in SAMPLE])
    cache = project / "build" / "cache"
    cache.mkdir()
    read_only(cache)
    text = stopped(command, *(["--jobs", "1"] if command in ("run", "explain", "wire") else []))
    assert text.startswith(f"jamlimit: cannot write to {cache}: ") and "\n" not in text


# PENDING LIST

@pytest.mark.parametrize("row", ["jamlimit:study:wire", "study-wire  not built"])
def test_garbled_pending_row_is_one_line_naming_it(project, studies, row):
    folder = build_set(project)
    run_all()
    kept = snapshot(folder)
    (project / "signoff" / "pending").write_text(f"# rows\n{PENDING}{row}\n")
    text = stopped("verdicts")
    assert text.startswith(f"jamlimit: {project / 'signoff' / 'pending'}:3: a row is KEY and a reason")
    assert "\n" not in text
    assert snapshot(folder) == kept


# CACHE

def tiny_job(cell, flavour, corner, build, cache):
    """A job that measures one small deck through the cache of the run."""
    deck = '* unit deck\nV1 1 0 1\nR1 1 0 1k\n.control\nop\necho "JLM a 1"\necho "JLEND"\n.endc\n.end\n'
    point = spice.Point("unit", deck, {}, [], ["a"], [])
    results, _ = spice.simulate([point], Path(build) / "run" / cell, spice.Cache(cache), "unit")
    return dict(job_record(sets.full_name(cell, flavour)), note=f"a = {results[0].values['a']}")


def test_garbled_cache_record_says_what_to_do_and_that_works(project, fake_libraries, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_job", tiny_job)
    assert cli.main(["run", "--jobs", "1"]) == 0
    [record] = (project / "build" / "cache").rglob("*.json")
    record.write_text(record.read_text()[:-9])

    assert cli.main(["run", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    advice = f"garbled cache record {record}: "
    assert advice in out and "; delete it and run again" in out
    assert (project / "build" / "sample" / "jobs" / f"{INVERTER}.tt.failed.json").exists()

    record.unlink()
    assert cli.main(["run", "--jobs", "1"]) == 0
    folder = project / "build" / "sample"
    assert not list((folder / "jobs").glob("*.failed.json"))
    assert "a = 1.0" in (folder / "lib" / "tt" / f"{INVERTER}.lib").read_text()
    assert json.loads(record.read_text())["values"] == {"a": 1.0}


# STALE RESULTS

def test_rerun_from_the_cache_keeps_the_studies_current(project, studies, fake_jobs):
    fake_jobs([job_record(name) for name in SAMPLE])
    assert cli.main(["run", "--jobs", "1"]) == 0
    run_all()
    cli.main(["report"])

    rerun = [dict(job_record(name), cost={"points": 0, "cached": 40}, run="a rerun") for name in SAMPLE]
    fake_jobs(rerun)
    assert cli.main(["run", "--jobs", "1"]) == 0
    cli.main(["verdicts"])
    items = json.loads((project / "build" / "sample" / "verdicts.json").read_text())
    studied = [item for item in items if item["key"].startswith("jamlimit:resistance_run:")]
    assert len(studied) == len(SAMPLE) and all(item["passed"] for item in studied)
    cli.main(["report"])


def test_changed_records_and_libraries_name_the_command_to_run(project, studies, fake_jobs):
    fake_jobs([job_record(name) for name in SAMPLE])
    cli.main(["run", "--jobs", "1"])
    run_all()

    changed = [dict(job_record(name), errors=["capacitance A: measure failed"] if name == INVERTER else [])
               for name in SAMPLE]
    fake_jobs(changed)
    cli.main(["run", "--jobs", "1"])
    text = stopped("verdicts")
    for name, command in (("resistance.json", "explain"), ("wire.json", "wire")):
        assert (f"{project / 'build' / 'sample' / name} was made from other inputs (jobs/{INVERTER}.tt.json); run "
                f"jamlimit {command} --set sample") in text
    assert "mapping.json" not in text and "paths.json" not in text
    assert "run jamlimit verdicts --set sample" in stopped("report")

    for result in changed:
        result["note"] = "other tables"
    cli.main(["run", "--jobs", "1"])
    text = stopped("verdicts")
    for command in ("explain", "map", "paths", "wire"):
        assert f"run jamlimit {command} --set sample" in text
    run_all()
    cli.main(["report"])


def test_study_of_another_set_folder_names_its_build(project, studies, fake_jobs, tmp_path):
    other = tmp_path / "elsewhere"
    fake_jobs([job_record(name) for name in SAMPLE])
    cli.main(["run", "--jobs", "1", "--build", str(other)])
    run_all("--build", str(other))
    fake_jobs([dict(job_record(name), errors=["changed"]) for name in SAMPLE])
    cli.main(["run", "--jobs", "1", "--build", str(other)])
    assert f"run jamlimit explain --set sample --build {other}" in stopped("verdicts", "--build", str(other))


# BUILD FOLDER

def test_build_folder_follows_the_working_checkout(tmp_path, monkeypatch, fake_jobs):
    # The package stands for the installed one of a cp -a copy, whose .venv still points at the original
    original = make_checkout(tmp_path / "original")
    monkeypatch.setattr(cli, "ROOT", original)
    copy = make_checkout(tmp_path / "copy")
    (copy / "work").mkdir()
    monkeypatch.chdir(copy / "work")
    fake_jobs([job_record(name) for name in SAMPLE])
    assert cli.main(["run", "--jobs", "1"]) == 0
    assert (copy / "build" / "sample" / "written.json").exists()
    assert (copy / "build" / "checkout").read_text() == f"{copy}\n"
    assert not (original / "build").exists()


@pytest.mark.parametrize("command", COMMANDS)
def test_build_folder_of_another_checkout_is_refused(tmp_path, monkeypatch, fake_jobs, command):
    original = make_checkout(tmp_path / "original")
    monkeypatch.setattr(cli, "ROOT", original)
    monkeypatch.chdir(original)
    fake_jobs([job_record(name) for name in SAMPLE])
    cli.main(["run", "--jobs", "1"])
    copy = tmp_path / "copy"
    shutil.copytree(original, copy, symlinks=True)
    monkeypatch.chdir(copy)
    before = snapshot(copy / "build")
    text = stopped(command)
    assert text == (f"jamlimit: the build folder {copy / 'build'} belongs to the checkout {original}, not to {copy}; "
                    f"give --build a folder of this checkout, or delete {copy / 'build' / 'checkout'} to take this "
                    "one over")
    assert snapshot(copy / "build") == before

    (copy / "build" / "checkout").unlink()
    assert cli.main(["run", "--jobs", "1"]) == 0
    assert (copy / "build" / "checkout").read_text() == f"{copy}\n"


def test_outside_a_checkout_the_build_folder_must_be_given(tmp_path, monkeypatch, fake_jobs):
    monkeypatch.setattr(cli, "ROOT", make_checkout(tmp_path / "package"))
    (tmp_path / "elsewhere").mkdir()
    monkeypatch.chdir(tmp_path / "elsewhere")
    fake_jobs([job_record(name) for name in SAMPLE])
    assert stopped("run") == (f"jamlimit: {tmp_path / 'elsewhere'} is not inside a jamlimit checkout; run the "
                              "command in one or give --build")
    assert not (tmp_path / "package" / "build").exists()
    assert cli.main(["run", "--jobs", "1", "--build", str(tmp_path / "given")]) == 0
    assert (tmp_path / "given" / "sample" / "written.json").exists()
    assert not (tmp_path / "given" / "checkout").exists()


def test_checkout_of_another_project_is_passed_over(tmp_path, monkeypatch, fake_jobs):
    outer = make_checkout(tmp_path / "outer")
    monkeypatch.setattr(cli, "ROOT", outer)
    inner = outer / "vendor" / "tool"
    inner.mkdir(parents=True)
    (inner / "pyproject.toml").write_text('[project]\nname = "tool"\n')
    monkeypatch.chdir(inner)
    fake_jobs([job_record(name) for name in SAMPLE])
    assert cli.main(["run", "--jobs", "1"]) == 0
    assert (outer / "build" / "sample" / "written.json").exists()


@pytest.mark.parametrize("command", COMMANDS + ["check-step"])
def test_every_command_takes_build(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    assert "--build BUILD" in capsys.readouterr().out


# PART OF A SET

def test_partial_run_writes_the_libraries_of_its_cells(project, fake_jobs):
    fake_jobs([job_record(name) for name in SAMPLE])
    cli.main(["run", "--jobs", "1"])
    folder = project / "build" / "sample"
    listed = (folder / "written.json").read_text()

    fake_jobs([dict(job_record(INVERTER), note="changed")])
    assert cli.main(["run", "--jobs", "1", "--only", INVERTER]) == 0
    assert "changed" in (folder / "lib" / "tt" / f"{INVERTER}.lib").read_text()
    assert "changed" not in (folder / "lib" / "tt" / f"{SAMPLE[1]}.lib").read_text()
    assert (folder / "written.json").read_text() == listed


def test_partial_run_that_leaves_a_cell_out_is_refused_later(project, fake_jobs, studies):
    fake_jobs([job_record(name) for name in SAMPLE])
    cli.main(["run", "--jobs", "1"])
    folder = project / "build" / "sample"
    fake_jobs([dict(job_record(INVERTER), misses={"Y": 30.0})])
    cli.main(["run", "--jobs", "1", "--only", INVERTER])
    library = folder / "lib" / "tt" / f"{INVERTER}.lib"
    assert not library.exists()
    text = stopped("map")
    assert f"library {library} is missing from the library list {folder / 'written.json'}" in text
    assert text.endswith("run jamlimit run --set sample again")


def test_partial_run_that_writes_a_left_out_cell_is_refused_later(project, fake_jobs, studies):
    fake_jobs([dict(job_record(name), misses={"Y": 30.0} if name == INVERTER else {}) for name in SAMPLE])
    cli.main(["run", "--jobs", "1"])
    folder = project / "build" / "sample"
    fake_jobs([job_record(INVERTER)])
    cli.main(["run", "--jobs", "1", "--only", INVERTER])
    library = folder / "lib" / "tt" / f"{INVERTER}.lib"
    assert f"library {library} is not in the library list {folder / 'written.json'}" in stopped("verdicts")


def test_mapping_that_ran_and_failed_is_recorded_for_the_verdicts(project, studies, monkeypatch, capsys):
    folder = build_set(project)
    monkeypatch.setattr(mapping, "check_mapping", lambda libs, folder: {
        "passed": False, "ran": True, "method": "", "message": "cells not used: DFFHQNx1_ASAP7_75t_R"})
    assert cli.main(["map"]) == 0
    assert "jamlimit verdicts judges it against signoff/pending" in capsys.readouterr().out
    records = json.loads((folder / "mapping.json").read_text())
    assert records and not any(record["passed"] for record in records)
