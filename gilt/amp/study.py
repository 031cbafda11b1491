import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pandas as pd

from gilt import spice
from gilt.amp import design as amp
from gilt.amp.budget import BOLTZMANN, CHARGE, Point, evaluate
from gilt.lut import grid
from gilt.netlist.chopamp import mos_lines

SUMMING_NODES = ("sp", "sn")
NODE = "sp"                   # the study runs on one side; the other is its mirror
FREQUENCY = 1e3
FLICKER_SPLIT = 100e3         # second noise point, from which the white part is taken
PARALLEL = 2                  # ngspice runs at once

# Levels of every node that a summing-node device may reach while reset is open
OPEN_LEVELS = {"vss": "0", "vdd": "vdd", "vcm": "vcm", "rst": "0", "rstb": "vdd"}

# FIRST DESIGN'S PAIR SIDE AND BIAS
THIN_PAIR = (10.0, 8, 10.0)   # finger width um, fingers, L um
THIN_SIDE = 405e-9
THIN_VCM = 0.35
THIN_DRAIN = 0.40

# STAND-IN BIAS OF THE THICK PAIR
# Set STAND_IN, or pass --bias stand-in, whenever the budget cannot give vcm and vd1
STAND_IN = False
STAND_IN_BIAS = {"vcm": 0.75, "vd1": 0.40}

# ROOT SEARCHES
SPAN = 4.0                    # V from vcm within which the element must carry the node's current
FIRST_REACH = 1e-3            # V, first probe from vcm; each further probe reaches four times as far
STEP = 1e-4                   # V, half the difference step of the element's conductance
RESOLUTION = 1e-9             # V, bracket width at which a search stops
BALANCE = 1e-22               # A, remainder at which a search stops
ITERATIONS = 100              # most steps of one search
BISECT_AFTER = 30             # steps after which a search halves its bracket instead
CHOKE = 1e12                  # H, holds the noise copy's bias without loading it at 1 kHz


class StudyError(RuntimeError):
    """A design that the study cannot place, or a run whose figures do not close."""


@dataclass(frozen=True)
class Option:
    name: str
    pair: amp.Device
    vcm: float                # summing node and feedback node
    drain: float              # pair drain
    bias: str                 # where vcm and the drain level came from


def thin_pair():
    return amp.Device("M1p", amp.N, "dp", NODE, "tail", "vss", *THIN_PAIR, "input pair", THIN_SIDE)


def thick_bias(design, point, stand_in=None):
    if STAND_IN if stand_in is None else stand_in:
        return STAND_IN_BIAS["vcm"], STAND_IN_BIAS["vd1"], "stand-in"
    result = evaluate(design, point)
    return result["vcm"], result["vd1"], "budget"


def options(design, point, stand_in=None):
    """The first design's thin-oxide pair and the design's own pair, each at its bias."""
    vcm, drain, source = thick_bias(design, point, stand_in)
    return [Option("thin", thin_pair(), THIN_VCM, THIN_DRAIN, "first design"),
            Option("thick", summing_parts(design)["pair"], vcm, drain, source)]


# STRUCTURE
def is_pmos(device):
    return device.model.endswith("pmos")


def terminals(device):
    return (device.drain, device.gate, device.source, device.bulk)


def other_end(device, end, where):
    """The one terminal of a pseudo-resistor half that is not `end`; the others must share one node."""
    others = {terminal for terminal in terminals(device) if terminal != end}
    if len(others) != 1:
        raise StudyError(f"{device.name} should have gate, well and one diffusion {where}")
    return others.pop()


def pmos_in_vdd_well(devices, nodes=SUMMING_NODES):
    """Names of the PMOS devices with a terminal on a summing node and their well on vdd."""
    return [device.name for device in devices
            if is_pmos(device) and device.bulk == "vdd" and set(terminals(device)) & set(nodes)]


def summing_parts(design, node=NODE):
    """The pair, the element's two halves with their middle and feedback nodes, and the reset switch."""
    for name, *pins in design.choppers:
        if node in pins:
            raise StudyError(f"chopper {name} reaches the summing node {node}, which the study does not place")
    on_node = [device for device in design.devices if node in terminals(device)]
    gates = [device for device in on_node if device.gate == node and node not in (device.drain, device.source)]
    if len(gates) != 1 or gates[0].role != "input pair":
        raise StudyError(f"the summing node {node} should drive one input pair gate, found "
                         f"{[device.name for device in gates]}")
    if any(device.bulk == node for device in on_node):
        raise StudyError(f"a device has its bulk on the summing node {node}")
    diffusions = [device for device in on_node if node in (device.drain, device.source)]
    summing = [device for device in diffusions if device.role.startswith("pseudo-resistor")]
    switch = [device for device in diffusions if device.role == "reset switch"]
    unknown = [device.name for device in diffusions if device not in summing and device not in switch]
    if len(summing) != 1 or not any(is_pmos(device) for device in switch) or unknown:
        raise StudyError(f"the summing node {node} should hold one pseudo-resistor half and a reset switch "
                         f"with a PMOS, found {[device.name for device in diffusions]}")
    summing = summing[0]
    middle = other_end(summing, node, "on one middle node")
    feedback = [device for device in design.devices if device is not summing and middle in terminals(device)
                and device.role.startswith("pseudo-resistor")]
    if len(feedback) != 1:
        raise StudyError(f"the middle node {middle} should reach one feedback half, found "
                         f"{[device.name for device in feedback]}")
    feedback = feedback[0]
    outer = other_end(feedback, middle, f"on {middle}")
    plates = [capacitor for capacitor in design.capacitors if capacitor.role == "feedback capacitor"
              and {capacitor.plus, capacitor.minus} == {node, outer}]
    if not plates:
        raise StudyError(f"{feedback.name} ends on {outer}, which is not the feedback capacitor's other plate; "
                         f"the study places an element of two halves only")
    return {"pair": gates[0], "summing_half": summing, "feedback_half": feedback, "middle": middle,
            "feedback": outer, "switch": switch}


def capacitor_on(design, node, role):
    found = [capacitor for capacitor in design.capacitors if node in (capacitor.plus, capacitor.minus)
             and capacitor.role == role]
    if len(found) != 1:
        raise StudyError(f"the summing node {node} should have one {role}, found {[c.name for c in found]}")
    return found[0].value


# DECK
def renamed(device, levels, name=None):
    """Device lines with every terminal moved to a deck node; a terminal without a level fails."""
    nodes = {}
    for terminal in ("drain", "gate", "source", "bulk"):
        net = getattr(device, terminal)
        if net not in levels:
            raise StudyError(f"the study has no level for node {net} of {device.name}")
        nodes[terminal] = levels[net]
    return mos_lines(replace(device, name=name or device.name, **nodes))


def ammeter(device):
    return f"vm_{device.name.lower()}"


WORKING = ("vcm_level", "end_level", "end_previous", "middle_previous", "middle_span", "middle_try", "middle_low",
           "middle_high", "middle_flow", "middle_fhigh", "middle_new", "middle_fnew", "middle_count",
           "middle_found", "middle_sum", "middle_current", "element_current", "summing_try", "summing_low",
           "summing_high", "summing_flow", "summing_fhigh", "summing_new", "summing_fnew", "summing_count",
           "summing_value", "summing_direction", "summing_reach", "summing_open", "current_low", "current_high")

PRINTED = ("gate_current", "switch_current", "half_current", "well_current", "total_current", "pair_source",
           "summing_found", "searches_failed", "drop", "conductance", "middle", "element_noise", "pair_noise",
           "pair_noise_high")


def illinois(name, evaluate, value, after=()):
    """Control lines that close the bracket {name}_low/high, whose values {name}_flow/fhigh differ in sign,
    on the zero of `value`; the root is left in {name}_high and {name}_found is 1 once it is found."""
    low, high, f_low, f_high, new, f_new, count = (f"{name}_{part}" for part in
                                                   ("low", "high", "flow", "fhigh", "new", "fnew", "count"))
    return [f"let {name}_found = 0", f"let {count} = 0",
            f"while {count} < {ITERATIONS}",
            f"if abs({high} - {low}) < {RESOLUTION:g}", f"let {name}_found = 1", "break", "end",
            f"let {new} = ({low} * {f_high} - {high} * {f_low}) / ({f_high} - {f_low})",
            f"if {count} > {BISECT_AFTER}", f"let {new} = ({low} + {high}) / 2", "end",
            f"let {name}_try = {new}", *evaluate, f"let {f_new} = {value}", *after,
            f"if abs({f_new}) < {BALANCE:g}", f"let {high} = {new}", f"let {name}_found = 1", "break", "end",
            f"if {f_new} * {f_high} < 0",
            f"let {low} = {high}", f"let {f_low} = {f_high}",
            "else",
            f"let {f_low} = {f_low} / 2",
            "end",
            f"let {high} = {new}", f"let {f_high} = {f_new}",
            f"let {count} = {count} + 1",
            "end"]


def element_current(level):
    """Control lines that hold the element's summing end at `level`, solve its middle node and leave the
    current into the summing node in element_current and the middle level in middle_previous.

    Newton leaves a floating node that carries femtoamperes a millivolt or more off, so the middle node is
    driven and searched instead, and the currents are read at the two ends, which carry no gate or well.
    The middle moves less than the end, so the search starts within that move of the last middle level.
    """
    evaluate = ["alter vmid dc = middle_try", "op", "let middle_sum = i(ve) + i(vfb)",
                "let middle_current = i(ve)", "destroy all"]
    ends = ["let middle_try = middle_low", *evaluate, "let middle_flow = middle_sum",
            "let middle_try = middle_high", *evaluate, "let middle_fhigh = middle_sum"]
    return [f"let end_level = {level}", "alter ve dc = end_level",
            "let middle_span = abs(end_level - end_previous) + 1e-6",
            "let middle_low = middle_previous - middle_span", "let middle_high = middle_previous + middle_span",
            *ends,
            "if middle_flow * middle_fhigh > 0",
            "let middle_low = end_level", "let middle_high = vcm_level",
            "if middle_low > middle_high", "let middle_low = vcm_level", "let middle_high = end_level", "end",
            "let middle_low = middle_low - 1e-3", "let middle_high = middle_high + 1e-3",
            *ends,
            "end",
            "if middle_flow * middle_fhigh > 0", "let middle_found = 0",
            "else",
            "let element_current = middle_current",
            *illinois("middle", evaluate, "middle_sum", ["let element_current = middle_current"]),
            "end",
            "if middle_found < 1", "let searches_failed = searches_failed + 1", "end",
            "let end_previous = end_level", "let middle_previous = middle_high"]


def deck(point, option, parts):
    """One pair side at its bias, the reset switch at vcm and the element carrying the node's current."""
    pair = option.pair
    level = f"{option.vcm:.9g}"
    lines = [f"* gilt summing-node study, {option.name} pair at {point.corner}, {point.temp} C",
             f".lib cornerMOSlv.lib mos_{point.corner}",
             f".lib cornerMOShv.lib mos_{point.corner}",
             f".temp {point.temp}",
             ".options itl1=500",
             f"vdd vdd 0 {amp.VDD:g}",
             f"vcm vcm 0 {level}"]

    # PAIR SIDE
    # The source is fed by the side current for DC and held by 1 F for the noise, as the tail is
    lines += [f"vgate pg 0 dc {level} ac 1", f"vdrain pd 0 {option.drain:.9g}",
              f"isource ps 0 dc {pair.current:g}", "csource ps 0 1", "hdrain pout 0 vdrain 1"]
    lines += renamed(pair, {pair.drain: "pd", pair.gate: "pg", pair.source: "ps", "vss": "0"}, "pair")

    # RESET SWITCH AT VCM
    lines.append(f"vsum s 0 {level}")
    for device in parts["switch"]:
        lines.append(f"{ammeter(device)} s m_{device.name.lower()} 0")
        lines += renamed(device, dict(OPEN_LEVELS, **{NODE: f"m_{device.name.lower()}"}))

    # A PMOS OF THE RESET SWITCH'S SIZE WITH ITS WELL ON VDD
    # The plan forbids it; it stands beside the design so that the table shows what it would cost
    reset_pmos = next(device for device in parts["switch"] if is_pmos(device))
    forbidden = amp.Device("MWELL", amp.P, NODE, "vdd", "vcm", "vdd", reset_pmos.finger_width, reset_pmos.fingers,
                           reset_pmos.length)
    lines.append("vm_mwell s m_mwell 0")
    lines += renamed(forbidden, dict(OPEN_LEVELS, **{NODE: "m_mwell"}))

    # ELEMENT, DRIVEN AT BOTH ENDS AND IN THE MIDDLE
    summing, feedback = parts["summing_half"], parts["feedback_half"]
    lines += [f"ve e 0 {level}", f"vfb fb 0 {level}", f"vmid mid 0 {level}"]
    driven = {NODE: "e", parts["middle"]: "mid", parts["feedback"]: "fb"}
    lines += renamed(summing, driven, "ea") + renamed(feedback, driven, "eb")

    # ELEMENT, NOISE COPY
    # Chokes hold its end and middle at the solved levels for DC and leave them free at 1 kHz
    lines += [f"vnoise_end ndrive 0 {level}", f"lnoise_end ndrive ne {CHOKE:g}",
              f"vnoise_mid nmdrive 0 {level}", f"lnoise_mid nmdrive nm {CHOKE:g}",
              "inoise 0 ne dc 0 ac 1"]
    copy = {NODE: "ne", parts["middle"]: "nm", parts["feedback"]: "fb"}
    lines += renamed(summing, copy, "na") + renamed(feedback, copy, "nb")

    # CURRENTS AT VCM
    # Every vector is made before the first analysis, so that it lives in the const plot and outlasts the rest
    currents = [f"-i({ammeter(device)})" for device in parts["switch"]]
    lines += [".control", "set num_threads=1"]
    lines += [f"let {name} = 0" for name in WORKING + PRINTED]
    lines += [f"let vcm_level = {level}", "let end_previous = vcm_level", "let middle_previous = vcm_level",
              "op",
              "let gate_current = i(vgate)",
              f"let switch_current = {' + '.join(currents)}",
              "let well_current = -i(vm_mwell)",
              "let pair_source = v(ps)",
              "destroy all"]
    lines += element_current("vcm_level") + ["let half_current = element_current",
                                             "let total_current = gate_current + switch_current + half_current"]

    # LEVEL AT WHICH THE ELEMENT CARRIES THE NODE'S CURRENT
    # Probes reach out from vcm, the way the current pushes the node, until the remainder changes sign
    evaluate = element_current("summing_try") + ["let summing_value = element_current + total_current"]
    lines += ["let summing_direction = -1", "if total_current > 0", "let summing_direction = 1", "end",
              "let summing_low = vcm_level", "let summing_flow = total_current",
              f"let summing_reach = {FIRST_REACH:g}", "let summing_open = 1",
              "while summing_open > 0",
              "let summing_try = vcm_level + summing_direction * summing_reach", *evaluate,
              "if summing_value * summing_flow <= 0", "let summing_open = 0",
              "else",
              "let summing_low = summing_try", "let summing_flow = summing_value",
              f"if summing_reach >= {SPAN:g}", "let summing_open = -1", "end",
              "let summing_reach = 4 * summing_reach",
              f"if summing_reach > {SPAN:g}", f"let summing_reach = {SPAN:g}", "end",
              "end",
              "end",
              "let summing_high = summing_try", "let summing_fhigh = summing_value",
              "if summing_open = 0", *illinois("summing", evaluate, "summing_value"), "end",
              "let drop = summing_high - vcm_level"]

    # CONDUCTANCE
    lines += element_current(f"summing_high - {STEP:g}") + ["let current_low = element_current"]
    lines += element_current(f"summing_high + {STEP:g}") + ["let current_high = element_current"]
    lines += [f"let conductance = (current_low - current_high) / {2 * STEP:g}"]

    # NOISE
    lines += element_current("summing_high")
    lines += ["let middle = middle_previous - vcm_level",
              "alter vnoise_end dc = summing_high", "alter vnoise_mid dc = middle_previous",
              f"noise v(ne) inoise dec 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let element_noise = inoise_spectrum", "destroy all",
              f"noise v(pout) vgate dec 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let pair_noise = inoise_spectrum", "destroy all",
              f"noise v(pout) vgate dec 1 {FLICKER_SPLIT:g} {FLICKER_SPLIT:g}",
              "let pair_noise_high = inoise_spectrum", "destroy all"]
    lines += ["setplot const", "print " + " ".join(PRINTED), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(folder, name="study"):
    """The printed figures of one run; a missing log, a missing or garbled value or a transient op fails."""
    folder = Path(folder)
    deck_path, log = folder / f"{name}.sp", folder / f"{name}.log"
    values = spice.printed(log, deck_path)
    # A transient operating point charges the 1 F source capacitor only part of the way
    if "transient op started" in log.read_text(errors="replace").lower():
        raise spice.SpiceError("an operating point was found by a transient, not by Newton", deck_path, log)
    missing = [key for key in PRINTED if key not in values]
    if missing:
        raise spice.SpiceError(f"the study run printed no {', '.join(missing)}", deck_path, log)
    return values


# FIGURES
def figures(values, point, option, cin, cfb):
    """One table row from a run's printed values, currents positive into the summing node."""
    total = values["total_current"]
    if values["summing_found"] != 1 or values["searches_failed"] != 0:
        raise StudyError(f"{option.name} pair at {point.corner}, {point.temp} C: the element carries "
                         f"{total:g} A at no level within {SPAN:g} V of vcm, or a search did not close")
    conductance = values["conductance"]
    if conductance <= 0:
        raise StudyError(f"the element's conductance came out as {conductance:g} S")
    kt = BOLTZMANN * (point.temp + 273.15)
    element = values["element_noise"] ** 2
    through_cin = 2 * math.pi * FREQUENCY * cin

    # The other currents on the node carry their own shot noise, which the element's noise does not hold
    others = 2 * CHARGE * (abs(values["gate_current"]) + abs(values["switch_current"]))

    # The pair's density is white plus 1/f, split from its values at two frequencies
    low, high = values["pair_noise"] ** 2, values["pair_noise_high"] ** 2
    flicker = (low - high) / (1 - FREQUENCY / FLICKER_SPLIT)
    white = low - flicker
    return {
        "corner": point.corner, "temp": point.temp, "option": option.name, "model": option.pair.model,
        "bias": option.bias, "vcm": option.vcm, "vd1": option.drain, "vtail": values["pair_source"],
        "gate_pa": 1e12 * values["gate_current"], "switch_pa": 1e12 * values["switch_current"],
        "half_pa": 1e12 * values["half_current"], "total_pa": 1e12 * total,
        "g_ps": 1e12 * conductance, "fhp_hz": conductance / (2 * math.pi * cfb),
        "drop_mv": 1e3 * values["drop"], "middle_mv": 1e3 * values["middle"],
        "element_fa": 1e15 * values["element_noise"],
        "shot_factor": element / (2 * CHARGE * abs(total)) if total else math.inf,
        "thermal_factor": element / (4 * kt * conductance),
        "element_nv": 1e9 * math.sqrt(2 * element) / through_cin,
        "node_nv": 1e9 * math.sqrt(2 * (element + others)) / through_cin,
        "pair_white_nv": 1e9 * math.sqrt(2 * max(white, 0.0)),
        "pair_flicker_nv": 1e9 * math.sqrt(2 * max(flicker, 0.0)),
        "pair_nv": 1e9 * math.sqrt(2 * low),
        "well_pa": 1e12 * values["well_current"],
    }


def job(point, option, parts, out):
    folder = Path(out) / "runs" / f"{option.name}_{point.corner}_{point.temp}"
    return spice.Job(folder, deck(point, option, parts), (), "study.sp")


def study(design, points, out, stand_in=None, parallel=PARALLEL):
    wrong = pmos_in_vdd_well(design.devices)
    if wrong:
        raise StudyError(f"PMOS on a summing node with the well on vdd: {', '.join(wrong)}")
    parts = summing_parts(design)
    cin = capacitor_on(design, NODE, "input capacitor")
    cfb = capacitor_on(design, NODE, "feedback capacitor")
    cases = [(point, option) for point in points for option in options(design, point, stand_in)]
    jobs = [job(point, option, parts, out) for point, option in cases]
    spice.run_many(jobs, parallel=min(parallel, spice.workers()))
    rows = [figures(read(item.folder), point, option, cin, cfb) for item, (point, option) in zip(jobs, cases)]
    return pd.DataFrame(rows)


SHOWN = {"corner": "corner", "temp": "T", "option": "pair", "vcm": "vcm", "gate_pa": "Igate pA",
         "switch_pa": "Iswitch pA", "total_pa": "I pA", "g_ps": "g pS", "fhp_hz": "fhp Hz", "drop_mv": "drop mV",
         "shot_factor": "S/2qI", "thermal_factor": "S/4kTg", "element_nv": "element nV", "node_nv": "node nV",
         "pair_nv": "pair nV", "well_pa": "vdd well pA"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gilt.amp.study")
    parser.add_argument("out", nargs="?", default="build/study", type=Path)
    parser.add_argument("--bias", choices=("stand-in", "budget"), default=None,
                        help="levels of the thick pair (default: the budget's, or the stand-in while STAND_IN "
                             "is set)")
    args = parser.parse_args(argv)
    stand_in = None if args.bias is None else args.bias == "stand-in"
    points = [Point(corner, temp) for corner in grid.CORNERS for temp in grid.TEMPS]
    frame = study(amp.build(), points, args.out, stand_in)
    if (frame["bias"] == "stand-in").any():
        print(f"note: the thick pair runs at the stand-in levels vcm {STAND_IN_BIAS['vcm']} V and "
              f"vd1 {STAND_IN_BIAS['vd1']} V, not at the budget's")
    print("currents are positive into the summing node; noise is input-referred at 1 kHz, both sides")
    with pd.option_context("display.width", 250, "display.max_columns", 40):
        print(frame[list(SHOWN)].rename(columns=SHOWN).to_string(index=False, float_format=lambda v: f"{v:.3g}"))
    args.out.mkdir(parents=True, exist_ok=True)
    frame.to_csv(args.out / "summing_node.csv", index=False)
    print(f"wrote {args.out / 'summing_node.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
