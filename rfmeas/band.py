import numpy as np

from .errors import MeasureError

EDGE_TOLERANCE = 1e-6  # relative; wrdata prints nine digits, so 2.48e9 may read back a few Hz off


def in_band(freq, low=2.40e9, high=2.48e9):
    freq = np.asarray(freq, dtype=float)
    return (freq >= low * (1.0 - EDGE_TOLERANCE)) & (freq <= high * (1.0 + EDGE_TOLERANCE))


def worst(values, freq, kind):
    values = np.asarray(values, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if values.size == 0:
        raise MeasureError("worst: no values (empty band?)")
    if values.shape != freq.shape:
        raise MeasureError(f"worst: length mismatch, values {values.shape}, freq {freq.shape}")
    if np.any(np.isnan(values)) or np.any(np.isnan(freq)):
        raise MeasureError("worst: NaN in input")

    if kind == "min":
        index = int(np.argmin(values))
    elif kind == "max":
        index = int(np.argmax(values))
    else:
        raise MeasureError(f"worst: kind must be 'min' or 'max', not {kind!r}")
    return float(values[index]), float(freq[index])
