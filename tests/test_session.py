import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jamlimit import spice

TESTS = Path(__file__).parent
NETLIST = TESTS / "cases" / "unit_input_cap.sp"
KILL_TITLE = "UNIT_CHARGE_ASAP7_75t_R kill"
PROGRESS = re.compile(r"^UNIT_DIVIDER R tt divider: (\d+) of (\d+) points, ([0-9.]+) core-s$")


def unit_point(name, params, body, control, measures):
    deck = "\n".join(["* unit session", f'.include "{NETLIST}"', ".param " + " ".join(
        f"{key}={value}" for key, value in params.items()), *body, ".control", *control, 'echo "JLEND"', ".endc",
        ".end"]) + "\n"
    return spice.Point(name, deck, params, control, measures, [NETLIST])


def charge_points(count):
    """A resistor charging the unit capacitor cell, one resistance a point; about 0.2 s a point."""
    body = ["VDD VDD 0 0.7", "VSS VSS 0 0", "VIN in 0 PWL(0 0 10p 0.7)", "RIN in A {r}",
            "X1 VSS VDD A Y UNIT_INPUT_CAP"]
    control = ["tran 1p 40n 0 1p", "meas tran t when v(A)=0.35 rise=1", 'echo "JLM t $&t"']
    return [unit_point(f"charge {index + 1}k", {"r": f"{index + 1}k"}, body, control, ["t"])
            for index in range(count)]


def divider_points(count):
    body = ["VDD VDD 0 0.7", "RTOP VDD A {r}", "X1 0 VDD A Y UNIT_INPUT_CAP", "RBOTTOM A 0 1k"]
    control = ["op", 'echo "JLM a $&v(A)"']
    return [unit_point(f"divider {index + 1}k", {"r": f"{index + 1}k"}, body, control, ["a"])
            for index in range(count)]


def records(cache_folder):
    return sorted(Path(cache_folder).rglob("*.json"))


def finished_in_log(log):
    """Points that the log shows finished: each JLPOINT line past the first closes the point before it."""
    if not log.exists():
        return 0
    return max(0, len(re.findall(r"^JLPOINT \d+$", log.read_text(errors="replace"), re.MULTILINE)) - 1)


def group_alive(group):
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rpartition(")")[2].split()
        except OSError:
            continue
        if int(fields[2]) == group and fields[0] != "Z":
            return True
    return False


def run_in_child(function, count, folder, cache, title):
    script = (f"import sys; sys.path.insert(0, {str(TESTS)!r})\n"
              f"from test_session import {function}\n"
              "from jamlimit import spice\n"
              f"spice.simulate({function}({count}), {str(folder)!r}, spice.Cache({str(cache)!r}), {title!r}, 'tt')\n")
    return subprocess.Popen([sys.executable, "-c", script], start_new_session=True, stdout=subprocess.DEVNULL)


# KILLED SESSION

def test_killed_session_keeps_finished_points(tmp_path):
    count, kill_after = 10, 3
    folder, cache_folder = tmp_path / "session", tmp_path / "cache"
    log = folder / "session.log"
    child = run_in_child("charge_points", count, folder, cache_folder, KILL_TITLE)

    # The moment is a count: the log shows kill_after points finished and the worker has cached them
    while finished_in_log(log) < kill_after or len(records(cache_folder)) < kill_after:
        assert child.poll() is None, "the session ended before it was killed"
        time.sleep(0.01)
    os.killpg(child.pid, signal.SIGTERM)
    assert child.wait() == -signal.SIGTERM
    for _ in range(1000):
        if not group_alive(child.pid):
            break
        time.sleep(0.01)
    else:
        pytest.fail("ngspice outlived SIGTERM to its process group")
    assert "JLEND" not in log.read_text()
    kept = len(records(cache_folder))
    assert kill_after <= kept < count

    # The rerun sends ngspice only the points without a record
    points = charge_points(count)
    cache = spice.Cache(cache_folder)
    unfinished = [point.params["r"] for point in points if not cache.path(spice.cache_key(point)).exists()]
    assert len(unfinished) == count - kept
    results, cost = spice.simulate(points, folder, cache, KILL_TITLE, "tt")
    session = (folder / "session.sp").read_text()
    assert len(re.findall(r'^echo "JLPOINT \d+"$', session, re.MULTILINE)) == count - kept
    assert re.findall(r"^alterparam r=(\S+)$", session, re.MULTILINE) == unfinished
    assert (cost.points, cost.cached, cost.repeats) == (count - kept, kept, 0)
    assert all(not result.failed and result.values["t"] > 0 for result in results)
    assert len(records(cache_folder)) == count


def test_session_ends_with_its_killed_worker(tmp_path):
    folder = tmp_path / "session"
    child = run_in_child("charge_points", 200, folder, tmp_path / "cache", KILL_TITLE)
    try:
        while finished_in_log(folder / "session.log") < 1:
            assert child.poll() is None, "the session ended before its worker was killed"
            time.sleep(0.01)

        # The worker alone, not its group, as a crash or the kernel would end it
        os.kill(child.pid, signal.SIGKILL)
        assert child.wait() == -signal.SIGKILL
        for _ in range(100):
            if not group_alive(child.pid):
                break
            time.sleep(0.05)
        else:
            pytest.fail("ngspice outlived its worker")
        assert "JLEND" not in (folder / "session.log").read_text()
    finally:
        try:
            os.killpg(child.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        child.wait()


def test_crashed_session_keeps_points_before_the_crash(tmp_path):
    points = divider_points(4)
    points[2].control = ["op", 'echo "JLM a $&v(A)"', "quit"]
    cache = spice.Cache(tmp_path / "cache")
    with pytest.raises(spice.SpiceError, match="crashed"):
        spice.simulate(points, tmp_path / "session", cache, "UNIT_DIVIDER_ASAP7_75t_R crash")
    kept = [cache.get(spice.cache_key(point)) for point in points]
    assert [result is not None for result in kept] == [True, True, False, False]
    assert kept[1].values == {"a": pytest.approx(0.7 / 3, rel=1e-5)}


# PROGRESS

@pytest.mark.parametrize("count, counts", [(49, []), (50, [50]), (51, [50, 51]), (120, [50, 100, 120])])
def test_progress_every_fifty_points(tmp_path, capsys, count, counts):
    _, cost = spice.simulate(divider_points(count), tmp_path / "session", spice.Cache(tmp_path / "cache"),
                             "UNIT_DIVIDER_ASAP7_75t_R divider", "tt")
    lines = capsys.readouterr().out.splitlines()
    found = [PROGRESS.match(line) for line in lines]
    assert all(found), lines
    assert [(int(match[1]), int(match[2])) for match in found] == [(done, count) for done in counts]
    seconds = [float(match[3]) for match in found]
    assert seconds == sorted(seconds)
    if counts:
        assert seconds[-1] == pytest.approx(cost.core_seconds, abs=0.05)


def test_progress_line_of_a_title_without_cell():
    assert spice.progress_line("path p1", None, 50, 60, 1.25) == "path - - p1: 50 of 60 points, 1.2 core-s"
    assert (spice.progress_line("FAx1_ASAP7_75t_R fill round 1", "tt", 600, 882, 612.0)
            == "FAx1 R tt fill round 1: 600 of 882 points, 612.0 core-s")


def test_core_seconds_of_a_running_child():
    child = subprocess.Popen([sys.executable, "-c", "sum(range(3 * 10**7)); print('ready', flush=True); input()"],
                             stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert child.stdout.readline() == "ready\n"
    running = spice._core_seconds(child.pid)
    child.stdin.close()
    _, _, usage = os.wait4(child.pid, 0)
    child.returncode = 0
    child.stdout.close()
    assert 0.05 < running <= usage.ru_utime + usage.ru_stime + 0.02


# CACHED AND REPEATED POINTS

def test_points_written_in_this_run_are_repeats(tmp_path):
    cache = spice.Cache(tmp_path / "cache")
    title = "UNIT_DIVIDER_ASAP7_75t_R divider"
    _, first = spice.simulate(divider_points(3), tmp_path / "session", cache, title)
    assert (first.points, first.cached, first.repeats) == (3, 0, 0)
    _, again = spice.simulate(divider_points(4)[1:], tmp_path / "session", cache, title)
    assert (again.points, again.cached, again.repeats) == (1, 0, 2)


def test_points_of_an_earlier_run_are_cached(tmp_path):
    title = "UNIT_DIVIDER_ASAP7_75t_R divider"
    assert run_in_child("divider_points", 3, tmp_path / "earlier", tmp_path / "cache", title).wait() == 0
    cache = spice.Cache(tmp_path / "cache")
    for _ in range(2):
        _, cost = spice.simulate(divider_points(4), tmp_path / "session", cache, title)
    assert (cost.points, cost.cached, cost.repeats) == (0, 3, 1)


def test_cost_sums_repeats():
    total = spice.SessionCost(points=2, cached=1, repeats=3)
    total.add(spice.SessionCost(points=1, cached=4, repeats=5))
    assert (total.points, total.cached, total.repeats) == (3, 5, 8)
