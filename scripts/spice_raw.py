#---------------------------------------------------------------------
# spice_raw.py  Reader for ngspice ASCII raw files
#---------------------------------------------------------------------
"""Read one plot of an ngspice ASCII raw file into named columns."""

import math


class RawError(ValueError):
    pass


def read_ascii_raw(path):
    with open(path, encoding="ascii", errors="strict") as handle:
        lines = handle.read().splitlines()
    return parse_ascii_raw(lines)


def parse_ascii_raw(lines):
    header = {}
    names = []
    row = 0

    # header
    while row < len(lines):
        line = lines[row]
        row += 1
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise RawError("no Variables section")

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"bad header: {error}") from None
    if "complex" in header.get("flags", ""):
        raise RawError("complex plots are not read")

    # variable names
    for _ in range(count):
        if row >= len(lines):
            raise RawError("variable list is cut short")
        fields = lines[row].split()
        row += 1
        if len(fields) < 3:
            raise RawError(f"unparsed variable line: {lines[row - 1]!r}")
        names.append(fields[1])
    if row >= len(lines) or not lines[row].startswith("Values:"):
        raise RawError("no Values section")
    row += 1

    # values, one number a line, the first behind the point index
    numbers = []
    for line in lines[row:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise RawError(f"unparsed value line: {line!r}") from None
    if len(numbers) != count * points:
        raise RawError(f"expected {count * points} values, found {len(numbers)}")
    if any(math.isnan(value) for value in numbers):
        raise RawError("NaN in values")

    columns = {name: numbers[index::count] for index, name in enumerate(names)}
    return columns
