"""The characterised grid and the sweep decks that fill it."""

from dataclasses import dataclass

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 100)
WIDTHS = (1.0, 2.0, 5.0, 10.0)                        # finger widths of the thin-oxide devices, um
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 10.0)  # single thin-oxide devices, um
SEGMENT = 10.0                                        # stacks are series segments of this length
STACKS = (2, 4, 6)
VGS_STEP = 0.02
VDS_MIN = 0.05                                        # lowest VDS above zero that the lookup accepts
# VDS sweeps (start, stop, step): zero for switches, 25 mV steps where devices leave triode, then 50 mV
VDS_SWEEPS = ((0.0, 0.0, 0.05), (0.05, 0.3, 0.025), (0.35, 1.2, 0.05))
VSB = tuple(np.round(np.arange(0.0, 1.0001, 0.2), 3))        # thin oxide
VSB_FINE = tuple(np.round(np.arange(0.0, 1.0001, 0.1), 3))  # thick oxide
VMAX = 1.2

QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "ige", "sid", "sfl", "vdss")
TERMINAL = "ide"                                      # drain terminal current, saved at the drain segment


@dataclass(frozen=True)
class Device:
    name: str
    sign: int                 # sign of the terminal voltages
    library: str              # corner library of the kit, sections mos_tt to mos_fs
    widths: tuple             # finger widths, um
    singles: tuple            # L of single devices, um
    stacks: tuple = ()        # segment counts of the series stacks
    vsb: tuple = VSB          # V
    tag: str = ""             # letter of the check's point labels
    tunnelling: bool = True   # the model carries gate tunnelling current

    @property
    def model(self):
        """The PSP instance inside the kit's subcircuit, as ngspice names it in @n.x....[...]."""
        return f"n{self.name}"

    def lengths(self):
        """Every characterised L: single devices, then the stacks."""
        return self.singles + tuple(SEGMENT * count for count in self.stacks)

    def statement(self, corner):
        return f".lib {self.library} mos_{corner}"


# The thick-oxide NMOS has its shortest L from the kit's rule Gat.a3 (0.45 um for the 3.3 V NFET). Its
# model sets every gate tunnelling parameter to zero, so its gate current is zero at every bias. Its body
# effect is stronger than the thin oxide's, so its VSB steps are halved: log interpolation over 0.2 V missed
# ID by 3 % and gm by 5 % midway.
DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", +1, "cornerMOSlv.lib", WIDTHS, LENGTHS, STACKS, tag="n"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", -1, "cornerMOSlv.lib", WIDTHS, LENGTHS, STACKS, tag="p"),
    "sg13_hv_nmos": Device("sg13_hv_nmos", +1, "cornerMOShv.lib", (1.0, 2.0, 5.0, 10.0),
                           (0.45, 1.0, 2.0, 4.0, 10.0), vsb=VSB_FINE, tag="h", tunnelling=False),
}


class LookupError_(Exception):
    """Base of the lookup errors."""


class UnknownDeviceError(LookupError_, KeyError):
    """A device that has no tables."""

    def __str__(self):
        return self.args[0]


def device(name):
    try:
        return DEVICES[name]
    except (KeyError, TypeError):
        raise UnknownDeviceError(f"unknown device '{name}': tables exist for {sorted(DEVICES)}") from None


def vgs_axis():
    return np.round(np.arange(0.0, VMAX + 1e-9, VGS_STEP), 4)


def sweep_points(start, stop, step):
    return np.round(np.arange(start, stop + 1e-9, step), 4)


def vds_axis():
    return np.concatenate([sweep_points(*sweep) for sweep in VDS_SWEEPS])


def lengths(name):
    return device(name).lengths()


def segments(length):
    """Number of series segments of SEGMENT for an L above it (1 for a single device).

    The thin-oxide models hold to 10 um, so a longer device is drawn and simulated as a stack. Only the
    stacks of STACKS are characterised; other multiples (the pseudo-resistors) are netlisted only.
    """
    if length <= SEGMENT + 1e-9:
        return 1
    count = round(length / SEGMENT)
    if abs(length - SEGMENT * count) > 1e-9:
        raise ValueError(f"L {length:g} um is above {SEGMENT:g} um and not a whole number of {SEGMENT:g} um "
                         f"segments")
    return count


def instance(width, length):
    return f"w{width:g}_l{length:g}".replace(".", "p")


def model_name(name):
    return device(name).model


def deck(name, corner, temp):
    """One deck for a device, corner and temperature, every width and length in parallel."""
    definition = device(name)
    sign = definition.sign
    lines = [f"* gilt lookup-table sweep of {name} at {corner}, {temp} C",
             definition.statement(corner),
             f".temp {temp}",
             ".options itl1=500 itl2=200 gmin=1e-15",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    saves = []
    for width in definition.widths:
        for length in definition.lengths():
            label = instance(width, length)
            count = segments(length)
            seg_length = length if count == 1 else SEGMENT
            nodes = ["0"] + [f"{label}_{index}" for index in range(1, count)] + ["d"]
            for index in range(count):
                element = f"x{label}_{index}"
                lines.append(f"{element} {nodes[index + 1]} g {nodes[index]} b {name} "
                             f"w={width:g}u l={seg_length:g}u ng=1")
                for quantity in QUANTITIES + ((TERMINAL,) if index == count - 1 else ()):
                    saves.append(f"@n.{element}.{definition.model}[{quantity}]")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=binary")
    lines.append("save v(g) v(d) v(b)")
    for start in range(0, len(saves), 40):
        lines.append("save " + " ".join(saves[start:start + 40]))
    for index, vsb in enumerate(definition.vsb):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for part, (start, stop, step) in enumerate(VDS_SWEEPS):
            lines.append(f"dc vg 0 {sign * VMAX:g} {sign * VGS_STEP:g} "
                         f"vd {sign * start + 0.0:g} {sign * stop + 0.0:g} {sign * step:g}")
            lines.append(f"write {raw_name(index, part)}")
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def raw_name(index_vsb, part):
    return f"vsb{index_vsb}_{part}.raw"


def outputs(name):
    return tuple(raw_name(index, part) for index in range(len(device(name).vsb))
                 for part in range(len(VDS_SWEEPS)))
