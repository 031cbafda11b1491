"""Cross-check of the lookup tables against fresh ngspice .op, .ac and .noise runs."""

import argparse
import csv
import math
import sys
import time
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from gilt import checks, spice
from gilt.lut import grid
from gilt.lut.lookup import LUT_DIR, lookup, table

LIMIT_PCT = 5.0
LOW_FREQUENCY = 1e-3
GATE_FLOOR = 1e-15              # gate current compared where the table or the run reaches it, A
QUANTITIES = ("ids", "gm", "gds", "sid", "sfl", "vn_thermal", "vn_flicker_1hz", "ig")
FIGURES = ("id_op", "ig_op", "gm_ac", "gds_ac", "s_low", "s_high")
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
MISSES = CASES / "lutcheck_misses.csv"
KEY = ("corner", "temp", "point", "quantity")
PLACEHOLDER = "reason pending"

# RANDOM POINTS
SEED = 1211
RANDOM_COUNT = 8                # per device, corner and temperature
DRAW_LIMIT = 200                # draws per device, corner and temperature
CURRENT_MIN = 1e-9              # finger drain current in the table, A


class DrawError(RuntimeError):
    """Random points that cannot be drawn inside the limits."""


@dataclass(frozen=True)
class Point:
    label: str
    device: str
    width: float
    length: float
    vds: float
    vsb: float
    vgs: float = None
    gm_id: float = None


# Sampled at every corner and temperature: on and between grid points, every device,
# weak and strong inversion, stacks, and requests by gm/ID. h_pair is a finger of the
# input pair (10 um by 10 um, 50 to 65 nA, VDS 0.1 to 0.4 V, VSB 0.15 to 0.35 V).
POINTS = (
    Point("n_on_grid", "sg13_lv_nmos", 10, 10, 0.6, 0.2, vgs=0.2),
    Point("n_between", "sg13_lv_nmos", 2, 0.5, 0.475, 0.3, vgs=0.33),
    Point("n_strong", "sg13_lv_nmos", 1, 0.13, 0.9, 0.0, vgs=0.75),
    Point("n_stack", "sg13_lv_nmos", 5, 40, 0.6, 0.0, vgs=0.4),
    Point("n_gm_id", "sg13_lv_nmos", 10, 10, 0.325, 0.1, gm_id=22),
    Point("p_on_grid", "sg13_lv_pmos", 10, 4, 0.6, 0.0, vgs=0.4),
    Point("p_between", "sg13_lv_pmos", 1, 0.13, 0.325, 0.1, vgs=0.57),
    Point("p_stack", "sg13_lv_pmos", 10, 60, 0.5, 0.0, vgs=0.51),
    Point("h_on_grid", "sg13_hv_nmos", 10, 4, 0.4, 0.2, vgs=0.7),
    Point("h_pair", "sg13_hv_nmos", 10, 10, 0.1375, 0.25, gm_id=18),
    Point("h_between", "sg13_hv_nmos", 2, 1, 0.475, 0.3, vgs=0.71),
    Point("h_strong", "sg13_hv_nmos", 1, 0.45, 0.9, 0.0, vgs=1.1),
)


def generator(device, corner, temp, seed=SEED):
    """A generator of its own for each device, corner and temperature, so that no draw depends on another."""
    return np.random.default_rng([seed, zlib.crc32(f"{device} {corner} {temp}".encode())])


def draw(directory=LUT_DIR, seed=SEED, count=RANDOM_COUNT, devices=tuple(grid.DEVICES), corners=grid.CORNERS,
         temps=grid.TEMPS, limit=DRAW_LIMIT, current_min=CURRENT_MIN):
    """Random off-grid points as (corner, temp, point), count of them at each device, corner and temperature,
    on the device's own widths and lengths.

    Returns the points and the number of draws, rejected ones included.
    """
    points, tried = [], 0
    for device in devices:
        definition = grid.device(device)
        widths, lengths = definition.widths, definition.lengths()
        for corner in corners:
            for temp in temps:
                axes = table(device, corner, temp, str(directory))
                rng = generator(device, corner, temp, seed)
                kept = []
                for _ in range(limit):
                    if len(kept) == count:
                        break
                    tried += 1
                    width = float(widths[rng.integers(len(widths))])
                    length = float(lengths[rng.integers(len(lengths))])
                    vds = round(float(rng.uniform(grid.VDS_MIN, grid.VMAX)), 4)
                    vsb = round(float(rng.uniform(axes.vsb[0], axes.vsb[-1])), 4)
                    vgs = round(float(rng.uniform(axes.vgs[0], axes.vgs[-1])), 4)
                    current = axes.at(width, length, vds, vsb, vgs=vgs)["ids"]
                    if current >= current_min:
                        label = f"r_{definition.tag}{len(kept):02d}"
                        kept.append((corner, temp, Point(label, device, width, length, vds, vsb, vgs=vgs)))
                if len(kept) < count:
                    raise DrawError(f"only {len(kept)} of {count} random points of {device} at {corner}, {temp} C "
                                    f"carry {current_min:g} A or more after {limit} draws")
                points += kept
    return points, tried


def deck(point, corner, temp, vgs, high_frequency):
    definition = grid.device(point.device)
    sign = definition.sign
    count = grid.segments(point.length)
    seg_length = point.length if count == 1 else grid.SEGMENT
    nodes = ["0"] + [f"n{index}" for index in range(1, count)] + ["d"]
    lines = [f"* gilt lookup-table cross-check {point.label} at {corner}, {temp} C",
             definition.statement(corner),
             f".temp {temp}",
             f"vg g 0 dc {sign * vgs:.6g} ac 1",
             f"vd d 0 dc {sign * point.vds:.6g}",
             f"vb b 0 dc {-sign * point.vsb:.6g}",
             "hsense out 0 vd 1"]
    for index in range(count):
        lines.append(f"x{index} {nodes[index + 1]} g {nodes[index]} b {point.device} "
                     f"w={point.width:g}u l={seg_length:g}u ng=1")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let id_op = abs(i(vd))",
        "let ig_op = abs(i(vg))",
        "print id_op ig_op",
        "ac lin 1 1 1",
        "let gm_ac = abs(real(i(vd)))",
        "print gm_ac",
        f"noise v(out) vg dec 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY * 10:g}",
        "setplot noise1",
        "let s_low = onoise_spectrum[0] * onoise_spectrum[0]",
        "print s_low",
        f"noise v(out) vg dec 1 {high_frequency:.6g} {high_frequency * 10:.6g}",
        "setplot noise3",
        "let s_high = onoise_spectrum[0] * onoise_spectrum[0]",
        "print s_high",
        "alter vg ac = 0",
        "alter vd ac = 1",
        "ac lin 1 1 1",
        "let gds_ac = -real(i(vd))",
        "print gds_ac",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log_path, deck_path):
    values = spice.printed(log_path, deck_path)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise spice.SpiceError(f"the run printed no {', '.join(missing)}", deck_path, log_path)
    return values


def simulated(values, high_frequency):
    """Separate white and 1/f parts from two frequencies; the kit's flicker exponent is 1."""
    inverse_low, inverse_high = 1 / LOW_FREQUENCY, 1 / high_frequency
    sfl = (values["s_low"] - values["s_high"]) / (inverse_low - inverse_high)
    sid = values["s_high"] - sfl * inverse_high
    gm = values["gm_ac"]
    if sid <= 0 or sfl <= 0 or gm <= 0:
        raise spice.SpiceError(f"noise split gave sid {sid:.3g}, sfl {sfl:.3g}, gm {gm:.3g}")
    return {"ids": values["id_op"], "gm": gm, "gds": values["gds_ac"], "sid": sid, "sfl": sfl,
            "vn_thermal": math.sqrt(sid) / gm, "vn_flicker_1hz": math.sqrt(sfl) / gm, "ig": values["ig_op"]}


def compared(quantity, table_value, simulated_value):
    """Whether a row is judged: the gate current only where the table or the run carries GATE_FLOOR or more."""
    return quantity != "ig" or max(abs(table_value), abs(simulated_value)) >= GATE_FLOOR


def listed_misses(path=MISSES):
    """Known misses: (corner, temp, point, quantity) -> reason."""
    return checks.listed_misses(path, KEY, required=True)


def judge(rows, misses, limit=LIMIT_PCT):
    return checks.judge(rows, misses, KEY, limit)


def run_check(directory=LUT_DIR, out=Path("build/lutcheck"), corners=grid.CORNERS, temps=grid.TEMPS,
              points=POINTS, random=(), parallel=None):
    """Rows of table against simulation: the fixed points at every corner and temperature, then the random ones."""
    out = Path(out)
    plans = [(corner, temp, point, "fixed") for corner in corners for temp in temps for point in points]
    plans += [(corner, temp, point, "random") for corner, temp, point in random]
    jobs, details = [], []
    for corner, temp, point, kind in plans:
        if point.gm_id is not None:
            vgs = lookup(point.device, corner, temp, point.width, point.length, point.vds,
                         point.vsb, gm_id=point.gm_id, directory=directory)["vgs"]
        else:
            vgs = point.vgs
        expected = lookup(point.device, corner, temp, point.width, point.length, point.vds,
                          point.vsb, vgs=vgs, directory=directory)
        high = expected["ft"] / 5
        folder = out / "runs" / f"{point.label}_{corner}_{temp}"
        jobs.append(spice.Job(folder, deck(point, corner, temp, vgs, high), (), "check.sp"))
        details.append((vgs, expected, high))
    spice.run_many(jobs, parallel)

    rows = []
    for job, (corner, temp, point, kind), (vgs, expected, high) in zip(jobs, plans, details):
        values = parse(job.folder / "check.log", job.folder / "check.sp")
        simulation = simulated(values, high)
        for quantity in QUANTITIES:
            if not compared(quantity, expected[quantity], simulation[quantity]):
                continue
            rows.append({"corner": corner, "temp": temp, "point": point.label, "kind": kind,
                         "device": point.device, "width_um": point.width, "length_um": point.length,
                         "vds": point.vds, "vsb": point.vsb, "vgs": round(vgs, 5), "quantity": quantity,
                         "table": expected[quantity], "simulated": simulation[quantity],
                         "error_pct": checks.error_pct(expected[quantity], simulation[quantity])})
    return rows


def write_misses(rows, path):
    """Rows over the limit in the format of the listed-miss file; new ones get a placeholder reason."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(KEY + ("reason",))
        for row in rows:
            if row["status"] != "pass":
                writer.writerow([row[name] for name in KEY] + [row["reason"] or PLACEHOLDER])


def bias(row):
    return (f"{row.device} W {row.width_um:g} um L {row.length_um:g} um, VGS {row.vgs:.4f} V, "
            f"VDS {row.vds:.4f} V, VSB {row.vsb:.4f} V")


def device_of(label):
    """The device of a fixed point's label or of a random point's (r_ and the device's tag), else None."""
    for point in POINTS:
        if point.label == label:
            return point.device
    for definition in grid.DEVICES.values():
        if label.startswith(f"r_{definition.tag}"):
            return definition.name
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cross-check the lookup tables against ngspice.")
    parser.add_argument("--lut", default=str(LUT_DIR))
    parser.add_argument("--out", default="build/lutcheck")
    parser.add_argument("--device", action="append", choices=list(grid.DEVICES),
                        help="check only this device (repeatable); listed misses of the others are left out")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default one per core)")
    parser.add_argument("--write-misses", metavar="PATH",
                        help="write the rows over the limit as CSV in the format of the listed-miss file")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs {args.jobs} is not a positive count")
    devices = tuple(args.device or grid.DEVICES)
    points = tuple(point for point in POINTS if point.device in devices)
    start = time.time()
    random, tried = draw(args.lut, devices=devices)
    misses = listed_misses()
    if args.device:
        misses = {key: reason for key, reason in misses.items() if device_of(key[2]) in devices}
    rows = judge(run_check(args.lut, args.out, points=points, random=random, parallel=args.jobs), misses)
    stale = checks.stale(rows, misses, KEY)
    frame = pd.DataFrame(rows)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    frame.to_csv(Path(args.out) / "lutcheck.csv", index=False)
    if args.write_misses:
        write_misses(rows, args.write_misses)

    # SUMMARY
    print("worst error per quantity (table against simulation):")
    for quantity, row in checks.worst(rows).items():
        print(f"  {quantity:15s} {row['error_pct']:+7.2f} %  {row['point']} at {row['corner']}, {row['temp']} C")
    listed = frame[frame.status == "listed"]
    for _, row in listed.iterrows():
        print(f"  listed miss: {row.point} {row.quantity} at {row.corner}, {row.temp} C: "
              f"{row.error_pct:+.2f} % ({bias(row)}; {row.reason})")
    missed = frame[frame.status == "miss"]
    for _, row in missed.iterrows():
        print(f"  MISS: {row.point} {row.quantity} at {row.corner}, {row.temp} C: {row.error_pct:+.2f} % "
              f"({bias(row)})")
    for corner, temp, point, quantity in stale:
        print(f"  STALE: {point} {quantity} at {corner}, {temp} C is listed but within {LIMIT_PCT:g} % or not run")
    judged = frame.drop_duplicates(["corner", "temp", "point"])
    kinds = judged.kind.value_counts()
    gate = frame[frame.quantity == "ig"]
    print(f"lutcheck: {', '.join(devices)}; {len(points)} fixed points at {len(grid.CORNERS) * len(grid.TEMPS)} "
          f"corner-temperature pairs and {len(random)} random points kept of {tried} drawn (seed {SEED}, "
          f"{RANDOM_COUNT} per device, corner and temperature); {kinds.get('fixed', 0)} fixed and "
          f"{kinds.get('random', 0)} random judged, {len(frame)} comparisons, {len(missed)} misses over "
          f"{LIMIT_PCT:g} %, {len(listed)} listed, {len(stale)} stale listed rows, "
          f"{(time.time() - start) / 60:.1f} min")
    for device in devices:
        count = int((judged.device == device).sum())
        print(f"  gate current of {device} compared at {int((gate.device == device).sum())} of {count} points; "
              f"at the others the table and the run both carry under {GATE_FLOOR:g} A")
    if args.write_misses:
        print(f"rows over the limit written to {args.write_misses}")
    return 1 if len(missed) or stale else 0


if __name__ == "__main__":
    sys.exit(main())
