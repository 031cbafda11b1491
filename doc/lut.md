# Lookup tables

The gm/ID tables hold the kit's PSP operating point of `sg13_lv_nmos`, `sg13_lv_pmos` and the thick-oxide
`sg13_hv_nmos` over a grid of bias, geometry, corner and temperature. The sizer reads them instead of
simulating. `make lut` builds them into `build/lut/`, one file per device, corner and temperature. They are
not committed.

## Grid

| axis | thin oxide (`sg13_lv_nmos`, `sg13_lv_pmos`) | thick oxide (`sg13_hv_nmos`) |
|---|---|---|
| corner library | `cornerMOSlv` | `cornerMOShv` |
| corner | tt, ss, ff, sf, fs | tt, ss, ff, sf, fs |
| temperature | 0, 27, 100 °C | 0, 27, 100 °C |
| finger width | 1, 2, 5, 10 um | 1, 2, 5, 10 um |
| L, one device | 0.13, 0.2, 0.3, 0.5, 1, 2, 4, 10 um | 0.45, 1, 2, 4, 10 um |
| L, series stack | 20, 40, 60 um (2, 4, 6 segments of 10 um) | none |
| VGS | 0 to 1.2 V in 20 mV steps | the same |
| VDS | 0, then 50 to 300 mV in 25 mV steps, then to 1.2 V in 50 mV steps | the same |
| VSB | 0 to 1.0 V in 0.2 V steps | 0 to 1.0 V in 0.1 V steps |

Each device has one definition in `gilt/lut/grid.py` (library, widths, lengths, stacks and VSB axis), which
the build, the lookup, the cross-check, the sizer and the `.op` check all read.

PMOS voltages are magnitudes. One deck per device, corner and temperature holds every width and length in
parallel and sweeps VGS and VDS with `.dc` at each VSB, one sweep for each VDS step size. Each finger is one
instance with `ng=1`, so a device of several fingers is the table scaled by the finger count. The finer
VDS steps cover the knee out of triode, where weak inversion leaves triode near 4·UT and strong inversion
near its overdrive.

Every point records ID, gm, gds, gmb, cgg, cgs, cgd, the gate current, the channel thermal noise `sid` and
the 1/f noise `sfl` at 1 Hz. Values that are above zero but below float32's smallest normal number (the 1/f
density of a long narrow finger far below threshold) are stored as that number, so that they do not become
zero. A lookup adds gm/ID, ID/W, gm/gds, fT, the input-referred thermal density
sqrt(sid)/gm, the input-referred 1/f density at 1 Hz sqrt(sfl)/gm, the slope factor n and the inversion
coefficient. n is 1/(UT·max gm/ID) along VGS at that width, length, VDS and VSB, and IC follows from the EKV
relation gm·n·UT/ID = (sqrt(1 + 4·IC) − 1)/(2·IC), which gives IC = (1 − x)/x² for x = gm·n·UT/ID.

For a stack, the segments' small-signal parameters are combined by nodal analysis of the chain: gm, gds and
gmb from a unit excitation at each terminal, and the noise of each segment weighted by its transfer to the
drain current. cgg is the sum over the segments, cgs that of the source segment and cgd that of the drain
segment. The gate current is the signed sum over the segments, because the drain segment's drain is often
above the gate and its overlap current then flows the other way. The sum of the magnitudes put random
40 um stacks 17 to 49 % above `.op` in the cross-check.

The model's gds is that of the channel alone. The drain terminal current also carries the gate tunnelling
and junction currents, and in a long stack at low current these leak away at the inner nodes and set the
output conductance: a 40 um PMOS stack at 0.79 nA has 6.2 pS in `.ac` where the nodal combination gave
3.3 pS on the tables of commit bd257c7, in a single-device run of the cross-check's deck. The stored gds is
therefore the slope of the drain terminal current along VDS, a second-order difference over the
neighbouring steps, wherever the slopes on either side differ by at most 0.4 of their mean, which bounds the
difference's own error near 3 %. Near the knee, where the slope changes fast, and at
50 mV the channel's gds is kept, and at 1.2 V the ratio of the step below.

## The thick-oxide NMOS

`sg13_hv_nmos` is the amplifier's input pair (20 fingers of 10 um by 4 um, 495 nA a side, VDS 0.1 to
0.4 V, VSB 0.15 to 0.35 V). Its shortest L, 0.45 um, is the kit's rule Gat.a3 for the 3.3 V NFET, and
ngspice names the model instance inside the kit's subcircuit `nsg13_hv_nmos`, as for the thin-oxide
devices. The grid is kept lean because the tables are the largest fixed cost of CI. There are no stacks.

- The kit's thick-oxide model sets its gate tunnelling parameters to zero, so the table's gate current is
  zero everywhere and a lookup returns exactly 0 A. An `.op` gives a few aA of solver residue at the gate.
  The table check on loading allows a zero gate current for this device only.
- The body effect is stronger than that of the thin oxide. With VSB steps of 0.2 V the log interpolation
  missed ID by 3.2 %, gm by 4.8 % and `sfl` by 8.4 % at VSB 0.3 V, midway between steps (2 um by 1 um at
  VGS 0.7 V, tt, 0 °C), and the cross-check had 44 misses. With steps of 0.1 V the same finger misses by
  −0.9, −1.2 and −2.2 % at VSB 0.25 V, midway between the new steps.

One table takes 16 to 18 s of CPU time (`/usr/bin/time` around
`python -m gilt.lut.build --device sg13_hv_nmos --corner tt --temp 27`), against 64 s for a thin-oxide
table. The 15 tables took 208 s of CPU time and 1.8 min on 2 workers (`--jobs 2`). These are our own runs on
a shared machine of 8 cores, not CI figures.

## Lookups

A lookup names the device, corner, temperature, finger width, L, VDS, VSB and either VGS or gm/ID. Width and L
must be values of the device's grid, and corner and temperature grid values too. VGS, VDS and VSB are
interpolated linearly in the logarithm of each quantity, which follows the exponential law of weak inversion.
A gm/ID request is solved on the branch above the gm/ID peak. Nothing is extrapolated: a value off the grid
raises `OffGridError`, an unknown device `UnknownDeviceError`, and a missing or damaged table `TableError`. ID
vanishes at VDS = 0, so nothing is interpolated between 0 and 50 mV: VDS = 0 itself is kept for switches, and
a request between raises `OffGridError`.

A table is checked when it is loaded. Its device, corner and temperature must be the ones asked for, every
axis must be the device's own grid, and every quantity must be finite and not negative, and above zero
wherever VDS is (except the gate current of a device without gate tunnelling). A table that breaks one of
these raises `TableError` with "is bad", so a thin-oxide table stored as the thick-oxide one, or the other way
round, is refused by its L axis.

## Cross-check

`make lutcheck` simulates twelve fixed points at each of the 15 corner and temperature pairs: on and between
grid points, every device, weak and strong inversion, a stack of each thin-oxide device and requests by gm/ID.
Four of them are thick-oxide, one of which (`h_pair`) is a finger of the input pair at gm/ID 18, VDS 137.5 mV
and VSB 0.25 V. It adds 8 random points off the grid for each device, corner and temperature, 360 in all,
drawn with the fixed seed 1211 (a generator of their own for each device, corner and temperature). A random
point takes a finger width and an L of its device's grid, VDS from 50 mV to 1.2 V and VSB and VGS over the
table's range, and is kept only where the table's finger current is 1 nA or more. Each point gets an `.op` for
ID and the gate current, an `.ac` at 1 Hz from the gate for gm and one from the drain for gds, and two
`.noise` runs for the drain-current noise. The white and 1/f parts are separated from the densities at 1 mHz
and at fT/5, using the kit's flicker exponent of 1. fT/5 keeps the induced gate noise out, which rises near
fT. ID, gm, gds, sid, sfl and the two input-referred densities must agree with the table within 5 %. So must
the gate current, wherever the table or the run carries 1 fA or more. Below that floor the run's gate current
is solver residue (a few aA on the thick-oxide device, whose model has none), so neither is compared, and the
summary gives the number of points compared for each device. The report is `build/lutcheck/lutcheck.csv`.
`--device` restricts the check to some devices and leaves out the listed misses of the others, and `--jobs`
limits the ngspice runs at once. A row over 5 % fails unless `tests/cases/lutcheck_misses.csv` lists it with
its reason, and a listed row under which nothing fails is stale and fails too.

| quantity | worst error, thin oxide | where | worst error, thick oxide | where |
|---|---|---|---|---|
| ID | −2.51 % | random PMOS 2 um by 2 um at VDS 63 mV, sf, 27 °C | −2.09 % | random 1 um by 0.45 um, fs, 0 °C |
| gm | +3.78 % | random NMOS 2 um by 60 um at VDS 173 mV, sf, 100 °C | −2.18 % | random 2 um by 4 um at VDS 97 mV, tt, 0 °C |
| gds | −9.76 % | random PMOS 10 um by 60 um at VDS 317 mV, sf, 0 °C (listed) | +5.59 % | random 5 um by 4 um at VDS 341 mV, ff, 27 °C (listed) |
| sid | −7.37 % | NMOS 1 um by 0.13 um at VGS 0.75 V, ff, 0 °C (listed) | −10.37 % | random 10 um by 0.45 um at VGS 1.14 V, sf, 100 °C (listed) |
| sfl | −4.12 % | random PMOS 2 um by 2 um at VDS 63 mV, sf, 27 °C | −4.29 % | random 2 um by 4 um at VDS 97 mV, tt, 0 °C |
| thermal, input-referred | −4.32 % | random NMOS 2 um by 60 um, sf, 100 °C | −5.30 % | random 10 um by 0.45 um, sf, 100 °C (listed) |
| 1/f, input-referred | −3.72 % | random NMOS 2 um by 60 um, sf, 100 °C | +0.16 % | random 1 um by 1 um, sf, 0 °C |
| gate current | −22.35 % | random NMOS 10 um by 0.3 um at 13 fA, sf, 0 °C (listed) | not compared | zero in the table, under 1 fA in every run |

At the input pair's finger (`h_pair`) the worst errors over the 15 pairs are −1.35 % on ID, −1.54 % on gm,
+4.23 % on gds and −3.06 % on `sfl`. The gate current of the thin-oxide devices was compared at all 360 of
their points (6.5 fA and up), with a median error of 0.05 %.

With the VDS axis of 50 mV steps alone, the same points missed by up to −5.74 % on ID and −5.93 % on gm,
all between 55 and 135 mV, and the 60 um PMOS stack missed gds by 9 to 18 % at every corner at 100 °C and a
random 60 um stack at 4.2 nA by 77 %, from the leakage that the nodal combination left out.

Twenty-nine rows are listed misses, nineteen of them from before the thick-oxide device. The short NMOS in
strong inversion misses the 5 % bound on `sid` at 11 of the 15 pairs, by 5.25 to 7.37 %. The `.noise` run
there contains more than the channel noise. Taken as 4kT·Rs·gm², the excess gives Rs·W between 112 and 117
Ω·um at every one of the 15 pairs, which fits the thermal noise of a source and drain series resistance that
the model's `sid` output leaves out. It matters only for short devices in strong inversion, which the
amplifier does not use for gain or noise. Seven random points miss gds by 5.5 to 9.8 %, all at VDS between
0.31 and 0.77 V near the edge of saturation in moderate or strong inversion, where gds falls steeply with VDS
and its interpolation over 50 mV steps misses. With VDS moved to the nearest step five of them fall within 5 %
and two stay at +5.5 and +5.9 %. One random 60 um PMOS stack at 4.2 nA and 100 °C misses `sid` by 5.37 %, with
VSB between steps; at the nearest VGS and VSB step it is −2.9 %.

The ten newer rows are these.

- Three thin-oxide NMOS points miss the gate current by −5.5 to −22 %, at 10 fA to 1.9 pA with VGS below
  VDS. There the gate current is the sum or the difference of the source-overlap and drain-overlap
  tunnelling currents (+18 and −32 fA at the worst point), whose net is not exponential in VDS and VSB, so its
  log interpolation misses. At the nearest grid step each is within 0.1 %.
- Three random thick-oxide fingers of 10 um by 0.45 um in strong inversion (0.59 to 1.06 mS) miss `sid` by
  6.4 to 10.4 %, two of them the input-referred thermal density too. Taken as 4kT·R·gm², the excess gives R of
  90 to 99 Ω for these fingers and 220 to 285 Ω for the 1 um finger of `h_strong`, which stays within 3.6 %.
  R does not scale as 1/W, so it is not the source and drain resistance alone. The input pair is 10 um long,
  and at L = 10 um `sid` agrees within 1.4 % at every point.
- Two random thick-oxide points in strong inversion at the edge of saturation miss gds by +5.5 and +5.6 %.
  The stored gds there is the drain current's slope over the neighbouring 50 mV steps, which the curvature
  limit accepts, and at the nearest grid step it is still +5.0 and +5.4 % above `.ac`, where the model's own
  gds agrees with `.ac` within 1 %.

Figures from `make lutcheck` on the tables of `make lut` in the CI run of commit 4b013a3, and Rs·W from the
CI run of commit 7f15962. The figures of the coarser axis come from the same check run on the tables of
commit bd257c7, and the step figures of the listed misses from single-device runs of the same deck with
VDS, or VGS and VSB, moved to the nearest step. In the CI run of commit 4b013a3, on a machine of 8 cores
with no other job, the tables took 3.5 min and the check 0.3 min.

The thick-oxide and gate-current figures come from our own run of
`python -m gilt.lut.check --lut LUT --jobs 2` on the thin-oxide tables rebuilt by this version of
`gilt.lut.build` and the thick-oxide tables of `python -m gilt.lut.build --device sg13_hv_nmos --jobs 2`,
which reproduced every thin-oxide figure of the table above. It took 1.1 min on 2 workers. The figures of
the thick-oxide VSB step come from single-device runs of the cross-check's deck on tables of 0.2 V steps,
and the stack gate currents from the same check on the thin-oxide tables of the previous build, which summed
the magnitudes.

## Charts

`make lut-plots` draws the design charts of each device at tt for a 5 um finger at VDS = 0.6 V and three
temperatures, for the lengths of 0.13, 0.45, 0.5, 2, 10 and 40 um that its grid holds. The committed copies
below were made by `make lut-plots`. The thick-oxide chart is drawn the same way but not committed.

![NMOS](sg13_lv_nmos.png)

![PMOS](sg13_lv_pmos.png)
