from pathlib import Path

import numpy as np

from .checks import number, output_lines
from .errors import MeasureError


class Table:
    def __init__(self, path, scale_name, scale, vectors):
        self.path = str(path)
        self.scale_name = scale_name
        self.scale = scale
        self._vectors = vectors  # lower-case name -> (name, array)

    @property
    def names(self):
        return [name for name, _ in self._vectors.values()]

    def __contains__(self, name):
        key = name.lower()
        return key in self._vectors or key == self.scale_name.lower()

    def __getitem__(self, name):
        key = name.lower()
        if key == self.scale_name.lower():
            return self.scale
        if key not in self._vectors:
            raise MeasureError(
                f"{self.path}: no vector '{name}'; the file holds {', '.join(self.names)}"
            )
        return self._vectors[key][1]

    def __len__(self):
        return len(self.scale)


def _columns(path, header):
    # HEADER LAYOUT
    # A complex vector is written as its name twice (real, imaginary), a real one once.
    scale_name = header[0]
    layout = []
    position = 1
    while position < len(header):
        name = header[position]
        if name.lower() == scale_name.lower():
            raise MeasureError(
                f"{path}: scale '{scale_name}' repeated in the header; write with 'set wr_singlescale'"
            )
        count = 1
        while position + count < len(header) and header[position + count] == name:
            count += 1
        if count > 2:
            raise MeasureError(f"{path}: vector '{name}' appears {count} times in a row in the header")
        layout.append((name, position, count == 2))
        position += count

    if not layout:
        raise MeasureError(f"{path}: header names the scale '{scale_name}' but no vector")
    seen = set()
    for name, _, _ in layout:
        if name.lower() in seen:
            raise MeasureError(f"{path}: vector '{name}' written twice")
        seen.add(name.lower())
    return scale_name, layout


def _number(path, line_number, token):
    return number(token, f"{path}: line {line_number}: ")


def read_wrdata(path, min_rows=1):
    path = Path(path)
    lines = output_lines(path)
    first = 0
    while not lines[first].strip():
        first += 1

    # HEADER
    header = lines[first].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line; write with 'set wr_vecnames'")
    scale_name, layout = _columns(path, header)
    width = len(header)

    # ROWS
    rows = []
    blank_at = None
    for index in range(first + 1, len(lines)):
        line_number = index + 1
        tokens = lines[index].split()
        if not tokens:
            blank_at = blank_at or line_number
            continue
        if blank_at is not None:
            raise MeasureError(
                f"{path}: blank line {blank_at} splits the data; one sweep per file is read"
            )
        if len(tokens) != width:
            raise MeasureError(
                f"{path}: line {line_number} has {len(tokens)} columns, the header names {width}"
            )
        rows.append([_number(path, line_number, token) for token in tokens])

    if len(rows) < max(min_rows, 1):
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {max(min_rows, 1)} needed")

    data = np.array(rows, dtype=float)
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: scale '{scale_name}' does not increase at data row {row}")

    # VECTORS
    vectors = {}
    for name, column, is_complex in layout:
        if is_complex:
            values = data[:, column] + 1j * data[:, column + 1]
        else:
            values = data[:, column].copy()
        vectors[name.lower()] = (name, values)
    return Table(path, scale_name, scale, vectors)
