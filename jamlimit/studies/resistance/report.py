import json
from pathlib import Path

from ... import limits
from ...files import plain, write_file
from .prediction import (BOUND_PCT, BOUND_PS, FRACTIONS, SEARCH_RUNS, SEARCH_TOLERANCE, SPAN, ResistanceError, counts,
                         error_share)


# RECORDS AND REPORT

def undecided(record):
    """Everything in a cell's record that did not give a figure."""
    found = list(record.get("problems", []))
    if record.get("crashed"):
        found.append(f"crashed: {record['crashed']}")
    for case in record.get("cases", []):
        for value in case["values"]:
            if value["result"] == "failed":
                found.append(f"{case['pin']} {case['edge']} at {case['load_kind']} load, drop {value['fraction']:g}: "
                             f"{value.get('reason', 'failed')}")
    for finding in record.get("findings", []):
        if not finding["decided"]:
            found.append(f"finding {finding['pin']}: {finding['answer']}")
    return found


def misses(record):
    return [(case, value) for case in record.get("cases", []) for value in case["values"]
            if value["result"] in ("miss", "unresolved")]


def beside(value):
    """The figures kept beside a judged value: the whole-grid prediction and the drop ratio."""
    grid = value.get("predicted_grid")
    ratio = value.get("drop_ratio")
    return (f"whole-grid prediction {'none' if grid is None else f'{grid:.2f} ps'}, "
            f"DC over swing drop {'none' if ratio is None else f'{ratio:.3f}'}")


def cost_line(record):
    cost = record.get("cost", {})
    return (f"{cost.get('points', 0)} points simulated, {cost.get('cached', 0) + cost.get('repeats', 0)} cached, "
            f"{cost.get('core_seconds', 0):.1f} core-s")


def load(path):
    try:
        study = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ResistanceError(f"cannot read the resistance records {path}: {error}") from None
    if not (isinstance(study, dict) and isinstance(study.get("cells"), dict)):
        raise ResistanceError(f"{path}: the resistance records hold no cells")
    return study


def write(records, build, run):
    study = {"run": run, "fractions": list(FRACTIONS),
             "cells": {f"{record['cell']}/{record['corner']}": record for record in records}}
    path = write_file(Path(build) / "resistance.json", json.dumps(study, indent=1, default=plain))
    text = markdown(records, run)
    write_file(Path(build) / "reports" / "resistance.md", text)
    return path


def _ps(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def _volts(value):
    return "none" if value is None else f"{value:.3f}"


def markdown(records, run):
    total = counts(records)
    lines = ["# Series source resistance", "", f"Made by `{run}`.", "",
             "A copy of each cell's prepared netlist gets a resistor in the source of every output-stage transistor, "
             "found through the output pin's `PM_` instance and traced to its rail. Fingers whose sources meet at "
             "one node share one resistor, and the drain side gets none. For each output pin the values are set "
             "from the limiting state's I_sat without R_s, so that the source drop R_s·I_sat/V_DD is "
             + ", ".join(f"{fraction:g}" for fraction in FRACTIONS) + " of V_DD on each edge (the p-channel "
             "resistors from the rising edge, the n-channel ones from the falling edge). I_sat is measured again "
             "with `isat.sp` on each copy, and the predicted shift is C_L·V_d·(1/I_sat(R_s) − 1/I_sat(0)). V_d is "
             "the extrinsic term as the model holds it at the judged slew and load: the load slope of the delay "
             f"between {1 - SPAN:g} and {1 + SPAN:g} times the judged load, in runs without R_s at the same slew, "
             "times I_sat(0). No run with R_s enters a fit.", "",
             "The direct runs are of the limiting state of each pin at the middle slew of the shipped index, at the "
             "pin's derived max_capacitance and at the middle load of the shipped index. The runs with and without "
             "R_s and the two runs of the local slope share one window and time step. A prediction holds where it "
             f"lies within {BOUND_PCT:g} % of the measured shift or {BOUND_PS:g} ps, whichever is larger. A case "
             f"whose measured shift is under {BOUND_PS:g} ps at every value is unresolved.", "",
             "Two figures stand beside each value and are not judged. The whole-grid prediction takes V_d from the "
             "delay fit over the whole base grid, which has no cross term of slew and load. The drop ratio is the "
             "drop of the DC I_sat over the drop of the current averaged over the output's swing, both against the "
             "runs without R_s. That current is the charge that the lumped load takes between the output's slew "
             "thresholds over the transition time, from the same direct runs. A ratio above 1 means that the DC "
             "current loses more to R_s than the current that charges the load.", "",
             "## Cases", "",
             "A case is one cell, pin, edge, load and value.", "",
             "| hold | miss | unresolved | failed |", "|---|---|---|---|",
             f"| {total['hold']} | {total['miss']} | {total['unresolved']} | {total['failed']} |", "",
             "| cell | cases | hold | miss | unresolved | failed | points | core-s |", "|---|---|---|---|---|---|---|---|"]
    for record in records:
        mine = counts([record])
        cost = record.get("cost", {})
        lines.append(f"| {record['cell']} | {sum(mine.values())} | {mine['hold']} | {mine['miss']} |"
                     f" {mine['unresolved']} | {mine['failed']} | {cost.get('points', 0)} |"
                     f" {cost.get('core_seconds', 0):.1f} |")
    lines += ["", "Points are the ngspice points simulated by the study, I_sat runs included, and core-s their"
              " ngspice time. Points found in the cache are not counted."]

    for record in records:
        lines += ["", f"## {record['cell']} {record['corner']}", ""]
        if record.get("crashed"):
            lines.append(f"The study crashed: {record['crashed']}.")
            continue
        lines += ["| pin | state | edge | load (fF) | lower, upper (fF) | delays (ps) | slope (ps/fF) | V_d local (V) |"
                  " V_d grid (V) |", "|---|---|---|---|---|---|---|---|---|"]
        for case in record["cases"]:
            local = case["local"]
            delays = ", ".join(_ps(delay) for delay in local["delays"])
            slope = "none" if local["slope"] is None else f"{local['slope']:.4f}"
            lines.append(f"| {case['pin']} | {case['state']} | {case['edge']} | {case['load']:.4g} |"
                         f" {local['loads'][0]:.4g}, {local['loads'][1]:.4g} | {delays} | {slope} |"
                         f" {_volts(case['v_d'])} | {_volts(case['v_d_grid'])} |")
        lines += ["", "| pin | edge | load (fF) | drop | R_s (ohm) | I_sat (mA) | I_sat drop | predicted (ps) |"
                  " measured (ps) | error (ps) | bound (ps) | result | whole grid (ps) | swing drop | drop ratio |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for case in record["cases"]:
            for value in case["values"]:
                drop = ("none" if value["isat"] is None
                        else f"{100 * (1 - value['isat'] / case['isat_zero']):.1f} %")
                current = "none" if value["isat"] is None else f"{value['isat'] * 1e3:.4g}"
                swing = "none" if value.get("swing_drop") is None else f"{100 * value['swing_drop']:.1f} %"
                ratio = "none" if value.get("drop_ratio") is None else f"{value['drop_ratio']:.3f}"
                lines.append(f"| {case['pin']} | {case['edge']} | {case['load']:.4g} |"
                             f" {value['fraction']:g} | {value['ohms']:.4g} | {current} | {drop} |"
                             f" {_ps(value['predicted'])} | {_ps(value['measured'])} | {_ps(value.get('error'))} |"
                             f" {_ps(value.get('allowed'))} | {value['result']} | {_ps(value.get('predicted_grid'))} |"
                             f" {swing} | {ratio} |")
        for problem in undecided(record):
            lines.append(f"- {problem}")

    listed = [(record, case, value) for record in records for case, value in misses(record)]
    lines += ["", "## Misses and unresolved cases", ""]
    if not listed:
        lines.append("Every case holds.")
    for record, case, value in listed:
        if value["result"] == "miss":
            share = error_share(value)
            lines.append(f"- miss: {record['cell']} {case['pin']} {case['edge']} at {case['load']:.4g} fF, drop "
                         f"{value['fraction']:g} ({value['ohms']:.4g} ohm): predicted {value['predicted']:.2f} ps, "
                         f"measured {value['measured']:.2f} ps, error {value['error']:+.2f} ps ({share:+.1f} %); "
                         f"{beside(value)}")
        else:
            lines.append(f"- unresolved: {record['cell']} {case['pin']} {case['edge']} at {case['load']:.4g} fF, drop"
                         f" {value['fraction']:g}: measured {value['measured']:.2f} ps")

    lines += ["", "## Findings", "",
              "For each finding of the findings report, the resistance in the limiting stage that would move the "
              "derived max_capacitance onto the shipped one through the same extrinsic term is the one at which "
              "I_sat falls by the ratio of the two limits. It is found with `isat.sp` runs on copies that carry "
              f"resistors in that stage and edge only (at most {SEARCH_RUNS} runs, to {100 * SEARCH_TOLERANCE:g} % "
              "of the current), and one direct run at that resistance, at the shipped max_capacitance and the "
              "largest index slew, checks that the limiting transition lands on max_transition within "
              f"{limits.BOUND_PCT:g} % or {limits.BOUND_PS:g} ps. Where the derived limit is already below the "
              "shipped one, no positive resistance can move it up.", "",
              "| cell | pin | derived (fF) | shipped (fF) | limiting | source resistance | other cause |",
              "|---|---|---|---|---|---|---|"]
    rows = [(record, finding) for record in records for finding in record.get("findings", [])]
    for record, finding in rows:
        lines.append(f"| {record['cell']} | {finding['pin']} | {finding['derived']:.4g} | {finding['shipped']:.4g} |"
                     f" {finding['state']} {finding['edge']} | {finding['answer']} |"
                     f" {finding['other_cause'] or 'none found'} |")
    if not rows:
        lines.append("| none | | | | | | |")
    return "\n".join(lines) + "\n"
