import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

from . import sets
from .files import write_file


class RecordError(Exception):
    pass


# SCHEMA

@dataclass(frozen=True)
class Nullable:
    schema: object


@dataclass(frozen=True)
class Each:
    schema: object       # the value of every key of an object


@dataclass(frozen=True)
class Tagged:
    key: str             # the form is chosen by whether the object holds this key
    present: object
    absent: object


# A dict is an object with those keys, where a trailing ? marks an optional one. A one-item list is a list of
# such items, and a type is a leaf, with float for any number.
FIT = {"kind": str, "edge": str, "intercept": float, "slope": float, "voltage": float, "isat": float,
       "residual_rms": float, "residual_max_pct": float, "points": int, "r_t": float}

STATE = {"state": str, "output": str, "related": str, "sides": Each(int), "sense": str, "when": Nullable(str),
         "slews": [float], "loads": [float], "rounds": int, "failures": Each(str),
         "misses": [{"error_pct": float, "cell": [int], "table": str}], "tables?": Each([[float]]),
         "fits": Each(FIT), "against_kit?": Each([float]), "unseen?": Each([float]),
         "unseen_beyond_base?": Each([float])}

VERIFICATION = {"passed": bool, "limiting_transition": Nullable(float), "error": Nullable(float),
                "error_pct": Nullable(float), "worst_other_excess": Nullable(float), "detail": str,
                "transitions": Each(Nullable(float))}

RECEIVER = {"max_transition": float, "pin": str, "load": float, "limiting": str, "same_as_max_capacitance": bool,
            "direct_run?": {"passed": bool, "transition": Nullable(float), "error_pct": Nullable(float),
                            "detail": str}}

LIMIT = Tagged("error", {"pin": str, "error": str},
               {"pin": str, "max_transition": float, "source": str, "slew": float,
                "shipped_max_capacitance": Nullable(float), "first": Each(Nullable(float)),
                "second": Each(Nullable(float)), "max_capacitance": float, "limiting": str, "first_estimate": float,
                "first_error_pct": float, "verification": VERIFICATION, "receiver_limit": RECEIVER})

OTHER_LOADS = {"checks": [{"state": str, "other_load": float, "slew": float, "load": float,
                           "errors": Each({"table": float, "run": float, "error": float, "passed": bool}),
                           "limit": Nullable({"load": float, "transition": float, "max_transition": float,
                                              "passed": bool}),
                           "passed": bool, "failed?": str}],
               "problems": [str], "passed": bool}

CAPACITANCE = {"rise": float, "fall": float, "rise_swing": float, "rise_threshold": float, "fall_swing": float,
               "fall_threshold": float, "miss?": str, "clock?": bool, "held?": str, "slew?": float, "load?": float}

JOB = {"cell": str, "base": str, "flavour": str, "corner": str, "shipped": str, "netlist": str, "errors": [str],
       "isat": Each(Each(float)), "limits": Each(LIMIT), "other_loads?": OTHER_LOADS,
       "least_input_capacitance?": float, "final_pass": str, "states": [STATE], "capacitance": Each(CAPACITANCE),
       "cost": Each(float), "run?": str}

KINDS = {str: "a text", int: "a whole number", float: "a number", bool: "true or false", dict: "an object",
         list: "a list", type(None): "null"}


def _kind(value):
    return KINDS.get(type(value), type(value).__name__)


def _leaf(value, kind):
    if isinstance(value, bool):
        return kind is bool
    if kind is float:
        return isinstance(value, (int, float))
    return isinstance(value, kind)


def _problem(value, schema, where):
    """(where, what is wrong) of the first departure from schema, or None."""
    if isinstance(schema, Nullable):
        return None if value is None else _problem(value, schema.schema, where)
    if isinstance(schema, Tagged):
        return _problem(value, schema.present if isinstance(value, dict) and schema.key in value else schema.absent,
                        where)
    if isinstance(schema, (dict, Each)):
        if not isinstance(value, dict):
            return where, f"is {_kind(value)}, not an object"
        if isinstance(schema, Each):
            fields = [(key, schema.schema) for key in value]
        else:
            fields = []
            for name, inner in schema.items():
                key = name.rstrip("?")
                if key in value:
                    fields.append((key, inner))
                elif not name.endswith("?"):
                    return f"{where}.{key}".lstrip("."), "is missing"
        for key, inner in fields:
            found = _problem(value[key], inner, f"{where}.{key}".lstrip("."))
            if found:
                return found
        return None
    if isinstance(schema, list):
        if not isinstance(value, list):
            return where, f"is {_kind(value)}, not a list"
        for index, item in enumerate(value):
            found = _problem(item, schema[0], f"{where}[{index}]")
            if found:
                return found
        return None
    if not _leaf(value, schema):
        return where, f"is {_kind(value)}, not {KINDS[schema]}"
    return None


def check_job(record, path, cell=None, corner=None):
    found = _problem(record, JOB, "")
    if found:
        where, what = found
        raise RecordError(f"job record {path}: {'key ' + where if where else 'the record'} {what}")
    for key, wanted in (("cell", cell), ("corner", corner)):
        if wanted is not None and record[key] != wanted:
            raise RecordError(f"job record {path}: key {key} is {record[key]!r}, not {wanted!r} as its name says")
    return record


def job_path(folder, name, corner):
    return Path(folder) / "jobs" / f"{name}.{corner}.json"


def read_job(path, cell=None, corner=None):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read the job record {path}: {error}") from None
    return check_job(record, path, cell, corner)


def read_jobs(folder, set_name):
    """Every job record of a set, in set order, each checked against the schema."""
    return [read_job(job_path(folder, sets.full_name(cell, flavour), corner), sets.full_name(cell, flavour), corner)
            for cell, flavour in sets.SETS[set_name] for corner in sets.SET_CORNERS[set_name]]


# DIGESTS

BOOKKEEPING = ("cost", "run")   # change on a rerun from the cache while the results stay the same


def job_digest(record):
    kept = {key: value for key, value in record.items() if key not in BOOKKEEPING}
    return hashlib.sha256(json.dumps(kept, sort_keys=True, default=str).encode()).hexdigest()


def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        return None


# RESULT TIES

# Result files of the later commands, each tied by a file beside it to the content of what it read
COMMANDS = {"resistance.json": "explain", "mapping.json": "map", "paths.json": "paths", "wire.json": "wire",
            "current.json": "current", "peer.json": "peer", "verdicts.json": "verdicts"}
STUDIES = ("mapping.json", "paths.json", "resistance.json", "wire.json", "current.json", "peer.json")
READS = {"resistance.json": ("jobs",), "mapping.json": ("libraries",), "paths.json": ("written",),
         "wire.json": ("jobs", "written"), "current.json": ("jobs",), "peer.json": ("jobs",),
         "verdicts.json": ("jobs", "written", "studies")}


def tie_path(folder, name):
    return Path(folder) / f"{Path(name).stem}.inputs.json"


def failure_path(folder, name):
    return Path(folder) / f"{Path(name).stem}.failed.json"


def flavour_libraries(folder, corner, flavour):
    """The libraries that jamlimit map reads for one flavour."""
    return sorted((Path(folder) / "lib" / corner).glob(f"*_ASAP7_75t_{flavour}.lib"))


def _relative(folder, path):
    path = Path(path)
    return str(path.relative_to(folder)) if path.is_relative_to(folder) else str(path)


def _jobs(folder, set_name):
    found = {}
    for cell, flavour in sets.SETS[set_name]:
        for corner in sets.SET_CORNERS[set_name]:
            path = job_path(folder, sets.full_name(cell, flavour), corner)
            found[_relative(folder, path)] = job_digest(read_job(path)) if path.exists() else None
    return found


def _written(folder, set_name):
    path = Path(folder) / "written.json"
    found = {"written.json": file_digest(path)}
    try:
        listed = json.loads(path.read_text())["written"]
    except (OSError, ValueError, KeyError, TypeError):
        return found
    if not isinstance(listed, list):
        return found
    for library in listed:
        found[_relative(folder, library)] = file_digest(library)
    return found


def _libraries(folder, set_name):
    return {_relative(folder, path): file_digest(path) for corner in sets.SET_CORNERS[set_name]
            for flavour in sorted({flavour for _, flavour in sets.SETS[set_name]})
            for path in flavour_libraries(folder, corner, flavour)}


def _studies(folder, set_name):
    found = {}
    for name in STUDIES:
        found[name] = file_digest(Path(folder) / name)
        found[failure_path(folder, name).name] = file_digest(failure_path(folder, name))
    return found


PARTS = {"jobs": _jobs, "written": _written, "libraries": _libraries, "studies": _studies}


def inputs(folder, set_name, name):
    """Content digest of everything the command that writes name reads, by path under the set folder."""
    found = {}
    for part in READS[name]:
        found.update(PARTS[part](Path(folder), set_name))
    return found


def tie(folder, name, read):
    """Tie a result file that has just been written to the inputs read before its command started, and clear
    the failure of an earlier attempt."""
    folder = Path(folder)
    write_file(tie_path(folder, name), json.dumps({"result": file_digest(folder / name), "inputs": read},
                                                   indent=1, sort_keys=True))
    failure_path(folder, name).unlink(missing_ok=True)


def fail(folder, name, command, error):
    """A failed attempt, written beside the last good result, which stays."""
    return write_file(failure_path(folder, name), json.dumps({"command": command, "error": str(error)}, indent=1))


def stale(folder, set_name, name):
    """Why the result name is not the one its command would write now, or None; a missing one is not stale."""
    folder = Path(folder)
    result, tied, failed = folder / name, tie_path(folder, name), failure_path(folder, name)
    if failed.exists():
        return f"the last attempt to write {result} failed ({failed})"
    if not result.exists():
        return None
    try:
        record = json.loads(tied.read_text())
        made_from, digest = record["inputs"], record["result"]
        if not isinstance(made_from, dict):
            raise TypeError("inputs is not an object")
    except (OSError, ValueError, KeyError, TypeError):
        return f"{result} has no readable record of its inputs ({tied})"
    if digest != file_digest(result):
        return f"{result} was changed after its inputs were recorded in {tied}"
    now = inputs(folder, set_name, name)
    changed = sorted(key for key in now.keys() | made_from.keys() if now.get(key) != made_from.get(key))
    if changed:
        more = f" and {len(changed) - 1} more" if len(changed) > 1 else ""
        return f"{result} was made from other inputs ({changed[0]}{more})"
    return None
