"""Device sizing from gm/ID, L and ID, and switch sizing from on-resistance."""

import math
import warnings
from dataclasses import asdict, dataclass

from gilt.lut import grid
from gilt.lut.lookup import LUT_DIR, lookup

MAX_FINGERS = 64      # more fingers than this is a different placement problem
MIN_FRACTION = 0.5    # a request below half a finger of the narrowest width cannot be met
ROUNDING = 0.05       # finger rounding that moves the current density by less than this is taken widest-first
GM_ID_SHIFT = 0.05    # a rounding that moves gm/ID by more than this is warned of


class SizingError(ValueError):
    """A request that no characterised finger width and count can meet."""


class RoundingWarning(UserWarning):
    """Whole fingers that move gm/ID away from the request by more than GM_ID_SHIFT."""


@dataclass
class Sized:
    name: str
    device: str
    kind: str                 # "gm_id" or "switch"
    corner: str
    temp: int
    finger_width: float       # um
    fingers: int
    length: float             # um, a stack for 20, 40 and 60
    vds: float
    vsb: float
    vgs: float
    ids: float                # A, whole device
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    ig: float
    sid: float                # A^2/Hz
    sfl: float                # A^2/Hz at 1 Hz
    gm_id: float
    vdss: float = None        # V, drain saturation voltage from the table
    requested_gm_id: float = None
    ron: float = None         # ohm, switches
    warning: str = None       # set when the whole fingers move gm/ID by more than GM_ID_SHIFT

    @property
    def width(self):
        return self.finger_width * self.fingers

    def record(self):
        data = asdict(self)
        data["width"] = self.width
        return data


EXTENSIVE = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "ig", "sid", "sfl")


def _scaled(finger, fingers):
    return {key: finger[key] * fingers for key in EXTENSIVE}


def size(name, device, gm_id, length, drain_current, vds, vsb, corner="tt", temp=27, finger_width=None,
         fingers=None, directory=LUT_DIR, widths=None):
    """Finger width and count for a gm/ID, L and ID, and the device's predicted small-signal figures.

    The predicted gm is gm/ID from the table times the drain current. With the
    finger width and count both given, only VGS and the figures are found.
    """
    widths = candidates(device, finger_width, widths)
    if not drain_current > 0:
        raise SizingError(f"{name}: drain current {drain_current:g} A is not positive")
    if fingers is not None and fingers > MAX_FINGERS:
        raise SizingError(f"{name}: {fingers} fingers is more than the limit of {MAX_FINGERS}")
    if finger_width is not None and fingers is not None:
        return _complete(name, device, corner, temp, finger_width, fingers, length, vds, vsb,
                         drain_current, gm_id, directory)
    choices = []
    for width in widths:
        finger = lookup(device, corner, temp, width, length, vds, vsb, gm_id=gm_id, directory=directory)
        exact = drain_current / finger["ids"]
        count = fingers if fingers is not None else max(1, round(exact))
        if exact < MIN_FRACTION and fingers is None:
            continue
        if count > MAX_FINGERS:
            continue
        # Within the rounding limit the widest finger wins, past it the least rounding
        error = abs(count / exact - 1)
        choices.append((error > ROUNDING, error if error > ROUNDING else -width, count, width))
    if not choices:
        narrow = lookup(device, corner, temp, min(widths), length, vds, vsb, gm_id=gm_id, directory=directory)
        exact = drain_current / narrow["ids"]
        if exact < MIN_FRACTION:
            raise SizingError(f"{name}: {drain_current:.3g} A at gm/ID {gm_id:g} needs {exact:.2f} of a "
                              f"{min(widths):g} um finger, less than half the narrowest finger")
        raise SizingError(f"{name}: {drain_current:.3g} A at gm/ID {gm_id:g} needs more than "
                          f"{MAX_FINGERS} fingers of {max(widths):g} um")
    *_, count, width = min(choices)
    return _complete(name, device, corner, temp, width, count, length, vds, vsb, drain_current, gm_id,
                     directory)


def candidates(device, finger_width, widths):
    """Finger widths to try: the one given, else those given, else every width of the device's grid."""
    if finger_width is not None:
        return (finger_width,)
    return grid.device(device).widths if widths is None else tuple(widths)


def rounding_warning(name, requested, achieved, fingers, width):
    """The warning for a gm/ID moved by the finger rounding, or None within GM_ID_SHIFT."""
    if requested is None:
        return None
    shift = achieved / requested - 1
    if abs(shift) <= GM_ID_SHIFT:
        return None
    return (f"{name}: {fingers} fingers of {width:g} um give gm/ID {achieved:.4g} /V for the {requested:.4g} /V "
            f"asked ({100 * shift:+.1f} %, more than {100 * GM_ID_SHIFT:g} %)")


def _complete(name, device, corner, temp, width, count, length, vds, vsb, drain_current, gm_id, directory):
    finger = lookup(device, corner, temp, width, length, vds, vsb, ids=drain_current / count,
                    directory=directory)
    figures = _scaled(finger, count)
    figures["gm"] = finger["gm_id"] * drain_current
    warning = rounding_warning(name, gm_id, finger["gm_id"], count, width)
    if warning:
        warnings.warn(warning, RoundingWarning, stacklevel=3)
    return Sized(name, device, "gm_id", corner, temp, width, count, length, vds, vsb, finger["vgs"],
                 gm_id=finger["gm_id"], vdss=finger["vdss"], requested_gm_id=gm_id, warning=warning, **figures)


def switch_bias(device, signal, supply):
    """VGS, VSB of a fully-on switch passing a signal at the given level."""
    if grid.device(device).sign == +1:
        return supply - signal, signal
    return signal, supply - signal


def size_switch(name, device, ron_max, signal, supply=1.2, length=None, corner="ss", temp=0,
                finger_width=None, fingers=None, directory=LUT_DIR, widths=None):
    """Least total width whose on-resistance at the signal level is at most ron_max, by default at the
    device's shortest L."""
    vgs, vsb = switch_bias(device, signal, supply)
    definition = grid.device(device)
    length = min(definition.singles) if length is None else length
    widths = candidates(device, finger_width, widths)
    choices = []
    for width in widths:
        finger = lookup(device, corner, temp, width, length, 0.0, vsb, vgs=vgs, directory=directory)
        count = fingers if fingers is not None else max(1, math.ceil(1 / (ron_max * finger["gds"])))
        if count <= MAX_FINGERS:
            choices.append((count * width, count, width, finger))
    if not choices:
        raise SizingError(f"{name}: {ron_max:g} ohm needs more than {MAX_FINGERS} fingers")
    _, count, width, finger = min(choices, key=lambda choice: choice[:3])
    figures = _scaled(finger, count)
    return Sized(name, device, "switch", corner, temp, width, count, length, 0.0, vsb, vgs,
                 gm_id=finger["gm_id"], vdss=finger["vdss"], ron=1 / figures["gds"], **figures)
