"""Reading ngspice outputs: wrdata tables, device tables and printed values."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([\w.@\[\]()#,:-]+)\s*=\s*({NUMBER})(?:\s+at\s*=\s*{NUMBER})?\s*$")


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


CAPACITANCE = re.compile(rf"^@(\S+)\[capacitance\]\s*=\s*({NUMBER})\s*$")


def read_capacitances(text):
    """Lines of `print @DEVICE[capacitance]`: {device name: capacitance in F}; any other line fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CAPACITANCE.match(line)
        if not match:
            raise ValueError(f"line {number}: not a capacitance: {line!r}")
        device, value = match.group(1).lower(), float(match.group(2))
        # A deviation capacitor can be negative, so only a value that is not finite is refused here
        if not math.isfinite(value):
            raise ValueError(f"line {number}: {device} has capacitance {value}")
        if device in values:
            raise ValueError(f"line {number}: {device} given twice")
        values[device] = value
    if not values:
        raise ValueError("no capacitance was printed")
    return values


def read_printed(text):
    """Every `name = number` line of an ngspice log: {name: [values]}."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return values


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def read_raw(path):
    """Read a real, binary ngspice raw file of one plot: {vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise ValueError(f"{path}: only real plots are read")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size < count * points:
        raise ValueError(f"{path}: {values.size} values for {points} points of {count} variables")
    values = values[:count * points].reshape(points, count)
    return {name: values[:, column].copy() for column, name in enumerate(names)}
