import csv
import math
import json
import statistics
from pathlib import Path

from .. import limits, sets
from ..files import replacing, write_file

FINDING_PCT = 25.0
PIN_MEDIAN_PCT = 25.0


class ReportError(Exception):
    pass


def differs(derived, shipped, percent=FINDING_PCT):
    """A finding: the derived limit is off the shipped one by more than the share, either way."""
    if derived is None or shipped is None or not (math.isfinite(derived) and math.isfinite(shipped)) \
            or shipped <= 0 or derived <= 0:
        raise ReportError(f"cannot compare limits {derived} and {shipped}")
    return abs(derived - shipped) / shipped * 100.0 > percent


def findings(results):
    rows = []
    for result in results:
        for pin, record in sorted(result.get("limits", {}).items()):
            if "max_capacitance" not in record or record.get("shipped_max_capacitance") is None:
                continue
            derived, shipped = record["max_capacitance"], record["shipped_max_capacitance"]
            state, _, edge = record["limiting"].rpartition(":")
            rows.append({"cell": result["cell"], "flavour": result["flavour"], "corner": result["corner"],
                         "shipped_file": Path(result.get("shipped", "")).name,
                         "pin": pin, "derived": derived, "shipped": shipped,
                         "difference_pct": 100.0 * (derived - shipped) / shipped,
                         "finding": differs(derived, shipped), "state": state, "edge": edge,
                         "max_transition": record["max_transition"], "source": record["source"],
                         "receiver_load": record.get("receiver_limit", {}).get("load"),
                         "receiver_max_transition": record.get("receiver_limit", {}).get("max_transition"),
                         "receiver_pin": record.get("receiver_limit", {}).get("pin")})
    return rows


def read_written(path):
    """The run's library list: the files written and the cells left out, each with its reason."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read the library list {path}: {error}") from None
    if not (isinstance(record, dict) and isinstance(record.get("written"), list)
            and isinstance(record.get("left_out"), dict)):
        raise ReportError(f"{path}: a library list holds 'written' and 'left_out'")
    return record


def pin_kit_errors(result):
    """Model errors against the kit's tables, pooled per output pin."""
    pooled = {}
    for state in result.get("states", []):
        if "against_kit" not in state:
            raise ReportError(f"{result['cell']} {state['state']}: no model against the kit")
        for errors in state["against_kit"].values():
            pooled.setdefault(state["output"], []).extend(errors)
    return pooled


def pin_model_misses(result, percent=PIN_MEDIAN_PCT):
    """Pins whose model median against the kit is over the bound, with that median."""
    misses = {}
    for pin, errors in pin_kit_errors(result).items():
        if not errors:
            raise ReportError(f"{result['cell']}/{pin}: no kit grid point to compare")
        median = statistics.median(errors)
        if median > percent:
            misses[pin] = median
    return misses


def flavour_errors(results):
    """Per flavour and corner, the model's errors against the kit, split into delay and transition."""
    pooled = {}
    for result in results:
        for state in result.get("states", []):
            for name, errors in state.get("against_kit", {}).items():
                kind = name.split("_")[0]
                pooled.setdefault((result["flavour"], result["corner"]), {}).setdefault(kind, []).extend(errors)
    return pooled


def signoff_reference(folder, corner):
    """Signoff's own figure and its rows of written tables against the kit, where it has run."""
    report = Path(folder) / "report.json"
    if not report.exists():
        return None, []
    figures = json.loads(report.read_text()).get("figures", {})
    median = figures.get(f"kit_median_error_{corner}_plain_pct")
    rows = []
    table = Path(folder) / "models" / f"reference.{corner}.csv"
    if table.exists():
        with open(table) as handle:
            for row in csv.DictReader(handle):
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                if kit != 0:
                    rows.append({"cell": row["cell"], "table": row["table"],
                                 "error_pct": 100.0 * abs(own - kit) / abs(kit)})
    return median, rows


BINS_PER_DECADE = 5
LOG_FLOOR_PCT = 1e-3   # least left edge of the log axis


def _histogram_errors(errors):
    values = list(errors)
    if not values:
        raise ReportError("no errors to draw")
    for value in values:
        if value is None or not math.isfinite(value) or value < 0:
            raise ReportError(f"cannot draw an error of {value}")
    return values


def log_bins(errors):
    """Equal bins on a log axis, whole decades from the least error (at most down to the floor) to the greatest."""
    values = _histogram_errors(errors)
    positive = [value for value in values if value > 0]
    low = math.floor(math.log10(max(min(positive, default=LOG_FLOOR_PCT), LOG_FLOOR_PCT)))
    high = max(math.ceil(math.log10(max(positive))) if positive else low, low + 1)
    return [10.0 ** (low + step / BINS_PER_DECADE) for step in range((high - low) * BINS_PER_DECADE + 1)]


def histogram_figure(errors, title, bound=PIN_MEDIAN_PCT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    values = _histogram_errors(errors)
    bins = log_bins(values)
    below = sum(value < bins[0] for value in values)
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    axes.hist([max(value, bins[0]) for value in values], bins=bins, color="#4a6fa5", edgecolor="white")
    axes.set_xscale("log")
    axes.axvline(statistics.median(values), color="#b03a2e", linestyle="--",
                 label=f"median {statistics.median(values):.3g} %")
    axes.axvline(bound, color="#333333", linestyle=":", label=f"{bound:g} % bar")
    axes.set_xlabel(f"error (%), {BINS_PER_DECADE} equal bins per decade"
                    + (f", {below} below {bins[0]:g} % in the first" if below else ""))
    axes.set_ylabel(f"points of {len(values)}")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def histogram(errors, title, path, bound=PIN_MEDIAN_PCT):
    figure = histogram_figure(errors, title, bound)
    from matplotlib import pyplot

    with replacing(path) as temporary:
        figure.savefig(temporary, dpi=90, format="png")
    pyplot.close(figure)
    return path


def _number(value, digits=4):
    return "n/a" if value is None else f"{value:.{digits}g}"


def findings_markdown(rows, run):
    lines = ["# Findings", "", f"Made by `{run}`.", "",
             f"A pin is a finding where its derived and shipped max_capacitance differ by more than {FINDING_PCT:g} %."
             " Findings are reported, not failed.", "",
             "| cell | flavour | corner | pin | derived (fF) | shipped (fF) | difference | limiting state | edge |"
             " max_transition (ps) | source | finding |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['flavour']} | {row['corner']} | {row['pin']} | {_number(row['derived'])} |"
                     f" {_number(row['shipped'])} | {row['difference_pct']:+.1f} % | {row['state']} | {row['edge']} |"
                     f" {row['max_transition']:g} | {row['source']} | {'yes' if row['finding'] else 'no'} |")
    lines += default_limit_markdown(rows)
    lines += ["", "## Receiver-limited loads", "",
              "The load at which the output transition reaches the least input max_transition of the shipped file.",
              "", "| cell | corner | pin | receiver max_transition (ps) | from input | load (fF) |",
              "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['pin']} | {_number(row['receiver_max_transition'])} |"
                     f" {row['receiver_pin']} | {_number(row['receiver_load'])} |")
    return "\n".join(lines) + "\n"


def default_limit_markdown(rows):
    """The shipped files whose default_max_transition sets an output limit, naming any file that departs from
    the other files of its family."""
    files = {}
    for row in rows:
        if row["source"] == "default_max_transition":
            entry = files.setdefault(row["shipped_file"], {"value": row["max_transition"], "pins": [],
                                                          "family": sets.FAMILY[sets.split_name(row["cell"])[0]]})
            entry["pins"].append(f"{row['cell']}/{row['pin']} ({row['corner']})")
    if not files:
        return []
    lines = ["", "## Limits from default_max_transition", "",
             "These output pins have no max_transition of their own, so their limit follows the"
             " default_max_transition of their shipped file.", "",
             "| shipped file | default_max_transition (ps) | output pins |", "|---|---|---|"]
    for name, entry in sorted(files.items()):
        lines.append(f"| {name} | {entry['value']:g} | {', '.join(entry['pins'])} |")
    for family in sorted({entry["family"] for entry in files.values()}):
        members = {name: entry for name, entry in files.items() if entry["family"] == family}
        values = sorted({entry["value"] for entry in members.values()})
        if len(values) < 2:
            continue
        counts = {value: sum(entry["value"] == value for entry in members.values()) for value in values}
        usual = [value for value in values if counts[value] == max(counts.values())]
        if len(usual) > 1:
            lines += ["", f"The {family} files differ: " + ", ".join(
                f"{', '.join(sorted(n for n, e in members.items() if e['value'] == value))} give {value:g} ps"
                for value in values) + "."]
            continue
        for name, entry in sorted(members.items()):
            if entry["value"] != usual[0]:
                lines += ["", f"{name} gives {entry['value']:g} ps where the other {family} files give"
                          f" {usual[0]:g} ps, so the limits of {', '.join(entry['pins'])} follow {entry['value']:g} ps."]
    return lines


def other_load_rows(results):
    """Per cell, output and load on the other outputs: the runs, those that miss, and the worst table error."""
    rows = []
    for result in results:
        record = result.get("other_loads")
        if record is None:
            if len(result.get("limits", {})) > 1:
                raise ReportError(f"{result['cell']}: no runs with the outputs loaded apart")
            continue
        if not record.get("checks"):
            raise ReportError(f"{result['cell']}: the runs with the outputs loaded apart hold no check")
        groups = {}
        for check in record["checks"]:
            groups.setdefault((check["state"].split(".")[0], check["other_load"]), []).append(check)
        for (output, other_load), checks in sorted(groups.items()):
            worst = None
            for check in checks:
                for name, item in sorted(check["errors"].items()):
                    if not (math.isfinite(item["table"]) and math.isfinite(item["run"])) or item["table"] == 0:
                        raise ReportError(f"{result['cell']} {check['state']} {name}: cannot compare "
                                          f"{item['run']} with {item['table']}")
                    share = 100.0 * (item["run"] - item["table"]) / abs(item["table"])
                    if worst is None or abs(share) > abs(worst["error_pct"]):
                        worst = {"error_pct": share, "state": check["state"], "table": name,
                                 "run": item["run"], "value": item["table"]}
            base = result.get("base") or sets.split_name(result["cell"])[0]
            rows.append({"cell": result["cell"], "base": base, "output": output,
                         "other_load": other_load, "runs": len(checks),
                         "misses": sum(not check["passed"] for check in checks),
                         "unmeasured": [f"{check['state']}: {check['failed']}" for check in checks
                                        if "failed" in check],
                         "limit_misses": sum(check["limit"] is not None and not check["limit"]["passed"]
                                             for check in checks),
                         "worst": worst, "problems": record["problems"]})
    return rows


def _worst_text(row):
    worst = row["worst"]
    if worst is None:
        return "no run gave a measure"
    return (f"{worst['error_pct']:+.0f} % ({worst['table']} of {worst['state']}, {worst['run']:.4g} ps against"
            f" {worst['value']:.4g} ps)")


def _fax1_markdown(rows):
    lines = ["", "FAx1's SN output is gated directly by the CON net, so SN's delay depends on the load on CON. An NLDM"
             " table of SN is indexed by SN's own load, and ours are simulated with CON at the same load, so it cannot"
             " hold that dependence. The SN runs measure it:", ""]
    for cell in sorted({row["cell"] for row in rows if row["base"] == "FAx1"}):
        sn = {row["other_load"] > 0: row for row in rows if row["cell"] == cell and row["output"] == "SN"}
        if set(sn) != {False, True}:
            raise ReportError(f"{cell}: SN is not run with CON both unloaded and at its max_capacitance")
        lines.append(f"- {cell}: SN's worst error is {_worst_text(sn[True])} with CON at"
                     f" {sn[True]['other_load']:.4g} fF, and {_worst_text(sn[False])} with CON unloaded.")
    lines += ["", "NLDM can hold the dependence only through timing groups of SN related to the CON output, and"
              " OpenSTA reads such a group with a warning (Warning 1212, timing group from output port)."]
    if any(row["misses"] for row in rows if row["base"] == "FAx1" and row["output"] == "SN"):
        lines[-1] += " FAx1 is therefore left out of the library while its SN runs miss."
    else:
        lines[-1] += " Here the SN runs agree with the tables."
    return lines


def other_loads_markdown(results):
    rows = other_load_rows(results)
    if not rows:
        return ""
    lines = ["", "## Outputs loaded apart", "",
             "The tables of a multi-output cell are simulated with every output at the same load. Each state is also"
             " run with the other outputs unloaded and at the least of their own max_capacitance, at the middle index"
             f" slew and the first load, where its delay and transition must lie within {limits.BOUND_PCT:g} % or"
             f" {limits.BOUND_PS:g} ps of the table, and at its own max_capacitance, where its transition must not"
             " exceed max_transition by more than that.", "",
             "| cell | output | other outputs at (fF) | runs | runs that miss | limit runs over | worst table error |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['output']} | {row['other_load']:.4g} | {row['runs']} | {row['misses']} |"
                     f" {row['limit_misses']} | {_worst_text(row)} |")
    notes = sorted({text for row in rows for text in row["unmeasured"] + row["problems"]})
    if notes:
        lines += ["", "Runs that gave no measure, and states that were not run:", ""] + [f"- {_cell(text)}"
                                                                                            for text in notes]
    if any(row["base"] == "FAx1" for row in rows):
        lines += _fax1_markdown(rows)
    return "\n".join(lines) + "\n"


def _cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


SLEW_GAP_PCT = 25.0    # OpenSTA's output slew against ngspice's, per path stage


def opensta_markdown(timed):
    """OpenSTA's own findings, with the stages of the timed paths where its slew departs from ngspice's."""
    lines = ["", "## OpenSTA", "",
             "OpenSTA 3.1.0 takes the slew at a cell output as the largest over every timing arc into the pin, "
             "including `when` groups that case analysis disables (`report_edges` lists them as disabled by "
             "constant) and, with the side input held by `set_case_analysis` on a port, the arcs from that pin "
             "looked up at a slew of zero. The delay still comes from the enabled arc only. Removing the "
             "unconditional groups does not change it, and tying the side input in the netlist drops only the "
             "side pin's arcs. `sta/slew_merge.tcl` and `sta/slew_merge.v` show it on one XOR2 with made-up "
             "tables (`tests/test_slew_merge.py`).", "",
             f"The stages of the timed paths below are those whose OpenSTA output slew differs from ngspice's by "
             f"more than {SLEW_GAP_PCT:g} %. Where OpenSTA is higher, the cell has other `when` groups from the "
             "same pin and the merging above is the likely cause. Where it is lower, the stage is driven by a slow "
             "real edge whose shape differs from the driver waveform at the same 10 % to 90 % slew. The path "
             "delays are judged in `paths.md`.", ""]
    rows = []
    for record in (timed or {}).get("records", []):
        for stage in record.get("stages", []):
            sta, spice = stage.get("sta_slew_ps"), stage.get("spice_slew_ps")
            if sta is None or not spice:
                continue
            gap = 100.0 * (sta - spice) / spice
            if abs(gap) > SLEW_GAP_PCT:
                rows.append(f"| {record['name']} | {record['edge']} | {stage['instance']} | {stage['cell']} |"
                            f" {sta:.2f} | {spice:.2f} | {gap:+.0f} % |")
    if timed is None:
        lines.append("The timed paths have not run, so no stage is listed.")
    elif rows:
        lines += ["| path | input edge | instance | cell | slew OpenSTA (ps) | slew ngspice (ps) | difference |",
                  "|---|---|---|---|---|---|---|"] + rows
    else:
        lines.append("No stage of the timed paths differs by that much.")
    lines += ["",
              "`report_check_types -violators` leaves out a max_capacitance violation whose slack is under one unit "
              "of capacitance, which the full report marks VIOLATED. On the over-limit net of the timed paths "
              "(AOI22xp5_L driving five INVx8_R) a trial with smaller pin capacitances gave 19.29 fF against "
              "18.36 fF, VIOLATED in the full report and absent from the `-violators` form, so `sta/paths.tcl` "
              "reads the full report. `sta/violators.tcl` shows it (`tests/test_sta_violators.py`)."]
    return "\n".join(lines) + "\n"


def _median_worst(errors):
    if not errors:
        return "missing | missing"
    return f"{statistics.median(errors):.1f} % | {max(errors):.0f} %"


def library_markdown(written):
    left_out = written["left_out"]
    count = f"{len(left_out)} cell is" if len(left_out) == 1 else f"{len(left_out)} cells are"
    lines = ["", "## Library", "", f"{len(written['written'])} libraries are written and {count} left out."]
    if left_out:
        lines += ["", "| cell and corner left out | reason |", "|---|---|"]
        lines += [f"| {name} | {_cell(reason)} |" for name, reason in sorted(left_out.items())]
    return lines


def verdict_markdown(own):
    lines = ["", "## Own verdicts", "",
             f"`verdicts.json` holds {own.passed + own.failed} own verdicts. Judged against `signoff/pending`,"
             f" {own.passed} pass, {own.pending} fail under a pending row, and {len(own.problems)} problems are found."]
    if own.problems:
        lines += [""] + [f"- {_cell(problem)}" for problem in own.problems]
    return lines


def summary_markdown(results, run, signoff_medians, corner_medians, written, own):
    lines = ["# Limits and drive model", "", f"Made by `{run}`."]
    lines += library_markdown(written) + verdict_markdown(own)
    lines += ["", "## Limits", "",
              "| cell | corner | pin | max_capacitance (fF) | limiting | direct run error | first estimate error |"
              " points | core-s | peak session MB |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        cost = result.get("cost", {})
        for pin, record in sorted(result.get("limits", {}).items()):
            if "max_capacitance" not in record:
                lines.append(f"| {result['cell']} | {result['corner']} | {pin} | failed: {_cell(record.get('error'))} |"
                             " | | | | | |")
                continue
            verification = record["verification"]
            lines.append(f"| {result['cell']} | {result['corner']} | {pin} | {record['max_capacitance']:.4g} |"
                         f" {record['limiting']} |"
                         f" {verification['error_pct']:+.2f} % | {record['first_error_pct']:+.2f} % |"
                         f" {cost.get('points', 0)} + {cost.get('cached', 0)} cached |"
                         f" {cost.get('core_seconds', 0):.0f} | {cost.get('peak_session_kb', 0) / 1024:.0f} |")
    lines += ["", "## Model against the kit", "",
              "The drive model is evaluated at every grid point of the kit's table of the same arc and edge. Its"
              f" median per flavour and corner is the claim's own figure, with a bar of {PIN_MEDIAN_PCT:g} %.", "",
              "| flavour | corner | kind | points | median | max |", "|---|---|---|---|---|---|"]
    for (flavour, corner), kinds in sorted(corner_medians.items()):
        for kind, errors in sorted(kinds.items()):
            lines.append(f"| {flavour} | {corner} | {kind} | {len(errors)} | {_median_worst(errors)} |")
    medians = [f"{corner} {'not given' if median is None else f'{median:.2f} %'}"
               for corner, median in (signoff_medians or {}).items()]
    lines += ["", "Signoff's `reference` figure (written tables against the kit, median): "
              + (", ".join(medians) or "signoff has not run") + ".", "",
              "## Fits", "",
              "Kit median and kit max are the drive model against every grid point of the kit's table, per arc"
              " state, kind and edge, and the max shows where the small model stops holding. Midpoints are the"
              " refinement midpoints inside the base grid, none of which entered the fit. Their median is an own"
              f" gate of {PIN_MEDIAN_PCT:g} % per state, kind and edge, and midpoints on load axes extended past the"
              " base grid are reported apart and gate nothing. No written table value comes from the drive model,"
              " so these figures are not the bound on points that a model never saw. That bound is held where a"
              " model is used, by the refinement midpoints of every written table against bilinear interpolation"
              " and by the direct run at each limit.", "",
              "| cell | corner | state | fit | t_0 or u_0 (ps) | k_s or u_s | V (V) | I_sat (mA) | r_t (kohm) | rms (ps) |"
              " kit median | kit max | midpoints median | midpoints max | beyond base median |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for state in result.get("states", []):
            for name, fit in sorted(state.get("fits", {}).items()):
                kit = state.get("against_kit", {}).get(name)
                unseen = state.get("unseen", {}).get(name)
                beyond = state.get("unseen_beyond_base", {}).get(name)
                lines.append(f"| {result['cell']} | {result['corner']} | {state['state']} | {name} | {fit['intercept']:.3g} |"
                             f" {fit['slope']:.3g} | {fit['voltage']:.3g} | {fit['isat'] * 1e3:.3g} |"
                             f" {fit['r_t'] / 1e3:.3g} | {fit['residual_rms']:.3g} |"
                             f" {_median_worst(kit)} | {_median_worst(unseen)} |"
                             + (f" {statistics.median(beyond):.1f} % |" if beyond else " none |"))
    return "\n".join(lines) + "\n"


def write_reports(results, folder, run, signoff_folder, written, own, timed=None):
    """Every text and histogram is made before the first file is written, so a failure leaves the old reports."""
    folder = Path(folder)
    rows = findings(results)
    findings_text = findings_markdown(rows, run) + other_loads_markdown(results) + opensta_markdown(timed)
    pooled = flavour_errors(results)
    pictures = []
    for (flavour, corner), kinds in sorted(pooled.items()):
        for kind, errors in sorted(kinds.items()):
            pictures.append((errors, f"fitted {kind} model against the kit, {flavour} {corner}",
                             f"model_kit_{kind}_{flavour}_{corner}.png"))
    signoff_medians = {}
    for corner in sorted({result["corner"] for result in results}, key=sets.CORNERS.index):
        median, reference_rows = signoff_reference(signoff_folder, corner)
        if (Path(signoff_folder) / "report.json").exists():
            signoff_medians[corner] = median
        flavours = {}
        for row in reference_rows:
            flavours.setdefault(row["cell"].rpartition("_")[2], []).append(row["error_pct"])
        for flavour, errors in sorted(flavours.items()):
            pictures.append((errors, f"written tables against the kit (signoff), {flavour} {corner}",
                             f"reference_{flavour}_{corner}.png"))
    summary_text = summary_markdown(results, run, signoff_medians, pooled, written, own)
    for errors, title, _ in pictures:
        try:
            _histogram_errors(errors)
        except ReportError as error:
            raise ReportError(f"{title}: {error}") from None

    folder.mkdir(parents=True, exist_ok=True)
    write_file(folder / "findings.md", findings_text)
    write_file(folder / "summary.md", summary_text)
    return rows, [histogram(errors, title, folder / name) for errors, title, name in pictures]
