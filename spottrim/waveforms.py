"""Readers for the tables that the benches write with ngspice's wrdata and write."""

import math
import pathlib


class DataError(Exception):
    """A bench's data file is missing, short or garbled."""


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under one name, returned as complex numbers.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: garbled number") from None
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        values = [row[index] for row in rows]
        if index + 1 < len(names) and names[index + 1] == name:
            values = [complex(row[index], row[index + 1]) for row in rows]
            index += 1
        columns[name] = values
        index += 1
    for name, values in columns.items():
        if any(not math.isfinite(abs(value)) for value in values):
            raise DataError(f"{path}: column {name} holds a non-finite value")
    return columns


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII rawfile of one real plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise DataError(f"{path} is not an ASCII rawfile") from None
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise DataError(f"{path}: garbled value line {line!r}") from None
    if len(numbers) != count * points:
        raise DataError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    return {name: numbers[index::count] for index, name in enumerate(names)}
