"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import re
from pathlib import Path

from embergap.measure import MeasureError


class Table:
    """Named columns of one wrdata file."""

    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    def column(self, *names):
        """The first of names that the file has, also found as v(name)."""
        for name in names:
            for candidate in (name, f"v({name})"):
                if candidate in self.columns:
                    return self.columns[candidate]
        wanted = " or ".join(names)
        found = " ".join(self.columns)
        raise MeasureError(f"{self.path}: no column {wanted} (columns: {found})")


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


def parse_number(text):
    """A float, nan for ngspice's nan or inf, None for anything else."""
    if NUMBER.fullmatch(text):
        return float(text)
    if NOT_FINITE.fullmatch(text):
        return math.nan
    return None


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error.__class__.__name__})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = lines[0][1]
    names = [name.lower() for name in names]
    if any(parse_number(name) is not None for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: column {name} appears twice")

    # rows
    values = [[] for _ in names]
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values for {len(names)} columns")
        for name, column, field in zip(names, values, fields):
            value = parse_number(field)
            if value is None:
                raise MeasureError(f"{path}: line {number}: {field!r} in column {name} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {field} in column {name} is not finite")
            column.append(value)
    if not values[0]:
        raise MeasureError(f"{path}: header but no data")

    return Table(path, dict(zip(names, values)))
