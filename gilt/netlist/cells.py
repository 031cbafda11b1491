"""SPICE schematics of the central cells, written from the sizing record and not from the layout."""

from gilt.layout.mos import check_request


def device_line(name, drain, gate, source, bulk, device, width_um, length_um, fingers=1):
    check_request(device, width_um / fingers, length_um)
    return (f"X{name} {drain} {gate} {source} {bulk} {device} "
            f"w={width_um:g}u l={length_um:g}u ng={fingers}")


def inpair(sizes):
    fingers = sizes["fingers_per_side"]
    width = sizes["finger_width_um"]
    length = sizes["length_um"]
    device = sizes["device"]
    lines = [
        "* NMOS input pair, ABBA with a dummy finger at each end",
        ".subckt inpair gp gn dp dn tail vss",
        device_line("MA", "dp", "gp", "tail", "vss", device, width * fingers, length, fingers),
        device_line("MB", "dn", "gn", "tail", "vss", device, width * fingers, length, fingers),
        device_line("MD", "tail", "tail", "tail", "vss", device, width * 2, length, 2),
        ".ends inpair",
    ]
    return "\n".join(lines) + "\n"


def chopper(sizes):
    nmos, pmos = sizes["nmos"], sizes["pmos"]
    switches = [
        ("1", "bp", "ap", "ck", "ckb"),
        ("2", "bn", "an", "ck", "ckb"),
        ("3", "bn", "ap", "ckb", "ck"),
        ("4", "bp", "an", "ckb", "ck"),
    ]
    lines = ["* four transmission gates, straight pair on ck, crossed pair on ckb",
             ".subckt chopper ap an bp bn ck ckb vdd vss"]
    for index, side_b, side_a, on_n, on_p in switches:
        lines.append(device_line(f"MN{index}", side_b, on_n, side_a, "vss", nmos["device"],
                                 nmos["finger_width_um"], nmos["length_um"]))
        lines.append(device_line(f"MP{index}", side_b, on_p, side_a, "vdd", pmos["device"],
                                 pmos["finger_width_um"], pmos["length_um"]))
    lines.append(".ends chopper")
    return "\n".join(lines) + "\n"


WRITERS = {"inpair": inpair, "chopper": chopper}
