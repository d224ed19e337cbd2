import math
import statistics
from types import SimpleNamespace

import numpy as np
import pytest

from jamlimit import flow, model, report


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
