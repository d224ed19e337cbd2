import math
import re

from .comparison import BOUND_PCT, BOUND_PS, compared_points


# REPORT

def _one_line(text, length=240):
    text = " ".join(str(text).split())
    return text if len(text) <= length else text[:length - 3] + "..."


def short_error(text, length=240):
    """An exception on one line: its first line and the lines of ngspice's output that say what went wrong."""
    lines = [line.strip() for line in str(text).splitlines() if line.strip()]
    if not lines:
        return ""
    telling = list(dict.fromkeys(line for line in lines[1:] if re.search(r"error|unknown|unable", line, re.IGNORECASE)))
    return _one_line(" ".join(lines[:1] + telling[:3]), length)


def failure_text(record):
    """CharLib's error on each back end, or what else kept the cell from a comparison."""
    if record.get("passed"):
        return ""
    texts = []
    for attempt in record["attempts"]:
        simulations = attempt.get("simulations") or {}
        count = (f", {simulations.get('started', 0)} of {attempt['limit']} simulations started and "
                 f"{simulations.get('returned', 0)} finished" if simulations else "")
        texts.append(f"{attempt['attempt']}: {short_error(attempt['error'])} in {attempt.get('where')}{count}")
    if "comparison" in record and "error" in record["comparison"]:
        texts.append(record["comparison"]["error"])
    if "one_point" in record and not record["one_point"]["passed"]:
        texts.append("one point: " + record["one_point"]["detail"])
    return "; ".join(texts)


def _number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}g}"


def speed_ratio(record, figure="seconds_per_edge"):
    speed = record.get("speed") or {}
    charlib, ours = speed.get("charlib"), speed.get("ours")
    if not charlib or not charlib.get("whole_grid") or not ours or not ours.get(figure):
        return None
    return charlib[figure] / ours[figure]


def summary_lines(study):
    lines = []
    for tail, record in study["cells"].items():
        outcome = "compared" if record["passed"] else "FAILED"
        wall, core = speed_ratio(record), speed_ratio(record, "core_seconds_per_edge")
        lines.append(f"{tail}: {outcome}" + (f", {failure_text(record)}" if not record["passed"] else
                                             f", {compared_points(record['comparison'])} like points")
                     + ("" if wall is None else f"; CharLib takes {wall:.2f} times our wall time and {core:.2f} "
                        "times our core-seconds per simulated edge"))
    return lines


def markdown(study):
    versions = next((attempt.get("versions") for record in study["cells"].values()
                     for attempt in record["attempts"] if attempt.get("versions")), None) or {}
    cut = ("CI's cut of the sample (R12 of the design review), INVx8_R over its base grid" if study["ci_cut"]
           else f"every cell of the {study['set']} set over its base grid")
    lines = ["# CharLib as a peer", "",
             f"Run: {study['run']}. CharLib {versions.get('charlib')} with PySpice {versions.get('PySpice')}, "
             f"numpy {versions.get('numpy')} and liberty-parser {versions.get('liberty-parser')} in "
             f"`.venv-charlib`, on {cut}. Every back end that CharLib and PySpice offer is tried in turn until one "
             "writes a Liberty file.", ""]

    lines += ["## Attempts", "",
              "| cell | attempt | bsimcmg.osdi loaded by | outcome | simulations started / finished / needed "
              "| wall s | error | stopped in |", "|---|---|---|---|---|---|---|---|"]
    for tail, record in study["cells"].items():
        for attempt in record["attempts"]:
            simulations = attempt.get("simulations") or {}
            loaded = ".spiceinit" if attempt["osdi_through"] == "spiceinit" else "pre_osdi in the netlist"
            lines.append(f"| {tail} | {attempt['attempt']} ({attempt['simulator']}) | {loaded} | "
                         f"{attempt['outcome']} | {simulations.get('started', '-')} / "
                         f"{simulations.get('returned', '-')} / {attempt['limit']} | "
                         f"{_number(attempt.get('wall_seconds'))} | "
                         f"{'' if attempt['outcome'] == 'wrote' else short_error(attempt['error']).replace('|', '/')} | "
                         f"{attempt.get('where') or ''}"
                         + (f" ({attempt['innermost']})" if attempt.get("innermost") else "") + " |")
    lines.append("")
    for tail, record in study["cells"].items():
        for attempt in record["attempts"]:
            printed = attempt.get("printed_measures") or {}
            transient = ((attempt.get("simulations") or {}).get("by_analysis") or {}).get("transient", 0)
            if printed and attempt["outcome"] != "wrote":
                lines.append(f"On {tail}, attempt {attempt['attempt']}, ngspice printed "
                             + ", ".join(f"{name} {count} times" for name, count in printed.items())
                             + f" over {transient} transient runs before CharLib stopped, so the device model "
                             "loaded and the runs finished; CharLib stopped while reading the measures back.")
    lines.append("")

    lines += ["## Configuration", "",
              "CharLib gets the prepared netlist with the cell's own `.subckt` moved first, the kit's model card "
              "by `.include`, and `.spiceinit` with the OSDI library and one thread in its run folder. Cell and pin "
              "names are given in capitals, as CharLib compares them that way. Where CharLib cannot take what we "
              "use, it runs its own method:", "",
              "- Input: CharLib drives a linear ramp over the whole swing for its index value, so it is given our "
              "slew divided by the share of the swing between the slew thresholds, and its index is mapped back "
              "before points are matched. Our decks use the shipped driver waveform, whose tail is slower.",
              "- Side states: CharLib takes none. It runs every sensitising vector of the function, in both "
              "directions, and writes for each arc and edge the one with the greatest mean delay, without `when`. "
              "It is compared with our timing group without `when`, which for several states is the slowest "
              "value at each point.",
              "- Other outputs: CharLib leaves every output but the measured one unloaded, where we load them all.",
              "- Solver and step: CharLib's decks have no KLU option and take its own step, a quarter of the least "
              "slew, and its own stop time.", "",
              "| cell | supply V | temperature C | slew thresholds | delay thresholds rise / fall | our slews (ps) "
              "| CharLib's slews | loads (fF) | functions |", "|---|---|---|---|---|---|---|---|---|"]
    for tail, record in study["cells"].items():
        first = record["attempts"][0]
        levels = first["thresholds"]
        lines.append(f"| {tail} | {first['supply']:g} | {first['temperature']:g} | {levels['low']:g}, "
                     f"{levels['high']:g} | {levels['low_to_high']:g} / {levels['high_to_low']:g} | "
                     f"{', '.join(f'{s:g}' for s in first['slews'])} | "
                     f"{', '.join(f'{s:g}' for s in first['charlib_slews'])} | "
                     f"{', '.join(f'{c:g}' for c in first['loads'])} | {'; '.join(first['functions'])} |")
        for note in first["grid_notes"]:
            lines.append(f"\n{tail}: {note}.")
    lines.append("")

    lines += ["## Table differences", ""]
    compared = [(tail, record) for tail, record in study["cells"].items() if "rows" in record.get("comparison", {})]
    if not compared:
        lines += ["No table was compared, because CharLib wrote no Liberty file on any back end. The comparison "
                  "has failed with CharLib's error above.", ""]
    else:
        lines += [f"CharLib minus ours at each like point; a point is outside when it differs by more than "
                  f"{BOUND_PCT:g} % and more than {BOUND_PS:g} ps.", "",
                  "| cell | pin | related | when | table | points | median % | worst % | median ps | worst ps "
                  "| outside |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for tail, record in compared:
            for row in record["comparison"]["rows"]:
                if not row["points"]:
                    lines.append(f"| {tail} | {row['pin']} | {row['related']} | {row['when']} | {row['table']} | 0 "
                                 "| - | - | - | - | - |")
                    continue
                lines.append(f"| {tail} | {row['pin']} | {row['related']} | {row['when']} | {row['table']} | "
                             f"{row['points']} | {row['median_pct']:.2f} | {row['worst_pct']:+.2f} | "
                             f"{row['median_ps']:.2f} | {row['worst_ps']:+.2f} | {len(row['outside'])} |")
            comparison = record["comparison"]
            for text in comparison["grids"]:
                lines.append(f"\nGrid differs: {text}.")
            if comparison["only_ours"]:
                lines.append(f"\nOnly in ours: {', '.join(comparison['only_ours'])}.")
            if comparison["only_theirs"]:
                lines.append(f"\nOnly in CharLib's: {', '.join(comparison['only_theirs'])}.")
        lines.append("")
        lines += ["## One point against a direct run", ""]
        for tail, record in compared:
            point = record.get("one_point", {})
            if "table" in point:
                lines.append(f"{tail} {point['pin']} from {point['related']} {point['table']} at {point['slew']:g} ps "
                             f"and {point['load']:g} fF: CharLib {point['charlib']:.4g} ps, our direct run "
                             f"{point['direct']:.4g} ps and {point['direct_other']:.4g} ps on the other edge; "
                             f"{point['detail']}.")
            else:
                lines.append(f"{tail}: {point.get('detail', 'not run')}.")
        lines.append("")

    lines += ["## Speed", "",
              "Both from an empty cache in the same run on the same machine, one after the other. CharLib "
              "simulates one input edge per run; each of our runs holds both edges of a point.", "",
              "| cell | simulator | simulated edges | wall s | core-s | wall s per edge | core-s per edge "
              "| load average before / after |",
              "|---|---|---|---|---|---|---|---|"]
    for tail, record in study["cells"].items():
        speed = record.get("speed") or {}
        load = f"{record['load_average'][0]:.1f} / {record.get('load_average_after', [math.nan])[0]:.1f}"
        charlib, ours = speed.get("charlib"), speed.get("ours")
        if charlib:
            part = "" if charlib.get("whole_grid") else ", part of one vector's grid"
            lines.append(f"| {tail} | CharLib, {charlib['attempt']} ({charlib['finished']} of {charlib['started']} "
                         f"runs finished{part}) | {charlib['edges']} | {charlib['wall_seconds']:.1f} | "
                         f"{charlib['core_seconds']:.1f} | {charlib['seconds_per_edge']:.3f} | "
                         f"{charlib['core_seconds_per_edge']:.3f} | {load} |")
        else:
            lines.append(f"| {tail} | CharLib | no transient run | - | - | - | - | {load} |")
        if ours:
            lines.append(f"| {tail} | ours, base grid | {ours['edges']} | {ours['wall_seconds']:.1f} | "
                         f"{ours['core_seconds']:.1f} | {_number(ours['seconds_per_edge'])} | "
                         f"{_number(ours['core_seconds_per_edge'])} | {load} |")
        wall, core = speed_ratio(record), speed_ratio(record, "core_seconds_per_edge")
        if wall is not None:
            lines.append(f"\n{tail}: CharLib takes {wall:.2f} times our wall time and {core:.2f} times our "
                         "core-seconds per simulated edge.\n")
    return "\n".join(lines).rstrip() + "\n"
