import math
import re
from pathlib import Path

import numpy as np

from gilt.amp.budget import capacitance
from gilt.amp.check import instances, parse
from gilt.bench import (FINAL_WINDOW, INPUT_LEVEL, RESET_END_US, SETTLE, STARTUP_TOLERANCE, ZIN_FREQUENCY, control,
                        preamble, raw, run, settled, supplies)
from gilt.bench.measure import at_frequency
from gilt.benchpost.loop import crossover
from gilt.netlist.chopamp import design_from_record

SIDES = {"MRAn": "M1p", "MRAp": "M1n"}  # pseudo-resistor on the gate of each pair device
DIODES = {"MRAn": "MRDn", "MRAp": "MRDp"}
REPLICAS = {"MRAn": "MLRn", "MRAp": "MLRp"}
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


def single(design, name):
    """The one ngspice instance of an unsegmented device."""
    found = [(device, instance) for device, instance in instances(design) if device.name == name]
    if len(found) != 1:
        raise HandError(f"{name} has {len(found)} instances, one is expected")
    return found[0]


def segments(design, name):
    return [(device, instance) for device, instance in instances(design) if device.name == name]


# OPERATING POINT
def op_values(context, clock, probes, name):
    lines = preamble(context, f"gilt chopamp operating point for a hand calculation, clk at {clock}")
    lines += supplies(context, clock=clock) + [settled(context, clock)]
    folder = run(context, name, lines + control("op", *(f"print {item}" for item in probes)))
    return printed(folder, name)


def summing_offset(values, design):
    """Summing-node common mode against vcm in mV, from the output common mode and the pseudo-resistors' drop.

    Each summing node sits one element VDS away from its feedback node, which the closed switches join to an
    output. PSP reports |VDS| only, so the sign comes from the pair's gate current, which the element must
    supply: current into the gate puts the summing node below the output.
    """
    outp, outn, vcm = needed(values, ("v(outp)", "v(outn)", "v(vcm)"), "the operating point")
    drops = []
    for element, pair in SIDES.items():
        device, instance = single(design, element)
        (vds,) = needed(values, [probe(device, instance, "vds")], "the operating point")
        gate, pair_instance = single(design, pair)
        current = sum(needed(values, [probe(gate, pair_instance, item) for item in ("igs", "igd", "igb")],
                             "the operating point"))
        if current == 0:
            raise HandError(f"{pair} draws no gate current, so the sign of the drop on {element} is unknown")
        drops.append(math.copysign(abs(vds), current))
    return ((outp + outn) / 2 - vcm - sum(drops) / len(drops)) * 1e3


def summing_offset_probes(design):
    probes = ["v(outp)", "v(outn)", "v(vcm)"]
    for element, pair in SIDES.items():
        device, instance = single(design, element)
        gate, pair_instance = single(design, pair)
        probes.append(probe(device, instance, "vds"))
        probes += [probe(gate, pair_instance, item) for item in ("igs", "igd", "igb")]
    return probes


def vsum_mv(context, clock=0):
    design = design_from_record()
    return summing_offset(op_values(context, clock, summing_offset_probes(design), f"hand_vsum_{clock}"), design)


# HIGH-PASS CORNER
def element_conductance(values, design, element):
    """Small-signal conductance of one pseudo-resistor seen from the summing node, in S.

    The summing node (drain) is a virtual ground. Source and well ride on the feedback node, and the gate
    follows them through the element's own gate-to-well capacitance and the bias diodes, against the small
    replica capacitance to vrs. Only the fraction of the swing that the gate misses adds gm to gds.
    """
    device, instance = single(design, element)
    gds, gm, cgg, cgd = needed(values, [probe(device, instance, item) for item in ("gds", "gm", "cgg", "cgd")],
                               "the operating point")
    diodes = sum(needed(values, [probe(item, name, "cgg") for item, name in segments(design, DIODES[element])],
                        "the operating point"))
    replica, replica_instance = single(design, REPLICAS[element])
    (held,) = needed(values, [probe(replica, replica_instance, "cgg")], "the operating point")
    riding = cgg - cgd + diodes
    total = riding + cgd + held
    if not (gds > 0 and gm >= 0 and riding > 0 and total > 0):
        raise HandError(f"{element} has a conductance or capacitance that is not positive")
    return gds + (1 - riding / total) * gm


def element_probes(design):
    probes = []
    for element in SIDES:
        device, instance = single(design, element)
        probes += [probe(device, instance, item) for item in ("gds", "gm", "cgg", "cgd")]
        probes += [probe(item, name, "cgg") for item, name in segments(design, DIODES[element])]
        replica, replica_instance = single(design, REPLICAS[element])
        probes.append(probe(replica, replica_instance, "cgg"))
    return probes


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


def highpass_pole(values, design):
    """1 / (2 pi R Cfb) in Hz, with R from the mean conductance of the two pseudo-resistors."""
    conductance = sum(element_conductance(values, design, element) for element in SIDES) / len(SIDES)
    return conductance / (2 * math.pi * capacitance(design, "CFBp"))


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
              "vsense drive inp 0", f"vinn inn 0 {INPUT_LEVEL}", settled(context, clock)]
    name = f"hand_zin_{clock}"
    folder = run(context, name, lines + [".options method=gear"] + control(
        f"tran {step:g} {ZIN_PERIODS * period:g} 0 {step:g}", "write zin.raw time v(inp) i(vsense)"), ("zin.raw",))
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
def pin_load(frequency, admittance, at):
    """Capacitance and resistance to ground of a feedback pin from its admittance, interpolated at `at` Hz."""
    value = at_frequency(frequency, admittance, at)
    conductance, susceptance = value.real, value.imag
    if not (conductance > 0 and susceptance > 0 and math.isfinite(conductance)):
        raise HandError(f"the feedback pin's admittance at {at:g} Hz is {value:g} S, not a lossy capacitance")
    return susceptance / (2 * math.pi * at), 1 / conductance


def open_common_mode(context, clock, name, load=()):
    lines = preamble(context, f"gilt chopamp common-mode open-loop ac, clk at {clock}")
    lines += supplies(context, clock=clock, feedback=False)
    lines += ["xdut vdd 0 inp inn outp outn fbp fbn ibias clk rst vcm chopamp",
              "lp outp fbp 1e12", "ln outn fbn 1e12", "vtp tp 0 dc 0 ac 0.5", "vtn tn 0 dc 0 ac 0.5",
              "ctp tp fbp 1", "ctn tn fbn 1", *load, settled(context, clock)]
    folder = run(context, name, lines + control(
        "ac dec 40 1 1e7", "let ratio = -(v(outp) + v(outn)) / (v(fbp) + v(fbn))",
        "let pin = -(i(vtp) + i(vtn)) / (v(fbp) + v(fbn))", "write loop.raw frequency ratio pin"), ("loop.raw",))
    plot = raw(folder, "loop.raw")[0]
    return plot["frequency"].real, plot


def common_mode_loop(context, clock=0):
    """Common-mode crossover and phase margin from a plain open-loop ac.

    The loop is opened by an inductor and driven through a capacitor, as in the differential open loop.
    The first run takes the feedback pins' admittance at its crossover from the current through the
    capacitors, and the second places it on each output, where the closed loop has it. Without that load
    the crossover lies 1.3 % higher and the margin 2.6 deg higher at tt, 27 C.
    """
    frequency, plot = open_common_mode(context, clock, f"hand_cm_open_{clock}")
    unloaded = crossover(frequency, plot["ratio"])
    pin, resistance = pin_load(frequency, plot["pin"], unloaded.frequency)
    load = [f"cpinp outp 0 {pin:.6g}", f"cpinn outn 0 {pin:.6g}",
            f"rpinp outp 0 {resistance:.6g}", f"rpinn outn 0 {resistance:.6g}"]
    frequency, plot = open_common_mode(context, clock, f"hand_cm_loaded_{clock}", load)
    return crossover(frequency, plot["ratio"])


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
        body += [f"meas tran final{side} avg v(out{side}) from={SETTLE - FINAL_WINDOW:g} to={SETTLE:g}",
                 f"let error{side} = abs(v(out{side}) - final{side})",
                 f"meas tran fall{side} when {band} fall=last", f"meas tran cross{side} when {band} cross=last",
                 f"print fall{side} cross{side}"]
    # Quit before batch mode looks for an analysis, which this deck does not hold, and reports an error
    body.append("quit")
    folder = run(context, "hand_startup", ["* gilt chopamp start-up time by measure"] + control(*body))
    return startup_from(printed(folder, "hand_startup"), release)
