import math
import os
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _columns(names, path):
    """Group header names into (name, first column, is_complex)."""
    columns = []
    seen = {names[0]}
    index = 1
    while index < len(names):
        name = names[index]
        pair = index + 1 < len(names) and names[index + 1] == name
        if name in seen:
            raise ValueError(f"{path}: vector {name!r} appears more than once")
        seen.add(name)
        columns.append((name, index, pair))
        index += 2 if pair else 1
    return columns


def _number(field, path, line):
    if NUMBER.fullmatch(field):
        return float(field)
    try:
        value = float(field)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise ValueError(f"{path}:{line}: non-finite value {field!r}")
    raise ValueError(f"{path}:{line}: {field!r} is not a number")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to a numpy array. The scale (first
    column) is returned under its own name. Two consecutive columns with
    the same name are the real and imaginary parts of one complex vector.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1)
                if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: empty file")

    names = numbered[0][1]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: header holds a number ({name}), so wr_vecnames was not set")
    columns = _columns(names, path)

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([_number(field, path, number) for field in fields])
    if not rows:
        raise ValueError(f"{path}: header but no data")

    table = np.array(rows, dtype=float)
    result = {names[0]: table[:, 0]}
    for name, index, pair in columns:
        if pair:
            result[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            result[name] = table[:, index]
    return result


def printed_figure(text, name, source):
    """The one figure that a run printed as 'name = number' in text read from source."""
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        key, equals, value_text = line.partition("=")
        if not equals or key.strip() != name:
            continue
        try:
            value = float(value_text)
        except ValueError:
            raise ValueError(f"{source}:{number}: {name} is {value_text.strip()!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}:{number}: {name} is not finite")
        values.append(value)
    if len(values) != 1:
        raise ValueError(f"{source}: {len(values)} lines '{name} = number', not one")
    return values[0]
