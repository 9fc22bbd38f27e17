import math
import re
from pathlib import Path

import numpy as np

from .checks import finite, increasing, number, output_lines
from .errors import MeasureError
from .rf import skrf

FORMS = ("ri", "ma")
OPTION = re.compile(r"#\s*hz\s+s\s+(ri|ma)\s+r\s+(\S+)", re.IGNORECASE)
POINTS = re.compile(r"(\d+) points from (\S+) Hz to (\S+) Hz")
VALUES_PER_LINE = 9  # frequency and four complex S-parameters


def _points(freq):
    return f"{len(freq)} points from {float(freq[0])!r} Hz to {float(freq[-1])!r} Hz"


def write_touchstone(network, path, comments, form="ri"):
    """A two-port as a Touchstone 1.0 file in Hz, S, RI or MA, referred to the network's own z0.

    comments is a string or a list of strings, each line written as a comment. One more comment gives the
    point count and the frequency range, which read_touchstone checks the data against.
    """
    path = Path(path)
    if not isinstance(network, skrf.Network):
        raise MeasureError(f"{path}: {type(network).__name__} is not an skrf.Network")
    if network.nports != 2:
        raise MeasureError(f"{path}: the network has {network.nports} ports, a two-port is written")
    if path.suffix.lower() != ".s2p":
        raise MeasureError(f"{path}: a two-port file must end in .s2p")
    if form not in FORMS:
        raise MeasureError(f"{path}: form '{form}', one of {', '.join(FORMS)} is written")

    # NETWORK CHECKS
    freq = increasing(f"{path}: frequency", network.f)
    s = finite(f"{path}: S-parameters", network.s)
    z0 = finite(f"{path}: z0", network.z0)
    reference = z0.flat[0]
    if np.any(z0 != reference) or reference.imag != 0 or not reference.real > 0:
        raise MeasureError(f"{path}: z0 must be one real, positive value at every port and frequency")

    # COMMENTS
    if isinstance(comments, str):
        comments = [comments]
    lines = [line.rstrip() for text in comments for line in str(text).splitlines()]
    for line in lines:
        if POINTS.fullmatch(line.strip()):
            raise MeasureError(f"{path}: the comment '{line}' would read as the point count")
    lines.append(_points(freq))

    # WRITE
    plain = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=reference.real)
    plain.comments = "\n".join(f" {line}" if line else "" for line in lines)
    text = plain.write_touchstone(str(path), return_string=True, skrf_comment=False, form=form)
    try:
        path.write_text(text)
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror or error}") from error
    return path


def read_touchstone(path):
    """A two-port Touchstone 1.0 file as written by write_touchstone, checked against its own point count."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise MeasureError(f"{path}: not a two-port file, whose name ends in .s2p")
    lines = output_lines(path)

    # LINES
    option = None
    stated = []
    rows = []
    for line_number, line in enumerate(lines, 1):
        where = f"{path}: line {line_number}: "
        data, _, comment = line.partition("!")
        data = data.strip()
        if not data:
            match = POINTS.fullmatch(comment.strip())
            if match:
                stated.append((where, match))
            continue
        if data.startswith("#"):
            if option is not None or rows:
                raise MeasureError(f"{where}option line after the first option line or the data")
            option = OPTION.fullmatch(data)
            if option is None:
                raise MeasureError(f"{where}option line '{data}' is not '# Hz S RI R value' or '# Hz S MA R value'")
            continue
        if data.startswith("["):
            raise MeasureError(f"{where}'{data.split()[0]}' is a Touchstone 2.0 keyword, version 1.0 is read")
        if option is None:
            raise MeasureError(f"{where}data before the option line")
        tokens = data.split()
        if len(tokens) != VALUES_PER_LINE:
            raise MeasureError(f"{where}{len(tokens)} values, a two-port line holds {VALUES_PER_LINE}")
        rows.append([number(token, where) for token in tokens])

    if option is None:
        raise MeasureError(f"{path}: no option line")
    if not rows:
        raise MeasureError(f"{path}: no data lines")
    if len(stated) != 1:
        raise MeasureError(f"{path}: {len(stated)} comments give the point count and frequency range, one expected")

    # POINT COUNT AND RANGE
    where, match = stated[0]
    count = int(match.group(1))
    first = number(match.group(2), where)
    last = number(match.group(3), where)
    freq = increasing(f"{path}: frequency", [row[0] for row in rows])
    if len(freq) != count:
        raise MeasureError(f"{path}: {len(freq)} points, its comment says {count}; the file looks truncated")
    if not (math.isclose(freq[0], first, rel_tol=1e-12) and math.isclose(freq[-1], last, rel_tol=1e-12)):
        raise MeasureError(
            f"{path}: data from {freq[0]:g} to {freq[-1]:g} Hz, its comment says {first:g} to {last:g} Hz"
        )
    reference = number(option.group(2), f"{path}: option line: ")
    if not reference > 0:
        raise MeasureError(f"{path}: reference R {reference} is not positive")

    # SCIKIT-RF
    # Its reader raises whatever its parsing meets, so every exception is passed on as a MeasureError.
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it: {error}") from error
    if network.nports != 2:
        raise MeasureError(f"{path}: scikit-rf reads {network.nports} ports")
    if network.f.shape != freq.shape or not np.allclose(network.f, freq, rtol=1e-12, atol=0):
        raise MeasureError(f"{path}: scikit-rf reads other frequencies than the data lines hold")
    finite(f"{path}: S-parameters", network.s)
    return network
