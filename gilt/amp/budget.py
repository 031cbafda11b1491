"""Bias points, headroom, noise, bandwidth and summing-node budgets of chopamp from the lookup tables."""

import math
from dataclasses import dataclass

from gilt.amp import design as amp
from gilt.lut import grid
from gilt.lut.lookup import LUT_DIR, thermal_voltage, lookup

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MARGIN = 0.05             # every device keeps VDSsat plus this
FREQUENCY = 1e3           # noise budget point
CHOP = 10e3
NMOS_AVT = 3.9e-3         # V um, kit mismatch of sg13_lv_nmos threshold (one sigma)
PMOS_NOISE_FACTOR = 1.85  # the kit's PMOS channel noise against 2qI in weak inversion
INPUT_LEVEL = 0.35        # V, DC level of the inputs at the input chopper
ELEMENT_REFERENCE = 40.0  # um, the characterised stack from which the pseudo-resistor is scaled


class BudgetError(RuntimeError):
    """A bias point that the tables cannot give."""


@dataclass
class Point:
    corner: str
    temp: int


def finger(device, point, vds, vsb, *, current=None, vgs=None):
    """One finger of a design device: its table row at a drain current of the whole device or a VGS.

    A squeezed device is looked up at the lowest VDS that the tables cover, so that its margin still shows
    how far it is short.
    """
    vds = clamp(vds, grid.VDS_MIN)
    vsb = clamp(vsb, 0.0, 1.0)
    if current is not None:
        return lookup(device.model, point.corner, point.temp, device.finger_width, device.length, vds, vsb,
                      ids=current / device.fingers, directory=LUT_DIR)
    return lookup(device.model, point.corner, point.temp, device.finger_width, device.length, vds, vsb,
                  vgs=vgs, directory=LUT_DIR)


def diode(device, point, current, vsb=0.0):
    """VGS of a diode-connected device at a current, found with VDS = VGS."""
    vgs = 0.3
    for _ in range(40):
        row = finger(device, point, min(vgs, grid.VMAX), vsb, current=current)
        if abs(row["vgs"] - vgs) < 1e-6:
            break
        vgs = row["vgs"]
    return row


def settle(function, start, what):
    """Fixed point of a node voltage that depends on itself through VSB or VDS."""
    value = start
    for _ in range(60):
        new = function(value)
        if abs(new - value) < 1e-6:
            return new
        value = 0.5 * (value + new)
    raise BudgetError(f"{what} does not settle")


def capacitance(design, name):
    for capacitor in design.capacitors:
        if capacitor.name == name:
            return capacitor.value
    raise BudgetError(f"the design has no capacitor {name}")


def clamp(value, low=0.0, high=grid.VMAX):
    return min(max(value, low), high)


def evaluate(design, point, load_pf=1.0):
    """Every node voltage, margin and budget term at one corner and temperature."""
    d = design.device
    vdd = amp.VDD
    ut = thermal_voltage(point.temp)
    side = amp.SIDE
    out = {"corner": point.corner, "temp": point.temp}

    # BIAS NETWORK
    reference = diode(d("MB0"), point, amp.IBIAS)
    dense = diode(d("MA"), point, d("MA").current)["vgs"]
    vbp = vdd - diode(d("MPB"), point, d("MPB").current)["vgs"]
    vrs = settle(lambda v: clamp(dense - finger(d("MBV"), point, clamp(vbp - v, grid.VDS_MIN), v,
                                                current=d("MBV").current)["vgs"]), 0.2, "the tail level")
    vcm = vrs + diode(d("MRP"), point, amp.UNIT, vsb=vrs)["vgs"]
    vnc = vrs + diode(d("MNCD"), point, amp.UNIT, vsb=vrs)["vgs"]
    vbpc = vdd - diode(d("MPD"), point, amp.UNIT)["vgs"]
    out.update(vbn=reference["vgs"], vrs=vrs, vcm=vcm, vnc=vnc, vbpc=vbpc)

    # SECOND STAGE SETS THE FIRST-STAGE OUTPUT
    stage2 = d("M2p")
    stage2_current = amp.STAGE2_UNITS * amp.UNIT
    row2 = finger(stage2, point, vdd - vcm, 0.0, current=stage2_current)
    o1 = vdd - row2["vgs"]

    # SUMMING NODE AND PAIR
    # The thick-oxide pair draws femtoamperes, so the summing nodes sit at the feedback level, vcm
    pair = d("M1p")
    vsum = vcm

    def tail_of(v_tail):
        row = finger(pair, point, clamp(vnc - 0.15 - v_tail, 0.05), clamp(v_tail, 0.0, 1.0), current=side)
        return clamp(vsum - row["vgs"], 0.0, 1.0)

    v_tail = settle(tail_of, 0.2, "the tail node")
    cascode = d("MNCp")
    v_d1 = settle(lambda v: clamp(vnc - finger(cascode, point, clamp(o1 - v, 0.05), clamp(v, 0, 1.0),
                                                current=side)["vgs"]), 0.4, "the pair drain")
    gate_current = finger(pair, point, v_d1 - v_tail, v_tail, current=side)["ig"] * pair.fingers
    pcascode = d("MPCp")
    q = settle(lambda v: clamp(vbpc + finger(pcascode, point, clamp(v - o1, 0.05), clamp(vdd - v, 0, 1.0),
                                              current=side)["vgs"]), 0.9, "the PMOS cascode source")

    rows = {
        "MT": finger(d("MT"), point, v_tail, 0.0, current=d("MT").current),
        "M1p": finger(pair, point, v_d1 - v_tail, v_tail, current=side),
        "MNCp": finger(cascode, point, o1 - v_d1, v_d1, current=side),
        "MPCp": finger(pcascode, point, q - o1, vdd - q, current=side),
        "MPFp": finger(d("MPFp"), point, vdd - q, 0.0, current=d("MPFp").current),
        "MTX": finger(d("MTX"), point, v_tail, 0.0, current=d("MTX").current),
        "M2p": row2,
        "MLp": finger(d("MLp"), point, vcm, 0.0, current=stage2_current),
    }
    # The CMFB's NMOS pairs share one tail node under vcm
    v_ct = settle(lambda v: clamp(vcm - finger(d("MCR1"), point, 0.3, v, current=d("MCR1").current)["vgs"]),
                  0.4, "the CMFB tail node")
    rows["MCT"] = finger(d("MCT"), point, v_ct, 0.0, current=d("MCT").current)

    out["bias"] = {
        "MT": (v_tail, 0.0), "MTX": (v_tail, 0.0), "M1p": (v_d1 - v_tail, v_tail), "MNCp": (o1 - v_d1, v_d1),
        "MPCp": (q - o1, vdd - q), "MPFp": (vdd - q, 0.0), "M2p": (vdd - vcm, 0.0), "MLp": (vcm, 0.0),
        "MCT": (v_ct, 0.0)}

    # HEADROOM
    margins = {
        "MT": v_tail - rows["MT"]["vdss"],
        "MTX": v_tail - rows["MTX"]["vdss"],
        "M1p": (v_d1 - v_tail) - rows["M1p"]["vdss"],
        "MNCp": (o1 - v_d1) - rows["MNCp"]["vdss"],
        "MPCp": (q - o1) - rows["MPCp"]["vdss"],
        "MPFp": (vdd - q) - rows["MPFp"]["vdss"],
        "M2p": (vdd - vcm) - row2["vdss"],
        "MLp": vcm - rows["MLp"]["vdss"],
        "MCT": v_ct - rows["MCT"]["vdss"],
    }
    out["margin_mv"] = 1e3 * min(margins.values())
    out.update(vtail=v_tail, vsum=vsum, vd1=v_d1, o1=o1, q=q, vct=v_ct,
               window_low=v_d1 + rows["MNCp"]["vdss"] + MARGIN, window_high=q - rows["MPCp"]["vdss"] - MARGIN)
    out["margins"] = margins
    out["worst_device"] = min(margins, key=margins.get)

    # NOISE AT 1 kHz, CHOPPER STATIC, INPUT-REFERRED
    gm1 = rows["M1p"]["gm"] * pair.fingers
    kt = BOLTZMANN * (point.temp + 273.15)

    def density(name, count):
        row = rows[name]
        return count * (row["sid"] + row["sfl"] / FREQUENCY) / gm1 ** 2

    terms = {
        "input pair": 2 * density("M1p", pair.fingers),
        "PMOS sources": 2 * density("MPFp", d("MPFp").fingers),
        "NMOS cascodes": 2 * density("MNCp", cascode.fingers) * (rows["M1p"]["gds"] * pair.fingers
                                                                   / (rows["MNCp"]["gm"] * cascode.fingers)) ** 2,
        "PMOS cascodes": 2 * density("MPCp", pcascode.fingers) * (
            (rows["MPFp"]["gds"] * d("MPFp").fingers) / (rows["MPCp"]["gm"] * pcascode.fingers)) ** 2,
    }
    level = INPUT_LEVEL
    switch = lookup("sg13_lv_nmos", point.corner, point.temp, 1.0, 0.13, 0.0, clamp(level, 0, 1.0),
                    vgs=vdd - level, directory=LUT_DIR)
    switch_p = lookup("sg13_lv_pmos", point.corner, point.temp, 2.0, 0.13, 0.0, clamp(vdd - level, 0, 1.0),
                      vgs=level, directory=LUT_DIR)
    switch_resistance = 1 / (switch["gds"] + switch_p["gds"])
    terms["input chopper"] = 2 * 4 * kt * switch_resistance
    cin = capacitance(design, "CINp")
    cfb = capacitance(design, "CFBp")
    cpair = rows["M1p"]["cgg"] * pair.fingers
    # The pair's gate current gives shot noise 2qI at the summing node, and the pseudo-resistor that
    # carries it PMOS_NOISE_FACTOR times that
    terms["summing-node current"] = 2 * (1 + PMOS_NOISE_FACTOR) * 2 * CHARGE * abs(gate_current) / (
        2 * math.pi * FREQUENCY * cin) ** 2
    # With no current to carry the pseudo-resistor rests at VDS = 0 and gives 4kTg. Its 0.15 um width is not
    # characterised, so g is scaled by W/L from a 1 um finger of the 40 um stack. At ff, 100 C this reads
    # about half the conductance that the study measures on the element itself
    pseudo = d("MRAp")
    rest = lookup(pseudo.model, point.corner, point.temp, 1.0, ELEMENT_REFERENCE, 0.0, 0.0, vgs=0.0,
                  directory=LUT_DIR)
    element = rest["gds"] * (pseudo.width / 1.0) * (ELEMENT_REFERENCE / pseudo.length) / 2
    terms["pseudo-resistors"] = 2 * 4 * kt * element / (2 * math.pi * FREQUENCY * cin) ** 2
    # The second stage's noise is divided by the first stage's gain, well over 1000, so it is left out
    noise_gain = (cin + cfb + cpair) / cin
    total = math.sqrt(sum(terms.values())) * noise_gain
    out["noise_terms_nv"] = {name: 1e9 * math.sqrt(value) * noise_gain for name, value in terms.items()}
    out["noise_nv"] = 1e9 * total
    out["noise_gain"] = noise_gain

    # BANDWIDTH AND RIPPLE
    cc = capacitance(design, "CCp")
    gbw = gm1 / (2 * math.pi * cc)
    beta = cfb / (cin + cfb + cpair)
    # Pair threshold mismatch only; the loads' share is smaller by gm_p/gm1 and is left out
    offset_3sigma = 3 * math.sqrt(2) * NMOS_AVT / math.sqrt(pair.width * pair.length)
    out.update(gm1=gm1, gbw_hz=gbw, beta=beta, bw_hz=beta * gbw, gain_db=20 * math.log10(cin / cfb),
               offset_3sigma_mv=1e3 * offset_3sigma, ripple_mvpp=1e3 * math.pi * gbw * offset_3sigma / CHOP)

    # SUMMING NODE
    out.update(leakage_pa=1e12 * abs(gate_current), vsum_mv=1e3 * (vsum - vcm), switch_kohm=1e-3 * switch_resistance,
               element_ps=1e12 * element, fhp_hz=element / (2 * math.pi * cfb))

    # CURRENTS
    # Every branch is counted where it leaves vdd; the bias input is added as the row asks
    groups = {}
    for device in design.devices:
        if "vdd" in (device.drain, device.source) and device.current:
            groups[device.role] = groups.get(device.role, 0.0) + device.current
    groups["bias input"] = amp.IBIAS
    out["currents_na"] = {name: 1e9 * value for name, value in groups.items()}
    out["idd_ua"] = 1e6 * sum(groups.values())
    return out


def worst(results, key, highest=False):
    """The result with the least (or greatest) value of a figure, over corners and temperatures."""
    if not results:
        raise BudgetError("no results to pick from")
    pick = max if highest else min
    return pick(results, key=lambda result: result[key])

