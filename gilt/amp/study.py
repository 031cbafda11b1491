"""The summing-node study: thin-oxide pair with leakage-tracking pseudo-resistors against a thick-oxide pair."""

import math
import re
import sys
from pathlib import Path

import pandas as pd

from gilt import spice
from gilt.amp.budget import FREQUENCY, Point, evaluate
from gilt.netlist.chopamp import design_from_record

POINTS = (("ss", 0), ("ff", 100))
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def thick_pair_deck(corner, temp, width, fingers, length, current):
    """One side of a thick-oxide pair at the same current and gate area, source fed by an ideal sink."""
    model = "n.x1.nsg13_hv_nmos"
    return "\n".join([
        f"* gilt summing-node study, sg13_hv_nmos pair side at {corner}, {temp} C",
        f".lib cornerMOShv.lib mos_{corner}", f".temp {temp}",
        "vd d 0 1.0", "vg g 0 0.9", "is s 0 dc " + f"{current:g}",
        f"x1 d g s 0 sg13_hv_nmos w={width * fingers:g}u l={length:g}u ng={fingers}",
        ".control", "set num_threads=1", "op",
        "let vgs = v(g) - v(s)", "print vgs",
        f"let gm = @{model}[gm]", "print gm",
        f"let sid = @{model}[sid]", "print sid",
        f"let sfl = @{model}[sfl]", "print sfl",
        f"let ig = abs(@{model}[ige])", "print ig",
        ".endc", ".end"]) + "\n"


def thick_pair(corner, temp, pair, out):
    folder = spice.run(spice.Job(Path(out) / f"hv_{corner}_{temp}",
                                 thick_pair_deck(corner, temp, pair.finger_width, pair.fingers, pair.length,
                                                 pair.current), (), "study.sp"))
    values = {}
    for line in (folder / "study.log").read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in ("vgs", "gm", "sid", "sfl", "ig") if name not in values]
    if missing:
        raise spice.SpiceError(f"the study run printed no {', '.join(missing)}", folder / "study.sp",
                               folder / "study.log")
    return values


def main(argv=None):
    out = Path(argv[0]) if argv else Path("build/study")
    design = design_from_record()
    pair = design.device("M1p")
    rows = []
    for corner, temp in POINTS:
        thin = evaluate(design, Point(corner, temp))
        thick = thick_pair(corner, temp, pair, out)
        thin_pair = thin["noise_terms_nv"]["input pair"]
        thick_pair_nv = 1e9 * math.sqrt(2 * (thick["sid"] + thick["sfl"] / FREQUENCY)) / thick["gm"] * thin["noise_gain"]
        others = thin["noise_nv"] ** 2 - thin_pair ** 2
        # The load and switch terms scale with the pair's gm, which the thick pair lowers
        scale = (thin["gm1"] / thick["gm"]) ** 2
        thick_total = math.sqrt(thick_pair_nv ** 2 + others * scale)
        rows.append({"corner": corner, "temp": temp, "option": "thin-oxide pair, tracking pseudo-resistor",
                     "gm_id": thin["gm1"] / pair.current, "leak_pa": thin["leakage_pa"],
                     "vsum_mv": thin["vsum_mv"], "fhp_hz": thin["fhp_hz"], "pair_nv": thin_pair,
                     "noise_nv": thin["noise_nv"], "vcm": thin["vcm"]})
        rows.append({"corner": corner, "temp": temp, "option": "thick-oxide pair, sg13_hv_nmos",
                     "gm_id": thick["gm"] / pair.current, "leak_pa": 1e12 * thick["ig"], "vsum_mv": 0.0,
                     "fhp_hz": 0.0, "pair_nv": thick_pair_nv, "noise_nv": thick_total,
                     "vcm": thin["vtail"] + thick["vgs"]})
    frame = pd.DataFrame(rows)
    with pd.option_context("display.width", 200):
        print(frame.to_string(index=False, float_format=lambda value: f"{value:.3g}"))
    out.mkdir(parents=True, exist_ok=True)
    frame.to_csv(out / "summing_node.csv", index=False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
