"""Waveforms written by the ngspice wrdata command."""

import math
from pathlib import Path

import numpy as np

from gilt.benchpost import PostError


def numbers(tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def layout(path, table, width, count):
    """Value and scale columns. ngspice repeats the scale before every vector unless wr_singlescale is set."""
    columns = table.shape[1]
    group = 1 + width
    repeated = columns % group == 0 and all(np.array_equal(table[:, column], table[:, 0])
                                            for column in range(group, columns, group))
    if repeated:
        starts, scales = list(range(1, columns, group)), list(range(0, columns, group))
    elif columns == count * group:
        raise PostError(f"{path}: the scale columns of the {count} vectors differ")
    elif (columns - 1) % width == 0:
        starts, scales = list(range(1, columns, width)), [0]
    else:
        raise PostError(f"{path}: {columns} columns do not hold complex vectors")
    if len(starts) != count:
        raise PostError(f"{path}: {columns} columns hold {len(starts)} vectors, {count} names were given")
    return starts, scales


def check_header(path, header, names, starts, scales, width):
    words = [word.lower() for word in header]
    scale_names = {words[column] for column in scales}
    if len(scale_names) != 1:
        raise PostError(f"{path}: header has more than one scale name ({', '.join(sorted(scale_names))})")
    for name, start in zip(names, starts):
        found = words[start:start + width]
        if any(word != name.lower() for word in found):
            raise PostError(f"{path}: header has {' '.join(found)} where {name} was expected")


def read_wrdata(path, names, scale="scale", complex_values=False):
    """Scale and vectors of a wrdata file. Every vector the file holds must be named, in the deck's order."""
    names = list(names)
    if not names:
        raise PostError("no vector names given")
    if scale in names or len(set(names)) != len(names):
        raise PostError(f"vector names {names} repeat or clash with the scale '{scale}'")
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PostError(f"waveform file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"waveform file {path} cannot be read: {error}") from None

    # PARSE
    header = None
    expected = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        expected = expected or len(tokens)
        if len(tokens) != expected:
            raise PostError(f"{path}:{number}: {len(tokens)} columns where {expected} were expected")
        values = numbers(tokens)
        if values is None:
            if number == 1 and all(numbers([token]) is None for token in tokens):
                header = tokens
                continue
            raise PostError(f"{path}:{number}: garbled line '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: value is not finite in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise PostError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    # COLUMNS
    width = 2 if complex_values else 1
    starts, scales = layout(path, table, width, len(names))
    if header:
        check_header(path, header, names, starts, scales, width)

    # SCALE
    axis = table[:, 0]
    # Equal neighbours are allowed because wrdata prints nine digits, so the fine steps that ngspice
    # takes at clock edges can print as the same time.
    falls = np.flatnonzero(np.diff(axis) < 0)
    if len(falls):
        raise PostError(f"{path}: scale falls at data row {falls[0] + 2}")
    if axis[-1] == axis[0]:
        raise PostError(f"{path}: scale does not advance")

    # VECTORS
    waves = {scale: axis}
    for name, start in zip(names, starts):
        if complex_values:
            waves[name] = table[:, start] + 1j * table[:, start + 1]
        else:
            waves[name] = table[:, start].copy()
    return waves
