# ============================================================================
# waveform.py   ngspice wrdata reader and trace helpers
# ============================================================================

from pathlib import Path

import numpy as np


def read_wrdata(path, names=None, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name (as written in the header, e.g. "v(outp)")
    to a numpy array. When names is given, only the scale and those vectors
    are returned, and a missing one raises ValueError. The scale is "time"
    for a transient and "frequency" for an AC run.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # header
    header = lines[0]
    if header[0] != scale:
        raise ValueError(f"{path}: header must start with {scale!r} (set wr_vecnames), "
                         f"found {header[0]!r}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated vector names in header (set wr_singlescale)")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")

    # rows
    rows = []
    for number, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(header):
            raise ValueError(f"{path}: data row {number} has {len(fields)} columns, "
                             f"header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            message = f"{path}: data row {number} has a non-numeric value {fields}"
            raise ValueError(message) from None
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}: data row {number} has a non-finite value {fields}")
        rows.append(row)
    data = np.array(rows)

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 2
        raise ValueError(f"{path}: {scale} does not increase at data row {number}")

    vectors = {name: data[:, column] for column, name in enumerate(header)}
    if names is None:
        return vectors
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path}: vectors {missing} not in header {header}")
    return {name: vectors[name] for name in [scale, *names]}


def as_trace(t, v):
    """Check a (time, value) pair and return it as float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ValueError(f"trace needs at least 2 points, got {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace contains a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, level, edge):
    """Times where v crosses level on a "rise" or "fall" edge, interpolated linearly.

    A rising crossing is counted where v goes from below level to level or above,
    and a falling one where it goes from above level to level or below.
    """
    t, v = as_trace(t, v)
    if edge == "rise":
        found = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        found = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    index = np.nonzero(found)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, times):
    """Value of v at the given times, interpolated linearly."""
    t, v = as_trace(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"sample times outside the record [{t[0]:g}, {t[-1]:g}] s")
    return np.interp(times, t, v)


def raw_header(lines, path):
    """Vector names and point count from the header lines of an ngspice raw file.

    Returns the names in file order, repeats kept, the number of points and
    the index of the first line after the variables.
    """
    header = {}
    number = 0
    while number < len(lines) and lines[number] != "Variables:":
        key, colon, value = lines[number].partition(":")
        if not colon:
            raise ValueError(f"{path}: line {number + 1} is not a header line: {lines[number]!r}")
        header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise ValueError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: flags {header.get('Flags')!r}, a real plot is expected")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if count < 2 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")

    names = []
    for index in range(count):
        number += 1
        fields = lines[number].strip("\t ").split("\t") if number < len(lines) else []
        if len(fields) < 3 or fields[0] != str(index) or not fields[1].strip():
            raise ValueError(f"{path}: line {number + 1} is not variable {index}")
        names.append(fields[1])
    return names, points, number + 1


def read_raw_binary(path):
    """Read an ngspice binary raw file of one real plot (set filetype=binary).

    Returns a dict from vector name (as in the Variables section, e.g.
    "v(outp)") to a numpy array, the scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    content = path.read_bytes()
    marker = b"Binary:\n"
    split = content.find(marker)
    if split < 0:
        raise ValueError(f"{path}: no Binary section (set filetype=binary)")
    try:
        lines = content[:split].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: header is not text") from None
    names, points, end = raw_header(lines, path)
    if end != len(lines):
        raise ValueError(f"{path}: {len(lines) - end} lines after the variables")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names")

    # values, one float64 for each variable of each point
    count = len(names)
    body = content[split + len(marker):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} does not increase")
    return {name: data[:, column].copy() for column, name in enumerate(names)}
