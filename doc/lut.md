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
| VDS | 0 to 1.2 V in 50 mV steps |
| VSB | 0 to 1.0 V in 0.2 V steps |

PMOS voltages are magnitudes. One deck per device, corner and temperature holds every width and length in
parallel and sweeps VGS and VDS with `.dc` at each VSB. Each finger is one instance with `ng=1`, so a
device of several fingers is the table scaled by the finger count.

Every point records ID, gm, gds, gmb, cgg, cgs, cgd, the gate current, the channel thermal noise `sid` and
the 1/f noise `sfl` at 1 Hz. A lookup adds gm/ID, ID/W, gm/gds, fT, the input-referred thermal density
sqrt(sid)/gm, the input-referred 1/f density at 1 Hz sqrt(sfl)/gm, the slope factor n and the inversion
coefficient. n is 1/(UT·max gm/ID) along VGS at that width, length, VDS and VSB, and IC follows from the EKV
relation gm·n·UT/ID = (sqrt(1 + 4·IC) − 1)/(2·IC), which gives IC = (1 − x)/x² for x = gm·n·UT/ID.

For a stack, the segments' small-signal parameters are combined by nodal analysis of the chain: gm, gds and
gmb from a unit excitation at each terminal, and the noise of each segment weighted by its transfer to the
drain current. cgg is the sum over the segments, cgs that of the source segment and cgd that of the drain
segment.

## Lookups

A lookup names the device, corner, temperature, finger width, L, VDS, VSB and either VGS or gm/ID. Width,
L, corner and temperature must be grid values. VGS, VDS and VSB are interpolated linearly in the logarithm of
each quantity, which follows the exponential law of weak inversion. A gm/ID request is solved on the branch
above the gm/ID peak. Nothing is extrapolated: a value off the grid raises `OffGridError`, an unknown device
`UnknownDeviceError`, and a missing or damaged table `TableError`. Between 0 and 50 mV of VDS the logarithmic
interpolation of ID is poor, because ID vanishes at VDS = 0, so requests there should use the grid points.

## Cross-check

`make lutcheck` simulates eight points at each of the 15 corner and temperature pairs: on and between grid
points, both devices, weak and strong inversion, a stack of each device and one request by gm/ID. Each point
gets an `.op` for ID, an `.ac` at 1 Hz for gm and two `.noise` runs for the drain-current noise. The white
and 1/f parts are separated from the densities at 1 mHz and at fT/5, using the kit's flicker exponent of 1.
fT/5 keeps the induced gate noise out, which rises near fT. ID, gm, sid, sfl and the two input-referred
densities must agree with the table within 5 %. The report is `build/lutcheck/lutcheck.csv`.

| quantity | worst error | where |
|---|---|---|
| ID | −1.12 % | PMOS between grid points, ss, 0 °C |
| gm | −1.66 % | NMOS between grid points, sf, 0 °C |
| sid | −7.37 % | NMOS 1 um/0.13 um at VGS 0.75 V, ff, 0 °C (listed miss) |
| sfl | −3.12 % | NMOS between grid points, tt, 0 °C |
| thermal, input-referred | −3.69 % | NMOS 1 um/0.13 um at VGS 0.75 V, ff, 0 °C |
| 1/f, input-referred | +0.48 % | NMOS between grid points, ss, 0 °C |

The short NMOS in strong inversion misses the 5 % bound on `sid` at 11 of the 15 pairs, by 5.25 to 7.37 %.
The `.noise` run there contains more than the channel noise. Taken as 4kT·Rs·gm², the excess gives Rs·W
between 112 and 117 Ω·um at every one of the 15 pairs, which fits the thermal noise of a source and drain
series resistance that the model's `sid` output leaves out. These points stay in the set and are listed in
`tests/cases/lutcheck_misses.csv`. They matter only for short devices in strong inversion, which the
amplifier does not use for gain or noise.

Figures from `make lutcheck` on the tables of `make lut` in the CI run of commit 7f15962, and Rs·W from its
`build/lutcheck/lutcheck.csv`. In that run, on a machine of 8 cores that other jobs shared, the tables took
3.5 min and the check 0.1 min.

## Charts

`make lut-plots` draws the design charts of each device at tt for a 5 um finger at VDS = 0.6 V and three
temperatures. The committed copies below were made by `make lut-plots`.

![NMOS](sg13_lv_nmos.png)

![PMOS](sg13_lv_pmos.png)
