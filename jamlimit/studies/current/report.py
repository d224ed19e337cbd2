from ...files import write_file
from .rules import rms


# REPORT

def _rate(hz):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if hz >= scale:
            return f"{hz / scale:.4g} {unit}"
    return f"{hz:.4g} Hz"


def _ma(value, digits=3):
    return "" if value is None else f"{value * 1e3:.{digits}f}"


def _where(item, cell, edge=True):
    if not item:
        return ""
    slew = item["slew"] * cell.get("time_scale", 1e-12) / 1e-12
    load = item["load"] * cell.get("cap_scale", 1e-15) / 1e-15
    return f"{item['state']}{' ' + item['edge'] if edge else ''}, {slew:g} ps, {load:.4g} fF"


def _fits(item):
    return "" if not item or "fitting_rate_hz" not in item else _rate(item["fitting_rate_hz"])


def _rms(item, rate):
    return None if not item else rms(item["value"], rate)


def _pins(record):
    for cell in record["cells"]:
        for pin, entry in cell["pins"].items():
            yield cell, pin, entry


def write_report(record, path):
    rate = record["toggle_rate_hz"]
    runs = sorted({cell.get("job_run") or "an unlabelled run" for cell in record["cells"] if cell.get("digest")})
    lines = ["# Output current", "", f"Made by `{record['run']}`." if record["run"] else "",
             f"The currents come from the job records of `{'`; `'.join(runs)}`." if runs else
             "No job record could be read.", "",
             "Every characterisation run senses the cell's output current through a 0 V source between the output "
             "port and its load. For each output edge it integrates the current and its square, and takes the "
             "peak of |i|, from the input's 50 % crossing to the end of that edge's half window. A point whose "
             "current has not fallen to 1 % of its peak by the end of the half window has no record. The RMS "
             f"at a toggle rate f, with one rise and one fall a period, is sqrt(f·(∫i² rise + ∫i² fall)), which "
             f"holds while both edges fit into one period. Each edge is taken as a pulse of width Q²/∫i² dt for "
             "that, and the last column gives the rate at which the two widths fill the period. Above it the "
             "figure describes no waveform that the cell can drive, and can exceed the peak. The RMS is given "
             f"here at {_rate(rate)}"
             + (", the rate of the rule file" if record["rules"] else
                ", and at another rate it scales with the square root of f") + ".", "",
             "## Greatest currents over the grid", "",
             "Over every arc state and point of the pin's grid. The grid is the written table grid, or the "
             "shipped index where the final pass was skipped. It keeps the shipped index, whose last loads can lie "
             "beyond the derived max_capacitance, so the greatest figure can lie at a load over the limit.", "",
             f"| cell | pin | states | points | peak (mA) | where | RMS at {_rate(rate)} (mA) | where | edges fit up to |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        lines.append(f"| {cell['cell']} | {pin} | {entry['states']} | {entry['points']} | "
                     f"{_ma((entry['peak'] or {}).get('value'))} | {_where(entry['peak'], cell)} | "
                     f"{_ma(_rms(entry['square'], rate))} | {_where(entry['square'], cell, False)} | "
                     f"{_fits(entry['square'])} |")
    lines += ["", "## At max_capacitance", "",
              "The direct runs of every state of the pin at its derived max_capacitance and the largest index slew.",
              "", f"| cell | pin | max_capacitance (fF) | peak (mA) | where | RMS at {_rate(rate)} (mA) | state | "
              "edges fit up to |", "|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        at_limit = entry.get("at_limit")
        if not at_limit:
            lines.append(f"| {cell['cell']} | {pin} | | | | | | |")
            continue
        square = at_limit["square"] or {}
        lines.append(f"| {cell['cell']} | {pin} | {at_limit['load'] * cell['cap_scale'] / 1e-15:.4g} | "
                     f"{_ma((at_limit['peak'] or {}).get('value'))} | {_where(at_limit['peak'], cell)} | "
                     f"{_ma(_rms(at_limit['square'], rate))} | {square.get('state', '')} | "
                     f"{_fits(at_limit['square'])} |")
    lines += ["", "## Charge counted", "",
              "The charge of an edge is C_L·ΔV over its interval, so its share of C_L·V_DD shows how much of the "
              "swing falls after the input's 50 % crossing. The least share over the grid is given per pin, and the "
              "lesser share of the two edges at the point of the greatest RMS.", "",
              "| cell | pin | least share | where | share at the greatest RMS |", "|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        share = entry.get("least_charge_share")
        there = (entry.get("square") or {}).get("charge_share")
        lines.append(f"| {cell['cell']} | {pin} | {'' if not share else format(share['value'], '.3f')} | "
                     f"{_where(share, cell)} | {'' if there is None else format(there, '.3f')} |")
    lines += ["", "## Pin widths", "",
              f"The narrowest shape of each output pin on each layer, from the flavour's LEF in `{record['lef']}`.",
              "", "| cell | pin | layer | type | width (um) | shapes |", "|---|---|---|---|---|---|"]
    for cell in record["cells"]:
        for pin, layers in cell["widths"].items():
            lines += [f"| {cell['cell']} | {pin} | {layer} | {width['type'].lower()} | {width['width_um']:g} | "
                      f"{width['shapes']} |" for layer, width in sorted(layers.items())]
    lines += ["", "## Current density", ""]
    rules = record["rules"]
    if rules is None:
        lines += ["No current-density rule file was supplied by the group, so the check was not run. It fails "
                  "as `jamlimit:current:rule_file`, which stands on the pending list.", ""]
    else:
        lines += [f"Judged against `{rules['file']}` ({rules['source']['title']}, section "
                  f"{rules['source']['section']}) at {_rate(rate)}. A pin holds when its greatest peak and RMS, "
                  "over the grid and the runs at max_capacitance, are at most the density limit times its width.",
                  "", "| cell | pin | layer | width (um) | peak (mA) | limit (mA) | RMS (mA) | limit (mA) | "
                  "highest rate | edges fit up to | result |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in record["cells"]:
            for pin, rows in cell.get("judged", {}).items():
                for row in rows:
                    if "peak" not in row:
                        lines.append(f"| {cell['cell']} | {pin} | {row['layer']} | | | | | | | | "
                                     f"{'FAIL, ' if row['judged'] else ''}{row['detail']} |")
                        continue
                    lines.append(f"| {cell['cell']} | {pin} | {row['layer']} | {row['width_um']:g} | "
                                 f"{_ma(row['peak'])} | {_ma(row['peak_limit'])} | {_ma(row['rms'])} | "
                                 f"{_ma(row['rms_limit'])} | {_rate(row['highest_rate_hz'])} | "
                                 f"{_fits(row['square_at'])} | "
                                 f"{'pass' if row['passed'] else 'FAIL'} |")
        lines.append("")
    problems = unfinished(record)
    if problems:
        lines += ["## Messages", ""] + [f"- {text}" for text in problems] + [""]
    return write_file(path, "\n".join(lines) + "\n")


def unfinished(record):
    return [f"{cell['cell']}: {problem}" for cell in record["cells"] for problem in cell["problems"]]


def summary_lines(record):
    rate = record["toggle_rate_hz"]
    lines = []
    for cell, pin, entry in _pins(record):
        at_limit = entry.get("at_limit") or {}
        lines.append(f"{cell['cell']}/{pin}: greatest peak {_ma((entry['peak'] or {}).get('value'))} mA, RMS at "
                     f"{_rate(rate)} {_ma(_rms(entry['square'], rate))} mA over {entry['points']} points; at "
                     f"max_capacitance {_ma((at_limit.get('peak') or {}).get('value'))} mA and "
                     f"{_ma(_rms(at_limit.get('square'), rate))} mA")
    for cell in record["cells"]:
        for pin, rows in cell.get("judged", {}).items():
            for row in rows:
                if row["judged"]:
                    lines.append(f"{'pass' if row.get('passed') else 'FAIL'} {cell['cell']}/{pin} {row['layer']}"
                                 + (f": {row['share_pct']:.1f} % of the limit" if "share_pct" in row else
                                    f": {row['detail']}"))
    if record["rules"] is None:
        lines.append("no current-density rule file was supplied, so the check was not run")
    return lines
