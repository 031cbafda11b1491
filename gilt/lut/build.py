"""Run the sweep decks and turn their raw files into lookup tables."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gilt import spice
from gilt.lut import grid

LUT_DIR = Path("build/lut")
CURVATURE = 0.4


def table_path(directory, device, corner, temp):
    return Path(directory) / device / f"{corner}_{temp}.npz"


def stack_small_signal(segments):
    """Composite gm, gds, gmb and noise of series segments sharing one gate.

    segments is a list (source end first) of dicts of arrays over bias points.
    Each segment carries i = gm*vgs + gmb*vbs + gds*vds + noise. The terminal
    current for a unit excitation is solved with KCL at the inner nodes.
    """
    count = len(segments)
    points = segments[0]["gm"].shape[0]
    gm = np.stack([segment["gm"] for segment in segments], axis=1)
    gds = np.stack([segment["gds"] for segment in segments], axis=1)
    gmb = np.stack([segment["gmb"] for segment in segments], axis=1)
    # Unknowns: inner node voltages v1..v(N-1) and the current i
    matrix = np.zeros((points, count, count))
    for k in range(count):
        if k > 0:
            matrix[:, k, k - 1] = gm[:, k] + gmb[:, k] + gds[:, k]   # source node of segment k
        if k < count - 1:
            matrix[:, k, k] = -gds[:, k]                             # drain node of segment k
        matrix[:, k, count - 1] = -1.0
    # Right-hand sides: excitations moved to the right of i_k - (...) = 0
    def solve(rhs):
        return np.linalg.solve(matrix, rhs[..., None])[..., 0][:, count - 1]

    unit = np.zeros((points, count))
    gate = -gm.copy()
    bulk = -gmb.copy()
    drain = unit.copy()
    drain[:, count - 1] = -gds[:, count - 1]
    result = {"gm": solve(gate), "gmb": solve(bulk), "gds": solve(drain)}
    weights = []
    for k in range(count):
        excitation = unit.copy()
        excitation[:, k] = -1.0
        weights.append(solve(excitation) ** 2)
    result["sid"] = sum(weight * segment["sid"] for weight, segment in zip(weights, segments))
    result["sfl"] = sum(weight * segment["sfl"] for weight, segment in zip(weights, segments))
    result["ids"] = segments[-1]["ids"]
    result["cgg"] = sum(segment["cgg"] for segment in segments)
    result["cgs"] = segments[0]["cgs"]
    result["cgd"] = segments[-1]["cgd"]
    result["ige"] = sum(segment["ige"] for segment in segments)
    result["vdss"] = segments[0]["vdss"]   # the source segment sees the whole VGS
    return result


def saved_name(name, segment, device, quantity):
    return f"@n.x{name}_{segment}.{grid.model_name(device)}[{quantity}]"


def segment_quantities(plot, name, segment, device):
    """One segment's recorded quantities as magnitudes, except the gate current.

    The gate current keeps its sign, because in a stack the drain segment's gate current can flow the
    other way (its drain above the gate) and the gate terminal carries the difference.
    """
    values = {}
    for quantity in grid.QUANTITIES:
        value = np.asarray(plot[saved_name(name, segment, device, quantity)])
        values[quantity] = value if quantity == "ige" else np.abs(value)
    return values


def vector(plot, key, path):
    """A saved device quantity, which ngspice may wrap in i() or v()."""
    for name in (key, f"i({key})", f"v({key})"):
        if name in plot:
            return plot[name]
    raise spice.SpiceError(f"{path}: no vector {key}")


def read_sweeps(folder, index_vsb, names):
    """The VDS sweeps of one VSB joined in axis order, each vector flattened with VGS inner."""
    plots = []
    for part in range(len(grid.VDS_SWEEPS)):
        path = Path(folder) / grid.raw_name(index_vsb, part)
        plots.append((path, spice.read_raw(path)[0]))
    return {name: np.concatenate([vector(plot, name, path) for path, plot in plots]) for name in names}, \
        plots[0][0]


def output_conductance(channel, current, vds):
    """gds along VDS (axis -2): the terminal current's slope where it is smooth, else the channel's gds.

    The model's gds is the channel's alone, while the drain terminal current also carries the gate and
    junction currents of every segment, which set gds of long stacks at low current. The slope is taken
    from VDS = 75 mV up, wherever the slopes on either side differ by at most CURVATURE of their mean,
    so the knee out of triode keeps the channel's gds. The last point keeps the ratio of the one before.
    """
    result = np.array(channel, dtype=float)
    steps = np.diff(vds)
    slopes = np.diff(current, axis=-2) / steps[:, None]
    back, fore = slopes[..., :-1, :], slopes[..., 1:, :]
    before, after = steps[:-1, None], steps[1:, None]
    central = (after * back + before * fore) / (before + after)
    smooth = (np.abs(fore - back) <= CURVATURE * np.abs(central)) & (central > 0)
    smooth[..., 0, :] = False
    inner = result[..., 1:-1, :]
    inner[smooth] = central[smooth]
    result[..., 1:-1, :] = inner
    ratio = result[..., -2, :] / np.maximum(channel[..., -2, :], np.finfo(float).tiny)
    result[..., -1, :] = np.where(smooth[..., -1, :], channel[..., -1, :] * ratio, channel[..., -1, :])
    return result


def collect(folder, device):
    """Arrays of shape (widths, lengths, vsb, vds, vgs) for every recorded quantity."""
    definition = grid.device(device)
    sign = definition.sign
    widths, lengths = definition.widths, definition.lengths()
    vgs, vds = grid.vgs_axis(), grid.vds_axis()
    shape = (len(widths), len(lengths), len(definition.vsb), len(vds), len(vgs))
    table = {quantity: np.zeros(shape) for quantity in grid.QUANTITIES}
    names = ["v(g)", "v(d)", "v(b)"]
    for width in widths:
        for length in lengths:
            name = grid.instance(width, length)
            count = grid.segments(length)
            for segment in range(count):
                extra = (grid.TERMINAL,) if segment == count - 1 else ()
                names += [saved_name(name, segment, device, quantity) for quantity in grid.QUANTITIES + extra]
    for index_vsb, vsb in enumerate(definition.vsb):
        plot, path = read_sweeps(folder, index_vsb, names)
        expected_g = np.tile(sign * vgs, len(vds))
        expected_d = np.repeat(sign * vds, len(vgs))
        for name, expected in (("v(g)", expected_g), ("v(d)", expected_d)):
            values = plot[name]
            if values.shape != expected.shape or not np.allclose(values, expected, atol=1e-6):
                raise spice.SpiceError(f"{path}: the sweep of {name} is not the grid's")
        if not np.allclose(plot["v(b)"], -sign * vsb, atol=1e-6):
            raise spice.SpiceError(f"{path}: the bulk is not at VSB = {vsb}")
        for index_w, width in enumerate(widths):
            for index_l, length in enumerate(lengths):
                name = grid.instance(width, length)
                count = grid.segments(length)
                segments = [segment_quantities(plot, name, segment, device) for segment in range(count)]
                values = segments[0] if count == 1 else stack_small_signal(segments)
                for quantity in grid.QUANTITIES:
                    table[quantity][index_w, index_l, index_vsb] = \
                        np.abs(values[quantity]).reshape(len(vds), len(vgs))
                # The model gives the drain segment's currents in the sense of its channel current
                drain = plot[saved_name(name, count - 1, device, grid.TERMINAL)] * \
                    np.sign(plot[saved_name(name, count - 1, device, "ids")])
                terminal = drain.reshape(len(vds), len(vgs))
                table["gds"][index_w, index_l, index_vsb] = output_conductance(
                    table["gds"][index_w, index_l, index_vsb], terminal, vds)
    return table


def build_one(directory, device, corner, temp):
    folder = Path(directory) / "runs" / f"{device}_{corner}_{temp}"
    job = spice.Job(folder, grid.deck(device, corner, temp), grid.outputs(device), "sweep.sp")
    spice.run(job)
    table = collect(folder, device)
    for output in grid.outputs(device):
        (folder / output).unlink()
    path = table_path(directory, device, corner, temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    definition = grid.device(device)
    np.savez(path, device=device, corner=corner, temp=temp, widths=np.array(definition.widths),
             lengths=np.array(definition.lengths()), vsb=np.array(definition.vsb), vds=grid.vds_axis(),
             vgs=grid.vgs_axis(), **{key: stored(value) for key, value in table.items()})
    return path


def stored(values):
    """A float32 copy in which no value above zero underflows to zero.

    Far below threshold the 1/f density of a long narrow finger lies under float32's range (1e-46 A^2/Hz for
    the thick-oxide NMOS of 1 um by 10 um at VSB 1 V), and a zero there would make the table bad when loaded.
    """
    return np.where(values > 0, np.maximum(values, np.finfo(np.float32).tiny), values).astype(np.float32)


def build(directory=LUT_DIR, devices=tuple(grid.DEVICES), corners=grid.CORNERS, temps=grid.TEMPS,
          parallel=None):
    combos = [(device, corner, temp) for device in devices for corner in corners for temp in temps]
    with ThreadPoolExecutor(max_workers=parallel or spice.workers()) as pool:
        futures = [pool.submit(build_one, directory, *combo) for combo in combos]
        errors = [future.exception() for future in futures]
    failed = [error for error in errors if error is not None]
    if failed:
        raise failed[0]
    return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID lookup tables.")
    parser.add_argument("--out", default=str(LUT_DIR))
    parser.add_argument("--device", action="append", choices=list(grid.DEVICES))
    parser.add_argument("--corner", action="append", choices=list(grid.CORNERS))
    parser.add_argument("--temp", action="append", type=int, choices=list(grid.TEMPS))
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default one per core)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs {args.jobs} is not a positive count")
    start = time.time()
    paths = build(args.out, tuple(args.device or grid.DEVICES), tuple(args.corner or grid.CORNERS),
                  tuple(args.temp or grid.TEMPS), parallel=args.jobs)
    print(f"built {len(paths)} tables in {args.out} in {(time.time() - start) / 60:.1f} min "
          f"on {args.jobs or spice.workers()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
