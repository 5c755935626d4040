# ---------------------------------------------------------------------------
# measure/rawfile.py   reader of ngspice raw files
# ---------------------------------------------------------------------------

import numpy as np

from measure import MeasureError


def read(path, names=()):
    """Time and vectors of the real (transient) plot in an ngspice raw file.

    Binary and ASCII files are read. Vectors are keyed by their names as
    ngspice writes them (v(outp)), and every one of names must be present.
    """
    try:
        with open(path, "rb") as file:
            data = file.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise MeasureError(f"{path}: empty file")

    # header
    marks = [(data.find(mark), mark) for mark in (b"Binary:\n", b"Values:\n")]
    marks = sorted((position, mark) for position, mark in marks if position >= 0)
    if not marks:
        raise MeasureError(f"{path}: no Binary: or Values: line, not a whole raw file")
    position, mark = marks[0]
    variables, points = header(path, data[:position])
    body = data[position + len(mark):]

    # body
    count = len(variables)
    if mark == b"Binary:\n":
        table = binary_table(path, body, points, count)
    else:
        table = ascii_table(path, body, points, count)

    # checks
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        point, column = bad[0]
        raise MeasureError(f"{path}: {variables[column]} is NaN or inf at point {point}")
    time = table[:, 0]
    stalls = np.flatnonzero(np.diff(time) <= 0)
    if stalls.size:
        raise MeasureError(f"{path}: time does not increase at point {stalls[0] + 1}")

    vectors = {name: table[:, column] for column, name in enumerate(variables) if column}
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} "
                           f"(has {', '.join(vectors)})")
    return time, vectors


def header(path, text):
    """Vector names and point count from the header lines."""
    try:
        lines = text.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: garbled header, not ASCII") from None

    fields = {}
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            listed = [entry.split() for entry in lines[number + 1:]]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: garbled header line {number + 1}: {line[:40]!r}")
        fields[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: header has no Variables: list")

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except KeyError as error:
        raise MeasureError(f"{path}: header has no {error.args[0]!r} line") from None
    except ValueError:
        raise MeasureError(f"{path}: garbled variable or point count in the header") from None
    if "real" not in flags:
        raise MeasureError(f"{path}: plot is {fields['Flags']!r}, not a real transient")

    if len(listed) != count or any(len(entry) < 3 or entry[0] != str(index)
                                   for index, entry in enumerate(listed)):
        raise MeasureError(f"{path}: garbled Variables: list, {count} vectors expected")
    variables = [entry[1].lower() for entry in listed]
    if variables[0] != "time":
        raise MeasureError(f"{path}: first vector is {variables[0]}, not time")
    if points < 2:
        raise MeasureError(f"{path}: {points} points, a transient needs at least two")
    return variables, points


def binary_table(path, body, points, count):
    size = points * count * 8
    if len(body) < size:
        raise MeasureError(f"{path}: truncated, {len(body) // (count * 8)} of "
                           f"{points} points present")
    if len(body) > size:
        raise MeasureError(f"{path}: {len(body) - size} bytes beyond the {points} "
                           f"points of the header (point count wrong, or a second plot)")
    return np.frombuffer(body, "<f8").reshape(points, count)


def ascii_table(path, body, points, count):
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers in Values:, where {points} "
                           f"points of {count} vectors need {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: garbled number in Values:") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: garbled point numbers in Values:")
    return table[:, 1:]
