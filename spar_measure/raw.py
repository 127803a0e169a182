#---------------------------------------------------------------------
# raw.py  Reader for ngspice raw files, binary and ASCII
#---------------------------------------------------------------------
import re
from dataclasses import dataclass, field

import numpy as np


class RawError(Exception):
    """A raw file is missing, cut short or cannot be parsed."""


@dataclass
class Raw:
    plot: str
    complex: bool
    vectors: dict
    title: str = ""
    types: dict = field(default_factory=dict)


#---------------------------------------------------------------------
# Format
#---------------------------------------------------------------------
SINGLE_KEYS   = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions")
REPEAT_KEYS   = ("command", "option")
FLAGS         = ("real", "complex", "padded")
VECTOR_PARAMS = ("min=", "max=", "color=", "scale=", "grid=", "plot=", "dims=")

NUMBER        = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
REAL_VALUE    = re.compile(NUMBER)
COMPLEX_VALUE = re.compile(f"({NUMBER}),({NUMBER})")
FIRST_LINE    = re.compile(r"\s*(\d+)\s+(\S+)\s*")
NEXT_LINE     = re.compile(r"\s+(\S+)\s*")
VARIABLE_LINE = re.compile(r"\s*(\d+)\s+(\S+)\s+(\S+)((?:\s+\S+)*)\s*")
COUNT         = re.compile(r"\d+")


#---------------------------------------------------------------------
# Reading
#---------------------------------------------------------------------
def read(path, plot=None):
    """Read the last plot of an ngspice raw file, or the last one named plot."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror or error}") from None

    try:
        plots = parse(data)
    except RawError as error:
        raise RawError(f"{path}: {error}") from None

    if plot is None:
        return plots[-1]
    chosen = [one for one in plots if one.plot.lower() == plot.strip().lower()]
    if not chosen:
        names = ", ".join(repr(one.plot) for one in plots)
        raise RawError(f"{path}: no plot named {plot!r} (found {names})")
    return chosen[-1]


def parse(data):
    """Every plot in the bytes of a raw file, in file order."""
    cursor = Cursor(data)
    plots = []
    while True:
        cursor.skip_blank()
        if cursor.at_end():
            break
        plots.append(parse_plot(cursor))
    if not plots:
        raise RawError("file holds no plot")
    return plots


class Cursor:
    def __init__(self, data):
        self.data = data
        self.position = 0

    def at_end(self):
        return self.position >= len(self.data)

    def line(self, what):
        # A last line without its newline can be a number cut in half, so
        # the file counts as truncated.
        if self.at_end():
            raise RawError(f"file ends before {what}")
        end = self.data.find(b"\n", self.position)
        if end < 0:
            raise RawError(f"file ends inside a line, before {what}")
        raw = self.data[self.position:end]
        self.position = end + 1
        try:
            return raw.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"undecodable line before {what}") from None

    def skip_blank(self):
        while not self.at_end():
            end = self.data.find(b"\n", self.position)
            if end < 0 or self.data[self.position:end].strip():
                return
            self.position = end + 1


#---------------------------------------------------------------------
# Plot header and variables
#---------------------------------------------------------------------
def parse_plot(cursor):
    header = {}
    while True:
        line = cursor.line("the Variables section")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"unparsed header line {line!r}")
        if key == "variables":
            if value.strip():
                raise RawError(f"unparsed header line {line!r}")
            break
        if key in REPEAT_KEYS:
            continue
        if key not in SINGLE_KEYS:
            raise RawError(f"unknown header line {line!r}")
        if key in header:
            raise RawError(f"header line {key!r} given twice")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"header has no {key!r} line")
    for key in ("no. variables", "no. points"):
        if not COUNT.fullmatch(header[key]) or int(header[key]) == 0:
            raise RawError(f"bad {key!r} in header: {header[key]!r}")
    count = int(header["no. variables"])
    points = int(header["no. points"])
    is_complex = parse_flags(header["flags"])

    names = []
    types = {}
    for index in range(count):
        line = cursor.line(f"variable {index}")
        match = VARIABLE_LINE.fullmatch(line)
        if not match or int(match.group(1)) != index:
            raise RawError(f"unparsed variable line {line!r}")
        name = match.group(2).lower()
        if name in types:
            raise RawError(f"vector {name!r} given twice")
        for parameter in match.group(4).split():
            if not parameter.lower().startswith(VECTOR_PARAMS):
                raise RawError(f"unknown vector parameter in {line!r}")
        names.append(name)
        types[name] = match.group(3).lower()

    line = cursor.line("the values")
    section = line.strip().lower()
    if section == "values:":
        table = read_ascii(cursor, count, points, is_complex)
    elif section == "binary:":
        table = read_binary(cursor, count, points, is_complex)
    else:
        raise RawError(f"expected Values: or Binary:, found {line!r}")

    vectors = {}
    for index, name in enumerate(names):
        column = np.ascontiguousarray(table[:, index])
        if not np.all(np.isfinite(column)):
            raise RawError(f"non-finite value in {name}")
        # ngspice keeps the frequency of an AC plot as a complex number
        # with no imaginary part; it is returned real.
        if is_complex and types[name] == "frequency":
            if np.any(column.imag != 0):
                raise RawError(f"{name} has an imaginary part")
            column = column.real.copy()
        vectors[name] = column

    return Raw(
        plot=header["plotname"],
        complex=is_complex,
        vectors=vectors,
        title=header.get("title", ""),
        types=types,
    )


def parse_flags(text):
    flags = text.lower().split()
    for flag in flags:
        if flag == "unpadded":
            raise RawError("unpadded plots are not read, their vectors differ in length")
        if flag not in FLAGS:
            raise RawError(f"unknown flag {flag!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"flags must hold real or complex: {text!r}")
    return "complex" in flags


#---------------------------------------------------------------------
# Values
#---------------------------------------------------------------------
def read_binary(cursor, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    left = len(cursor.data) - cursor.position
    if left < size:
        raise RawError(f"binary values cut short: {left} of {size} bytes")
    values = np.frombuffer(cursor.data, dtype="<f8", count=size // 8, offset=cursor.position)
    cursor.position += size
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).copy()


def read_ascii(cursor, count, points, is_complex):
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            what = f"value {index} of point {point} (of {points})"
            if index == 0:
                cursor.skip_blank()
            line = cursor.line(what)
            if index == 0:
                match = FIRST_LINE.fullmatch(line)
                if not match or int(match.group(1)) != point:
                    raise RawError(f"unparsed value line {line!r}, expected point {point}")
                token = match.group(2)
            else:
                match = NEXT_LINE.fullmatch(line)
                if not match:
                    raise RawError(f"unparsed value line {line!r}")
                token = match.group(1)
            table[point, index] = parse_value(token, is_complex, line)
    return table


def parse_value(token, is_complex, line):
    if is_complex:
        match = COMPLEX_VALUE.fullmatch(token)
        if not match:
            raise RawError(f"unparsed complex value {line!r}")
        return complex(float(match.group(1)), float(match.group(2)))
    if not REAL_VALUE.fullmatch(token):
        raise RawError(f"unparsed value {line!r}")
    return float(token)
