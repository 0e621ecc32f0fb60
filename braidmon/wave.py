"""Strict reader for ngspice wrdata records (wr_singlescale, wr_vecnames)."""

from pathlib import Path

import numpy as np

from braidmon import ExtractionError

SEPARATORS = ".:_/("


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ExtractionError(f"{path} is not a text file") from None

    if not text:
        raise ExtractionError(f"{path} is empty")

    # ngspice ends every row with a newline, so a missing one means the write was cut short
    if not text.endswith("\n"):
        raise ExtractionError(f"{path}: last row is truncated (no end of line)")
    lines = text.split("\n")[:-1]

    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise ExtractionError(f"{path}: header must start with 'time', found {lines[0][:40]!r}")
    if len(set(n.lower() for n in names)) != len(names):
        raise ExtractionError(f"{path}: repeated column name in header")

    rows = lines[1:]
    if len(rows) < 2:
        raise ExtractionError(f"{path}: fewer than two data rows")
    width = len(names)
    fields = []
    for number, row in enumerate(rows, start=2):
        parts = row.split()
        if len(parts) != width:
            raise ExtractionError(f"{path}:{number}: {len(parts)} fields, header has {width}")
        fields.extend(parts)

    try:
        table = np.array(fields, dtype=float).reshape(len(rows), width)
    except ValueError:
        number, name = _first_bad_field(fields, names)
        raise ExtractionError(f"{path}:{number}: non-numeric value in column {name}") from None

    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise ExtractionError(f"{path}:{row + 2}: {table[row, column]} in column {names[column]}")

    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        row = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise ExtractionError(f"{path}:{row}: time does not increase")

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _first_bad_field(fields, names):
    for index, field in enumerate(fields):
        try:
            float(field)
        except ValueError:
            return index // len(names) + 2, names[index % len(names)]
    return 0, "?"


def _inner(name):
    if name.endswith(")") and "(" in name:
        return name[name.index("(") + 1:-1]
    return name


def find_column(data, suffix):
    """Name of the one column whose net ends in suffix, as in v(xdut.s3) or v(s3)."""
    suffix = suffix.lower()
    matches = [n for n in data if n.lower() != "time" and _inner(n).lower().endswith(suffix)]

    # a whole net name wins over a plain suffix (en against v(open))
    whole = []
    for name in matches:
        inner = _inner(name).lower()
        before = inner[:-len(suffix)]
        if not before or before[-1] in SEPARATORS:
            whole.append(name)
    candidates = whole or matches

    if not candidates:
        raise ExtractionError(f"no column ending in {suffix!r} (have {', '.join(data)})")
    if len(candidates) > 1:
        raise ExtractionError(f"several columns end in {suffix!r}: {', '.join(candidates)}")
    return candidates[0]


def column(data, suffix):
    return data[find_column(data, suffix)]


def stage_columns(data, stages=8):
    return [column(data, f"s{k}") for k in range(stages)]


def supply_columns(data, names=None):
    """Supply current columns: i(vdd...) or vdd...#branch unless names are given."""
    if names:
        missing = [n for n in names if n not in data]
        if missing:
            raise ExtractionError(f"missing supply column {', '.join(missing)}")
        return list(names)
    found = []
    for name in data:
        low = name.lower()
        if low.startswith("i(vdd") or (low.startswith("vdd") and low.endswith("#branch")):
            found.append(name)
    if not found:
        raise ExtractionError("no supply current column i(vdd...) in record")
    return found
