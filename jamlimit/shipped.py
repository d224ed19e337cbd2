import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from jamlimit import shipped_text
from jamlimit.sets import CORNERS, FAMILY, VT
from jamlimit.shipped_text import ShippedError


@dataclass
class Table:
    index_1: list      # input slew, library time unit
    index_2: list      # output load, library capacitance unit
    values: np.ndarray  # len(index_1) x len(index_2)
    line: int = 0


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    sdf_cond: str | None
    tables: dict        # cell_rise, cell_fall, rise_transition, fall_transition -> Table
    line: int = 0


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None
    max_transition: float | None
    max_transition_source: str | None   # "pin" or "default_max_transition"
    max_capacitance: float | None
    capacitance: float | None
    arcs: list = field(default_factory=list)
    line: int = 0


@dataclass
class Header:
    library: str
    units: dict          # time, capacitance, voltage, current, resistance -> (scale to SI, text)
    thresholds: dict     # input_threshold_pct_rise ... slew_upper_threshold_pct_fall -> float
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_max_transition: float
    operating_conditions: str
    driver_waveform: dict  # name, index_1 (slews), index_2 (normalised voltage), values
    text: str            # header text as sliced, for writing through
    lines: dict = field(default_factory=dict)
    operating_point: dict = field(default_factory=dict)  # name, process, temperature, voltage
    defaulted: list = field(default_factory=list)        # filled from Liberty defaults


@dataclass
class ShippedCell:
    path: str
    cell: str
    header: Header
    area: float
    pg_pins: dict        # name -> pg_type
    pins: dict           # name -> Pin
    line: int = 0

    def inputs(self):
        return [p for p in self.pins.values() if p.direction == "input"]

    def outputs(self):
        return [p for p in self.pins.values() if p.direction == "output"]


# LIBRARY LOOKUP

def lib_dir(kit):
    if kit != "asap7":
        raise ShippedError(f"no shipped Liberty known for kit '{kit}'")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ShippedError("FLOW_HOME is not set, cannot find the asap7 Liberty folder")
    folder = Path(home) / "platforms" / "asap7" / "lib" / "NLDM"
    if not folder.is_dir():
        raise ShippedError(f"FLOW_HOME={home} holds no asap7 platform: {folder} does not exist")
    return folder


def shipped_path(lib_dir, cell, flavour, corner):
    if cell not in FAMILY:
        raise ShippedError(f"cell '{cell}' has no Liberty family in jamlimit.sets")
    if flavour not in VT:
        raise ShippedError(f"flavour '{flavour}' is not one of {sorted(VT)}")
    if corner not in CORNERS:
        raise ShippedError(f"corner '{corner}' is not one of {CORNERS}")

    folder = Path(lib_dir)
    if not folder.is_dir():
        raise ShippedError(f"Liberty folder {folder} does not exist")

    pattern = f"asap7sc7p5t_{FAMILY[cell]}_{VT[flavour]}_{corner.upper()}_nldm_*.lib"
    matches = sorted(folder.glob(pattern)) + sorted(folder.glob(pattern + ".gz"))

    # A dated name may be a link to a later release, so names are compared by the file they reach
    files = {}
    for match in matches:
        files.setdefault(match.resolve(), []).append(match.name)
    if len(files) == 1:
        return next(iter(files))

    if files:
        names = ["=".join(names) for names in files.values()]
        raise ShippedError(f"{folder}: {len(files)} files match {pattern}[.gz]: {', '.join(names)}")
    family = sorted(p.name for p in folder.glob(f"asap7sc7p5t_{FAMILY[cell]}_*"))
    raise ShippedError(f"{folder}: no file matches {pattern}[.gz]; "
                       f"files of the family: {', '.join(family) or 'none'}")


# VALUES

def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _float(value, where):
    try:
        return float(_text(value))
    except (TypeError, ValueError):
        raise ShippedError(f"{where}: '{_text(value)}' is not a number") from None


def _floats(items, where):
    joined = ",".join(_text(item) for item in items)
    fields = [f for f in re.split(r"[,\s]+", joined.replace("\\", " ")) if f]
    if not fields:
        raise ShippedError(f"{where}: empty list")
    try:
        return [float(f) for f in fields]
    except ValueError:
        raise ShippedError(f"{where}: '{joined}' is not a list of numbers") from None


def _one(group, name, where):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise ShippedError(f"{where}: {name} is given {len(values)} times")
    return values[0] if values else None


def _required(group, name, where):
    value = _one(group, name, where)
    if value is None:
        raise ShippedError(f"{where}: missing {name}")
    return value


# UNITS

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_UNITS = {  # kind -> attribute, base unit
    "time": ("time_unit", "s"),
    "capacitance": ("capacitive_load_unit", "f"),
    "voltage": ("voltage_unit", "v"),
    "current": ("current_unit", "a"),
    "resistance": ("pulling_resistance_unit", "ohm"),
}


def _unit(value, attribute, base, where):
    if isinstance(value, list):
        if len(value) != 2:
            raise ShippedError(f"{where}: {attribute} must be (multiplier, unit)")
        text = f"{_text(value[0])},{_text(value[1])}"
        number, unit = _text(value[0]), _text(value[1]).strip()
    else:
        text = _text(value)
        match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*", text)
        if not match:
            raise ShippedError(f"{where}: {attribute} '{text}' is not a unit")
        number, unit = match.group(1) or "1", match.group(2)

    if not unit.lower().endswith(base) or unit[:len(unit) - len(base)] not in _PREFIX:
        raise ShippedError(f"{where}: {attribute} '{text}' is not a known unit")
    try:
        multiplier = float(number)
    except ValueError:
        raise ShippedError(f"{where}: {attribute} '{text}' has no valid multiplier") from None
    return multiplier * _PREFIX[unit[:len(unit) - len(base)]], text


# HEADER

# Liberty defaults for these thresholds apply when the library leaves them out
_THRESHOLD_DEFAULTS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}


def _table(group, templates, where, name=None):
    where = f"{where} {name or group.group_name}"
    template = templates.get(group.args[0]) if group.args else None
    if group.args and group.args[0] not in templates and group.args[0] != "scalar":
        raise ShippedError(f"{where}: template {group.args[0]} is not in the header")

    indices = []
    for key in ("index_1", "index_2"):
        own = _one(group, key, where)
        if own is None and template is not None:
            own = _one(template, key, where)
        if own is None:
            raise ShippedError(f"{where}: missing {key} (neither in the table nor in its template)")
        indices.append(_floats(own, f"{where} {key}"))

    rows = _required(group, "values", where)
    values = [_floats([row], f"{where} values") for row in rows]
    shape = (len(indices[0]), len(indices[1]))
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        sizes = "/".join(str(len(row)) for row in values)
        raise ShippedError(f"{where}: values have {len(values)} rows of {sizes} numbers, "
                           f"index sizes need {shape[0]} x {shape[1]}")
    return Table(indices[0], indices[1], np.array(values, dtype=float))


def _driver_waveform(library, templates, where):
    groups = library.get_groups("normalized_driver_waveform")
    if not groups:
        return None, None

    def name(group):
        value = _one(group, "driver_waveform_name", where)
        return None if value is None else _text(value)

    unnamed = [g for g in groups if name(g) is None]
    rising = [g for g in groups if name(g) is not None and name(g).lower().endswith("rise")]
    if unnamed:
        chosen = unnamed[0]
    elif rising:
        chosen = rising[0]
    elif len(groups) == 1:
        chosen = groups[0]
    else:
        raise ShippedError(f"{where}: {len(groups)} normalized_driver_waveform groups, "
                           f"none unnamed or rising")

    label = name(chosen) or "(unnamed)"
    table = _table(chosen, templates, where, f"normalized_driver_waveform {label}")
    slews = np.array(table.index_1)
    if np.any(slews <= 0):
        raise ShippedError(f"{where} normalized_driver_waveform {label}: slews must be positive")

    # Every row must be the same waveform stretched by its slew
    shapes = table.values / slews[:, None]
    scale = np.abs(shapes[0]).max() or 1.0
    if not np.allclose(shapes, shapes[0], rtol=1e-3, atol=1e-3 * scale):
        worst = int(np.argmax(np.abs(shapes - shapes[0]).max(axis=1)))
        raise ShippedError(f"{where} normalized_driver_waveform {label}: row for slew "
                           f"{table.index_1[worst]:g} is not the shape of the first row scaled by slew")
    waveform = {"name": name(chosen), "index_1": table.index_1, "index_2": table.index_2,
                "values": table.values}
    return waveform, chosen


def _templates(library):
    return {g.args[0]: g for g in library.groups if g.group_name.endswith("_template") and g.args}


def _header(library, nodes, text, where):
    templates = _templates(library)
    defaulted = []

    units = {kind: _unit(_required(library, attribute, where), attribute, base, where)
             for kind, (attribute, base) in _UNITS.items()}

    thresholds = {}
    for key, default in _THRESHOLD_DEFAULTS.items():
        value = _one(library, key, where)
        if value is None:
            defaulted.append(key)
            thresholds[key] = default
        else:
            thresholds[key] = _float(value, f"{where} {key}")

    derate = _one(library, "slew_derate_from_library", where)
    if derate is None:
        defaulted.append("slew_derate_from_library")
        derate = 1.0

    nominal = {key: _float(_required(library, key, where), f"{where} {key}")
               for key in ("nom_voltage", "nom_temperature", "nom_process")}

    max_transition = _one(library, "default_max_transition", where)
    if max_transition is not None:
        max_transition = _float(max_transition, f"{where} default_max_transition")

    conditions = _one(library, "default_operating_conditions", where)
    conditions = None if conditions is None else _text(conditions)
    point = {}
    for group in library.get_groups("operating_conditions"):
        if conditions is None or (group.args and group.args[0] == conditions):
            point = {key: _float(group[key], f"{where} operating_conditions {key}")
                     for key in ("process", "temperature", "voltage") if key in group}
            point["name"] = group.args[0] if group.args else ""
            break

    waveform, chosen = _driver_waveform(library, templates, where)

    outline = nodes[id(library)]
    lines = dict(outline.attributes)
    lines["library"] = outline.line
    for group in library.groups:
        node = nodes[id(group)]
        if group.group_name != "cell":
            lines.setdefault(f"{node.name}({','.join(node.args)})", node.line)
        if group is chosen:
            lines["normalized_driver_waveform"] = node.line

    return Header(
        library=library.args[0] if library.args else "",
        units=units,
        thresholds=thresholds,
        slew_derate=_float(derate, f"{where} slew_derate_from_library"),
        nom_voltage=nominal["nom_voltage"],
        nom_temperature=nominal["nom_temperature"],
        nom_process=nominal["nom_process"],
        default_max_transition=max_transition,
        operating_conditions=conditions,
        driver_waveform=waveform,
        text=text,
        lines=lines,
        operating_point=point,
        defaulted=defaulted,
    )


# CELL

_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _optional_float(group, name, where):
    value = _one(group, name, where)
    return None if value is None else _float(value, f"{where} {name}")


def _optional_text(group, name, where):
    value = _one(group, name, where)
    return None if value is None else _text(value)


def _pin(group, name, header, templates, nodes, where):
    where = f"{where} pin {name}"
    direction = _text(_required(group, "direction", where))

    own = _optional_float(group, "max_transition", where)
    if own is not None:
        max_transition, source = own, "pin"
    elif header.default_max_transition is not None:
        max_transition, source = header.default_max_transition, "default_max_transition"
    elif direction in ("output", "inout"):
        # Inputs may go without a limit, outputs may not because the limit checks need one
        raise ShippedError(f"{where}: no max_transition and the library has no default_max_transition")
    else:
        max_transition, source = None, None

    arcs = []
    for timing in group.get_groups("timing"):
        arc_where = f"{where} timing line {nodes[id(timing)].line}"
        tables = {}
        for table_group in timing.groups:
            if table_group.group_name in _TABLES:
                if table_group.group_name in tables:
                    raise ShippedError(f"{arc_where}: {table_group.group_name} is given twice")
                table = _table(table_group, templates, arc_where)
                table.line = nodes[id(table_group)].line
                tables[table_group.group_name] = table
        arcs.append(Arc(
            related_pin=_text(_required(timing, "related_pin", arc_where)),
            timing_sense=_optional_text(timing, "timing_sense", arc_where),
            timing_type=_optional_text(timing, "timing_type", arc_where) or "combinational",
            when=_optional_text(timing, "when", arc_where),
            sdf_cond=_optional_text(timing, "sdf_cond", arc_where),
            tables=tables,
            line=nodes[id(timing)].line,
        ))

    return Pin(
        name=name,
        direction=direction,
        function=_optional_text(group, "function", where),
        max_transition=max_transition,
        max_transition_source=source,
        max_capacitance=_optional_float(group, "max_capacitance", where),
        capacitance=_optional_float(group, "capacitance", where),
        arcs=arcs,
        line=nodes[id(group)].line,
    )


def read_cell(path, cell):
    path = Path(path)
    text = shipped_text.read_text(path)
    library_start, header_end, (cell_start, cell_end) = shipped_text.slice_cell(text, path, cell)

    header_text = text[library_start:header_end]
    cell_text = text[cell_start:cell_end]
    head = header_text if header_text.endswith("\n") else header_text + "\n"
    library_line = shipped_text.line_at(text, library_start)
    cell_line = library_line + text.count("\n", library_start, cell_start)

    # Parse only the header and the one cell, the whole AO file takes far too long
    piece = head + cell_text + "\n}\n"
    try:
        library = parse_liberty(piece)
    except Exception as error:
        index = getattr(error, "line_num", 0)
        header_lines = head.count("\n")
        line = library_line + index if index < header_lines else cell_line + index - header_lines
        source = piece.splitlines()[index].strip() if index < piece.count("\n") else ""
        detail = getattr(error, "e", error)
        raise ShippedError(f"{path} line {line}: cannot parse Liberty near '{source}' ({detail!r})") from None

    lines = shipped_text.Lines(header_text, library_start, library_line)
    root = shipped_text.outline(header_text, library_start, lines, shipped_text.Node("", [], 0))
    if not root.children or root.children[0].name != "library":
        raise ShippedError(f"{path}: library group not found in the header slice")
    outline = root.children[0]
    shipped_text.outline(cell_text, cell_start, shipped_text.Lines(cell_text, cell_start, cell_line), outline)

    nodes = {}
    try:
        shipped_text.attach(library, outline, nodes)
    except ShippedError as error:
        raise ShippedError(f"{path}: {error}") from None

    where = str(path)
    header = _header(library, nodes, header_text, where)
    templates = _templates(library)

    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise ShippedError(f"{path}: cell {cell} not found after parsing")
    group = cells[0]
    where = f"{path} cell {cell}"

    pg_pins = {}
    for pg in group.get_groups("pg_pin"):
        for name in pg.args:
            pg_pins[name] = _optional_text(pg, "pg_type", where)

    pins = {}
    for pin_group in group.get_groups("pin"):
        for name in pin_group.args:
            pins[name] = _pin(pin_group, name, header, templates, nodes, where)
    if not pins:
        raise ShippedError(f"{where}: no pin groups")

    return ShippedCell(
        path=str(path),
        cell=cell,
        header=header,
        area=_optional_float(group, "area", where),
        pg_pins=pg_pins,
        pins=pins,
        line=nodes[id(group)].line,
    )
