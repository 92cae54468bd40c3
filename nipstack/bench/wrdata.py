# ----------------------------------------------------------------------------------------------
# wrdata.py  reader of ngspice wrdata tables for the bench scripts
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DataError(Exception):
    pass


def resolve(name: str) -> Path:
    """A relative file is read from $SIGNOFF_DIR when signoff runs the script."""
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def read_text(path: Path) -> list[str]:
    if not path.is_file():
        raise DataError(f"no file {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path} cannot be read: {error}") from None
    if not lines:
        raise DataError(f"{path} is empty")
    return lines


def read(path: Path, scale: str | tuple[str, ...] = "time") -> dict[str, list[float]]:
    """Columns by name of a single-scale wrdata file with names (wr_singlescale, wr_vecnames).

    The first column is the scale, named `scale` (or any of a tuple of names), and must increase
    from row to row."""
    lines = read_text(path)

    names = (scale,) if isinstance(scale, str) else scale
    header = lines[0].split()
    if not header or header[0] not in names:
        wanted = " or ".join(f"'{name}'" for name in names)
        raise DataError(f"{path}:1: no header starting with {wanted} "
                        "(the deck must set wr_vecnames)")
    scale = header[0]
    if scale in header[1:]:
        raise DataError(f"{path}:1: {scale} is repeated (the deck must set wr_singlescale)")
    if len(set(header)) != len(header):
        raise DataError(f"{path}:1: a column name is repeated")

    columns: list[list[float]] = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise DataError(f"{path}:{number}: blank line")
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} columns, {len(header)} expected")
        if not all(NUMBER.fullmatch(field) for field in fields):
            if any(field.lstrip("+-").lower() in ("nan", "inf") for field in fields):
                raise DataError(f"{path}:{number}: not finite in '{line.strip()}'")
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: not finite in '{line.strip()}'")
        if columns[0] and values[0] <= columns[0][-1]:
            raise DataError(f"{path}:{number}: {scale} {values[0]:g} does not increase")
        for column, value in zip(columns, values):
            column.append(value)

    return dict(zip(header, columns))
