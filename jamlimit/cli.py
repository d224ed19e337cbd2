import argparse
import json
import shutil
import subprocess
import sys
from concurrent.futures import as_completed
from pathlib import Path

from . import files, flow, liberty, project, records, sets, shipped, stepcheck
from .checks import mapping, paths, report, verdicts
from .studies import current, peer, resistance, wire
from .workers import connect, default_jobs, executor, lock, stopping


ROOT = Path(__file__).resolve().parent.parent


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


def job_line(result, path):
    if result.get("crashed"):
        return f"{result['cell']} {result['corner']}: FAILED, {result['crashed']} ({path})"
    cost = result.get("cost", {})
    return (f"{result['cell']} {result['corner']}: {cost.get('points', 0)} points simulated, "
            f"{cost.get('repeats', 0)} repeats, {cost.get('cached', 0)} cached, "
            f"{cost.get('core_seconds', 0):.1f} core-s, peak session {cost.get('peak_session_kb', 0) / 1024:.1f} MB"
            + (f", {len(result['errors'])} errors" if result["errors"] else "") + f" ({path})")


def characterise(set_name, build, cache, workers, only=None, run="", client=None):
    corners = sets.SET_CORNERS[set_name]
    jobs = [(cell, flavour, corner, str(build), str(cache))
            for cell, flavour in _cells(set_name, only) for corner in corners]
    results = []
    longest_first = sorted(jobs, key=lambda job: sets.CELLS.index(job[0]), reverse=True)
    with stopping(), executor(workers, client) as pool:
        futures = [pool.submit(_job, job) for job in longest_first]
        for future in as_completed(futures):
            result = future.result()
            result["run"] = run
            path = flow.save(result, build / "jobs")
            print(job_line(result, path), flush=True)
            results.append(result)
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


def cmd_run(args):
    cells = _cells(args.set, args.only)
    found = _build(args, ("jobs", "run", *(f"lib/{corner}" for corner in sets.SET_CORNERS[args.set])), cache=True)
    build, cache = found.folder, found.cache
    command = f"jamlimit run --set {args.set}"
    with lock(build):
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
        written, left_out, failed = write_libraries(results, build, command)
        for path in written:
            print(f"wrote {path}")
        for name, reason in left_out.items():
            print(f"left out {name}: {reason}")
        for name, reason in failed.items():
            print(f"FAILED {name}: {reason}; its last good record and library stay, and are refused until it "
                  "runs again")
        if args.only:
            print(f"jamlimit: --only runs part of the set, so the library list {build / 'written.json'} is left "
                  "as it was")
            return 1 if failed else 0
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


# BUILD FOLDER

def _build(args, folders=(), cache=False):
    try:
        return project.build(args.build, getattr(args, "set", "step"), folders, cache)
    except project.ProjectError as error:
        raise SystemExit(f"jamlimit: {error}") from None


def _tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise SystemExit(f"jamlimit: {' and '.join(missing)} not on PATH; nothing was run")


# BUILT RESULTS

def _listed(build):
    """Libraries of the library list, or None where it cannot be read; the commands that need it say so."""
    try:
        written = json.loads((build / "written.json").read_text())["written"]
        return {Path(path) for path in written}
    except (OSError, ValueError, KeyError, TypeError):
        return None


def _check_built(found):
    """Refuse a set with a failed job, a missing job record, a library older than its job record, or a library
    list that disagrees with the libraries; return the job records, each checked against its schema."""
    build, set_name = found.folder, found.set_name
    listed = _listed(build)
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
            elif listed is not None and (library in listed) != library.exists():
                problems.append(f"library {library} is {'missing from' if library in listed else 'not in'} the "
                                f"library list {build / 'written.json'}")
    if problems:
        raise SystemExit("jamlimit: " + "; ".join(problems) + f"; run {found.command('run')} again")
    try:
        return records.read_jobs(build, set_name)
    except records.RecordError as error:
        raise SystemExit(f"jamlimit: {error}; nothing was written, run {found.command('run')} again") from None


def _current(found, names):
    """Stop where a result that the command reads was made from other inputs than the build now holds, or
    where the last attempt to write it failed."""
    problems = [f"{problem}; run {found.command(records.COMMANDS[name])}" for name in names
                if (problem := records.stale(found.folder, found.set_name, name))]
    if problems:
        raise SystemExit("jamlimit: " + "; ".join(problems))


def cmd_report(args):
    found = _build(args, ("reports",))
    build = found.folder
    results = _check_built(found)
    _current(found, ("verdicts.json", "paths.json"))
    runs = sorted({result.get("run") or "an unlabelled run" for result in results})
    timed = _read_json(build / "paths.json", "path result") if (build / "paths.json").exists() else None
    try:
        written = report.read_written(build / "written.json")
        pending = verdicts.read_pending(ROOT / "signoff" / "pending")
        own = verdicts.tally(verdicts.load(build / "verdicts.json"), pending, args.set, written["left_out"])
        rows, pictures = report.write_reports(results, build / "reports", "; ".join(runs),
                                              found.root / "signoff" / args.set, written, own, timed)
    except (report.ReportError, verdicts.VerdictError) as error:
        raise SystemExit(f"jamlimit: {error}")
    for row in rows:
        print(f"{row['cell']}/{row['pin']}: derived {row['derived']:.4g}, shipped {row['shipped']:.4g} "
              f"({row['difference_pct']:+.1f} %){' finding' if row['finding'] else ''}; receiver-limited load "
              f"{row['receiver_load']:.4g} at {row['receiver_max_transition']:g}")
    print(f"reports in {build / 'reports'} ({len(pictures)} histograms)")
    return 0


def cmd_map(args):
    _tools("yosys")
    found = _build(args, ("mapping",))
    build = found.folder
    _check_built(found)
    read = records.inputs(build, args.set, "mapping.json")
    mapped = []
    for corner in sets.SET_CORNERS[args.set]:
        for flavour in sorted({flavour for _, flavour in sets.SETS[args.set]}):
            libs = records.flavour_libraries(build, corner, flavour)
            result = mapping.check_mapping([str(path) for path in libs], build / "mapping" / f"{flavour}.{corner}")
            result.update(flavour=flavour, corner=corner, libraries=[str(path) for path in libs])
            print(f"mapping {flavour} {corner}: {'pass' if result['passed'] else 'FAIL'} ({result['method']}) "
                  f"{result['message']}")
            mapped.append(result)
    if not all(record["ran"] for record in mapped):
        path = records.fail(build, "mapping.json", found.command("map"),
                            "; ".join(record["message"] for record in mapped if not record["ran"]))
        print(f"jamlimit: Yosys did not run to its end, so the last mapping result stays and {path} is written")
        return 1
    files.write_file(build / "mapping.json", json.dumps(mapped, indent=1, default=str))
    records.tie(build, "mapping.json", read)
    # A mapping that ran and failed is an own verdict, which jamlimit verdicts judges against signoff/pending
    failed = [f"{record['flavour']} {record['corner']}" for record in mapped if not record["passed"]]
    if failed:
        print(f"jamlimit: mapping fails for {', '.join(failed)}; jamlimit verdicts judges it against signoff/pending")
    return 0


def _typical(set_name, study):
    """The studies run at the typical corner only; a set built without it has nothing for them."""
    if not set(sets.STUDY_CORNERS) & set(sets.SET_CORNERS[set_name]):
        raise SystemExit(f"jamlimit: the {study} runs at {', '.join(sets.STUDY_CORNERS)}, which the {set_name} set "
                         "does not build")


def cmd_paths(args):
    _typical(args.set, "path study")
    _tools("sta", "ngspice")
    found = _build(args, ("paths", "reports"), cache=True)
    _check_built(found)
    read = records.inputs(found.folder, args.set, "paths.json")
    try:
        passed = paths.judge.run_set(found.folder, found.cache, run=run_label(found.command("paths")))
    except paths.definitions.PathError as error:
        records.fail(found.folder, "paths.json", found.command("paths"), error)
        raise SystemExit(f"jamlimit: {error}")
    records.tie(found.folder, "paths.json", read)
    return passed


def cmd_explain(args):
    _typical(args.set, "series-resistance study")
    _tools("ngspice")
    found = _build(args, ("run", "reports"), cache=True)
    build = found.folder
    results = [result for result in _check_built(found)
               if "limits" in result and result["corner"] in sets.STUDY_CORNERS]
    read = records.inputs(build, args.set, "resistance.json")
    longest_first = sorted(results, key=lambda result: sets.CELLS.index(result["base"]), reverse=True)
    jobs = [(result, str(build), str(found.cache)) for result in longest_first]
    with lock(build), stopping(), executor(args.jobs) as pool:
        studied = list(pool.map(resistance.study.study_job, jobs))
    order = [result["cell"] for result in results]
    studied.sort(key=lambda record: order.index(record["cell"]))
    path = resistance.report.write(studied, build, run_label(found.command("explain")))
    records.tie(build, "resistance.json", read)
    for record in studied:
        counted = resistance.prediction.counts([record])
        print(f"{record['cell']} {record['corner']}: {counted['hold']} hold, {counted['miss']} miss, "
              f"{counted['unresolved']} unresolved, {counted['failed']} failed; {resistance.report.cost_line(record)}")
        for problem in resistance.report.undecided(record):
            print(f"  FAIL {problem}")
    print(f"resistance records in {path}, report in {build / 'reports' / 'resistance.md'}")
    return 1 if any(resistance.report.undecided(record) for record in studied) else 0


def _read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"jamlimit: cannot read {what} {path}: {error}")


def cmd_verdicts(args):
    found = _build(args)
    build = found.folder
    results = _check_built(found)
    _current(found, records.STUDIES)
    try:
        rows = verdicts.read_pending(ROOT / "signoff" / "pending")
    except verdicts.VerdictError as error:
        raise SystemExit(f"jamlimit: {error}") from None
    read = records.inputs(build, args.set, "verdicts.json")
    written = _read_json(build / "written.json", "library list") if (build / "written.json").exists() else \
        {"written": [], "left_out": {r["cell"]: "the run wrote no library list" for r in results}}
    mapped = _read_json(build / "mapping.json", "mapping result") if (build / "mapping.json").exists() else \
        [{"flavour": "*", "corner": "*", "passed": False, "message": "the mapping check did not run"}]
    timed = _read_json(build / "paths.json", "path result") if (build / "paths.json").exists() else None
    study = None
    if (build / "resistance.json").exists():
        try:
            study = resistance.report.load(build / "resistance.json")
        except resistance.prediction.ResistanceError as error:
            raise SystemExit(f"jamlimit: {error}")
    studied = _read_json(build / "wire.json", "wire study") if (build / "wire.json").exists() else None
    if set(sets.STUDY_CORNERS) & set(sets.SET_CORNERS[args.set]):
        try:
            output_current = current.study.load(build / "current.json") if (build / "current.json").exists() else None
        except current.rules.CurrentError as error:
            raise SystemExit(f"jamlimit: {error}")
        try:
            compared = peer.study.load(build / "peer.json")
        except peer.attempts.PeerError as error:
            raise SystemExit(f"jamlimit: {error}")
        items = verdicts.collect(results, written, mapped, timed, study, wire=studied, output_current=output_current,
                                 compared=compared, set_name=args.set)
    else:
        print(f"jamlimit: the resistance, path, wire, current and CharLib studies run on sets built at "
              f"{', '.join(sets.STUDY_CORNERS)}, which the {args.set} set is not, so they give no verdict here")
        items = verdicts.collect(results, written, mapped, studies=False)
    path = verdicts.write(items, build / "verdicts.json")
    records.tie(build, "verdicts.json", read)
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
    _typical(args.set, "wire study")
    _tools("ngspice", "sta")
    found = _build(args, ("wire", "reports"), cache=True)
    build = found.folder
    _check_built(found)
    read = records.inputs(build, args.set, "wire.json")
    try:
        with stopping():
            record = wire.study.run_set(args.set, build, found.cache, args.jobs, run_label(found.command("wire")),
                                        executor=executor)
    except (wire.formula.WireError, paths.definitions.PathError) as error:
        records.fail(build, "wire.json", found.command("wire"), error)
        raise SystemExit(f"jamlimit: {error}")
    records.tie(build, "wire.json", read)
    for line in wire.report.summary_lines(record):
        print(line)
    print(f"wire report in {build / 'reports' / 'wire.md'}")
    unfinished = wire.report.unfinished(record)
    for text in unfinished:
        print(f"jamlimit: wire study incomplete: {text}")
    return 1 if unfinished else 0


def cmd_current(args):
    found = _build(args, ("reports",))
    build = found.folder
    _check_built(found)
    read = records.inputs(build, args.set, "current.json")
    command = found.command("current") + (f" --rules {args.rules}" if args.rules else "")
    try:
        record = current.study.run_set(args.set, build, args.rules, run_label(command))
    except current.rules.CurrentError as error:
        raise SystemExit(f"jamlimit: {error}")
    records.tie(build, "current.json", read)
    for line in current.report.summary_lines(record):
        print(line)
    print(f"current records in {build / 'current.json'}, report in {build / 'reports' / 'current.md'}")
    unfinished = current.report.unfinished(record)
    for text in unfinished:
        print(f"jamlimit: current study incomplete: {text}")
    return 1 if unfinished else 0


def cmd_peer(args):
    found = _build(args, ("run", "reports"), cache=True)
    build = found.folder
    results = _check_built(found)
    read = records.inputs(build, args.set, "peer.json")
    try:
        chosen = peer.study.chosen(args.set, results)
    except peer.attempts.PeerError as error:
        raise SystemExit(f"jamlimit: {error}")
    jobs = [(result, str(build), str(found.cache)) for result in chosen]
    with lock(build), stopping(), executor(args.jobs) as pool:
        studied = list(pool.map(peer.study.study_job, jobs))
    study = peer.study.write(studied, build, args.set, run_label(found.command("peer")))
    records.tie(build, "peer.json", read)
    for line in peer.report.summary_lines(study):
        print(line)
    print(f"CharLib record in {build / 'peer.json'}, report in {build / 'reports' / 'peer.md'}")
    return 0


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


def cmd_check_step(args):
    return stepcheck.main([] if args.build is None else ["--build", str(args.build)])


# COMMAND LINE

# name, handler, help, and the options it takes; the text of --jobs says what one worker runs
COMMANDS = (
    ("run", cmd_run, "characterise, fit, limit and write a cell set",
     {"--set": None, "--jobs": "worker processes, each running one ngspice at a time", "--only": None,
      "--scheduler": None}),
    ("map", cmd_map, "map a small design with the written libraries", {"--set": None}),
    ("verdicts", cmd_verdicts, "collect own checks and judge them against signoff/pending", {"--set": None}),
    ("report", cmd_report, "write findings, model summary and histograms", {"--set": None}),
    ("paths", cmd_paths, "time the fixed paths in OpenSTA against ngspice", {"--set": None}),
    ("explain", cmd_explain, "series source resistance study of a built set",
     {"--set": None, "--jobs": "worker processes, one cell each"}),
    ("wire", cmd_wire, "Sakurai's formula against a ladder, the cells' prediction and the longest wire under "
     "max_transition", {"--set": None, "--jobs": "worker processes, each running one ngspice at a time"}),
    ("current", cmd_current, "peak and RMS output current over the grid, judged against the group's "
     "current-density rule file", {"--set": None, "--rules": None}),
    ("peer", cmd_peer, "run CharLib on the set's cells and compare its tables with ours",
     {"--set": None, "--jobs": "cells studied at once, each running one simulator"}),
    ("check-step", cmd_check_step, "the deck's time step against a tight reference on a fixed set of arcs (about "
     "20 core-minutes)", {}),
)


OPTIONS = {
    "--set": {"default": "sample", "choices": sorted(sets.SETS), "help": "cell set (default: %(default)s)"},
    "--only": {"type": _names, "help": "comma-separated full cell names of the set, while working"},
    "--scheduler": {"help": "address of a Dask scheduler whose workers share the build folder (default: a local "
                            "process pool)"},
    "--rules": {"type": Path, "help": "the group's current-density rule file (TOML); without one the check is "
                                      "recorded as not run"},
    "--build": {"type": Path, "help": "folder of the set folders and the simulation cache (default: build/ of the "
                                      "jamlimit checkout that the command runs in)"},
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jamlimit")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler, text, options in COMMANDS:
        sub = commands.add_parser(name, help=text)
        for option, jobs in {**options, "--build": None}.items():
            if option == "--jobs":
                sub.add_argument(option, type=_workers, default=default_jobs(),
                                 help=f"{jobs} (default: %(default)s, the cores that this process may use)")
            else:
                sub.add_argument(option, **OPTIONS[option])
        sub.set_defaults(handler=handler)
    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
