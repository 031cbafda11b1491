# Testbenches

The benches of `chopamp` are Python drivers in `gilt.bench` that signoff runs as commands at every corner
and temperature, with the netlist and model header it hands them. Each one settles the amplifier from a
power-up with a reset pulse (5 ms of transient) and starts its DC solution from that state with
`.nodeset`, because the amplifier also has a DC state with both outputs at ground (design review R16).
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
| startup | transient from a dead supply with reset | `startup_us` after the release of reset, to 1 mV |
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

## Operating point and sweeps

The bias source of the benches hangs from `vdd` (`ib vdd ibias`), so −i(vdd) already holds the 45 nA bias
input that the supply row counts, and the op bench reports −i(vdd) with nothing added.

The settled state is cached in `build/settle` for the other benches of the same point. Its key is a hash
of every attempt's whole deck with the netlist, header and other included files read in, of the kit's
ngspice files (`.spiceinit`, model libraries and OSDI models) and of the code that writes the `.nodeset`
line. A changed netlist, corner, reset timing or ladder therefore settles again. Comment lines are
left out of the key, because signoff heads each bench's netlist with the bench's name. Until commit
7f15962 they were not, so every bench settled its own point (about 105 settling transients in one CI run
instead of 30).

The AC sweep starts at 0.1 mHz, because the high-pass corner of the cold pseudo-resistors can lie far
below 1 Hz. A sweep in which the gain stays within 3 dB of its peak down to its first point fails the
bench, as one without an upper −3 dB point does. The lowest corner in the CI run of commit 7f15962 is
14 Hz (tt, 0 °C).

ngspice reports no per-device noise for the kit's OSDI models, so the noise bench cannot list the largest
contributors. The hand calculation below does.

## Start-up

The start-up bench runs the same 5 ms deck as the settling transient, with the same ladder when it stops
on a time step. It takes the mean of the last 0.5 ms as the final state and fails unless that is the
designed state (see Designed state). The second DC state settles as quietly as the designed one, so a
settling time alone does not tell them apart. `startup_us` is then the time after the release of reset
from which both outputs stay within 1 mV of their final values. A record that ends before the release of
reset fails. At ff, 100 °C the bench fails this way, with the output common mode 397 mV off `vcm`
(the runaway of design review R19).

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

In the CI run of commit 7f15962, with the 2 um cascodes, all 120 runs of the chop bench completed: 92 with
1 fF, 21 with 10 fF and 7 with 100 fF. The first attempt's figures (1 um cascodes, CI run of commit
75d0aec) are in the last two columns.

| point | offset_uv, 40 samples | mean | sigma | \|mean\| + 3σ | ripple_mvpp, largest | over 100 mVpp | \|mean\| + 3σ, 1 um | sigma, 1 um |
|---|---|---|---|---|---|---|---|---|
| tt, 0 °C | −76.9 to 26.3 | 1.2 | 18.8 | 57.7 | 1030.4 | 5 | 103.5 | 32.3 |
| tt, 27 °C | −30.0 to 29.3 | 3.3 | 15.7 | 50.5 | 108.2 | 1 | 117.0 | 36.4 |
| tt, 100 °C | −26.0 to 25.8 | 2.6 | 13.6 | 43.4 | 151.5 | 4 | 103.1 | 32.0 |

signoff judged the offset row met on the schematic at 57.7 uV (tt, 0 °C). The ripple goal is missed. One
sample at 0 °C (sample 17, −76.9 uV) swings 1030 mVpp, which is not the triangle of an offset and is not
explained yet, and nine more lie between 100 and 152 mVpp. `settle_uv` lies within 8 uV of `offset_uv` at
0 and 27 °C, but up to 52 uV away at 100 °C, where the leaky pseudo-resistors (design review R18) still
move the summing nodes. By the plan's formula, π·GBW·Vos/fchop, 150 mVpp at 200 kHz of GBW takes about
2.4 mV of offset at the pair. We did not check the waveforms of these samples for the triangle's shape.

The two starts of one sample (`python -m gilt.bench chop --corner tt --temp 27 --seed N` and the same
with `chop_phase_a`, which starts from the settled phase-A state with the pair's offset stored on the
summing nodes), run on commit 7f15962:

| seed | offset_uv from reset | offset_uv from phase A | difference | ripple_mvpp from reset | from phase A |
|---|---|---|---|---|---|
| 1 | 18.70 | 18.41 | 0.30 | 7.8 | 1.4 |
| 2 | −0.83 | −0.45 | 0.38 | 94.6 | 0.3 |

The two starts agree on the offset within 0.4 uV, so the stored offset does not hide the residual offset
over 3 ms. They do not agree on the ripple. Our reading, not simulated apart, is that from phase A the
summing nodes still hold the pair's offset, which cancels it before it is chopped. The reset start is the
amplifier's real start. The long-term state (design review R15) lies somewhere between the two and is not
simulated.

`chop_gain` at tt, 27 °C gave 39.67 dB chopped against 40.02 dB static (`python -m gilt.bench chop_gain
--corner tt` on commit 7f15962, completed with the 1 fF shunt and the 0.5 us step).

## Results on the schematic

| point | idd (uA) | margin (mV) | vsum (mV) | gain (dB) | bw (Hz) | fhp (Hz) | zin (MΩ) | noise (nV/rtHz) | PM (°) | CM PM (°) | startup (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 °C | 1.403 | 10 | −102 | 40.5 | 1860 | 14 | 8.2 | 66 | 88 | 79 | 146 |
| tt, 27 °C | 1.403 | 62 | −21 | 40.0 | 2014 | 127 | 9.0 | 78 | 84 | 74 | 156 |
| tt, 100 °C | 1.415 | 38 | 32 | 42.6 | 3717 | 2608 | 17.7 | 235 | 19 | 61 | 2804 |
| ss, 0 °C | 0.521 | −210 | −361 | none | none | none | none | 38658 | 33 | 203 | 210 |
| ss, 27 °C | 1.417 | 62 | −51 | 40.0 | 1487 | 19 | 5.4 | 69 | 100 | 83 | 228 |
| ss, 100 °C | 1.429 | 12 | 11 | 39.2 | 2438 | 1024 | 7.6 | 134 | 50 | 107 | 1270 |
| ff, 0 °C | 1.374 | 58 | −37 | 40.1 | 2564 | 113 | 10.5 | 84 | 79 | 41 | 146 |
| ff, 27 °C | 1.368 | 49 | 12 | 40.5 | 2865 | 791 | 12.6 | 122 | 57 | 39 | 159 |
| ff, 100 °C | 1.129 | −183 | −291 | 2.6 | 73217 | 5356 | 11.1 | 1240 | none | none | none |
| sf, 0 °C | 1.392 | 58 | −28 | 40.0 | 2229 | 63 | 9.7 | 67 | 83 | 59 | 112 |
| sf, 27 °C | 1.391 | 52 | 3 | 40.2 | 2287 | 356 | 10.9 | 87 | 72 | 56 | 126 |
| sf, 100 °C | 1.402 | 34 | 37 | 52.1 | 4348 | 3973 | 29.0 | 315 | 4 | 47 | 2674 |
| fs, 0 °C | 0.672 | −197 | −284 | −11.4 | 3290 | 7514 | 12.2 | 5174 | none | none | 180 |
| fs, 27 °C | 1.410 | 33 | −86 | 40.1 | 1785 | 21 | 7.3 | 76 | 92 | 100 | 190 |
| fs, 100 °C | 1.427 | 37 | 32 | 40.2 | 3203 | 1759 | 11.0 | 186 | 33 | 79 | 2498 |

Figures from `signoff run signoff/chopamp.toml` on the schematic in the CI run of commit 7f15962, the worst
of the two clock phases (for the gain, the phase farther from 39.5 dB), and "none" where the run gave no
value. The supply current holds at every point (1.429 uA at worst, ss, 100 °C). The patterns are:

- At ss, 0 °C, fs, 0 °C and ff, 100 °C the DC solution lands in the second state with the outputs at ground
  (design review R16, R20), so the other figures there describe that state. At ss, 0 °C the loop bench
  finds crossovers between 11 and 18 Hz in that state, and the ac bench no upper −3 dB point. The start-up
  transients at ss, 0 °C and fs, 0 °C end in the designed state, and the one at ff, 100 °C fails as
  described above.
- At 100 °C the pseudo-resistors conduct far more than the pair's leakage needs, so the static high-pass
  corner reaches 1.0 to 4.0 kHz, the noise at 1 kHz reaches 134 to 315 nV/rtHz, the phase margin falls to
  4 to 50° and the start-up takes 1.3 to 2.8 ms (design review R18, R22, R24).
- At 27 °C and 0 °C in the designed state the gain, bandwidth and phase margin rows are met: gain 40.0 to
  40.5 dB, bandwidth 1.5 to 2.9 kHz, phase margin 57 to 100°. The noise is 66 to 122 nV/rtHz (ff, 27 °C is
  over).
- The common-mode margin is 39 and 41° at ff, 27 °C and ff, 0 °C, under the 45° goal, and 56 to 100°
  elsewhere in the designed state at 0 and 27 °C.
- The start-up transient at fs, 27 °C needed the 1 fF shunt of the ladder (189.5 us). The others that
  gave a value needed none.

Against the first attempt's 1 um cascodes (CI run of commit 75d0aec) most figures moved by a few percent.
The smallest margins moved most: from 31 to 12 mV at ss, 100 °C, from 20 to 38 mV at tt, 100 °C and from
35 to 49 mV at ff, 27 °C. Against the CI run of commit 85f241d the supply current fell by the 45 nA that
the op bench no longer counts twice, the phase margin fell by about 1°, and the common-mode margin fell by
5 to 8° (80 to 74° at tt, 27 °C) with the sign of the loop bench's current injection turned (see below).
ss, 27 °C and ss, 100 °C, which gave no crossover in that run, now give a phase margin (100 and 50°) and a
common-mode margin (83 and 107°).

## Cross-checks

Each kind of figure is held against a second calculation at tt, 27 °C, in `tests/test_bench.py`,
`tests/test_bench_hand.py` and `tests/test_noisecalc.py`. The bench column is from the CI run of commit
7f15962. The second calculations are the same functions as the tests, run on that commit with
`gilt.bench.hand` and `python -m gilt.amp.noisecalc`, and `ripple_mvpp` with the planted offset of
`tests/test_bench.py`. Where two values are given they are phases A and B, and a single value is phase A.

| figure | bench | second calculation | held within |
|---|---|---|---|
| `idd_ua` | 1.403 uA | 1.402 uA, the drain currents of the 17 MOS instances on `vdd` in the same `.op` plus the 45 nA source | 10 nA |
| `vsum_mv` | −20.90 mV | −20.90 mV, the output common mode less the pseudo-resistors' drop in the `.op` | 0.02 mV |
| `gain_db` | 40.02 dB | 40.6 dB from Cin/Cfb | 1 dB |
| `bw_hz` | 2014 Hz | 1820 Hz from β·gm1/(2π·Cc) in the budget | 25 % |
| `fhp_hz` | 123.6 and 126.9 Hz | 123.0 and 126.0 Hz from 1/(2π·R·Cfb), with R from the element's `.op` conductance, read against the measured upper corner | 3 % |
| `zin_mohm` | 9.001 and 9.001 MΩ | 9.001 and 9.001 MΩ from a 0.1 mV, 10 kHz sine in a transient | 2 % |
| `vn1k_nv` | 77.84 and 78.01 | 77.59 and 77.76 summed from the `.op` | 3 % |
| `pm_deg`, `ugf_hz` | 83.7° at 1825 Hz | 84.2° at 1829 Hz from a plain open-loop `.ac`, the loop opened by an inductor | 3°, 5 % |
| `cm_pm_deg` | 74.3° at 11.66 kHz | 74.6° at 11.67 kHz from the same open loop in common mode, with the feedback pins' load placed on the outputs | 1.5°, 2 % |
| `startup_us` | 156.5 us | 156.2 us from ngspice's `meas` on the bench's own waveform | 1.5 us |
| `offset_uv`, `settle_uv` | 49.745 and 49.743 uV with 50 uV applied | the 50 uV applied | 2.5 uV |
| `ripple_mvpp` | 51.9 mVpp with 1 mV planted on M1p | 68.1 mVpp, π·GBW·Vos/fchop at a GBW of 217 kHz | 0.6 to 1.0 times |

The 50 uV and the planted offset are not in the CI run. They come from `python -m gilt.bench chop --corner tt
--dc 50e-6` and the test's planted source, run on commit 7f15962. With the inputs shorted the nominal
amplifier gives −0.00014 uV (`offset_uv`) and 0.00003 uV (`settle_uv`), so the bench returns the applied
input within 0.3 uV. Dividing by twice the gain would give 25 uV, and by the gain in dB 124 uV. The planted
offset is chopped away (0.009 uV), while its triangle shows at 0.76 times the formula's height. Our reading,
not simulated apart, is that the nulling resistor's step at each clock edge and the loop's own feedback make
it smaller.

The noise calculation takes gm, `sid` and `sfl` of every device from the operating point, refers them to
the input through the capacitive divider, and adds the noise of the currents into the summing nodes. It
leaves out the tail, CMFB and bias lines, which move both halves alike, the second stage, which the first
stage's gain divides, the feedback switches, whose noise Cfb/Cin scales down, and the noise of the
pseudo-resistors' gate bias, which their gate capacitance filters. At tt, 27 °C, phase A, the groups are:

| group | nV/rtHz |
|---|---|
| input pair, thermal | 44.2 |
| PMOS sources | 42.1 |
| summing node, pseudo-resistors | 36.2 |
| input pair, 1/f | 25.0 |
| summing node, pair's gate current | 17.4 |
| input chopper | 7.7 |
| NMOS cascodes | 1.7 |
| PMOS cascodes, reset switches | 0.2 each |
| total | 77.6 |

The summing-node terms are what the budget misses (see doc/amplifier.md). The channel noise `sid` of
`MRAp` is 4.55 times 2qI of its 4.04 pA net current (4.49 times for `MRAn`). Its drop is only 22.3 mV, so
current flows both ways in the channel, and for an ideal weak-inversion channel that alone would give
coth(VDS/2UT) = 2.46 times. The model gives more than that. These figures take `sid` from the `.op` of the
noise calculation and the current and drop from the op bench's `op.log`, both at tt, 27 °C, phase A, on
commit 7f15962.

The supply current is held within 10 nA, so the 45 nA bias input counted twice, as the op bench did
before, fails the test. The CI run of commit 85f241d reported 1.448 uA at tt, 27 °C, where the circuit
draws 1.403 uA.

The paper's 1.06 MΩ is the virtual-ground figure. Our per-input figure is larger because the loop gain at
10 kHz is below one, so the summing node does not stay still.
