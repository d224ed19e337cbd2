import pytest

from jamlimit import characterise, logic, sets, shipped

SIX = ["INVx8", "BUFx4f", "AOI22xp5", "XOR2xp5", "MAJIxp5", "FAx1"]


def shipped_cell(cell, flavour="R"):
    path = shipped.shipped_path(shipped.lib_dir("asap7"), cell, flavour, "tt")
    return shipped.read_cell(path, sets.full_name(cell, flavour))


@pytest.mark.parametrize("cell", SIX)
def test_every_when_gives_one_sensitising_vector(cell):
    lib = shipped_cell(cell)
    inputs = [pin.name for pin in lib.inputs()]
    checked = 0
    for pin in lib.outputs():
        for arc in pin.arcs:
            if arc.related_pin not in inputs or not arc.when:
                continue
            [state] = logic.sensitise(pin.function, pin.name, arc.related_pin, inputs, arc.when)
            low = logic.evaluate(pin.function, state.sides | {arc.related_pin: 0})
            high = logic.evaluate(pin.function, state.sides | {arc.related_pin: 1})
            assert low != high
            assert state.sense == arc.timing_sense
            checked += 1
    assert checked > 0 or cell in ("INVx8", "BUFx4f")


def test_fax1_states_leave_out_groups_related_to_con():
    lib = shipped_cell("FAx1")
    job = type("Job", (), {"lib": lib, "name": lib.cell})()
    states = characterise.arc_states(job)
    assert len(states) == 18
    assert {state.state.related for state in states} == {"A", "B", "CI"}
    assert sum(state.state.output == "SN" for state in states) == 12


@pytest.mark.parametrize("function, related, when", [
    ("(A * !B) + (!A * B)", "A", "A"),
    ("!((A1 * A2) + (B1 * B2))", "A1", "(!A2 * !B1 * !B2)"),
    ("(!A * !B) + (!A * !C) + (!B * !C)", "A", "(B * C)"),
])
def test_state_that_does_not_sensitise_is_refused(function, related, when):
    inputs = sorted({name for name in ("A", "B", "C", "A1", "A2", "B1", "B2") if name in function})
    with pytest.raises(logic.LogicError):
        logic.sensitise(function, "Y", related, inputs, when)
