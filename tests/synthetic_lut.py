"""A lookup table on the real VGS, VDS and VSB axes, filled from a closed-form EKV-like law."""

from pathlib import Path

import numpy as np

from gilt.lut import grid
from gilt.lut.lookup import thermal_voltage

UT = thermal_voltage(27)
N = 1.3


def synthetic(directory, device="sg13_lv_nmos", corner="tt", temp=27, lengths=None):
    """The table of a device on its own grid; other lengths make a table that the lookup refuses."""
    definition = grid.device(device)
    widths = np.array(definition.widths)
    lengths = np.array(definition.lengths() if lengths is None else lengths)
    vsb, vds, vgs = np.array(definition.vsb), grid.vds_axis(), grid.vgs_axis()
    W, L, S, D, G = np.meshgrid(widths, lengths, vsb, vds, vgs, indexing="ij")
    u = (G - 0.3 - 0.3 * S) / (2 * N * UT)
    soft = np.logaddexp(0, u)
    sigmoid = 1 / (1 + np.exp(-u))
    scale = 1e-7 * W / L * (1 + 0.1 * D) * (1 - np.exp(-D / UT))
    ids = scale * soft ** 2
    gm = scale * 2 * soft * sigmoid / (2 * N * UT)
    data = {"ids": ids, "gm": gm, "gds": ids * 0.05 + 1e-15, "gmb": gm * 0.2, "cgg": 1e-15 * W * L + 0 * G,
            "cgs": 0.7e-15 * W * L + 0 * G, "cgd": 1e-17 * W + 0 * G, "ige": 1e-15 * W * L + 0 * G,
            "sid": 4 * 1.38e-23 * 300 * gm, "sfl": 1e-22 * gm ** 2 / (W * L) * 1e10,
            "vdss": 0.1 + 0 * G}
    path = Path(directory) / device / f"{corner}_{temp}.npz"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, device=device, corner=corner, temp=temp, widths=widths, lengths=lengths, vsb=vsb, vds=vds,
             vgs=vgs, **{key: value.astype(np.float32) for key, value in data.items()})
    return Path(directory)


def finger_current(width, length, vgs, vds, vsb):
    """The law of the table, for hand calculations."""
    u = (vgs - 0.3 - 0.3 * vsb) / (2 * N * UT)
    return 1e-7 * width / length * (1 + 0.1 * vds) * (1 - np.exp(-vds / UT)) * np.logaddexp(0, u) ** 2


def finger_gm_id(vgs, vsb):
    u = (vgs - 0.3 - 0.3 * vsb) / (2 * N * UT)
    return (1 / (1 + np.exp(-u))) / (np.logaddexp(0, u) * N * UT)


def finger_gm(width, length, vgs, vds, vsb):
    return finger_current(width, length, vgs, vds, vsb) * finger_gm_id(vgs, vsb)


def set_switch_conductance(directory, conductances, device="sg13_lv_nmos", corner="tt", temp=27):
    """Give every finger width its own gds at VDS = 0, the same at every VGS and VSB."""
    path = Path(directory) / device / f"{corner}_{temp}.npz"
    with np.load(path) as stored:
        data = {key: stored[key] for key in stored.files}
    for index, width in enumerate(data["widths"]):
        data["gds"][index, :, :, 0, :] = conductances[float(width)]
    np.savez(path, **data)
    return Path(directory)
