"""The characterised grid and the sweep decks that fill it."""

import numpy as np

DEVICES = {"sg13_lv_nmos": +1, "sg13_lv_pmos": -1}   # sign of the terminal voltages
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 100)
WIDTHS = (1.0, 2.0, 5.0, 10.0)                        # finger widths, um
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 10.0)  # single devices, um
SEGMENT = 10.0                                        # stacks are series segments of this length
STACKS = (2, 4, 6)
VGS_STEP = 0.02
VDS_MIN = 0.05                                        # lowest VDS above zero that the lookup accepts
# VDS sweeps (start, stop, step): zero for switches, 25 mV steps where devices leave triode, then 50 mV
VDS_SWEEPS = ((0.0, 0.0, 0.05), (0.05, 0.3, 0.025), (0.35, 1.2, 0.05))
VSB = tuple(np.round(np.arange(0.0, 1.0001, 0.2), 3))
VMAX = 1.2

QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "ige", "sid", "sfl", "vdss")
TERMINAL = "ide"                                      # drain terminal current, saved at the drain segment


def vgs_axis():
    return np.round(np.arange(0.0, VMAX + 1e-9, VGS_STEP), 4)


def sweep_points(start, stop, step):
    return np.round(np.arange(start, stop + 1e-9, step), 4)


def vds_axis():
    return np.concatenate([sweep_points(*sweep) for sweep in VDS_SWEEPS])


def lengths():
    """Every characterised L: single devices, then the stacks."""
    return LENGTHS + tuple(SEGMENT * count for count in STACKS)


def segments(length):
    """Number of series segments for a characterised L (1 for a single device)."""
    for count in STACKS:
        if abs(length - SEGMENT * count) < 1e-9:
            return count
    return 1


def instance(width, length):
    return f"w{width:g}_l{length:g}".replace(".", "p")


def model_name(device):
    return f"n{device}"


def deck(device, corner, temp):
    """One deck for a device, corner and temperature, every width and length in parallel."""
    sign = DEVICES[device]
    lines = [f"* gilt lookup-table sweep of {device} at {corner}, {temp} C",
             f".lib cornerMOSlv.lib mos_{corner}",
             f".temp {temp}",
             ".options itl1=500 itl2=200 gmin=1e-15",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    saves = []
    for width in WIDTHS:
        for length in lengths():
            name = instance(width, length)
            count = segments(length)
            seg_length = length if count == 1 else SEGMENT
            nodes = ["0"] + [f"{name}_{index}" for index in range(1, count)] + ["d"]
            for index in range(count):
                label = f"x{name}_{index}"
                lines.append(f"{label} {nodes[index + 1]} g {nodes[index]} b {device} "
                             f"w={width:g}u l={seg_length:g}u ng=1")
                for quantity in QUANTITIES + ((TERMINAL,) if index == count - 1 else ()):
                    saves.append(f"@n.{label}.{model_name(device)}[{quantity}]")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=binary")
    lines.append("save v(g) v(d) v(b)")
    for start in range(0, len(saves), 40):
        lines.append("save " + " ".join(saves[start:start + 40]))
    for index, vsb in enumerate(VSB):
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


def outputs():
    return tuple(raw_name(index, part) for index in range(len(VSB)) for part in range(len(VDS_SWEEPS)))
