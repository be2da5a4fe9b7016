import numpy as np
import pytest

from measure import MeasureError
from measure.trim import (across_pins, bank_change, fit_pulling, load_from_hz, pulled_hz, pulling_hz, read_bank,
                          span_error_pct, steps_ppm, trim_figures)

NOMINAL = 155


# bank table

def test_bank_reads_every_code(cases):
    bank = read_bank(cases / "bank_good.txt")
    assert bank["code"].tolist() == list(range(256))
    assert bank["xin_pf"][255] == pytest.approx(7.66 + 0.028 * 255)
    assert bank["xout_us"][255] == pytest.approx(0.002 + 0.0004 * 8)


def test_bank_takes_a_line_of_names(cases):
    with_names = read_bank(cases / "bank_header.txt")
    plain = read_bank(cases / "bank_good.txt")
    assert np.array_equal(with_names["xout_pf"], plain["xout_pf"])


@pytest.mark.parametrize("name", ["bank_missing.txt", "bank_short.txt", "bank_garbled.txt", "bank_nan.txt",
                                  "bank_reordered.txt", "bank_ragged.txt"])
def test_bank_refuses_a_broken_table(cases, name):
    with pytest.raises(MeasureError):
        read_bank(cases / name)


def test_bank_change_against_the_nominal(cases):
    bank = read_bank(cases / "bank_good.txt")
    low = bank_change(bank, 0, NOMINAL)
    assert low["cbank_xin"] == pytest.approx(-155 * 28e-15)
    assert low["cbank_xout"] == pytest.approx(-155 * 27.5e-15)

    # code 0 has no bit on, code 155 five
    assert low["gbank_xin"] == pytest.approx(-5 * 0.0004e-6)
    assert bank_change(bank, NOMINAL, NOMINAL) == {"cbank_xin": 0, "cbank_xout": 0, "gbank_xin": 0, "gbank_xout": 0}


def test_across_pins_is_half_the_mean_change(cases):
    bank = read_bank(cases / "bank_good.txt")
    change = across_pins(bank, NOMINAL)
    assert change[NOMINAL] == 0
    assert change[255] == pytest.approx(100 * (28e-15 + 27.5e-15) / 4)

    # one pin alone: a quarter of its change
    bank["xout_pf"] = np.full(256, 10.0)
    assert across_pins(bank, NOMINAL)[0] == pytest.approx(-155 * 28e-15 / 4)


# pulling

def test_pulling_slope_at_six_picofarads():
    # Cm / (2 (C0 + CL)^2) = 26.7 ppm per pF, the frequency falling as the load rises
    slope = 1e6 * (pulled_hz(6.005e-12) / pulled_hz(5.995e-12) - 1) / 0.01
    assert slope == pytest.approx(-26.67, rel=2e-3)
    assert pulled_hz(6e-12) == pytest.approx(32768, abs=0.02)
    assert load_from_hz(pulled_hz(8.1e-12)) == pytest.approx(8.1e-12, rel=1e-9)


def test_pulling_fit_recovers_the_load_curve():
    change = np.array([-2.1e-12, -1.6e-12, -0.8e-12, 0, 1.4e-12])
    frequency = pulled_hz(6.56e-12 + 0.87 * change - 0.013e12 * change ** 2)
    fit = fit_pulling(change, frequency)
    assert fit["load"] == pytest.approx(6.56e-12, rel=1e-5)
    assert fit["response"] == pytest.approx(0.87, rel=1e-4)
    assert fit["curvature"] == pytest.approx(-0.013e12, rel=1e-3)
    assert fit["residual_ppm"] < 1e-3

    # between the runs too
    between = np.linspace(-2.1e-12, 1.4e-12, 50)
    assert pulling_hz(fit, between) == pytest.approx(pulled_hz(6.56e-12 + 0.87 * between - 0.013e12 * between ** 2),
                                                     rel=1e-9)


def test_pulling_fit_shows_a_run_off_the_curve():
    change = np.array([-2.1e-12, -1.6e-12, -0.8e-12, 0, 1.4e-12])
    frequency = pulled_hz(6.56e-12 + change)
    frequency[2] *= 1 + 2e-6
    assert fit_pulling(change, frequency)["residual_ppm"] > 0.5


def test_pulling_fit_refuses_too_few_or_equal_runs():
    with pytest.raises(MeasureError):
        fit_pulling([0, 1e-12, 2e-12], pulled_hz(np.array([8e-12, 9e-12, 10e-12])))
    with pytest.raises(MeasureError):
        fit_pulling([0, 0, 1e-12, 1e-12], pulled_hz(np.array([8e-12, 8e-12, 9e-12, 9e-12])))
    with pytest.raises(MeasureError):
        fit_pulling([0, 1e-12, 2e-12, np.nan], pulled_hz(np.full(4, 8e-12)))


# steps

def test_steps_count_a_fall_as_positive():
    frequency = 40 - 0.5 * np.arange(256)
    assert steps_ppm(frequency) == pytest.approx(np.full(255, 0.5))
    figures = trim_figures(frequency)
    assert figures["range"] == pytest.approx(127.5)
    assert figures["step"] == pytest.approx(0.5)


@pytest.mark.parametrize("place", [3, 250])
def test_steps_pick_the_largest_and_a_backward_step_wherever_they_are(place):
    steps = np.full(255, 0.5)
    steps[place] = 0.9
    steps[254 - place] = -0.2
    frequency = np.concatenate([[60.0], 60.0 - np.cumsum(steps)])
    figures = trim_figures(frequency)
    assert figures["step"] == pytest.approx(0.9)
    assert figures["step_least"] == pytest.approx(-0.2)


def test_steps_refuse_missing_codes():
    with pytest.raises(MeasureError):
        trim_figures([1.0])
    with pytest.raises(MeasureError):
        trim_figures([1.0, np.nan, 0.5])


# agreement

def test_span_error_both_ways():
    assert span_error_pct(95, 100) == pytest.approx(5)
    assert span_error_pct(110, 100) == pytest.approx(10)
    assert span_error_pct(-100, 100) == pytest.approx(200)
    with pytest.raises(MeasureError):
        span_error_pct(90, 0)
    with pytest.raises(MeasureError):
        span_error_pct(float("nan"), 100)
