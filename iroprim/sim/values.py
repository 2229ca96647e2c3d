"""Sign-off's values.csv: every figure that signoff run or signoff sim
judged, by row and by where (a corner, a sample, a parameter's step)."""

from __future__ import annotations

import csv
import math
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ValuesError(ValueError):
    pass


def read(path: Path) -> dict[str, dict[str, float]]:
    """Each figure by row, then by where; a row given twice at one where, a
    line of other fields, or a value that is not a finite number fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValuesError(f"cannot read {path}: there is no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise ValuesError(f"cannot read {path}: {exc}") from exc
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise ValuesError(f"{path}: the header is {header}, not {','.join(COLUMNS)}")
    found: dict[str, dict[str, float]] = {}
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise ValuesError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, text_value = fields[0], fields[1], fields[2]
        try:
            value = float(text_value)
        except ValueError:
            raise ValuesError(f"{path}, line {number}: {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}, line {number}: {text_value!r} is not finite")
        at = found.setdefault(row, {})
        if where in at:
            raise ValuesError(f"{path}, line {number}: row {row} at {where} twice")
        at[where] = value
    return found
