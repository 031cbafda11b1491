"""Write the SPICE schematic of every cell that has a writer: python -m gilt.netlist OUTDIR [CELL ...]"""

import sys
from pathlib import Path

from gilt import sizing
from gilt.netlist import chopamp
from gilt.netlist.cells import WRITERS


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    outdir = Path(argv[0])
    names = argv[1:] or list(WRITERS) + ["chopamp"]
    outdir.mkdir(parents=True, exist_ok=True)
    if "chopamp" in names:
        print(f"wrote {chopamp.write(outdir)}")
        names = [name for name in names if name != "chopamp"]
    record = sizing.load(need=names)
    for name in names:
        path = outdir / f"{name}.spice"
        path.write_text(WRITERS[name](record[name]))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
