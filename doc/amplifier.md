# Chopper amplifier

`chopamp` is the fully differential chopper-stabilized amplifier of the sensor tag, after the sensor tag
paper, Section V-A. `gilt.amp` sizes it from the lookup tables, writes `design/chopamp.sizes.json` and prints
its budgets at every corner and temperature. `gilt.netlist` writes `design/chopamp.spice` from that record.
Both files are generated and are held equal to fresh builds by signoff.

This is the second design. The first had a thin-oxide input pair whose gate current the pseudo-resistors
could not carry (design review R13, R48), so it failed at 100 °C and at the ff and fs corners. The second
has a thick-oxide pair, `vcm` near 0.6 to 0.8 V, a common-mode loop that senses at that level and a budget
set at 100 °C.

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

`CHin` and Cin (four 50 um by 50 um `cap_cmim` units, 15.03 pF) feed the summing nodes `sp` and `sn` at the
gates of the input pair. The feedback pins pass `CHfb`, a series switch and Cfb (one 10.2 um unit, 157.7 fF)
back to the summing nodes, so the midband gain is 39.6 dB. The first stage is a telescopic cascode with
`CHd` at the pair drains and `CHp` at the drains of the PMOS sources. The second stage is a PMOS
common-source stage with an NMOS current-source load, compensated by a 9.1 pF Miller capacitor a side in
series with a PMOS nulling device.

| device | geometry (finger W x fingers, L) | current | role |
|---|---|---|---|
| M1p, M1n | `sg13_hv_nmos`, 10 um x 20, 4 um (800 um2) | 495 nA | input pair, gm/ID 22 to 28 |
| MT + MTX | 2 um x 18, 40 um + 1 um x 7, 10 um | 810 + 142 to 182 nA | tail, fixed part and CMFB part |
| MNCp, MNCn | 2 um x 18, 2 um | 495 nA | NMOS cascodes |
| MPCp, MPCn | 2 um x 36, 1 um | 495 nA | PMOS cascodes |
| MPFp, MPFn | 1 um x 11, 60 um stack (660 um2) | 495 nA | PMOS sources |
| M2p, M2n | 1 um x 1, 40 um stack | 45 nA | second stage |
| MLp, MLn | 2 um x 1, 40 um stack | 45 nA | second-stage loads |
| MRAp/MRBp, MRAn/MRBn | 0.15 um x 1, 60 um (six 10 um segments) | none | pseudo-resistor halves |

Every branch is a whole number of 45 nA units mirrored from `ibias`. The NMOS unit is 2 um by 40 um and the
PMOS unit 1 um by 60 um. The PMOS unit is narrower than in the first design, so the sources run at a lower
gm/ID (VSDsat about 0.26 V) and add less noise. The pair is shorter than square at the same gate area,
which raises its gm/ID at ss, 100 °C from 19.1 (8 fingers of 10 um by 10 um) to 22.2, and with it the gm
that every other noise term is divided by.

### Bias

`vcm` is the gate of a replica of two pair fingers (`MRP`) whose source sits on `vrs`. `vrs` is the
difference between the VGS of a dense diode (`MA`, 1 um by 60 um) and a sparse follower (`MBV`, 5 um by
4 um), so the threshold cancels and the tail keeps a nearly constant VDS. The replica runs at the pair
fingers' current density, so the tail sits on `vrs`. The NMOS cascode gate is a dense diode (1 um by 60 um)
on `vrs`, and the PMOS cascode gate one dense PMOS diode from `vdd`.

The PMOS reference diode `MPB` carries two units: one from `MB1`, which starts the bias, and one from the
sparse follower, whose drain hangs on `bp` instead of `vdd`. The second unit costs no supply current and
halves the share of the PMOS mirrors' gate leakage, which reaches about 10 % of one unit at ff, 100 °C.
Without `MB1` the bias has a state without current, and at ss, 0 °C it left it only after 800 us.

### Common mode

The CMFB senses `fbp` and `fbn` against `vcm` with NMOS pairs (1 um by 60 um) on one shared 45 nA tail,
because PMOS pairs have no room at 0.6 to 0.8 V. The current of the reference devices is folded by a
PMOS mirror into an NMOS diode, which mirrors it 1:7 into `MTX`, the CMFB part of the tail. A high output
common mode takes tail current away, the first-stage outputs rise and the second stage pulls the outputs
down.

The PMOS sources deliver 476 to 492 nA over the 15 points, so the tail current that balances them moves
with the corner: `MTX` carries 142 nA at ff, 100 °C and 170 to 182 nA at the cold, slow and typical points
(the op bench in the CI run of commit 1b89150). The ratio of 1:7 puts its 157.5 nA centre between the two. With 1:6 the outputs sat up to 41 mV below `vcm` at ss,
100 °C once the summing nodes followed them, and with 1:16 the CMFB ran out of range at ff, 100 °C and the
common-mode loop crossed over at 24 to 42 kHz, where the second stage's pole took its phase margin to −15°
at sf, 100 °C (see Attempts). A fixed tail mirrored from a PMOS unit would follow the sources, but a dense
tail left it 14 to 21 mV of margin and the op bench found −3 mV at ff, 0 °C, so we did not keep it.

### Summing node

Each summing node holds the gate of one pair side, the summing half of an anti-series PMOS
pseudo-resistor and the reset switch. The pseudo-resistor is two thin-oxide PMOS of 0.15 um by 60 um with
their gates and wells on their shared middle node, so every diffusion on the summing node sits in a well at
its own level or in the substrate. The reset switch is a thick-oxide transmission gate to `vcm` with its
PMOS well on `vcm`. A thin-oxide gate of the same size tunnelled 5 to 580 fA into the node, which lifted it
53 mV above `vcm` at tt, 27 °C and 154 mV at sf, 0 °C (design review R55).

Whatever current the devices put into a summing node, the pseudo-resistor has to carry to the feedback
node. `make study` (`python -m gilt.amp.study`) measures that current with every device at its real bias,
the pseudo-resistor's conductance and noise while it carries it, and the pair's noise, at all 15 points and
for two pairs side by side. "Thin" is the first design's pair side (`sg13_lv_nmos`, 8 fingers of 10 um by
10 um, 405 nA, gate at 0.35 V, drain at 0.40 V). "Thick" is `M1p` at the budget's `vcm` and pair drain.
Both use the second design's pseudo-resistor and reset switch, so the columns differ only in the pair and
its level. Currents are positive into the node. The node noise is the pseudo-resistor's current noise and
the shot noise of the node current, referred to the input through Cin at 1 kHz for both sides, and the
pair's noise is that of both sides at their gates (nV/rtHz).

The deck holds the element's ends and middle node with sources and searches for the levels at which it
carries the node's current, because Newton leaves a node that carries femtoamperes a millivolt or more off.
The corner is g/(2π·Cfb).

| corner | T (°C) | I thin (pA) | I thick (fA) | g thin (pS) | g thick (pS) | corner thin (Hz) | corner thick (Hz) | drop thin (mV) | drop thick (mV) | node noise thin | node noise thick | pair thin | pair thick |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | -3.69 | -0.136 | 21 | 0.0658 | 21.2 | 0.0664 | -1992 | -2.1 | 16.9 | 0.83 | 42.2 | 48.9 |
| tt | 27 | -4.12 | -0.332 | 23.5 | 0.178 | 23.7 | 0.179 | -1920 | -1.9 | 18 | 1.7 | 45.9 | 52.8 |
| tt | 100 | -4.3 | -5.97 | 8.93 | 8.02 | 9.02 | 8.09 | -1469 | -0.74 | 23.1 | 5.9 | 56.8 | 63.5 |
| ss | 0 | -1.2 | -0.133 | 7.75 | 0.0106 | 7.82 | 0.0107 | -1919 | -13 | 9.65 | 0.27 | 42.6 | 50 |
| ss | 27 | -1.31 | -0.346 | 8.45 | 0.031 | 8.52 | 0.0313 | -1843 | -11 | 10.1 | 0.67 | 46.4 | 53.9 |
| ss | 100 | -1.47 | -6.32 | 1.85 | 3.44 | 1.87 | 3.48 | -751 | -1.8 | 14.3 | 3.5 | 56.8 | 64.7 |
| ff | 0 | -11.4 | -0.138 | 56.5 | 0.625 | 57 | 0.631 | -2073 | -0.22 | 29.9 | 2.3 | 41.7 | 47.9 |
| ff | 27 | -12.9 | -0.331 | 63.4 | 1.78 | 64 | 1.8 | -2002 | -0.19 | 31.8 | 3.5 | 45.4 | 51.7 |
| ff | 100 | -10.2 | -5.68 | 30 | 32.8 | 30.3 | 33.1 | -1582 | -0.17 | 34.4 | 15 | 57.7 | 62.3 |
| sf | 0 | -2.1 | -0.136 | 12 | 0.196 | 12.1 | 0.198 | -1826 | -0.69 | 13.3 | 1.5 | 42.4 | 49.4 |
| sf | 27 | -2.33 | -0.337 | 13.2 | 0.541 | 13.3 | 0.546 | -1753 | -0.62 | 14.1 | 2.5 | 46.2 | 53.3 |
| sf | 100 | -2.55 | -6.15 | 2.35 | 15 | 2.37 | 15.2 | -720 | -0.41 | 19.1 | 9 | 56.7 | 64.1 |
| fs | 0 | -6.5 | -0.136 | 35 | 0.0259 | 35.3 | 0.0262 | -2150 | -5.3 | 22.1 | 0.47 | 42 | 48.4 |
| fs | 27 | -7.32 | -0.328 | 39.5 | 0.0724 | 39.9 | 0.0731 | -2080 | -4.5 | 23.6 | 1.1 | 45.7 | 52.3 |
| fs | 100 | -6.96 | -5.8 | 25 | 5.14 | 25.3 | 5.19 | -1699 | -1.1 | 26.5 | 4.6 | 57.1 | 62.9 |

Figures from `make study` in the CI run of commit 1b89150. What the table shows:

- The thin pair's gate current, 1.2 to 12.9 pA a side, is 8 to 23 times what the first study reported.
  No pseudo-resistor carries it near its rest: the drop is 0.58 to 2.1 V, far outside the node's range,
  and the node noise reaches 9.7 to 37 nV/rtHz at the input.
- The kit's `sg13_hv_nmos` has no gate tunnelling (design review R61), so with the thick pair the node
  current is the reset NMOS's drain junction, 0.13 fA at 0 °C to 6.3 fA at 100 °C, out of the node.
- The thick pair leaves the pseudo-resistor near rest. Its drop is 0.2 to 12.6 mV (largest at ss, 0 °C,
  where g is lowest) and its corner lies between 0.011 Hz (ss, 0 °C) and 33 Hz (ff, 100 °C), set by the
  element's own conductance and not by the current. With halves of 30 um the corner reached 55 Hz at
  ff, 100 °C, so the halves are 60 um (six 10 um segments).
- At rest the element's noise is 0.8 to 4.5 times 4kTg and gives 0.25 to 14.8 nV/rtHz at the input (14.8
  at ff, 100 °C). The budget takes it as 4kTg with g scaled from a characterised stack.
- The thick pair's own noise is 47.9 to 64.7 nV/rtHz, of which 1/f is 30.5 to 39.0, against 41.7 to 57.7
  for the thin pair. This is what the thick oxide costs, and the budget buys it back with the pair's
  gm/ID and the tail current.
- A thin-oxide PMOS of the reset PMOS's size on the summing node with its well on `vdd` draws 8.3 to 12.7 pA
  at 100 °C, three orders of magnitude more than the whole node current of the thick pair. A test of the
  study fails any PMOS with a terminal on `sp` or `sn` and its well on `vdd`.

### Reset

`rst` ties the summing nodes to `vcm`, shorts the outputs together, and cuts the feedback network from the
outputs with series switches while tying its far side to `vcm`. The replica's 45 nA charges `vcm` with both
summing nodes on it, about 33 pF, and takes about 600 us to reach 0.8 V at ss, 0 °C. A 300 us reset left
the summing nodes at 0.5 V, from where the amplifier settled in the second DC state, so `rst` must be held
for 1 ms after the supply is up (design review R56). The benches hold it that long.

## Budgets on paper

`make sizes` prints the table budget at all 15 points. Every node follows from the tables, with ideal
mirror ratios and the summing nodes at `vcm`. The figures below are from `make sizes` in the CI run of
commit 1b89150.

| figure | on paper | where | row or goal |
|---|---|---|---|
| supply current | 1.46 uA | every point | 1.5 uA, our aim 1.40 uA |
| noise at 1 kHz | 84.8 nV/rtHz | ss, 100 °C | 100 nV/rtHz |
| GBW | 191 to 265 kHz | | 150 to 250 kHz aim |
| closed-loop bandwidth | 1.88 kHz | ss, 100 °C | 1 kHz |
| ripple, π·GBW·Vos/fchop | 48.7 mVpp | ff, 0 °C | 100 mVpp goal |
| smallest VDS − VDSsat | 9.8 mV (PMOS cascode) | ff, 100 °C | 50 mV goal |

The noise budget at ss, 100 °C is 69.2 nV/rtHz from the pair, 47.6 from the PMOS sources, 10.0 from the
input chopper's switches, 3.9 from the pseudo-resistors and under 1 from the cascodes, times the noise gain
of 1.07. It leaves a margin of 15 % to the row. Our margin goal of 85 nV/rtHz is met on paper at every
point but only by 0.2 nV/rtHz at ss, 100 °C. The currents are 990 nA in the tail, 90 nA in the second
stage, 67.5 nA in the CMFB, 270 nA in the bias and replica branches and the 45 nA bias input, so the 1.40
uA aim is missed by 60 nA. Every further unit out of the bias costs a branch that the stack or the start-up
needs (design review R59), and a smaller tail costs noise at 100 °C.

The headroom goal of 50 mV is missed on paper at 12 points. The PMOS sources keep 38 to 46 mV at 0 and
27 °C, because the dense PMOS cascode diode and the wide PMOS cascode drift apart when cold. The PMOS
cascode keeps 9.8 mV at ff, 100 °C and 35 mV at sf, 100 °C, because the second stage's VSG falls by 110 mV
from ss to ff at 100 °C while the first stage's output window is 100 mV wide there (design review R52).
The tail keeps 41 to 47 mV at 0 and 27 °C. Every device stays saturated.

## The schematic at 15 points

The benches ran at all 15 points in the designed state, every row of the specification is met on the
schematic, and so are our aims for gain and phase margin. Figures from `signoff run` in the CI run of
commit 1b89150, the worse clock phase, the chop bench over 40 mismatch samples a temperature at tt.

| row | limit | our aim | worst on the schematic | where |
|---|---|---|---|---|
| gain | 38 to 41 dB | 38.5 to 40.5 dB | 39.55 to 39.58 dB | every point |
| supply current | 1.5 uA | 1.40 uA | 1.471 uA | ss, 100 °C |
| noise at 1 kHz | 100 nV/rtHz | 85 nV/rtHz | 86.9 nV/rtHz | ff, 100 °C |
| phase margin | 55° | 60° | 80.1° | ff, 100 °C |
| bandwidth | 1 kHz | | 1543 Hz | ss, 100 °C |
| offset, \|mean\| + 3σ | 100 uV | | 13.4 uV | tt, 0 °C |
| common-mode phase margin (goal) | 45° | | 27.4° | ff, 100 °C |
| smallest VDS − VDSsat (goal) | 50 mV | | 8.9 mV | ff, 100 °C |

- The noise at 1 kHz is 84.1 to 86.9 nV/rtHz at 100 °C and 62.9 to 69.9 elsewhere. The budget lies 0.6
  to 4.6 % under it, most at ff, 100 °C, where the scaled pseudo-resistor reads too little conductance
  (design review R66); at ss, 100 °C it gives 84.8 against 85.3. Our 85 nV/rtHz goal is missed at ss, ff
  and sf, 100 °C by 0.3 to 1.9 nV/rtHz.
- The supply is 1.424 to 1.471 uA, 2 % under the row at worst and above our 1.40 uA aim at every point.
- The summing nodes sit 17.5 mV below `vcm` at ss, 0 °C and 28.6 mV above it at ff, 100 °C, because they
  follow the outputs through the pseudo-resistors and the CMFB leaves the outputs there (see Common mode).
- The high-pass corner lies between 0.011 Hz (ss, 0 °C) and 36 Hz (ff, 100 °C), and the input impedance
  between 4.5 and 14.3 Mohm.
- The common-mode phase margin is 27 to 29° at ff, 39.6° at sf, 100 °C and 48 to 100° elsewhere.
- The headroom misses the 50 mV goal at 13 points: 8.9 mV at ff, 100 °C (PMOS cascode), 30 to 47 mV at 0
  and 27 °C, 35 mV at sf, 100 °C and 46 mV at ss, 100 °C.

## Attempts

The common-mode loop and the pair were found in these steps, each run with the op and loop benches at the
points named (local runs on the working tree of issue 12, not committed in between):

| step | change | result |
|---|---|---|
| 1 | pair of 8 fingers of 10 um by 10 um, CMFB steering 4 units through 1:8 | noise 94.3 nV/rtHz at ss, 100 °C and 97.4 at sf, 100 °C; at ff, 100 °C the CMFB ran out of range |
| 2 | pair of 20 fingers of 10 um by 4 um | budget at ss, 100 °C from 94.8 to 84.4 nV/rtHz |
| 3 | CMFB steering 8 units through 1:16 | common-mode phase margin 17 to 32° at tt; at ss, 0 °C the common mode oscillated after reset |
| 4 | CMFB mirror shortened, sensing pairs of 1 um by 60 um | 49° at tt, 27 °C, −15° at sf, 100 °C |
| 5 | 1:8, then 1:7, then 1:6 | 28.6°, 39.9° and 46.3° at sf, 100 °C; at ff, 100 °C 1:8 left the outputs 70 mV above `vcm` |
| 6 | second stage of 1 um by 60 um against 1 um by 40 um | 36.7° against 28.6° at sf, 100 °C with 1:8 in favour of 40 um |
| 7 | fixed tail mirrored from a PMOS unit through dense devices, 1:6 | tail margin 14 to 21 mV on paper, −3 mV at ff, 0 °C in the op bench |
| 8 | holds across the pseudo-resistors instead of to `vcm`, then 1:7 | with 1:6 the summing nodes followed the outputs to 41 mV under `vcm` at ss, 100 °C; 1:7 keeps them within 30 mV at the six points tried |

With 1:7 the common-mode margin at ff stays under the 45° goal (27.4 to 28.6°). A lower ratio lowers the
crossover, but moves the outputs further from `vcm` at the cold points, where the designed-state check
allows 40 mV. Steps 3 to 5 and 8 are the recorded attempts at the goal with this loop; a lead-lag in the
CMFB path, averaging the outputs before one sensing pair (design review R65) or a faster second stage is
left for the next turn.

## Open items

- The common-mode phase margin goal of 45° is missed at ff (27.4 to 28.6°) and at sf, 100 °C (39.6°).
- The headroom goal of 50 mV is missed at 13 points, our noise goal of 85 nV/rtHz at three points at
  100 °C, and the supply aim of 1.40 uA at every point.
- A differential input of a few mV pulls the output common mode down by hundreds of mV, because the CMFB's
  sensing pairs are linear over about ±70 mV (design review R65).
- `rst` must be held for 1 ms; a `vcm` that charges the summing nodes faster is open (design review R56).
- The second DC state is still there. A falling common-mode step of the inputs can put the amplifier into
  it, and only `rst` brings it back (design review R21). The benches start from a settled state, hold the
  pseudo-resistors with noiseless 10 Gohm across them so that `.op` converges, and fail in any other state.
