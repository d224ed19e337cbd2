import argparse
import fcntl
import json
import multiprocessing
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager
from pathlib import Path

from . import files, flow, liberty, mapping, paths, report, resistance, sets, shipped, stepcheck, verdicts, wire

ROOT = Path(__file__).resolve().parent.parent
STOP_POLLS = 50   # of 0.1 s, for stopped workers to end before their groups are killed
CONNECT_TIMEOUT = "10s"   # to reach a Dask scheduler


def _job(args):
    cell, flavour, corner, build, cache = args
    try:
        return flow.run_job(cell, flavour, corner, build, cache)
    except Exception as error:  # a crashed job is reported by name, never dropped
        return {"cell": sets.full_name(cell, flavour), "base": cell, "flavour": flavour, "corner": corner,
                "crashed": f"{type(error).__name__}: {error}", "errors": [f"crash: {error}"]}


def _cells(set_name, only=None):
    cells = [(cell, flavour) for cell, flavour in sets.SETS[set_name]
             if not only or sets.full_name(cell, flavour) in only]
    if only and len(cells) != len(only):
        raise SystemExit(f"jamlimit: --only names cells outside the {set_name} set: {sorted(only)}")
    return cells


# WORKERS

def _worker_start():
    # Each worker leads its own process group, which its ngspice sessions join, so that one signal to the
    # group stops both; the parent's handlers are not the worker's
    os.setpgid(0, 0)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def _stop(number, frame):
    workers = multiprocessing.active_children()
    for worker in workers:
        try:
            os.killpg(worker.pid, signal.SIGTERM)
        except ProcessLookupError:
            worker.terminate()   # forked but not yet leading its group
    for _ in range(STOP_POLLS):
        if not any(worker.is_alive() for worker in workers):
            break
        time.sleep(0.1)
    for worker in workers:
        try:
            os.killpg(worker.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    print(f"jamlimit: stopped by {signal.Signals(number).name}; {len(workers)} workers and their ngspice ended",
          file=sys.stderr, flush=True)
    os._exit(128 + number)


def job_line(result, path):
    if result.get("crashed"):
        return f"{result['cell']} {result['corner']}: FAILED, {result['crashed']} ({path})"
    cost = result.get("cost", {})
    return (f"{result['cell']} {result['corner']}: {cost.get('points', 0)} points simulated, "
            f"{cost.get('repeats', 0)} repeats, {cost.get('cached', 0)} cached, "
            f"{cost.get('core_seconds', 0):.1f} core-s, peak session {cost.get('peak_session_kb', 0) / 1024:.1f} MB"
            + (f", {len(result['errors'])} errors" if result["errors"] else "") + f" ({path})")


def connect(scheduler):
    """A Dask client on a running scheduler; one that cannot be reached stops the run before any job."""
    try:
        from distributed import Client
    except ImportError as error:
        raise SystemExit(f"jamlimit: --scheduler needs the distributed package ({error})") from None
    try:
        return Client(scheduler, timeout=CONNECT_TIMEOUT, set_as_default=False)
    except (OSError, TimeoutError, ValueError) as error:
        raise SystemExit(f"jamlimit: cannot reach the Dask scheduler at {scheduler} ({error}); no job started") \
            from None


@contextmanager
def executor(workers, client=None):
    """The local process pool, or the executor of a Dask client whose workers share the build folder."""
    if client is None:
        with ProcessPoolExecutor(max_workers=workers, initializer=_worker_start) as pool:
            yield pool
    else:
        with client.get_executor() as pool:
            yield pool


def characterise(set_name, build, cache, workers, only=None, run="", client=None):
    corners = sets.SET_CORNERS[set_name]
    jobs = [(cell, flavour, corner, str(build), str(cache))
            for cell, flavour in _cells(set_name, only) for corner in corners]
    results = []
    longest_first = sorted(jobs, key=lambda job: sets.CELLS.index(job[0]), reverse=True)
    handlers = {number: signal.getsignal(number) for number in (signal.SIGTERM, signal.SIGINT)}
    with executor(workers, client) as pool:
        for number in handlers:
            signal.signal(number, _stop)
        try:
            futures = [pool.submit(_job, job) for job in longest_first]
            for future in as_completed(futures):
                result = future.result()
                result["run"] = run
                path = flow.save(result, build / "jobs")
                print(job_line(result, path), flush=True)
                results.append(result)
        finally:
            for number, handler in handlers.items():
                signal.signal(number, handler)
    order = [sets.full_name(cell, flavour) for cell, flavour, *_ in jobs]
    return sorted(results, key=lambda result: (order.index(result["cell"]), corners.index(result["corner"])))


def write_libraries(results, build, command):
    written, left_out, failed = [], {}, {}
    for result in results:
        name = result["cell"]
        job = f"{name}/{result['corner']}"
        if result.get("crashed"):
            failed[job] = result["crashed"]
            continue
        lib = shipped.read_cell(result["shipped"], name)
        target = build / "lib" / result["corner"] / f"{name}.lib"
        try:
            misses = report.pin_model_misses(result)
            if misses:
                raise liberty.LibertyError("model against the kit misses on " + ", ".join(
                    f"{pin} (median {median:.1f} % over {report.PIN_MEDIAN_PCT:g} %)" for pin, median in misses.items()))
            with files.replacing(target) as temporary:
                liberty.write(result, lib, temporary, command)
            written.append(str(target))
        except (liberty.LibertyError, report.ReportError) as error:
            left_out[job] = str(error)
            target.unlink(missing_ok=True)
    return written, left_out, failed


# RUN

def _lock(build):
    """Held while a run writes build/<set>, and by its workers; a second run of the set stops at once."""
    build.mkdir(parents=True, exist_ok=True)
    path = build / "run.lock"
    handle = open(path, "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        holder = handle.read().strip() or "unknown"
        handle.close()
        raise SystemExit(f"jamlimit: another jamlimit run of this set holds {path} (process {holder}); "
                         "wait for it to end or stop it") from None
    handle.truncate(0)
    handle.write(f"{os.getpid()}\n")
    handle.flush()
    return handle


def cmd_run(args):
    build = args.build.resolve() / args.set
    cache = args.build.resolve() / "cache"
    command = f"jamlimit run --set {args.set}"
    cells = _cells(args.set, args.only)
    with _lock(build):
        try:
            flow.check_inputs(cells, sets.SET_CORNERS[args.set])
        except flow.InputError as error:
            raise SystemExit(f"jamlimit: {error}; no job started") from None
        client = connect(args.scheduler) if args.scheduler else None
        try:
            results = characterise(args.set, build, cache, args.jobs, args.only, run_label(command), client)
        finally:
            if client is not None:
                client.close()
        crashed = [result["cell"] for result in results if result.get("crashed")]
        if args.only:
            print("jamlimit: --only builds part of the set, so no library list is written")
            return 1 if crashed else 0

        written, left_out, failed = write_libraries(results, build, command)
        for path in written:
            print(f"wrote {path}")
        for name, reason in left_out.items():
            print(f"left out {name}: {reason}")
        for name, reason in failed.items():
            print(f"FAILED {name}: {reason}; its last good record and library stay, and are refused until it "
                  "runs again")
        files.write_file(build / "written.json", json.dumps({"written": written, "left_out": left_out,
                                                             "failed": failed}, indent=1))
        return 1 if failed else 0


def run_label(command):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{command}, outside a git checkout"
    return f"{command} at commit {commit}" + (" with uncommitted changes" if dirty else "")


# BUILT RESULTS

def _check_built(build, set_name):
    """Refuse a set with a failed job, a missing job record, or a library older than its job record."""
    problems = []
    for cell, flavour in sets.SETS[set_name]:
        name = sets.full_name(cell, flavour)
        for corner in sets.SET_CORNERS[set_name]:
            record = build / "jobs" / f"{name}.{corner}.json"
            failed = build / "jobs" / f"{name}.{corner}.failed.json"
            library = build / "lib" / corner / f"{name}.lib"
            if failed.exists():
                problems.append(f"the last job of {name} {corner} failed: {failed}")
            elif not record.exists():
                problems.append(f"no job record {record}")
            elif library.exists() and library.stat().st_mtime_ns < record.stat().st_mtime_ns:
                problems.append(f"library {library} is older than its job record {record}")
    if problems:
        raise SystemExit("jamlimit: " + "; ".join(problems) + f"; run jamlimit run --set {set_name} again")


def _results(build, set_name):
    results = []
    for cell, flavour in sets.SETS[set_name]:
        for corner in sets.SET_CORNERS[set_name]:
            path = build / "jobs" / f"{sets.full_name(cell, flavour)}.{corner}.json"
            if path.exists():
                results.append(_read_json(path, "job result"))
            else:
                results.append({"cell": sets.full_name(cell, flavour), "flavour": flavour, "corner": corner,
                                "errors": [f"no job result {path}"]})
    return results


def cmd_report(args):
    build = ROOT / "build" / args.set
    _check_built(build, args.set)
    results = [result for result in _results(build, args.set) if "states" in result]
    runs = sorted({result.get("run") or "an unlabelled run" for result in results})
    timed = _read_json(build / "paths.json", "path result") if (build / "paths.json").exists() else None
    try:
        written = report.read_written(build / "written.json")
        pending = verdicts.read_pending(ROOT / "signoff" / "pending")
        own = verdicts.tally(verdicts.load(build / "verdicts.json"), pending, args.set, written["left_out"])
        rows, pictures = report.write_reports(results, build / "reports", "; ".join(runs),
                                              ROOT / "build" / "signoff" / args.set, written, own, timed)
    except (report.ReportError, verdicts.VerdictError) as error:
        raise SystemExit(f"jamlimit: {error}")
    for row in rows:
        print(f"{row['cell']}/{row['pin']}: derived {row['derived']:.4g}, shipped {row['shipped']:.4g} "
              f"({row['difference_pct']:+.1f} %){' finding' if row['finding'] else ''}; receiver-limited load "
              f"{row['receiver_load']:.4g} at {row['receiver_max_transition']:g}")
    print(f"reports in {build / 'reports'} ({len(pictures)} histograms)")
    return 0


def cmd_map(args):
    build = ROOT / "build" / args.set
    _check_built(build, args.set)
    records = []
    for corner in sets.SET_CORNERS[args.set]:
        for flavour in sorted({flavour for _, flavour in sets.SETS[args.set]}):
            libs = sorted((build / "lib" / corner).glob(f"*_ASAP7_75t_{flavour}.lib"))
            result = mapping.check_mapping([str(path) for path in libs], build / "mapping" / f"{flavour}.{corner}")
            result.update(flavour=flavour, corner=corner, libraries=[str(path) for path in libs])
            print(f"mapping {flavour} {corner}: {'pass' if result['passed'] else 'FAIL'} ({result['method']}) "
                  f"{result['message']}")
            records.append(result)
    files.write_file(build / "mapping.json", json.dumps(records, indent=1, default=str))
    return 0 if all(record["passed"] for record in records) else 1


def _typical(set_name, study):
    """The studies run at the typical corner only; a set built without it has nothing for them."""
    if not set(sets.STUDY_CORNERS) & set(sets.SET_CORNERS[set_name]):
        raise SystemExit(f"jamlimit: the {study} runs at {', '.join(sets.STUDY_CORNERS)}, which the {set_name} set "
                         "does not build")


def cmd_paths(args):
    _typical(args.set, "path study")
    _check_built(ROOT / "build" / args.set, args.set)
    try:
        return paths.run_set(args.set, run=run_label(f"jamlimit paths --set {args.set}"))
    except paths.PathError as error:
        raise SystemExit(f"jamlimit: {error}")


def cmd_explain(args):
    build = ROOT / "build" / args.set
    _typical(args.set, "series-resistance study")
    _check_built(build, args.set)
    results = [result for result in _results(build, args.set)
               if "limits" in result and result["corner"] in sets.STUDY_CORNERS]
    longest_first = sorted(results, key=lambda result: sets.CELLS.index(result["base"]), reverse=True)
    jobs = [(result, str(build), str(ROOT / "build" / "cache")) for result in longest_first]
    handlers = {number: signal.getsignal(number) for number in (signal.SIGTERM, signal.SIGINT)}
    with _lock(build), executor(args.jobs) as pool:
        for number in handlers:
            signal.signal(number, _stop)
        try:
            records = list(pool.map(resistance.study_job, jobs))
        finally:
            for number, handler in handlers.items():
                signal.signal(number, handler)
    order = [result["cell"] for result in results]
    records.sort(key=lambda record: order.index(record["cell"]))
    path = resistance.write(records, build, run_label(f"jamlimit explain --set {args.set}"))
    for record in records:
        found = resistance.counts([record])
        print(f"{record['cell']} {record['corner']}: {found['hold']} hold, {found['miss']} miss, "
              f"{found['unresolved']} unresolved, {found['failed']} failed; {resistance.cost_line(record)}")
        for problem in resistance.undecided(record):
            print(f"  FAIL {problem}")
    print(f"resistance records in {path}, report in {build / 'reports' / 'resistance.md'}")
    return 1 if any(resistance.undecided(record) for record in records) else 0


def _read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"jamlimit: cannot read {what} {path}: {error}")


def cmd_verdicts(args):
    build = ROOT / "build" / args.set
    _check_built(build, args.set)
    results = _results(build, args.set)
    written = _read_json(build / "written.json", "library list") if (build / "written.json").exists() else \
        {"written": [], "left_out": {r["cell"]: "the run wrote no library list" for r in results}}
    mapped = _read_json(build / "mapping.json", "mapping result") if (build / "mapping.json").exists() else \
        [{"flavour": "*", "corner": "*", "passed": False, "message": "the mapping check did not run"}]
    timed = _read_json(build / "paths.json", "path result") if (build / "paths.json").exists() else None
    study = None
    if (build / "resistance.json").exists():
        try:
            study = resistance.load(build / "resistance.json")
        except resistance.ResistanceError as error:
            raise SystemExit(f"jamlimit: {error}")
    studied = _read_json(build / "wire.json", "wire study") if (build / "wire.json").exists() else None
    if set(sets.STUDY_CORNERS) & set(sets.SET_CORNERS[args.set]):
        items = verdicts.collect(results, written, mapped, timed, study) + verdicts.wire_items(studied, args.set)
    else:
        print(f"jamlimit: the resistance, path and wire studies run at {', '.join(sets.STUDY_CORNERS)}, which the "
              f"{args.set} set does not build, so they give no verdict here")
        items = verdicts.collect(results, written, mapped, studies=False)
    path = verdicts.write(items, build / "verdicts.json")
    rows = verdicts.read_pending(ROOT / "signoff" / "pending")
    problems = verdicts.judge(items, rows, args.set, written["left_out"])
    for item in items:
        state = "pass" if item.passed else "FAIL"
        figure = "" if item.figure is None else f" [{item.figure:.3g}" + (f" / {item.bound:g}]" if item.bound is not None else "]")
        print(f"{state:4} {item.key}{figure} {item.detail}")
    print(f"verdicts written to {path}")
    for problem in problems:
        print(f"jamlimit: {problem}")
    failed = sum(not item.passed for item in items)
    print(f"own checks: {len(items) - failed} pass, {failed} fail (pending rows cover {failed - len([p for p in problems if 'without a pending row' in p or 'accuracy gate missed' in p])}), "
          f"{len(problems)} problems")
    return 1 if problems else 0


def cmd_wire(args):
    build = ROOT / "build" / args.set
    _typical(args.set, "wire study")
    _check_built(build, args.set)
    try:
        record = wire.run_set(args.set, build, ROOT / "build" / "cache", args.jobs,
                              run_label(f"jamlimit wire --set {args.set}"))
    except (wire.WireError, paths.PathError) as error:
        raise SystemExit(f"jamlimit: {error}")
    for line in wire.summary_lines(record):
        print(line)
    print(f"wire report in {build / 'reports' / 'wire.md'}")
    unfinished = wire.unfinished(record)
    for text in unfinished:
        print(f"jamlimit: wire study incomplete: {text}")
    return 1 if unfinished else 0


def _workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers would run nothing; give 1 or more")
    return count


def _names(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"'{text}' holds an empty cell name")
    return set(names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jamlimit")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise, fit, limit and write a cell set")
    run.add_argument("--set", default="sample", choices=sorted(sets.SETS), help="cell set (default: %(default)s)")
    run.add_argument("--jobs", type=_workers, default=os.cpu_count(),
                     help="worker processes, each running one ngspice at a time (default: %(default)s, the cores "
                          "of this machine)")
    run.add_argument("--only", type=_names, help="comma-separated full cell names of the set, while working")
    run.add_argument("--scheduler", help="address of a Dask scheduler whose workers share the build folder "
                     "(default: a local process pool)")
    run.add_argument("--build", type=Path, default=ROOT / "build",
                     help="folder of the set folders and the simulation cache (default: %(default)s)")
    run.set_defaults(handler=cmd_run)
    for name, handler, text in (("map", cmd_map, "map a small design with the written libraries"),
                                ("verdicts", cmd_verdicts, "collect own checks and judge them against signoff/pending"),
                                ("report", cmd_report, "write findings, model summary and histograms"),
                                ("paths", cmd_paths, "time the fixed paths in OpenSTA against ngspice")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--set", default="sample", choices=sorted(sets.SETS), help="cell set (default: %(default)s)")
        sub.set_defaults(handler=handler)
    explain = commands.add_parser("explain", help="series source resistance study of a built set")
    explain.add_argument("--set", default="sample", choices=sorted(sets.SETS), help="cell set (default: %(default)s)")
    explain.add_argument("--jobs", type=_workers, default=os.cpu_count(),
                         help="worker processes, one cell each (default: %(default)s, the cores of this machine)")
    explain.set_defaults(handler=cmd_explain)
    study = commands.add_parser("wire", help="Sakurai's formula against a ladder, the cells' prediction and the "
                                "longest wire under max_transition")
    study.add_argument("--set", default="sample", choices=sorted(sets.SETS), help="cell set (default: %(default)s)")
    study.add_argument("--jobs", type=_workers, default=os.cpu_count(),
                       help="worker processes, each running one ngspice at a time (default: %(default)s)")
    study.set_defaults(handler=cmd_wire)
    step = commands.add_parser("check-step", help="the deck's time step against a tight reference on a fixed "
                               "set of arcs (about 20 core-minutes)")
    step.set_defaults(handler=lambda args: stepcheck.main([]))
    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
