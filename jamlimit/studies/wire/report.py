from ...files import write_file
from .formula import LN2, SEGMENTS, THESIS_PCT, spread
from .longest import ROUNDS, SEARCH_STEPS


# REPORT

def _number(value, digits=1, sign=False):
    if value is None:
        return ""
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def _pins(record):
    for cell in record["cells"]:
        for pin, entry in cell["pins"].items():
            yield cell, pin, entry


def formula_markdown(grid):
    lines = ["## Sakurai's formula against the ladder", ""]
    if not grid.get("rows"):
        return lines + ["The formula grid gave no result."] + [f"- {text}" for text in grid.get("failures", [])]
    ratios = grid["ratios"]
    summary = grid["summary"]
    worst = next(row for row in grid["rows"] if row["error_pct"] == summary["worst_pct"])
    lines += [f"A step through a linear driver of {grid['driver_ohm'] / 1e3:g} kohm drives a {grid['segments']}-segment "
              f"RC ladder of total resistance R and capacitance C and a far-end load c_l of {grid['load_ff']:g} fF. "
              "The formula T = 1.02·C·R + 2.21·(c_l·r_t + c_l·R + r_t·C) is compared with the far end's 90 % "
              f"crossing over {len(ratios)} values each of R/r_t and C/c_l from {ratios[0]:g} to {ratios[-1]:g}. "
              "An error is the formula's time against the ladder's.", "",
              "| figure | formula against the ladder |", "|---|---|",
              f"| worst | {summary['worst_pct']:+.2f} % (R/r_t {worst['r_ratio']:g}, C/c_l {worst['c_ratio']:g}) |",
              f"| median | {summary['median_pct']:+.2f} % |",
              f"| range | {summary['least_pct']:+.2f} % to {summary['greatest_pct']:+.2f} % |",
              f"| points | {summary['count']} |"]
    line = grid.get("line_summary")
    if line:
        lines.append(f"| range where R/r_t and C/c_l are both 1 or more | {line['least_pct']:+.2f} % to "
                     f"{line['greatest_pct']:+.2f} % over {line['count']} points |")
    lines += [f"| thesis | within {grid['thesis_pct']:g} % |", "",
              "Error in percent by R/r_t (rows) and C/c_l (columns):", "",
              "| R/r_t | " + " | ".join(f"{value:g}" for value in ratios) + " |",
              "|---|" + "---|" * len(ratios)]
    table = {(row["r_ratio"], row["c_ratio"]): row["error_pct"] for row in grid["rows"]}
    for r in ratios:
        lines.append(f"| {r:g} | " + " | ".join(_number(table.get((r, c)), 2, True) for c in ratios) + " |")
    lines += ["", f"The ladder's own error, {grid['segments']} segments against {grid['check_segments']} at the "
              "grid's corners, is not charged to the formula:", "",
              "| R/r_t | C/c_l | 20 segments (ps) | 100 segments (ps) | difference (%) |", "|---|---|---|---|---|"]
    lines += [f"| {check['r_ratio']:g} | {check['c_ratio']:g} | {check['segments_20_ps']:.3f} | "
              f"{check['segments_100_ps']:.3f} | {check['error_pct']:+.3f} |" for check in grid["ladder_check"]]
    lines += [f"- {text}" for text in grid.get("failures", [])]
    return lines


def slope_ratio(fitted):
    """The 90 % load slope over the 50 % one, 2.21·r_90/r_t; a linear resistor gives 2.21/ln 2."""
    return 2.21 * fitted["ohm"] / fitted["r_t_ohm"]


def prediction_markdown(record):
    lines = ["## The cells' prediction", "",
             "Each output pin's limiting state drives the ladder at the middle slew of its index, with c_l at the far "
             "end and every other output loaded with c_l. The figure is the time from the input's delay threshold to "
             "the far end's 90 % crossing. The cell's prediction takes r_90, fitted on the cell's far-end 90 % times "
             "at the lumped loads of the shipped index (slope over 2.21), with its own intercept. The thesis's "
             "direct reading is given beside it: the linear driver r_t/ln 2, which has the drive model's 50 % slope "
             "r_t = V_d/I_sat, with the model's intrinsic term t_0 + k_s·s. A transistor is no linear resistor, so "
             "its 90 % load slope is a smaller multiple of its 50 % slope than a resistor's "
             f"2.21/ln 2 = {2.21 / LN2:.2f}, and r_t/ln 2 puts the far end late. Neither prediction is fitted on a "
             f"wire run. Errors are the prediction against ngspice, over lengths of "
             f"{', '.join(f'{value:g}' for value in record['lengths'])} um and both output edges.", "",
             "| cell | pin | state | edge | r_90 (kohm) | r_90 intercept (ps) | r_90 fit, worst residual (%) | "
             "r_t (kohm) | r_t/ln 2 (kohm) | 90 % slope over 50 % slope |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        for edge, fitted in entry.get("r_90", {}).items():
            lines.append(f"| {cell['cell']} | {pin} | {entry['state']} | {edge} | {fitted['ohm'] / 1e3:.3f} | "
                         f"{fitted['intercept_s'] * 1e12:.2f} | {fitted['residual_max_pct']:.2f} | "
                         f"{fitted['r_t_ohm'] / 1e3:.3f} | {fitted['linear_ohm'] / 1e3:.3f} | "
                         f"{slope_ratio(fitted):.2f} |")
    lines += ["", "| cell | pin | layer | r_90 median (%) | r_90 worst (%) | r_t/ln 2 median (%) | "
              "r_t/ln 2 worst (%) | runs |", "|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        for layer in record["layers"]:
            rows = [row for row in entry.get("comparison", []) if row["layer"] == layer and "failed" not in row]
            if not rows:
                continue
            linear = spread([row["linear_error_pct"] for row in rows])
            ninety = spread([row["r90_error_pct"] for row in rows])
            lines.append(f"| {cell['cell']} | {pin} | {layer} | {ninety['median_pct']:+.1f} | "
                         f"{ninety['worst_pct']:+.1f} | {linear['median_pct']:+.1f} | {linear['worst_pct']:+.1f} | "
                         f"{len(rows)} |")
    return lines


def longest_markdown(record):
    left_out = ", ".join(f"{name}, because {reason}" for name, reason in record["left_out_layers"].items())
    lines = ["## Longest wires under max_transition", "",
             "The far-end limit is the least of the driving pin's max_transition and the receiving input's, each "
             "read from its own Liberty file. The receiver is the cell's own input pin with the largest "
             "whole-swing charge, which is c_l. The search runs the pin's limiting state at lumped load at the "
             "largest index slew, brackets the limit by doubling and narrows it by at most "
             f"{SEARCH_STEPS} steps of regula falsi. One direct run of every state of the pin at the reported length "
             "then judges it: the searched state within 5 % or 2 ps of the limit, and no other state over it by "
             "more. Where another state is slower there, the search runs again on that state, at most "
             f"{ROUNDS} times in all. A driver over the limit with no wire is reported as zero length. Left out: "
             f"{left_out}.", "",
             "| cell | pin | receiver | c_l (fF) | limit (ps) | set by | layer | searched state | length (um) | "
             "R (kohm) | C (fF) | direct run (ps) | error (%) | result | SPEF |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, entry in _pins(record):
        if "error" in entry:
            lines.append(f"| {cell['cell']} | {pin} | | | | | | | | | | | | FAIL | |")
            continue
        limit = entry["far_end_limit"]
        for layer, found in entry["longest"].items():
            per_um = entry["layers"][layer]
            length = found.get("length")
            spef = found.get("spef") or {}
            spef_text = "" if not spef else ("not judged" if not spef["judged"] else
                                             "pass" if spef["passed"] else "FAIL")
            resistance = None if length is None else per_um["ohm_per_um"] * length / 1e3
            capacitance = None if length is None else per_um["ff_per_um"] * length
            lines.append(
                f"| {cell['cell']} | {pin} | {entry['receiver']} | {entry['load']:.3f} | {limit['limit']:g} | "
                f"{limit['set_by']} | {layer} | {found.get('state', '')} | {_number(length, 1)} | "
                f"{_number(resistance, 3)} | "
                f"{_number(capacitance, 2)} | {_number(found.get('transition'), 1)} | "
                f"{_number(found.get('error_pct'), 2, True)} | {'pass' if found.get('passed') else 'FAIL'} | "
                f"{spef_text} |")
    return lines


def write_report(record, path):
    cost = record["cost"]
    runs = sorted({cell["job_run"] or "an unlabelled run" for cell in record["cells"] if "job_run" in cell})
    lines = ["# Wire study", "", f"Made by `{record['run']}`." if record["run"] else "",
             f"Fits, limits and input capacitances come from the job records of `{'`; `'.join(runs)}`." if runs
             else "No job record could be read.", "",
             f"The study ran {cost['points']} ngspice points in {cost['core_seconds']:.0f} core-seconds, and "
             f"{cost['cached']} more came from the cache.", ""]
    if record["set"] == "sample":
        lines += ["CI runs the whole study on the sample set, which is its cut of the combinational cell-flavours. "
                  "The library set runs by the same command, `jamlimit wire --set library`, outside CI.", ""]
    lines += formula_markdown(record["formula"]) + [""]
    lines += prediction_markdown(record) + [""]
    lines += longest_markdown(record) + [""]
    notes = [f"- {cell['cell']}: {cell['error']}" for cell in record["cells"] if "error" in cell]
    notes += [f"- {cell['cell']}: not studied, because {cell['not_studied']}" for cell in record["cells"]
              if "not_studied" in cell]
    notes += [f"- {cell['cell']}/{pin}: {entry['error']}" for cell, pin, entry in _pins(record) if "error" in entry]
    for cell, pin, entry in _pins(record):
        notes += [f"- {cell['cell']}/{pin} {row['layer']} {row['length']:g} um {row['edge']}: {row['failed']}"
                  for row in entry.get("comparison", []) if "failed" in row]
        for layer, found in entry.get("longest", {}).items():
            if not found.get("passed"):
                notes.append(f"- {cell['cell']}/{pin} {layer}: {found['detail']}")
            spef = found.get("spef") or {}
            if spef.get("judged") is False or spef.get("passed") is False:
                notes.append(f"- {cell['cell']}/{pin} {layer} SPEF: {spef['detail']}")
    if notes:
        lines += ["## Messages", ""] + notes + [""]
    lines += ["## Cost", "", "| part | points | cached | core-seconds |", "|---|---|---|---|"]
    parts = [("formula grid", record["formula"].get("cost", {}))]
    parts += [(cell["cell"], cell.get("cost", {})) for cell in record["cells"]]
    lines += [f"| {name} | {part.get('points', 0)} | {part.get('cached', 0)} | {part.get('core_seconds', 0):.1f} |"
              for name, part in parts]
    return write_file(path, "\n".join(lines) + "\n")


# SUMMARY

def unfinished(record):
    """What the study could not measure: a failure to run, never a miss of a bound."""
    found = [f"formula grid: {text}" for text in record["formula"].get("failures", [])]
    if not record["formula"].get("complete"):
        found.append("the formula grid is not complete")
    for cell in record["cells"]:
        if "error" in cell:
            found.append(f"{cell['cell']}: {cell['error']}")
    for cell, pin, entry in _pins(record):
        if "error" in entry:
            found.append(f"{cell['cell']}/{pin}: {entry['error']}")
            continue
        found += [f"{cell['cell']}/{pin} {row['layer']} {row['length']:g} um {row['edge']}: {row['failed']}"
                  for row in entry["comparison"] if "failed" in row]
        for layer, item in entry["longest"].items():
            if item.get("transition") is None:
                found.append(f"{cell['cell']}/{pin} {layer}: {item['detail']}")
    return found


def summary_lines(record):
    lines = [f"not studied {cell['cell']}: {cell['not_studied']}" for cell in record["cells"] if "not_studied" in cell]
    summary = record["formula"].get("summary")
    if summary:
        lines.append(f"formula against the {SEGMENTS}-segment ladder: worst {summary['worst_pct']:+.2f} %, median "
                     f"{summary['median_pct']:+.2f} %, range {summary['least_pct']:+.2f} % to "
                     f"{summary['greatest_pct']:+.2f} % over {summary['count']} points (thesis: {THESIS_PCT:g} %)")
    compared = [row for _, _, entry in _pins(record) for row in entry.get("comparison", []) if "failed" not in row]
    if compared:
        ninety = spread([row["r90_error_pct"] for row in compared])
        linear = spread([row["linear_error_pct"] for row in compared])
        lines.append(f"cells into the ladder: r_90 median {ninety['median_pct']:+.1f} %, r_t/ln 2 median "
                     f"{linear['median_pct']:+.1f} % over {len(compared)} runs")
    for cell, pin, entry in _pins(record):
        if "error" in entry:
            lines.append(f"FAIL {cell['cell']}/{pin}: {entry['error']}")
            continue
        for layer, item in entry["longest"].items():
            length = "" if item.get("length") is None else f"{item['length']:.1f} um, "
            lines.append(f"{'pass' if item.get('passed') else 'FAIL'} {cell['cell']}/{pin} {layer}: {length}"
                         f"{item['detail']}")
    cost = record["cost"]
    lines.append(f"wire study: {cost['points']} points simulated, {cost['cached']} cached, "
                 f"{cost['core_seconds']:.1f} core-s")
    return lines
