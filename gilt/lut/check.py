"""Cross-check of the lookup tables against fresh ngspice .op, .ac and .noise runs."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from gilt import checks, spice
from gilt.lut import grid
from gilt.lut.lookup import LUT_DIR, lookup

LIMIT_PCT = 5.0
LOW_FREQUENCY = 1e-3
QUANTITIES = ("ids", "gm", "sid", "sfl", "vn_thermal", "vn_flicker_1hz")
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
MISSES = CASES / "lutcheck_misses.csv"
KEY = ("corner", "temp", "point", "quantity")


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


# Sampled at every corner and temperature: on and between grid points, both devices,
# weak and strong inversion, stacks, and one request by gm/ID.
POINTS = (
    Point("n_on_grid", "sg13_lv_nmos", 10, 10, 0.6, 0.2, vgs=0.2),
    Point("n_between", "sg13_lv_nmos", 2, 0.5, 0.475, 0.3, vgs=0.33),
    Point("n_strong", "sg13_lv_nmos", 1, 0.13, 0.9, 0.0, vgs=0.75),
    Point("n_stack", "sg13_lv_nmos", 5, 40, 0.6, 0.0, vgs=0.4),
    Point("n_gm_id", "sg13_lv_nmos", 10, 10, 0.325, 0.1, gm_id=22),
    Point("p_on_grid", "sg13_lv_pmos", 10, 4, 0.6, 0.0, vgs=0.4),
    Point("p_between", "sg13_lv_pmos", 1, 0.13, 0.325, 0.1, vgs=0.57),
    Point("p_stack", "sg13_lv_pmos", 10, 60, 0.5, 0.0, vgs=0.51),
)


def deck(point, corner, temp, vgs, high_frequency):
    sign = grid.DEVICES[point.device]
    count = grid.segments(point.length)
    seg_length = point.length if count == 1 else grid.SEGMENT
    nodes = ["0"] + [f"n{index}" for index in range(1, count)] + ["d"]
    lines = [f"* gilt lookup-table cross-check {point.label} at {corner}, {temp} C",
             f".lib cornerMOSlv.lib mos_{corner}",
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
        "print id_op",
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
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^(id_op|gm_ac|s_low|s_high) = ([-+0-9.eE]+)\s*$")


def parse(log_path, deck_path):
    values = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise spice.SpiceError(f"cannot read '{line.strip()}'", deck_path, log_path) from None
    missing = [name for name in ("id_op", "gm_ac", "s_low", "s_high") if name not in values]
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
    return {"ids": values["id_op"], "gm": gm, "sid": sid, "sfl": sfl,
            "vn_thermal": math.sqrt(sid) / gm, "vn_flicker_1hz": math.sqrt(sfl) / gm}


def listed_misses(path=MISSES):
    """Known misses: (corner, temp, point, quantity) -> reason."""
    return checks.listed_misses(path, KEY)


def judge(rows, misses, limit=LIMIT_PCT):
    return checks.judge(rows, misses, KEY, limit)


def run_check(directory=LUT_DIR, out=Path("build/lutcheck"), corners=grid.CORNERS, temps=grid.TEMPS,
              points=POINTS):
    out = Path(out)
    jobs, plans = [], []
    for corner in corners:
        for temp in temps:
            for point in points:
                if point.gm_id is not None:
                    vgs = lookup(point.device, corner, temp, point.width, point.length, point.vds,
                                 point.vsb, gm_id=point.gm_id, directory=directory)["vgs"]
                else:
                    vgs = point.vgs
                table = lookup(point.device, corner, temp, point.width, point.length, point.vds,
                               point.vsb, vgs=vgs, directory=directory)
                high = table["ft"] / 5
                folder = out / "runs" / f"{point.label}_{corner}_{temp}"
                jobs.append(spice.Job(folder, deck(point, corner, temp, vgs, high), (), "check.sp"))
                plans.append((corner, temp, point, vgs, table, high))
    spice.run_many(jobs)
    rows = []
    for job, (corner, temp, point, vgs, table, high) in zip(jobs, plans):
        values = parse(job.folder / "check.log", job.folder / "check.sp")
        simulation = simulated(values, high)
        for quantity in QUANTITIES:
            rows.append({"corner": corner, "temp": temp, "point": point.label, "device": point.device,
                         "width_um": point.width, "length_um": point.length, "vds": point.vds,
                         "vsb": point.vsb, "vgs": round(vgs, 5), "quantity": quantity,
                         "table": table[quantity], "simulated": simulation[quantity],
                         "error_pct": checks.error_pct(table[quantity], simulation[quantity])})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cross-check the lookup tables against ngspice.")
    parser.add_argument("--lut", default=str(LUT_DIR))
    parser.add_argument("--out", default="build/lutcheck")
    args = parser.parse_args(argv)
    start = time.time()
    rows = judge(run_check(args.lut, args.out), listed_misses())
    frame = pd.DataFrame(rows)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    frame.to_csv(Path(args.out) / "lutcheck.csv", index=False)
    print("worst error per quantity (table against simulation):")
    for quantity, row in checks.worst(rows).items():
        print(f"  {quantity:15s} {row['error_pct']:+7.2f} %  {row['point']} at {row['corner']}, {row['temp']} C")
    listed = frame[frame.status == "listed"]
    for _, row in listed.iterrows():
        print(f"  listed miss: {row.point} {row.quantity} at {row.corner}, {row.temp} C: "
              f"{row.error_pct:+.2f} % ({row.reason})")
    missed = frame[frame.status == "miss"]
    for _, row in missed.iterrows():
        print(f"  MISS: {row.point} {row.quantity} at {row.corner}, {row.temp} C: {row.error_pct:+.2f} %")
    print(f"lutcheck: {frame.point.nunique()} points at {frame.groupby(['corner', 'temp']).ngroups} "
          f"corner-temperature pairs, {len(frame)} comparisons, {len(missed)} misses over {LIMIT_PCT:g} %, "
          f"{len(listed)} listed, {(time.time() - start) / 60:.1f} min")
    return 1 if len(missed) else 0


if __name__ == "__main__":
    sys.exit(main())
