"""Every sized device simulated alone at its bias: gm and ID (gds for a switch) within 5 % of the sizer."""

import argparse
import json
import sys
from pathlib import Path

import pandas as pd

from gilt import checks, sizing, spice
from gilt.lut import grid
from gilt.lut.lookup import LUT_DIR
from gilt.sizer import size, size_switch

LIMIT_PCT = 5.0
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
MISSES = CASES / "opcheck_misses.csv"
KEY = ("name", "corner", "temp", "quantity")


class RecordError(ValueError):
    """A sizing request that is missing a field or is garbled."""


def field(entry, key, kind=float):
    try:
        return kind(entry[key])
    except KeyError:
        raise RecordError(f"{entry.get('name', entry)}: no field '{key}'") from None
    except (TypeError, ValueError):
        raise RecordError(f"{entry.get('name', entry)}: field '{key}' = {entry[key]!r} is not a {kind.__name__}") \
            from None


def size_case(entry, corner, temp, directory):
    if "ron" in entry:
        return size_switch(entry["name"], field(entry, "device", str), field(entry, "ron"),
                           field(entry, "signal"), corner=corner, temp=temp, directory=directory)
    return size(entry["name"], field(entry, "device", str), field(entry, "gm_id"), field(entry, "length"),
                field(entry, "ids"), field(entry, "vds"), field(entry, "vsb"), corner, temp, directory=directory)


def cases(path, directory=LUT_DIR):
    """Sized devices of a case file: every device at every corner the file asks for."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"case file {path} is missing") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"case file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or "devices" not in data or "corners" not in data:
        raise RecordError(f"case file {path} needs 'corners' and 'devices'")
    return [size_case(entry, corner, temp, directory)
            for entry in data["devices"] for corner, temp in data["corners"]]


def cell_devices(record, directory=LUT_DIR):
    """The provisional devices of the first cells, at their own corners."""
    pair, chopper = record["inpair"], record["chopper"]
    sized = []
    for corner, temp in pair["corners"]:
        sized.append(size("inpair.MA", pair["device"], None, pair["length_um"], pair["drain_current_na"] * 1e-9,
                          pair["bias"]["vds_v"], pair["bias"]["vsb_v"], corner, temp,
                          finger_width=pair["finger_width_um"], fingers=pair["fingers_per_side"],
                          directory=directory))
    for corner, temp in chopper["corners"]:
        for kind in ("nmos", "pmos"):
            device = chopper[kind]
            sized.append(size_switch(f"chopper.M{kind[0].upper()}", device["device"],
                                     chopper["ron_limit_kohm"] * 1e3, chopper["signal_level_v"],
                                     length=device["length_um"], corner=corner, temp=temp,
                                     finger_width=device["finger_width_um"], fingers=1, directory=directory))
    return sized


AMP_POINTS = (("tt", 27), ("ss", 0), ("ff", 100))


def amp_devices(directory=LUT_DIR):
    """The amplifier's biased devices, each at the VDS and VSB that its budget gives, at three points."""
    from gilt.amp.budget import Point, evaluate
    from gilt.netlist.chopamp import design_from_record

    design = design_from_record()
    sized = []
    for corner, temp in AMP_POINTS:
        result = evaluate(design, Point(corner, temp))
        for name, (vds, vsb) in result["bias"].items():
            device = design.device(name)
            sized.append(size(f"chopamp.{name}", device.model, None, device.length, device.current,
                              round(vds, 4), round(vsb, 4), corner, temp, finger_width=device.finger_width,
                              fingers=device.fingers, directory=directory))
    return sized


def deck(sized):
    definition = grid.device(sized.device)
    sign = definition.sign
    count = grid.segments(sized.length)
    seg_length = sized.length if count == 1 else grid.SEGMENT
    nodes = ["0"] + [f"n{index}" for index in range(1, count)] + ["d"]
    switch = sized.kind == "switch"
    lines = [f"* gilt sizer check {sized.name} at {sized.corner}, {sized.temp} C",
             definition.statement(sized.corner),
             f".temp {sized.temp}",
             f"vg g 0 dc {sign * sized.vgs:.6g}" + ("" if switch else " ac 1"),
             f"vd d 0 dc {sign * sized.vds:.6g}" + (" ac 1" if switch else ""),
             f"vb b 0 dc {-sign * sized.vsb:.6g}"]
    for index in range(count):
        lines.append(f"x{index} {nodes[index + 1]} g {nodes[index]} b {sized.device} "
                     f"w={sized.width:g}u l={seg_length:g}u ng={sized.fingers}")
    lines += [".control", "set num_threads=1", "op", "let id_op = abs(i(vd))", "print id_op",
              "ac lin 1 1 1", "let g_ac = abs(real(i(vd)))", "print g_ac", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, deck_path):
    values = spice.printed(log, deck_path)
    missing = [name for name in ("id_op", "g_ac") if name not in values]
    if missing:
        raise spice.SpiceError(f"the run printed no {', '.join(missing)}", deck_path, log)
    return values


def compare(sized, values):
    """Rows of (quantity, predicted, simulated, error)."""
    if sized.kind == "switch":
        pairs = [("gds", sized.gds, values["g_ac"])]
    else:
        pairs = [("ids", sized.ids, values["id_op"]), ("gm", sized.gm, values["g_ac"])]
    rows = []
    for quantity, predicted, simulated in pairs:
        error = checks.error_pct(predicted, simulated)
        rows.append({"name": sized.name, "device": sized.device, "corner": sized.corner, "temp": sized.temp,
                     "finger_width_um": sized.finger_width, "fingers": sized.fingers, "length_um": sized.length,
                     "vgs": round(sized.vgs, 5), "vds": sized.vds, "vsb": sized.vsb, "quantity": quantity,
                     "predicted": predicted, "simulated": simulated, "error_pct": error})
    return rows


def listed_misses(path=MISSES):
    return checks.listed_misses(path, KEY)


def judge(rows, misses, limit=LIMIT_PCT):
    return checks.judge(rows, misses, KEY, limit)


def run(devices, out):
    jobs = [spice.Job(Path(out) / "runs" / f"{index:03d}_{sized.name}_{sized.corner}_{sized.temp}",
                      deck(sized), (), "check.sp") for index, sized in enumerate(devices)]
    spice.run_many(jobs)
    rows = []
    for job, sized in zip(jobs, devices):
        rows += compare(sized, parse(job.folder / "check.log", job.folder / "check.sp"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the sizer against ngspice .op.")
    parser.add_argument("--lut", default=str(LUT_DIR))
    parser.add_argument("--out", default="build/opcheck")
    parser.add_argument("--cases", action="append", default=[])
    parser.add_argument("--cells", action="store_true", help="also the provisional sizes of the first cells")
    parser.add_argument("--amp", action="store_true", help="also the biased devices of chopamp")
    args = parser.parse_args(argv)
    devices = []
    if args.cells:
        devices += cell_devices(sizing.load(need=("inpair", "chopper")), args.lut)
    if args.amp:
        devices += amp_devices(args.lut)
    for path in args.cases:
        devices += cases(path, args.lut)
    if not devices:
        raise RecordError("nothing to check: give --cells or --cases")
    rows = judge(run(devices, args.out), listed_misses())
    frame = pd.DataFrame(rows)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    frame.to_csv(Path(args.out) / "opcheck.csv", index=False)
    with pd.option_context("display.width", 200, "display.max_rows", 500):
        shown = frame[["name", "corner", "temp", "fingers", "finger_width_um", "length_um", "quantity",
                       "predicted", "simulated", "error_pct", "status"]]
        print(shown.to_string(index=False, float_format=lambda value: f"{value:.4g}"))
    for quantity, row in checks.worst(rows).items():
        print(f"worst {quantity}: {row['error_pct']:+.2f} % ({row['name']} at {row['corner']}, {row['temp']} C)")
    warned = [sized for sized in devices if sized.warning]
    for sized in warned:
        print(f"rounding warning at {sized.corner}, {sized.temp} C: {sized.warning}")
    missed = frame[frame.status == "miss"]
    print(f"opcheck: {len(devices)} sized devices, {len(frame)} comparisons, {len(missed)} misses over "
          f"{LIMIT_PCT:g} %, {int((frame.status == 'listed').sum())} listed, {len(warned)} rounding warnings")
    if len(missed):
        print(f"opcheck FAILED: {missed.name.nunique()} sized devices differ from ngspice by more than "
              f"{LIMIT_PCT:g} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
