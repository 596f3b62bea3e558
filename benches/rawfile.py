"""ngspice raw files and waveform helpers."""

import re
from pathlib import Path

import numpy as np


def normal_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    if match:
        return match.group(1)
    match = re.fullmatch(r"(.*)#branch", name)
    if match:
        return f"i({match.group(1)})"
    return name


def read_raw(path):
    """Real vectors of a binary or ASCII raw file, by name (time, node, i(source))."""
    data = Path(path).read_bytes()
    marker = max(data.find(b"Binary:\n"), data.find(b"Values:\n"))
    if marker < 0:
        raise ValueError(f"{path}: no Binary or Values section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(normal_name(parts[1]))
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker:].split(b"\n", 1)[1]
    if data[marker:].startswith(b"Binary:"):
        values = np.frombuffer(body, dtype="<f8")
        if values.size < count * points:
            raise ValueError(f"{path}: {values.size} values, {count * points} expected")
        table = values[:count * points].reshape(points, count)
    else:
        numbers = [float(token.split()[-1]) for token in body.decode().split("\n") if token.strip()]
        if len(numbers) < count * points:
            raise ValueError(f"{path}: {len(numbers)} values, {count * points} expected")
        table = np.array(numbers[:count * points]).reshape(points, count)
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if "time" not in vectors:
        raise ValueError(f"{path}: no time vector")
    if np.any(np.diff(vectors["time"]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return vectors


def sample(time, values, at):
    if at < time[0] or at > time[-1]:
        raise ValueError(f"sample at {at:g} s lies outside the run")
    return float(np.interp(at, time, values))


def crossing(time, values, level, start, stop, rising):
    """First time in [start, stop] at which values cross level in the given direction, or None."""
    window = (time >= start) & (time <= stop)
    indices = np.nonzero(window)[0]
    if indices.size < 2:
        return None
    first = max(indices[0] - 1, 0)
    segment_time = time[first:indices[-1] + 1]
    segment = values[first:indices[-1] + 1] - level
    if rising:
        hits = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    else:
        hits = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
    for hit in hits:
        t0, t1 = segment_time[hit], segment_time[hit + 1]
        v0, v1 = segment[hit], segment[hit + 1]
        moment = t0 - v0 * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            return float(moment)
    return None
