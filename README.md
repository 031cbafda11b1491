# gilt

gilt sizes weak-inversion analog circuits on IHP SG13G2. It characterises the kit's MOS devices in ngspice,
sizes circuits from gm/ID lookup tables, writes their SPICE netlists and testbenches, and draws their layouts
with klayout.db. Its first block is the fully differential chopper-stabilized biosignal amplifier `chopamp`
of a battery-free UHF sensor tag. Today it sizes the whole amplifier (its second design, with a
thick-oxide input pair) and writes its netlist, and it draws two cells and takes them through sign-off:
the chopper `chopper`, which `chopamp` instantiates four times, and a provisional thin-oxide ABBA pair
`inpair`, which `chopamp` does not use.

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
| `gilt/lut` | gm/ID lookup tables of `sg13_lv_nmos`, `sg13_lv_pmos` and `sg13_hv_nmos`, lookups, their cross-check and charts |
| `gilt/sizer` | the sizer and its `.op` check |
| `gilt/amp` | amplifier device list, budgets, summing-node study, the netlist's operating-point check and the noise sum from the operating point |
| `gilt/bench` | the testbenches that signoff runs, their figures, and a second calculation of each figure |
| `gilt/benchpost` | post-processing of the chopped transient and the loop gain |
| `gilt/layout` | technology, MOS rows, contacts and vias, guard rings, the cells |
| `gilt/netlist` | SPICE schematics written from the sizing record |
| `design/cells.sizes.json` | provisional sizes of the first cells |
| `design/chopamp.sizes.json`, `design/chopamp.spice` | generated sizing record and netlist of the amplifier |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design-review table |

## Continuous integration

`.ci/run` runs `make test` and then `make all` on a clean clone, as written above, so it installs the
Python packages into `.venv`, builds the lookup tables and netlists, runs the tests, the cross-checks and
the sizing, and then `signoff run` on what it has just built. Each step of the Makefile prints a line with
its name and the time, from which `.ci/run` prints the minutes of every step, and then the pending list.

| step | minutes, 8 cores (measured) | minutes, 2 cores (estimated) |
|---|---|---|
| install | 0.8 | 0.8 |
| lookup tables (45, the thick-oxide NMOS added) | 4.6 | 17 |
| pytest (one process) | 8.4 | 8.4 |
| lutcheck, opcheck, sizes | 0.6 | 1.2 |
| ampcheck (one process) | 2.1 | 2.1 |
| study | 1.2 | 1.2 |
| signoff, with the benches at 15 points and the chop bench's 120 mismatch runs | 21.6 | 86 |
| total | 39.3 | 117 |

The 8-core column is the CI run of commit 1b89150 on a clean clone on this machine, with no other job
running. pytest and ampcheck run one ngspice process at a time, so two cores do not slow them. The 2-core
column is not measured. For the tables it halves 30 tables at 59 CPU-seconds (user time) and 15
thick-oxide tables at 16 to 18 CPU-seconds each, as timed with `python -m gilt.lut.build` for single
tables. For the cross-checks it doubles the 8-core minutes, and for the study, which runs two ngspice
processes at a time, it keeps them. For signoff it takes four times the 8-core minutes, an upper bound
for a step that kept eight cores busy. On two cores the whole would overrun the 60-minute limit of CI by
far; the chop bench's 120 runs and their reruns on a time step (design review R25) take most of it, and
measuring and cutting it is the next issue's.
