"""Design charts from the lookup tables: python -m gilt.lut.plots OUTDIR [LUT]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from gilt.lut import grid
from gilt.lut.lookup import LUT_DIR, OffGridError, lookup

CHART_LENGTHS = (0.13, 0.45, 0.5, 2.0, 10.0, 40.0)    # those of each device's grid are drawn
WIDTH = 5.0
VDS = 0.6
GM_ID = np.linspace(4, 28, 49)


def curves(device, corner, temp, length, directory=LUT_DIR):
    rows = []
    for target in GM_ID:
        try:
            rows.append(lookup(device, corner, temp, WIDTH, length, VDS, 0.0, gm_id=float(target),
                              directory=directory))
        except OffGridError:
            rows.append(None)
    keep = [(target, row) for target, row in zip(GM_ID, rows) if row is not None]
    if not keep:
        raise OffGridError(f"no gm/ID of the chart lies on the grid for {device} L={length}")
    return np.array([target for target, _ in keep]), keep


def chart(device, corner="tt", directory=LUT_DIR):
    figure, axes = plt.subplots(2, 3, figsize=(12, 7))
    styles = {0: ":", 27: "-", 100: "--"}
    lengths = [length for length in CHART_LENGTHS if length in grid.lengths(device)]
    for temp in grid.TEMPS:
        for index, length in enumerate(lengths):
            colour = f"C{index}"
            label = f"L={length:g} um" if temp == 27 else None
            x, rows = curves(device, corner, temp, length, directory)
            get = lambda key: np.array([row[key] for _, row in rows])
            axes[0, 0].semilogx(get("ic"), x, styles[temp], color=colour, label=label)
            axes[0, 1].semilogy(x, get("id_w") * 1e6, styles[temp], color=colour)
            axes[0, 2].plot(x, get("gm_gds"), styles[temp], color=colour)
            axes[1, 0].semilogy(x, get("ft"), styles[temp], color=colour)
            axes[1, 1].semilogy(x, get("vn_thermal") * 1e9, styles[temp], color=colour)
            axes[1, 2].semilogy(x, get("vn_flicker_1hz") * 1e9 / np.sqrt(1e3), styles[temp], color=colour)
    titles = [("inversion coefficient", "gm/ID (1/V)"), ("gm/ID (1/V)", "ID/W (uA/um)"),
              ("gm/ID (1/V)", "gm/gds"), ("gm/ID (1/V)", "fT (Hz)"),
              ("gm/ID (1/V)", "thermal, nV/rtHz"), ("gm/ID (1/V)", "1/f at 1 kHz, nV/rtHz")]
    for axis, (xlabel, ylabel) in zip(axes.flat, titles):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.grid(True, which="both", alpha=0.3)
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(f"{device}, {corner}, W={WIDTH:g} um finger, VDS={VDS} V, VSB=0; "
                    f"dotted 0 C, solid 27 C, dashed 100 C. Noise is input-referred for one finger.")
    figure.tight_layout()
    return figure


def main(argv):
    outdir = Path(argv[0]) if argv else Path("build/lut-plots")
    directory = Path(argv[1]) if len(argv) > 1 else LUT_DIR
    outdir.mkdir(parents=True, exist_ok=True)
    for device in grid.DEVICES:
        figure = chart(device, directory=directory)
        path = outdir / f"{device}.png"
        figure.savefig(path, dpi=55)
        plt.close(figure)
        # A palette image keeps the committed charts small
        Image.open(path).convert("P", palette=Image.Palette.ADAPTIVE, colors=64).save(path, optimize=True)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
