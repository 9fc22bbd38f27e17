import numpy as np
import pytest

import rfmeas
from rfmeas.compression import compression_db, input_compression_dbm

POWER = np.array([-40.0, -20.0, -15.0, -10.0, -5.0, 0.0])


def test_known_compression_point():
    # gain falls by 0.5 dB at -10 dBm and 1.5 dB at -5 dBm, so 1 dB is reached half way
    gain = np.array([20.0, 20.0, 19.8, 19.5, 18.5, 16.0])
    assert input_compression_dbm(POWER, gain) == pytest.approx(-7.5)


def test_first_crossing_counts():
    gain = np.array([20.0, 18.9, 20.0, 20.0, 18.0, 17.0])
    assert input_compression_dbm(POWER, gain) == pytest.approx(-40.0 + 20.0 / 1.1)


def test_expansion_is_not_compression():
    gain = np.array([20.0, 20.5, 21.0, 21.5, 22.0, 23.0])
    with pytest.raises(rfmeas.MeasureError, match="short of 1 dB"):
        input_compression_dbm(POWER, gain)


def test_truncated_sweep_fails():
    gain = np.array([20.0, 20.0, 19.8, 19.5, 18.5, 16.0])
    with pytest.raises(rfmeas.MeasureError, match="short of 1 dB"):
        input_compression_dbm(POWER[:4], gain[:4])


def test_reference_is_the_first_point():
    gain = np.array([20.0, 20.0, 19.8, 19.5, 18.5, 16.0])
    assert compression_db(POWER, gain)[-1] == pytest.approx(-4.0)


def test_unordered_sweep_fails():
    gain = np.array([20.0, 20.0, 19.8, 19.5, 18.5, 16.0])
    with pytest.raises(rfmeas.MeasureError, match="does not increase"):
        input_compression_dbm(POWER[::-1], gain)


def test_garbled_gain_fails():
    gain = np.array([20.0, 20.0, np.nan, 19.5, 18.5, 16.0])
    with pytest.raises(rfmeas.MeasureError, match="NaN"):
        input_compression_dbm(POWER, gain)
