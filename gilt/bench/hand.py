import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from gilt.amp.check import CHOKE, HELD, HOLD, hold, instances, parse
from gilt.bench import (FINAL_WINDOW, INPUT_LEVEL, RESET_END_US, SETTLE, STARTUP_TOLERANCE, ZIN_FREQUENCY, BenchError,
                        control, operating_state, preamble, raw, run, settled, state_probe, supplies)
from gilt.benchpost import PostError
from gilt.benchpost.loop import crossover, loop_gain
from gilt.netlist.chopamp import design_from_record, mos_lines

HALVES = {"MRAp": "MRBp", "MRAn": "MRBn"}  # summing half and feedback half of each anti-series element
HALF = ("sdint", "ctype", "vds", "vgs", "gm", "gds", "gmb", "igs", "igd", "gjs", "gjd")
# PSP's capacitances at each end of a device in its own frame: intrinsic, junction and overlap
CAPACITANCE = {"drain": ("cdd", "cjd", "cgdol"), "source": ("css", "cjs", "cgsol")}
# S; PSP103 places this fixed conductance from drain to source, and no operating-point output includes it
PSP_GMIN = 1e-15
ELEMENT_FREQUENCY = 1e-3   # Hz, where the halves' capacitances admit a few millionths of their conductance
ELEMENT_INDUCTANCE = 1e18  # H, 6e15 ohm at ELEMENT_FREQUENCY
CMFB_SENSING = ("MCS1", "MCS2")     # where the common-mode loop is broken
PINS = {"fbp": "outp", "fbn": "outn"}  # feedback pins and the outputs that the benches join to them
# V; at 1 mV the transient reads 0.8 % above the .ac and at 10 mV seven times higher, because the
# first stage leaves its linear range; 0.1 mV agrees with the .ac within 0.01 %
ZIN_AMPLITUDE = 1e-4
ZIN_PERIODS = 6
ZIN_SKIP = 2               # periods left out while the start of the sine dies away
ZIN_POINTS = 100           # time steps a period


class HandError(RuntimeError):
    """A second calculation that could not be made."""


def needed(values, names, where):
    """The values of `names`, failing on any that is missing or not finite."""
    missing = [name for name in names if name not in values]
    if missing:
        raise HandError(f"{where} printed no {', '.join(missing)}")
    garbled = [name for name in names if not math.isfinite(values[name])]
    if garbled:
        raise HandError(f"{where} printed a value that is not finite for {', '.join(garbled)}")
    return [values[name] for name in names]


def printed(folder, name):
    log = Path(folder) / f"{name}.log"
    if not log.is_file():
        raise HandError(f"{log} is missing")
    return parse(log)


def probe(device, instance, quantity):
    return f"@n.{instance}.n{device.model}[{quantity}]"


# OPERATING POINT
def op_values(context, clock, probes, name):
    """The printed `probes` of an operating point that must be the designed state."""
    lines = preamble(context, f"gilt chopamp operating point for a hand calculation, clk at {clock}")
    lines += supplies(context, clock=clock) + [settled(context, clock), *hold()]
    folder = run(context, name, lines + control(*state_probe(), *(f"print {item}" for item in probes)))
    designed(folder, name)
    return printed(folder, name)


def designed(folder, name, feedback=False):
    """Fail unless the run's operating point is the designed state."""
    try:
        operating_state(folder, f"the operating point of {name}", feedback)
    except BenchError as error:
        raise HandError(str(error)) from None


# THE ELEMENT
def segments(design, name):
    """A device and its ngspice instances, source end first."""
    found = [instance for device, instance in instances(design) if device.name == name]
    if not found:
        raise HandError(f"the design has no {name}")
    return design.device(name), found


def element(design, summing):
    """The two halves of an anti-series element, each as (device, instances), and its summing, middle and
    feedback nodes.

    Each half has gate, source and well on the middle node and its drain on the outer node.
    """
    if summing not in HALVES:
        raise HandError(f"{summing} is not the summing half of an element")
    halves = [segments(design, name) for name in (summing, HALVES[summing])]
    middle = halves[0][0].gate
    for device, _ in halves:
        if not device.gate == device.source == device.bulk == middle:
            raise HandError(f"{device.name} does not have gate, source and well on {middle}")
        if device.drain == middle:
            raise HandError(f"{device.name} has its drain on the middle node {middle}")
    return halves, halves[0][0].drain, middle, halves[1][0].drain


def half_values(values, device, names):
    """The operating-point entries of HALF for each segment of a half, source end first."""
    return [dict(zip(HALF, needed(values, [probe(device, name, item) for item in HALF], "the operating point")))
            for name in names]


def terminal_vds(segment, name):
    """Drain against source at the netlist's terminals, in V.

    PSP prints |VDS| in the frame of the device after any interchange of source and drain (`sdint` -1),
    with the signs of an NMOS (`ctype` -1 for a PMOS).
    """
    if segment["sdint"] not in (-1, 1) or segment["ctype"] not in (-1, 1):
        raise HandError(f"{name} prints sdint {segment['sdint']:g} and ctype {segment['ctype']:g}, not -1 or 1")
    if segment["vds"] < 0:
        raise HandError(f"{name} prints a negative vds")
    return segment["ctype"] * segment["sdint"] * segment["vds"]


def tunnelling(half):
    """The tunnelling conductance to the gate at the frame's drain and source of each segment, in S.

    PSP prints the currents only, whose chords I/V fall short of the slopes as the voltage grows. The
    chords of all ends off the gate are fitted as a + b |V|, the same overlaps lying at every end, and the
    slope a + 2 b |V| is taken; with fewer than two voltages the chord stands.
    """
    ends = [(segment["igd"], segment["vgs"] - segment["vds"]) for segment in half] + \
        [(segment["igs"], segment["vgs"]) for segment in half]
    points = [(abs(voltage), abs(current / voltage)) for current, voltage in ends if abs(voltage) > 1e-9]
    rise = 0.0
    if len({round(voltage, 12) for voltage, _ in points}) > 1:
        rise = np.polyfit([voltage for voltage, _ in points], [value for _, value in points], 1)[0]
    slopes = [abs(current / voltage) + rise * abs(voltage) if abs(voltage) > 1e-9 else 0.0
              for current, voltage in ends]
    return list(zip(slopes[:len(half)], slopes[len(half):]))


def half_network(half, name, frequency=0.0):
    """Admittance in S of one half from its outer node to the middle node, and the share of each segment's
    channel noise current that reaches the outer node when both are held, from a nodal solution of the
    segments' entries. Above zero `frequency` each node also has the capacitance of the segment ends on it
    (PSP's CAPACITANCE entries of each end, in the segment's own frame).

    Gate and well lie on the middle node. In its own frame each segment carries gm, gmb and gds; its derivatives
    also hold the tunnelling to the gate at the frame's drain, which they send to the frame's source, and
    the junction at the netlist drain as a conductance from drain to source. Both are moved to the middle
    node, and the tunnelling at the frame's source, the other junction and PSP_GMIN are added. Against a
    small ac run of a half of one or three segments this held within 0.3 % up to 23 mV a half, and 1.3 %
    at 50 mV.
    """
    count = len(half)
    matrix = np.zeros((count + 1, count + 1), dtype=complex)  # node 0 the middle node, node count the outer node

    def conductance(first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    frames = []
    for index, (segment, (at_frame_drain, at_frame_source)) in enumerate(zip(half, tunnelling(half))):
        terminal_vds(segment, name)
        drain, source = index + 1, index
        frame_drain, frame_source = (drain, source) if segment["sdint"] == 1 else (source, drain)
        frames.append((frame_drain, frame_source))
        channel = segment["gm"] + segment["gmb"] + segment["gds"]
        matrix[frame_drain, frame_drain] += segment["gds"]
        matrix[frame_drain, frame_source] -= channel
        matrix[frame_source, frame_drain] -= segment["gds"]
        matrix[frame_source, frame_source] += channel
        conductance(drain, source, PSP_GMIN)
        matrix[frame_source, frame_drain] += at_frame_drain
        matrix[frame_source, frame_source] += at_frame_source
        junctions = (abs(segment["gjd"]), abs(segment["gjs"]))
        at_drain, at_source = junctions if segment["sdint"] == 1 else junctions[::-1]
        conductance(drain, source, -at_drain)
        matrix[drain, drain] += at_drain
        matrix[source, source] += at_source
        if frequency:
            for node, end in ((frame_drain, "drain"), (frame_source, "source")):
                matrix[node, node] += 2j * math.pi * frequency * sum(segment[item] for item in CAPACITANCE[end])

    # Unit drive on the outer node, then a unit current across each segment with both ends held
    inside = slice(1, count)
    voltages = np.zeros(count + 1, dtype=complex)
    voltages[count] = 1.0
    if count > 1:
        voltages[inside] = np.linalg.solve(matrix[inside, inside], -matrix[inside, count])
    total = complex(matrix[count] @ voltages)
    if not (math.isfinite(abs(total)) and total.real > 0):
        raise HandError(f"{name} has a conductance of {total.real:g} S, which is not positive")
    shares = []
    for frame_drain, frame_source in frames:
        injected = np.zeros(count + 1, dtype=complex)
        injected[frame_drain], injected[frame_source] = -1.0, 1.0
        held = np.zeros(count + 1, dtype=complex)
        if count > 1:
            held[inside] = np.linalg.solve(matrix[inside, inside], injected[inside])
        shares.append(abs(injected[count] - matrix[count] @ held) ** 2)
    return (total if frequency else total.real), shares


def half_conductance(half, name):
    """Small-signal conductance in S of one half seen from its outer node, the middle node held."""
    return half_network(half, name)[0]


def summing_offset(values, design):
    """Summing-node common mode against vcm in mV, from the output common mode and the elements' drop.

    Each summing node sits one element away from its feedback node, which the closed switches join to an
    output, and the drop across the element is that of its feedback half less that of its summing half,
    each the sum over its segments.
    """
    outp, outn, vcm = needed(values, ("v(outp)", "v(outn)", "v(vcm)"), "the operating point")
    drops = []
    for summing in HALVES:
        halves, *_ = element(design, summing)
        outer, inner = [sum(terminal_vds(segment, device.name) for segment in half_values(values, device, names))
                        for device, names in reversed(halves)]
        drops.append(outer - inner)
    return ((outp + outn) / 2 - vcm - sum(drops) / len(drops)) * 1e3


def summing_offset_probes(design):
    return ["v(outp)", "v(outn)", "v(vcm)"] + element_probes(design)


def vsum_mv(context, clock=0):
    design = design_from_record()
    return summing_offset(op_values(context, clock, summing_offset_probes(design), f"hand_vsum_{clock}"), design)


# HIGH-PASS CORNER
def held(node, frequency):
    """Admittance in S of the benches' hold on a node (HOLD and CHOKE in series), or none.

    The benches place it across the pseudo-resistor, from the node to the element's feedback node.
    """
    return 1 / complex(HOLD, 2 * math.pi * frequency * CHOKE) if node in HELD else 0j


def element_admittance(values, design, summing, frequency, holds=True):
    """Transfer admittance in S of one element from its feedback node to its summing node at `frequency`.

    The halves are in series. The benches' hold from the middle node to the feedback node lies across the
    feedback half, and the one from the summing node to the feedback node across the whole element. The
    halves' capacitances are left out: below 1 Hz they admit less than 1 % of their conductance.
    """
    halves, node, middle, _ = element(design, summing)
    inner, outer = [half_conductance(half_values(values, device, names), device.name) for device, names in halves]
    across = held(middle, frequency) if holds else 0
    return inner * (outer + across) / (inner + outer + across) + (held(node, frequency) if holds else 0)


def element_conductance(values, design, summing):
    """Conductance in S of one element at the high-pass pole that its halves alone give.

    The chokes of the benches' holds open them above a few uHz, so the pole is found without the hold and
    the hold's share is then taken at that frequency.
    """
    pole = element_admittance(values, design, summing, 0.0, holds=False).real / \
        (2 * math.pi * feedback_capacitor(design, summing).value)
    return element_admittance(values, design, summing, pole).real


def element_probes(design):
    probes = []
    for summing in HALVES:
        halves, *_ = element(design, summing)
        probes += [probe(device, name, item) for device, names in halves for name in names for item in HALF]
    return probes


def element_node_probes(design, summing):
    _, node, middle, feedback = element(design, summing)
    return [f"v(xdut.{name})" for name in (node, middle, feedback)] + ["v(vcm)"]


def element_alone(context, values, design, summing):
    """Transfer admittance in S of the element alone from a small ac run at ELEMENT_FREQUENCY, its nodes at
    their printed levels, with the benches' holds across the feedback half and the whole element.

    An inductor holds the middle node at its level for the operating point and leaves it free at
    ELEMENT_FREQUENCY.
    """
    halves, summing_node, middle, _ = element(design, summing)
    node, level, feedback, _ = needed(values, element_node_probes(design, summing), "the operating point")
    lines = [f"* gilt element {summing} alone at its printed bias", f".include {context.header}",
             f"vnode node 0 dc {node:.9g} ac 1", f"vfeedback feedback 0 dc {feedback:.9g}",
             f"vlevel level 0 dc {level:.9g}", f"lmiddle level middle {ELEMENT_INDUCTANCE:g}"]
    if middle in HELD:
        lines += [f"rhold middle choke {HOLD:g}", f"lhold choke feedback {CHOKE:g}"]
    if summing_node in HELD:
        lines += [f"rholdnode node chokenode {HOLD:g}", f"lholdnode chokenode feedback {CHOKE:g}"]
    for (device, _), outer in zip(halves, ("node", "feedback")):
        lines += mos_lines(dataclasses.replace(device, drain=outer, gate="middle", source="middle", bulk="middle"))
    name = f"hand_element_{summing}"
    folder = run(context, name, lines + control(f"ac lin 1 {ELEMENT_FREQUENCY:g} {ELEMENT_FREQUENCY:g}",
                                                "print real(i(vfeedback)) imag(i(vfeedback))"))
    real, imaginary = needed(printed(folder, name), ["real(i(vfeedback))", "imag(i(vfeedback))"],
                             "the element's ac run")
    return complex(real, imaginary)


def band_corner(pole, upper):
    """Lower -3 dB frequency, read against the peak, of a high-pass pole and a low-pass pole in cascade.

    `upper` is the measured upper -3 dB frequency, from which the low-pass pole is found. The peak lies
    below the midband by the factor 1 + pole / lowpass, which puts the lower corner about a tenth under
    the pole when the poles are 15 times apart.
    """
    if not (math.isfinite(pole) and math.isfinite(upper) and 0 < pole < upper):
        raise HandError(f"a pole at {pole:g} Hz and an upper corner at {upper:g} Hz give no passband")
    # The corners multiply to pole * lowpass, and their squares add to pole^2 + lowpass^2 + 4 pole lowpass
    k = 1 - (pole / upper) ** 2
    lowpass = (-4 * pole + math.sqrt(16 * pole ** 2 + 4 * k * (upper ** 2 - pole ** 2))) / (2 * k)
    return pole * lowpass / upper


def feedback_capacitor(design, summing):
    """The feedback capacitor that the element of `summing` bridges."""
    _, node, _, feedback = element(design, summing)
    found = [capacitor for capacitor in design.capacitors if {capacitor.plus, capacitor.minus} == {node, feedback}]
    if len(found) != 1:
        raise HandError(f"{len(found)} capacitors join {node} and {feedback}, one is expected")
    return found[0]


def highpass_pole(values, design):
    """1 / (2 pi R Cfb) in Hz, the mean over both sides, each element with the capacitor it bridges."""
    poles = [element_conductance(values, design, summing) / (2 * math.pi * feedback_capacitor(design, summing).value)
             for summing in HALVES]
    return sum(poles) / len(poles)


def fhp_hz(context, clock, upper):
    design = design_from_record()
    values = op_values(context, clock, element_probes(design), f"hand_fhp_{clock}")
    return band_corner(highpass_pole(values, design), upper)


# INPUT IMPEDANCE
def phasor(time, value, frequency, start):
    """Complex amplitude at `frequency` over the whole periods after `start`, with an offset and a drift fitted out."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise HandError("time and value differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise HandError("the record holds a value that is not finite")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise HandError(f"{frequency} Hz is not a frequency")
    periods = math.floor((t[-1] - start) * frequency + 1e-9) if len(t) else 0
    if periods < 1:
        raise HandError(f"the record holds no whole period after {start:g} s")
    window = (t >= start) & (t <= start + periods / frequency)
    if np.count_nonzero(window) < 8 * periods:
        raise HandError("the record holds too few samples a period")
    t, v = t[window], v[window]
    angle = 2 * math.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), t - t[0], np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    return complex(coefficients[2], -coefficients[3])


def zin(context, clock=0):
    """Impedance of inp to ground at ZIN_FREQUENCY from a small sine in a transient, in ohm (complex).

    The current is taken through a sense source in series with the input, and both phasors are fitted over
    whole periods once the start of the sine has died away.
    """
    period = 1 / ZIN_FREQUENCY
    step = period / ZIN_POINTS
    lines = preamble(context, f"gilt chopamp input impedance by transient, clk at {clock}")
    lines += supplies(context, clock=clock, inputs=False)
    lines += [f"vinp drive 0 dc {INPUT_LEVEL} sin({INPUT_LEVEL} {ZIN_AMPLITUDE:g} {ZIN_FREQUENCY:g})",
              "vsense drive inp 0", f"vinn inn 0 {INPUT_LEVEL}", settled(context, clock), *hold()]
    name = f"hand_zin_{clock}"
    folder = run(context, name, lines + [".options method=gear"] + control(
        *state_probe(), f"tran {step:g} {ZIN_PERIODS * period:g} 0 {step:g}", "write zin.raw time v(inp) i(vsense)"),
        ("zin.raw",))
    designed(folder, name)
    plot = raw(folder, "zin.raw")[0]
    for vector in ("time", "v(inp)", "i(vsense)"):
        if vector not in plot:
            raise HandError(f"{folder / 'zin.raw'} holds no {vector}")
    time = plot["time"].real
    start = ZIN_SKIP * period
    current = phasor(time, plot["i(vsense)"].real, ZIN_FREQUENCY, start)
    if current == 0:
        raise HandError("no current flows into inp")
    return phasor(time, plot["v(inp)"].real, ZIN_FREQUENCY, start) / current


# COMMON-MODE LOOP
def broken_sensing(context, design, injection):
    """The context of a netlist copy in which the gates of the CMFB_SENSING devices have their own nodes, each
    joined to its feedback pin by a voltage source and fed by a current source, of which the `injection` ones
    carry the ac, and the pins' outputs by gate."""
    text = Path(context.netlist).read_text()
    outputs = {}
    for name in CMFB_SENSING:
        try:
            device = design.device(name)
        except KeyError:
            raise HandError(f"the design has no {name}") from None
        if device.gate not in PINS:
            raise HandError(f"{name} senses {device.gate}, not a feedback pin")
        outputs[device.gate] = PINS[device.gate]
        for old, new in zip(mos_lines(device), mos_lines(dataclasses.replace(device, gate=f"{device.gate}_break"))):
            if text.count(old + "\n") != 1:
                raise HandError(f"{context.netlist} does not hold the line '{old}' once")
            text = text.replace(old + "\n", new + "\n")
    if sorted(outputs) != sorted(PINS):
        raise HandError(f"{', '.join(CMFB_SENSING)} do not sense both feedback pins")
    voltage, current = ("ac 1", "") if injection == "voltage" else ("", "ac 1")
    sources = [line for pin in outputs for line in (f"vbreak{pin} {pin}_break {pin} dc 0 {voltage}",
                                                    f"ibreak{pin} 0 {pin}_break dc 0 {current}")]
    if text.count(".ends chopamp") != 1:
        raise HandError(f"{context.netlist} does not end chopamp once")
    text = text.replace(".ends chopamp", "\n".join(sources) + "\n.ends chopamp")
    netlist = context.folder / "hand_cm_netlists" / f"{injection}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    return dataclasses.replace(context, netlist=netlist), outputs


def common_mode_loop(context, clock=0):
    """Common-mode crossover and phase margin by double injection at the gates of the CMFB's sensing devices.

    The loop bench injects between the outputs and the feedback pins, whose load also holds the feedback
    network; this breaks the loop inside the block, after the pins. A plain open loop at the pins, loaded
    with their admittance, missed the loop bench's crossover by 3 to 17 %, and a double injection at the
    tail part of the CMFB mirror by 5 %, as that device's gate-drain capacitance closes a second loop.
    """
    design = design_from_record()
    ratios = {}
    for injection in ("voltage", "current"):
        broken, outputs = broken_sensing(context, design, injection)
        name = f"hand_cm_{injection}_{clock}"
        lines = preamble(broken, f"gilt chopamp common-mode loop gain at the CMFB inputs, {injection} injection, "
                                 f"clk at {clock}")
        lines += supplies(context, clock=clock) + [settled(context, clock), *hold()]
        if injection == "voltage":
            ratio = "let ratio = -({}) / ({})".format(" + ".join(f"v({output})" for output in outputs.values()),
                                                      " + ".join(f"v(xdut.{pin}_break)" for pin in outputs))
        else:
            returned = " + ".join(f"i(v.xdut.vbreak{pin})" for pin in outputs)
            ratio = f"let ratio = ({returned}) / ({len(outputs)} - ({returned}))"
        folder = run(context, name, lines + control(*state_probe(), "ac dec 40 1 1e7", ratio,
                                                    "write loop.raw frequency ratio"), ("loop.raw",))
        designed(folder, name)
        plot = raw(folder, "loop.raw")[0]
        ratios[injection] = plot["ratio"]
    try:
        return crossover(plot["frequency"].real, loop_gain(ratios["voltage"], ratios["current"]))
    except PostError as error:
        raise HandError(f"common-mode loop at the CMFB inputs, clk at {clock}: {error}") from None


# START-UP
def last_attempt(folder, name):
    """The run folder of the attempt of a laddered run that completed, which is the last one made."""
    attempts = {}
    for path in Path(folder).glob(f"{name}_*"):
        match = re.fullmatch(rf"{re.escape(name)}_(\d+)", path.name)
        if match and path.is_dir():
            attempts[int(match.group(1))] = path
    if not attempts:
        raise HandError(f"{folder} holds no run of {name}")
    return attempts[max(attempts)]


def startup_from(values, release):
    """Start-up time in us from the printed measures of both outputs: the later output counts.

    Each output's last fall through the band must also be its last crossing, or it leaves the band again.
    """
    times = []
    for side in ("p", "n"):
        fall, cross = needed(values, (f"fall{side}", f"cross{side}"), "the measure")
        if not math.isclose(fall, cross, rel_tol=0, abs_tol=1e-12):
            raise HandError(f"out{side} leaves the band again at {cross * 1e6:.1f} us, after settling at "
                            f"{fall * 1e6:.1f} us")
        if fall < release:
            raise HandError(f"out{side} settles at {fall * 1e6:.1f} us, before the release at {release * 1e6:g} us")
        times.append(fall)
    return (max(times) - release) * 1e6


def startup_us(context, waveform):
    """Start-up time in us from ngspice's own measures on a start-up bench's waveform."""
    waveform = Path(waveform).resolve()
    if not waveform.is_file():
        raise HandError(f"the waveform {waveform} is missing")
    release = RESET_END_US * 1e-6
    body = [f"load {waveform}"]
    for side in ("p", "n"):
        band = f"error{side}={STARTUP_TOLERANCE:g} td={release:g}"
        # An output that never leaves the band after the release settles at the release; ngspice finds no
        # crossing there and reports an error, so the crossings are measured only past the band
        body += [f"meas tran final{side} avg v(out{side}) from={SETTLE - FINAL_WINDOW:g} to={SETTLE:g}",
                 f"let error{side} = abs(v(out{side}) - final{side})",
                 f"meas tran peak{side} max error{side} from={release:g} to={SETTLE:g}",
                 f"if peak{side} > {STARTUP_TOLERANCE:g}",
                 f"meas tran fall{side} when {band} fall=last", f"meas tran cross{side} when {band} cross=last",
                 "else", f"let fall{side} = {release:g}", f"let cross{side} = {release:g}", "end",
                 f"print fall{side} cross{side}"]
    # Quit before batch mode looks for an analysis, which this deck does not hold, and reports an error
    body.append("quit")
    folder = run(context, "hand_startup", ["* gilt chopamp start-up time by measure"] + control(*body))
    return startup_from(printed(folder, "hand_startup"), release)
