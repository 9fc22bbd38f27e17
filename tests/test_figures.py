import numpy as np
import pytest

import rfmeas

THERMAL = np.sqrt(4 * 1.380649e-23 * 290 * 50)  # V/sqrt(Hz), 50 ohm at 290 K


def test_decibels():
    assert rfmeas.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert rfmeas.db20(-2.0) == pytest.approx(6.0206, abs=1e-4)
    assert rfmeas.db10(0.5) == pytest.approx(-3.0103, abs=1e-4)
    assert np.allclose(rfmeas.db20(np.array([1j, 10.0])), [0.0, 20.0])
    assert rfmeas.db20(0.0) == -np.inf
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.db20(np.nan)


def test_gain_against_available_voltage():
    assert rfmeas.gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert rfmeas.gain_db(0.25, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert rfmeas.gain_db(-0.5j, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert rfmeas.gain_db(0.5, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert rfmeas.gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-9)
    with pytest.raises(rfmeas.MeasureError, match="zero"):
        rfmeas.gain_db(0.5, 0.0)


def test_reflection():
    assert rfmeas.reflection(1.0, 1.0) == pytest.approx(1.0)
    assert rfmeas.reflection(0.0, 1.0) == pytest.approx(-1.0)
    assert rfmeas.reflection(0.5, 1.0) == pytest.approx(0.0)
    assert rfmeas.reflection(0.5 + 0.5j, 1.0) == pytest.approx(1j)
    assert rfmeas.reflection(0.75, 1.0) == pytest.approx(0.5)
    assert rfmeas.reflection(2.0, 2.0) == pytest.approx(1.0)
    assert np.allclose(rfmeas.reflection(np.array([0.25, 0.5]), 1.0), [-0.5, 0.0])


def test_noise_figure():
    assert rfmeas.noise_figure_db(THERMAL) == pytest.approx(0.0, abs=1e-9)
    assert rfmeas.noise_figure_db(2 * THERMAL) == pytest.approx(6.0206, abs=1e-4)
    assert rfmeas.noise_figure_db(np.sqrt(2) * THERMAL) == pytest.approx(3.0103, abs=1e-4)
    assert rfmeas.noise_figure_db(THERMAL, t0=145.0) == pytest.approx(3.0103, abs=1e-4)
    for bad in (0.0, -THERMAL, np.nan, np.inf):
        with pytest.raises(rfmeas.MeasureError):
            rfmeas.noise_figure_db(bad)
