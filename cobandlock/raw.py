import re
from pathlib import Path

import numpy
from spicelib import RawRead

BYTES_PER_VALUE = 8
HEADER_END = b"Binary:\n"
HEADER_LIMIT = 1 << 20
WRAPPER = re.compile(r"^[vi]\((.*)\)$")


class RawError(Exception):
    """The file is missing, truncated or garbled, or lacks a vector."""


# HEADER

def _fields(path, content):
    """The header's 'key: value' fields, its variable lines, and where the binary section starts."""
    end = content.find(HEADER_END)
    if end < 0:
        raise RawError(f"{path}: no 'Binary:' line; only ngspice binary raw files are read")
    try:
        text = content[:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not ASCII text") from None
    fields = {}
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            return fields, [entry for entry in lines[number + 1:] if entry.strip()], end + len(HEADER_END)
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line {line!r} is not 'key: value'")
        fields[key.strip()] = value.strip()
    raise RawError(f"{path}: header has no 'Variables:' list")


def _counts(path, fields):
    """Variable and point counts of a header."""
    try:
        return int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: variable or point count missing or not a number") from None


def _header(path):
    """Point count, variable names and binary offset, checked against the file's size."""
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    with open(path, "rb") as handle:
        content = handle.read(HEADER_LIMIT)
    fields, listed, start = _fields(path, content)
    flags = fields.get("Flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawError(f"{path}: flags {fields.get('Flags')!r}; a real transient plot is expected")
    declared, points = _counts(path, fields)
    names = []
    for position, entry in enumerate(listed):
        parts = entry.split()
        if len(parts) < 3 or parts[0] != str(position):
            raise RawError(f"{path}: variable line {entry!r} is garbled")
        names.append(parts[1])
    if len(names) != declared:
        raise RawError(f"{path}: header declares {declared} variables and lists {len(names)}")
    if points < 2:
        raise RawError(f"{path}: {points} points")
    if not names or names[0].lower() != "time":
        raise RawError(f"{path}: first variable is not time")
    lowered = [name.lower() for name in names]
    twice = sorted({name for name in lowered if lowered.count(name) > 1})
    if twice:
        raise RawError(f"{path}: vectors written twice: {', '.join(twice)}")
    # Exact size: a truncated file, a second plot or trailing bytes all fail here.
    expected = points * declared * BYTES_PER_VALUE
    present = path.stat().st_size - start
    if present != expected:
        raise RawError(f"{path}: binary section holds {present} bytes, the header's {points} points "
                       f"of {declared} variables need {expected} (truncated or garbled file)")
    return names


# VECTOR NAMES

def bare(name):
    """A vector's name without its v() or i() wrapper, in lower case."""
    lowered = name.lower()
    match = WRAPPER.match(lowered)
    return match[1] if match else lowered


def _resolve(path, names, wanted):
    found = {}
    for want in wanted:
        matches = [name for name in names if bare(name) == bare(want)]
        if not matches:
            raise RawError(f"{path}: no vector {want!r}; the file holds {', '.join(names)}")
        if len(matches) > 1:
            raise RawError(f"{path}: {want!r} is ambiguous between {', '.join(matches)}")
        found[want] = matches[0]
    return found


# READING

def read(path, wanted):
    """{name: array} of time and the wanted vectors, each named as asked."""
    path = Path(path)
    names = _header(path)
    found = _resolve(path, names, ["time", *wanted])
    try:
        plots = RawRead(path, traces_to_read=list(found.values()), dialect="ngspice", verbose=False)
        waves = {want: numpy.array(plots.get_trace(name).get_wave(), dtype=float)
                 for want, name in found.items()}
    except Exception as error:
        raise RawError(f"{path}: {type(error).__name__}: {error}") from None
    if len(plots.plots) != 1:
        raise RawError(f"{path}: {len(plots.plots)} plots; one transient is expected")
    for want, values in waves.items():
        if not numpy.all(numpy.isfinite(values)):
            raise RawError(f"{path}: vector {want!r} holds values that are not finite")
    time = waves["time"]
    if numpy.any(numpy.diff(time) < 0) or time[-1] <= time[0]:
        raise RawError(f"{path}: time does not rise")
    return waves


# NOISE DENSITIES

def read_noise(path):
    """Frequencies and [(name, density)] of an ngspice noise spectrum plot, every vector as written.

    The kit's devices write some sub-sources twice under one name, so names are kept as a
    list, not a mapping. Densities are in V/rtHz (or A/rtHz), as ngspice writes them.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    content = path.read_bytes()
    fields, listed, start = _fields(path, content)
    if "noise spectral density" not in fields.get("Plotname", "").lower():
        raise RawError(f"{path}: plot {fields.get('Plotname')!r} is not a noise spectrum")
    if "real" not in fields.get("Flags", "").lower().split():
        raise RawError(f"{path}: flags {fields.get('Flags')!r}; real densities are expected")
    declared, points = _counts(path, fields)
    names = []
    for position, entry in enumerate(listed):
        parts = entry.strip("\t ").split("\t")
        if len(parts) < 3 or parts[0].strip() != str(position):
            raise RawError(f"{path}: variable line {entry!r} is garbled")
        names.append(parts[1].strip())
    if len(names) != declared or points < 1 or not names or names[0] != "frequency":
        raise RawError(f"{path}: {len(names)} variables listed, {declared} declared, {points} points, "
                       f"first {names[0] if names else None!r}")
    data = content[start:]
    if len(data) != points * declared * BYTES_PER_VALUE:
        raise RawError(f"{path}: binary section holds {len(data)} bytes, {points} points of {declared} "
                       f"variables need {points * declared * BYTES_PER_VALUE} (truncated or garbled file)")
    values = numpy.frombuffer(data, dtype="<f8").reshape(points, declared)
    if not numpy.all(numpy.isfinite(values)):
        raise RawError(f"{path}: densities that are not finite")
    return values[:, 0].copy(), [(name, values[:, index].copy()) for index, name in enumerate(names) if index]
