"""Write the GDS of every cell that has a generator: python -m gilt.layout OUTDIR [CELL ...]"""

import sys
from pathlib import Path

from gilt import sizing
from gilt.layout.cells import GENERATORS


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    outdir = Path(argv[0])
    names = argv[1:] or list(GENERATORS)
    record = sizing.load(need=names)
    outdir.mkdir(parents=True, exist_ok=True)
    for name in names:
        canvas = GENERATORS[name](record[name])
        canvas.write(outdir / f"{name}.gds")
        print(f"wrote {outdir / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
