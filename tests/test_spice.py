import json
import os
import re
import shutil

import pytest

from jamlimit import characterise as ch
from jamlimit import spice

DECK = """* unit deck
V1 1 0 1
R1 1 0 1k
.control
op
echo "JLM a 1"
echo "JLEND"
.endc
.end
"""


def point(deck=DECK, includes=(), measures=("a",)):
    return spice.Point("unit", deck, {}, [], list(measures), list(includes))


# CACHE KEY

def test_key_changes_with_deck_text():
    first = spice.cache_key(point())
    assert spice.cache_key(point()) == first
    assert spice.cache_key(point(DECK.replace("1k", "2k"))) != first


def test_key_changes_with_included_file(tmp_path):
    model = tmp_path / "unit.pm"
    model.write_text("* corner one\n")
    key = spice.cache_key(point(includes=[model]))

    model.write_text("* corner two, longer\n")
    longer = spice.cache_key(point(includes=[model]))
    assert longer != key

    # same size, so only the content and the time stamp differ
    stamp = model.stat().st_mtime_ns
    model.write_text("* corner six, longer\n")
    os.utime(model, ns=(stamp + 10**9, stamp + 10**9))
    assert spice.cache_key(point(includes=[model])) not in (key, longer)


def test_key_fails_on_missing_include(tmp_path):
    with pytest.raises(OSError):
        spice.cache_key(point(includes=[tmp_path / "missing.pm"]))


def inverter_point(build):
    job = ch.make_job("INVx8", "R", "tt", build, build / "cache")
    return job, ch.arc_point(job, ch.arc_states(job)[0], 40.0, 23.04)


def test_key_same_for_netlist_copies_in_two_folders(tmp_path):
    first_job, first = inverter_point(tmp_path / "one" / "build")
    second_job, second = inverter_point(tmp_path / "two" / "clone" / "build")
    assert first_job.netlist_path != second_job.netlist_path
    assert str(first_job.netlist_path) in first.deck and str(second_job.netlist_path) in second.deck
    assert spice.cache_key(first) == spice.cache_key(second)


def test_key_differs_by_one_device(tmp_path):
    first_job, first = inverter_point(tmp_path / "one" / "build")
    second_job, second = inverter_point(tmp_path / "two" / "build")
    lines = second_job.netlist_path.read_text().split("\n")
    devices = [index for index, line in enumerate(lines) if line.startswith("NM")]
    assert len(devices) > 1
    del lines[devices[-1]]
    second_job.netlist_path.write_text("\n".join(lines))
    assert spice.cache_key(first) != spice.cache_key(second)


def test_key_refuses_deck_naming_other_files(tmp_path):
    model = tmp_path / "unit.pm"
    model.write_text("* corner one\n")
    deck = DECK.replace("V1 1 0 1", f'.include "{model}"\nV1 1 0 1')
    assert spice.cache_key(point(deck, includes=[model]))
    with pytest.raises(spice.SpiceError, match=f"includes {re.escape(str(model))}, which is not among"):
        spice.cache_key(point(deck))
    inside = DECK.replace("R1 1 0 1k", f"R1 1 0 1k\n.options filename={spice.ROOT}/run/x")
    with pytest.raises(spice.SpiceError, match="names a path inside"):
        spice.cache_key(point(inside))


# CACHE RECORDS

def test_cache_round_trip(tmp_path):
    cache = spice.Cache(tmp_path)
    key = spice.cache_key(point())
    assert cache.get(key) is None
    cache.put(key, spice.Result({"a": 1.5e-12}, ["b"]))
    result = cache.get(key)
    assert result.values == {"a": 1.5e-12} and result.failed == ["b"] and result.cached


def record(key, **fields):
    return json.dumps({"key": key, "values": {"a": 1.0}, "failed": [], **fields})


GARBLED = {
    "empty file": lambda key: "",
    "not json": lambda key: "{not json",
    "truncated": lambda key: record(key)[:-9],
    "list": lambda key: "[]",
    "list of a record": lambda key: f"[{record(key)}]",
    "other key": lambda key: record("0" * 64),
    "text value": lambda key: record(key, values={"a": "abc"}),
    "number as text": lambda key: record(key, values={"a": "1.5e-12"}),
    "true as value": lambda key: record(key, values={"a": True}),
    "null value": lambda key: record(key, values={"a": None}),
    "nan value": lambda key: record(key, values={"a": float("nan")}),
    "infinite value": lambda key: record(key, values={"a": float("inf")}),
    "huge integer": lambda key: record(key).replace("1.0", "1" + "0" * 400),
    "values a list": lambda key: record(key, values=[1.0]),
    "failed a text": lambda key: record(key, failed="b"),
    "failed and measured": lambda key: record(key, failed=["a"]),
    "no failed list": lambda key: json.dumps({"key": key, "values": {"a": 1.0}}),
    "extra field": lambda key: record(key, note="x"),
    "binary": lambda key: "\udcff",
}


def write_record(cache, key, text):
    path = cache.path(key)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(text.encode(errors="surrogateescape"))
    return path


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_cache_record_raises(tmp_path, kind):
    cache = spice.Cache(tmp_path)
    key = spice.cache_key(point())
    path = write_record(cache, key, GARBLED[kind](key))
    with pytest.raises(spice.CacheError, match="garbled cache record " + re.escape(str(path))):
        cache.get(key)


def test_whole_record_reads_back(tmp_path):
    cache = spice.Cache(tmp_path)
    key = spice.cache_key(point())
    write_record(cache, key, record(key, values={"a": 2}, failed=["b"]))
    result = cache.get(key)
    assert result.values == {"a": 2.0} and isinstance(result.values["a"], float) and result.failed == ["b"]


def test_garbled_record_stops_simulate_and_stays(tmp_path):
    cache = spice.Cache(tmp_path / "cache")
    points = [point(), point(DECK.replace("1k", "2k"))]
    key = spice.cache_key(points[1])
    path = write_record(cache, key, GARBLED["truncated"](key))
    before = path.read_bytes()
    with pytest.raises(spice.CacheError, match=re.escape(str(path))):
        spice.simulate(points, tmp_path / "run", cache, "unit")
    assert path.read_bytes() == before
    assert not (tmp_path / "run").exists()
    assert cache.get(spice.cache_key(points[0])) is None


def test_record_written_through_temporary_file(tmp_path, monkeypatch):
    cache = spice.Cache(tmp_path)
    key = spice.cache_key(point())
    renamed = []
    real_replace = type(tmp_path).replace

    def replace(self, target):
        renamed.append((self, target))
        return real_replace(self, target)

    monkeypatch.setattr(type(tmp_path), "replace", replace)
    cache.put(key, spice.Result({"a": 1.0}, []))
    [(source, target)] = renamed
    assert source.parent == target.parent and source.name.endswith(".tmp") and target == cache.path(key)
    assert not source.exists() and cache.get(key).values == {"a": 1.0}


# OUTPUT PARSING

LOG = "run/session/session.log"


def session_text(values, end=True):
    """Log of a session whose points give the measures a and b, one value list per point."""
    lines = []
    for index, (a, b) in enumerate(values):
        lines += [f"JLPOINT {index}", f"JLM a {a}", f"JLM b {b}"]
    return lines + (["JLEND"] if end else [])


@pytest.mark.parametrize("line", ["", "JLM b", "JLM b ", "JLM b abc", "JLM b nan"])
def test_missing_or_garbled_measure_fails_point(line):
    points = [point(measures=("a", "b")), point(measures=("a", "b"))]
    text = "\n".join(["JLPOINT 0", "JLM a 1.5e-12", line, "JLPOINT 1", "JLM a 2e-12", "JLM b 3e-12", "JLEND"])
    results, ended = spice.parse_output(text, points, LOG)
    assert ended
    assert results[0].failed == ["b"]
    assert results[0].values == {"a": 1.5e-12}
    assert results[1].failed == []
    assert results[1].values == {"a": 2e-12, "b": 3e-12}


def test_point_unfinished_without_next_point_or_end():
    results, ended = spice.parse_output("JLPOINT 0\nJLM a 1\nJLPOINT 1\nJLM a 2\n", [point(), point()], LOG)
    assert not ended
    assert results[0].values == {"a": 1.0}
    assert results[1] is None


def test_log_read_in_pieces_finishes_each_point_once():
    points = [point(measures=("a", "b")) for _ in range(3)]
    text = "\n".join(session_text([(1, 2), (3, 4), (5, 6)])) + "\n"
    reader = spice.SessionLog(points, LOG)
    finished = []
    for start in range(0, len(text), 7):
        finished += reader.feed(text[start:start + 7])
    assert finished == [0, 1, 2]
    assert reader.ended
    assert [result.values for result in reader.results] == [{"a": 1, "b": 2}, {"a": 3, "b": 4}, {"a": 5, "b": 6}]


GARBLED_LOGS = {
    "point not asked for": (["JLPOINT 0", "JLM a 1", "JLM b 2", "JLPOINT 3", "JLM a 1", "JLEND"],
                            "point 3 was not asked for"),
    "point number garbled": (["JLPOINT 0", "JLM a 1", "JLPOINT x1", "JLEND"], "garbled point line"),
    "point skipped": (["JLPOINT 0", "JLM a 1", "JLM b 2", "JLPOINT 2", "JLEND"], "point 2 where point 1 was due"),
    "measure not asked for": (["JLPOINT 0", "JLM a 1", "JLM c 2", "JLM b 2", "JLPOINT 1", "JLEND"],
                              "measure not asked for in point 0: JLM c 2"),
    "measure without a name": (["JLPOINT 0", "JLM ", "JLEND"], "measure not asked for"),
    "second value": (["JLPOINT 0", "JLM a 1", "JLM b 2", "JLM a 1", "JLPOINT 1", "JLEND"],
                     "second value of a in point 0"),
    "second value after a failed one": (["JLPOINT 0", "JLM a", "JLM a 1", "JLEND"], "second value of a"),
    "measure after end": ([*session_text([(1, 2), (3, 4)]), "JLM a 1"], "measure after JLEND"),
    "second end": ([*session_text([(1, 2), (3, 4)]), "JLEND"], "second JLEND"),
}


@pytest.mark.parametrize("kind", GARBLED_LOGS)
def test_garbled_log_raises_naming_log(kind):
    lines, message = GARBLED_LOGS[kind]
    points = [point(measures=("a", "b")) for _ in range(3)]
    with pytest.raises(spice.SpiceError, match=re.escape(message) + ".*" + re.escape(LOG)):
        spice.parse_output("\n".join(lines), points, LOG)


def interleave(first, second, every, lag):
    """Lines of two logs written into one file: the second starts `lag` lines late, then `every` lines of
    one alternate with `every` of the other."""
    merged = first[:lag]
    first = first[lag:]
    for start in range(0, max(len(first), len(second)), every):
        merged += first[start:start + every] + second[start:start + every]
    return merged


@pytest.mark.parametrize("every, lag", [(1, 0), (1, 1), (2, 0), (3, 2), (3, 5)])
def test_two_sessions_interleaved_raise(every, lag):
    # Two runs of one job write the same points, so every number they log was asked for
    first = session_text([(1, 2), (3, 4), (5, 6)])
    second = session_text([(1.5, 2.5), (3.5, 4.5), (5.5, 6.5)])
    points = [point(measures=("a", "b")) for _ in range(3)]
    with pytest.raises(spice.SpiceError, match=r"point 0 appears twice.*" + re.escape(LOG)):
        spice.parse_output("\n".join(interleave(first, second, every, lag)), points, LOG)


def test_two_sessions_overwriting_point_lines_raise():
    # Without O_APPEND the second writer overwrites the first in place, so its JLPOINT line can be lost
    first = session_text([(1, 2), (3, 4), (5, 6)])
    second = [line for line in session_text([(1.5, 2.5), (3.5, 4.5), (5.5, 6.5)]) if not line.startswith("JLP")]
    points = [point(measures=("a", "b")) for _ in range(3)]
    with pytest.raises(spice.SpiceError, match=r"second value of a in point 0.*" + re.escape(LOG)):
        spice.parse_output("\n".join(interleave(first, second, 1, 2)), points, LOG)


def test_second_session_after_first_ended_raises():
    first = session_text([(1, 2), (3, 4)])
    points = [point(measures=("a", "b")) for _ in range(2)]
    with pytest.raises(spice.SpiceError, match="point line after JLEND"):
        spice.parse_output("\n".join(first + first), points, LOG)
def test_hung_version_probe_fails_on_its_guard(tmp_path, monkeypatch):
    hung = tmp_path / "ngspice"
    hung.write_text(f"#!/bin/sh\nexec {shutil.which('sleep')} 600\n")
    hung.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(spice, "_version", None)
    monkeypatch.setattr(spice, "VERSION_GUARD", 1)
    with pytest.raises(spice.SpiceError, match=r"^ngspice -v gave no version within 1 s"):
        spice.ngspice_version()


# SESSIONS

def test_session_without_end_marker_raises_with_log(tmp_path):
    deck = DECK.replace('echo "JLEND"\n', "quit\n")
    with pytest.raises(spice.SpiceError, match=re.escape(str(tmp_path / "session.log"))):
        spice.run_session([point(deck)], tmp_path, "unit")
    assert "JLEND" not in (tmp_path / "session.log").read_text()


def test_session_with_end_marker_returns_values(tmp_path):
    results, cost = spice.run_session([point()], tmp_path, "unit")
    assert results[0].values == {"a": 1.0} and results[0].failed == []
    assert cost.points == 1


def test_session_memory_is_ngspice_own(tmp_path):
    # The pytest process holding this test is far above 60 MB, so a figure that counted the
    # forked Python image instead of ngspice's would fail here.
    deck = DECK.replace("R1 1 0 1k", ".param r=1k\nR1 1 0 {r}")
    session = [point(deck), point(deck)]
    for index, item in enumerate(session):
        item.params = {"r": 1000 + index}
        item.control = ["echo \"JLM a 1\""]
    _, cost = spice.run_session(session, tmp_path, "unit")
    assert "Maximum ngspice program size" in (tmp_path / "session.log").read_text()
    assert 1_000 < cost.peak_kb < 60_000


def test_session_refuses_points_with_other_netlists():
    first = point(DECK)
    first.params = {"r": 1}
    other = point(DECK.replace("V1 1 0 1", "V1 1 0 2"))
    other.params = {"r": 2}
    with pytest.raises(spice.SpiceError, match="more than its parameters"):
        spice.session_deck([first, other], "unit")
