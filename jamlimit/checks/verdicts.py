import fnmatch
import json
import math
import statistics
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import limits, sets
from ..files import write_file
from ..studies import current, peer, resistance
from . import report

OWN = "jamlimit"
KIT_MEDIAN_PCT = 25.0
UNSEEN_MEDIAN_PCT = 25.0

# Parts of the specification that this release does not build yet. Each yields a failing
# item, so that its pending row covers something and is dropped once the part lands.
NOT_BUILT = {
    "seq:constraints": "setup, hold and pulse width of the flip-flops are not written yet",
}

ACCURACY = ("model_kit", "unseen", "paths")


class VerdictError(Exception):
    pass


@dataclass
class Item:
    key: str
    passed: bool
    detail: str
    figure: float | None = None
    bound: float | None = None


def _limits_items(result):
    items = []
    for pin, record in result.get("limits", {}).items():
        key = f"{OWN}:limits:{result['cell']}/{result['corner']}/{pin}"
        if "error" in record:
            items.append(Item(key, False, record["error"]))
            continue
        verification = record["verification"]
        items.append(Item(key, verification["passed"],
                          f"max_capacitance {record['max_capacitance']:.4g} ({record['limiting']}), direct run "
                          f"{verification['limiting_transition']} against max_transition {record['max_transition']:g}"
                          f" ({record['source']}): {verification['detail']}",
                          verification["error_pct"], 5.0))
    return items


def _receiver_items(result):
    items = []
    for pin, record in result.get("limits", {}).items():
        run = record.get("receiver_limit", {}).get("direct_run")
        if run is None:
            continue
        items.append(Item(f"{OWN}:receiver:{result['cell']}/{result['corner']}/{pin}", run["passed"],
                          f"receiver-limited load {record['receiver_limit']['load']:.4g}, direct run "
                          f"{run['transition']} against {record['receiver_limit']['max_transition']:g}: "
                          f"{run['detail']}", run["error_pct"], 5.0))
    return items


def _unseen_items(result):
    items = []
    for state in result.get("states", []):
        for name, errors in state.get("unseen", {}).items():
            key = f"{OWN}:unseen:{result['cell']}/{result['corner']}/{state['state']}/{name}"
            if not errors:
                items.append(Item(key, False, "no refinement midpoint inside the base grid"))
                continue
            median = statistics.median(errors)
            items.append(Item(key, median <= UNSEEN_MEDIAN_PCT,
                              f"median drive-model error on {len(errors)} refinement midpoints inside the base "
                              f"grid, worst {max(errors):.1f} %; an own gate, since the tables written there are "
                              "held by the refine check", median, UNSEEN_MEDIAN_PCT))
    return items


def kit_median_items(results):
    """Median of the fitted model against the kit's tables, per flavour and corner."""
    pooled = {}
    for result in results:
        group = pooled.setdefault((result["flavour"], result["corner"]), {"errors": [], "missing": []})
        for state in result.get("states", []):
            if "against_kit" not in state:
                group["missing"].append(f"{result['cell']} {state['state']}")
                continue
            for errors in state["against_kit"].values():
                group["errors"] += errors
        if "states" not in result:
            group["missing"].append(result["cell"])
    items = []
    for (flavour, corner), group in sorted(pooled.items()):
        key = f"{OWN}:model_kit:{flavour}/{corner}"
        if group["missing"] or not group["errors"]:
            items.append(Item(key, False, f"no model against the kit for {', '.join(group['missing']) or 'any arc'}"))
            continue
        median = statistics.median(group["errors"])
        items.append(Item(key, median <= KIT_MEDIAN_PCT, f"median over {len(group['errors'])} kit grid points",
                          median, KIT_MEDIAN_PCT))
    return items


def job_items(result):
    key = f"{OWN}:characterise:{result['cell']}/{result['corner']}"
    items = [Item(key, not result.get("errors"), "; ".join(result.get("errors", [])) or "complete")]
    for state in result.get("states", []):
        if state.get("misses"):
            worst = state["misses"][0]
            items.append(Item(f"{OWN}:refine:{result['cell']}/{result['corner']}/{state['state']}", False,
                              f"{len(state['misses'])} midpoints still miss after {state['rounds']} rounds, worst "
                              f"{worst['table']} {worst['error_pct']:.1f} %", worst["error_pct"], 2.5))
    return (items + _limits_items(result) + _receiver_items(result) + _unseen_items(result)
            + _other_load_items(result))


def _other_load_items(result):
    record = result.get("other_loads")
    if not record:
        return []
    key = f"{OWN}:other_load:{result['cell']}/{result['corner']}"
    worst, where = 0.0, "none"
    for check in record["checks"]:
        for name, item in check["errors"].items():
            share = 100.0 * abs(item["error"]) / abs(item["table"])
            if not item["passed"] and share > worst:
                worst, where = share, f"{check['state']} {name} with the other outputs at {check['other_load']:.4g}"
        if check["limit"] and not check["limit"]["passed"]:
            share = 100.0 * (check["limit"]["transition"] / check["limit"]["max_transition"] - 1)
            if share > worst:
                worst, where = share, f"{check['state']} transition at its limit, others at {check['other_load']:.4g}"
    failed = sum(not check["passed"] for check in record["checks"])
    unmeasured = [f"{check['state']}: {check['failed']}" for check in record["checks"] if "failed" in check]
    detail = (f"{failed} of {len(record['checks'])} runs miss; worst {worst:.1f} % ({where})"
              + "".join(f"; {text}" for text in unmeasured + record["problems"]))
    return [Item(key, record["passed"], detail, worst, 5.0)]


def _case_text(case, value):
    where = f"{case['pin']} {case['edge']} at {case['load']:.4g} fF, drop {value['fraction']:g} ({value['ohms']:.4g} ohm)"
    if value["result"] == "unresolved":
        return f"{where}: unresolved, measured {value['measured']:.2f} ps"
    share = resistance.prediction.error_share(value)
    return (f"{where}: predicted {value['predicted']:.2f} ps, measured {value['measured']:.2f} ps, error "
            f"{value['error']:+.2f} ps ({share:+.1f} %); {resistance.report.beside(value)}")


def resistance_items(results, study):
    """The series-resistance study per cell: that it ran on the current job record and decided everything,
    its cases against the judge, and the answer for each finding. A missing record fails."""
    cells = {} if study is None else study.get("cells", {})
    items = []
    for result in results:
        tail = f"{result['cell']}/{result['corner']}"
        record = cells.get(tail)
        run_key = f"{OWN}:resistance_run:{tail}"
        if record is None:
            items.append(Item(run_key, False, "no record of the series-resistance study (jamlimit explain)"))
            continue
        if record.get("digest") != resistance.prediction.digest(result):
            items.append(Item(run_key, False, "the series-resistance study ran on an older job record; run "
                              "jamlimit explain again"))
            continue
        problems = resistance.report.undecided(record)
        found = resistance.prediction.counts([record])
        items.append(Item(run_key, not problems, "; ".join(problems) or
                          f"{sum(found.values())} cases and {len(record['findings'])} findings decided"))
        listed = resistance.report.misses(record)
        shares = [abs(resistance.prediction.error_share(value)) for _, value in listed if value["result"] == "miss"]
        shares = [share for share in shares if math.isfinite(share)]
        summary = (f"{found['hold']} hold, {found['miss']} miss, {found['unresolved']} unresolved, "
                   f"{found['failed']} failed")
        items.append(Item(f"{OWN}:resistance:{tail}", not listed and not problems,
                          "; ".join([summary] + [_case_text(case, value) for case, value in listed]),
                          max(shares) if shares else None, resistance.prediction.BOUND_PCT))
        for finding in record["findings"]:
            items.append(Item(f"{OWN}:resistance_finding:{tail}/{finding['pin']}", finding["decided"],
                              finding["answer"]))
    return items


def path_items(timed):
    """The timed-path gate: one item per judged path and input edge, and one for its coverage."""
    if timed is None:
        return [Item(f"{OWN}:paths:run", False, "the timed-path check did not run")]
    items = []
    for record in timed["records"]:
        if not record["judged"]:
            continue
        what = "over-limit case" if record["over_limit"] else "path"
        error = "no error" if record["error_pct"] is None else f"{record['error_pct']:+.1f} %"
        items.append(Item(f"{OWN}:paths:{record['name']}/{record['edge']}", record["passed"],
                          f"{what}: OpenSTA against ngspice {error}" + "".join(f"; {text}" for text in record["messages"]),
                          None if record["error_pct"] is None else abs(record["error_pct"]),
                          None if record["over_limit"] else 10.0))
    items.append(Item(f"{OWN}:paths:coverage", not timed["problems"],
                      "; ".join(timed["problems"]) or "every written cell drives and receives on a judged path"))
    return items


def wire_items(study, set_name):
    """The wire study: the formula grid, and per cell, output pin and layer the longest wire's direct run and
    its SPEF; a missing record, cell, pin or layer is a failing item."""
    if study is None:
        return [Item(f"{OWN}:wire:run", False, "the wire study did not run")]
    if study.get("set") != set_name:
        return [Item(f"{OWN}:wire:run", False, f"the wire record is of the {study.get('set')} set")]
    grid = study["formula"]
    summary = grid.get("summary")
    detail = "; ".join(grid.get("failures", [])) or "complete"
    if summary:
        detail = (f"worst {summary['worst_pct']:+.2f} %, median {summary['median_pct']:+.2f} % over "
                  f"{summary['count']} points, reported beside the thesis's 1.1 % and not gated; {detail}")
    items = [Item(f"{OWN}:wire:formula", bool(grid.get("complete")), detail,
                  None if not summary else abs(summary["worst_pct"]))]
    records = {record["cell"]: record for record in study["cells"]}
    for cell, flavour in sets.SETS[set_name]:
        name = sets.full_name(cell, flavour)
        for corner in sets.STUDY_CORNERS:
            key = f"{OWN}:wire:{name}/{corner}"
            record = records.get(name)
            if record is None or "error" in record or not record.get("pins"):
                items.append(Item(key, False, "no wire record" if record is None else
                                  record.get("error", record.get("not_studied", "no output pin studied"))))
                continue
            for pin, entry in sorted(record["pins"].items()):
                if "error" in entry:
                    items.append(Item(f"{key}/{pin}", False, entry["error"]))
                    continue
                rows = entry.get("comparison", [])
                failed = [row for row in rows if "failed" in row]
                wanted = 2 * len(study["layers"]) * len(study["lengths"])
                items.append(Item(f"{key}/{pin}/compare", not failed and len(rows) == wanted,
                                  f"{len(rows) - len(failed)} of {wanted} cell runs into the ladder measured; "
                                  "reported, not gated"))
                for layer in study["layers"]:
                    found = entry.get("longest", {}).get(layer)
                    if found is None:
                        items.append(Item(f"{key}/{pin}/{layer}", False, "no longest wire"))
                        continue
                    length = "" if found.get("length") is None else f"{found['length']:.4g} um: "
                    error = found.get("error_pct")
                    items.append(Item(f"{key}/{pin}/{layer}", bool(found.get("passed")), length + found["detail"],
                                      None if error is None else abs(error), limits.BOUND_PCT))
                    spef = found.get("spef")
                    if spef and spef.get("judged"):
                        items.append(Item(f"{key}/{pin}/{layer}/spef", bool(spef["passed"]), spef["detail"]))
    return items


def current_items(results, study, set_name):
    """The output-current study: per cell that it ran on the current job record and measured every point,
    whether the group's rule file was supplied, and per pin and layer the judged density."""
    if study is None or study.get("set") != set_name:
        return [Item(f"{OWN}:current:run", False, "the output-current study did not run (jamlimit current)"
                     if study is None else f"the current record is of the {study.get('set')} set")]
    cells = {f"{cell['cell']}/{cell['corner']}": cell for cell in study["cells"]}
    items = []
    for result in results:
        tail = f"{result['cell']}/{result['corner']}"
        record = cells.get(tail)
        key = f"{OWN}:current_run:{tail}"
        if record is None:
            items.append(Item(key, False, "no record of the output-current study"))
            continue
        if record.get("digest") != current.study.digest(result):
            items.append(Item(key, False, "the output-current study ran on an older job record"))
            continue
        points = sum(entry["points"] for entry in record["pins"].values())
        items.append(Item(key, not record["problems"], "; ".join(record["problems"]) or
                          f"{points} points with both edges' currents over {len(record['pins'])} output pins"))
        for pin, rows in record.get("judged", {}).items():
            for row in rows:
                if not row["judged"]:
                    continue
                if "peak" not in row:
                    items.append(Item(f"{OWN}:current:{tail}/{pin}/{row['layer']}", False, row["detail"]))
                    continue
                items.append(Item(f"{OWN}:current:{tail}/{pin}/{row['layer']}", row["passed"],
                                  f"width {row['width_um']:g} um: peak {row['peak'] * 1e3:.4g} mA against "
                                  f"{row['peak_limit'] * 1e3:.4g} mA, RMS {row['rms'] * 1e3:.4g} mA against "
                                  f"{row['rms_limit'] * 1e3:.4g} mA, RMS limit held up to "
                                  f"{row['highest_rate_hz'] / 1e9:.4g} GHz", row["share_pct"], 100.0))
    rules = study["rules"]
    if rules is None:
        items.append(Item(f"{OWN}:current:rule_file", False, "no current-density rule file was supplied by the "
                          "group, so the output-current check was not run"))
    else:
        items.append(Item(f"{OWN}:current:rule_file", True, f"judged against {rules['file']} "
                          f"({rules['source']['title']}, section {rules['source']['section']})"))
    return items


def peer_items(study, results, set_name):
    """The CharLib comparison: that it ran on the current job record of every cell of its scope, and then its
    outcome, which fails with CharLib's own error where CharLib could not finish."""
    run_key = f"{OWN}:peer_run:charlib"
    if study is None:
        return [Item(run_key, False, "no record of the CharLib comparison (jamlimit peer)")]
    if study.get("set") != set_name:
        return [Item(run_key, False, f"the CharLib record is of the {study.get('set')} set")]
    wanted = peer.study.scope(set_name)
    problems, records = [], []
    for result in results:
        if result["cell"] not in wanted:
            continue
        tail = f"{result['cell']}/{result['corner']}"
        record = study["cells"].get(tail)
        if record is None:
            problems.append(f"no CharLib record of {tail}")
        elif record.get("digest") != peer.study.digest(result):
            problems.append(f"the CharLib record of {tail} is of an older job record")
        else:
            records.append((tail, record))
    if problems or not records:
        return [Item(run_key, False, "; ".join(problems) or "no cell of the scope has a job record")]
    items = [Item(run_key, True, f"{len(records)} cells studied on their current job records")]
    failed = [f"{tail}: {peer.report.failure_text(record)}" for tail, record in records if not record["passed"]]
    if failed:
        items.append(Item(f"{OWN}:peer:charlib", False, "; ".join(failed)))
        return items
    worst = max(abs(row["worst_pct"]) for _, record in records for row in record["comparison"]["rows"]
                if row["points"])
    outside = sum(len(row["outside"]) for _, record in records for row in record["comparison"]["rows"]
                  if row["points"])
    points = sum(peer.comparison.compared_points(record["comparison"]) for _, record in records)
    items.append(Item(f"{OWN}:peer:charlib", True, f"{points} like points compared, {outside} outside "
                      f"{peer.comparison.BOUND_PCT:g} % and {peer.comparison.BOUND_PS:g} ps; reported, not gated",
                      worst))
    return items


def collect(results, written, mapping, timed=None, study=None, studies=True, wire=None, output_current=None,
            compared=None, set_name=None):
    """Every own verdict of a set; studies is false for a set built without the typical corner, where no study
    runs. The study records are those of the path bench, the series resistance, the wire, the output current
    and CharLib, each None where it has none."""
    typical = [result for result in results if result["corner"] in sets.STUDY_CORNERS]
    items = path_items(timed) + resistance_items(typical, study) if studies else []
    for result in results:
        items += job_items(result)
    items += kit_median_items(results)
    for job, reason in written["left_out"].items():
        items.append(Item(f"{OWN}:library:{job}", False, f"left out of the library: {reason}"))
    for record in mapping:
        items.append(Item(f"{OWN}:mapping:{record['flavour']}/{record['corner']}", record["passed"],
                          record["message"]))
    for row in report.findings([result for result in results if "limits" in result]):
        items.append(Item(f"{OWN}:finding:{row['cell']}/{row['corner']}/{row['pin']}", True,
                          ("finding: " if row["finding"] else "no finding: ")
                          + f"derived {row['derived']:.4g} against shipped {row['shipped']:.4g}, limited by "
                          f"{row['state']} {row['edge']} at {row['max_transition']:g} ({row['source']}); "
                          f"receiver-limited load {row['receiver_load']:.4g} at {row['receiver_max_transition']:g}",
                          row["difference_pct"], report.FINDING_PCT))
    for part, reason in NOT_BUILT.items():
        items.append(Item(f"{OWN}:{part}", False, f"not built: {reason}"))
    if studies:
        items += wire_items(wire, set_name) + current_items(results, output_current, set_name)
        items += peer_items(compared, results, set_name)
    return items


# PENDING LIST

def read_pending(path):
    try:
        content = Path(path).read_text()
    except OSError as error:
        raise VerdictError(f"cannot read the pending list {path}: {error}") from None
    rows = []
    for number, line in enumerate(content.splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise VerdictError(f"{path}:{number}: a row is KEY and a reason: {line!r}")
        rows.append((parts[0], parts[1], number))
    return rows


def row_cells(key):
    """Cells of the library whose names the first part of an own row's subject matches; empty where it names
    no cell (a flavour, a corner, a path or a part not built)."""
    subject = key.split(":", 2)[2] if key.count(":") >= 2 else ""
    first = subject.split("/")[0]
    return [name for name in (sets.full_name(cell, flavour) for cell, flavour in sets.SETS["library"])
            if fnmatch.fnmatchcase(name, first)]


STUDY_CHECKS = ("paths", "resistance", "resistance_run", "resistance_finding", "wire", "current", "current_run",
                "peer", "peer_run")


def row_corner(key):
    """Corner that an own row's subject names after its cell, or None."""
    subject = key.split(":", 2)[2] if key.count(":") >= 2 else ""
    parts = subject.split("/")
    return parts[1] if len(parts) > 1 and parts[1] in sets.CORNERS else None


def in_set(key, set_name):
    """Whether an own row is judged on a set. A row that names cells is judged only where the set holds one of
    them, at the corner that the row names, so that a row of a library-only cell or corner neither covers nor
    misses anything on the sample; a row of a study is judged only on sets that the studies run on."""
    if set_name not in sets.SETS:
        raise VerdictError(f"no set {set_name!r}")
    built = sets.SET_CORNERS[set_name]
    check = key.split(":")[1] if ":" in key else ""
    if check in STUDY_CHECKS and not set(sets.STUDY_CORNERS) & set(built):
        return False
    corner = row_corner(key)
    if corner is not None and corner not in built:
        return False
    named = row_cells(key)
    members = {sets.full_name(cell, flavour) for cell, flavour in sets.SETS[set_name]}
    return not named or any(name in members for name in named)


def judge(items, rows, set_name, left_out=()):
    """Return the problems: own failures no row covers, own rows covering nothing, accuracy rows, left-out cells."""
    problems = []
    own_rows = [(key, reason, number) for key, reason, number in rows if key.startswith(f"{OWN}:")]
    for key, _, number in own_rows:
        check = key.split(":")[1]
        if check in ACCURACY:
            problems.append(f"pending row {number} ({key}) stands on an accuracy gate")
    own_rows = [row for row in own_rows if in_set(row[0], set_name)]
    for item in items:
        if item.passed:
            continue
        check = item.key.split(":")[1]
        covered = [key for key, _, _ in own_rows if fnmatch.fnmatchcase(item.key, key)]
        if check in ACCURACY:
            problems.append(f"accuracy gate missed: {item.key}: {item.detail}")
        elif not covered:
            problems.append(f"failure without a pending row: {item.key}: {item.detail}")
    for key, _, number in own_rows:
        if not any(not item.passed and fnmatch.fnmatchcase(item.key, key) for item in items):
            problems.append(f"pending row {number} ({key}) covers nothing")
    for job in left_out:
        name, _, corner = job.partition("/")
        if corner not in sets.SET_CORNERS[set_name]:
            problems.append(f"left-out entry {job} names no corner of the {set_name} set")
            continue
        key = f"{set_name}:liberty:{name}/{corner}/present"
        if not any(fnmatch.fnmatchcase(key, row) for row, _, _ in rows):
            problems.append(f"{name} is left out of the {corner} library but {key} is not pending")
    return problems


@dataclass
class Tally:
    passed: int
    failed: int
    pending: int          # failed, under an own pending row, not an accuracy gate
    problems: list


def tally(items, rows, set_name, left_out=()):
    """Own verdicts counted as judge sees them: pass, fail under a pending row, and problems."""
    if not items:
        raise VerdictError("no own verdicts to count")
    own_rows = [key for key, _, _ in rows if key.startswith(f"{OWN}:") and in_set(key, set_name)]
    failed = [item for item in items if not item.passed]
    pending = [item for item in failed if item.key.split(":")[1] not in ACCURACY
               and any(fnmatch.fnmatchcase(item.key, row) for row in own_rows)]
    return Tally(len(items) - len(failed), len(failed), len(pending), judge(items, rows, set_name, left_out))


def write(items, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_file(path, json.dumps([asdict(item) for item in items], indent=1))
    return path


def load(path):
    try:
        items = [Item(**record) for record in json.loads(Path(path).read_text())]
    except (OSError, ValueError, TypeError) as error:
        raise VerdictError(f"cannot read verdicts {path}: {error}") from None
    if not items:
        raise VerdictError(f"cannot read verdicts {path}: it holds none")
    for item in items:
        if not (isinstance(item.key, str) and item.key.startswith(f"{OWN}:") and isinstance(item.passed, bool)):
            raise VerdictError(f"cannot read verdicts {path}: garbled item {item}")
    return items
