# Chopper amplifier

`chopamp` is the fully differential chopper-stabilized amplifier of the sensor tag, after the sensor tag
paper, Section V-A. `gilt.amp` sizes it from the lookup tables, writes `design/chopamp.sizes.json` and prints
its budgets at every corner and temperature. `gilt.netlist` writes `design/chopamp.spice` from that record.
Both files are generated and are held equal to fresh builds by signoff.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | ground | ground and substrate |
| inp, inn | input | sensor inputs, through `CHin` and the 15 pF input capacitors |
| outp, outn | output | differential output, common mode near `vcm` |
| fbp, fbn | input | feedback take-off, joined to the outputs outside the block; the CMFB senses these pins |
| ibias | input | 45 nA reference, sunk into an NMOS diode |
| clk | input | chopper clock, `clk` low selects the crossed phase, high the straight phase |
| rst | input | power-up reset, active high |
| vcm | output | generated common-mode level |

## Circuit

The signal path follows the architecture. `CHin` and Cin (four 50 um by 50 um `cap_cmim` units, 15.03 pF)
feed the summing nodes `sp` and `sn` at the gates of the input pair. The feedback pins pass `CHfb`, a series
switch and Cfb (one 9.6 um unit, 140 fF) back to the summing nodes, so the midband gain is 40.6 dB. The
first stage is a telescopic cascode with `CHd` at the pair drains and `CHp` at the drains of the PMOS
sources. The second stage is a PMOS common-source stage with an NMOS current-source load, compensated by a
9.1 pF Miller capacitor a side in series with a PMOS nulling resistor of about 1/gm2.

| device | geometry (finger W x fingers, L) | current | role |
|---|---|---|---|
| M1p, M1n | 10 um x 8, 10 um (800 um2) | 405 nA | input pair, weak inversion |
| MT + MTX | 2 um x 14, 40 um + 2 um x 4, 4 um | 630 + 180 nA | tail, fixed part and CMFB part |
| MNCp, MNCn | 2 um x 18, 2 um | 405 nA | NMOS cascodes (2 um x 9, 1 um in the first attempt) |
| MPCp, MPCn | 2 um x 18, 2 um | 405 nA | PMOS cascodes (2 um x 9, 1 um in the first attempt) |
| MPFp, MPFn | 2 um x 9, 60 um stack (1080 um2) | 405 nA | PMOS sources |
| M2p, M2n | 1 um x 1, 40 um stack | 45 nA | second stage |
| MLp, MLn | 2 um x 1, 40 um stack | 45 nA | second-stage loads |

Every branch is a whole number of 45 nA units mirrored from `ibias`. The NMOS unit is 2 um by 40 um and the
PMOS unit 2 um by 60 um, long enough to keep channel-length modulation small. In the op bench of the CI run
of commit 7f15962 the fixed mirrors lie within 5.2 % of their design currents at the 12 points in the
designed state, and the largest error is that of `MB1`.

### Bias

`vcm` is the gate of a replica pair finger (`MRP`) whose source sits on `vrs`. `vrs` is the difference
between the VGS of a dense diode (`MA`, 1 um by 60 um) and a sparse follower (`MBV`, 5 um by 4 um), so the
threshold cancels and the tail keeps a nearly constant VDS, 0.19 to 0.26 V over all 15 points of the
budget (`gilt.amp.budget` on commit 7f15962). The NMOS cascode gate is a dense diode (1 um by 60 um) on
`vrs`, and the PMOS cascode gate is one dense PMOS diode from `vdd`, so both cascodes set the VDS of the
devices below them from a VGS difference of like devices.

### Common mode

The CMFB senses `fbp` and `fbn` against `vcm` with two PMOS pairs (1 um by 20 um) and steers 180 nA of
the tail through a short NMOS mirror (2 um by 4 um). This departs from the architecture, which drives the
gates of the PMOS sources. We tried that first (attempt 1 of the common-mode loop, whose netlist was not
committed). A CMFB that drives the long PMOS sources sees a mirror pole of about 10 to 50 kHz at their
1000 um² of gate, and in that attempt's transients the loop rang at 11 to 15 kHz, with the outputs swinging
0.25 to 0.52 V. A short mirror on the tail keeps its pole well above the common-mode crossover, and the
tail's noise is common mode, so it costs no noise. The sensing pairs run in moderate inversion to keep the
common-mode crossover low. This leaves a common-mode error at the outputs of 3 mV at tt, 27 °C and 15 mV
at ss, 0 °C after settling (`make ampcheck` in the CI run of commit 7f15962). Sensing the feedback pins,
not the outputs, lets the loop bench break the common-mode loop too (design review R13).

### Summing node

The pair's gate current is supplied by PMOS pseudo-resistors (18 fingers of 1 um by 10 um) in parallel
with Cfb. Each side's gate bias hangs from its own feedback node through a diode (`MRDp`, `MRDn`, 1 um by
60 um) that carries the gate leakage of a replica finger (`MLRp`, `MLRn`, 1 um by 10 um). The W/L ratio
and the area ratio set the pseudo-resistor's saturation current to about 1.35 times the pair's leakage,
which on paper holds the summing node 32 to 43 mV below the feedback node and puts the static high-pass
corner below 21 Hz (`make sizes` in the CI run of commit 7f15962).

We compared this with a thick-oxide pair at ss, 0 °C and ff, 100 °C (`make study`, which simulates one
`sg13_hv_nmos` pair side at the same current and gate area and scales the other noise terms by the
change in gm):

| corner | option | gm/ID | gate leakage (pA) | summing node (mV) | high-pass (Hz) | noise at 1 kHz (nV/rtHz) | vcm (V) |
|---|---|---|---|---|---|---|---|
| ss, 0 °C | thin-oxide pair, tracking pseudo-resistor | 33.5 | 0.151 | −31.8 | 2.56 | 61.4 | 0.404 |
| ss, 0 °C | thick-oxide pair | 25.8 | 0 | 0 | 0 | 80.2 | 0.86 |
| ff, 100 °C | thin-oxide pair, tracking pseudo-resistor | 24.8 | 0.445 | −43.4 | 5.51 | 82.4 | 0.335 |
| ff, 100 °C | thick-oxide pair | 20.5 | 0 | 0 | 0 | 101 | 0.766 |

Figures from `make study` in the CI run of commit 7f15962. The thick-oxide pair needs a larger VGS, which
lifts `vcm` to 0.77 to 0.86 V and leaves no headroom for the cascode stack, and its noise reaches
101 nV/rtHz at ff, 100 °C against the 100 nV/rtHz row. We chose the thin-oxide pair with tracking
pseudo-resistors. The study's thin-oxide figures are the table budget. The netlist does worse (see below).

### Reset

`rst` ties the summing nodes to `vcm` through T-switches whose middle node stays on `vcm` while open,
shorts the outputs together, and cuts the feedback network from the outputs with series switches while
tying its far side to `vcm`, so Cfb and the pseudo-resistors are left with no voltage across them whatever
the outputs do while the bias settles. The summing-node switches are released first and the output short
two inverter delays later (design review R14).

## Budgets on paper

`make sizes` prints the budgets at all 15 corner and temperature points. The table budget assumes ideal
mirror ratios and the pseudo-resistor ratio above. The figures below are from `make sizes` in the CI run of
commit 7f15962.

| figure | worst on paper | where | row or goal |
|---|---|---|---|
| supply current | 1.40 uA | every point | 1.5 uA |
| noise at 1 kHz | 83.1 nV/rtHz | ss, 100 °C | 100 nV/rtHz |
| GBW | 174 to 237 kHz | | 150 to 250 kHz aim |
| closed-loop bandwidth | 1.46 kHz | 100 °C | 1 kHz |
| ripple, π·GBW·Vos/fchop | 43.6 mVpp | 0 °C | 100 mVpp goal |
| smallest VDS − VDSsat | 18.2 mV (NMOS cascode) | ss, 100 °C | 50 mV goal |
| summing node below target | 43 mV | 100 °C | 50 mV |
| static high-pass corner | 20.7 Hz | ff, 0 °C | 200 Hz |

The headroom goal of 50 mV is missed on paper at three points: the NMOS cascode at ss, 100 °C (18.2 mV)
and fs, 100 °C (41.5 mV), and the PMOS cascode at ff, 100 °C (44.9 mV). The reason is that the second
stage sets the first stage's output from one PMOS VSG, which moves 0.14 V over corners while the output
window moves less. With the first attempt's 1 um cascodes the worst point was 40.4 mV at ss, 100 °C, the
PMOS cascode missed at ff, 100 °C (48.4 mV), and the PMOS sources missed at ff, 0 °C (47.9 mV) and sf, 0 °C
(49.1 mV), from `make sizes` on commit c60a63b (the last with 1 um cascodes) over the current tables. The
longer cascodes need more VGS when hot and slow, and less when cold (see Residual offset below).

## The netlist at its operating point

`make ampcheck` settles the netlist from reset for 5 ms at tt, 27 °C, ss, 0 °C and ff, 100 °C, compares
nodes and device margins with the budget, and then solves `.op` from the settled state. A node must lie
within 40 mV of the budget and an amplifying device must be saturated. The item `op` of each point is the
largest move of a checked node between the settled state and the `.op`, with the same 40 mV limit. A
failing item passes only as a row of `tests/cases/ampcheck_misses.csv` with its reason, and a listed row
under which nothing fails is stale and fails too. The supply is printed as −i(vdd), which already holds the
45 nA bias input because the bias source hangs from `vdd`.

- tt, 27 °C: every node is within 40 mV of the budget and every amplifying device is saturated. `.op` stays
  within 7.6 mV of the settled state and draws 1.403 uA.
- ss, 0 °C: the settled state is the designed one, but `.op` solved from it falls into a second DC state
  with both outputs at ground, 585 mV from the settled nodes and drawing 0.521 uA. This is a listed miss.
- ff, 100 °C: after reset the outputs run apart in differential mode and sit at 0.580 and 0.905 V after
  5 ms, against 0.327 V of `vcm`. The nodes `vtail`, `vsum`, `o1`, `q` and `out` leave the budget, and M1p,
  M1n, MPCp and MPFn leave saturation. `.op` then falls into the second DC state (outputs at 3.6 mV,
  612 mV from the settled nodes). These are listed misses (design review R16, R19, R20).

The amplifier has a second DC state, with both outputs at ground, the pseudo-resistors off and the summing
nodes floating low, where the tail is starved. Reset avoids it at power-up, but an `.op` that does not
start close to the designed state can find it. The benches must start every DC analysis from a state
settled from reset.

Three further findings of this first attempt are open:

- At 100 °C the bias diode of each pseudo-resistor carries less current than its own leakage at zero VSG,
  so it works in triode and the pseudo-resistor's saturation current ends far above the replica's. At tt,
  100 °C the pseudo-resistor shows 6.1 nS of small-signal conductance while passing 4.0 pA with 0.71 mV
  across it. The ac bench there finds the high-pass corner at 2608 Hz, close under the upper corner at
  3717 Hz, and the gain peaks at 42.6 dB near 3.2 kHz.
- `.noise` of the whole netlist at tt, 27 °C gives 77.8 nV/rtHz at 1 kHz against 66.8 from the budget.
  The hand calculation from the operating point (`python -m gilt.amp.noisecalc`) gives 77.6 nV/rtHz and
  finds what the budget leaves out at the summing nodes: 17.4 nV/rtHz from the pair's gate current and 36.2
  from the pseudo-resistors, against 9.0 for the budget's 2qI of the table's gate current. This is a listed
  miss of `tests/test_amp.py`.
- The gate leakage of the PMOS mirror gates, 3120 um² on `bp`, reaches about 9.6 nA at ff, 100 °C. The PMOS
  reference diode then carries 84.7 nA of the 94.2 nA that `MB1` sinks, and the PMOS unit mirrors deliver
  42.4 nA, 10 % below half of `MB1`'s current. The PMOS reference runs at two units to halve this.

The budget and study figures are from `make sizes` and `make study`, and the ampcheck figures from
`make ampcheck`, all in the CI run of commit 7f15962, as are the noise bench's 77.8 nV/rtHz and the ac
bench's figures at tt, 100 °C. The pseudo-resistor at tt, 100 °C and the mirror currents at ff, 100 °C are
from the op bench run locally at those points on commit 7f15962 (its `op.log`, with the element's
conductance from `gilt.bench.hand`), and the hand noise figures from `python -m gilt.amp.noisecalc` on the
same commit. The benches' figures at all 15 points are in the testbench notes.

## Attempts at the summing-node element

The pseudo-resistor is the weak point of this design. Three versions were simulated with the `op` and
`ac` benches. Only the first is committed, and its figures are from the CI run of commit 7f15962 (the
phase farther from 39.5 dB for the gain, the worse phase otherwise). The netlists of the other two were not
committed, so their figures, from their own bench runs, cannot be repeated.

| attempt | element and bias | what the benches showed |
|---|---|---|
| 1 (committed) | thin-oxide PMOS pseudo-resistor, 18 x 1 um by 10 um, gate on a thin-oxide diode (1 um by 60 um) hung from its own feedback node, replica finger with source and drain on `vrs` | 40.0 dB, 2.0 kHz, 127 Hz and 78 nV/rtHz at tt, 27 °C. At 100 °C, in the designed state (tt, ss, sf and fs), the diode works in triode, the high-pass corner reaches 1.0 to 4.0 kHz and the noise 134 to 315 nV/rtHz |
| 2 | thick-oxide pseudo-resistor (40 fingers) and diode, replica with source and drain on `vss` | the diode stays saturated, but the replica's gate now sits about 0.3 V under the summing node and its leakage no longer tracks the pair's: 426 Hz at tt, 27 °C, 4.1 kHz at tt, 100 °C, and the summing nodes 33 mV above `vcm` |
| 3 | thick-oxide pseudo-resistor and diode sharing a source on a thick-oxide follower of the feedback node | at tt, 100 °C the replica leaks three times the pair's share and the pseudo-resistor shows 1.8 nS (about 2 kHz); at tt, 27 °C the replica's gate falls under `vrs`, it stops leaking, and `.op` lands in the second DC state |

We conclude that a replica-tracked gate bias needs the replica's gate within a few tens of mV of the
summing node while the bias diode stays saturated, and none of the three gives both. The next attempt
should try a servo that holds the pseudo-resistor's drop at a fixed fraction of UT, or a symmetric element
with a bias that can source and sink current (design review R22).

## Residual offset

The first sizing (1 um cascodes) missed the offset row on the schematic: |mean| + 3σ over 40 samples was
117.0 uV at tt, 27 °C (CI run of commit 75d0aec). To find the source we ran one mismatch sample
(`python -m gilt.bench chop --corner tt --temp 27 --seed 1`, 48.1 uV) with mismatch switched off
(`mm_ok=0`) on all devices but one group:

| group with mismatch | offset (uV) |
|---|---|
| all devices | 48.1 |
| input pair | 0.0 |
| PMOS sources | 0.0 |
| chopper switches | −1.6 |
| cascodes | −17.9 |
| second stage | 0.1 |
| CMFB, pseudo-resistors, bias, clock and reset logic | 0.0 each |
| pair and cascodes | −18.9 |
| switches and cascodes | 14.2 |
| pair, switches, cascodes and sources | 22.0 |

The pair and the PMOS sources are chopped cleanly. The cascodes sit outside `CHd` and `CHp`, so their
mismatch is not chopped, and it acts together with the switches' mismatch; the groups do not add up, so
other pairings count too. The same sample with cascodes of four times the area gave 23.0 uV (18 um by
4 um) and 18.9 uV (72 um by 1 um). We chose 36 um by 2 um (18 fingers of 2 um), which keeps W/L and so
the cascode's VGS to first order, and with it the same sample gives 18.7 uV (the same command on commit
7f15962). This is the second attempt at the offset row. `signoff sim signoff/chopamp.toml chop --corner tt
--samples 9 --schematic` then gave σ of 15.1, 16.8 and 14.6 uV at 0, 27 and 100 °C (against 38.0, 42.3
and 37.3 uV before) and |mean| + 3σ of 57.3 uV at tt, 27 °C. Over 40 samples in the CI run of commit
7f15962, as in that of commit 85f241d, σ was 18.8, 15.7 and 13.6 uV and |mean| + 3σ 57.7, 50.5 and
43.4 uV at 0, 27 and 100 °C, so the offset row is met on the schematic. The cost is headroom at hot, slow
corners (above).
