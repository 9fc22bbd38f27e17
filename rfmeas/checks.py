import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def finite(name, values, dtype=complex):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if array.size == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or inf")
    return array


def same_length(**arrays):
    lengths = {name: np.shape(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {shape}" for name, shape in lengths.items())
        raise MeasureError(f"length mismatch: {listed}")


def increasing(name, scale):
    scale = finite(name, scale, float)
    if scale.ndim != 1:
        raise MeasureError(f"{name}: must be one-dimensional")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name}: does not increase")
    return scale


def number(token, where):
    """A finite float from a token of a simulator output file; where names the place for the error."""
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}'{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}non-finite value '{token}'")
    return value


def output_lines(path):
    """Lines of a simulator output file, which must be whole text ending in a newline."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file ({error.reason})") from error
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # A cut-off write loses the last newline, and a number cut short can still parse.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline; the file looks truncated")
    return text.split("\n")[:-1]
