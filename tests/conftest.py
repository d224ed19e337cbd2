import pytest

from jamlimit import sets, shipped


@pytest.fixture(scope="session")
def inverter_lib():
    """INVx8 RVT from the kit's INVBUF TT file. It is shared, so tests must not change it."""
    path = shipped.shipped_path(shipped.lib_dir("asap7"), "INVx8", "R", "tt")
    return shipped.read_cell(path, "INVx8_ASAP7_75t_R")


# FILES AND ROWS

def text_file(folder, name, content):
    """A file of the folder holding content, or left missing where content is None."""
    path = folder / name
    if content is not None:
        path.write_text(content)
    return path


def pending_rows(*keys):
    """Rows of a pending list as read_pending gives them, numbered from 1."""
    return [(key, "reason", number) for number, key in enumerate(keys, 1)]


# JOB RECORDS

def _fit(kind, edge):
    return {"kind": kind, "edge": edge, "intercept": 5.0, "slope": 0.1, "voltage": 0.4, "isat": 1e-3,
            "residual_rms": 0.5, "residual_max_pct": 3.0, "points": 49, "r_t": 400.0}


def _limit(pin, state):
    return {"pin": pin, "max_transition": 320.0, "source": "max_transition", "slew": 320.0,
            "shipped_max_capacitance": 100.0, "first": {f"{state}:rise": 102.0, f"{state}:fall": None},
            "second": {f"{state}:rise": 101.0, f"{state}:fall": 140.0}, "max_capacitance": 101.0,
            "limiting": f"{state}:rise", "first_estimate": 102.0, "first_error_pct": 1.0,
            "verification": {"passed": True, "limiting_transition": 321.0, "error": 1.0, "error_pct": 0.3125,
                             "worst_other_excess": None, "detail": "within bound",
                             "transitions": {f"{state}:rise": 321.0, f"{state}:fall": 250.0}},
            "receiver_limit": {"max_transition": 320.0, "pin": "A", "load": 101.0, "limiting": f"{state}:rise",
                               "same_as_max_capacitance": False,
                               "direct_run": {"passed": True, "transition": 320.5, "error_pct": 0.16,
                                              "detail": "within bound"}}}


def job_record(name="INVx8_ASAP7_75t_R", corner="tt"):
    """A job record with every part that its schema names, two outputs and made-up values."""
    base, flavour = sets.split_name(name)
    states = []
    for output in ("Y", "Z"):
        label = f"{output}.A"
        states.append({"state": label, "output": output, "related": "A", "sides": {"B": 0}, "sense": "negative_unate",
                       "when": "!B", "slews": [5.0, 320.0], "loads": [0.5, 101.0], "rounds": 1, "failures": {},
                       "misses": [{"error_pct": 2.6, "cell": [0, 1], "table": "cell_rise"}],
                       "tables": {"cell_rise": [[10.0, 20.0], [30.0, 40.0]]},
                       "fits": {f"{kind}_{edge}": _fit(kind, edge) for kind in ("delay", "transition")
                                for edge in ("rise", "fall")},
                       "against_kit": {"delay_rise": [3.0, 4.0]}, "unseen": {"delay_rise": [2.0]},
                       "unseen_beyond_base": {"delay_rise": [5.0]}})
    check = {"state": "Y.A", "other_load": 0.0, "slew": 40.0, "load": 0.5,
             "errors": {"cell_rise": {"table": 10.0, "run": 10.1, "error": 0.1, "passed": True}},
             "limit": {"load": 101.0, "transition": 321.0, "max_transition": 320.0, "passed": True}, "passed": True}
    return {"cell": name, "base": base, "flavour": flavour, "corner": corner, "shipped": "/kit/shipped.lib.gz",
            "netlist": "/build/run/netlist.sp", "errors": [], "isat": {"Y.A": {"rise": 1e-3, "fall": 1.2e-3}},
            "limits": {"Y": _limit("Y", "Y.A"), "Z": {"pin": "Z", "error": "no solved load"}},
            "other_loads": {"checks": [check, dict(check, limit=None, failed="measure failed", passed=False)],
                            "problems": [], "passed": False},
            "least_input_capacitance": 0.5, "final_pass": "done", "states": states,
            "capacitance": {"A": {"rise": 1.0, "fall": 1.1, "rise_swing": 1.0, "rise_threshold": 0.8,
                                  "fall_swing": 1.3, "fall_threshold": 0.9}},
            "cost": {"points": 40, "repeats": 0, "cached": 2, "core_seconds": 12.5, "peak_session_kb": 2048,
                     "wall_seconds": 13.0},
            "run": "jamlimit run --set sample at commit 0000000"}


@pytest.fixture
def make_job_record():
    return job_record
