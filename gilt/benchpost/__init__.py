"""Post-processing of the chopper amplifier testbenches."""

import numpy as np


class PostError(ValueError):
    """A waveform or measurement that cannot be evaluated."""


def vectors(x, y, kind, names, what, unit):
    """Two equal one-dimensional finite vectors of 2 or more entries, as (x, y); else PostError.

    `kind` is the dtype of y, `names` names the two vectors, `what` the record and `unit` its entries.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=kind)
    if x.ndim != 1 or x.shape != y.shape:
        raise PostError(f"{names[0]} and {names[1]} shapes differ ({x.shape} and {y.shape})")
    if len(x) < 2:
        raise PostError(f"{what} has {len(x)} {unit}, at least 2 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise PostError(f"{what} holds a value that is not finite")
    return x, y
