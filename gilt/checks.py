"""Shared judging of our own cross-checks: a limit in percent, listed misses and the worst case."""

import csv
import math
from pathlib import Path


class MissListError(ValueError):
    """A list of known misses that cannot be read."""


def error_pct(predicted, simulated):
    return 100.0 * (predicted - simulated) / simulated if simulated else float("nan")


def listed_misses(path, fields, required=False):
    """Known misses, keyed by the given fields (temp read as an integer), with their reasons."""
    if not Path(path).is_file():
        if required:
            raise MissListError(f"the list of known misses {path} is missing")
        return {}
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    misses = {}
    for row in rows:
        try:
            key = tuple(int(row[name]) if name == "temp" else row[name] for name in fields)
            misses[key] = row["reason"]
        except (KeyError, ValueError, TypeError):
            raise MissListError(f"{path}: garbled row {row}") from None
    return misses


def judge(rows, misses, fields, limit):
    """Mark each row pass, miss (fails the check) or listed (a known miss that is still reported)."""
    for row in rows:
        key = tuple(row[name] for name in fields)
        over = not abs(row["error_pct"]) <= limit      # NaN counts as over
        row["status"] = ("listed" if key in misses else "miss") if over else "pass"
        row["reason"] = misses.get(key, "")
    return rows


def stale(rows, misses, fields):
    """Listed misses under which no row fails, so that the list cannot hide a figure that has changed."""
    failing = {tuple(row[name] for name in fields) for row in rows if row["status"] == "listed"}
    return sorted(set(misses) - failing, key=str)


def worst(rows):
    """The row of largest absolute error for each quantity; NaN wins."""
    result = {}
    for row in rows:
        current = result.get(row["quantity"])
        if current is None or math.isnan(row["error_pct"]) or \
                (not math.isnan(current["error_pct"]) and abs(row["error_pct"]) > abs(current["error_pct"])):
            result[row["quantity"]] = row
    return result
