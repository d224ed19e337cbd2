import subprocess
from pathlib import Path

import pytest

from jamlimit import characterise as ch
from jamlimit import kit, spice

CASES = Path(__file__).parent / "cases"
SLEW, LOAD = 40.0, 23.04      # ps, fF
TOLERANCE = 0.03


def fake_job(lib, name, netlist_path, folder):
    netlist = kit.parse(netlist_path.read_text(), name, "R")
    return ch.Job("INVx8", "R", "tt", name, lib, netlist_path, netlist, kit.model_file("tt"), folder / "run",
                  spice.Cache(folder / "cache"))


def standalone(job, folder):
    """Delays and transitions in ps from a deck of our own, driven by the shipped driver waveform row."""
    wave = job.header.driver_waveform
    times = wave["values"][list(wave["index_1"]).index(SLEW)]
    rise_at, fall_at = 20.0, 220.0
    points = ["0 0"]
    points += [f"{rise_at + t:.6g}p {0.7 * v:.6g}" for t, v in zip(times, wave["index_2"])]
    points += [f"{fall_at + t:.6g}p {0.7 * (1 - v):.6g}" for t, v in zip(times, wave["index_2"])]
    names = ("fall_delay", "rise_delay", "fall_slew", "rise_slew")
    deck = "\n".join([
        f"* standalone INVx8 at slew {SLEW:g} ps and load {LOAD:g} fF",
        f'.include "{job.models}"',
        f'.include "{job.netlist_path}"',
        ".temp 25",
        "VDD VDD 0 0.7",
        "VSS VSS 0 0",
        f"VA A 0 PWL({' '.join(points)})",
        f"X1 VSS VDD A Y {job.name}",
        f"CY Y 0 {LOAD:g}f",
        ".control",
        "tran 0.2p 450p 0 0.2p",
        "meas tran fall_delay trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 fall=1",
        "meas tran rise_delay trig v(A) val=0.35 fall=1 targ v(Y) val=0.35 rise=1",
        "meas tran fall_slew trig v(Y) val=0.63 fall=1 targ v(Y) val=0.07 fall=1",
        "meas tran rise_slew trig v(Y) val=0.07 rise=1 targ v(Y) val=0.63 rise=1",
        *[f'echo "UNIT {name} $&{name}"' for name in names],
        ".endc",
        ".end",
    ]) + "\n"
    folder.mkdir(parents=True)
    kit.write_spiceinit(folder)
    (folder / "standalone.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "standalone.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "UNIT":
            found[words[1]] = float(words[2]) / 1e-12
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert set(found) == set(names), run.stdout[-2000:]
    return found


# ARC DELAY AGAINST A SECOND DECK

def test_inverter_delay_matches_standalone_deck(tmp_path):
    job = ch.make_job("INVx8", "R", "tt", tmp_path / "build", tmp_path / "cache")
    assert (job.time_scale, job.cap_scale, job.vdd) == (pytest.approx(1e-12), pytest.approx(1e-15), 0.7)
    assert job.header.thresholds["input_threshold_pct_rise"] == 50
    assert job.header.thresholds["slew_lower_threshold_pct_rise"] == 10
    assert job.header.thresholds["slew_upper_threshold_pct_fall"] == 90
    assert job.header.nom_temperature == 25

    states = ch.arc_states(job)
    assert len(states) == 1
    [(values, reason)] = ch.measure(job, [(states[0], SLEW, LOAD)], "unit")
    assert reason is None
    reference = standalone(job, tmp_path / "standalone")

    # the check below only catches swapped edges if they differ by more than the tolerance
    assert abs(reference["rise_delay"] - reference["fall_delay"]) > 2 * TOLERANCE * reference["rise_delay"]
    assert abs(reference["rise_slew"] - reference["fall_slew"]) > 2 * TOLERANCE * reference["rise_slew"]

    assert values["cell_rise"] == pytest.approx(reference["rise_delay"], rel=TOLERANCE)
    assert values["cell_fall"] == pytest.approx(reference["fall_delay"], rel=TOLERANCE)
    assert values["rise_transition"] == pytest.approx(reference["rise_slew"], rel=TOLERANCE)
    assert values["fall_transition"] == pytest.approx(reference["fall_slew"], rel=TOLERANCE)


# OUTPUT CURRENT AND INPUT CAPACITANCE

def test_isat_of_resistor_output(inverter_lib, tmp_path):
    job = fake_job(inverter_lib, "UNIT_ISAT_RES", CASES / "unit_isat_resistor.sp", tmp_path)
    state = ch.arc_states(job)[0]

    # falling output held at VDD: 0.7 V across 10 kohm
    assert ch.isat(job, state, "fall") == pytest.approx(0.7 / 10e3, rel=1e-3)

    # rising output held at VSS: nothing flows, which must not pass as a current
    with pytest.raises(ch.CharacteriseError, match="zero"):
        ch.isat(job, state, "rise")


def test_capacitance_of_plain_capacitor(inverter_lib, tmp_path):
    job = fake_job(inverter_lib, "UNIT_INPUT_CAP", CASES / "unit_input_cap.sp", tmp_path)
    state = ch.arc_states(job)[0]
    measured = ch.capacitance(job, "A", state)
    assert measured["rise"] == pytest.approx(2.0, rel=0.02)
    assert measured["fall"] == pytest.approx(ch.FALL_SHARE * 2.0, rel=0.02)
    assert measured["rise_threshold"] == pytest.approx(measured["rise_swing"], rel=0.02)
    assert "miss" not in measured


def test_capacitance_of_a_miller_input(inverter_lib, tmp_path):
    # Hand sums: up to the 50 % crossing 1 + 1 fF rising and 1 + 3 x 1 fF falling, over the swing
    # 1 + 2 x 1 fF, so 3 fF rising and 0.85 x 3 = 2.55 fF falling are written
    job = fake_job(inverter_lib, "UNIT_MILLER_CAP", CASES / "unit_miller_cap.sp", tmp_path)
    state = ch.arc_states(job)[0]
    measured = ch.capacitance(job, "A", state)
    assert ch.FALL_SHARE == 0.85
    for edge, threshold, written in (("rise", 2.0, 3.0), ("fall", 4.0, 2.55)):
        assert measured[f"{edge}_threshold"] == pytest.approx(threshold, rel=0.04)
        assert measured[f"{edge}_swing"] == pytest.approx(3.0, rel=0.04)
        assert measured[edge] == pytest.approx(written, rel=0.04)


@pytest.mark.parametrize("values, message", [
    ({"q_rise": 3e-15, "q_fall": 3e-15, "q_half_rise": 0.0, "q_half_fall": 1e-15}, "not positive"),
    ({"q_rise": 0.0, "q_fall": 3e-15, "q_half_rise": 1e-15, "q_half_fall": 1e-15}, "not positive"),
])
def test_pin_capacitance_refuses_an_empty_charge(values, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.pin_capacitance(values, 0.7, {"rise": 0.5, "fall": 0.5}, 1e-15)


def test_pin_capacitance_uses_the_share_of_each_edge():
    # 40 % threshold: a rising input has covered 40 % of the swing there, a falling one 60 %
    values = {"q_rise": 7e-16, "q_fall": -7e-16, "q_half_rise": 2.8e-16, "q_half_fall": -4.2e-16}
    measured = ch.pin_capacitance(values, 0.7, {"rise": 0.4, "fall": 0.6}, 1e-15)
    assert measured["rise_threshold"] == pytest.approx(1.0)
    assert measured["fall_threshold"] == pytest.approx(1.0)
    assert measured["rise"] == pytest.approx(1.0) and measured["fall"] == pytest.approx(0.85)


def test_pin_capacitance_takes_the_swing_not_the_threshold():
    # Unequal charges in both orders: the written values follow the whole swing only
    for swing, to_half in ((7e-16, 3.5e-16), (3.5e-16, 7e-16)):
        values = {"q_rise": swing, "q_fall": -swing, "q_half_rise": to_half / 2, "q_half_fall": -to_half / 2}
        measured = ch.pin_capacitance(values, 1.0, {"rise": 0.5, "fall": 0.5}, 1e-15)
        assert measured["rise"] == pytest.approx(swing * 1e15)
        assert measured["fall"] == pytest.approx(0.85 * swing * 1e15)
        assert measured["rise_threshold"] == pytest.approx(to_half * 1e15)


def test_listed_pin_carries_its_miss(inverter_lib, tmp_path, monkeypatch):
    monkeypatch.setitem(ch.CAPACITANCE_MISSES, ("UNIT_MILLER_CAP", "tt", "A"), "model miss: made up for the test")
    job = fake_job(inverter_lib, "UNIT_MILLER_CAP", CASES / "unit_miller_cap.sp", tmp_path)
    measured = ch.capacitance(job, "A", ch.arc_states(job)[0])
    assert measured["miss"] == "model miss: made up for the test"
    assert measured["rise"] == pytest.approx(3.0, rel=0.04)


def test_isat_of_fax1_r_at_ff_converges(tmp_path):
    # The same deck with the sparse solver in place of KLU gives 67.0614 uA
    job = ch.make_job("FAx1", "R", "ff", tmp_path / "build", tmp_path / "cache")
    [state] = [state for state in ch.arc_states(job) if state.label == "SN.A.B1CI1"]
    assert ch.isat(job, state, "fall") == pytest.approx(67.0614e-6, rel=1e-5)


def test_listed_miss_holds_at_its_own_corner_only(inverter_lib, tmp_path, monkeypatch):
    # The path bench that measures a miss runs at the typical corner, so a miss listed at another corner does not
    # reach a typical job
    monkeypatch.setitem(ch.CAPACITANCE_MISSES, ("UNIT_MILLER_CAP", "ff", "A"), "model miss: made up for the test")
    job = fake_job(inverter_lib, "UNIT_MILLER_CAP", CASES / "unit_miller_cap.sp", tmp_path)
    assert "miss" not in ch.capacitance(job, "A", ch.arc_states(job)[0])
