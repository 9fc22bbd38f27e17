import numpy as np

from .checks import finite, same_length
from .errors import MeasureError

EDGE_TOLERANCE = 1e-6  # relative; wrdata prints nine digits, so 2.48e9 may read back a few Hz off


def in_band(freq, low=2.40e9, high=2.48e9):
    freq = np.asarray(freq, dtype=float)
    return (freq >= low * (1.0 - EDGE_TOLERANCE)) & (freq <= high * (1.0 + EDGE_TOLERANCE))


def worst(values, freq, kind):
    values = finite("worst values", values, float)
    freq = finite("worst freq", freq, float)
    same_length(values=values, freq=freq)

    if kind == "min":
        index = int(np.argmin(values))
    elif kind == "max":
        index = int(np.argmax(values))
    else:
        raise MeasureError(f"worst: kind must be 'min' or 'max', not {kind!r}")
    return float(values[index]), float(freq[index])
