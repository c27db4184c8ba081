"""Reads the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""
import math
from pathlib import Path


class TableError(ValueError):
    pass


def read(path):
    """Columns by name; a complex vector (its name twice in a row) becomes one column of complex numbers."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise TableError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[name] = [row[index] for row in rows]
            index += 1
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise TableError(f"no column {name}; the table has {', '.join(columns)}") from None
