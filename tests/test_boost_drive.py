import numpy as np
import pytest

from measure import MeasureError
from measure.model_fit import boost_static, fit_boost, thermal_voltage

UT = thermal_voltage(27)
NORMAL = {"ibase": 10.9e-9, "iboost": 11.3e-9, "h0": 0.147, "nc": 1.52, "nf": 1.57}
AMPLITUDE = np.arange(0, 0.85, 0.1)


def test_drive_fit_holds_the_base_and_detector():
    drive = {**NORMAL, "iboost": 22.6e-9, "h0": 0.16, "nc": 1.6}
    current = boost_static(AMPLITUDE, drive, UT)
    fit = fit_boost(AMPLITUDE, current, UT, held={"ibase": NORMAL["ibase"], "nf": NORMAL["nf"]})
    assert fit["ibase"] == NORMAL["ibase"] and fit["nf"] == NORMAL["nf"]
    assert fit["iboost"] == pytest.approx(22.6e-9, rel=1e-3)
    assert fit["h0"] == pytest.approx(0.16, abs=1e-3)


def test_drive_fit_sees_a_boost_that_did_not_double():
    current = boost_static(AMPLITUDE, NORMAL, UT)
    fit = fit_boost(AMPLITUDE, current, UT, held={"ibase": NORMAL["ibase"], "nf": NORMAL["nf"]})
    assert fit["iboost"] == pytest.approx(11.3e-9, rel=1e-3)


def test_drive_fit_refuses_an_unknown_name():
    current = boost_static(AMPLITUDE, NORMAL, UT)
    with pytest.raises(MeasureError):
        fit_boost(AMPLITUDE, current, UT, held={"gain": 2})
