import numpy as np
import pytest

import rfmeas

EN_RISE = 2e-6
TONE_START = 3.5e-6


def gate(tau, final=0.6, overshoot=0.0):
    time = np.linspace(0, 3.6e-6, 36001)
    after = np.clip(time - EN_RISE, 0, None)
    volts = final * (1 - np.exp(-after / tau)) + overshoot * np.sin(after / tau) * np.exp(-after / tau)
    return time, volts


def test_settled_one_pole():
    # within 2% after tau ln 50
    time, volts = gate(100e-9)
    ton = rfmeas.settled_time(time, volts, EN_RISE, TONE_START)
    assert ton == pytest.approx(100e-9 * np.log(50), abs=0.5e-9)


def test_settled_other_time_constant():
    # the band is 2% of the value at the tone, which is still exp(-6) short
    time, volts = gate(250e-9, final=0.45)
    ton = rfmeas.settled_time(time, volts, EN_RISE, TONE_START)
    assert ton == pytest.approx(-250e-9 * np.log(0.02 + 0.98 * np.exp(-6)), abs=0.5e-9)


def test_overshoot_counts_until_back_in_band():
    # the error is exp(-x) |1.2 sin x - 1| of the final value, 2% last at x = 4.700
    time, volts = gate(100e-9, overshoot=0.72)
    assert volts.max() > 0.6
    ton = rfmeas.settled_time(time, volts, EN_RISE, TONE_START)
    assert ton == pytest.approx(470.0e-9, abs=0.5e-9)


def test_unsettled_slow_pole():
    # 500 ns leaves the gate 5% short at the tone
    time, volts = gate(500e-9)
    with pytest.raises(rfmeas.MeasureError, match="not settled"):
        rfmeas.settled_time(time, volts, EN_RISE, TONE_START)


def test_boundary_stays_inside_two_percent():
    # one pole at 350 ns is 1.4% short at the tone and passes; 400 ns is 2.4% short and fails
    time, volts = gate(350e-9)
    rfmeas.settled_time(time, volts, EN_RISE, TONE_START)
    time, volts = gate(400e-9)
    with pytest.raises(rfmeas.MeasureError, match="not settled"):
        rfmeas.settled_time(time, volts, EN_RISE, TONE_START)


def test_late_step_fails():
    time, volts = gate(50e-9)
    volts = volts + 0.05 * (time > 3.4e-6)
    with pytest.raises(rfmeas.MeasureError, match="only 100 ns before it"):
        rfmeas.settled_time(time, volts, EN_RISE, TONE_START)


def test_bad_input():
    time, volts = gate(100e-9)
    with pytest.raises(rfmeas.MeasureError, match="not inside the data"):
        rfmeas.settled_time(time[:30000], volts[:30000], EN_RISE, TONE_START)
    with pytest.raises(rfmeas.MeasureError, match="at 0 V"):
        rfmeas.settled_time(time, 0 * volts, EN_RISE, TONE_START)
    with pytest.raises(rfmeas.MeasureError, match="NaN"):
        rfmeas.settled_time(time, np.where(time > 3e-6, np.nan, volts), EN_RISE, TONE_START)


def test_function_post_fails_on_garbled_file(monkeypatch, cases):
    import importlib.util
    from pathlib import Path

    spec = importlib.util.spec_from_file_location(
        "function_post", Path(__file__).parents[1] / "benches" / "function_post.py"
    )
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "function_garbled"))
    with pytest.raises(SystemExit) as stop:
        rfmeas.run_post(post.measure, "function_post")
    assert "function_out.txt" in str(stop.value.code)
