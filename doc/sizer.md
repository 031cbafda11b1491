# Sizer

The sizer turns a request of gm/ID, L, drain current, VDS and VSB at one corner and temperature into a
finger width from the device's characterised set (1, 2, 5 or 10 um for every device today) and a number of
fingers. For each width it looks up the finger current at the requested gm/ID and rounds the drain current
over it to whole fingers. Among the
widths whose rounding moves the current density by less than 5 %, the widest is taken, so that the device has
the fewest fingers. Otherwise the width with the least rounding wins. VGS is then solved for the exact finger
current, and the predicted gm is the table's gm/ID at that point times the drain current. Stacks of 20, 40
and 60 um are sized the same way. The thick-oxide `sg13_hv_nmos` is sized like the others on its own grid,
L of 0.45, 1, 2, 4 or 10 um, and an L of the thin-oxide grid only (0.13 um, a stack) raises `OffGridError`.

Whole fingers can move gm/ID away from the request, most of all when the current is near one finger's worth.
Where the result is more than 5 % from the gm/ID asked, the record carries a `warning` that names the
fingers, both figures and the shift, the sizer raises a Python `RoundingWarning` with the same text, and
`make opcheck` prints it as a rounding warning.

A switch is sized for on-resistance instead. The gate is at the supply (NMOS) or at ground (PMOS), the
signal level sets VGS and VSB, and the least total width whose 1/gds at VDS = 0 meets the limit is taken.
Unless an L is given, a switch has the device's shortest L (0.13 um thin oxide, 0.45 um thick oxide).

| limit | value | reason |
|---|---|---|
| fingers | 64 at most | beyond that the device is a placement problem of its own |
| narrowest request | half a finger of 1 um | below it the finger would run far from the requested density |
| gm/ID moved by rounding | 5 % | beyond it the record and the output carry a warning |

Requests off the table raise the lookup's `OffGridError`, and a request that no width and count can meet
raises `SizingError`.

## The .op check

`make opcheck` sizes every device of `tests/cases/opcheck.cases.json` at each of its five corner and
temperature points (eleven devices since the thick-oxide NMOS was added), the provisional devices of `inpair`
and `chopper` at their own points, and the nine biased devices of one `chopamp` side (MT, MTX, M1p, MNCp,
MPCp, MPFp, M2p, MLp and MCT1) at tt, 27 °C, ss, 0 °C and ff, 100 °C with the VDS and VSB of the amplifier's
budget. Each device is simulated alone, in a deck that loads its own corner library (`cornerMOShv` for the
thick oxide), with `.op` for ID and `.ac` at 1 Hz for gm (gds for a switch, from an AC source on the drain at
VDS = 0). Both must agree with the sizer within 5 %. The case set covers every device, weak, moderate and
strong inversion, L from 0.13 to 10 um, a 40 um NMOS stack, a 60 um PMOS stack and two switches. Its
thick-oxide cases are `h_pair`, one side of the input pair at 460 nA and gm/ID 20 with L = 10 um, VDS 0.25 V
and VSB 0.25 V, and `h_strong_short`, 20 uA at gm/ID 8 with L = 0.45 um.

| quantity | worst error | where |
|---|---|---|
| ID | −0.72 % | NMOS, gm/ID 25, L 10 um, tt, 27 °C |
| gm | −1.21 % | the same device |
| gds (switch) | +0.33 % | chopper PMOS, ss, 0 °C |

Figures from `make opcheck` in the CI run of commit 4b013a3: 81 sized devices, 146 comparisons, no miss,
the same worst errors as before the VDS axis was refined. Seven requests of the case set move gm/ID by 5.3
to 16.2 % through whole fingers and are printed as rounding warnings: n_strong_short at tt, ss and sf,
n_moderate at sf, p_weak at ss and p_strong_short at ff and fs. A run of `make opcheck` on the same tables
with the widest width taken past 5 %, as the sizer did before, gave eleven, p_strong_short at fs, 100 °C
by 32 %.
In the same run the provisional pair, 4 fingers of 10 um by 10 um at 400 nA, runs at gm/ID 29 at tt, 27 °C,
and the chopper NMOS of 1 um by 0.13 um has 2.14 kΩ at 0.35 V at ss, 0 °C.

Our own run of `python -m gilt.sizer.opcheck --cases tests/cases/opcheck.cases.json` on the thick-oxide
tables of this version and the thin-oxide tables then in use, the case file alone, gave 55 sized devices and 100 comparisons without a miss. The thick-oxide
cases agree within 1.48 %:

| case | ID, worst | gm, worst | sizes over the five points |
|---|---|---|---|
| `h_pair` | −1.27 % (ss, 0 °C) | −1.48 % (sf, 27 °C) | 3 to 19 fingers of 2, 5 or 10 um |
| `h_strong_short` | −0.13 % (tt, 27 °C) | −0.10 % (tt, 27 °C) | one finger of 2 um, or four of 1 um at 100 °C |

`h_strong_short` carries a rounding warning at tt and sf, 27 °C (gm/ID 7.46 and 7.36 for the 8 asked).

The fault `gmid_inverted` makes the lookup return ID/gm where gm/ID is asked. signoff plants it in a copy of
the project, where `make opcheck` fails and prints `opcheck FAILED`.
