"""Lookups in the gm/ID tables. Nothing is extrapolated."""

import math
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from gilt.lut import grid
from gilt.lut.grid import LookupError_, UnknownDeviceError

LUT_DIR = Path("build/lut")
BOLTZMANN_OVER_Q = 8.617333262e-5
FLOOR = 1e-30
TOLERANCE = 1e-9


class OffGridError(LookupError_, ValueError):
    """A request outside the characterised grid."""


class TableError(LookupError_, RuntimeError):
    """A table that is missing, unreadable or not of the expected shape."""


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def table_path(directory, device, corner, temp):
    return Path(directory) / device / f"{corner}_{temp}.npz"


def _index(axis, value, name):
    """Grid index of a value that must be on the axis."""
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-6 * max(1.0, abs(point)):
            return index
    raise OffGridError(f"{name} {value:g} is not on the grid {', '.join(f'{v:g}' for v in axis)}")


def _bracket(axis, value, name):
    """Lower index and weight of the upper point for a value inside an axis."""
    low, high = axis[0], axis[-1]
    if not (low - TOLERANCE <= value <= high + TOLERANCE) or math.isnan(value):
        raise OffGridError(f"{name} {value:g} V is outside the grid {low:g} to {high:g} V")
    position = int(np.searchsorted(axis, value, side="right") - 1)
    position = min(max(position, 0), len(axis) - 2)
    span = axis[position + 1] - axis[position]
    weight = (value - axis[position]) / span
    return position, min(max(weight, 0.0), 1.0)


class Table:
    """The table of one device at one corner and temperature."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"lookup table {path} is missing (make lut builds it)")
        try:
            with np.load(path) as data:
                self.data = {key: data[key] for key in data.files}
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"lookup table {path} cannot be read: {error}") from None
        needed = ("device", "corner", "temp", "widths", "lengths", "vsb", "vds", "vgs") + grid.QUANTITIES
        missing = [key for key in needed if key not in self.data]
        if missing:
            raise TableError(f"lookup table {path} lacks {', '.join(missing)}")
        self.path = path
        self.widths = self.data["widths"]
        self.lengths = self.data["lengths"]
        self.vsb = self.data["vsb"].astype(float)
        self.vds = self.data["vds"].astype(float)
        self.vgs = self.data["vgs"].astype(float)
        self.device = str(self.data["device"])
        self.corner = str(self.data["corner"])
        self.temp = float(self.data["temp"])
        for name in ("widths", "lengths", "vsb", "vds", "vgs"):
            axis = np.asarray(self.data[name], dtype=float)
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or np.any(axis < 0) \
                    or np.any(np.diff(axis) <= 0):
                raise TableError(f"lookup table {path} is bad: its {name} axis does not rise from zero or "
                                 f"above in distinct steps")
        if self.device not in grid.DEVICES:
            raise TableError(f"lookup table {path} is bad: it holds the unknown device '{self.device}'")
        definition = grid.device(self.device)
        expected = {"widths": definition.widths, "lengths": definition.lengths(), "vsb": definition.vsb,
                    "vds": grid.vds_axis(), "vgs": grid.vgs_axis()}
        for name, axis in expected.items():
            held = np.asarray(self.data[name], dtype=float)
            if held.shape != np.shape(axis) or not np.allclose(held, axis, rtol=0, atol=1e-6):
                raise TableError(f"lookup table {path} is bad: its {name} axis "
                                 f"({', '.join(f'{value:g}' for value in held)}) is not the grid of {self.device} "
                                 f"({', '.join(f'{value:g}' for value in axis)})")
        shape = (len(self.widths), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        conducting = self.vds > 0
        for quantity in grid.QUANTITIES:
            values = self.data[quantity]
            if values.shape != shape:
                raise TableError(f"lookup table {path} is bad: {quantity} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"lookup table {path} is bad: {quantity} holds values that are not finite")
            # A model without gate tunnelling has no gate current anywhere
            vanishing = quantity == "ige" and not definition.tunnelling
            if np.any(values < 0) or not (vanishing or np.all(values[:, :, :, conducting, :] > 0)):
                raise TableError(f"lookup table {path} is bad: {quantity} holds values that are negative, or "
                                 f"zero where VDS is above zero, where the table stores magnitudes")
        self.logs = {quantity: np.log(np.maximum(self.data[quantity].astype(float), FLOOR))
                     for quantity in grid.QUANTITIES}

    def profile(self, width, length, vds, vsb):
        """Every quantity along the VGS axis at one VDS and VSB, interpolated in log."""
        index_w = _index(self.widths, width, "finger width (um)")
        index_l = _index(self.lengths, length, "L (um)")
        lowest = self.vds[1] if self.vds[0] == 0 else self.vds[0]
        if 0 < vds < lowest - TOLERANCE:
            raise OffGridError(f"VDS {vds:g} V lies below {lowest:g} V, the lowest VDS above zero that the "
                               f"table covers (the drain current vanishes at VDS = 0, so nothing between is "
                               f"interpolated)")
        low_s, weight_s = _bracket(self.vsb, vsb, "VSB")
        low_d, weight_d = _bracket(self.vds, vds, "VDS")
        result = {}
        for quantity, logs in self.logs.items():
            block = logs[index_w, index_l]
            value = 0.0
            for step_s, factor_s in ((0, 1 - weight_s), (1, weight_s)):
                if factor_s == 0:
                    continue
                for step_d, factor_d in ((0, 1 - weight_d), (1, weight_d)):
                    if factor_d == 0:
                        continue
                    value = value + factor_s * factor_d * block[low_s + step_s, low_d + step_d]
            result[quantity] = value
        return result

    def at(self, width, length, vds, vsb, vgs=None, gm_id=None, ids=None):
        """All quantities at one bias, given exactly one of VGS, gm/ID and the finger's drain current."""
        if sum(value is not None for value in (vgs, gm_id, ids)) != 1:
            raise ValueError("give exactly one of vgs, gm_id and ids")
        profile = self.profile(width, length, vds, vsb)
        gm_id_curve = np.exp(profile["gm"] - profile["ids"])
        if gm_id is not None:
            if vds <= 0:
                raise OffGridError("gm/ID is not defined at VDS = 0")
            vgs = self._solve_vgs(profile, gm_id_curve, gm_id)
        if ids is not None:
            vgs = self._solve_current(profile, ids)
        low, weight = _bracket(self.vgs, vgs, "VGS")
        values = {quantity: float(np.exp((1 - weight) * logs[low] + weight * logs[low + 1]))
                  for quantity, logs in profile.items()}
        if values["ige"] <= FLOOR * (1 + 1e-6):
            values["ige"] = 0.0
        return self._derive(values, vgs, width, gm_id_curve)

    def _solve_vgs(self, profile, curve, target):
        peak = int(np.argmax(curve))
        if target > curve[peak] * (1 + 1e-9):
            raise OffGridError(f"gm/ID {target:g} /V is above the largest on the grid, {curve[peak]:.4g} /V")
        if target < curve[-1]:
            raise OffGridError(f"gm/ID {target:g} /V is below the smallest on the grid, {curve[-1]:.4g} /V "
                               f"at VGS {self.vgs[-1]:g} V")
        for low in range(peak, len(curve) - 1):
            if curve[low] >= target >= curve[low + 1]:
                break
        else:
            raise OffGridError(f"gm/ID {target:g} /V is not reached above the peak")

        def value(vgs):
            weight = (vgs - self.vgs[low]) / (self.vgs[low + 1] - self.vgs[low])
            gm = (1 - weight) * profile["gm"][low] + weight * profile["gm"][low + 1]
            ids = (1 - weight) * profile["ids"][low] + weight * profile["ids"][low + 1]
            return math.exp(gm - ids) - target

        left, right = self.vgs[low], self.vgs[low + 1]
        for _ in range(60):
            middle = 0.5 * (left + right)
            if value(middle) > 0:
                left = middle
            else:
                right = middle
        return 0.5 * (left + right)

    def _solve_current(self, profile, target):
        logs = profile["ids"]
        if not target > 0:
            raise OffGridError(f"drain current {target:g} A is not positive")
        goal = math.log(target)
        if goal < logs[0] or goal > logs[-1]:
            raise OffGridError(f"a finger current of {target:.4g} A lies outside the grid, "
                               f"{math.exp(logs[0]):.3g} to {math.exp(logs[-1]):.3g} A")
        low = int(np.searchsorted(logs, goal, side="right") - 1)
        low = min(max(low, 0), len(logs) - 2)
        if not logs[low] <= goal <= logs[low + 1]:
            raise OffGridError(f"the drain current is not monotonic in VGS near {target:.4g} A")
        weight = (goal - logs[low]) / (logs[low + 1] - logs[low])
        return float(self.vgs[low] + weight * (self.vgs[low + 1] - self.vgs[low]))

    def _derive(self, values, vgs, width, curve):
        ut = thermal_voltage(self.temp)
        peak = float(np.max(curve))
        n = 1.0 / (ut * peak)
        gm, ids = values["gm"], values["ids"]
        ratio = gm / ids
        out = dict(values)
        out["ig"] = out.pop("ige")
        out.update(
            vgs=vgs,
            gm_id=ratio,
            id_w=ids / width,
            gm_gds=gm / values["gds"],
            ft=gm / (2 * math.pi * values["cgg"]),
            vn_thermal=math.sqrt(values["sid"]) / gm,
            vn_flicker_1hz=math.sqrt(values["sfl"]) / gm,
            n=n,
            ic=inversion_coefficient(ratio, n, ut),
        )
        return out


def inversion_coefficient(gm_id, n, ut):
    """EKV: gm*n*UT/ID = (sqrt(1 + 4 IC) - 1) / (2 IC), solved for IC."""
    x = gm_id * n * ut
    if not 0 < x <= 1 + 1e-9:
        raise OffGridError(f"gm*n*UT/ID = {x:.4g} lies outside (0, 1]")
    x = min(x, 1.0)
    return (1 - x) / (x * x)


@lru_cache(maxsize=64)
def table(device, corner, temp, directory=str(LUT_DIR)):
    grid.device(device)
    if corner not in grid.CORNERS:
        raise OffGridError(f"corner '{corner}' is not characterised ({', '.join(grid.CORNERS)})")
    if temp not in grid.TEMPS:
        raise OffGridError(f"temperature {temp} C is not characterised ({', '.join(map(str, grid.TEMPS))})")
    result = Table(table_path(directory, device, corner, temp))
    held = (result.device, result.corner, result.temp)
    if held != (device, corner, temp):
        raise TableError(f"lookup table {result.path} is bad: it holds {' '.join(map(str, held))}, not "
                         f"{device} {corner} {temp}")
    return result


def lookup(device, corner, temp, width, length, vds, vsb, *, gm_id=None, vgs=None, ids=None,
           directory=LUT_DIR):
    """Every recorded and derived quantity of one finger at one bias."""
    return table(device, corner, temp, str(directory)).at(width, length, vds, vsb, vgs=vgs, gm_id=gm_id,
                                                          ids=ids)
