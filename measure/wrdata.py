import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError


def read(path, names=()):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = [name.lower() for name in lines[0][1]]
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path} has a header and no data rows")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header names {len(header)}")

    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: '{field}' is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path} line {rows[row][0]}: {header[column]} is {table[row, column]}")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} appears more than once")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1

    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks column {', '.join(missing)}")
    if names:
        return {name: columns[name.lower()] for name in names}
    return columns


def scale(values, name="scale", strict=True):
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise MeasureError(f"{name} has an imaginary part")
        values = values.real
    if values.size < 2:
        raise MeasureError(f"{name} has {values.size} point, too few")
    step = np.diff(values)
    if np.any(step < 0) or (strict and np.any(step == 0)) or values[-1] <= values[0]:
        raise MeasureError(f"{name} does not increase")
    return values


def write(path, columns):
    names = []
    fields = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    table = np.column_stack(fields)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names).rstrip() + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:15.8e}" for value in row) + "\n")


def read_printed(path, names):
    # lines of "name = value", as ngspice's print writes them for single values
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path} line {number} is not 'name = value'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path} line {number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {match.group(1)} is {value}")
        values[match.group(1).lower()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values
