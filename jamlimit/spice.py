import ctypes
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import kit, sets

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
PROGRESS_EVERY = 50


class SpiceError(Exception):
    pass


class CacheError(SpiceError):
    pass


@dataclass
class Point:
    """One rendered deck: its text is the cache key, its control lines run in a session."""
    name: str
    deck: str            # whole rendered deck, runnable on its own
    params: dict         # .param values that alterparam sets in a session
    control: list        # control lines of this point, measures echoed as JLM
    measures: list       # names expected back
    includes: list       # files whose hashes enter the key


@dataclass
class Result:
    values: dict
    failed: list
    cached: bool = False
    repeat: bool = False     # written by this process earlier in the run


@dataclass
class SessionCost:
    points: int = 0
    cached: int = 0          # records from an earlier run
    repeats: int = 0         # records written earlier in this run
    core_seconds: float = 0.0
    peak_kb: int = 0
    logs: list = field(default_factory=list)

    def add(self, other):
        self.points += other.points
        self.cached += other.cached
        self.repeats += other.repeats
        self.core_seconds += other.core_seconds
        self.peak_kb = max(self.peak_kb, other.peak_kb)
        self.logs += other.logs


# TEMPLATES

def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template missing: {path}")
    return Template(path.read_text())


def render(name, **values):
    try:
        return template(name).substitute(**values)
    except KeyError as missing:
        raise SpiceError(f"deck {name}: no value for {missing}") from None


def number(value):
    return f"{value:.6g}"


# PROCESS LIFETIME

PR_SET_PDEATHSIG = 1
_libc = ctypes.CDLL(None, use_errno=True)


def end_with_parent(parent):
    """Have the kernel kill this process when its parent ends, and end now if the parent has ended already.
    The kernel acts when the parent's thread that started this process ends, so that thread must be the one
    that waits for it."""
    unused = ctypes.c_ulong(0)
    if _libc.prctl(PR_SET_PDEATHSIG, ctypes.c_ulong(signal.SIGKILL), unused, unused, unused) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl PR_SET_PDEATHSIG: {os.strerror(number)}")
    if os.getppid() != parent:
        os._exit(1)


# CACHE

VERSION_GUARD = 30   # seconds for ngspice -v, a hang guard only

_version = None


def ngspice_version():
    global _version
    if _version is None:
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        try:
            out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                 timeout=VERSION_GUARD).stdout
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice -v gave no version within {VERSION_GUARD} s, so it is taken as hung") \
                from None
        match = re.search(r"ngspice-(\S+)", out)
        if not match:
            raise SpiceError(f"cannot read the ngspice version from: {out.strip()[:200]}")
        _version = match.group(1)
    return _version


_hashes = {}


def _file_hash(path):
    path = Path(path)
    stamp = (str(path), path.stat().st_mtime_ns, path.stat().st_size)
    if stamp not in _hashes:
        _hashes[stamp] = kit.file_hash(path)
    return _hashes[stamp]


INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\"\s]+)", re.IGNORECASE | re.MULTILINE)


def cache_key(point):
    """SHA-256 of the deck with each include path replaced by the file's content hash, of the content hashes
    of every include (the OSDI library is loaded by .spiceinit, not the deck) and of the ngspice version. The
    key holds no path, so a clone in another folder finds the same records."""
    hashes = {}
    for path in point.includes:
        content = _file_hash(path)
        hashes[str(path)] = content
        hashes[str(Path(path).resolve())] = content
    deck = point.deck
    for path in sorted(hashes, key=len, reverse=True):
        deck = deck.replace(path, hashes[path])

    # Refuse a deck that still names a file, whose content would then not be in the key
    for match in INCLUDE.finditer(deck):
        if match.group(2) not in hashes.values():
            raise SpiceError(f"{point.name}: deck includes {match.group(2)}, which is not among its hashed files")
    if f"{ROOT}/" in deck:
        raise SpiceError(f"{point.name}: deck names a path inside {ROOT}")

    digest = hashlib.sha256()
    digest.update(deck.encode())
    for content in sorted(set(hashes.values())):
        digest.update(content.encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


_written = set()     # record paths that this process wrote


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        # A garbled record is kept for a look and never simulated over, so the message asks for its deletion
        try:
            record = json.loads(path.read_text())
        except ValueError as error:
            raise CacheError(f"garbled cache record {path}: {error}; delete it and run again") from None
        problem = _record_problem(record, key)
        if problem:
            raise CacheError(f"garbled cache record {path}: {problem}; delete it and run again")
        values = {name: float(value) for name, value in record["values"].items()}
        return Result(values, list(record["failed"]), cached=True, repeat=path in _written)

    def put(self, key, result):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        record = {"key": key, "values": result.values, "failed": result.failed}
        # A temporary name per process, so that two runs writing one record never share a half-written file
        temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
        temporary.write_text(json.dumps(record, allow_nan=False))
        temporary.replace(path)
        _written.add(path)


def _finite(value):
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def _record_problem(record, key):
    if not isinstance(record, dict):
        return f"a {type(record).__name__}, not an object"
    if set(record) != {"key", "values", "failed"}:
        return f"fields {sorted(record)}"
    if record["key"] != key:
        return "key differs from file name"
    values, failed = record["values"], record["failed"]
    if not isinstance(values, dict):
        return "values are not an object"
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not _finite(value):
            return f"value of {name} is {value!r:.40}"
    if not isinstance(failed, list) or not all(isinstance(name, str) for name in failed):
        return "failed is not a list of names"
    if set(failed) & set(values):
        return f"{sorted(set(failed) & set(values))} both failed and measured"
    return None


# SESSIONS

def _netlist_part(deck):
    head, _, _ = deck.partition(".control")
    return head


def _shared_part(deck):
    """The netlist without its title and .param lines, which alterparam may change."""
    lines = _netlist_part(deck).split("\n")[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".param"))


def session_deck(points, title):
    if not points:
        raise SpiceError("empty session")
    shared = _shared_part(points[0].deck)
    for point in points[1:]:
        if _shared_part(point.deck) != shared:
            raise SpiceError(f"{point.name} differs from {points[0].name} in more than its parameters")
    lines = [f"* jamlimit session: {title}", _netlist_part(points[0].deck).split("\n", 1)[1].rstrip(), ".control",
             "set noaskquit"]
    for index, point in enumerate(points):
        lines.append(f"echo \"JLPOINT {index}\"")
        for name, value in point.params.items():
            lines.append(f"alterparam {name}={value}")
        lines.append("reset")
        lines += point.control
        lines.append("destroy all")
    lines += ["rusage space", "echo \"JLEND\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class SessionLog:
    """Reads a session log as it grows. A point is finished once the next JLPOINT line or JLEND follows its
    measures; a point, measure or end marker that the session did not ask for is an error naming the log."""

    def __init__(self, points, log):
        self.points = points
        self.log = log
        self.results = [None] * len(points)
        self.current = None
        self.values = {}
        self.named = set()
        self.ended = False
        self.partial = ""

    def feed(self, text, final=False):
        """Take the next piece of the log; return the indices of the points that it finished."""
        lines = (self.partial + text).split("\n")
        self.partial = "" if final else lines.pop()
        finished = []
        for line in lines:
            finished += self._line(line)
        return finished

    def _refuse(self, problem):
        raise SpiceError(f"{problem}; log {self.log}")

    def _close(self):
        if self.current is None:
            return []
        expected = self.points[self.current].measures
        failed = [name for name in expected if name not in self.values]
        self.results[self.current] = Result({name: self.values[name] for name in expected if name in self.values},
                                            failed)
        return [self.current]

    def _line(self, line):
        if line.startswith("JLPOINT "):
            if self.ended:
                self._refuse(f"point line after JLEND: {line}")
            words = line.split()
            if len(words) != 2 or not words[1].isdigit():
                self._refuse(f"garbled point line: {line}")
            index = int(words[1])
            if index >= len(self.points):
                self._refuse(f"point {index} was not asked for ({len(self.points)} points)")
            if index == self.current or self.results[index] is not None:
                self._refuse(f"point {index} appears twice")
            following = 0 if self.current is None else self.current + 1
            if index != following:
                self._refuse(f"point {index} where point {following} was due")
            finished = self._close()
            self.current = index
            self.values = {}
            self.named = set()
            return finished

        if line.startswith("JLM "):
            if self.ended:
                self._refuse(f"measure after JLEND: {line}")
            if self.current is None:
                if len(self.points) != 1:
                    self._refuse(f"measure outside a point: {line}")
                self.current = 0
            words = line.split()
            if len(words) < 2 or words[1] not in self.points[self.current].measures:
                self._refuse(f"measure not asked for in point {self.current}: {line}")
            if words[1] in self.named:
                self._refuse(f"second value of {words[1]} in point {self.current}: {line}")
            self.named.add(words[1])
            if len(words) == 3:
                try:
                    value = float(words[2])
                except ValueError:
                    return []
                if math.isfinite(value):
                    self.values[words[1]] = value
            return []

        if line.strip() == "JLEND":
            if self.ended:
                self._refuse("second JLEND")
            self.ended = True
            return self._close()
        return []


def parse_output(text, points, log):
    """Return one Result per point and whether the log ended; a point that no JLPOINT line or JLEND closed
    is None."""
    reader = SessionLog(points, log)
    reader.feed(text, final=True)
    return reader.results, reader.ended


def _high_water_kb(pid):
    """Peak resident memory of the running ngspice image, sampled while it runs. ru_maxrss is no use
    here, because it also counts the forked Python worker before its exec."""
    try:
        with open(f"/proc/{pid}/status") as status:
            for line in status:
                if line.startswith("VmHWM:"):
                    return int(line.split()[1])
    except (OSError, ValueError, IndexError):
        pass
    return 0


def _core_seconds(pid):
    """User and system time of a child that has not been reaped yet."""
    with open(f"/proc/{pid}/stat") as stat:
        fields = stat.read().rpartition(")")[2].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def progress_line(title, corner, done, planned, core_seconds):
    cell, _, what = title.partition(" ")
    try:
        cell, flavour = sets.split_name(cell)
    except ValueError:
        flavour = "-"
    return f"{cell} {flavour} {corner or '-'} {what}: {done} of {planned} points, {core_seconds:.1f} core-s"


def run_session(points, folder, title, store=None, corner=None):
    """One ngspice process for all points; returns results and its cost. Each point goes to store as soon as
    the log shows it finished, so a session killed part way keeps the points it finished."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.write_spiceinit(folder)
    deck = folder / "session.sp"
    log = folder / "session.log"
    if len(points) == 1 and not points[0].params:
        deck.write_text(points[0].deck)
    else:
        deck.write_text(session_deck(points, title))
    reader = SessionLog(points, log)
    done = 0

    def take(finished, core_seconds):
        nonlocal done
        for index in finished:
            if store:
                store(index, reader.results[index])
            done += 1
            if done % PROGRESS_EVERY == 0 and done < len(points):
                print(progress_line(title, corner, done, len(points), core_seconds()), flush=True)

    # No time-out, because ngspice bounds every analysis by its own counts. It ends with the process that
    # started it.
    worker = os.getpid()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, preexec_fn=lambda: end_with_parent(worker))
    peak_kb = 0
    with open(log, errors="replace") as follow:
        try:
            while True:
                peak_kb = max(peak_kb, _high_water_kb(process.pid))
                take(reader.feed(follow.read()), lambda: _core_seconds(process.pid))
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                time.sleep(0.05)
        except BaseException:
            process.kill()
            process.returncode = os.waitstatus_to_exitcode(os.wait4(process.pid, 0)[1])
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        core_seconds = usage.ru_utime + usage.ru_stime
        take(reader.feed(follow.read(), final=True), lambda: core_seconds)

    # The last line waits for the exit, so that it carries the session's own cost
    if done == len(points) >= PROGRESS_EVERY:
        print(progress_line(title, corner, done, len(points), core_seconds), flush=True)

    cost = SessionCost(points=len(points), core_seconds=core_seconds, peak_kb=peak_kb, logs=[str(log)])
    reported = re.findall(r"Maximum ngspice program size =\s*([0-9.]+)\s*MB", log.read_text(errors="replace"))
    if reported:
        cost.peak_kb = max(cost.peak_kb, int(float(reported[-1]) * 1024))
    if process.returncode != 0 or not reader.ended:
        raise SpiceError(f"ngspice session crashed (exit {process.returncode}); log {log}")
    if any(result is None for result in reader.results):
        raise SpiceError(f"ngspice session skipped points; log {log}")
    return reader.results, cost


def simulate(points, folder, cache, title, corner=None):
    """Run the points that the cache does not hold; each result is cached as soon as its point finishes,
    failed ones too."""
    keys = [cache_key(point) for point in points]
    results = [cache.get(key) for key in keys]
    missing = [index for index, result in enumerate(results) if result is None]
    repeats = sum(1 for result in results if result is not None and result.repeat)
    cost = SessionCost(cached=len(points) - len(missing) - repeats, repeats=repeats)
    if missing:
        def store(index, result):
            cache.put(keys[missing[index]], result)

        fresh, run_cost = run_session([points[index] for index in missing], folder, title, store=store,
                                      corner=corner)
        cost.add(run_cost)
        for index, result in zip(missing, fresh):
            results[index] = result
    return results, cost
