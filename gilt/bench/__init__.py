"""Testbenches of chopamp, run by signoff at every corner or locally: python -m gilt.bench NAME."""

import hashlib
import inspect
import math
import os
import re
import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gilt import spice
from gilt.amp.check import NODES, TRANSIENT_CHOKE, hold, instances, margins_of, nodeset, parse
from gilt.benchpost import PostError
from gilt.benchpost.chop import peak_to_peak, sine_amplitude, whole_periods, window_average
from gilt.benchpost.loop import crossover, loop_gain
from gilt.bench.measure import MeasureError, at_frequency, passband, settle_time, smallest_margin
from gilt.netlist.chopamp import design_from_record

ROOT = Path(__file__).resolve().parents[2]
IBIAS = 45e-9
INPUT_LEVEL = 0.35         # V, DC level of the inputs
LOAD = "1p"
ZIN_FREQUENCY = 1e4
# Hz. The pseudo-resistors reach 1e13 ohm and more when cold, which puts the high-pass corner near
# 0.1 Hz, so the sweep starts three decades lower.
AC_START = 1e-4
NOISE_FREQUENCY = 1e3
PHASES = {"a": 0, "b": 1}  # clk held low, then high
SETTLE = 5e-3
# us; the ramped supply holds rst high until 1000 us and releases it by here. The replica's 45 nA charges
# vcm with both summing nodes on it, about 33 pF, and reaches 0.82 V only after 600 us at ss, 0 C. Written
# in us in the deck: with the first design the same instants written in s moved the settled state at
# fs, 0 C to another wrong DC state (design review R16)
RESET_END_US = 1010
FINAL_TOLERANCE = 0.04     # V, outputs, summing nodes and feedback pins against vcm (the node limit of ampcheck)
STARTUP_TOLERANCE = 1e-3   # V, band about each output's final value
RELEASE_TOLERANCE = 5e-3   # V, summing nodes against vcm as reset is released
RELEASE_EDGE = 10e-6       # s, the falling edge of rst that ends at RESET_END_US
FINAL_WINDOW = 0.5e-3      # s at the end of the start-up record that gives the final state
CHOP = 10e3
CHOP_EDGE = 100e-9        # s; 10 ns and 50 ns edges stop mismatch samples on a time step at node ibias
# Settings tried in order when a chopped run stops on a time step (design review R25): a shunt
# capacitance from every node to ground, and a divisor of the maximum time step. 1 and 10 fF lie far
# below the node capacitances of the layout; 100 fF, the last resort, is about a fifth of the first
# stage's output node. Each run prints the settings that completed.
LADDER = ((1e-15, 1), (1e-15, 2), (1e-14, 1), (1e-14, 2), (1e-13, 1))
RELEASE = 25e-6            # s of reset with the clock running, ending mid-way through the first half period
CHOP_SETTLE = 10           # periods before the averaging window
CHOP_AVERAGE = 10          # periods averaged, and again for the settling figure
SINE = 500.0
SINE_AMPLITUDE = 1e-3
SINE_STEP = 0.5e-6         # s; at 1 us the sine run stops on a time step at node ibias (tt, 27 C, 0.65 to 2.5 ms)
STATE = ("v(vcm)", "v(outp)", "v(outn)", "v(xdut.sp)", "v(xdut.sn)")
FEEDBACK = ("v(fbp)", "v(fbn)")
# ngspice falls back to a short transient when .op does not converge and gives no error when it ends,
# although that transient ends on no DC solution. Its notes of the fallback and of a failed .op void the point.
FALLBACK = re.compile(r"transient op|operating point could not be simulated|simulation\(s\) aborted|"
                      r"dc solution failed|timestep too small", re.IGNORECASE)
ROUTE = re.compile(r"((?:\w+ )?(?:gmin|source) stepping) completed", re.IGNORECASE)


class BenchError(RuntimeError):
    """A bench that could not make its figures."""


@dataclass
class Context:
    corner: str
    temp: float
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def from_environment():
    """The corner, models and netlist that signoff hands a command bench."""
    try:
        return Context(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                       float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise BenchError(f"signoff did not set {error}") from None


def local(corner, temp, folder, netlist=ROOT / "build" / "netlist" / "chopamp.spice", seed=None):
    """The same context for a run outside signoff, with the kit's corner libraries.

    With a seed, the MOS libraries carry mismatch and ngspice draws it from that seed.
    """
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    capacitors = {"ss": "cap_wcs", "ff": "cap_bcs"}.get(corner, "cap_typ")
    mos = f"mos_{corner}" if seed is None else f"mos_{corner}_mismatch"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner} temp={temp}", f".lib {models}/cornerMOSlv.lib {mos}",
                                 f".lib {models}/cornerMOShv.lib {mos}",
                                 f".lib {models}/cornerCAP.lib {capacitors}", f".temp {temp}",
                                 *([] if seed is None else [f".option seed={seed}"]),
                                 ".param vdd=1.2"]) + "\n")
    return Context(corner, temp, 1.2, header, Path(netlist).resolve(), folder)


def preamble(context, title):
    return [f"* {title}", f".include {context.header}", f".include {context.netlist}"]


def supplies(context, *, ramp=False, clock=0, feedback=True, inputs=True):
    """Supply, bias, clock and loads; the feedback pins are joined to the outputs unless told not to."""
    vdd = context.vdd
    if ramp:
        lines = [f"vdd vdd 0 pwl(0 0 20u {vdd})", f"ib vdd ibias pwl(0 0 20u {IBIAS})",
                 f"vrst rst 0 pwl(0 0 20u {vdd} {RESET_END_US - RELEASE_EDGE * 1e6:g}u {vdd} {RESET_END_US:g}u 0)"]
    else:
        lines = [f"vdd vdd 0 {vdd}", f"ib vdd ibias {IBIAS}", "vrst rst 0 0"]
    lines += [f"vclk clk 0 {clock * vdd}", f"cl1 outp 0 {LOAD}", f"cl2 outn 0 {LOAD}"]
    if inputs:
        lines += [f"vinp inp 0 {INPUT_LEVEL}", f"vinn inn 0 {INPUT_LEVEL}"]
    if feedback:
        lines += ["xdut vdd 0 inp inn outp outn outp outn ibias clk rst vcm chopamp"]
    return lines


def differential_input(context, clock):
    """An AC source across the inputs, their DC level, and the settled state of the clock phase."""
    return [f"vin inp inn dc 0 ac 1", f"vcmi inn 0 {INPUT_LEVEL}", settled(context, clock), *hold()]


def control(*body):
    return [".options gmin=1e-15", ".control", "set num_threads=1", "set filetype=binary", *body, ".endc", ".end"]


def nominal_header(context):
    """The point's header without mismatch and seed: the libraries' sections of the same corner."""
    header = "\n".join(line for line in context.header.read_text().splitlines()
                       if not line.startswith(("*", ".option seed")))
    return header.replace("_mismatch", "") + "\n"


def nominal(context, name):
    """The context of the point without mismatch, its header written as `name` in the run folder."""
    path = context.folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(nominal_header(context))
    return dataclasses.replace(context, header=path)


def attempt_deck(lines, tran, write, cshunt, divide):
    """The whole deck of one attempt of `stopping`."""
    options = ".options method=gear" + (f" cshunt={cshunt:g}" if cshunt else "")
    return lines + [options] + control(tran(divide), write)


def stopping(context, name, lines, tran, write, output, ladder):
    """Run a transient deck, and run it again with the next settings of `ladder` while it stops on a time step.

    `tran` makes the tran line from a step divisor. Any other failure, or the last settings failing,
    raises. Returns the run folder and the settings that completed.
    """
    for attempt, (cshunt, divide) in enumerate(ladder, start=1):
        settings = f"cshunt={cshunt:g}, step divided by {divide}"
        try:
            folder = run(context, f"{name}_{attempt}", attempt_deck(lines, tran, write, cshunt, divide), (output,))
        except spice.SpiceError as error:
            if spice.stopped(error) and attempt < len(ladder):
                continue
            raise
        return folder, settings


def settle_tran(divide):
    return f"tran {1e-6 / divide:g} {SETTLE:g} uic"


def expanded(lines):
    """Deck lines with every .include and .lib file read in, one level deep, so that paths drop out."""
    text = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".lib") and len(fields) > 1:
            path = Path(fields[1].strip("'\""))
            if not path.is_file():
                raise BenchError(f"the deck names {path}, which does not exist")
            text += [" ".join([fields[0]] + fields[2:]), path.read_text(errors="replace")]
        else:
            text.append(line)
    return text


def settle_key(lines, ladder):
    """Hash of everything that makes the settled state.

    That is every attempt's deck with its files read in, the kit's ngspice files (.spiceinit, model
    libraries, OSDI models) and the code that turns the transient into a .nodeset line.
    Comment lines are left out: signoff heads each bench's netlist with the bench's name, and the benches
    of one point must share its state.
    """
    digest = hashlib.sha1()
    for cshunt, divide in ladder:
        deck = attempt_deck(lines, settle_tran, "write settle.raw", cshunt, divide)
        text = "\n".join(expanded(deck)).splitlines()
        digest.update("\n".join(line for line in text if not line.startswith("*")).encode())
    kit = spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice"
    for path in sorted(item for item in kit.rglob("*") if item.is_file()):
        digest.update(str(path.relative_to(kit)).encode() + path.read_bytes())
    digest.update(inspect.getsource(nodeset).encode())
    return digest.hexdigest()[:16]


def settled(context, clock):
    """A .nodeset line from a transient settled after reset, cached for the other benches of the point.

    The transient runs without mismatch, so the mismatch samples of one point share one state,
    whichever sample computes it. It only starts their own solution, which then moves to their own
    offsets.
    """
    deck = preamble(nominal(context, f"settle_{clock}_header.spice"), f"gilt chopamp settling from reset, clk at {clock}") + \
        supplies(context, ramp=True, clock=clock)
    # The first try adds no shunt capacitance; the ladder follows for runs that stop on a time step
    ladder = ((0, 1),) + LADDER
    cache = ROOT / "build" / "settle" / f"{settle_key(deck, ladder)}.nodeset"
    if cache.is_file():
        return cache.read_text()
    folder, _ = stopping(context, f"settle_{clock}", deck, settle_tran, "write settle.raw", "settle.raw", ladder)
    line = nodeset(folder / "settle.raw")
    cache.parent.mkdir(parents=True, exist_ok=True)
    temporary = cache.with_suffix(f".{os.getpid()}")
    temporary.write_text(line)
    temporary.replace(cache)
    return line


def run(context, name, lines, outputs=()):
    return spice.run(spice.Job(context.folder / name, "\n".join(lines) + "\n", outputs, f"{name}.sp"))


def raw(folder, name):
    return spice.read_raw(folder / name)


# THE DESIGNED STATE
def designed_state(state, subject="the end of the start-up", feedback=False):
    """Fail unless `state` is the designed DC state, and return a note that gives it.

    `state` maps the nodes of STATE, and with `feedback` those of FEEDBACK, to volts. In the designed
    state the outputs, the summing nodes and the feedback pins sit at vcm, each pair balanced. The second
    DC state, with the outputs at ground, settles as quietly and solves as readily as the designed one.
    """
    values = {}
    for name in STATE + (FEEDBACK if feedback else ()):
        try:
            values[name] = float(state[name])
        except KeyError:
            raise BenchError(f"{subject} gives no {name}") from None
        except (TypeError, ValueError):
            raise BenchError(f"{subject} gives {name} = {state[name]!r}, which is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{subject} gives {name} = {values[name]}, which is not a number")
    vcm = values["v(vcm)"]
    pairs = [("output", "v(outp)", "v(outn)"), ("summing-node", "v(xdut.sp)", "v(xdut.sn)")]
    if feedback:
        pairs.append(("feedback-pin", "v(fbp)", "v(fbn)"))
    checks = []
    for what, plus, minus in pairs:
        checks += [(f"{what} common mode against vcm", (values[plus] + values[minus]) / 2 - vcm),
                   ("differential output" if what == "output" else f"{what} difference", values[plus] - values[minus])]
    note = f"{subject}: vcm {vcm * 1e3:.1f} mV, " + ", ".join(f"{what} {value * 1e3:+.1f} mV" for what, value in checks)
    for what, value in checks:
        if not abs(value) <= FINAL_TOLERANCE:
            raise BenchError(f"{subject} is not the designed state: {what} is {value * 1e3:.1f} mV, "
                             f"beyond {FINAL_TOLERANCE * 1e3:g} mV ({note})")
    return note


def operating_state(folder, subject, feedback=False):
    """The state that the run in `folder` printed after its .op, judged by designed_state.

    A log that shows .op failing or falling back to a transient fails, as does a missing or garbled value.
    A point that needed gmin or source stepping is a DC solution, and the note names the stepping.
    """
    log = Path(folder) / f"{Path(folder).name}.log"
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{subject}: the run left no log {log}") from None
    for line in text.splitlines():
        if FALLBACK.search(line):
            raise BenchError(f"{subject} is no DC solution: ngspice reported '{line.strip()}' ({log})")
    route = ROUTE.search(text)
    if route:
        subject += f" (after {route.group(1).lower()})"
    try:
        values = spice.printed(log)
    except spice.SpiceError as error:
        raise BenchError(f"{subject}: {error}") from None
    return designed_state(values, subject, feedback)


def state_probe(feedback=False):
    """Control lines that solve and print the operating point ahead of a small-signal analysis."""
    return ["op", "print " + " ".join(STATE + (FEEDBACK if feedback else ()))]


# BENCHES
def op(context):
    design = design_from_record()
    lines = preamble(context, "gilt chopamp operating point") + supplies(context) + [settled(context, 0), *hold()]
    probes = [f"print {probe}" for probe in NODES.values()] + ["print i(vdd)"]
    for device, instance in instances(design):
        model = "n" + device.model
        probes += [f"print @n.{instance}.{model}[{quantity}]" for quantity in ("vds", "vdss", "ids", "gm")]
    folder = run(context, "op", lines + control(*state_probe(), *probes))
    state = operating_state(folder, "the operating point of op")
    values = parse(folder / "op.log")
    needed = list(NODES.values()) + list(STATE) + ["i(vdd)"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{folder / 'op.log'} printed no {', '.join(missing)}")
    margins = margins_of(values, design)
    device, margin = smallest_margin(margins)
    # The bias source hangs from vdd, so i(vdd) already holds its 45 nA
    return {"idd_ua": -values["i(vdd)"] * 1e6,
            "margin_mv": margin * 1e3,
            "vsum_mv": ((values["v(xdut.sp)"] + values["v(xdut.sn)"]) / 2 - values["v(vcm)"]) * 1e3}, \
        [state, f"smallest margin on {device}"]


def highpass(band, start, phase):
    """The passband, failing when it has no lower -3 dB point in the sweep."""
    if not math.isfinite(band["fhp_hz"]):
        raise BenchError(f"phase {phase}: the gain stays within 3 dB of its peak down to {start:g} Hz, "
                         f"so the high-pass corner is not found")
    return band


def ac(context):
    figures, notes = {}, []
    for phase, clock in PHASES.items():
        lines = preamble(context, f"gilt chopamp closed-loop ac, phase {phase}") + \
            supplies(context, clock=clock, inputs=False) + differential_input(context, clock)
        folder = run(context, f"ac_{phase}", lines + control(
            *state_probe(), f"ac dec 40 {AC_START:g} 1e6", "let gain = v(outp) - v(outn)",
            "write ac.raw frequency gain"), ("ac.raw",))
        notes.append(operating_state(folder, f"the operating point of ac, phase {phase}"))
        plot = raw(folder, "ac.raw")[0]
        band = highpass(passband(plot["frequency"].real, plot["gain"]), plot["frequency"].real[0], phase)
        for name in ("gain_db", "bw_hz", "fhp_hz"):
            figures.setdefault(name, []).append(band[name])
        # One input driven, the other held at its DC level
        lines = preamble(context, f"gilt chopamp input impedance, phase {phase}") + \
            supplies(context, clock=clock, inputs=False) + \
            [f"vinp inp 0 dc {INPUT_LEVEL} ac 1", f"vinn inn 0 {INPUT_LEVEL}", settled(context, clock), *hold()]
        folder = run(context, f"zin_{phase}", lines + control(
            *state_probe(), f"ac lin 1 {ZIN_FREQUENCY:g} {ZIN_FREQUENCY:g}", "let zin = v(inp) / (-i(vinp))",
            "write zin.raw frequency zin"), ("zin.raw",))
        notes.append(operating_state(folder, f"the operating point of zin, phase {phase}"))
        figures.setdefault("zin_mohm", []).append(abs(raw(folder, "zin.raw")[0]["zin"][0]) / 1e6)
        notes.append(f"phase {phase}: peak at {band['peak_hz']:.4g} Hz")
    return figures, notes


def noise(context):
    figures, notes = {}, []
    for phase, clock in PHASES.items():
        lines = preamble(context, f"gilt chopamp input noise, phase {phase}") + \
            supplies(context, clock=clock, inputs=False) + differential_input(context, clock)
        folder = run(context, f"noise_{phase}", lines + control(
            *state_probe(), f"noise v(outp,outn) vin dec 10 {NOISE_FREQUENCY / 10:g} {NOISE_FREQUENCY * 10:g}",
            "setplot noise1", "write noise.raw frequency inoise_spectrum"), ("noise.raw",))
        notes.append(operating_state(folder, f"the operating point of noise, phase {phase}"))
        plot = raw(folder, "noise.raw")[0]
        density = abs(at_frequency(plot["frequency"].real, plot["inoise_spectrum"], NOISE_FREQUENCY))
        figures.setdefault("vn1k_nv", []).append(density * 1e9)
    return figures, notes + ["per-device contributions are not reported: ngspice gives none for the kit's OSDI models"]


def loop(context):
    """Middlebrook double injection at the feedback pins, differential and common mode."""
    figures, notes = {}, []
    for phase, clock in PHASES.items():
        for mode, sign in (("differential", -1), ("common", 1)):
            ratios = {}
            for injection in ("voltage", "current"):
                voltage = "ac 0.5" if injection == "voltage" else ""
                current = "ac 0.5" if injection == "current" else ""
                lines = preamble(context, f"gilt chopamp {mode} loop gain, {injection} injection, phase {phase}")
                lines += supplies(context, clock=clock, feedback=False)
                lines += ["xdut vdd 0 inp inn outp outn fbp fbn ibias clk rst vcm chopamp",
                          f"vxp fbp outp dc 0 {voltage}",
                          f"vxn fbn outn dc 0 {voltage.replace('0.5', str(0.5 * sign)) if voltage else ''}",
                          f"ixp 0 fbp dc 0 {current}",
                          f"ixn 0 fbn dc 0 {current.replace('0.5', str(0.5 * sign)) if current else ''}",
                          settled(context, clock), *hold()]
                if mode == "differential":
                    vy, vx = "v(outp) - v(outn)", "v(fbp) - v(fbn)"
                    iy, ix = "i(vxp) - i(vxn)", "(0.5 - i(vxp)) - (-0.5 - i(vxn))"
                else:
                    vy, vx = "v(outp) + v(outn)", "v(fbp) + v(fbn)"
                    iy, ix = "i(vxp) + i(vxn)", "(0.5 - i(vxp)) + (0.5 - i(vxn))"
                body = state_probe(feedback=True) + ["ac dec 40 1 1e7"]
                if injection == "voltage":
                    body += [f"let ratio = -({vy}) / ({vx})"]
                else:
                    # The injected current splits between the feedback pin (ix) and the output side. i(vx)
                    # flows from the pin towards the output, away from the injection point, so the
                    # return current -i(vx) gives Ti = i(vx) / ix
                    body += [f"let ratio = ({iy}) / ({ix})"]
                body += ["write loop.raw frequency ratio"]
                folder = run(context, f"loop_{mode}_{injection}_{phase}", lines + control(*body), ("loop.raw",))
                notes.append(operating_state(folder, f"the operating point of the {mode} loop, {injection} injection, "
                                                     f"phase {phase}", feedback=True))
                plot = raw(folder, "loop.raw")[0]
                ratios[injection] = plot["ratio"]
                frequency = plot["frequency"].real
            try:
                result = crossover(frequency, loop_gain(ratios["voltage"], ratios["current"]))
            except PostError as error:
                raise BenchError(f"{mode} loop, phase {phase}: {error}") from None
            if mode == "differential":
                figures.setdefault("pm_deg", []).append(result.phase_margin)
                figures.setdefault("ugf_hz", []).append(result.frequency)
            else:
                figures.setdefault("cm_pm_deg", []).append(result.phase_margin)
                notes.append(f"phase {phase}: common-mode crossover at {result.frequency:.4g} Hz")
    return figures, notes


def startup(context):
    """Time from the release of reset until both outputs stay within 1 mV of their final values."""
    lines = preamble(context, "gilt chopamp start-up from a dead supply") + supplies(context, ramp=True)
    # The same deck as the settling transient, with the same ladder when it stops on a time step
    folder, settings = stopping(context, "startup", lines, settle_tran,
                                "write startup.raw time v(outp) v(outn) v(vcm) v(xdut.sp) v(xdut.sn)",
                                "startup.raw", ((0, 1),) + LADDER)
    plot = raw(folder, "startup.raw")[0]
    time = plot["time"].real
    if time[-1] < SETTLE * (1 - 1e-6):
        raise BenchError(f"the start-up record ends at {time[-1] * 1e6:.1f} us, short of {SETTLE * 1e6:g} us")
    release = RESET_END_US * 1e-6
    tail = time >= time[-1] - FINAL_WINDOW
    final = {name: float(np.mean(plot[name].real[tail])) for name in STATE}
    state = designed_state(final)
    offset = reset_level(time, {name: plot[name].real for name in STATE}, release - RELEASE_EDGE)
    worst = 0.0
    for name in ("v(outp)", "v(outn)"):
        worst = max(worst, settle_time(time, plot[name].real, final[name], STARTUP_TOLERANCE, release))
    return {"startup_us": worst * 1e6, "release_mv": offset * 1e3}, \
        [state, f"summing nodes {offset * 1e3:+.2f} mV from vcm as reset is released", f"completed with {settings}"]


def reset_level(time, waves, at):
    """Summing-node common mode against vcm at `at`, failing beyond RELEASE_TOLERANCE.

    A reset that leaves the summing nodes short of vcm releases the pair off its bias, and the
    pseudo-resistors take seconds to bring them back.
    """
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"the start-up record from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us does not hold "
                         f"{at * 1e6:g} us")
    level = {name: float(np.interp(at, time, waves[name])) for name in ("v(vcm)", "v(xdut.sp)", "v(xdut.sn)")}
    offset = (level["v(xdut.sp)"] + level["v(xdut.sn)"]) / 2 - level["v(vcm)"]
    if not abs(offset) <= RELEASE_TOLERANCE:
        raise BenchError(f"the summing nodes are {offset * 1e3:+.1f} mV from vcm as reset is released, beyond "
                         f"{RELEASE_TOLERANCE * 1e3:g} mV")
    return offset


def open_loop(context, clock=0, notes=None):
    """Differential phase margin with the loop opened by an inductor and driven through a capacitor.

    This is the plain open-loop .ac that the double injection is compared with. The inductor keeps the DC
    loop closed, and it ignores the loading of the feedback pins on the outputs, which the injection keeps.
    The state of its operating point is added to `notes` when given.
    """
    lines = preamble(context, "gilt chopamp open-loop ac") + supplies(context, clock=clock, feedback=False)
    lines += ["xdut vdd 0 inp inn outp outn fbp fbn ibias clk rst vcm chopamp",
              "lp outp fbp 1e12", "ln outn fbn 1e12", "vtp tp 0 dc 0 ac 0.5", "vtn tn 0 dc 0 ac -0.5",
              "ctp tp fbp 1", "ctn tn fbn 1", settled(context, clock), *hold()]
    folder = run(context, "open_loop", lines + control(
        *state_probe(feedback=True), "ac dec 40 1 1e7", "let ratio = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))",
        "write loop.raw frequency ratio"), ("loop.raw",))
    state = operating_state(folder, "the operating point of the open loop", feedback=True)
    if notes is not None:
        notes.append(state)
    plot = raw(folder, "loop.raw")[0]
    return crossover(plot["frequency"].real, plot["ratio"])


def chopped(context, source, name, length, step=1e-6, reset=True):
    """A chopped transient that starts from the amplifier's own reset.

    The reset holds the summing nodes on `vcm` and shorts the outputs for RELEASE while the clock
    already runs, so Cfb stores no differential charge and the summing nodes leave the reset equal.
    The settled state only seeds the operating point. Forcing the nodes with .ic instead (uic, or
    the summing nodes and outputs held while the point is solved) left the first stage above the
    supply or the Miller nodes near ground, and the runs stopped on a time step.

    A run that stops on a time step at a clock edge (design review R25) is run again with the next
    settings of LADDER, in order; any other failure, or the last settings failing, fails the bench.
    Without reset, the run starts from the settled phase-A state with its summing nodes as they are,
    for the comparison of the two starts.
    The run holds the summing nodes as the small-signal benches do, with the transient's choke, and
    `final_state` judges its end.
    Returns the time, the differential output and the settings that completed.
    """
    half = 0.5 / CHOP
    lines = preamble(context, f"gilt chopamp chopped transient, {name}") + \
        supplies(context, inputs=False) + source + [settled(context, 0), *hold(TRANSIENT_CHOKE)]
    replaced = ("vclk", "vrst") if reset else ("vclk",)
    lines = [line for line in lines if not line.startswith(replaced)]
    lines += [f"vclk clk 0 pulse(0 {context.vdd} 0 {CHOP_EDGE:g} {CHOP_EDGE:g} {half - CHOP_EDGE:g} {2 * half:g})"]
    if reset:
        lines += [f"vrst rst 0 pwl(0 {context.vdd} {RELEASE:g} {context.vdd} {RELEASE + CHOP_EDGE:g} 0)"]
    folder, settings = stopping(context, name, lines,
                                lambda divide: f"tran {step / divide:g} {length:g} 0 {step / divide:g}",
                                "write chop.raw time v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(vcm)", "chop.raw", LADDER)
    plot = raw(folder, "chop.raw")[0]
    time = plot["time"].real
    final_state(time, {name: plot[name].real for name in STATE}, 2 * half)
    return time, plot["v(outp)"].real - plot["v(outn)"].real, settings


def final_state(time, waves, period):
    """Fail unless the last whole chopper period of a chopped run averages to the designed state.

    A run whose .op fell back to a transient, or that ends in the second DC state, would otherwise give an
    offset near zero.
    """
    if time[-1] - time[0] < period:
        raise BenchError(f"the chopped record is shorter than one chopper period ({period * 1e6:g} us)")
    window = (time[-1] - period, time[-1])
    try:
        state = {name: window_average(time, waves[name], *window) for name in STATE}
    except KeyError as error:
        raise BenchError(f"the chopped record has no {error}") from None
    return designed_state(state, "the end of the chopped run")


def static_gain(context, notes=None):
    """Peak closed-loop gain of the point without mismatch, chopper static in phase A, as the gain row takes it.

    Mismatch spreads the gain by 0.03 dB at 27 C and 0.64 dB at 100 C, but with it the operating
    point of five of 40 samples at tt, 0 C lands in a second DC state with a gain of -23 dB, even
    when seeded from the sample's own chopped state. The state of its operating point is added to `notes`
    when given.
    """
    lines = preamble(nominal(context, "static_gain_header.spice"), "gilt chopamp static gain") + \
        supplies(context, inputs=False) + differential_input(context, 0)
    folder = run(context, "static_gain", lines + control(
        *state_probe(), "ac dec 20 1 100k", "let gain = v(outp) - v(outn)", "write gain.raw frequency gain"),
        ("gain.raw",))
    state = operating_state(folder, "the operating point of the static gain")
    if notes is not None:
        notes.append(state)
    return float(np.max(np.abs(raw(folder, "gain.raw")[0]["gain"])))


def chop(context, reset=True, dc=0.0):
    """Residual offset, its settling and the ripple of the chopped amplifier.

    The inputs are shorted unless `dc` gives a differential DC input in V, split evenly about their level.
    """
    periods = CHOP_SETTLE + 2 * CHOP_AVERAGE
    source = [f"vinp inp 0 {INPUT_LEVEL + dc / 2:.9g}", f"vinn inn 0 {INPUT_LEVEL - dc / 2:.9g}"]
    state = []
    gain = static_gain(context, state)
    time, output, settings = chopped(context, source, "chop", periods / CHOP, reset=reset)
    average = whole_periods(CHOP_SETTLE / CHOP, CHOP_AVERAGE, CHOP)
    later = whole_periods((CHOP_SETTLE + CHOP_AVERAGE) / CHOP, CHOP_AVERAGE, CHOP)
    notes = [f"static gain {20 * math.log10(gain):.3f} dB", *state, f"completed with {settings}"]
    if dc:
        notes.insert(0, f"differential input {dc * 1e6:g} uV")
    return {"offset_uv": window_average(time, output, *average) / gain * 1e6,
            "settle_uv": window_average(time, output, *later) / gain * 1e6,
            "ripple_mvpp": peak_to_peak(time, output, *average) * 1e3}, notes


def chop_gain(context):
    """Gain of a 500 Hz sine through the chopped amplifier, against the static gain."""
    length = CHOP_SETTLE / CHOP + 2 / SINE
    state = []
    gain = static_gain(context, state)
    source = [f"vinp inp 0 dc {INPUT_LEVEL} sin({INPUT_LEVEL} {SINE_AMPLITUDE / 2:g} {SINE:g})",
              f"vinn inn 0 dc {INPUT_LEVEL} sin({INPUT_LEVEL} {-SINE_AMPLITUDE / 2:g} {SINE:g})"]
    time, output, settings = chopped(context, source, "chop_sine", length, SINE_STEP)
    start = CHOP_SETTLE / CHOP
    amplitude = sine_amplitude(time, output, SINE, start, start + 1 / SINE)
    return {"gain_chop_db": 20 * math.log10(amplitude / SINE_AMPLITUDE),
            "gain_db": 20 * math.log10(gain)}, [*state, f"completed with {settings}"]


def chop_phase_a(context):
    """The chop bench started from the settled phase-A state instead of the reset."""
    return chop(context, reset=False)


BENCHES = {"chop": chop, "chop_gain": chop_gain, "chop_phase_a": chop_phase_a, "op": op, "ac": ac, "noise": noise, "loop": loop, "startup": startup}


def report(figures, notes):
    lines = []
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not a number ({value})")
            lines.append(f"{name} = {value:.6g}")
    return lines + [f"* {note}" for note in notes]
