# First central cells

The chopper is the first cell of `chopamp` drawn by gilt. `inpair` is a provisional thin-oxide pair from
the architecture's first budget and is not instantiated in `chopamp`, whose pair (M1p, M1n) is
`sg13_hv_nmos`, 20 fingers of 10 um by 4 um a side at 495 nA, and is not drawn yet. Both cells are generated
by `gilt.layout` from `design/cells.sizes.json` and their schematics by `gilt.netlist` from the same record,
so LVS compares two independent descriptions. Their sizes are provisional, taken from the architecture's
budget, and have not been redone with the sizer.

## Input pair

Each side is 4 fingers of `sg13_lv_nmos`, 10 um wide and 10 um long (400 um² of gate a side), for 400 nA a
side in weak inversion. The fingers are placed in one Activ strip as D AA BB BB AA D, where two fingers of a
side share their drain and D is a dummy with gate, source and drain on `tail`. The A and B centroids coincide.
Drains and the common source are collected on three Metal2 buses over the fingers. The A gates are strapped
above the strip and the B gates below it. A closed ptap ring on `vss` surrounds the cell.

| port | description |
|---|---|
| gp, gn | gates, the summing nodes |
| dp, dn | drains, to `CHd` |
| tail | common source, one pin |
| vss | substrate ring and bulk |

## Chopper

Four transmission gates swap the two sides. The straight pair (ap to bp, an to bn) conducts while `ck` is
high and the crossed pair (ap to bn, an to bp) while `ckb` is high. Each NMOS is 1 um by 0.13 um and each PMOS
2 um by 0.13 um. The NMOS devices share one Activ strip in a ptap ring and the PMOS devices another in an
ntap ring in NWell, with the diffusions in the order bp, ap, bn, an, bp. The side nets run on Metal2 between
the rows, and `ck` and `ckb` run up the left and right sides.

| port | description |
|---|---|
| ap, an | side A |
| bp, bn | side B |
| ck, ckb | complementary clocks, straight pair on `ck` |
| vdd | NWell ring |
| vss | substrate ring |

At ss, 0 °C and a signal level of 0.35 V the NMOS of a gate has 2.14 kΩ and the PMOS is nearly off
(8.0 nS), against the 10 kΩ that the noise budget allows for the input chopper. Both figures are from
`make opcheck` in the CI run of commit 7f15962, which simulates each device alone with an AC source on the
drain at VDS = 0.

## Sign-off

| cell | DRC | LVS | area (um²) | wiring (fF) |
|---|---|---|---|---|
| inpair | clean | 3 devices, 6 ports | 1377 | 159 |
| chopper | clean | 8 devices, 8 ports | 80.1 | 12.6 |

Figures from `signoff run signoff/chopamp.toml` in the CI run of commit 7f15962. DRC is the kit's KLayout
deck without the density and antenna rules, which signoff does not run on these cells.
