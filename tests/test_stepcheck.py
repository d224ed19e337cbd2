import pytest

from jamlimit import characterise as ch
from jamlimit import stepcheck


def _row(table, change):
    return {"where": "here", "table": table, "value": 100 + change, "reference": 100.0, "change_pct": change}


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2)])
def test_worst_takes_the_greatest_change_in_both_orders(first, second):
    found = stepcheck.worst([_row("cell_rise", first), _row("cell_fall", second), _row("rise_transition", 0.1)])
    assert found["delay"]["change_pct"] == -0.4
    assert found["transition"]["change_pct"] == 0.1


def test_no_rows_fails():
    with pytest.raises(stepcheck.StepError, match="no point"):
        stepcheck.worst([])


def test_missing_value_fails(monkeypatch, tmp_path):
    job = ch.make_job("INVx8", "R", "tt", tmp_path / "build", tmp_path / "cache")
    requests = stepcheck.grid_requests(job)[:2]
    good = {name: 10.0 for name in ch.TABLES}
    answers = iter([[(good, None), (good, None)], [(good, None), (None, "measure failed: s2")]])
    monkeypatch.setattr(ch, "measure", lambda *args, **kwargs: next(answers))
    with pytest.raises(stepcheck.StepError, match="measure failed: s2"):
        stepcheck.compare(job, requests, "test")


def test_unknown_arc_state_fails(tmp_path):
    job = ch.make_job("INVx8", "R", "tt", tmp_path / "build", tmp_path / "cache")
    with pytest.raises(stepcheck.StepError, match="no arc state Y.B"):
        stepcheck.grid_requests(job, ("Y.B",))


def test_tight_deck_differs_only_in_step_and_tolerance(tmp_path):
    job = ch.make_job("INVx8", "R", "tt", tmp_path / "build", tmp_path / "cache")
    state = ch.arc_states(job)[0]
    plain = ch.arc_point(job, state, 20.0, 5.76)
    tight = ch.arc_point(job, state, 20.0, 5.76, tight=True)
    assert ".options klu abstol=1e-11\n" in plain.deck
    assert ".options klu abstol=1e-11 reltol=1e-05\n" in tight.deck
    t0, t1, stop, step = ch.window(job, state, 20.0, 5.76)
    assert ch.window(job, state, 20.0, 5.76, tight=True) == (t0, t1, stop, stop / ch.TIGHT_STEPS)
    assert step == pytest.approx(ch.fastest_transition(job, state, 20.0, 5.76) * 1e-12 / ch.STEP_DIVISOR)
    assert step > stop / ch.WINDOW_STEPS

    # An output that waits 5 ns for another output has a long window: a thousandth of it wins
    t0, t1, stop, step = ch.window(job, state, 20.0, 5.76, expected=(5000.0, 50.0))
    assert step == pytest.approx(stop / ch.WINDOW_STEPS)
    assert step > ch.fastest_transition(job, state, 20.0, 5.76) * 1e-12 / ch.STEP_DIVISOR


# The worst point of each arc of the fixed set in the full check, against the tight reference
@pytest.mark.spice
def test_step_holds_on_three_points(tmp_path):
    points = {("Y.A", 320.0, 5.76), ("SN.A.B1CI0", 80.0, 46.08), ("CON.A.B1CI0", 320.0, 5.76)}
    rows, _ = stepcheck.run(tmp_path / "build", tmp_path / "cache", points=points)
    assert len(rows) == 3 * len(ch.TABLES)
    for kind, row in stepcheck.worst(rows).items():
        assert abs(row["change_pct"]) <= stepcheck.BOUND_PCT, (kind, row)


def test_step_follows_an_unloaded_other_output(tmp_path):
    # FAx1 CON with SN unloaded: SN's edge is faster than CON's at 0.72 fF, and a step sized on CON's alone
    # let ngspice stop part way through those runs
    job = ch.make_job("FAx1", "R", "tt", tmp_path / "build", tmp_path / "cache")
    state = next(state for state in ch.arc_states(job) if state.label == "CON.A.B1CI0")
    own = ch.fastest_transition(job, state, 40.0, 0.72)
    unloaded = ch.fastest_transition(job, state, 40.0, 0.72, other_load=0.0)
    heavy = ch.fastest_transition(job, state, 40.0, 0.72, other_load=157.0)
    assert unloaded < 0.5 * own
    assert heavy == own
    assert ch.window(job, state, 40.0, 0.72, other_load=0.0)[3] < ch.window(job, state, 40.0, 0.72)[3]


def test_wire_rows_need_the_job_records(tmp_path):
    with pytest.raises(stepcheck.StepError, match="run jamlimit run --set sample first"):
        stepcheck.wire_rows(tmp_path / "build", tmp_path / "cache", tmp_path / "jobs")


def test_worst_keeps_the_wire_kinds_apart():
    rows = [{"table": "rise far_90", "kind": "far-end 90 % time", "change_pct": -0.3},
            {"table": "fall far_90", "kind": "far-end 90 % time", "change_pct": 0.2},
            {"table": "rise transition", "kind": "far-end transition", "change_pct": 0.1},
            {"table": "cell_rise", "change_pct": 0.05}]
    for order in (rows, rows[::-1]):
        found = stepcheck.worst(order)
        assert found["far-end 90 % time"]["change_pct"] == -0.3
        assert found["far-end transition"]["change_pct"] == 0.1
        assert found["delay"]["change_pct"] == 0.05
