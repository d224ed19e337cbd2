import fcntl
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jamlimit import cli

TESTS = Path(__file__).parent
INVERTER = "INVx8_ASAP7_75t_R"
POLLS = 600   # of 0.1 s


# DRIVER

def drive(point, marks, *argv):
    """Run jamlimit with one step replaced by a wait that announces itself in marks, so that a signal reaches
    the run at a known step. Runs in its own process."""
    import concurrent.futures

    from jamlimit import flow

    def hold(*args, **kwargs):
        Path(marks, f"{point}.{os.getpid()}").touch()
        while True:
            time.sleep(0.05)

    def finished(cell, flavour, corner, build, cache):
        return {"cell": INVERTER, "base": cell, "flavour": flavour, "corner": corner, "errors": [], "cost": {}}

    if point == "checks":
        flow.check_inputs = hold
    elif point == "job":
        flow.run_job = hold
    elif point == "result":
        flow.run_job = finished
        cli.job_line = hold
    elif point == "shutdown":
        flow.run_job = finished
        concurrent.futures.ProcessPoolExecutor.shutdown = hold
    elif point == "refusal":
        locking = fcntl.flock

        def refused(handle, operation):
            try:
                return locking(handle, operation)
            except BlockingIOError:
                hold()
        fcntl.flock = refused
    elif point != "none":
        raise ValueError(point)
    sys.exit(cli.main(list(argv)))


# PROCESSES

def members(session):
    """Live processes of a session: (id, command)."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rpartition(")")[2].split()
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
        except OSError:
            continue
        if int(fields[3]) == session and fields[0] != "Z":
            found.append((int(entry.name), command))
    return found


def wait_for(condition, polls=POLLS):
    for _ in range(polls):
        if condition():
            return True
        time.sleep(0.1)
    return condition()


class Runs:
    """Runs started in sessions of their own; every process of every session is killed at the end."""

    def __init__(self, folder):
        self.folder = folder
        self.marks = folder / "marks"
        self.marks.mkdir()
        self.started = []

    def start(self, point, root, *options):
        number = len(self.started)
        script = (f"import sys; sys.path.insert(0, {str(TESTS)!r})\n"
                  "from test_lifecycle import drive\n"
                  "drive(*sys.argv[1:])\n")
        argv = [point, str(self.marks), "run", "--build", str(root), "--only", INVERTER, "--jobs", "2", *options]
        with open(self.folder / f"run{number}.out", "w") as out:
            run = subprocess.Popen([sys.executable, "-c", script, *argv], cwd=self.folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, start_new_session=True)
        run.output = self.folder / f"run{number}.out"
        self.started.append(run)
        return run

    def reached(self, point, run=None):
        """Process ids that have reached point; run's own or any."""
        found = [int(path.suffix[1:]) for path in self.marks.glob(f"{point}.*")]
        if run is None:
            return found
        return [pid for pid in found if pid == run.pid or pid in dict(members(run.pid))]

    def left(self):
        return [(run.pid, pid, command) for run in self.started for pid, command in members(run.pid)]

    def end(self):
        for run in self.started:
            for pid, _ in members(run.pid):
                try:
                    os.kill(pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
            if run.poll() is None:
                run.kill()
            run.wait()


@pytest.fixture
def runs(tmp_path):
    started = Runs(tmp_path)
    yield started
    started.end()


def lock_is_free(root):
    with open(root / "sample" / "run.lock") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return False
        return True


# KILLED RUN

def test_killed_run_takes_its_workers_along_and_its_lock_is_taken_over(runs, tmp_path):
    root = tmp_path / "build"
    first = runs.start("job", root)
    assert wait_for(lambda: runs.reached("job", first)), first.output.read_text()
    first.send_signal(signal.SIGKILL)
    assert first.wait() == -signal.SIGKILL
    assert wait_for(lambda: not runs.left(), polls=100), runs.left()
    assert lock_is_free(root)

    second = runs.start("checks", root)
    assert wait_for(lambda: runs.reached("checks", second)), second.output.read_text()
    lock = root / "sample" / "run.lock"
    assert f"took over {lock} from process {first.pid}, which ended without releasing it" in \
        second.output.read_text()
    assert lock.read_text() == f"{second.pid}\n"


@pytest.mark.spice
def test_killed_run_ends_its_ngspice(runs, tmp_path):
    run = runs.start("none", tmp_path / "build")
    assert wait_for(lambda: any(command.startswith("ngspice") for _, command in members(run.pid))), \
        run.output.read_text()
    run.send_signal(signal.SIGKILL)
    assert run.wait() == -signal.SIGKILL
    assert wait_for(lambda: not runs.left(), polls=100), runs.left()
    assert lock_is_free(tmp_path / "build")


# STOPPED RUN

# Before the pool the run has no worker to stop, and SIGTERM ends it as it would any process
@pytest.mark.parametrize("point, code", [("checks", -signal.SIGTERM), ("job", 128 + signal.SIGTERM),
                                         ("result", 128 + signal.SIGTERM), ("shutdown", 128 + signal.SIGTERM)])
def test_run_stopped_at_each_step_leaves_no_process(runs, tmp_path, point, code):
    root = tmp_path / "build"
    run = runs.start(point, root)
    assert wait_for(lambda: runs.reached(point, run)), run.output.read_text()
    run.send_signal(signal.SIGTERM)
    assert wait_for(lambda: run.poll() is not None, polls=100)
    assert wait_for(lambda: not runs.left(), polls=100), runs.left()
    assert run.returncode == code, run.output.read_text()
    assert lock_is_free(root)


def test_run_stopped_while_a_second_is_refused_leaves_no_process(runs, tmp_path):
    root = tmp_path / "build"
    first = runs.start("job", root)
    assert wait_for(lambda: runs.reached("job", first)), first.output.read_text()
    second = runs.start("refusal", root)
    assert wait_for(lambda: runs.reached("refusal", second)), second.output.read_text()
    first.send_signal(signal.SIGTERM)
    second.send_signal(signal.SIGTERM)
    assert wait_for(lambda: first.poll() is not None and second.poll() is not None, polls=100)
    assert wait_for(lambda: not runs.left(), polls=100), runs.left()
    assert first.returncode == 128 + signal.SIGTERM
    assert "stopped by SIGTERM; 2 workers and their ngspice ended" in first.output.read_text()
    assert lock_is_free(root)


# LOCK

def ended_process():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    return process.pid


@pytest.fixture
def quiet_run(monkeypatch):
    """A run that gets past its checks and lock and then starts nothing."""
    monkeypatch.setattr(cli.flow, "check_inputs", lambda cells, corners: None)
    monkeypatch.setattr(cli, "characterise", lambda *args, **kwargs: [])


def test_lock_of_an_ended_run_is_taken_over(quiet_run, tmp_path, capsys):
    lock = tmp_path / "build" / "sample" / "run.lock"
    lock.parent.mkdir(parents=True)
    gone = ended_process()
    lock.write_text(f"{gone}\n")
    assert cli.main(["run", "--build", str(tmp_path / "build"), "--only", INVERTER, "--jobs", "1"]) == 0
    assert f"took over {lock} from process {gone}, which ended without releasing it" in capsys.readouterr().err
    assert lock.read_text() == ""


def test_lock_released_normally_is_taken_without_a_message(quiet_run, tmp_path, capsys):
    argv = ["run", "--build", str(tmp_path / "build"), "--only", INVERTER, "--jobs", "1"]
    assert cli.main(argv) == 0 and cli.main(argv) == 0
    assert "took over" not in capsys.readouterr().err


HOLDER = ("import fcntl, sys\n"
          "handle = open(sys.argv[1], 'a+')\n"
          "fcntl.flock(handle, fcntl.LOCK_EX)\n"
          "print('held', flush=True)\n"
          "sys.stdin.read()\n")


@pytest.fixture
def held_lock(tmp_path):
    lock = tmp_path / "build" / "sample" / "run.lock"
    lock.parent.mkdir(parents=True)
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(lock)], stdin=subprocess.PIPE,
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        yield lock, holder
    finally:
        holder.stdin.close()
        holder.wait()


def test_lock_held_by_a_live_run_is_refused(quiet_run, held_lock, tmp_path):
    lock, holder = held_lock
    lock.write_text(f"{holder.pid}\n")
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--build", str(tmp_path / "build"), "--only", INVERTER, "--jobs", "1"])
    assert f"another jamlimit run of this set holds {lock} (process {holder.pid})" in str(stop.value.code)
    assert lock.read_text() == f"{holder.pid}\n"


def test_lock_held_after_its_run_ended_names_the_holders(quiet_run, held_lock, tmp_path):
    lock, holder = held_lock
    gone = ended_process()
    lock.write_text(f"{gone}\n")
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--build", str(tmp_path / "build"), "--only", INVERTER, "--jobs", "1"])
    assert f"process {gone}, which took {lock}, is gone, but processes {holder.pid} still hold the lock" in \
        str(stop.value.code)


# WORKER COUNT

def test_jobs_default_to_the_cores_that_the_process_may_use():
    core = min(os.sched_getaffinity(0))
    for command in ("run", "explain", "wire"):
        shown = subprocess.run([sys.executable, "-m", "jamlimit.cli", command, "--help"], capture_output=True,
                               text=True, preexec_fn=lambda: os.sched_setaffinity(0, {core}))
        assert shown.returncode == 0, shown.stderr
        assert "(default: 1, the cores that this process may use)" in " ".join(shown.stdout.split()), command


@pytest.mark.parametrize("target", ["run", "test"])
def test_make_passes_jobs_to_every_command_that_takes_it(target):
    for jobs, option in (("3", " --jobs 3"), ("", "")):
        shown = subprocess.run(["make", "-n", "-C", str(TESTS.parent), target, f"JOBS={jobs}"],
                               capture_output=True, text=True)
        assert shown.returncode == 0, shown.stderr
        for command in ("run", "explain", "wire", "peer"):
            assert f"jamlimit {command} --set sample{option}" in shown.stdout, (command, shown.stdout)
        assert shown.stdout.count("--jobs") == len(option and "run explain wire peer".split()), shown.stdout
