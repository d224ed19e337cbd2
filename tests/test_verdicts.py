import pytest

from conftest import pending_rows, text_file
from jamlimit.checks import verdicts
from jamlimit.checks.verdicts import Item
from jamlimit.studies import wire


def test_covered_failure_passes():
    items = [Item("jamlimit:study:wire", False, "not built")]
    assert verdicts.judge(items, pending_rows("jamlimit:study:wire"), "sample") == []


def test_failure_without_row_fails():
    items = [Item("jamlimit:limits:INVx8_ASAP7_75t_R/tt/Y", False, "transition 340 against 320")]
    problems = verdicts.judge(items, pending_rows(), "sample")
    assert len(problems) == 1 and "without a pending row" in problems[0]


def test_row_covering_nothing_fails():
    items = [Item("jamlimit:limits:INVx8_ASAP7_75t_R/tt/Y", True, "within bound")]
    problems = verdicts.judge(items, pending_rows("jamlimit:limits:INVx8_ASAP7_75t_R/tt/Y"), "sample")
    assert len(problems) == 1 and "covers nothing" in problems[0]


def test_row_of_another_set_is_no_problem_here():
    # The corners set builds neither FAx1 nor the typical corner, where the studies run
    items = [Item("jamlimit:limits:INVx8_ASAP7_75t_R/ff/Y", True, "within bound")]
    pending = pending_rows("jamlimit:other_load:FAx1_ASAP7_75t_*/ff", "jamlimit:resistance:INVx8_ASAP7_75t_R/tt")
    assert verdicts.judge(items, pending, "corners") == []

    # The library builds both, so there each row must cover its own miss
    missed = items + [Item("jamlimit:other_load:FAx1_ASAP7_75t_R/ff", False, "SN misses")]
    assert verdicts.judge(missed, pending[:1], "library") == []
    assert verdicts.judge(items, pending[:1], "library") == [f"pending row 1 ({pending[0][0]}) covers nothing"]

    # A row of the corners set's own cell and corner is judged there
    key = "jamlimit:limits:INVx8_ASAP7_75t_R/ff/Y"
    assert verdicts.judge(items, pending_rows(key), "corners") == [f"pending row 1 ({key}) covers nothing"]


def test_wildcard_row_covers_its_items_only():
    items = [Item("jamlimit:study:wire", False, "not built"), Item("jamlimit:study:current", False, "not built")]
    problems = verdicts.judge(items, pending_rows("jamlimit:study:w*"), "sample")
    assert problems == ["failure without a pending row: jamlimit:study:current: not built"]


@pytest.mark.parametrize("check", ["model_kit", "unseen"])
def test_accuracy_gate_can_not_be_pending(check):
    key = f"jamlimit:{check}:R/tt"
    items = [Item(key, False, "median 30 %", 30.0, 25.0)]
    problems = verdicts.judge(items, pending_rows(key), "sample")
    assert any("accuracy gate missed" in problem for problem in problems)
    assert any("stands on an accuracy gate" in problem for problem in problems)


def test_left_out_cell_needs_signoff_row():
    problems = verdicts.judge([], pending_rows(), "sample", left_out=["INVx8_ASAP7_75t_R/tt"])
    assert problems == ["INVx8_ASAP7_75t_R is left out of the tt library but "
                        "sample:liberty:INVx8_ASAP7_75t_R/tt/present is not pending"]
    assert verdicts.judge([], pending_rows("sample:liberty:INVx8_ASAP7_75t_R/tt/present"), "sample",
                          left_out=["INVx8_ASAP7_75t_R/tt"]) == []


def test_left_out_cell_needs_the_row_of_its_own_corner():
    left_out = ["XOR2xp5_ASAP7_75t_R/ss"]
    problems = verdicts.judge([], pending_rows("library:liberty:XOR2xp5_ASAP7_75t_R/ff/present"), "library", left_out)
    assert problems == ["XOR2xp5_ASAP7_75t_R is left out of the ss library but "
                        "library:liberty:XOR2xp5_ASAP7_75t_R/ss/present is not pending"]
    assert verdicts.judge([], pending_rows("library:liberty:XOR2xp5_ASAP7_75t_R/ss/present"), "library", left_out) == []


@pytest.mark.parametrize("entry", ["INVx8_ASAP7_75t_R", "INVx8_ASAP7_75t_R/ff", "INVx8_ASAP7_75t_R/nokit"])
def test_left_out_entry_without_a_corner_of_the_set_fails(entry):
    problems = verdicts.judge([], pending_rows("sample:liberty:*"), "sample", left_out=[entry])
    assert problems == [f"left-out entry {entry} names no corner of the sample set"]


def test_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("jamlimit:study:wire\n")
    with pytest.raises(verdicts.VerdictError, match="KEY and a reason"):
        verdicts.read_pending(path)


def result_with_medians(errors):
    state = {"state": "Y.A", "against_kit": {"delay_rise": errors}, "unseen": {"delay_rise": errors}}
    return {"cell": "INVx8_ASAP7_75t_R", "flavour": "R", "corner": "tt", "errors": [], "states": [state],
            "limits": {}}


@pytest.mark.parametrize("median, passed", [(25.01, False), (24.99, True)])
def test_kit_median_bound(median, passed):
    items = verdicts.kit_median_items([result_with_medians([1.0, median, 90.0])])
    assert [(item.passed, item.figure) for item in items] == [(passed, median)]


@pytest.mark.parametrize("order", [["ff", "ss"], ["ss", "ff"]])
def test_kit_median_is_gated_per_corner(order):
    medians = {"ff": 24.99, "ss": 25.01}
    results = [dict(result_with_medians([1.0, medians[corner], 90.0]), corner=corner) for corner in order]
    items = {item.key: (item.passed, item.figure) for item in verdicts.kit_median_items(results)}
    assert items == {"jamlimit:model_kit:R/ff": (True, 24.99), "jamlimit:model_kit:R/ss": (False, 25.01)}


def test_corner_set_collects_no_study_verdicts():
    results = [dict(result_with_medians([1.0, 2.0, 3.0]), corner=corner) for corner in ("ff", "ss")]
    written = {"written": [], "left_out": {"INVx8_ASAP7_75t_R/ss": "misses"}}
    keys = [item.key for item in verdicts.collect(results, written, [], studies=False)]
    assert not [key for key in keys if key.split(":")[1] in ("paths", "resistance_run", "resistance", "wire")]
    assert "jamlimit:library:INVx8_ASAP7_75t_R/ss" in keys
    typical = [item.key for item in verdicts.collect(results + [result_with_medians([1.0])], written, [])]
    assert "jamlimit:paths:run" in typical
    assert [key for key in typical if ":resistance_run:" in key] == ["jamlimit:resistance_run:INVx8_ASAP7_75t_R/tt"]


@pytest.mark.parametrize("median, passed", [(25.01, False), (24.99, True)])
def test_unseen_median_bound(median, passed):
    items = [item for item in verdicts.job_items(result_with_medians([median, 0.5, 80.0]))
             if ":unseen:" in item.key]
    assert [(item.passed, item.figure) for item in items] == [(passed, median)]


def test_missing_model_errors_fail_the_median():
    result = result_with_medians([1.0])
    del result["states"][0]["against_kit"]
    items = verdicts.kit_median_items([result])
    assert not items[0].passed and "no model against the kit" in items[0].detail


def test_unseen_without_points_fails():
    items = [item for item in verdicts.job_items(result_with_medians([])) if ":unseen:" in item.key]
    assert not items[0].passed


def other_load_result(first, second):
    def check(state, run):
        passed = abs(run - 40.0) <= 2.0
        return {"state": state, "other_load": 200.0, "passed": passed, "limit": {"passed": True},
                "errors": {"cell_rise": {"table": 40.0, "run": run, "error": run - 40.0, "passed": passed}}}
    checks = [check("SN.A.B0CI1", first), check("SN.B.A0CI1", second)]
    return {"cell": "FAx1_ASAP7_75t_R", "corner": "tt", "errors": [], "states": [], "limits": {},
            "other_loads": {"checks": checks, "problems": [], "passed": all(c["passed"] for c in checks)}}


@pytest.mark.parametrize("first, second, worst, where", [
    (80.0, 60.0, 100.0, "SN.A.B0CI1"), (60.0, 80.0, 100.0, "SN.B.A0CI1")])
def test_other_load_item_names_the_worst_in_both_orders(first, second, worst, where):
    [item] = [item for item in verdicts.job_items(other_load_result(first, second)) if ":other_load:" in item.key]
    assert not item.passed and item.figure == pytest.approx(worst) and where in item.detail


def test_other_load_item_passes_when_runs_agree():
    [item] = [item for item in verdicts.job_items(other_load_result(41.0, 39.0)) if ":other_load:" in item.key]
    assert item.passed


def test_other_load_run_without_measures_fails_and_says_why():
    result = other_load_result(41.0, 39.0)
    result["other_loads"]["checks"].append({"state": "SN.A.B1CI0", "other_load": 0.0, "passed": False,
                                            "failed": "measure failed: d1", "errors": {}, "limit": None})
    result["other_loads"]["passed"] = False
    [item] = [item for item in verdicts.job_items(result) if ":other_load:" in item.key]
    assert not item.passed and "SN.A.B1CI0: measure failed: d1" in item.detail


# ROWS PER SET

MAJORITY = "jamlimit:resistance:MAJIxp5_ASAP7_75t_R/tt"      # a cell of the library only
INVERTER = "jamlimit:resistance:INVx8_ASAP7_75t_R/tt"        # a cell of both sets


def miss(key):
    return Item(key, False, "2 miss", 12.9, 5.0)


def test_library_only_row_is_not_judged_on_the_sample():
    items = [miss(INVERTER)]
    assert verdicts.judge(items, pending_rows(INVERTER, MAJORITY), "sample") == []


def test_library_only_row_covers_its_miss_on_the_library():
    items = [miss(INVERTER), miss(MAJORITY)]
    assert verdicts.judge(items, pending_rows(INVERTER, MAJORITY), "library") == []


def test_library_miss_without_a_row_fails():
    items = [miss(INVERTER), miss(MAJORITY)]
    problems = verdicts.judge(items, pending_rows(INVERTER), "library")
    assert problems == [f"failure without a pending row: {MAJORITY}: 2 miss"]


@pytest.mark.parametrize("set_name", ["sample", "library"])
def test_stale_row_of_a_cell_in_the_set_covers_nothing(set_name):
    items = [Item(INVERTER, True, "12 hold")] + ([miss(MAJORITY)] if set_name == "library" else [])
    problems = verdicts.judge(items, pending_rows(INVERTER, MAJORITY), set_name)
    assert problems == [f"pending row 1 ({INVERTER}) covers nothing"]


def test_stale_library_only_row_covers_nothing_on_the_library():
    items = [miss(INVERTER), Item(MAJORITY, True, "12 hold")]
    assert verdicts.judge(items, pending_rows(INVERTER, MAJORITY), "sample") == []
    assert verdicts.judge(items, pending_rows(INVERTER, MAJORITY), "library") == [
        f"pending row 2 ({MAJORITY}) covers nothing"]


def test_row_naming_no_cell_of_the_kit_is_judged_on_every_set():
    key = "jamlimit:resistance:INVx9_ASAP7_75t_R/tt"
    for set_name in ("sample", "library"):
        assert verdicts.judge([miss(INVERTER)], pending_rows(INVERTER, key), set_name) == [
            f"pending row 2 ({key}) covers nothing"]


def test_wildcard_row_is_judged_where_the_set_holds_one_of_its_cells():
    key = "jamlimit:resistance:MAJIxp5_ASAP7_75t_*/tt"
    assert verdicts.row_cells(key) == [f"MAJIxp5_ASAP7_75t_{flavour}" for flavour in ("R", "L", "SL")]
    assert verdicts.judge([], pending_rows(key), "sample") == []
    assert verdicts.judge([], pending_rows(key), "library") == [f"pending row 1 ({key}) covers nothing"]


def test_accuracy_row_of_a_library_only_cell_fails_on_the_sample():
    key = "jamlimit:unseen:MAJIxp5_ASAP7_75t_R/tt/Y.A.B1C0/delay_rise"
    assert verdicts.judge([], pending_rows(key), "sample") == [f"pending row 1 ({key}) stands on an accuracy gate"]


def test_tally_leaves_rows_of_other_sets_out():
    items = [miss(INVERTER)]
    tally = verdicts.tally(items, pending_rows(INVERTER, MAJORITY), "sample")
    assert (tally.failed, tally.pending, tally.problems) == (1, 1, [])


def test_unknown_set_fails():
    with pytest.raises(verdicts.VerdictError, match="nokit"):
        verdicts.judge([miss(INVERTER)], pending_rows(INVERTER), "nokit")


# COUNTS FOR THE SUMMARY

def test_tally_counts_pass_pending_and_problems():
    items = [Item("jamlimit:limits:INVx8_ASAP7_75t_R/tt/Y", True, "within bound"),
             Item("jamlimit:study:wire", False, "not built"),
             Item("jamlimit:study:current", False, "not built"),
             Item("jamlimit:model_kit:R/tt", False, "median 30 %", 30.0, 25.0)]
    tally = verdicts.tally(items, pending_rows("jamlimit:study:wire", "jamlimit:model_kit:R/tt"), "sample")
    assert (tally.passed, tally.failed, tally.pending) == (1, 3, 1)
    assert len(tally.problems) == 3    # no row for current, accuracy gate missed, accuracy row


def test_tally_counts_a_row_covering_nothing_as_a_problem():
    items = [Item("jamlimit:study:wire", True, "built")]
    tally = verdicts.tally(items, pending_rows("jamlimit:study:wire"), "sample")
    assert (tally.passed, tally.pending) == (1, 0) and "covers nothing" in tally.problems[0]


def test_tally_of_no_verdicts_fails():
    with pytest.raises(verdicts.VerdictError):
        verdicts.tally([], pending_rows(), "sample")


@pytest.mark.parametrize("content", [None, "[]", "{", '[{"key": "jamlimit:study:wire"}]',
                                     '[{"key": "jamlimit:study:wire", "passed": "no", "detail": ""}]',
                                     '[{"key": "wire", "passed": false, "detail": ""}]'])
def test_verdicts_missing_empty_or_garbled_name_the_file(content, tmp_path):
    with pytest.raises(verdicts.VerdictError, match="verdicts.json"):
        verdicts.load(text_file(tmp_path, "verdicts.json", content))


def test_verdicts_written_are_read_back(tmp_path):
    items = [Item("jamlimit:study:wire", False, "not built")]
    assert verdicts.load(verdicts.write(items, tmp_path / "verdicts.json")) == items


def test_missing_pending_list_names_the_file(tmp_path):
    with pytest.raises(verdicts.VerdictError, match="pending"):
        verdicts.read_pending(tmp_path / "pending")


def test_unseen_item_is_named_an_own_gate():
    [item] = [item for item in verdicts.job_items(result_with_medians([4.0, 0.5, 80.0])) if ":unseen:" in item.key]
    assert "own gate" in item.detail and "worst 80.0 %" in item.detail


# WIRE STUDY

SAMPLE = ["INVx8_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_SL", "AOI22xp5_ASAP7_75t_L",
          "FAx1_ASAP7_75t_R"]
FLOP = "jamlimit:wire:DFFHQNx1_ASAP7_75t_R/tt"
LAYERS = ["M2", "M3"]


def longest(passed=True, length=120.0, error=-0.2, spef=True):
    return {"layer": "M2", "length": length, "transition": 319.4, "error_pct": error, "passed": passed,
            "detail": "within bound" if passed else "far-end transition 340 is +20 from 320",
            "spef": {"judged": spef, "passed": True if spef else None, "detail": "OpenSTA reads it with no warning"}}


def study(**changes):
    rows = [{"layer": layer, "length": 25.0, "edge": edge, "spice_ps": 40.0} for layer in LAYERS
            for edge in ("rise", "fall")]
    pin = {"pin": "Y", "comparison": rows, "longest": {layer: longest() for layer in LAYERS}}
    record = {"set": "sample", "layers": LAYERS, "lengths": [25.0],
              "formula": {"complete": True, "failures": [],
                          "summary": {"worst_pct": -3.85, "median_pct": -2.28, "count": 81}},
              "cells": [{"cell": name, "corner": "tt", "pins": {"Y": pin}} for name in SAMPLE]
              + [{"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "pins": {}, "not_studied": wire.study.NOT_STUDIED}]}
    record.update(changes)
    return record


def wire_failures(record):
    return [item.key for item in verdicts.wire_items(record, "sample") if not item.passed]


def test_wire_study_that_did_not_run_fails():
    items = verdicts.wire_items(None, "sample")
    assert [(item.key, item.passed) for item in items] == [("jamlimit:wire:run", False)]
    assert wire_failures(study(set="library")) == ["jamlimit:wire:run"]


def test_complete_wire_study_passes():
    items = verdicts.wire_items(study(), "sample")
    # The flip-flop is not in the study, and says so
    assert wire_failures(study()) == [FLOP]
    [flop] = [item for item in items if item.key == FLOP]
    assert flop.detail == wire.study.NOT_STUDIED
    keys = [item.key for item in items]
    assert "jamlimit:wire:formula" in keys
    assert "jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M3" in keys
    assert "jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M3/spef" in keys
    assert "jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/compare" in keys


def test_collect_takes_the_wire_study_beside_the_others():
    results = [result_with_medians([1.0])]
    written = {"written": [], "left_out": {}}
    keys = [item.key for item in verdicts.collect(results, written, [], wire=study(), set_name="sample")]
    assert "jamlimit:wire:formula" in keys and "jamlimit:wire:run" not in keys
    assert "jamlimit:peer_run:charlib" in keys and "jamlimit:paths:run" in keys
    keys = [item.key for item in verdicts.collect(results, written, [], set_name="sample")]
    assert "jamlimit:wire:run" in keys


def test_wire_miss_missing_layer_and_missing_cell_fail():
    record = study()
    record["cells"][0] = {"cell": SAMPLE[0], "corner": "tt", "pins": {"Y": dict(
        record["cells"][0]["pins"]["Y"], longest={"M2": longest(passed=False, error=6.25)})}}
    del record["cells"][SAMPLE.index("FAx1_ASAP7_75t_R")]
    assert wire_failures(record) == ["jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M2",
                                     "jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M3",
                                     "jamlimit:wire:FAx1_ASAP7_75t_R/tt", FLOP]


def test_wire_run_that_failed_fails():
    record = study(formula={"complete": False, "failures": ["R/r_t 0.1, C/c_l 0.1: measure failed: t90"]})
    record["cells"][1] = {"cell": SAMPLE[1], "corner": "tt", "pins": {}, "error": "crash: SpiceError"}
    rows = record["cells"][2]["pins"]["Y"]["comparison"]
    record["cells"][2]["pins"]["Y"] = dict(record["cells"][2]["pins"]["Y"],
                                           comparison=rows[:-1] + [dict(rows[-1], failed="measure failed: n2")])
    record["cells"][3] = {"cell": SAMPLE[3], "corner": "tt", "pins": {"Y": {"pin": "Y", "error": "no limit"}}}
    assert wire_failures(record) == ["jamlimit:wire:formula", "jamlimit:wire:BUFx4f_ASAP7_75t_R/tt",
                                     "jamlimit:wire:XOR2xp5_ASAP7_75t_SL/tt/Y/compare",
                                     "jamlimit:wire:AOI22xp5_ASAP7_75t_L/tt/Y", FLOP]


def test_zero_length_wire_passes_and_unjudged_spef_gives_no_item():
    record = study()
    zero = dict(longest(length=0.0, error=None), spef=None,
                detail="over the limit with no wire (330 against 320), so the longest wire is zero")
    unjudged = longest(spef=False)
    record["cells"][0]["pins"]["Y"] = dict(record["cells"][0]["pins"]["Y"], longest={"M2": zero, "M3": unjudged})
    items = {item.key: item for item in verdicts.wire_items(record, "sample")}
    assert items["jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M2"].passed
    assert "jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M2/spef" not in items
    assert "jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M3/spef" not in items


def test_wire_miss_stands_under_its_row():
    record = study()
    record["cells"][0]["pins"]["Y"] = dict(record["cells"][0]["pins"]["Y"],
                                           longest={"M2": longest(passed=False, error=6.25), "M3": longest()})
    items = verdicts.wire_items(record, "sample")
    rows = pending_rows("jamlimit:wire:INVx8_ASAP7_75t_R/tt/Y/M2", "jamlimit:wire:DFF*_ASAP7_75t_*/tt")
    assert verdicts.judge(items, rows, "sample") == []
    problem = verdicts.judge(items, pending_rows(), "sample")[0]
    assert problem.startswith("failure without a pending row: jamlimit:wire:")
