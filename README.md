# gilt

gilt sizes weak-inversion analog circuits on IHP SG13G2. It characterises the kit's MOS devices in ngspice,
sizes circuits from gm/ID lookup tables, writes their SPICE netlists and testbenches, and draws their layouts
with klayout.db. Its first block is the fully differential chopper-stabilized biosignal amplifier `chopamp`
of a battery-free UHF sensor tag. Today it sizes the whole amplifier and writes its netlist, and it draws the
first central cells, the ABBA input pair `inpair` and the chopper `chopper`, and takes them through
sign-off.

## Set-up and running

On a fresh clone, from the repository root, two commands do everything. The first of them to run creates
`.venv` and installs gilt into it with its packages from PyPI (numpy, scipy, pandas, matplotlib, pillow,
klayout and pytest). None is replaced.

The tests, which build the lookup tables and the netlists they need:

    make test

The main job, which builds the lookup tables and cross-checks them, sizes the amplifier, builds every
layout and schematic, checks the amplifier's operating point and runs sign-off:

    make all

pytest prints every listed miss (a strict xfail) with its reason.

## Tools

gilt needs `signoff`, the machine's sign-off command, with ngspice, Magic, Netgen and KLayout and the
ihp-sg13g2 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run signoff/chopamp.toml` means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout

| path | contents |
|---|---|
| `gilt/spice` | batch ngspice runs and the raw-file reader |
| `gilt/lut` | gm/ID lookup tables, lookups, their cross-check and charts |
| `gilt/sizer` | the sizer and its `.op` check |
| `gilt/amp` | amplifier device list, budgets, summing-node study and the netlist's operating-point check |
| `gilt/benchpost` | post-processing of the chopped transient and the loop gain |
| `gilt/layout` | technology, MOS rows, contacts and vias, guard rings, the cells |
| `gilt/netlist` | SPICE schematics written from the sizing record |
| `design/cells.sizes.json` | provisional sizes of the first cells |
| `design/chopamp.sizes.json`, `design/chopamp.spice` | generated sizing record and netlist of the amplifier |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design-review table |

## Continuous integration

`.ci/run` installs the Python packages into `.venv`, builds the lookup tables, runs the cross-checks,
sizes the amplifier, writes layouts and netlists, runs the tests and then `signoff run` on what it has
just built. It prints the minutes of every step and the pending list.

| step | minutes, 8 cores (measured) | minutes, 2 cores (estimated) |
|---|---|---|
| install | 0.6 | 0.6 |
| lookup tables | 2.1 | 6 |
| lutcheck, opcheck, sizes | 0.2 | 0.6 |
| ampcheck | 0.9 | 1.5 |
| pytest | 2.6 | 4 |
| signoff, with the benches at 15 points and the chop bench's 120 mismatch runs | 13.4 | 60 |
| total | 19.9 | 73 |

The 8-core column is a run of `.ci/run` on a clean clone of commit 85f241d on this machine. The 2-core
column scales each step by the CPU time it used; for signoff, the 41 minutes estimated for the run of
commit 75d0aec (8.7 minutes on 8 cores), scaled by the longer run. On 2 cores the whole would overrun the
60-minute limit of CI; the chop bench's reruns on a time step (design review R25) take much of it.
