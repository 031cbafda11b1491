"""Device list and sizing of the chopper amplifier chopamp."""

from dataclasses import dataclass, field

from gilt.lut.lookup import LUT_DIR
from gilt.sizer import size

VDD = 1.2
IBIAS = 45e-9                 # reference from the bias block
UNIT = IBIAS                  # every mirror branch is a whole number of reference units
NOMINAL = ("tt", 27)

# CURRENT PLAN (reference units of 45 nA)
TAIL_UNITS = 18               # 810 nA, 405 nA a side
STAGE2_UNITS = 1              # 45 nA a side
CMFB_UNITS = 1                # 45 nA in each of the two sensing pairs
CMFB_TAIL_UNITS = 4           # the CMFB steers 180 nA of the tail, between none and twice that
REPLICA_UNITS = 4             # vcm replica, NMOS cascode bias, tail-level follower and its diode
SIDE = TAIL_UNITS * UNIT / 2

# CAPACITORS (cap_cmim, 1.5 fF/um2 plus 40 aF/um of edge)
CIN_UNIT_UM = 50.0            # four units of 50 um by 50 um a side
CIN_UNITS = 4
CFB_UM = 9.6                  # one unit of 9.6 um by 9.6 um
CC_UNIT_UM = 45.0             # Miller capacitor, three units a side
CC_UNITS = 3
CVCM_UM = 20.0                # decoupling of vcm

# GEOMETRY CHOICES (finger width um, fingers, L um)
NCASCODE = (2.0, 18, 2.0)
NCASCODE_DIODE = (1.0, 1, 60.0)
PCASCODE = (2.0, 18, 2.0)
PCASCODE_DIODE = (1.0, 1, 60.0)
LEVEL_DENSE = (1.0, 1, 60.0)
LEVEL_SPARSE = (5.0, 1, 4.0)
LEVEL_UNITS = 2
STAGE2 = (1.0, 1, 40.0)
CMFB_MIRROR = (2.0, 1, 4.0)   # short, so the CMFB mirror pole sits far above the common-mode crossover
CMFB_PAIR = (1.0, 1, 20.0)
NULLING = (1.0, 1, 60.0)      # PMOS in triode, near 1/gm of the second stage
PSEUDO = (1.0, 18, 10.0)
PSEUDO_DIODE = (1.0, 1, 60.0)
LEAK_REPLICA = (1.0, 1, 10.0)


def mim(side_um, units=1):
    return units * (1.5e-15 * side_um * side_um + 40e-18 * 4 * side_um)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    finger_width: float
    fingers: int
    length: float
    role: str = ""
    current: float = 0.0      # nominal drain current, A

    @property
    def width(self):
        return self.finger_width * self.fingers


@dataclass
class Capacitor:
    name: str
    plus: str
    minus: str
    side_um: float
    units: int = 1
    role: str = ""

    @property
    def value(self):
        return mim(self.side_um, self.units)


@dataclass
class Design:
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    choppers: list = field(default_factory=list)     # (name, ap, an, bp, bn)
    notes: dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


N, P = "sg13_lv_nmos", "sg13_lv_pmos"


def sized(name, model, gm_id, length, current, vds, vsb, **kwargs):
    """Geometry from the sizer at the nominal corner."""
    result = size(name, model, gm_id, length, current, vds, vsb, *NOMINAL, directory=LUT_DIR, **kwargs)
    return result.finger_width, result.fingers


def build(pair_fingers=8, pair_width=10.0, pair_length=10.0):
    design = Design()
    add = design.devices.append

    # REFERENCE AND MIRRORS
    nunit = dict(finger_width=2.0, length=40.0)
    punit = dict(finger_width=2.0, length=60.0)
    add(Device("MB0", N, "ibias", "ibias", "vss", "vss", fingers=1, role="reference diode", current=UNIT, **nunit))
    add(Device("MT", N, "tail", "ibias", "vss", "vss", fingers=TAIL_UNITS - CMFB_TAIL_UNITS, role="tail",
               current=(TAIL_UNITS - CMFB_TAIL_UNITS) * UNIT, **nunit))
    # The PMOS reference runs at two units, because the gate leakage of every PMOS mirror hangs on it
    add(Device("MB1", N, "bp", "ibias", "vss", "vss", fingers=2, role="PMOS reference sink", current=2 * UNIT,
               **nunit))
    add(Device("MB2", N, "bpc", "ibias", "vss", "vss", fingers=1, role="PMOS cascode bias sink", current=UNIT,
               **nunit))
    add(Device("MPB", P, "bp", "bp", "vdd", "vdd", fingers=2, role="PMOS reference diode", current=2 * UNIT,
               **punit))

    # VCM REPLICA AND NMOS CASCODE BIAS
    add(Device("MPV", P, "vcm", "bp", "vdd", "vdd", fingers=1, role="vcm replica feed", current=UNIT, **punit))
    add(Device("MPN", P, "bnc", "bp", "vdd", "vdd", fingers=1, role="NMOS cascode bias feed", current=UNIT, **punit))
    add(Device("MNCD", N, "bnc", "bnc", "vrs", "vss", *NCASCODE_DIODE, "NMOS cascode bias diode", UNIT))
    add(Device("MRP", N, "vcm", "vcm", "vrs", "vss", pair_width, 1, pair_length, "replica of one pair finger",
               UNIT))
    add(Device("MPA", P, "na", "bp", "vdd", "vdd", fingers=LEVEL_UNITS, role="tail level reference feed",
               current=LEVEL_UNITS * UNIT,
               **punit))
    add(Device("MA", N, "na", "na", "vss", "vss", *LEVEL_DENSE, "tail level, dense diode", LEVEL_UNITS * UNIT))
    add(Device("MBV", N, "vdd", "na", "vrs", "vss", *LEVEL_SPARSE, "tail level, sparse follower", UNIT))
    add(Device("MRT", N, "vrs", "ibias", "vss", "vss", fingers=3, role="replica tail sink", current=3 * UNIT,
               **nunit))

    # PMOS CASCODE BIAS
    add(Device("MPD", P, "bpc", "bpc", "vdd", "vdd", *PCASCODE_DIODE, "PMOS cascode bias diode", UNIT))

    # FIRST STAGE
    for side, other in (("p", "n"), ("n", "p")):
        add(Device(f"M1{side}", N, f"d{side}", f"s{side}", "tail", "vss", pair_width, pair_fingers, pair_length,
                   "input pair", SIDE))
        add(Device(f"MNC{side}", N, f"o1{side}", "bnc", f"c{side}", "vss", *NCASCODE, "NMOS cascode", SIDE))
        add(Device(f"MPC{side}", P, f"o1{side}", "bpc", f"q{side}", "vdd", *PCASCODE, "PMOS cascode", SIDE))
        add(Device(f"MPF{side}", P, f"r{side}", "bp", "vdd", "vdd", fingers=TAIL_UNITS // 2, role="PMOS source",
                   current=SIDE, **punit))
    design.choppers += [("CHd", "dp", "dn", "cp", "cn"), ("CHp", "rp", "rn", "qp", "qn")]

    # SECOND STAGE
    for side in ("p", "n"):
        add(Device(f"M2{side}", P, f"out{side}", f"o1{side}", "vdd", "vdd", *STAGE2, "second stage",
                   STAGE2_UNITS * UNIT))
        add(Device(f"ML{side}", N, f"out{side}", "ibias", "vss", "vss", fingers=STAGE2_UNITS,
                   role="second-stage load", current=STAGE2_UNITS * UNIT, **nunit))
        add(Device(f"MZ{side}", P, f"z{side}", "vss", f"o1{side}", "vdd", *NULLING, "nulling resistor"))
        design.capacitors.append(Capacitor(f"CC{side}", f"out{side}", f"z{side}", CC_UNIT_UM, CC_UNITS,
                                           "Miller capacitor"))

    # CMFB
    # PMOS sensing pairs in strong inversion, for a wide linear range and a low loop gain, steer part of
    # the tail through a short NMOS mirror
    for index, sense in ((1, "fbp"), (2, "fbn")):
        add(Device(f"MCS{index}", P, "bcm", sense, f"ct{index}", "vdd", *CMFB_PAIR, "CMFB sensing device",
                   CMFB_UNITS * UNIT / 2))
        add(Device(f"MCR{index}", P, "vss", "vcm", f"ct{index}", "vdd", *CMFB_PAIR, "CMFB reference device",
                   CMFB_UNITS * UNIT / 2))
        add(Device(f"MCT{index}", P, f"ct{index}", "bp", "vdd", "vdd", fingers=CMFB_UNITS, role="CMFB tail",
                   current=CMFB_UNITS * UNIT, **punit))
    add(Device("MCD", N, "bcm", "bcm", "vss", "vss", *CMFB_MIRROR, "CMFB diode", CMFB_UNITS * UNIT))
    add(Device("MTX", N, "tail", "bcm", "vss", "vss", CMFB_MIRROR[0], CMFB_TAIL_UNITS, CMFB_MIRROR[2],
               "tail, CMFB part", CMFB_TAIL_UNITS * UNIT))

    # INPUT AND FEEDBACK NETWORK
    design.choppers += [("CHin", "inp", "inn", "ip", "in"), ("CHfb", "fbp", "fbn", "gp", "gn")]
    design.capacitors += [
        Capacitor("CINp", "ip", "sp", CIN_UNIT_UM, CIN_UNITS, "input capacitor"),
        Capacitor("CINn", "in", "sn", CIN_UNIT_UM, CIN_UNITS, "input capacitor"),
        Capacitor("CFBp", "fp", "sn", CFB_UM, 1, "feedback capacitor"),
        Capacitor("CFBn", "fn", "sp", CFB_UM, 1, "feedback capacitor"),
        Capacitor("CVCM", "vcm", "vss", CVCM_UM, 1, "vcm decoupling"),
    ]

    # PSEUDO-RESISTORS AND THEIR LEAKAGE REPLICAS
    # Each gate bias hangs from its own feedback node, so that VSG stays fixed when the output swings
    for side, feedback, summing in (("p", "fp", "sn"), ("n", "fn", "sp")):
        add(Device(f"MRA{side}", P, summing, f"bpr{side}", feedback, feedback, *PSEUDO, "pseudo-resistor"))
        add(Device(f"MRD{side}", P, f"bpr{side}", f"bpr{side}", feedback, feedback, *PSEUDO_DIODE,
                   "pseudo-resistor bias diode"))
        add(Device(f"MLR{side}", N, "vrs", f"bpr{side}", "vrs", "vss", *LEAK_REPLICA, "gate-leakage replica"))

    # RESET
    for side in ("p", "n"):
        add(Device(f"MS1{side}", N, f"s{side}", "rst", f"m{side}", "vss", 1.0, 1, 0.13, "reset switch"))
        add(Device(f"MS2{side}", N, f"m{side}", "rst", "vcm", "vss", 1.0, 1, 0.13, "reset switch"))
        add(Device(f"MS3{side}", N, f"m{side}", "rstb", "vcm", "vss", 1.0, 1, 0.13, "reset hold switch"))
    # The feedback network is cut from the outputs and held at vcm, so that reset leaves Cfb and the
    # pseudo-resistors with no voltage across them whatever the outputs do while the bias settles
    for side in ("p", "n"):
        add(Device(f"MFN{side}", N, f"f{side}", "rstb", f"g{side}", "vss", 1.0, 1, 0.13, "feedback series switch"))
        add(Device(f"MFP{side}", P, f"f{side}", "rst", f"g{side}", "vdd", 2.0, 1, 0.13, "feedback series switch"))
        add(Device(f"MFC{side}", N, f"f{side}", "rst", "vcm", "vss", 1.0, 1, 0.13, "feedback reset switch"))
    add(Device("MSO", N, "outp", "rstd", "outn", "vss", 1.0, 1, 0.13, "output short in reset"))
    add(Device("MSOP", P, "outp", "rstdb", "outn", "vdd", 2.0, 1, 0.13, "output short in reset"))

    # CLOCK AND RESET LOGIC
    inverters = [("ICK0", "clk", "clkb"), ("ICK1", "clkb", "ck"), ("IRS0", "rst", "rstb"), ("IRS1", "rstb", "rstd"),
                 ("IRS2", "rstd", "rstdb")]
    for name, node_in, node_out in inverters:
        add(Device(f"{name}N", N, node_out, node_in, "vss", "vss", 1.0, 1, 0.13, "inverter"))
        add(Device(f"{name}P", P, node_out, node_in, "vdd", "vdd", 2.0, 1, 0.13, "inverter"))
    add(Device("MDCN", N, "ckb", "vdd", "clkb", "vss", 1.0, 1, 0.13, "clock delay match"))
    add(Device("MDCP", P, "ckb", "vss", "clkb", "vdd", 2.0, 1, 0.13, "clock delay match"))
    return design
