"""Loop gain, unity-gain frequency and phase margin from a Middlebrook double injection."""

import argparse
import sys
from typing import NamedTuple

import numpy as np

from gilt.benchpost import PostError, vectors
from gilt.benchpost.waves import read_wrdata


class Crossover(NamedTuple):
    frequency: float             # Hz
    phase_margin: float          # degrees


def loop_gain(tv, ti):
    """Loop gain from the voltage ratio -vy/vx and the current ratio -iy/ix."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise PostError(f"ratio shapes differ ({tv.shape} and {ti.shape})")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise PostError("an injection ratio is not finite")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise PostError("tv + ti + 2 is zero, so the loop gain is undefined")
    return (tv * ti - 1) / denominator


def crossover(f, t):
    f, t = vectors(f, t, complex, ("frequency", "loop gain"), "sweep", "points")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise PostError("sweep frequencies must be positive and rising")
    if np.any(t == 0):
        raise PostError("loop gain is zero in the sweep")

    # UNITY CROSSING
    level = np.log(np.abs(t))
    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        side = "above" if above[0] else "below"
        raise PostError(f"|t| stays {side} 1 from {f[0]:g} to {f[-1]:g} Hz, so there is no crossover")
    if len(crossings) > 1:
        places = ", ".join(f"{f[index]:g}" for index in crossings)
        raise PostError(f"|t| crosses 1 {len(crossings)} times (near {places} Hz)")
    index = crossings[0]
    if not above[index]:
        raise PostError(f"|t| rises through 1 near {f[index]:g} Hz, so the phase margin is undefined")

    # LOG-LOG INTERPOLATION
    low, high = np.log(f[index]), np.log(f[index + 1])
    fraction = level[index] / (level[index] - level[index + 1])
    log_unity = low + fraction * (high - low)
    phase = np.degrees(np.unwrap(np.angle(t)))
    margin = 180 + np.interp(log_unity, np.log(f), phase)
    return Crossover(float(np.exp(log_unity)), float(margin))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossover and phase margin from a double-injection ac run.")
    parser.add_argument("--data", required=True, help="wrdata file of the complex vectors vx, vy, ix and iy")
    parser.add_argument("--vectors", nargs=4, default=["vx", "vy", "ix", "iy"], metavar=("VX", "VY", "IX", "IY"),
                        help="names of the four vectors, written in this order")
    args = parser.parse_args(argv)

    try:
        waves = read_wrdata(args.data, args.vectors, "frequency", complex_values=True)
        vx, vy, ix, iy = (waves[name] for name in args.vectors)
        if np.any(vx == 0) or np.any(ix == 0):
            raise PostError(f"{args.data}: an injected quantity is zero")
        frequency = waves["frequency"]
        result = crossover(frequency, loop_gain(-vy / vx, -iy / ix))
    except PostError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"ugf_hz = {result.frequency:.6g}")
    print(f"pm_deg = {result.phase_margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
