"""Input-referred noise of chopamp at 1 kHz summed from the device noise of the noise bench's operating point."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from gilt import bench, sizing, spice
from gilt.amp.check import CHOKE, HELD, HOLD, hold, instances
from gilt.bench.hand import CAPACITANCE, HALF, HandError, half_network
from gilt.lut.build import stack_small_signal
from gilt.netlist.chopamp import design_from_record

FREQUENCY = bench.NOISE_FREQUENCY
OFF_RATIO = 1e3            # an on switch conducts at least this many times its off partner
# a and b terminals of the transmission gates 1 to 4 of the chopper cell
GATES = {"1": ("ap", "bp"), "2": ("an", "bn"), "3": ("ap", "bn"), "4": ("an", "bp")}
BOLTZMANN = 1.380649e-23
CHANNEL = ("gm", "gmb", "gds", "sid", "sfl")
# PSP's cgg leaves out the overlap capacitances, about a tenth of the thick pair's gate capacitance
GATE_CAPACITANCE = ("cgg", "cgsol", "cgdol")
PAIR = CHANNEL + GATE_CAPACITANCE
GATE = ("sigs", "sigd")
# PSP prints these per end in its own frame, in which source and drain are interchanged when sdint is -1
ENDS = {"drain": {"junction": "sdi", "gate": "sigd"}, "source": {"junction": "ssi", "gate": "sigs"}}
SWITCHED = CHANNEL + ("sdint", "sdi", "ssi")
ELEMENT = HALF + ("sid", "sfl", "sdi", "ssi", "sigd", "sigs") + CAPACITANCE["drain"] + CAPACITANCE["source"]
SWITCH = ("gds", "sid", "sfl")
NOISY = "noisy=0" not in " ".join(hold())   # whether the benches' holds carry thermal noise
STACK_KEYS = ("gm", "gds", "gmb", "sid", "sfl", "ids", "cgg", "cgs", "cgd", "ige", "vdss")


class NoiseCalcError(RuntimeError):
    """An operating point from which the noise cannot be computed."""


def read(log):
    """Printed values of an ngspice log, of which there must be some."""
    try:
        values = spice.printed(log)
    except spice.SpiceError as error:
        raise NoiseCalcError(str(error)) from None
    if not values:
        raise NoiseCalcError(f"{log} holds no printed value")
    return values


class Circuit:
    """The nets, devices and probes of the design that the calculation uses."""

    def __init__(self, design, switches):
        self.design = design
        try:
            self.models = {kind: "n" + switches[f"{kind}mos"]["device"] for kind in "np"}
        except (KeyError, TypeError):
            raise NoiseCalcError("the chopper sizes name no nmos and pmos device") from None
        self.segments = {}
        for device, instance in instances(design):
            self.segments.setdefault(device.name, []).append(instance)
        self.pairs = self.role("input pair")
        self.summing = [pair.gate for pair in self.pairs]
        self.choppers = {entry[0]: dict(zip(("ap", "an", "bp", "bn"), entry[1:])) for entry in design.choppers}

    def role(self, role):
        devices = [device for device in self.design.devices if device.role == role]
        if not devices:
            raise NoiseCalcError(f"the design has no {role}")
        return devices

    def probe(self, device, instance, quantity):
        return f"@n.{instance}.n{device.model}[{quantity}]"

    def switch_probe(self, chopper, gate, kind, quantity):
        return f"@n.xdut.x{chopper.lower()}.xm{kind}{gate}.{self.models[kind]}[{quantity}]"

    def capacitor_probes(self, capacitor):
        """The capacitance of every unit, read from the element C1 inside the kit's cap_cmim."""
        suffixes = [""] if capacitor.units == 1 else [f"_{index}" for index in range(capacitor.units)]
        return [f"@c.xdut.x{capacitor.name.lower()}{suffix}.c1[capacitance]" for suffix in suffixes]

    def on_summing_node(self, node):
        """Elements, other devices with a channel terminal on a summing node, and devices with their gate on it.

        An element is a pair of devices in anti-series, each with gate, source and well on one middle node,
        given as (summing half, feedback half).
        """
        channel = [device for device in self.design.devices if node in (device.drain, device.source)]
        elements = []
        for device in [device for device in channel if device.gate == device.source == device.bulk]:
            partners = [other for other in self.design.devices if other is not device and
                        other.gate == other.source == other.bulk == device.gate]
            if device.drain != node or len(partners) != 1 or partners[0].drain == node:
                raise NoiseCalcError(f"{device.name} on {node} is not the summing half of an anti-series element")
            elements.append((device, partners[0]))
        halves = [device for element in elements for device in element]
        gate = [device for device in self.design.devices if device.gate == node]
        return elements, [device for device in channel if device not in halves], gate

    def end_segment(self, device, node):
        """The segment of a device whose end lies on a node, and whether that end is its drain."""
        names = self.segments[device.name]
        return (names[-1], True) if device.drain == node else (names[0], False)

    def capacitor(self, node, role):
        found = [capacitor for capacitor in self.design.capacitors
                 if capacitor.role == role and node in (capacitor.plus, capacitor.minus)]
        if len(found) != 1:
            raise NoiseCalcError(f"{len(found)} capacitors of the role {role} on {node}, not one")
        return found[0]

    def probes(self):
        wanted = []
        for role, quantities in (("input pair", PAIR), ("NMOS cascode", CHANNEL), ("PMOS cascode", CHANNEL),
                                 ("PMOS source", CHANNEL)):
            for device in self.role(role):
                wanted += [self.probe(device, instance, quantity)
                           for instance in self.segments[device.name] for quantity in quantities]
        for node in self.summing:
            elements, channel, gate = self.on_summing_node(node)
            for element in elements:
                wanted += [self.probe(device, instance, quantity) for device in element
                           for instance in self.segments[device.name] for quantity in ELEMENT]
            for device in channel:
                wanted += [self.probe(device, instance, quantity)
                           for instance in self.segments[device.name] for quantity in SWITCHED]
            for device in gate:
                wanted += [self.probe(device, instance, quantity)
                           for instance in self.segments[device.name] for quantity in GATE]
            for role in ("input capacitor", "feedback capacitor"):
                wanted += self.capacitor_probes(self.capacitor(node, role))
        for name in ("CHin", "CHd", "CHp"):
            if name not in self.choppers:
                raise NoiseCalcError(f"the design has no chopper {name}")
            wanted += [self.switch_probe(name, gate, kind, quantity)
                       for gate in GATES for kind in "np" for quantity in SWITCH]
        return list(dict.fromkeys(wanted))


def composite(circuit, values, device, quantities):
    """Small-signal and noise entries of a device, a series stack solved as the tables solve it."""
    names = circuit.segments[device.name]
    rows = [{quantity: abs(values[circuit.probe(device, name, quantity)]) for quantity in quantities}
            for name in names]
    if len(rows) == 1:
        return rows[0]
    # Only the small-signal and noise entries of the stack are used; the rest are filled with zeros
    stacked = stack_small_signal([{key: np.array([row.get(key, 0.0)]) for key in STACK_KEYS} for row in rows])
    result = {key: float(stacked[key][0]) for key in ("gm", "gmb", "gds", "sid", "sfl") if key in quantities}
    for key in set(quantities) - set(result):
        result[key] = sum(row[key] for row in rows)
    return result


def paths(circuit, values, chopper):
    """The conducting path through a static chopper from each a terminal: (b net, resistance, noise in V^2/Hz)."""
    nets = circuit.choppers[chopper]
    gates = {}
    for gate in GATES:
        conductance = sum(abs(values[circuit.switch_probe(chopper, gate, kind, "gds")]) for kind in "np")
        current = sum(abs(values[circuit.switch_probe(chopper, gate, kind, "sid")]) +
                      abs(values[circuit.switch_probe(chopper, gate, kind, "sfl")]) / FREQUENCY for kind in "np")
        gates[gate] = (conductance, current)
    found = {}
    for terminal in ("ap", "an"):
        first, second = [gate for gate, (a, _) in GATES.items() if a == terminal]
        on, off = (first, second) if gates[first][0] >= gates[second][0] else (second, first)
        conductance, current = gates[on]
        if conductance < OFF_RATIO * gates[off][0]:
            raise NoiseCalcError(f"{chopper}: gates {first} and {second} conduct {gates[first][0]:.3g} and "
                                 f"{gates[second][0]:.3g} S, so the chopper is not static")
        found[nets[terminal]] = (nets[GATES[on][1]], 1 / conductance, current / conductance ** 2)
    return found


def through(routes, net, chopper):
    """The a net joined to a b net by a chopper, and the switch resistance between them."""
    for a_net, (b_net, resistance, _) in routes.items():
        if b_net == net:
            return a_net, resistance
    raise NoiseCalcError(f"{chopper} joins nothing to {net}")


def single(devices, test, what):
    found = [device for device in devices if test(device)]
    if len(found) != 1:
        raise NoiseCalcError(f"{len(found)} devices {what}, not one")
    return found[0]


def end(half, terminal, name):
    """PSP's names for the junction and gate noise at a netlist terminal ("drain" or "source")."""
    if half["sdint"] not in (-1, 1):
        raise NoiseCalcError(f"{name} prints sdint {half['sdint']:g}, not -1 or 1")
    if half["sdint"] == 1:
        return ENDS[terminal]
    return ENDS["source" if terminal == "drain" else "drain"]


def element_noise(circuit, values, element, held):
    """Noise current power into the summing node from an anti-series element, and the share of a current
    into its middle node that reaches the summing node.

    Each half is its admittance at FREQUENCY from the operating point, where the capacitances of its nodes
    exceed its conductance, and carries its segments' channel noise in the shares that reach its outer node,
    with the gate and junction noise of that end. `held` is the admittance from the middle node to vcm.
    """
    admittances, noises = [], []
    for device in element:
        half = [{quantity: values[circuit.probe(device, instance, quantity)] for quantity in ELEMENT}
                for instance in circuit.segments[device.name]]
        try:
            admittance, shares = half_network(half, device.name, FREQUENCY)
        except HandError as error:
            raise NoiseCalcError(str(error)) from None
        outer = end(half[-1], "drain", device.name)
        admittances.append(admittance)
        noises.append(sum(share * (abs(segment["sid"]) + abs(segment["sfl"]) / FREQUENCY)
                          for share, segment in zip(shares, half)) +
                      abs(half[-1][outer["gate"]]) + abs(half[-1][outer["junction"]]))
    summing, feedback = admittances
    middle = abs(summing + feedback + held) ** 2
    return (noises[0] * abs(feedback + held) ** 2 + noises[1] * abs(summing) ** 2) / middle, \
        abs(summing) ** 2 / middle


def terms(values, design, switches, temp):
    """Input-referred power density of each group at FREQUENCY, in V^2/Hz, summed over both halves.

    First-stage noise is referred to the pair's gate and multiplied by the noise gain (Cin + Cfb + Cgate)/Cin.
    The benches' holds (HELD) count as the benches place them, their noise at `temp` in C.
    Left out:
    - the tail with its CMFB part, the folded CMFB and the bias lines, which move both halves alike
    - the second stage, its loads and the nulling resistors, divided by gm1/(2 pi f Cc), 0.3 % of the power
      at tt, 27 C
    - the feedback switches and the feedback reset gates, which lie in series with Cfb and are scaled by Cfb/Cin
    """
    circuit = Circuit(design, switches)
    missing = [name for name in circuit.probes() if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise NoiseCalcError(f"the operating point has no {shown}")
    omega = 2 * math.pi * FREQUENCY
    power = {}

    def add(group, value):
        power[group] = power.get(group, 0.0) + value

    def capacitance(node, role):
        return sum(values[probe] for probe in circuit.capacitor_probes(circuit.capacitor(node, role)))

    # INPUT CHOPPER
    for _, _, noise in paths(circuit, values, "CHin").values():
        add("input chopper", noise)

    # FIRST STAGE
    drains, loads = paths(circuit, values, "CHd"), paths(circuit, values, "CHp")
    for cascode in circuit.role("NMOS cascode"):
        drain, drain_switch = through(drains, cascode.source, "CHd")
        pair = single(circuit.pairs, lambda device: device.drain == drain, f"of the input pair drain {drain}")
        top = single(circuit.role("PMOS cascode"), lambda device: device.drain == cascode.drain,
                     f"of the PMOS cascode on {cascode.drain}")
        source_net, source_switch = through(loads, top.source, "CHp")
        source = single(circuit.role("PMOS source"), lambda device: device.drain == source_net,
                        f"of the PMOS source on {source_net}")
        row = composite(circuit, values, pair, PAIR)
        upper = composite(circuit, values, cascode, CHANNEL)
        lower = composite(circuit, values, top, CHANNEL)
        load = composite(circuit, values, source, CHANNEL)

        # Each cascode passes the current below it and returns its own noise current through the
        # conductance of its source node, the device below in series with the chopper switch
        below = 1 / (1 / row["gds"] + drain_switch)
        load_below = 1 / (1 / load["gds"] + source_switch)
        upper_gain = upper["gm"] + upper["gmb"] + upper["gds"]
        lower_gain = lower["gm"] + lower["gmb"] + lower["gds"]
        passed = upper_gain / (below + upper_gain)
        transconductance = row["gm"] * passed

        node = pair.gate
        total = capacitance(node, "input capacitor") + capacitance(node, "feedback capacitor") + \
            sum(row[name] for name in GATE_CAPACITANCE)
        gain = (total / capacitance(node, "input capacitor")) ** 2
        add("input pair, thermal", gain * row["sid"] / row["gm"] ** 2)
        add("input pair, 1/f", gain * row["sfl"] / FREQUENCY / row["gm"] ** 2)
        add("NMOS cascodes", gain * (upper["sid"] + upper["sfl"] / FREQUENCY) *
            (below / (below + upper_gain)) ** 2 / transconductance ** 2)
        add("PMOS cascodes", gain * (lower["sid"] + lower["sfl"] / FREQUENCY) *
            (load_below / (load_below + lower_gain)) ** 2 / transconductance ** 2)
        add("PMOS sources", gain * (load["sid"] + load["sfl"] / FREQUENCY) *
            (lower_gain / (load_below + lower_gain)) ** 2 / transconductance ** 2)

    # SUMMING NODES
    # A noise current into a summing node is cancelled by an input voltage across Cin, whatever the
    # other capacitances on the node
    def held(node):
        return 1 / complex(HOLD, omega * CHOKE) if node in HELD else 0j

    hold = 4 * BOLTZMANN * (temp + 273.15) if NOISY else 0.0
    for node in circuit.summing:
        scale = 1 / (omega * capacitance(node, "input capacitor")) ** 2
        elements, channel, gate = circuit.on_summing_node(node)
        for device in gate:
            current = sum(abs(values[circuit.probe(device, instance, quantity)])
                          for instance in circuit.segments[device.name] for quantity in GATE)
            add(f"summing node, {device.role} gate current", scale * current)
        for element in elements:
            current, share = element_noise(circuit, values, element, held(element[0].gate))
            add(f"summing node, {element[0].role.split(',')[0]}", scale * current)
            if hold and element[0].gate in HELD:
                add("summing node, hold resistors", scale * hold * held(element[0].gate).real * share)
        for device in channel:
            row = composite(circuit, values, device, CHANNEL)
            instance, at_drain = circuit.end_segment(device, node)
            side = end({"sdint": values[circuit.probe(device, instance, "sdint")]}, "drain" if at_drain else "source",
                       device.name)
            junction = abs(values[circuit.probe(device, instance, side["junction"])])
            add(f"summing node, {device.role}", scale * (row["sid"] + row["sfl"] / FREQUENCY + junction))
        if hold and node in HELD:
            add("summing node, hold resistors", scale * hold * held(node).real)
    return power


def densities(power):
    """Each group and the total in nV/rtHz."""
    figures = {group: math.sqrt(value) * 1e9 for group, value in power.items()}
    figures["total"] = math.sqrt(sum(power.values())) * 1e9
    return figures


def shares(power):
    """Each group's part of the total power, largest first."""
    total = sum(power.values())
    if not total > 0:
        raise NoiseCalcError("the groups sum to no noise")
    return dict(sorted(((group, value / total) for group, value in power.items()), key=lambda item: -item[1]))


def run(context, phase="a", design=None, switches=None):
    """The operating point of the noise bench's deck for a phase, and each group's power density in V^2/Hz."""
    design = design or design_from_record()
    switches = switches or sizing.load(need=("chopper",))["chopper"]
    clock = bench.PHASES[phase]
    circuit = Circuit(design, switches)
    lines = bench.preamble(context, f"gilt chopamp device noise at the operating point, phase {phase}") + \
        bench.supplies(context, clock=clock, inputs=False) + bench.differential_input(context, clock)
    folder = bench.run(context, f"noisecalc_{phase}",
                       lines + bench.control(*bench.state_probe(), *[f"print {probe}" for probe in circuit.probes()]))
    try:
        bench.operating_state(folder, f"the operating point of noisecalc, phase {phase}")
    except bench.BenchError as error:
        raise NoiseCalcError(str(error)) from None
    return terms(read(folder / f"noisecalc_{phase}.log"), design, switches, context.temp)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of chopamp at 1 kHz, summed from the operating point.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--netlist", default=str(bench.ROOT / "build" / "netlist" / "chopamp.spice"))
    parser.add_argument("--out", default="build/noisecalc")
    parser.add_argument("--phase", action="append", choices=list(bench.PHASES))
    args = parser.parse_args(argv)
    context = bench.local(args.corner, args.temp, args.out, netlist=args.netlist)
    for phase in args.phase or list(bench.PHASES):
        try:
            power = run(context, phase)
            parts = shares(power)
        except (NoiseCalcError, bench.BenchError, sizing.SizingError, spice.SpiceError) as error:
            print(f"noisecalc: {error}", file=sys.stderr)
            return 1
        figures = densities(power)
        print(f"phase {phase}, {args.corner}, {args.temp:g} C (nV/rtHz at {FREQUENCY:g} Hz, share of the power)")
        for group, share in parts.items():
            print(f"  {group:<48} {figures[group]:8.2f} {share:8.2%}")
        print(f"  {'total':<48} {figures['total']:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
