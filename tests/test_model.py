import math

import numpy as np
import pytest

from jamlimit import model

PS, FF = 1e-12, 1e-15
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]
T0, KS, VD, ISAT = 4.0, 0.35, 0.42, 3e-4


def synthetic():
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    values = T0 + KS * slews + loads * FF * VD / ISAT / PS
    return slews.ravel(), loads.ravel(), values.ravel()


# FIT

def test_fit_recovers_known_parameters():
    slews, loads, values = synthetic()
    fit = model.fit("delay", "fall", slews, loads, values, ISAT, FF, PS)
    assert fit.points == 49
    assert fit.intercept == pytest.approx(T0, rel=1e-6)
    assert fit.slope == pytest.approx(KS, rel=1e-6)
    assert fit.voltage == pytest.approx(VD, rel=1e-6)
    assert fit.isat == ISAT
    assert fit.resistance == pytest.approx(VD / ISAT)
    assert fit.residual_max_pct < 1e-6


@pytest.mark.parametrize("column", [0, 1, 2])
def test_fit_refuses_nan(column):
    data = [list(part) for part in synthetic()]
    data[column][17] = math.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit("delay", "fall", *data, ISAT, FF, PS)


@pytest.mark.parametrize("isat", [0.0, -1e-4, math.nan])
def test_fit_refuses_bad_isat(isat):
    with pytest.raises(model.ModelError, match="I_sat"):
        model.fit("delay", "fall", *synthetic(), isat, FF, PS)


def test_fit_refuses_unequal_lengths():
    slews, loads, values = synthetic()
    with pytest.raises(model.ModelError):
        model.fit("delay", "fall", slews, loads, values[:-1], ISAT, FF, PS)


def test_fit_at_slew_recovers_known_parameters():
    loads = np.array([100.0, 140.0, 200.0])
    values = 50.0 + loads * FF * VD / ISAT / PS
    fit = model.fit_at_slew("transition", "rise", loads, values, ISAT, FF, PS)
    assert fit.intercept == pytest.approx(50.0, rel=1e-6)
    assert fit.voltage == pytest.approx(VD, rel=1e-6)


@pytest.mark.parametrize("isat", [0.0, -1e-4])
def test_fit_at_slew_refuses_non_positive_isat(isat):
    with pytest.raises(model.ModelError):
        model.fit_at_slew("transition", "rise", [100.0, 140.0, 200.0], [60.0, 80.0, 110.0], isat, FF, PS)


def test_fit_at_slew_refuses_nan():
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit_at_slew("transition", "rise", [100.0, 140.0, 200.0], [60.0, math.nan, 110.0], ISAT, FF, PS)


# ERRORS AGAINST A TABLE

def test_against_table_by_hand():
    # model 10 + 0.5 * slew + 0.5 * load in ps and fF
    fit = model.Fit("delay", "rise", 10.0, 0.5, 0.5, 1e-3, 0.0, 0.0, 49)
    errors = model.against_table(fit, [100.0, 200.0], [20.0, 40.0], [[80.0, 64.0], [100.0, 150.0]], FF, PS)
    # (100, 20): 70 on 80, (100, 40): 80 on 64, (200, 20): 120 on 100, (200, 40): 130 on 150
    assert errors == pytest.approx([12.5, 25.0, 20.0, 100 * 20 / 150])


def test_against_table_refuses_shape_mismatch():
    fit = model.Fit("delay", "rise", 10.0, 0.5, 0.5, 1e-3, 0.0, 0.0, 49)
    with pytest.raises(model.ModelError):
        model.against_table(fit, [100.0, 200.0], [20.0, 40.0, 80.0], [[80.0, 64.0], [100.0, 150.0]], FF, PS)


def test_error_pct_both_signs():
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("value, reference", [(5.0, 0.0), (math.nan, 10.0), (5.0, math.inf)])
def test_error_pct_refuses_bad_reference(value, reference):
    with pytest.raises(model.ModelError):
        model.error_pct(value, reference)
