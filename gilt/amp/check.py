"""The chopamp netlist at its operating point: settled from reset, then solved with .op."""

import argparse
import math
import sys
from pathlib import Path

import pandas as pd

from gilt import spice
from gilt.amp import design as amp
from gilt.amp.budget import Point, evaluate
from gilt.lut import grid
from gilt.netlist.chopamp import design_from_record

CAPACITOR_CORNER = {"ss": "cap_wcs", "ff": "cap_bcs"}
POINTS = (("tt", 27), ("ss", 0), ("ff", 100))
SATURATED = ("tail", "tail, CMFB part", "input pair", "NMOS cascode", "PMOS cascode", "PMOS source", "second stage",
             "second-stage load", "CMFB tail", "CMFB sensing device", "CMFB reference device")
NODES = {"vcm": "v(vcm)", "vtail": "v(xdut.tail)", "vd1": "v(xdut.dp)", "o1": "v(xdut.o1p)", "q": "v(xdut.qp)",
         "vsum": "v(xdut.sp)", "out": "v(outp)"}
NODE_TOLERANCE = 0.04      # V, node against the table budget
MISSES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "ampcheck_misses.csv"
SETTLE = 5e-3              # s of transient after reset before the state is taken
# F from every node to ground, tried in order while the settling run stops on a time step, as the benches do
SHUNTS = (0.0, 1e-15, 1e-14, 1e-13)
HOLD = 1e10                # ohm, noiseless, across each pseudo-resistor part that HELD names
CHOKE = 1e20               # H, in series with HOLD
TRANSIENT_CHOKE = 1e15     # H, the same in a transient, where 1e20 H stops the run at its first steps
HELD = {"sp": "fn", "sn": "fp", "prp": "fp", "prn": "fn"}   # node and the feedback node of its pseudo-resistor


class CheckError(RuntimeError):
    """An operating point that is missing or not the designed one."""


def header(corner, temp, netlist):
    capacitors = CAPACITOR_CORNER.get(corner, "cap_typ")
    return [f".lib cornerMOSlv.lib mos_{corner}", f".lib cornerMOShv.lib mos_{corner}",
            f".lib cornerCAP.lib {capacitors}", f".include {netlist}",
            f".temp {temp}"]


def sources(ramp):
    if ramp:
        supply = ["vdd vdd 0 pwl(0 0 20u 1.2)", "ib vdd ibias pwl(0 0 20u 45n)",
                  "vrst rst 0 pwl(0 0 20u 1.2 1000u 1.2 1010u 0)"]
    else:
        supply = ["vdd vdd 0 1.2", "ib vdd ibias 45n", "vrst rst 0 0"]
    return supply + ["vclk clk 0 0", "vinp inp 0 0.35", "vinn inn 0 0.35", "cl1 outp 0 1p", "cl2 outn 0 1p",
                     "xdut vdd 0 inp inn outp outn outp outn ibias clk rst vcm chopamp"]


def settle_deck(corner, temp, netlist, design=None, cshunt=0.0):
    lines = [f"* gilt chopamp settling from reset at {corner}, {temp} C"] + header(corner, temp, netlist)
    lines += sources(ramp=True)
    shunt = f" cshunt={cshunt:g}" if cshunt else ""
    lines += [f".options method=gear gmin=1e-15{shunt}", ".control", "set num_threads=1", "set filetype=binary",
              "save all"]
    if design is not None:
        for device, instance in instances(design):
            model = "n" + device.model
            lines.append(f"save @n.{instance}.{model}[vds] @n.{instance}.{model}[vdss] @n.{instance}.{model}[ids]")
    lines += [f"tran 1u {SETTLE:g} uic", "write settle.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle(folder, corner, temp, netlist, design=None):
    """The settling run in folder/settle, again with the next of SHUNTS while it stops on a time step."""
    for index, cshunt in enumerate(SHUNTS):
        try:
            deck = settle_deck(corner, temp, Path(netlist).resolve(), design, cshunt)
            return spice.run(spice.Job(Path(folder) / "settle", deck, ("settle.raw",), "settle.sp"))
        except spice.SpiceError as error:
            if not (spice.stopped(error) and index < len(SHUNTS) - 1):
                raise


def last_values(raw):
    """Every saved vector at the end of the transient, keyed as ngspice prints them."""
    plot = spice.read_raw(raw)[0]
    values = {}
    for name, vector in plot.items():
        if name.startswith("_"):
            continue
        key = name[2:-1] if name.startswith(("v(@", "i(@")) else name
        values[key] = vector[-1].real
    return values


def nodeset(raw):
    """A .nodeset line from the last point of a transient."""
    plot = spice.read_raw(raw)[0]
    values = {name: vector[-1].real for name, vector in plot.items()
              if name.startswith("v(") and name not in ("v(vdd)", "v(ibias)", "v(rst)", "v(clk)", "v(inp)", "v(inn)")}
    if not values:
        raise CheckError(f"{raw} holds no node voltage")
    # Model-internal nodes (name#gp and the like) are left out, as ngspice ignores them with a warning
    return ".nodeset " + " ".join(f"{name}={value:.6f}" for name, value in sorted(values.items()) if "#" not in name)


def instances(design):
    """(device, ngspice instance name) of every MOS segment."""
    names = []
    for device in design.devices:
        count = grid.segments(device.length)
        for index in range(count):
            suffix = "" if count == 1 else f"_{index}"
            names.append((device, f"xdut.x{device.name.lower()}{suffix}"))
    return names


def hold(choke=CHOKE):
    """Noiseless 10 Gohm and a choke of 1e20 H in series across each pseudo-resistor, from the summing node
    and from the middle node to the feedback node.

    The pseudo-resistors leave these nodes with as little as 1e-15 S when cold. From the settled state
    Newton then fails, gmin and source stepping fail, and the transient fallback ends in the second DC
    state. At ss, 0 C .op converges with 10 Gohm and not with 100 Gohm. Placed across the element, the
    resistors pull each node to the level the element itself pulls it to, so the DC state is the one the
    circuit reaches in the seconds after reset. A hold to vcm instead pinned the summing nodes there while
    the outputs sat 34 mV below it. The choke opens them at every frequency the benches sweep (1.6e-17 S at
    0.1 mHz), so the ac, loop and noise analyses see the pseudo-resistors alone. A transient takes
    TRANSIENT_CHOKE, which is as open over its milliseconds.
    """
    lines = []
    for node, feedback in HELD.items():
        lines += [f"rhold{node} xdut.{node} hold{node} {HOLD:g} noisy=0",
                  f"lhold{node} hold{node} xdut.{feedback} {choke:g}"]
    return lines


def op_deck(corner, temp, netlist, nodes, design):
    lines = [f"* gilt chopamp operating point at {corner}, {temp} C"] + header(corner, temp, netlist)
    lines += sources(ramp=False) + [nodes, *hold(), ".options gmin=1e-15", ".control", "set num_threads=1", "op"]
    lines.append("print " + " ".join(NODES.values()) + " v(outn) i(vdd)")
    for device, instance in instances(design):
        model = "n" + device.model
        for quantity in ("vds", "vdss", "ids"):
            lines.append(f"print @n.{instance}.{model}[{quantity}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, temp, netlist, nodes, frequency):
    """.noise from the solved operating point, input between inp and inn, output between the outputs."""
    lines = [f"* gilt chopamp input noise at {corner}, {temp} C"] + header(corner, temp, netlist)
    lines += [line for line in sources(ramp=False) if not line.startswith(("vinp", "vinn"))]
    lines += ["vin inp inn dc 0 ac 1", "vcmi inn 0 0.35", nodes, *hold(), ".options gmin=1e-15", ".control",
              "set num_threads=1", "op", "print v(outp) v(outn)",
              f"noise v(outp,outn) vin dec 1 {frequency:g} {frequency * 10:g}", "setplot noise1",
              "let vn = inoise_spectrum[0]", "print vn", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_noise(corner, temp, netlist, design, out, frequency=1e3):
    """Input-referred density from .noise at the operating point solved from the settled state."""
    folder = Path(out) / f"noise_{corner}_{temp}"
    settle(folder, corner, temp, netlist)
    nodes = nodeset(folder / "settle" / "settle.raw")
    spice.run(spice.Job(folder / "noise", noise_deck(corner, temp, Path(netlist).resolve(), nodes, frequency),
                        (), "noise.sp"))
    values = parse(folder / "noise" / "noise.log")
    if "vn" not in values:
        raise CheckError(f"{folder / 'noise' / 'noise.log'} printed no noise density")
    return values


def parse(log):
    """Values that ngspice printed as `name = value`; a printed value that is not a finite number fails."""
    try:
        return spice.printed(log)
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None


def listed_misses(path=MISSES):
    """Known misses of the settled state: (point, item) -> reason."""
    if not Path(path).is_file():
        raise CheckError(f"the list of known misses {path} is missing")
    try:
        frame = pd.read_csv(path, dtype=str)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is garbled: {error}") from None
    if list(frame.columns) != ["point", "item", "reason"] or frame.isna().any().any():
        raise CheckError(f"{path} is garbled: it needs the columns point, item and reason, all filled")
    points = {f"{corner} {temp}" for corner, temp in POINTS}
    unknown = sorted(set(frame.point) - points)
    if unknown:
        raise CheckError(f"{path} names points that ampcheck does not run: {', '.join(unknown)}")
    return {(row.point, row["item"]): row.reason for _, row in frame.iterrows()}


def drift(settled, solved):
    """Largest difference of a checked node between the settled state and the .op solved from it."""
    missing = [probe for probe in NODES.values() if probe not in settled or probe not in solved]
    if missing:
        raise CheckError(f"no value of {', '.join(missing)} to compare")
    return max(abs(solved[probe] - settled[probe]) for probe in NODES.values())


def supply_ua(solved):
    """Supply current in uA; the bias source hangs on vdd, so -i(vdd) already holds it."""
    if "i(vdd)" not in solved:
        raise CheckError("the operating point printed no i(vdd)")
    return -solved["i(vdd)"] * 1e6


def run_point(corner, temp, netlist, design, out):
    """The state settled from reset, and the .op solved from it."""
    folder = Path(out) / f"{corner}_{temp}"
    settle(folder, corner, temp, netlist, design)
    settled = last_values(folder / "settle" / "settle.raw")
    nodes = nodeset(folder / "settle" / "settle.raw")
    spice.run(spice.Job(folder / "op", op_deck(corner, temp, Path(netlist).resolve(), nodes, design), (), "op.sp"))
    solved = parse(folder / "op" / "op.log")
    for values, where in ((settled, "settle.raw"), (solved, "op.log")):
        missing = [name for name in NODES.values() if name not in values]
        if missing:
            raise CheckError(f"{folder} {where} has no {', '.join(missing)}")
    if "i(vdd)" not in solved:
        raise CheckError(f"{folder / 'op' / 'op.log'} printed no i(vdd)")
    return settled, solved


def margins_of(values, design):
    """VDS - VDSsat of every amplifying device from printed or saved operating-point values.

    A stack's VDS is the sum over its segments, and its VDSsat that of the source segment, which sees the
    whole VGS, as in the budget.
    """
    unknown = [role for role in SATURATED if not any(device.role == role for device in design.devices)]
    if unknown:
        raise CheckError(f"no device of the design has the role {', '.join(unknown)}")
    segments = {}
    for device, instance in instances(design):
        segments.setdefault(device.name, (device, []))[1].append(instance)
    margins = {}
    for name, (device, names) in segments.items():
        if device.role not in SATURATED:
            continue
        model = "n" + device.model
        try:
            vds = sum(abs(values[f"@n.{instance}.{model}[vds]"]) for instance in names)
            vdss = abs(values[f"@n.{names[0]}.{model}[vdss]"])
        except KeyError:
            raise CheckError(f"no operating point for {names[0]}") from None
        margins[name] = vds - vdss
    return margins


def judge(values, budget, design):
    """Rows of node and device checks at one point."""
    rows = []
    for name, probe in NODES.items():
        expected = budget["vcm"] if name == "out" else budget[name]
        if probe not in values:
            raise CheckError(f"no value of {probe}")
        measured = values[probe]
        rows.append({"item": name, "kind": "node", "budget": expected, "simulated": measured,
                     "ok": abs(measured - expected) <= NODE_TOLERANCE})
    margins = margins_of(values, design)
    for name, margin in margins.items():
        device = design.device(name)
        rows.append({"item": name, "kind": device.role, "budget": budget["margins"].get(name, math.nan),
                     "simulated": margin, "ok": margin >= 0})
    return rows


def landing(settled, solved):
    """The row of item `op`: the .op solved from the settled state must stay in that state."""
    difference = drift(settled, solved)
    return {"item": "op", "kind": "operating point", "budget": 0.0, "simulated": difference,
            "ok": difference <= NODE_TOLERANCE}


def verdict(table, misses):
    """Mark the listed misses; return the printed lines and the number of failures.

    A failing item that the list holds is printed with its reason and does not fail. A listed row under
    which nothing fails is stale and fails, so the list cannot hide a state that has changed.
    """
    keys = [(row.point, row["item"]) for _, row in table.iterrows()]
    table["listed"] = [key in misses for key in keys]
    lines = [f"listed miss: {item} at {point}: {misses[(point, item)]}"
             for (point, item), ok in zip(keys, table.ok) if not ok and (point, item) in misses]
    failing = {key for key, ok in zip(keys, table.ok) if not ok}
    stale = sorted(set(misses) - failing)
    lines += [f"stale miss: {item} at {point} is listed but does not fail" for point, item in stale]
    unlisted = table[(~table.ok) & (~table.listed)]
    lines += [f"failed: {row['item']} at {row.point} ({row.kind}), simulated {row.simulated:.4f}, "
              f"budget {row.budget:.4f}" for _, row in unlisted.iterrows()]
    return lines, len(unlisted) + len(stale)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/netlist/chopamp.spice")
    parser.add_argument("--out", default="build/ampcheck")
    parser.add_argument("--misses", default=str(MISSES))
    args = parser.parse_args(argv)
    design = design_from_record()
    misses = listed_misses(args.misses)
    frames = []
    for corner, temp in POINTS:
        point = f"{corner} {temp}"
        settled, solved = run_point(corner, temp, args.netlist, design, args.out)
        budget = evaluate(design, Point(corner, temp))
        frame = pd.DataFrame(judge(settled, budget, design) + [landing(settled, solved)])
        frame.insert(0, "point", point)
        frames.append(frame)
        print(f"{point}: settled outputs {settled['v(outp)']:.4f}/{settled['v(outn)']:.4f} V, .op outputs "
              f"{solved['v(outp)']:.4f}/{solved['v(outn)']:.4f} V, supply {supply_ua(solved):.3f} uA")
    table = pd.concat(frames, ignore_index=True)
    lines, failed = verdict(table, misses)
    with pd.option_context("display.width", 200, "display.max_rows", 300):
        print(table.to_string(index=False, float_format=lambda value: f"{value:.4f}"))
    print("\n".join(lines))
    Path(args.out).mkdir(parents=True, exist_ok=True)
    table.to_csv(Path(args.out) / "ampcheck.csv", index=False)
    if failed:
        print(f"ampcheck FAILED: {failed} items off the design, or listed in {args.misses} without failing")
        return 1
    listed = int(((~table.ok) & table.listed).sum())
    print(f"ampcheck: every item but {listed} listed misses lies within {NODE_TOLERANCE * 1e3:.0f} mV of the "
          f"budget, is saturated, or keeps its state through .op")
    return 0


if __name__ == "__main__":
    sys.exit(main())
