import numpy as np
import pytest

import rfmeas

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY


def uneven_record(amplitude, cycles_total=60, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=100 * cycles_total) * PERIOD / 100
    time = np.concatenate([[0.0], np.cumsum(steps)])
    volts = (
        0.2
        + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.6)
        + 0.05 * np.sin(2 * np.pi * 3 * FREQUENCY * time)
    )
    return time, volts


def test_known_amplitude():
    time, volts = uneven_record(0.37)
    amplitude = rfmeas.tone_amplitude(time, volts, FREQUENCY, start=5.3 * PERIOD, cycles=40)
    assert amplitude == pytest.approx(0.37, rel=2e-3)


def test_other_amplitude_and_start():
    time, volts = uneven_record(1.5e-3, seed=11)
    amplitude = rfmeas.tone_amplitude(time, volts, FREQUENCY, start=12.0 * PERIOD, cycles=20)
    assert amplitude == pytest.approx(1.5e-3, rel=2e-2)


def test_window_past_end():
    time, volts = uneven_record(0.37)
    with pytest.raises(rfmeas.MeasureError, match="past the data's end"):
        rfmeas.tone_amplitude(time, volts, FREQUENCY, start=30 * PERIOD, cycles=40)


def test_window_before_start():
    time, volts = uneven_record(0.37)
    with pytest.raises(rfmeas.MeasureError, match="before the data"):
        rfmeas.tone_amplitude(time, volts, FREQUENCY, start=-PERIOD, cycles=4)


def test_too_few_points():
    time = np.linspace(0, 10 * PERIOD, 21)
    volts = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(rfmeas.MeasureError, match="samples in"):
        rfmeas.tone_amplitude(time, volts, FREQUENCY, start=0.0, cycles=10)


def test_bad_cycles_and_lengths():
    time, volts = uneven_record(0.37)
    with pytest.raises(rfmeas.MeasureError, match="whole number"):
        rfmeas.tone_amplitude(time, volts, FREQUENCY, start=0.0, cycles=2.5)
    with pytest.raises(rfmeas.MeasureError, match="length mismatch"):
        rfmeas.tone_amplitude(time, volts[:-1], FREQUENCY, start=0.0, cycles=2)
