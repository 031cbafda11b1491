"""Device list and sizing of the chopper amplifier chopamp."""

from dataclasses import dataclass, field

from gilt.lut.lookup import LUT_DIR
from gilt.sizer import size

VDD = 1.2
IBIAS = 45e-9                 # reference from the bias block
UNIT = IBIAS                  # every mirror branch is a whole number of reference units
NOMINAL = ("tt", 27)

# CURRENT PLAN (reference units of 45 nA)
TAIL_UNITS = 22               # 990 nA, 495 nA a side
STAGE2_UNITS = 1              # 45 nA a side
CMFB_UNITS = 1                # one tail shared by both sensing pairs
CMFB_TAIL_UNITS = 4           # nominal share of the tail that the CMFB steers
CMFB_MIRROR_RATIO = 7         # tail part against the CMFB diode, which carries half a unit
SIDE = TAIL_UNITS * UNIT / 2

# CAPACITORS (cap_cmim, 1.5 fF/um2 plus 40 aF/um of edge)
CIN_UNIT_UM = 50.0            # four units of 50 um by 50 um a side
CIN_UNITS = 4
CFB_UM = 10.2                 # one unit of 10.2 um by 10.2 um, 39.6 dB with Cin
CC_UNIT_UM = 45.0             # Miller capacitor, three units a side
CC_UNITS = 3
CVCM_UM = 20.0                # decoupling of vcm

# GEOMETRY CHOICES (finger width um, fingers, L um)
PAIR = (10.0, 20, 4.0)        # thick oxide, 800 um2 a side; shorter than square for a higher gm/ID
NUNIT = (2.0, 40.0)           # NMOS mirror finger, one unit
PUNIT = (1.0, 60.0)           # PMOS mirror finger, one unit; dense, so the sources run at low gm/ID
NCASCODE = (2.0, 18, 2.0)
NCASCODE_DIODE = (1.0, 1, 60.0)
PCASCODE = (2.0, 36, 1.0)
PCASCODE_DIODE = (1.0, 1, 60.0)
LEVEL_DENSE = (1.0, 1, 60.0)
LEVEL_SPARSE = (5.0, 1, 4.0)
STAGE2 = (1.0, 1, 40.0)
CMFB_PAIR = (1.0, 1, 60.0)
CMFB_FOLD = (2.0, 1, 4.0)     # PMOS mirror that folds the reference devices' current
CMFB_MIRROR = (1.0, 1, 10.0)  # dense enough that the diode keeps a few UT of VDS when hot and fast
NULLING = (1.0, 1, 60.0)      # PMOS in triode, near 1/gm of the second stage
PSEUDO = (0.15, 1, 60.0)      # each half of an anti-series pseudo-resistor
SWITCH_N = (1.0, 1, 0.13)
SWITCH_P = (2.0, 1, 0.13)
SUMMING_SWITCH_N = (1.0, 1, 0.45)   # thick oxide, so no tunnelling current reaches the summing node
SUMMING_SWITCH_P = (1.0, 1, 0.4)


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


N, P, HV, HVP = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"


def sized(name, model, gm_id, length, current, vds, vsb, **kwargs):
    """Geometry from the sizer at the nominal corner."""
    result = size(name, model, gm_id, length, current, vds, vsb, *NOMINAL, directory=LUT_DIR, **kwargs)
    return result.finger_width, result.fingers


def transmission_gate(name, node_a, node_b, on, off, well, role, thick=False):
    """An NMOS on `on` and a PMOS on `off` between two nodes, the PMOS well on `well`."""
    if thick:
        return [Device(f"{name}N", HV, node_a, on, node_b, "vss", *SUMMING_SWITCH_N, role),
                Device(f"{name}P", HVP, node_a, off, node_b, well, *SUMMING_SWITCH_P, role)]
    return [Device(f"{name}N", N, node_a, on, node_b, "vss", *SWITCH_N, role),
            Device(f"{name}P", P, node_a, off, node_b, well, *SWITCH_P, role)]


def build(pair=PAIR):
    design = Design()
    add = design.devices.append
    nunit = dict(finger_width=NUNIT[0], length=NUNIT[1])
    punit = dict(finger_width=PUNIT[0], length=PUNIT[1])
    side = SIDE

    # REFERENCE AND MIRRORS
    add(Device("MB0", N, "ibias", "ibias", "vss", "vss", fingers=1, role="reference diode", current=UNIT, **nunit))
    add(Device("MT", N, "tail", "ibias", "vss", "vss", fingers=TAIL_UNITS - CMFB_TAIL_UNITS, role="tail",
               current=(TAIL_UNITS - CMFB_TAIL_UNITS) * UNIT, **nunit))
    # The PMOS reference runs at two units, because the gate leakage of every PMOS mirror hangs on it. One
    # unit is the sparse follower's below, so it costs nothing of its own, and the other starts the bias
    add(Device("MB1", N, "bp", "ibias", "vss", "vss", fingers=1, role="PMOS reference sink", current=UNIT, **nunit))
    add(Device("MPB", P, "bp", "bp", "vdd", "vdd", fingers=2, role="PMOS reference diode", current=2 * UNIT,
               **punit))

    # VCM REPLICA
    # vrs is the difference of a dense and a sparse VGS, so the replica tail keeps a nearly constant VDS,
    # and vcm sits one pair VGS above it
    add(Device("MPA", P, "na", "bp", "vdd", "vdd", fingers=1, role="tail level reference feed", current=UNIT,
               **punit))
    add(Device("MA", N, "na", "na", "vss", "vss", *LEVEL_DENSE, "tail level, dense diode", UNIT))
    add(Device("MBV", N, "bp", "na", "vrs", "vss", *LEVEL_SPARSE, "tail level, sparse follower", UNIT))
    add(Device("MPV", P, "vcm", "bp", "vdd", "vdd", fingers=1, role="vcm replica feed", current=UNIT, **punit))
    add(Device("MRP", HV, "vcm", "vcm", "vrs", "vss", pair[0], 2, pair[2], "replica of two pair fingers", UNIT))
    add(Device("MRT", N, "vrs", "ibias", "vss", "vss", fingers=3, role="replica tail sink", current=3 * UNIT,
               **nunit))

    # NMOS CASCODE BIAS
    add(Device("MPN", P, "bnc", "bp", "vdd", "vdd", fingers=1, role="NMOS cascode bias feed", current=UNIT,
               **punit))
    add(Device("MNCD", N, "bnc", "bnc", "vrs", "vss", *NCASCODE_DIODE, "NMOS cascode bias diode", UNIT))

    # PMOS CASCODE BIAS
    add(Device("MB2", N, "bpc", "ibias", "vss", "vss", fingers=1, role="PMOS cascode bias sink", current=UNIT,
               **nunit))
    add(Device("MPD", P, "bpc", "bpc", "vdd", "vdd", *PCASCODE_DIODE, "PMOS cascode bias diode", UNIT))

    # FIRST STAGE
    for name in ("p", "n"):
        add(Device(f"M1{name}", HV, f"d{name}", f"s{name}", "tail", "vss", *pair, "input pair", side))
        add(Device(f"MNC{name}", N, f"o1{name}", "bnc", f"c{name}", "vss", *NCASCODE, "NMOS cascode", side))
        add(Device(f"MPC{name}", P, f"o1{name}", "bpc", f"q{name}", "vdd", *PCASCODE, "PMOS cascode", side))
        add(Device(f"MPF{name}", P, f"r{name}", "bp", "vdd", "vdd", fingers=TAIL_UNITS // 2, role="PMOS source",
                   current=side, **punit))
    design.choppers += [("CHd", "dp", "dn", "cp", "cn"), ("CHp", "rp", "rn", "qp", "qn")]

    # SECOND STAGE
    for name in ("p", "n"):
        add(Device(f"M2{name}", P, f"out{name}", f"o1{name}", "vdd", "vdd", *STAGE2, "second stage",
                   STAGE2_UNITS * UNIT))
        add(Device(f"ML{name}", N, f"out{name}", "ibias", "vss", "vss", fingers=STAGE2_UNITS,
                   role="second-stage load", current=STAGE2_UNITS * UNIT, **nunit))
        add(Device(f"MZ{name}", P, f"z{name}", "vss", f"o1{name}", "vdd", *NULLING, "nulling resistor"))
        design.capacitors.append(Capacitor(f"CC{name}", f"out{name}", f"z{name}", CC_UNIT_UM, CC_UNITS,
                                           "Miller capacitor"))

    # CMFB
    # NMOS pairs sense the feedback pins against vcm on one shared tail. The reference devices' current is
    # folded by a PMOS mirror into the diode of the tail's CMFB part, so a high output common mode takes
    # tail current away
    half = CMFB_UNITS * UNIT / 2
    for index, sense in ((1, "fbp"), (2, "fbn")):
        add(Device(f"MCS{index}", N, "vdd", sense, "ct", "vss", *CMFB_PAIR, "CMFB sensing device", half / 2))
        add(Device(f"MCR{index}", N, "cf", "vcm", "ct", "vss", *CMFB_PAIR, "CMFB reference device", half / 2))
    add(Device("MCT", N, "ct", "ibias", "vss", "vss", fingers=CMFB_UNITS, role="CMFB tail", current=CMFB_UNITS * UNIT,
               **nunit))
    add(Device("MCF", P, "cf", "cf", "vdd", "vdd", *CMFB_FOLD, "CMFB fold diode", half))
    add(Device("MCM", P, "bcm", "cf", "vdd", "vdd", *CMFB_FOLD, "CMFB fold mirror", half))
    add(Device("MCD", N, "bcm", "bcm", "vss", "vss", *CMFB_MIRROR, "CMFB diode", half))
    add(Device("MTX", N, "tail", "bcm", "vss", "vss", CMFB_MIRROR[0], CMFB_MIRROR_RATIO, CMFB_MIRROR[2],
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

    # PSEUDO-RESISTORS
    # Two PMOS in anti-series, gates and wells on their shared node, so no diffusion of the summing node
    # sits in a well at another level
    for name, feedback, summing in (("p", "fp", "sn"), ("n", "fn", "sp")):
        add(Device(f"MRA{name}", P, summing, f"pr{name}", f"pr{name}", f"pr{name}", *PSEUDO,
                   "pseudo-resistor, summing half"))
        add(Device(f"MRB{name}", P, feedback, f"pr{name}", f"pr{name}", f"pr{name}", *PSEUDO,
                   "pseudo-resistor, feedback half"))

    # RESET
    # Transmission gates with the PMOS well on vcm: an NMOS alone passes 0.8 to 0.9 V too slowly when cold
    # and slow. The summing-node switch goes straight to vcm, which is also the middle node of a T, and
    # is thick oxide: thin-oxide switches of the same size tunnel 5 to 580 fA into the node
    for name in ("p", "n"):
        design.devices += transmission_gate(f"MS{name}", f"s{name}", "vcm", "rst", "rstb", "vcm", "reset switch",
                                            thick=True)
    # The feedback network is cut from the outputs and held at vcm, so that reset leaves Cfb and the
    # pseudo-resistors with no voltage across them whatever the outputs do while the bias settles
    for name in ("p", "n"):
        add(Device(f"MFN{name}", N, f"f{name}", "rstb", f"g{name}", "vss", *SWITCH_N, "feedback series switch"))
        add(Device(f"MFP{name}", P, f"f{name}", "rst", f"g{name}", "vdd", *SWITCH_P, "feedback series switch"))
        design.devices += transmission_gate(f"MFC{name}", f"f{name}", "vcm", "rst", "rstb", "vcm",
                                            "feedback reset switch")
    add(Device("MSO", N, "outp", "rstd", "outn", "vss", *SWITCH_N, "output short in reset"))
    add(Device("MSOP", P, "outp", "rstdb", "outn", "vdd", *SWITCH_P, "output short in reset"))

    # CLOCK AND RESET LOGIC
    inverters = [("ICK0", "clk", "clkb"), ("ICK1", "clkb", "ck"), ("IRS0", "rst", "rstb"), ("IRS1", "rstb", "rstd"),
                 ("IRS2", "rstd", "rstdb")]
    for name, node_in, node_out in inverters:
        add(Device(f"{name}N", N, node_out, node_in, "vss", "vss", *SWITCH_N, "inverter"))
        add(Device(f"{name}P", P, node_out, node_in, "vdd", "vdd", *SWITCH_P, "inverter"))
    add(Device("MDCN", N, "ckb", "vdd", "clkb", "vss", *SWITCH_N, "clock delay match"))
    add(Device("MDCP", P, "ckb", "vss", "clkb", "vdd", *SWITCH_P, "clock delay match"))
    return design
