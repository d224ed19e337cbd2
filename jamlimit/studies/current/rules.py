import math
import re
import tomllib
from pathlib import Path


DENSITY_UNITS = {"mA/um": 1e-3, "mA/\u00b5m": 1e-3, "mA/\u03bcm": 1e-3}     # to A per um of width
RATE_UNITS = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9}


class CurrentError(Exception):
    pass


def rms(square, rate):
    """RMS current at a toggle rate with one rise and one fall a period, from the summed squared integrals."""
    return math.sqrt(rate * square)


# RULE FILE

_HEADER = re.compile(r"^\s*\[\s*([^\[\]]+?)\s*\]")
_ASSIGN = re.compile(r"^\s*((?:[A-Za-z0-9_-]+|\"[^\"]*\"|'[^']*')"
                     r"(?:\s*\.\s*(?:[A-Za-z0-9_-]+|\"[^\"]*\"|'[^']*'))*)\s*=")
_QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*")


def _parts(text):
    return tuple(part.strip().strip("\"'") for part in text.split("."))


def _key_lines(text):
    """Line of each table header and key of a TOML text, by dotted path; the first definition wins."""
    found, table = {}, ()
    for number, line in enumerate(text.splitlines(), 1):
        header = _HEADER.match(line)
        if header:
            table = _parts(header.group(1))
            found.setdefault(table, number)
            continue
        assign = _ASSIGN.match(line)
        if assign:
            found.setdefault(table + _parts(assign.group(1)), number)
    return found


def _line(lines, path):
    while path:
        if path in lines:
            return lines[path]
        path = path[:-1]
    return 1


class _Reader:
    def __init__(self, path, text):
        self.path = path
        self.lines = _key_lines(text)

    def fail(self, key, message):
        raise CurrentError(f"{self.path}:{_line(self.lines, key)}: {message}")

    def known(self, table, allowed, key=()):
        for name in table:
            if name not in allowed:
                self.fail(key + (name,), f"unknown key {'.'.join(key + (name,))}; known here: "
                          + ", ".join(sorted(allowed)))

    def table(self, parent, name, key=()):
        if name not in parent:
            self.fail(key, f"no [{'.'.join(key + (name,))}] table")
        if not isinstance(parent[name], dict):
            self.fail(key + (name,), f"{'.'.join(key + (name,))} is not a table")
        return parent[name]

    def quantity(self, table, key, units):
        dotted = ".".join(key)
        if key[-1] not in table:
            self.fail(key[:-1], f"no {dotted}")
        value = table[key[-1]]
        example = next(iter(units))
        if isinstance(value, bool) or not isinstance(value, (str, int, float)):
            self.fail(key, f"{dotted} must be a number and a unit, as \"1 {example}\"")
        if not isinstance(value, str):
            self.fail(key, f"{dotted} = {value} has no unit; write it as \"{value} {example}\"")
        match = _QUANTITY.fullmatch(value)
        if not match:
            self.fail(key, f"{dotted} = {value!r} is not a number and a unit")
        number, unit = float(match.group(1)), match.group(2)
        if not unit:
            self.fail(key, f"{dotted} = {value!r} has no unit; write it as \"{value.strip()} {example}\"")
        if unit not in units:
            self.fail(key, f"{dotted}: unit {unit!r} is not one of {', '.join(units)}")
        if not (math.isfinite(number) and number > 0):
            self.fail(key, f"{dotted} = {value!r} is not positive")
        return number * units[unit]


def read_rules(path):
    """The group's current-density rule file; every fault names its line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CurrentError(f"cannot read the rule file {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"line (\d+)", str(error))
        raise CurrentError(f"{path}:{found.group(1) if found else 1}: not a TOML file: {error}") from None
    reader = _Reader(path, text)

    reader.known(data, {"toggle_rate", "source", "layers"})
    source = reader.table(data, "source")
    reader.known(source, {"title", "section"}, ("source",))
    for name in ("title", "section"):
        if not isinstance(source.get(name), str) or not source[name].strip():
            reader.fail(("source", name) if name in source else ("source",),
                        f"source.{name} must name the group's document")
    rate = reader.quantity(data, ("toggle_rate",), RATE_UNITS)

    layers = reader.table(data, "layers")
    if not layers:
        reader.fail(("layers",), "no layer is given")
    found = {}
    for name, entry in layers.items():
        key = ("layers", name)
        if not isinstance(entry, dict):
            reader.fail(key, f"layers.{name} is not a table")
        reader.known(entry, {"peak", "rms"}, key)
        found[name] = {"peak": reader.quantity(entry, key + ("peak",), DENSITY_UNITS),
                       "rms": reader.quantity(entry, key + ("rms",), DENSITY_UNITS),
                       "written": {"peak": entry["peak"], "rms": entry["rms"]}, "line": _line(reader.lines, key)}
    return {"file": str(path), "source": {"title": source["title"].strip(), "section": source["section"].strip()},
            "toggle_rate_hz": rate, "toggle_rate": data["toggle_rate"], "layers": found}


def check_layers(cells, rules):
    """Every routing layer that an output pin has shapes on must have limits."""
    used = {}
    for cell in cells:
        for pin, layers in cell["widths"].items():
            for layer, width in layers.items():
                if width["type"] == "ROUTING":
                    used.setdefault(layer, []).append(f"{cell['cell']}/{pin}")
    missing = sorted(set(used) - set(rules["layers"]))
    if missing:
        given = ", ".join(f"{name} (line {entry['line']})" for name, entry in rules["layers"].items())
        raise CurrentError(f"{rules['file']}: no limits for layer " + "; ".join(
            f"{layer}, which {', '.join(used[layer])} use" for layer in missing) + f"; the file gives {given}")
