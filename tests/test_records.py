import json

import pytest

from jamlimit import records, sets
from jamlimit.studies import resistance

INVERTER = "INVx8_ASAP7_75t_R"


def write(tmp_path, record, name=INVERTER):
    path = records.job_path(tmp_path, name, "tt")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


# SCHEMA

def test_whole_record_reads_back(tmp_path, make_job_record):
    record = make_job_record()
    assert records.read_job(write(tmp_path, record), INVERTER, "tt") == record


def test_optional_parts_may_be_left_out(tmp_path, make_job_record):
    record = make_job_record()
    for key in ("other_loads", "least_input_capacitance", "run"):
        del record[key]
    for state in record["states"]:
        for key in ("tables", "against_kit", "unseen", "unseen_beyond_base"):
            del state[key]
    del record["limits"]["Y"]["receiver_limit"]["direct_run"]
    assert records.read_job(write(tmp_path, record), INVERTER, "tt") == record


def drop(*keys):
    def change(record):
        inner = record
        for key in keys[:-1]:
            inner = inner[key]
        del inner[keys[-1]]
    return change


def put(value, *keys):
    def change(record):
        inner = record
        for key in keys[:-1]:
            inner = inner[key]
        inner[keys[-1]] = value
    return change


GARBLED = {
    "limits removed": (drop("limits"), "key limits is missing"),
    "fits a string": (put("none", "states", 0, "fits"), "key states[0].fits is a text, not an object"),
    "states an object": (put({}, "states"), "key states is an object, not a list"),
    "fit voltage a string": (put("0.4", "states", 1, "fits", "delay_fall", "voltage"),
                             "key states[1].fits.delay_fall.voltage is a text, not a number"),
    "fit voltage null": (put(None, "states", 0, "fits", "delay_rise", "voltage"),
                         "key states[0].fits.delay_rise.voltage is null, not a number"),
    "rounds true": (put(True, "states", 0, "rounds"), "key states[0].rounds is true or false, not a whole number"),
    "rounds a fraction": (put(1.5, "states", 0, "rounds"), "key states[0].rounds is a number, not a whole number"),
    "limit without its load": (drop("limits", "Y", "max_capacitance"), "key limits.Y.max_capacitance is missing"),
    "failed limit without its reason": (put(3, "limits", "Z", "error"), "key limits.Z.error is a whole number, not a text"),
    "verification passed as text": (put("yes", "limits", "Y", "verification", "passed"),
                                    "key limits.Y.verification.passed is a text, not true or false"),
    "direct run garbled": (put([], "limits", "Y", "receiver_limit", "direct_run"),
                           "key limits.Y.receiver_limit.direct_run is a list, not an object"),
    "kit errors with a text": (put([1.0, "x"], "states", 0, "against_kit", "delay_rise"),
                               "key states[0].against_kit.delay_rise[1] is a text, not a number"),
    "other-load check without state": (drop("other_loads", "checks", 1, "state"),
                                       "key other_loads.checks[1].state is missing"),
    "errors a text": (put("none", "errors"), "key errors is a text, not a list"),
    "cost a list": (put([], "cost"), "key cost is a list, not an object"),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_record_names_the_file_and_key(tmp_path, make_job_record, kind):
    change, message = GARBLED[kind]
    record = make_job_record()
    change(record)
    path = write(tmp_path, record)
    with pytest.raises(records.RecordError) as error:
        records.read_job(path, INVERTER, "tt")
    assert str(error.value) == f"job record {path}: {message}"


@pytest.mark.parametrize("text, message", [("[]", "the record is a list, not an object"),
                                           ("null", "the record is null, not an object"),
                                           ("7", "the record is a whole number, not an object")])
def test_record_that_is_no_object_fails(tmp_path, text, message):
    path = records.job_path(tmp_path, INVERTER, "tt")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(records.RecordError, match=f"job record {path}: {message}"):
        records.read_job(path, INVERTER, "tt")


@pytest.mark.parametrize("text", [None, "", "{not json", "\udcff"])
def test_missing_or_unreadable_record_names_the_file(tmp_path, text):
    path = records.job_path(tmp_path, INVERTER, "tt")
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_bytes(text.encode(errors="surrogateescape"))
    with pytest.raises(records.RecordError, match=f"cannot read the job record {path}"):
        records.read_job(path, INVERTER, "tt")


@pytest.mark.parametrize("key, value", [("cell", "BUFx4f_ASAP7_75t_R"), ("corner", "ss")])
def test_record_of_another_job_fails(tmp_path, make_job_record, key, value):
    record = dict(make_job_record(), **{key: value})
    with pytest.raises(records.RecordError, match=f"key {key} is '{value}'"):
        records.read_job(write(tmp_path, record), INVERTER, "tt")


def test_record_set_stops_at_the_first_bad_record(tmp_path, make_job_record):
    names = [sets.full_name(cell, flavour) for cell, flavour in sets.SETS["sample"]]
    for name in names:
        write(tmp_path, make_job_record(name), name)
    assert [record["cell"] for record in records.read_jobs(tmp_path, "sample")] == names
    bad = write(tmp_path, dict(make_job_record(names[3]), fits="x", states="x"), names[3])
    with pytest.raises(records.RecordError, match=str(bad)):
        records.read_jobs(tmp_path, "sample")


# DIGESTS

def test_digest_leaves_out_cost_and_run(make_job_record):
    record = make_job_record()
    rerun = dict(record, cost=dict(record["cost"], points=0, cached=42, wall_seconds=1.0), run="a later run")
    assert records.job_digest(rerun) == records.job_digest(record) == resistance.prediction.digest(record)
    changed = dict(record, errors=["limit Y: no solved load"])
    assert records.job_digest(changed) != records.job_digest(record)


# TIES

def set_folder(tmp_path, make_job_record):
    names = [sets.full_name(cell, flavour) for cell, flavour in sets.SETS["sample"]]
    libraries = []
    for name in names:
        write(tmp_path, make_job_record(name), name)
        library = tmp_path / "lib" / "tt" / f"{name}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(f"library ({name}) {{\n}}\n")
        libraries.append(str(library))
    (tmp_path / "written.json").write_text(json.dumps({"written": libraries, "left_out": {}}))
    return names


def made(folder, name, text="{}"):
    read = records.inputs(folder, "sample", name)
    (folder / name).write_text(text)
    records.tie(folder, name, read)


@pytest.mark.parametrize("name", list(records.COMMANDS))
def test_result_of_the_current_inputs_is_current(tmp_path, make_job_record, name):
    set_folder(tmp_path, make_job_record)
    made(tmp_path, name)
    assert records.stale(tmp_path, "sample", name) is None


def test_missing_result_is_not_stale(tmp_path, make_job_record):
    set_folder(tmp_path, make_job_record)
    assert records.stale(tmp_path, "sample", "wire.json") is None


def test_rerun_from_the_cache_keeps_results_current(tmp_path, make_job_record):
    names = set_folder(tmp_path, make_job_record)
    for name in records.COMMANDS:
        made(tmp_path, name)
    for name in names:
        record = make_job_record(name)
        write(tmp_path, dict(record, cost=dict(record["cost"], points=0, cached=40), run="a rerun"), name)
    assert [records.stale(tmp_path, "sample", name) for name in records.COMMANDS] == [None] * len(records.COMMANDS)


def test_changed_job_record_makes_what_read_it_stale(tmp_path, make_job_record):
    names = set_folder(tmp_path, make_job_record)
    for name in records.COMMANDS:
        made(tmp_path, name)
    write(tmp_path, dict(make_job_record(names[2]), errors=["capacitance A: measure failed"]), names[2])
    stale = {name: records.stale(tmp_path, "sample", name) for name in records.COMMANDS}
    for name in ("resistance.json", "wire.json", "verdicts.json"):
        assert stale[name] == f"{tmp_path / name} was made from other inputs (jobs/{names[2]}.tt.json)"
    assert stale["mapping.json"] is None and stale["paths.json"] is None


@pytest.mark.parametrize("change", ["text", "removed"])
def test_changed_library_makes_what_read_it_stale(tmp_path, make_job_record, change):
    names = set_folder(tmp_path, make_job_record)
    for name in records.COMMANDS:
        made(tmp_path, name)
    library = tmp_path / "lib" / "tt" / f"{names[0]}.lib"
    if change == "text":
        library.write_text("library (other) {\n}\n")
    else:
        library.unlink()
    stale = {name: records.stale(tmp_path, "sample", name) for name in records.COMMANDS}
    for name in ("mapping.json", "paths.json", "wire.json", "verdicts.json"):
        assert stale[name] == f"{tmp_path / name} was made from other inputs (lib/tt/{names[0]}.lib)"
    assert stale["resistance.json"] is None


def test_new_library_makes_the_mapping_stale(tmp_path, make_job_record):
    set_folder(tmp_path, make_job_record)
    made(tmp_path, "mapping.json")
    (tmp_path / "lib" / "tt" / "MAJIxp5_ASAP7_75t_R.lib").write_text("library (x) {\n}\n")
    assert records.stale(tmp_path, "sample", "mapping.json") == (
        f"{tmp_path / 'mapping.json'} was made from other inputs (lib/tt/MAJIxp5_ASAP7_75t_R.lib)")


def test_changed_study_makes_the_verdicts_stale(tmp_path, make_job_record):
    set_folder(tmp_path, make_job_record)
    for name in records.COMMANDS:
        made(tmp_path, name)
    made(tmp_path, "wire.json", '{"later": 1}')
    assert records.stale(tmp_path, "sample", "wire.json") is None
    assert records.stale(tmp_path, "sample", "verdicts.json") == (
        f"{tmp_path / 'verdicts.json'} was made from other inputs (wire.json)")


def test_several_changes_are_counted(tmp_path, make_job_record):
    names = set_folder(tmp_path, make_job_record)
    made(tmp_path, "wire.json")
    for name in names[:3]:
        write(tmp_path, dict(make_job_record(name), errors=["changed"]), name)
    assert records.stale(tmp_path, "sample", "wire.json").endswith("(jobs/BUFx4f_ASAP7_75t_R.tt.json and 2 more)")


@pytest.mark.parametrize("tie", [None, "", "[]", '{"result": "x"}', '{"inputs": [], "result": "x"}'])
def test_result_without_a_readable_tie_is_stale(tmp_path, make_job_record, tie):
    set_folder(tmp_path, make_job_record)
    made(tmp_path, "paths.json")
    path = records.tie_path(tmp_path, "paths.json")
    if tie is None:
        path.unlink()
    else:
        path.write_text(tie)
    assert records.stale(tmp_path, "sample", "paths.json") == (
        f"{tmp_path / 'paths.json'} has no readable record of its inputs ({path})")


def test_result_changed_after_its_tie_is_stale(tmp_path, make_job_record):
    set_folder(tmp_path, make_job_record)
    made(tmp_path, "paths.json")
    (tmp_path / "paths.json").write_text('{"edited": true}')
    assert "was changed after its inputs were recorded" in records.stale(tmp_path, "sample", "paths.json")


def test_failed_attempt_is_stale_until_a_good_one(tmp_path, make_job_record):
    set_folder(tmp_path, make_job_record)
    made(tmp_path, "mapping.json")
    failure = records.fail(tmp_path, "mapping.json", "jamlimit map --set sample", "yosys timed out after 120 s")
    assert (tmp_path / "mapping.json").read_text() == "{}"
    assert records.stale(tmp_path, "sample", "mapping.json") == (
        f"the last attempt to write {tmp_path / 'mapping.json'} failed ({failure})")
    made(tmp_path, "mapping.json")
    assert not failure.exists() and records.stale(tmp_path, "sample", "mapping.json") is None


def test_capacitance_keeps_its_miss_and_clock_notes(tmp_path, make_job_record):
    record = make_job_record()
    record["capacitance"]["A"].update(miss="model miss: made up for the test", clock=False, held="QN held", slew=40.0,
                                      load=0.72)
    write(tmp_path, record, "INVx8_ASAP7_75t_R")
    assert records.read_job(records.job_path(tmp_path, "INVx8_ASAP7_75t_R", "tt"))["capacitance"]["A"]["miss"]
    record["capacitance"]["A"]["miss"] = 3.0
    bad = write(tmp_path, record, "INVx8_ASAP7_75t_R")
    with pytest.raises(records.RecordError, match="capacitance.A.miss is a number, not a text"):
        records.read_job(bad)
