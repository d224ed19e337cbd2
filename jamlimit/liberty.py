from pathlib import Path

import numpy as np

from . import __version__

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class LibertyError(Exception):
    pass


_UNITS = {
    "time": {1e-12: '"1ps"', 1e-9: '"1ns"'},
    "capacitance": {1e-15: "(1,ff)", 1e-12: "(1,pf)"},
    "voltage": {1.0: '"1V"', 1e-3: '"1mV"'},
    "current": {1e-3: '"1mA"', 1e-6: '"1uA"', 1.0: '"1A"'},
    "resistance": {1e3: '"1kohm"', 1.0: '"1ohm"'},
}
_UNIT_ATTRIBUTE = {"time": "time_unit", "capacitance": "capacitive_load_unit", "voltage": "voltage_unit",
                   "current": "current_unit", "resistance": "pulling_resistance_unit"}


def _unit_line(kind, scale):
    for known, text in _UNITS[kind].items():
        if abs(scale - known) <= 1e-9 * known:
            if kind == "capacitance":
                return f"  {_UNIT_ATTRIBUTE[kind]} {text};"
            return f"  {_UNIT_ATTRIBUTE[kind]} : {text};"
    raise LibertyError(f"no Liberty spelling for a {kind} unit of {scale:g}")


def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _sdf_cond(sides):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in sorted(sides.items()))


def _when(sides):
    return " * ".join(pin if level else f"!{pin}" for pin, level in sorted(sides.items()))


def _table(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row)}"' for row in values)
    return (f"{pad}{name} ({template}) {{\n"
            f'{pad}  index_1 ("{_numbers(slews)}");\n'
            f'{pad}  index_2 ("{_numbers(loads)}");\n'
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def merge_slowest(tables):
    """Point by point, the greatest of several states' values on one grid."""
    if not tables:
        raise LibertyError("nothing to merge")
    shape = np.asarray(tables[0]).shape
    for other in tables[1:]:
        if np.asarray(other).shape != shape:
            raise LibertyError("states of one pin have different grids")
    return np.maximum.reduce([np.asarray(values, dtype=float) for values in tables])


def _timing(group, max_capacitance, templates, when=None, sides=None, variables=VARIABLES):
    loads = group["loads"]
    if loads[-1] < max_capacitance * (1 - 1e-9):
        raise LibertyError(f"{group['output']} related to {group['related']}: the last load {loads[-1]:g} is below "
                           f"max_capacitance {max_capacitance:g}")
    shape = (len(group["slews"]), len(loads))
    key = (shape, tuple(variables))
    template = templates.setdefault(key, f"delay_template_{shape[0]}x{shape[1]}"
                                    + ("" if tuple(variables) == VARIABLES else f"_{len(templates)}"))
    lines = ["      timing () {",
             f'        related_pin : "{group["related"]}";',
             f"        timing_sense : {group['sense']};",
             f"        timing_type : {group.get('timing_type', 'combinational')};"]
    if sides:
        lines.append(f'        when : "{when or _when(sides)}";')
        lines.append(f'        sdf_cond : "{_sdf_cond(sides)}";')
    text = "\n".join(lines) + "\n"
    for name in TABLE_NAMES:
        values = np.asarray(group["tables"][name], dtype=float)
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise LibertyError(f"{group['output']}/{group['related']} {name}: table does not fit its grid")
        text += _table(name, template, group["slews"], loads, values, 8)
    return text + "      }\n"


def header_text(lib, name, templates, command):
    header = lib.header
    lines = [f"/* Written by jamlimit {__version__} ({command}) from its own ngspice runs. Units, thresholds,",
             f"   conditions and the driver waveform are taken from {Path(lib.path).name}. */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;"]
    for kind in ("time", "capacitance", "voltage", "current", "resistance"):
        lines.append(_unit_line(kind, header.units[kind][0]))
    lines.append("  leakage_power_unit : \"1pW\";")
    for key in sorted(header.thresholds):
        lines.append(f"  {key} : {header.thresholds[key]:g};")
    lines += [f"  slew_derate_from_library : {header.slew_derate:g};",
              f"  nom_process : {header.nom_process:g};",
              f"  nom_temperature : {header.nom_temperature:g};",
              f"  nom_voltage : {header.nom_voltage:g};",
              f"  default_max_transition : {header.default_max_transition:g};",
              f"  voltage_map (VDD, {header.nom_voltage:g});",
              "  voltage_map (VSS, 0);",
              f"  operating_conditions ({header.operating_conditions}) {{",
              f"    process : {header.nom_process:g};",
              f"    temperature : {header.nom_temperature:g};",
              f"    voltage : {header.nom_voltage:g};",
              "  }",
              f"  default_operating_conditions : {header.operating_conditions};"]
    for ((rows, columns), variables), template in sorted(templates.items()):
        lines += [f"  lu_table_template ({template}) {{",
                  f"    variable_1 : {variables[0]};",
                  f"    variable_2 : {variables[1]};",
                  f'    index_1 ("{_numbers(range(1, rows + 1))}");',
                  f'    index_2 ("{_numbers(range(1, columns + 1))}");',
                  "  }"]
    wave = header.driver_waveform
    times = np.asarray(wave["values"], dtype=float)
    lines += ["  lu_table_template (driver_waveform_template) {",
              "    variable_1 : input_net_transition;",
              "    variable_2 : normalized_voltage;",
              f'    index_1 ("{_numbers(wave["index_1"])}");',
              f'    index_2 ("{_numbers(wave["index_2"])}");',
              "  }",
              "  normalized_driver_waveform (driver_waveform_template) {",
              f'    index_1 ("{_numbers(wave["index_1"])}");',
              f'    index_2 ("{_numbers(wave["index_2"])}");',
              "    values ( \\"]
    lines.append(", \\\n".join(f'      "{_numbers(row)}"' for row in times) + " \\")
    lines += ["    );", "  }"]
    return "\n".join(lines) + "\n"


def write(result, lib, path, command):
    """One library for one cell and corner from a job's result; refuses what it cannot write in full."""
    if result.get("errors"):
        raise LibertyError(f"{result['cell']}: the job has errors: {'; '.join(result['errors'])}")
    if result.get("other_loads") and not result["other_loads"]["passed"]:
        raise LibertyError(f"{result['cell']}: an output misses its tables or limit when the other outputs carry "
                           "their own loads")
    states = result["states"]
    templates = {}
    cell_lines = [f"  cell ({result['cell']}) {{", f"    area : {lib.area:g};"]
    for name, pg_type in lib.pg_pins.items():
        cell_lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {pg_type};",
                       "    }"]
    power = next((n for n, t in lib.pg_pins.items() if t == "primary_power"), "VDD")
    ground = next((n for n, t in lib.pg_pins.items() if t == "primary_ground"), "VSS")
    register = result.get("register")
    clocks = register["clock_pins"] if register else []
    variables = tuple(register["table_variables"]) if register else VARIABLES

    for pin in lib.inputs():
        measured = result["capacitance"].get(pin.name)
        if measured is None:
            raise LibertyError(f"{result['cell']}/{pin.name}: no measured capacitance")
        if measured.get("miss"):
            raise LibertyError(f"{result['cell']}/{pin.name}: {measured['miss']}")
        cell_lines += [f"    pin ({pin.name}) {{", "      direction : input;"]
        if pin.name in clocks:
            cell_lines.append("      clock : true;")
        cell_lines += [f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
                       f"      capacitance : {(measured['rise'] + measured['fall']) / 2:.6g};",
                       f"      rise_capacitance : {measured['rise']:.6g};",
                       f"      fall_capacitance : {measured['fall']:.6g};"]
        if pin.max_transition is not None:
            cell_lines.append(f"      max_transition : {pin.max_transition:g};")
        cell_lines.append("    }")

    for pin in lib.outputs():
        limit = result["limits"].get(pin.name, {})
        if "max_capacitance" not in limit or not limit.get("verification", {}).get("passed"):
            raise LibertyError(f"{result['cell']}/{pin.name}: no max_capacitance that passed its direct run")
        max_capacitance = limit["max_capacitance"]
        cell_lines += [f"    pin ({pin.name}) {{", "      direction : output;", f'      function : "{pin.function}";',
                       f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
                       f"      max_capacitance : {max_capacitance:.6g};"]
        groups = {}
        for state in states:
            if state["output"] == pin.name:
                groups.setdefault(state["related"], []).append(state)
        for related, members in groups.items():
            for member in members:
                if "tables" not in member or member["failures"] or member["misses"]:
                    raise LibertyError(f"{result['cell']} {member['state']}: its table failed or misses")
            if len(members) == 1:
                cell_lines.append(_timing(members[0], max_capacitance, templates, variables=variables).rstrip("\n"))
                continue
            for member in members:
                cell_lines.append(_timing(member, max_capacitance, templates, member["when"],
                                          member["sides"]).rstrip("\n"))
            senses = {member["sense"] for member in members}
            merged = dict(members[0], tables={name: merge_slowest([m["tables"][name] for m in members]).tolist()
                                              for name in TABLE_NAMES},
                          sense=senses.pop() if len(senses) == 1 else "non_unate")
            cell_lines.append(_timing(merged, max_capacitance, templates).rstrip("\n"))
        cell_lines.append("    }")
    if register:
        cell_lines += [f"    ff ({', '.join(register['variables'])}) {{",
                       f'      clocked_on : "{register["clocked_on"]}";',
                       f'      next_state : "{register["next_state"]}";',
                       "    }"]
    cell_lines.append("  }")
    text = header_text(lib, f"jamlimit_{result['cell']}_{result['corner']}", templates, command)
    text += "\n".join(cell_lines) + "\n}\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
