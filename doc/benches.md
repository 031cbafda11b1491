# Testbenches

The benches of `chopamp` are Python drivers in `gilt.bench` that signoff runs as commands at every corner
and temperature, with the netlist and model header it hands them. Each one settles the amplifier from a
power-up with a reset pulse (5 ms of transient) and starts its DC solution from that state with
`.nodeset`, because the amplifier also has a DC state with both outputs at ground (design review R16).
The settled state is cached in `build/settle` for the other benches of the same point. Every bench prints
`name = value` lines. A bench that cannot make a figure (an ngspice error, a sweep without a -3 dB point, a
loop gain without a crossover, an output that never settles) exits with 1, and signoff counts the run as
giving no value.

| bench | analysis | figures |
|---|---|---|
| op | `.op` | `idd_ua` (supply plus the 45 nA bias input), `margin_mv` (least VDS − VDSsat), `vsum_mv` (summing-node common mode against `vcm`) |
| ac | `.ac` 1 Hz to 1 MHz, `clk` low and high | `gain_db` (peak), `bw_hz`, `fhp_hz`, `zin_mohm` (one input to AC ground at 10 kHz, the other held) |
| noise | `.noise` at 1 kHz, `clk` low and high | `vn1k_nv` |
| loop | Middlebrook double injection at `fbp` and `fbn`, both phases | `pm_deg`, `ugf_hz`, `cm_pm_deg` |
| startup | transient from a dead supply with reset | `startup_us` after the release of reset, to 1 mV |
| chop | `.ac` for the peak static gain, then a 3 ms transient at 10 kHz from reset, inputs shorted | `offset_uv`, `settle_uv`, `ripple_mvpp` |

ngspice reports no per-device noise for the kit's OSDI models, so the noise bench cannot list the largest
contributors.

The chop bench holds `rst` high for the first 25 us while the clock already runs, so the reset switches
hold the summing nodes on `vcm` and short the outputs, and Cfb leaves the reset with no differential charge.
The clock's edges take 100 ns. The bench averages the differential output over chopper periods 10 to 19
and divides by the peak static gain (`offset_uv`), does the same over periods 20 to 29 (`settle_uv`), and
takes the peak-to-peak output over periods 10 to 19 (`ripple_mvpp`). `chop_gain`, which CI does not run
as a bench, passes a 1 mV, 500 Hz sine and prints its gain beside the static one; pytest runs it at tt,
27 °C. The post-processing (whole-period averaging, ripple and the sine's amplitude) is in
`gilt.benchpost.chop` with its tests.

Chopped transients stop on a time step at a clock edge in about half of all runs (design review R25).
The bench then runs the same deck again with the next settings of a fixed ladder: a 1 fF shunt capacitance
on every node with a 1 us maximum step, then 0.5 us, then 10 fF with 1 us and 0.5 us, and last 100 fF with
1 us. 1 and 10 fF lie far below the node capacitances of the layout; 100 fF is about a fifth of the first
stage's output node, so a figure made with it is of a slightly slower circuit. Each run prints the
settings that completed. A run that fails with all five, or fails in any other way, fails the bench.

The gain that divides the averaged output is the peak static gain of the point without mismatch. With
mismatch, five of 40 samples at tt, 0 °C found a second DC state in the static `.ac` with a gain of −23 dB
(CI run of this commit's parent), even when seeded from their own chopped state, while their chopped
transients ran in the designed state. Across the samples that found the designed state, mismatch spread the
static gain over 0.03 dB at 27 °C, 0.16 dB at 0 °C and 0.64 dB at 100 °C, so the offset at 100 °C carries
an error of up to 7 % from the nominal gain.

In the CI run of commit 85f241d, with the 2 um cascodes, all 120 runs of the chop bench completed: 92 with
1 fF, 21 with 10 fF and 7 with 100 fF. The first attempt's figures (1 um cascodes, CI run of commit
75d0aec) are in the last two columns.

| point | offset_uv, 40 samples | mean | sigma | \|mean\| + 3σ | ripple_mvpp, largest | over 100 mVpp | \|mean\| + 3σ, 1 um | sigma, 1 um |
|---|---|---|---|---|---|---|---|---|
| tt, 0 °C | −76.9 to 26.3 | 1.3 | 18.8 | 57.7 | 1030.4 | 5 | 103.5 | 32.3 |
| tt, 27 °C | −30.0 to 29.3 | 3.3 | 15.7 | 50.5 | 108.2 | 1 | 117.0 | 36.4 |
| tt, 100 °C | −26.0 to 25.8 | 2.6 | 13.6 | 43.4 | 151.5 | 4 | 103.1 | 32.0 |

signoff judged the offset row met on the schematic at 57.7 uV (tt, 0 °C). The ripple goal is missed: one
sample at 0 °C (sample 17, −76.9 uV) swings 1030 mVpp, which is not the triangle of an offset and is not
explained yet; nine more lie between 100 and 152 mVpp. `settle_uv` lies within 8 uV of `offset_uv` at 0
and 27 °C, but up to 52 uV away at 100 °C, where the leaky pseudo-resistors (design review R18) still move
the summing nodes. By the plan's formula, π·GBW·Vos/fchop, 150 mVpp at 200 kHz of GBW takes about 2.4 mV of
offset at the pair. We did not check the waveforms of these samples for the triangle's shape.

The two starts of one sample (`python -m gilt.bench chop --corner tt --temp 27 --seed N` and the same
with `chop_phase_a`, which starts from the settled phase-A state with the pair's offset stored on the
summing nodes):

| seed | offset_uv from reset | offset_uv from phase A | difference | ripple_mvpp from reset | from phase A |
|---|---|---|---|---|---|
| 1 | 48.09 | 47.21 | 0.88 | 8.1 | 3.5 |
| 2 | −5.48 | −5.12 | 0.35 | 95.0 | 0.8 |

The two starts agree on the offset within 1 uV, so the stored offset does not hide the residual offset
over 3 ms. They do not agree on the ripple. Our reading, not simulated apart: from phase A the summing
nodes still hold the pair's offset, which cancels it before it is chopped. The reset start is the
amplifier's real start; the long-term state (design review R15) lies somewhere between the two and is not
simulated.

`chop_gain` at tt, 27 °C gave 39.66 dB chopped against 40.02 dB static (`python -m gilt.bench chop_gain
--corner tt`, and `tests/test_bench.py`).

## Results on the schematic

| point | idd (uA) | margin (mV) | gain (dB) | bw (Hz) | fhp (Hz) | zin (MΩ) | noise (nV/rtHz) | PM (°) | CM PM (°) | startup (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 °C | 1.448 | 10 | 40.5 | 1860 | 14 | 8.2 | 66 | 89 | 84 | 146 |
| tt, 27 °C | 1.448 | 62 | 40.0 | 2014 | 127 | 9.0 | 78 | 85 | 80 | 156 |
| tt, 100 °C | 1.460 | 38 | 42.6 | 3717 | 2608 | 17.7 | 235 | 20 | 67 | 2804 |
| ss, 0 °C | 0.566 | −210 | none | none | none | none | 38658 | none | none | 210 |
| ss, 27 °C | 1.462 | 62 | 40.0 | 1487 | 19 | 5.4 | 69 | none | none | 228 |
| ss, 100 °C | 1.474 | 12 | 39.2 | 2438 | 1024 | 7.6 | 134 | none | none | 1270 |
| ff, 0 °C | 1.419 | 58 | 40.1 | 2564 | 113 | 10.5 | 84 | 80 | 46 | 146 |
| ff, 27 °C | 1.413 | 49 | 40.5 | 2865 | 791 | 12.6 | 122 | 58 | 44 | 159 |
| ff, 100 °C | 1.174 | −183 | 2.6 | 73217 | 5356 | 11.1 | 1240 | none | none | none |
| sf, 0 °C | 1.437 | 58 | 40.0 | 2229 | 63 | 9.7 | 67 | 84 | 64 | 112 |
| sf, 27 °C | 1.436 | 52 | 40.2 | 2287 | 356 | 10.9 | 87 | 73 | 61 | 126 |
| sf, 100 °C | 1.447 | 34 | 52.1 | 4348 | 3973 | 29.0 | 315 | 5 | 54 | 2674 |
| fs, 0 °C | 0.717 | −197 | −11.4 | 3290 | 7514 | 12.2 | 5174 | none | none | 180 |
| fs, 27 °C | 1.455 | 33 | 40.1 | 1785 | 21 | 7.3 | 76 | 93 | 108 | none |
| fs, 100 °C | 1.472 | 37 | 40.2 | 3203 | 1759 | 11.0 | 186 | 34 | 87 | 2498 |

Figures from `signoff run signoff/chopamp.toml` on the schematic in the CI run of commit 85f241d (the
2 um cascodes), the worst of the two clock phases (for the gain, the phase farther from 39.5 dB), and
"none" where the run gave no value. Only the supply current holds at every point where it was measured
(1.474 uA at worst, ss, 100 °C). Three patterns stand out:

- At ss, 0 °C, fs, 0 °C and ff, 100 °C the DC solution lands in the second state with the outputs at ground
  (design review R16, R20), so the other figures there describe that state.
- At 100 °C the pseudo-resistors conduct far more than the pair's leakage needs, so the static high-pass
  corner reaches 1.0 to 4.0 kHz, the noise at 1 kHz reaches 134 to 315 nV/rtHz and the phase margin falls to
  5 to 34° (design review R18, R22, R24).
- At 27 °C and 0 °C in the designed state the gain, bandwidth and phase margin rows are met: gain 40.0 to
  40.5 dB, bandwidth 1.5 to 2.9 kHz, phase margin 58 to 93°; the noise is 66 to 122 nV/rtHz (ff, 27 °C is
  over).
- The start-up run at fs, 27 °C stopped on a time step in that run. It now reruns with the same ladder as
  the settling transient and gives 189.5 us (`python -m gilt.bench startup --corner fs --temp 27`).

Against the first attempt's 1 um cascodes (CI run of commit 75d0aec) most figures moved by a few percent;
the smallest margins moved most: from 31 to 12 mV at ss, 100 °C, from 20 to 38 mV at tt, 100 °C and from 35
to 49 mV at ff, 27 °C.

## Cross-checks

These figures are taken as the benches print them, so each kind is compared with a second calculation at
tt, 27 °C in `tests/test_bench.py`:

| figure | bench | second calculation | where |
|---|---|---|---|
| phase margin | 84.9° at 1.79 kHz | 84.3° at 1.82 kHz from a plain open-loop `.ac` (loop opened by an inductor) | test |
| gain | 40.0 dB | 40.6 dB from Cin/Cfb | test, within 1 dB |
| bandwidth | 2.0 kHz | 1.8 kHz from β·gm1/(2π·Cc) in the budget | test, within 25 % |
| input impedance | 9.0 MΩ | between 1.06 MΩ (virtual ground) and 11.0 MΩ (summing node loaded only by the pair and Cfb) | test |
| supply current | 1.448 uA | 1.40 uA from the branch sum | test, within 10 % |
| noise | 78 nV/rtHz | 67 nV/rtHz from the budget | listed miss in `tests/test_amp.py` |

The paper's 1.06 MΩ is the virtual-ground figure. Our per-input figure is larger because the loop gain at
10 kHz is below one, so the summing node does not stay still.
