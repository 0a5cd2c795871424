"""Reader for ngspice raw files, binary or ASCII, through spicelib's RawRead."""

import re

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

SPICELIB_ERRORS = (SpiceReadException, ValueError, KeyError, IndexError)


class RawError(ValueError):
    pass


def read(path):
    """Return {name: array} of the first plot in the file, names in lower case."""
    with open(path, "rb") as stream:
        data = stream.read()
    width, points, binary = _header(data, path)

    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except SPICELIB_ERRORS as error:
        raise RawError(f"{path}: {_reason(error, points, width)}") from None
    if not raw.plots:
        raise RawError(f"{path}: no plot with data, so this is no raw file")
    plot = raw.plots[0]

    # numpy refuses a record with two fields of one name, so shared names are caught before
    # spicelib reads the binary data
    names = plot.get_trace_names()
    if len(names) != width:
        raise RawError(f"{path}: {width} variables announced, {len(names)} listed")
    plain = [_plain(name.lower()) for name in names]
    if len(set(plain)) != len(plain):
        raise RawError(f"{path}: two variables share a name once v() and i() are dropped")
    if any("complex" in flag.lower() for flag in plot.flags):
        raise RawError(f"{path}: complex plots are not read here")

    try:
        if binary:
            plot.read_trace_data(names)
        table = [np.array(plot.get_trace(name).data, dtype=float) for name in names]
    except SPICELIB_ERRORS as error:
        raise RawError(f"{path}: {_reason(error, points, width)}") from None

    if points < 2:
        raise RawError(f"{path}: only {points} points")
    if any(len(column) != points for column in table):
        raise RawError(f"{path}: the data stop before {points} points of {width} variables")
    if not all(np.all(np.isfinite(column)) for column in table):
        raise RawError(f"{path}: the data hold values that are not finite")
    result = dict(zip(plain, table))
    if "time" in result and np.any(np.diff(result["time"]) < 0):
        raise RawError(f"{path}: time runs backwards")
    return result


def _reason(error, points, width):
    text = str(error)
    if "encoding" in text:
        return "no 'Title:' line at the start, so this is no raw file"
    if "Not enough" in text or "too early" in text:
        return f"the data stop before {points} points of {width} variables ({text})"
    return text


def _plain(name):
    """ngspice writes a vector made by let as v(name) or i(name); the bare name is kept."""
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match[1] if match else name


def _header(data, path):
    """Counts of the first plot, checked before spicelib is given the file.

    spicelib takes the variable list as the record width and only converts No. Points, so a
    header with a miscounted variable list or a word for a count would otherwise reach it.
    An ASCII file cut inside its last value still parses, so its data must end a line.
    """
    binary_at, values_at = data.find(b"\nBinary:\n"), data.find(b"\nValues:\n")
    found = [at for at in (binary_at, values_at) if at >= 0]
    if not found:
        raise RawError(f"{path}: no 'Binary:' or 'Values:' line, so this is no raw file")
    end = min(found)
    header = data[:end].decode("ascii", "replace")
    counts = {}
    for key in ("No. Variables", "No. Points"):
        match = re.search(rf"(?m)^{re.escape(key)}:\s*(\S*)\s*$", header)
        if not match or not match[1].isdigit():
            raise RawError(f"{path}: the header lacks a number for {key}")
        counts[key] = int(match[1])
    binary = end == binary_at
    if not binary and not data.endswith(b"\n"):
        raise RawError(f"{path}: the ASCII data end inside a line, so the file was cut short")
    return counts["No. Variables"], counts["No. Points"], binary
