import json
import math
import statistics
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import pending_rows, text_file
from jamlimit import cli, flow, model, sets
from jamlimit.checks import report, verdicts


@pytest.mark.parametrize("derived, shipped, expected", [
    (125.1, 100.0, True), (124.9, 100.0, False),     # derived above shipped
    (74.9, 100.0, True), (75.1, 100.0, False),       # derived below shipped
])
def test_finding_just_past_and_inside_both_ways(derived, shipped, expected):
    assert report.differs(derived, shipped) is expected


@pytest.mark.parametrize("derived, shipped", [(None, 100.0), (100.0, None), (math.nan, 100.0), (100.0, 0.0)])
def test_finding_refuses_missing_limits(derived, shipped):
    with pytest.raises(report.ReportError):
        report.differs(derived, shipped)


def limit_record(derived, shipped):
    return {"max_capacitance": derived, "shipped_max_capacitance": shipped, "limiting": "Y.A.B1:rise",
            "max_transition": 4000.0, "source": "default_max_transition",
            "receiver_limit": {"load": 20.0, "max_transition": 320.0, "pin": "A"}}


def test_findings_rows_name_state_edge_and_source():
    result = {"cell": "XOR2xp5_ASAP7_75t_R", "flavour": "R", "corner": "tt",
              "limits": {"Y": limit_record(230.0, 23.04)}}
    [row] = report.findings([result])
    assert row["finding"] and (row["state"], row["edge"]) == ("Y.A.B1", "rise")
    assert row["source"] == "default_max_transition" and row["receiver_load"] == 20.0
    assert row["difference_pct"] == pytest.approx(100 * (230.0 - 23.04) / 23.04)


def corner_result(cell, corner, file, limit):
    record = dict(limit_record(230.0, 23.04), max_transition=limit)
    return {"cell": cell, "flavour": cell.rpartition("_")[2], "corner": corner, "shipped": f"/lib/{file}",
            "limits": {"Y": record}}


SIMPLE_FILES = {"ff": "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz", "ss": "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
                "tt": "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"}


@pytest.mark.parametrize("order", [["ff", "ss", "tt"], ["tt", "ss", "ff"]])
def test_findings_name_the_file_whose_default_limit_departs_from_its_family(order):
    limits = {"tt": 4000.0, "ff": 320.0, "ss": 4000.0}
    results = [corner_result("XOR2xp5_ASAP7_75t_R", corner, SIMPLE_FILES[corner], limits[corner]) for corner in order]
    results.append(corner_result("INVx8_ASAP7_75t_R", "ff", "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz", 320.0))
    text = report.findings_markdown(report.findings(results), "test")
    assert ("asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz gives 320 ps where the other SIMPLE files give 4000 ps,"
            " so the limits of XOR2xp5_ASAP7_75t_R/Y (ff) follow 320 ps.") in text
    assert text.count("where the other") == 1
    assert "| asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_R/Y (ss) |" in text
    assert "| XOR2xp5_ASAP7_75t_R | ff | Y | 320 | A | 20 |" in text


@pytest.mark.parametrize("order", [["ff", "tt"], ["tt", "ff"]])
def test_findings_name_both_files_of_a_family_split_evenly(order):
    limits = {"tt": 4000.0, "ff": 320.0}
    results = [corner_result("XOR2xp5_ASAP7_75t_R", corner, SIMPLE_FILES[corner], limits[corner]) for corner in order]
    text = report.findings_markdown(report.findings(results), "test")
    assert ("The SIMPLE files differ: asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz give 320 ps,"
            " asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz give 4000 ps.") in text
    assert "where the other" not in text


def test_findings_of_one_default_per_family_name_no_file():
    results = [corner_result("XOR2xp5_ASAP7_75t_R", corner, SIMPLE_FILES[corner], 4000.0) for corner in ("tt", "ss")]
    text = report.findings_markdown(report.findings(results), "test")
    assert "## Limits from default_max_transition" in text
    assert "files differ" not in text and "where the other" not in text


def kit_result(errors):
    return {"cell": "INVx8_ASAP7_75t_R", "states": [
        {"state": "Y.A", "output": "Y", "against_kit": {"delay_rise": errors}}]}


@pytest.mark.parametrize("median, missed", [(25.01, True), (24.99, False)])
def test_pin_model_median_bound(median, missed):
    misses = report.pin_model_misses(kit_result([3.0, median, 200.0]))
    assert ("Y" in misses) is missed


def test_pin_model_without_kit_errors_fails():
    result = kit_result([1.0])
    del result["states"][0]["against_kit"]
    with pytest.raises(report.ReportError):
        report.pin_model_misses(result)
    with pytest.raises(report.ReportError):
        report.pin_model_misses(kit_result([]))


def test_model_against_kit_by_hand():
    fit = model.Fit("delay", "rise", intercept=5.0, slope=0.1, voltage=0.35, isat=0.7e-3, residual_rms=0.0,
                    residual_max_pct=0.0, points=49)
    # 5 + 0.1 * 40 + 20 fF * 0.35 V / 0.7 mA = 5 + 4 + 10 = 19 ps against a kit value of 20 ps
    errors = model.against_table(fit, [40.0, 80.0], [20.0, 40.0], [[20.0, 1.0], [1.0, 1.0]], 1e-15, 1e-12)
    assert errors[0] == pytest.approx(5.0)


def test_model_against_kit_refuses_nan_fit():
    fit = model.Fit("delay", "rise", math.nan, 0.1, 0.35, 0.7e-3, 0.0, 0.0, 49)
    with pytest.raises(model.ModelError):
        model.against_table(fit, [40.0, 80.0], [20.0, 40.0], [[20.0, 1.0], [1.0, 1.0]], 1e-15, 1e-12)


def test_arc_without_shipped_table_fails():
    job = SimpleNamespace(name="INVx8_ASAP7_75t_R", cap_scale=1e-15, time_scale=1e-12)
    reference = SimpleNamespace(tables={"cell_fall": None})
    grid = SimpleNamespace(arc_state=SimpleNamespace(label="Y.A", reference=reference))
    fit = model.Fit("delay", "rise", 5.0, 0.1, 0.35, 0.7e-3, 0.0, 0.0, 49)
    with pytest.raises(model.ModelError, match="no shipped cell_rise table"):
        flow._against_kit(job, grid, {("delay", "rise"): fit})


# HISTOGRAMS

def test_histogram_writes_png(tmp_path):
    path = report.histogram(list(np.linspace(0, 180, 50)), "test", tmp_path / "h.png")
    assert path.read_bytes()[:4] == b"\x89PNG"


def drawn(errors):
    from matplotlib import pyplot

    figure = report.histogram_figure(errors, "test")
    [axes] = figure.axes
    bars = axes.patches
    assert all(left.get_x() + left.get_width() == pytest.approx(right.get_x()) for left, right in zip(bars, bars[1:]))
    edges = [bar.get_x() for bar in bars] + [bars[-1].get_x() + bars[-1].get_width()]
    lines = {line.get_label(): line.get_xdata()[0] for line in axes.lines}
    counts = [bar.get_height() for bar in bars]
    scale = axes.get_xscale()
    pyplot.close(figure)
    return edges, lines, counts, scale


def test_histogram_bins_are_equal_on_a_log_axis():
    errors = [0.04, 0.3, 2.0, 7.5, 8.0, 31.0, 180.0]
    edges, _, counts, scale = drawn(errors)
    steps = np.diff(np.log10(edges))
    assert scale == "log" and steps == pytest.approx(np.full(len(steps), 1 / report.BINS_PER_DECADE))
    assert edges[0] <= min(errors) and edges[-1] >= max(errors) and sum(counts) == len(errors)


def test_histogram_marks_median_and_bar():
    errors = [0.5, 3.0, 12.0, 40.0, 90.0]
    _, lines, _, _ = drawn(errors)
    assert lines[f"median {statistics.median(errors):.3g} %"] == pytest.approx(12.0)
    assert lines["25 % bar"] == pytest.approx(report.PIN_MEDIAN_PCT)


@pytest.mark.parametrize("errors", [[0.02, 5.0, 300.0], [300.0, 5.0, 0.02]])
def test_log_bins_span_least_and_greatest_in_either_order(errors):
    edges = report.log_bins(errors)
    assert edges[0] == pytest.approx(0.01) and edges[-1] == pytest.approx(1000.0)


def test_histogram_counts_an_exact_point_in_the_first_bin():
    edges, _, counts, _ = drawn([0.0, 0.5, 4.0])
    assert sum(counts) == 3 and edges[0] == pytest.approx(0.1)


@pytest.mark.parametrize("errors", [[], [1.0, math.nan], [math.inf], [-1.0, 2.0], [None]])
def test_histogram_refuses_empty_or_unreadable_errors(errors, tmp_path):
    with pytest.raises(report.ReportError):
        report.histogram(errors, "test", tmp_path / "h.png")
    assert not (tmp_path / "h.png").exists()


# OUTPUTS LOADED APART

def loaded_apart_check(state, other_load, run, table=46.0, name="cell_fall"):
    passed = abs(run - table) <= max(0.05 * table, 2.0)
    return {"state": state, "other_load": other_load, "slew": 40.0, "load": 0.72, "passed": passed,
            "limit": {"passed": True}, "errors": {name: {"table": table, "run": run, "error": run - table,
                                                         "passed": passed}}}


def fax1_result(first, second):
    checks = [loaded_apart_check("SN.A.B0CI1", 229.2, first), loaded_apart_check("SN.CI.A1B0", 229.2, second),
              loaded_apart_check("SN.A.B0CI1", 0.0, 36.0), loaded_apart_check("SN.CI.A1B0", 0.0, 40.0),
              loaded_apart_check("CON.A.B1CI0", 157.0, 45.0), loaded_apart_check("CON.A.B1CI0", 0.0, 46.5)]
    return {"cell": "FAx1_ASAP7_75t_R", "flavour": "R", "corner": "tt", "limits": {"CON": {}, "SN": {}},
            "other_loads": {"checks": checks, "problems": [], "passed": False}}


@pytest.mark.parametrize("first, second, state", [(1972.0, 900.0, "SN.A.B0CI1"), (900.0, 1972.0, "SN.CI.A1B0")])
def test_loaded_apart_worst_error_from_the_record_in_either_order(first, second, state):
    [row] = [row for row in report.other_load_rows([fax1_result(first, second)])
             if row["output"] == "SN" and row["other_load"] > 0]
    assert row["worst"]["state"] == state and row["worst"]["error_pct"] == pytest.approx(100 * (1972 - 46) / 46)
    assert row["misses"] == 2 and row["runs"] == 2


def test_fax1_finding_gives_measured_errors_and_the_reason():
    text = report.other_loads_markdown([fax1_result(1972.0, 900.0)])
    assert "## Outputs loaded apart" in text and "Warning 1212" in text
    assert f"{100 * (1972 - 46) / 46:+.0f} % (cell_fall of SN.A.B0CI1, 1972 ps against 46 ps) with CON at 229.2 fF" \
        in text
    assert f"{100 * (36 - 46) / 46:+.0f} % (cell_fall of SN.A.B0CI1, 36 ps against 46 ps) with CON unloaded" in text


def test_single_output_cells_add_no_loaded_apart_section():
    assert report.other_loads_markdown([{"cell": "INVx8_ASAP7_75t_R", "limits": {"Y": {}}}]) == ""


def test_multi_output_cell_without_loaded_apart_runs_fails():
    result = fax1_result(1972.0, 900.0)
    del result["other_loads"]
    with pytest.raises(report.ReportError, match="no runs with the outputs loaded apart"):
        report.other_loads_markdown([result])


def test_fax1_without_a_loaded_sn_run_fails():
    result = fax1_result(1972.0, 900.0)
    result["other_loads"]["checks"] = [check for check in result["other_loads"]["checks"]
                                       if not (check["state"].startswith("SN") and check["other_load"] > 0)]
    with pytest.raises(report.ReportError, match="SN is not run with CON"):
        report.other_loads_markdown([result])


def test_loaded_apart_run_without_measure_is_listed():
    result = fax1_result(1972.0, 900.0)
    result["other_loads"]["checks"].append({"state": "SN.A.B1CI0", "other_load": 0.0, "passed": False,
                                            "failed": "measure failed: d1", "errors": {}, "limit": None})
    text = report.other_loads_markdown([result])
    assert "- SN.A.B1CI0: measure failed: d1" in text


def test_loaded_apart_zero_table_value_fails():
    result = fax1_result(1972.0, 900.0)
    result["other_loads"]["checks"][0]["errors"]["cell_fall"]["table"] = 0.0
    with pytest.raises(report.ReportError, match="cannot compare"):
        report.other_load_rows([result])


# SUMMARY

def own_tally():
    items = [verdicts.Item("jamlimit:limits:INVx8_ASAP7_75t_R/tt/Y", True, "within bound"),
             verdicts.Item("jamlimit:study:wire", False, "not built"),
             verdicts.Item("jamlimit:study:current", False, "not built")]
    return verdicts.tally(items, pending_rows("jamlimit:study:wire"), "sample")


def fit_record():
    return {"intercept": 5.0, "slope": 0.1, "voltage": 0.35, "isat": 0.7e-3, "r_t": 500.0, "residual_rms": 1.0}


def test_summary_names_left_out_cells_and_counts_own_verdicts():
    written = {"written": ["a.lib", "b.lib"], "left_out": {"FAx1_ASAP7_75t_R": "SN misses with CON loaded apart"}}
    text = report.summary_markdown([], "test", {}, {}, written, own_tally())
    assert "2 libraries are written and 1 cell is left out." in text
    assert "| FAx1_ASAP7_75t_R | SN misses with CON loaded apart |" in text
    assert "`verdicts.json` holds 3 own verdicts" in text
    assert "1 pass, 1 fail under a pending row, and 1 problems are found" in text
    assert "- failure without a pending row: jamlimit:study:current: not built" in text


def test_summary_gives_the_kit_worst_beside_the_median_per_arc():
    state = {"state": "Y.A", "fits": {"delay_rise": fit_record()}, "against_kit": {"delay_rise": [1.0, 2.0, 90.0]},
             "unseen": {"delay_rise": [3.0, 4.0, 30.0]}}
    result = {"cell": "INVx8_ASAP7_75t_R", "corner": "tt", "states": [state], "limits": {}}
    text = report.summary_markdown([result], "test", {}, {}, {"written": [], "left_out": {}}, own_tally())
    assert "| 2.0 % | 90 % | 4.0 % | 30 % | none |" in text


def test_summary_marks_missing_kit_errors():
    state = {"state": "Y.A", "fits": {"delay_rise": fit_record()}}
    result = {"cell": "INVx8_ASAP7_75t_R", "corner": "tt", "states": [state], "limits": {}}
    text = report.summary_markdown([result], "test", {}, {}, {"written": [], "left_out": {}}, own_tally())
    assert "| missing | missing | missing | missing | none |" in text


@pytest.mark.parametrize("content", [None, "not json", json.dumps({"written": []}), json.dumps([1, 2])])
def test_library_list_missing_or_garbled_names_the_file(content, tmp_path):
    with pytest.raises(report.ReportError, match="written.json"):
        report.read_written(text_file(tmp_path, "written.json", content))


@pytest.fixture
def project(tmp_path, monkeypatch, make_job_record):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "jamlimit"\n')
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("jamlimit:study:wire  not built\n")
    (tmp_path / "build" / "sample" / "jobs").mkdir(parents=True)
    for cell, flavour in sets.SETS["sample"]:
        name = sets.full_name(cell, flavour)
        (tmp_path / "build" / "sample" / "jobs" / f"{name}.tt.json").write_text(json.dumps(make_job_record(name)))
    return tmp_path / "build" / "sample"


def test_report_without_library_list_fails_and_writes_nothing(project):
    with pytest.raises(SystemExit, match="written.json"):
        cli.main(["report", "--set", "sample"])
    assert not (project / "reports").exists()


@pytest.mark.parametrize("content", [None, "[]"])
def test_report_without_verdicts_fails_and_writes_nothing(project, content):
    (project / "written.json").write_text(json.dumps({"written": [], "left_out": {}}))
    text_file(project, "verdicts.json", content)
    with pytest.raises(SystemExit, match="verdicts.json"):
        cli.main(["report", "--set", "sample"])
    assert not (project / "reports").exists()


def test_fax1_finding_says_when_sn_runs_agree():
    result = fax1_result(46.5, 45.5)
    result["other_loads"]["checks"] = [check for check in result["other_loads"]["checks"]
                                       if check["state"].startswith("SN")]
    for check in result["other_loads"]["checks"]:
        check["errors"]["cell_fall"]["run"] = 46.5
        check["passed"] = True
    text = report.other_loads_markdown([result])
    assert "Here the SN runs agree with the tables." in text and "left out" not in text
