# Testbenches

The benches of `chopamp` are Python drivers in `gilt.bench` that signoff runs as commands at every corner
and temperature, with the netlist and model header it hands them. Each one settles the amplifier from a
power-up with a reset pulse (5 ms of transient, `rst` held for the first 1 ms) and starts its DC solution
from that state with `.nodeset`, because the amplifier also has a DC state with both outputs at ground
(design review R16).
The `.nodeset` only guides the solver, so every DC solution is judged afterwards (see Designed state).
Every bench prints `name = value` lines, and as comments the state of each DC solution it used. A bench
that cannot make a figure (an ngspice error, a DC solution outside the designed state or taken from
ngspice's transient fallback, a sweep without an upper or a lower −3 dB point, a loop gain without a
crossover, a start-up that does not end in the designed state) exits with 1, and signoff counts the run as
giving no value.

| bench | analysis | figures |
|---|---|---|
| op | `.op` | `idd_ua` (−i(vdd)), `margin_mv` (least VDS − VDSsat), `vsum_mv` (summing-node common mode against `vcm`) |
| ac | `.ac` 0.1 mHz to 1 MHz, `clk` low and high | `gain_db` (peak), `bw_hz`, `fhp_hz`, `zin_mohm` (one input to AC ground at 10 kHz, the other held) |
| noise | `.noise` at 1 kHz, `clk` low and high | `vn1k_nv` |
| loop | Middlebrook double injection at `fbp` and `fbn`, both phases | `pm_deg`, `ugf_hz`, `cm_pm_deg` |
| startup | transient from a dead supply with reset | `startup_us` after the release of reset, to 1 mV; `release_mv`, the summing nodes against `vcm` as reset is released |
| chop | `.ac` for the peak static gain, then a 3 ms transient at 10 kHz from reset, inputs shorted or at a DC input | `offset_uv`, `settle_uv`, `ripple_mvpp` |

## Designed state

Every analysis that rests on a DC operating point solves `.op` first, in the same control block, and
prints `v(vcm)`, the outputs and the summing nodes (`v(xdut.sp)`, `v(xdut.sn)`). The loop decks and the
open-loop `.ac` print the feedback pins `fbp` and `fbn` as well. This covers the op bench, the gain and
input-impedance decks of both phases, the noise decks, all eight loop decks, the open-loop `.ac` and the
static gain of the chop bench. ngspice solves the same point again for `.ac` and `.noise` from the same
`.nodeset`. At tt, 27 °C the `.ac` and `.noise` results of the first design were bit for bit the same
with and without the preceding `.op`, and so was the `.ac` in the second state. The bench fails unless
the point is the designed state, and its message names the quantity and its value.

| quantity | limit |
|---|---|
| output common mode against `vcm` | ±40 mV |
| differential output | ±40 mV |
| summing-node common mode against `vcm` | ±40 mV |
| summing-node difference | ±40 mV |
| feedback-pin common mode against `vcm` (loop decks) | ±40 mV |
| feedback-pin difference (loop decks) | ±40 mV |

The 40 mV is the node limit of ampcheck. The start-up bench applies the same limits to the mean of the
last 0.5 ms of its transient. In the second state of the first design at tt, 27 °C (reached from a
`.nodeset` with the outputs, summing nodes and first-stage outputs at ground) the output common mode lay
365.7 mV below `vcm` and the `.ac` gave a peak gain of −18 dB, which the benches used to print as figures.

When Newton iteration, gmin stepping and source stepping all fail, ngspice 45 runs a short transient
instead ("Note: Transient op started", "Note: Transient op finished successfully") and goes on from its
last point without an error, although that point is no DC solution. A log that shows this fallback or a
failed `.op` ("The operating point could not be simulated successfully", "op simulation(s) aborted", "DC
solution failed", "Timestep too small") fails the bench, even when the printed values lie inside the
limits. A point that needed gmin or source stepping is a DC solution, and the printed state names the
stepping.

The limits are taken against `vcm`, so a point with `vcm` collapsed to ground together with the outputs
and summing nodes would pass. No such state has been seen, and the case is kept as a listed miss.

The pseudo-resistors leave the summing nodes and their own middle nodes with as little as 1e-15 S when
cold. From the settled state Newton then fails, and gmin stepping, source stepping and the transient
fallback end in the second state (7 of 15 points of the second design before the change below). Every deck
that solves `.op` therefore places a noiseless 10 Gohm resistor with a 1e20 H choke in series across each
pseudo-resistor, from the summing node and from the middle node to the feedback node (`hold` in
`gilt.amp.check`). At ss, 0 °C `.op` converges with 10 Gohm and not with 100 Gohm. Across the element the
resistor pulls each node to the level the element itself pulls it to, so the state is the one the circuit
reaches in the seconds after reset; the choke opens it at every frequency of the sweeps (1.6e-17 S at
0.1 mHz). A hold to `vcm`, our first version, pinned the summing nodes there while the outputs sat 34 mV
below it, and opened the element's DC feedback for mismatch samples (design review R63). A transient takes
a choke of 1e15 H, because 1e20 H stops it at its first steps.

The chop bench judges the mean of the last chopper period of its run in the same way, so a run that starts
from a transient fallback or ends with both outputs at ground fails (design review R67).

## Operating point and sweeps

The bias source of the benches hangs from `vdd` (`ib vdd ibias`), so −i(vdd) already holds the 45 nA bias
input that the supply row counts, and the op bench reports −i(vdd) with nothing added. Every bench loads
each output with 1 pF to ground, and every figure of the benches holds for that load.

The settled state is cached in `build/settle` for the other benches of the same point. Its key is a hash
of every attempt's whole deck with the netlist, header and other included files read in, of the kit's
ngspice files (`.spiceinit`, model libraries and OSDI models) and of the code that writes the `.nodeset`
line. A changed netlist, corner, reset timing or ladder therefore settles again. Comment lines are
left out of the key, because signoff heads each bench's netlist with the bench's name. Until commit
7f15962 they were not, so every bench settled its own point (about 105 settling transients in one CI run
instead of 30).

The AC sweep starts at 0.1 mHz, because the high-pass corner of the cold pseudo-resistors can lie far
below 1 Hz. A sweep in which the gain stays within 3 dB of its peak down to its first point fails the
bench, as one without an upper −3 dB point does. The lowest corner in the CI run of commit 1b89150 is
0.011 Hz (ss, 0 °C).

ngspice reports no per-device noise for the kit's OSDI models, so the noise bench cannot list the largest
contributors. The hand calculation below does.

## Start-up

The start-up bench runs the same 5 ms deck as the settling transient, with the same ladder when it stops
on a time step. It takes the mean of the last 0.5 ms as the final state and fails unless that is the
designed state (see Designed state). The second DC state settles as quietly as the designed one, so a
settling time alone does not tell them apart. `startup_us` is then the time after the release of reset
from which both outputs stay within 1 mV of their final values. A record that ends before the release of
reset fails. The bench also prints `release_mv`, the summing nodes' common mode against `vcm` at the start
of the falling edge of `rst`, and fails beyond 5 mV, because a reset that leaves them short releases the
pair off its bias and the pseudo-resistors take seconds to bring them back (design review R53, R56).

## Chopped transient

The chop bench holds `rst` high for the first 25 us while the clock already runs, so the reset switches
hold the summing nodes on `vcm` and short the outputs, and Cfb leaves the reset with no differential charge.
The clock's edges take 100 ns. The bench averages the differential output over chopper periods 10 to 19
and divides by the peak static gain (`offset_uv`), does the same over periods 20 to 29 (`settle_uv`), and
takes the peak-to-peak output over periods 10 to 19 (`ripple_mvpp`). With `--dc` the inputs carry a
differential DC input split evenly about their level (`python -m gilt.bench chop --corner tt --dc 50e-6`),
which the bench must give back. `chop_gain`, which CI does not run as a bench, passes a 1 mV, 500 Hz sine
and prints its gain beside the static one. The post-processing (whole-period averaging, ripple and the
sine's amplitude) is in `gilt.benchpost.chop` with its tests.

Chopped transients stop on a time step at a clock edge in about half of all runs (design review R25).
The bench then runs the same deck again with the next settings of a fixed ladder: a 1 fF shunt capacitance
on every node with a 1 us maximum step, then 0.5 us, then 10 fF with 1 us and 0.5 us, and last 100 fF with
1 us. 1 and 10 fF lie far below the node capacitances of the layout. 100 fF is about a fifth of the first
stage's output node, so a figure made with it is of a slightly slower circuit. Each run prints the
settings that completed. A run that fails with all five, or fails in any other way, fails the bench.

The gain that divides the averaged output is the peak static gain of the point without mismatch. With
mismatch, five of 40 samples at tt, 0 °C found a second DC state in the static `.ac` with a gain of −23 dB
(CI run of commit 3b5c6e0), even when seeded from their own chopped state, while their chopped transients
ran in the designed state. Across the samples that found the designed state, mismatch spread the static
gain over 0.03 dB at 27 °C, 0.16 dB at 0 °C and 0.64 dB at 100 °C, so the offset at 100 °C carries an
error of up to 7 % from the nominal gain.

| point | offset_uv, 40 samples | mean | sigma | \|mean\| + 3σ | ripple_mvpp, largest | over 100 mVpp |
|---|---|---|---|---|---|---|
| tt, 0 °C | -7.4 to 8.8 (40) | 0.92 | 4.17 | 13.4 | 54.3 | 0 |
| tt, 27 °C | -7.3 to 8.0 (40) | 0.92 | 4.05 | 13.1 | 48.9 | 0 |
| tt, 100 °C | -6.8 to 7.8 (40) | 0.93 | 3.97 | 12.9 | 37.4 | 0 |

Figures from `signoff run signoff/chopamp.toml` in the CI run of commit 1b89150 (the second design). The
offset row is met on the schematic with |mean| + 3σ of 13.4 uV (tt, 0 °C), against 57.7 uV for the first design
(CI run of commit 7f15962), and no sample's ripple reaches the 100 mVpp goal. We did not split the second
design's residual offset by device group; in the first design the cascodes, which sit outside `CHd` and
`CHp`, gave most of it.

The two starts of one sample and `chop_gain` were compared on the first design (commit 7f15962): the reset
start and the settled phase-A start agreed on the offset within 0.4 uV, and a 500 Hz sine gave 39.67 dB
chopped against 40.02 dB static. `tests/test_bench.py` repeats the sine comparison at tt, 27 °C on every
commit.

## Results on the schematic

| point | idd (uA) | margin (mV) | vsum (mV) | gain (dB) | bw (Hz) | fhp (Hz) | zin (MΩ) | noise (nV/rtHz) | PM (°) | CM PM (°) | startup (us) | release (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 °C | 1.445 | 34.9 | -9.5 | 39.57 | 2515 | 0.0678 | 7.6 | 63.6 | 88.3 | 72.9 | 0.0 | 0.00 |
| tt, 27 °C | 1.447 | 39.9 | -7.1 | 39.57 | 2328 | 0.182 | 8.4 | 69.2 | 87.6 | 68.9 | 0.0 | 0.00 |
| tt, 100 °C | 1.465 | 54.9 | 0.4 | 39.57 | 1957 | 8.05 | 11.4 | 85.0 | 85.0 | 54.6 | 0.0 | -0.00 |
| ss, 0 °C | 1.451 | 29.8 | -17.5 | 39.58 | 1827 | 0.011 | 4.5 | 64.2 | 108.9 | 50.3 | 0.7 | -0.00 |
| ss, 27 °C | 1.455 | 34.0 | -16.1 | 39.58 | 1728 | 0.0291 | 5.0 | 69.8 | 104.5 | 63.2 | 0.1 | -0.00 |
| ss, 100 °C | 1.471 | 46.4 | -12.8 | 39.58 | 1543 | 3.16 | 7.0 | 85.3 | 94.6 | 99.8 | 0.0 | -0.00 |
| ff, 0 °C | 1.426 | 40.5 | 0.8 | 39.56 | 3196 | 0.701 | 9.0 | 63.4 | 80.8 | 28.6 | 0.0 | -0.00 |
| ff, 27 °C | 1.424 | 47.1 | 5.9 | 39.55 | 2884 | 1.99 | 10.2 | 69.2 | 80.9 | 27.9 | 0.0 | 0.00 |
| ff, 100 °C | 1.461 | 8.9 | 28.6 | 39.56 | 2294 | 36.1 | 14.3 | 86.9 | 80.1 | 27.4 | 56.8 | -0.00 |
| sf, 0 °C | 1.439 | 37.3 | -7.0 | 39.57 | 2700 | 0.199 | 8.6 | 64.3 | 84.1 | 50.5 | 0.0 | 0.00 |
| sf, 27 °C | 1.441 | 43.0 | -3.6 | 39.57 | 2472 | 0.547 | 9.6 | 69.9 | 83.9 | 48.4 | 0.0 | 0.00 |
| sf, 100 °C | 1.459 | 35.2 | 6.6 | 39.57 | 2022 | 15 | 13.3 | 86.3 | 82.5 | 39.6 | 27.5 | -0.00 |
| fs, 0 °C | 1.447 | 32.5 | -11.3 | 39.58 | 2293 | 0.0255 | 6.2 | 62.9 | 95.1 | 94.1 | 0.0 | 0.00 |
| fs, 27 °C | 1.450 | 36.9 | -9.7 | 39.57 | 2145 | 0.0728 | 6.8 | 68.5 | 93.3 | 92.6 | 0.0 | -0.00 |
| fs, 100 °C | 1.470 | 52.1 | -2.4 | 39.57 | 1856 | 5.16 | 9.3 | 84.1 | 88.4 | 73.6 | 0.0 | -0.00 |

Figures from `signoff run signoff/chopamp.toml` on the schematic in the CI run of commit 1b89150, the
worse of the two clock phases (for the gain, the phase farther from 39.5 dB). Every analysis ran in the
designed state at all 15 points, and every row of the specification is met on the schematic. The patterns
are:

- The noise rises with temperature (62.9 to 69.9 nV/rtHz at 0 and 27 °C, 84.1 to 86.9 at 100 °C), where the
  thick pair's gm/ID falls, and is nearly the same at every corner of one temperature.
- The phase margin stays above 80°, because the loop crosses over at 1.5 to 2.6 kHz, far below the second
  stage's pole. The common-mode loop crosses over near that pole, and its margin is 27 to 29° at ff.
- The summing nodes follow the outputs, which the CMFB leaves 17.5 mV under `vcm` at ss, 0 °C and 28.6 mV
  over it at ff, 100 °C.
- The start-up takes 0 us at 13 points, because the reset leaves both outputs within 1 mV of their final
  values, and 27.5 and 56.8 us at sf and ff, 100 °C. `release_mv` is under 0.01 mV at every point.

The first design's figures at the same points, with the second DC state at ss, 0 °C, fs, 0 °C and ff,
100 °C and a high-pass corner of 1 to 4 kHz at 100 °C, are in the CI run of commit 7f15962.

## Cross-checks

Each kind of figure is held against a second calculation at tt, 27 °C, in `tests/test_bench.py`,
`tests/test_bench_hand.py` and `tests/test_noisecalc.py`, which CI runs on every commit. The second
calculations follow the second design (the anti-series pseudo-resistors solved segment by segment from the
operating point, each half in PSP's own source and drain frame).

| figure | second calculation | held within |
|---|---|---|
| `idd_ua` | the drain currents of every MOS instance on `vdd` in the same `.op`, the 45 nA source included | 10 nA |
| `vsum_mv` | the output common mode less the pseudo-resistors' drop, summed over their segments | 0.002 mV |
| `gain_db` | Cin/Cfb | 1 dB |
| `bw_hz` | β·gm1/(2π·Cc) in the budget | 25 % |
| `fhp_hz` | the element's conductance from the operating point, the two halves in series, read against the measured upper corner | 1 % (a listed miss, see below) |
| `zin_mohm` | a 0.1 mV, 10 kHz sine in a transient | 2 % |
| `vn1k_nv` | the noise summed from the operating point (`python -m gilt.amp.noisecalc`) | 0.75 % |
| `pm_deg`, `ugf_hz` | a plain open-loop `.ac`, the loop opened by an inductor | 3°, 5 % |
| `cm_pm_deg` | a double injection at the CMFB's sensing gates, in a copy of the netlist | 0.5°, 1 % |
| `startup_us` | ngspice's `meas` on the bench's own waveform | 1.5 us |
| `offset_uv`, `settle_uv` | a 50 uV differential DC input | 2.5 uV |
| `ripple_mvpp` | π·GBW·Vos/fchop with a planted 1 mV offset | 0.6 to 1.0 times |

With the pseudo-resistor halves at 60 um (six segments) the element's conductance from the operating point
lies 1.1 to 1.4 % off the bench's high-pass corner and off the element's own ac run, over the 1 % set when
the halves were 30 um; the wrong orientation of a half or a missing hold still misses by 20 to 50 %. The
three cases are listed misses of `tests/test_bench_hand.py`.

The common-mode loop was first held against an open loop at the feedback pins with their load placed on
the outputs. On the second design that missed the loop bench's crossover by 3 to 17 %, and breaking the
loop at the CMFB's tail mirror missed by 5 %, because that device's gate-drain capacitance closes a second
loop. The double injection at the sensing gates agreed within 0.1° on the working tree of this issue.

The noise sum takes gm, `sid` and `sfl` of every device from the operating point, refers them to the input
through the capacitive divider with the pair's overlap capacitance, which PSP's `cgg` leaves out (about
11 % of the thick pair's gate capacitance), and adds the noise of every current into the summing nodes and
of the pseudo-resistors, split between their halves by a nodal solution at 1 kHz. It leaves out the tail,
CMFB and bias lines, which move both halves alike, and the second stage, about 0.3 % of the power at tt,
27 °C. The sum at 1 kHz is 68.95 nV/rtHz at tt, 27 °C and 84.90 at ss, 100 °C (`python -m
gilt.amp.noisecalc` on commit 1b89150), against 69.2 and 85.3 from the noise bench in the CI run of that
commit. At tt, 27 °C the input pair's thermal noise is 42 % of the power, the PMOS sources 29 %, the pair's
1/f noise 27 % and the input chopper 1 %.

The supply current is held within 10 nA, so the 45 nA bias input counted twice fails the test.
