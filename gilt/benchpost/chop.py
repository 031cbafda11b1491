"""Offset, ripple and gain of the chopper amplifier from its transient waveforms."""

import argparse
import math
import numbers
import sys

import numpy as np

from gilt.benchpost import PostError, vectors
from gilt.benchpost.waves import read_wrdata

# The record may miss a window edge by the rounding of wrdata's nine printed digits
EDGE_SLACK = 1e-8
WHOLE_TOLERANCE = 1e-6


def record(t, v):
    t, v = vectors(t, v, float, ("time", "value"), "record", "samples")
    if np.any(np.diff(t) < 0):
        raise PostError("time falls inside the record")
    return t, v


def window(t, v, start, stop):
    """Samples inside [start, stop] with the edge values interpolated."""
    t, v = record(t, v)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise PostError(f"window [{start:g}, {stop:g}] is empty")
    slack = EDGE_SLACK * max(abs(start), abs(stop))
    if t[0] > start + slack or t[-1] < stop - slack:
        raise PostError(f"record [{t[0]:g}, {t[-1]:g}] does not cover the window [{start:g}, {stop:g}]")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def window_average(t, v, start, stop):
    times, values = window(t, v, start, stop)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2 / (stop - start))


def whole_periods(start, periods, frequency):
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise PostError(f"{periods!r} is not a whole number of periods")
    if not (math.isfinite(frequency) and frequency > 0):
        raise PostError(f"clock frequency {frequency!r} is not positive")
    return start, start + int(periods) / frequency


def peak_to_peak(t, v, start, stop):
    values = window(t, v, start, stop)[1]
    return float(np.max(values) - np.min(values))


def sine_amplitude(t, v, frequency, start, stop):
    if not (math.isfinite(frequency) and frequency > 0):
        raise PostError(f"signal frequency {frequency!r} is not positive")
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise PostError(f"window [{start!r}, {stop!r}] is not finite")
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_TOLERANCE * whole:
        raise PostError(f"window [{start:g}, {stop:g}] holds {cycles:.9g} periods of {frequency:g} Hz, "
                        f"not a whole number")
    times, values = window(t, v, start, stop)

    # Weight every sample by its trapezoid width. Otherwise the fine steps that ngspice takes
    # at the chopper clock edges would dominate the fit.
    steps = np.diff(times)
    weights = np.sqrt(np.concatenate(([steps[0]], steps[1:] + steps[:-1], [steps[-1]])) / 2)
    phase = 2 * math.pi * frequency * (times - start)
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    solution, _, rank, _ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    if rank < 3:
        raise PostError(f"{len(times)} samples in [{start:g}, {stop:g}] cannot resolve a sine of {frequency:g} Hz")
    return float(math.hypot(solution[0], solution[1]))


# COMMAND LINE

def differential(path, args, scale="time"):
    vectors = args.vectors or [args.outp, args.outn]
    if args.outp not in vectors or args.outn not in vectors:
        raise PostError(f"--vectors {' '.join(vectors)} lacks {args.outp} or {args.outn}")
    waves = read_wrdata(path, vectors, scale)
    return waves[scale], waves[args.outp] - waves[args.outn]


def measure(args):
    gain = 10 ** (args.gain_db / 20)
    results = {}

    # OFFSET AND RIPPLE
    t, vod = differential(args.data, args)
    start = args.settle / args.fchop
    average = whole_periods(start, args.average, args.fchop)
    settle = whole_periods(average[1], args.average, args.fchop)
    results["offset_uv"] = window_average(t, vod, *average) / gain * 1e6
    results["settle_uv"] = window_average(t, vod, *settle) / gain * 1e6
    results["ripple_mvpp"] = peak_to_peak(t, vod, *average) * 1e3

    # CHOPPED GAIN
    if args.sine:
        t, vod = differential(args.sine, args)
        # Count the periods with the window's own edge slack. A looser count picks a window that the
        # record does not cover.
        periods = math.floor((t[-1] + EDGE_SLACK * abs(t[-1]) - start) * args.fsig)
        if periods < 1:
            raise PostError(f"{args.sine} ends before one period of {args.fsig:g} Hz after settling")
        amplitude = sine_amplitude(t, vod, args.fsig, *whole_periods(start, periods, args.fsig))
        if amplitude == 0:
            raise PostError(f"{args.sine}: no output at {args.fsig:g} Hz")
        results["gain_chop_db"] = 20 * math.log10(amplitude / args.ain)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset, ripple and chopped gain from wrdata waveforms.")
    parser.add_argument("--data", required=True, help="wrdata file of the offset run")
    parser.add_argument("--fchop", type=float, required=True, help="chopper clock (Hz)")
    parser.add_argument("--settle", type=int, default=10, help="clock periods skipped before averaging")
    parser.add_argument("--average", type=int, default=10, help="clock periods per averaging window")
    parser.add_argument("--gain-db", type=float, required=True, help="gain that refers vod to the input")
    parser.add_argument("--sine", help="wrdata file of the sine run")
    parser.add_argument("--fsig", type=float, help="sine frequency (Hz)")
    parser.add_argument("--ain", type=float, help="differential input amplitude (V)")
    parser.add_argument("--outp", default="v(outp)")
    parser.add_argument("--outn", default="v(outn)")
    parser.add_argument("--vectors", nargs="+", help="every vector of the files in order, if more than the outputs")
    args = parser.parse_args(argv)
    if args.sine and (args.fsig is None or args.ain is None):
        parser.error("--sine needs --fsig and --ain")
    if args.sine and not (args.fsig > 0 and args.ain > 0):
        parser.error("--fsig and --ain must be positive")
    if not args.fchop > 0:
        parser.error("--fchop must be positive")
    if args.settle < 0:
        parser.error("--settle must not be negative")

    try:
        results = measure(args)
    except PostError as error:
        print(f"chop: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
