from pathlib import Path

import numpy as np

from .checks import number, output_lines
from .errors import MeasureError


def read_raw(path):
    """Names and values of a real ngspice raw file written with 'set filetype=ascii'.

    Returns the variable names in file order (a name may repeat) and an array of
    shape (points, variables).
    """
    path = Path(path)
    lines = output_lines(path)

    # HEADER
    header = {}
    index = 0
    while index < len(lines) and lines[index] not in ("Variables:", "Values:", "Binary:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags '{header.get('Flags')}', only a real plot is read")
    if count < 1 or points < 1:
        raise MeasureError(f"{path}: {count} variables and {points} points")
    if index == len(lines) or lines[index] != "Variables:":
        raise MeasureError(f"{path}: no variable list")

    # VARIABLES
    names = []
    for position in range(count):
        index += 1
        fields = lines[index].strip("\t").split("\t") if index < len(lines) else []
        if len(fields) < 3 or fields[0] != str(position):
            raise MeasureError(f"{path}: line {index + 1} is not variable {position}")
        names.append(fields[1])
    index += 1
    if index == len(lines) or lines[index] != "Values:":
        raise MeasureError(f"{path}: no 'Values:' after the variables (binary files are not read)")

    # VALUES
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(
            f"{path}: {len(tokens)} numbers, {points} points of {count} variables need {points * (count + 1)}"
        )
    values = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered '{row[0]}'")
        for column, token in enumerate(row[1:]):
            values[point, column] = number(token, f"{path}: '{names[column]}': ")
    return names, values
