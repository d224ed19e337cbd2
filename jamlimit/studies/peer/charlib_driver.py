import argparse
import json
import os
import re
import resource
import sys
import time
import traceback
from importlib import metadata
from pathlib import Path

# This file runs under the Python of .venv-charlib, where jamlimit is not installed, so it imports nothing of
# ours. CharLib is left as published: PySpice's analyses are only counted and ngspice's lines kept.

PACKAGES = ("charlib", "PySpice", "numpy", "liberty-parser", "matplotlib")
ANALYSES = ("operating_point", "dc", "ac", "transient")
TAIL_LINES = 12
VALUE_LINE = re.compile(r"^stdout\s+\S+\s+[-+0-9.e]+\s*$")
MEASURE_LINE = re.compile(r"^stdout\s+(\w+)\s+=\s+\S+")


class CountLimit(Exception):
    pass


def versions():
    found = {}
    for name in PACKAGES:
        try:
            found[name] = metadata.version(name)
        except metadata.PackageNotFoundError:
            found[name] = None
    return found


def _frames(error):
    """The innermost frame of CharLib and the innermost frame of all, each as package/file:line in function."""
    frames = traceback.extract_tb(error.__traceback__)

    def text(frame):
        parts = Path(frame.filename).parts
        for package in ("charlib", "PySpice"):
            if package in parts:
                return f"{'/'.join(parts[parts.index(package):])}:{frame.lineno} in {frame.name}"
        return f"{Path(frame.filename).name}:{frame.lineno} in {frame.name}"

    own = [frame for frame in frames if "charlib" in Path(frame.filename).parts]
    return (text(own[-1]) if own else None), (text(frames[-1]) if frames else None)


def _count(counts, limit):
    """Wrap PySpice's analyses so that each start and each return is counted; past the limit the next start
    raises, so that a run can never start more simulations than its grid needs."""
    from PySpice.Spice.Simulation import CircuitSimulator

    for name in ANALYSES:
        original = getattr(CircuitSimulator, name)

        def wrapped(self, *args, _original=original, _name=name, **kwargs):
            if counts["started"] >= limit:
                raise CountLimit(f"CharLib asked for simulation {counts['started'] + 1}, more than the {limit} "
                                 "that its grid needs")
            counts["started"] += 1
            counts["by_analysis"][_name] = counts["by_analysis"].get(_name, 0) + 1
            analysis = _original(self, *args, **kwargs)
            counts["returned"] += 1
            return analysis

        setattr(CircuitSimulator, name, wrapped)


def _keep_messages(log):
    """Copy every line that the shared ngspice library prints into log (the library's own callback)."""
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared

    original = NgSpiceShared.send_char

    def send_char(self, message, ngspice_id):
        log.write(message + "\n")
        log.flush()
        return original(self, message, ngspice_id)

    NgSpiceShared.send_char = send_char


def _shared_version():
    try:
        from PySpice.Spice.NgSpice.Shared import NgSpiceShared
    except ImportError:
        return None
    instance = NgSpiceShared._instances.get(0)
    return None if instance is None else instance._ngspice_version


def _messages(path):
    """ngspice's lines, less the operating-point listing of node and branch values."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return []
    return [line.rstrip() for line in lines if line.strip() and not VALUE_LINE.match(line)]


def cpu_seconds():
    """User and system time of this process and its finished children: the shared library runs inside it,
    ngspice -s in children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder holding config.yml and .spiceinit")
    parser.add_argument("--limit", type=int, required=True, help="most simulations CharLib may start")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    os.chdir(folder)
    os.environ.setdefault("MPLBACKEND", "Agg")

    record = {"versions": versions(), "python": sys.version.split()[0], "limit": args.limit}
    counts = {"started": 0, "returned": 0, "by_analysis": {}}
    log_path = folder / "ngspice-shared.txt"
    started = time.monotonic()
    running, cpu = None, cpu_seconds()
    try:
        with open(log_path, "w") as log:
            _count(counts, args.limit)
            _keep_messages(log)
            from charlib.characterizer import run
            running, cpu = time.monotonic(), cpu_seconds()
            run.run_charlib(argparse.Namespace(library=".", debug=False, multithreaded=False, comparewith=""))
        written = sorted(str(path) for path in (folder / "results").glob("*.lib"))
        record.update(outcome="wrote" if written else "failed", liberty=written,
                      error=None if written else "CharLib ended without writing a Liberty file", where=None,
                      innermost=None)
    except (Exception, SystemExit) as error:
        (folder / "traceback.txt").write_text("".join(traceback.format_exception(error)))
        where, innermost = _frames(error)
        record.update(outcome="failed", liberty=[], error=f"{type(error).__name__}: {error}".strip(),
                      where=where, innermost=innermost)
    messages = _messages(log_path)
    measures = {}
    for line in messages:
        match = MEASURE_LINE.match(line)
        if match:
            measures[match.group(1)] = measures.get(match.group(1), 0) + 1
    ended = time.monotonic()
    record.update(wall_seconds=ended - (running or started), import_seconds=(running or ended) - started,
                  core_seconds=cpu_seconds() - cpu,
                  simulations=counts, shared_ngspice=_shared_version(),
                  printed_measures=measures, ngspice_tail=messages[-TAIL_LINES:])
    (folder / "attempt.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
