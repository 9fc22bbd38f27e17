import math

import numpy as np
import pytest

import rfmeas
from rfmeas.intercept import available_dbm, emf_amplitude, input_intercept_dbm, two_tone_products

LOW, HIGH = 2.44e9, 2.45e9
SETTLE = 5e-9
WINDOW = 100e-9


def record(first, second, amplitude, linear, cubic, even=0.0, step=2e-12):
    """Two tones of one amplitude through y = linear x - cubic x^3 + even x^2."""
    time = np.arange(0.0, SETTLE + WINDOW + 4 * step, step)
    x = amplitude * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time + 0.4))
    return time, linear * x - cubic * x**3 + even * x**2


# KNOWN CUBIC
# For y = a1 x - a3 x^3 the input intercept amplitude is sqrt(4 a1 / (3 a3)).

def test_known_cubic_intercept():
    linear, cubic = 8.0, 40.0
    intercept_emf = 2 * math.sqrt(4 * linear / (3 * cubic))  # x is half the EMF
    amplitude = 0.004
    time, volts = record(LOW, HIGH, amplitude, linear, cubic)
    products = two_tone_products(time, volts, LOW, HIGH, SETTLE)
    iip3 = input_intercept_dbm(available_dbm(2 * amplitude), products)
    assert iip3 == pytest.approx(available_dbm(intercept_emf), abs=0.1)


def test_doubled_cubic_lowers_intercept_by_3_db():
    time, volts = record(LOW, HIGH, 0.004, 8.0, 40.0)
    base = input_intercept_dbm(-30.0, two_tone_products(time, volts, LOW, HIGH, SETTLE))
    time, volts = record(LOW, HIGH, 0.004, 8.0, 80.0)
    doubled = input_intercept_dbm(-30.0, two_tone_products(time, volts, LOW, HIGH, SETTLE))
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.1)


def test_product_amplitudes():
    linear, cubic, amplitude = 8.0, 40.0, 0.004
    time, volts = record(LOW, HIGH, amplitude, linear, cubic)
    products = two_tone_products(time, volts, LOW, HIGH, SETTLE)
    assert products["im3_low"] == pytest.approx(0.75 * cubic * amplitude**3, rel=1e-3)
    assert products["low"] == pytest.approx(linear * amplitude - 2.25 * cubic * amplitude**3, rel=1e-3)


# BOTH TONE ORDERS

def uneven_products():
    return {"low": 1.0, "high": 0.8, "im3_low": 1e-3, "im3_high": 4e-3}


def test_worse_sideband_either_way_round():
    products = uneven_products()
    upper = 10 * math.log10(0.8 / 4e-3)
    assert input_intercept_dbm(-20.0, products) == pytest.approx(-20.0 + upper)
    swapped = {"low": 0.8, "high": 1.0, "im3_low": 4e-3, "im3_high": 1e-3}
    assert input_intercept_dbm(-20.0, swapped) == pytest.approx(-20.0 + upper)


def test_tone_order_does_not_matter():
    time, volts = record(LOW, HIGH, 0.004, 8.0, 40.0, even=30.0)
    forward = two_tone_products(time, volts, LOW, HIGH, SETTLE)
    backward = two_tone_products(time, volts, HIGH, LOW, SETTLE)
    assert forward == pytest.approx(backward)


# POWER AND EMF

def test_available_power():
    assert available_dbm(emf_amplitude(-25.0)) == pytest.approx(-25.0)
    # 1 V peak EMF behind 50 ohm: 1/400 W, 3.98 dBm
    assert available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)


# BAD INPUT

def test_truncated_record_fails():
    time, volts = record(LOW, HIGH, 0.004, 8.0, 40.0)
    keep = time < SETTLE + 0.6 * WINDOW
    with pytest.raises(rfmeas.MeasureError, match="past the data's end"):
        two_tone_products(time[keep], volts[keep], LOW, HIGH, SETTLE)


def test_tones_off_the_spacing_grid_fail():
    time, volts = record(LOW, HIGH, 0.004, 8.0, 40.0)
    with pytest.raises(rfmeas.MeasureError, match="whole multiple"):
        two_tone_products(time, volts, 2.4415e9, 2.45e9, SETTLE)


def test_equal_tones_fail():
    time, volts = record(LOW, HIGH, 0.004, 8.0, 40.0)
    with pytest.raises(rfmeas.MeasureError, match="different"):
        two_tone_products(time, volts, LOW, LOW, SETTLE)


def test_missing_product_fails():
    products = uneven_products()
    products["im3_high"] = 0.0
    with pytest.raises(rfmeas.MeasureError, match="zero amplitude"):
        input_intercept_dbm(-20.0, products)


def test_garbled_record_fails():
    time, volts = record(LOW, HIGH, 0.004, 8.0, 40.0)
    volts[100] = np.nan
    with pytest.raises(rfmeas.MeasureError, match="NaN"):
        two_tone_products(time, volts, LOW, HIGH, SETTLE)
