import numpy as np
import pytest

import rfmeas

FREQ = np.array([2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9])


def test_in_band_edges():
    freq = np.array([2.39e9, 2.39999999e9, 2.40e9, 2.45e9, 2.48e9, 2.48000001e9, 2.49e9])
    assert rfmeas.in_band(freq).tolist() == [False, True, True, True, True, True, False]
    assert rfmeas.in_band(freq, 2.45e9, 2.45e9).tolist() == [False] * 3 + [True] + [False] * 3


def test_worst_min():
    assert rfmeas.worst([1.0, 3.0, 2.0, 5.0, 4.0], FREQ, "min") == (1.0, 2.40e9)
    assert rfmeas.worst([4.0, 3.0, 2.0, 5.0, -1.0], FREQ, "min") == (-1.0, 2.48e9)


def test_worst_max():
    assert rfmeas.worst([9.0, 3.0, 2.0, 5.0, 4.0], FREQ, "max") == (9.0, 2.40e9)
    assert rfmeas.worst([4.0, 3.0, 2.0, 5.0, 7.5], FREQ, "max") == (7.5, 2.48e9)
    assert rfmeas.worst([-4.0, -3.0, -2.0, -5.0, -7.5], FREQ, "max") == (-2.0, 2.44e9)


def test_worst_in_band():
    freq = np.array([2.0e9, 2.40e9, 2.45e9, 2.48e9, 3.0e9])
    values = np.array([-20.0, 1.0, 2.0, 0.5, -30.0])
    mask = rfmeas.in_band(freq)
    assert rfmeas.worst(values[mask], freq[mask], "min") == (0.5, 2.48e9)


def test_worst_rejects():
    with pytest.raises(rfmeas.MeasureError, match="no values"):
        rfmeas.worst([], [], "min")
    with pytest.raises(rfmeas.MeasureError, match="NaN"):
        rfmeas.worst([1.0, np.nan], [1e9, 2e9], "max")
    with pytest.raises(rfmeas.MeasureError, match="length mismatch"):
        rfmeas.worst([1.0, 2.0], [1e9], "max")
    with pytest.raises(rfmeas.MeasureError, match="kind"):
        rfmeas.worst([1.0], [1e9], "lowest")
