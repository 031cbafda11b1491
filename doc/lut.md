# Lookup tables

The gm/ID tables hold the kit's PSP operating point of `sg13_lv_nmos` and `sg13_lv_pmos` over a grid of
bias, geometry, corner and temperature. The sizer reads them instead of simulating. `make lut` builds them
into `build/lut/`, one file per device, corner and temperature. They are not committed.

## Grid

| axis | values |
|---|---|
| corner | tt, ss, ff, sf, fs of `cornerMOSlv` |
| temperature | 0, 27, 100 °C |
| finger width | 1, 2, 5, 10 um |
| L, one device | 0.13, 0.2, 0.3, 0.5, 1, 2, 4, 10 um |
| L, series stack | 20, 40, 60 um (2, 4, 6 segments of 10 um) |
| VGS | 0 to 1.2 V in 20 mV steps |
| VDS | 0, then 50 to 300 mV in 25 mV steps, then to 1.2 V in 50 mV steps |
| VSB | 0 to 1.0 V in 0.2 V steps |

PMOS voltages are magnitudes. One deck per device, corner and temperature holds every width and length in
parallel and sweeps VGS and VDS with `.dc` at each VSB, one sweep for each VDS step size. Each finger is one
instance with `ng=1`, so a device of several fingers is the table scaled by the finger count. The finer
VDS steps cover the knee out of triode, where weak inversion leaves triode near 4·UT and strong inversion
near its overdrive.

Every point records ID, gm, gds, gmb, cgg, cgs, cgd, the gate current, the channel thermal noise `sid` and
the 1/f noise `sfl` at 1 Hz. A lookup adds gm/ID, ID/W, gm/gds, fT, the input-referred thermal density
sqrt(sid)/gm, the input-referred 1/f density at 1 Hz sqrt(sfl)/gm, the slope factor n and the inversion
coefficient. n is 1/(UT·max gm/ID) along VGS at that width, length, VDS and VSB, and IC follows from the EKV
relation gm·n·UT/ID = (sqrt(1 + 4·IC) − 1)/(2·IC), which gives IC = (1 − x)/x² for x = gm·n·UT/ID.

For a stack, the segments' small-signal parameters are combined by nodal analysis of the chain: gm, gds and
gmb from a unit excitation at each terminal, and the noise of each segment weighted by its transfer to the
drain current. cgg is the sum over the segments, cgs that of the source segment and cgd that of the drain
segment.

The model's gds is that of the channel alone. The drain terminal current also carries the gate tunnelling
and junction currents, and in a long stack at low current these leak away at the inner nodes and set the
output conductance: a 40 um PMOS stack at 0.79 nA has 6.2 pS in `.ac` where the nodal combination gave
3.3 pS on the tables of commit bd257c7, in a single-device run of the cross-check's deck. The stored gds is
therefore the slope of the drain terminal current along VDS, a second-order difference over the
neighbouring steps, wherever the slopes on either side differ by at most 0.4 of their mean, which bounds the
difference's own error near 3 %. Near the knee, where the slope changes fast, and at
50 mV the channel's gds is kept, and at 1.2 V the ratio of the step below.

## Lookups

A lookup names the device, corner, temperature, finger width, L, VDS, VSB and either VGS or gm/ID. Width,
L, corner and temperature must be grid values. VGS, VDS and VSB are interpolated linearly in the logarithm of
each quantity, which follows the exponential law of weak inversion. A gm/ID request is solved on the branch
above the gm/ID peak. Nothing is extrapolated: a value off the grid raises `OffGridError`, an unknown device
`UnknownDeviceError`, and a missing or damaged table `TableError`. ID vanishes at VDS = 0, so nothing is
interpolated between 0 and 50 mV: VDS = 0 itself is kept for switches, and a request between raises
`OffGridError`.

A table is checked when it is loaded. Its device, corner and temperature must be the ones asked for, every
axis must rise in distinct steps from zero or above, and every quantity must be finite and not negative,
and above zero wherever VDS is. A table that breaks one of these raises `TableError` with "is bad".

## Cross-check

`make lutcheck` simulates eight fixed points at each of the 15 corner and temperature pairs: on and between
grid points, both devices, weak and strong inversion, a stack of each device and one request by gm/ID. It
adds 8 random points off the grid for each device, corner and temperature, 240 in all, drawn with the fixed
seed 1211 (a generator of their own for each device, corner and temperature). A random point takes a finger
width and an L of the grid, VDS from 50 mV to 1.2 V and VSB and VGS over the table's range, and is kept only
where the table's finger current is 1 nA or more. Each point gets an `.op` for ID, an `.ac` at 1 Hz from
the gate for gm and one from the drain for gds, and two `.noise` runs for the drain-current noise. The white
and 1/f parts are separated from the densities at 1 mHz and at fT/5, using the kit's flicker exponent of 1.
fT/5 keeps the induced gate noise out, which rises near fT. ID, gm, gds, sid, sfl and the two input-referred
densities must agree with the table within 5 %. The report is `build/lutcheck/lutcheck.csv`. A row over
5 % fails unless `tests/cases/lutcheck_misses.csv` lists it with its reason, and a listed row under which
nothing fails is stale and fails too.

| quantity | worst error | where |
|---|---|---|
| ID | −2.51 % | random PMOS 2 um by 2 um at VDS 63 mV, sf, 27 °C |
| gm | +3.78 % | random NMOS 2 um by 60 um at VDS 173 mV, sf, 100 °C |
| gds | −9.76 % | random PMOS 10 um by 60 um at VDS 317 mV, sf, 0 °C (listed miss) |
| sid | −7.37 % | NMOS 1 um by 0.13 um at VGS 0.75 V, ff, 0 °C (listed miss) |
| sfl | −4.12 % | random PMOS 2 um by 2 um at VDS 63 mV, sf, 27 °C |
| thermal, input-referred | −4.32 % | random NMOS 2 um by 60 um, sf, 100 °C |
| 1/f, input-referred | −3.72 % | random NMOS 2 um by 60 um, sf, 100 °C |

With the VDS axis of 50 mV steps alone, the same points missed by up to −5.74 % on ID and −5.93 % on gm,
all between 55 and 135 mV, and the 60 um PMOS stack missed gds by 9 to 18 % at every corner at 100 °C and a
random 60 um stack at 4.2 nA by 77 %, from the leakage that the nodal combination left out.

Nineteen rows are listed misses. The short NMOS in strong inversion misses the 5 % bound on `sid` at 11 of
the 15 pairs, by 5.25 to 7.37 %. The `.noise` run there contains more than the channel noise. Taken as
4kT·Rs·gm², the excess gives Rs·W between 112 and 117 Ω·um at every one of the 15 pairs, which fits the
thermal noise of a source and drain series resistance that the model's `sid` output leaves out. It matters
only for short devices in strong inversion, which the amplifier does not use for gain or noise. Seven random
points miss gds by 5.5 to 9.8 %, all at VDS between 0.31 and 0.77 V near the edge of saturation in moderate
or strong inversion, where gds falls steeply with VDS and its interpolation over 50 mV steps misses. With
VDS moved to the nearest step five of them fall within 5 % and two stay at +5.5 and +5.9 %. One random
60 um PMOS stack at 4.2 nA and 100 °C misses `sid` by 5.37 %, with VSB between steps; at the nearest VGS
and VSB step it is −2.9 %.

Figures from `make lutcheck` on the tables of `make lut` in the CI run of commit 4b013a3, and Rs·W from the
CI run of commit 7f15962. The figures of the coarser axis come from the same check run on the tables of
commit bd257c7, and the step figures of the listed misses from single-device runs of the same deck with
VDS, or VGS and VSB, moved to the nearest step. In the CI run of commit 4b013a3, on a machine of 8 cores
with no other job, the tables took 3.5 min and the check 0.3 min.

## Charts

`make lut-plots` draws the design charts of each device at tt for a 5 um finger at VDS = 0.6 V and three
temperatures. The committed copies below were made by `make lut-plots`.

![NMOS](sg13_lv_nmos.png)

![PMOS](sg13_lv_pmos.png)
