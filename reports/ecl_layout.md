# ECL latch and divider layouts: what limits them post-layout

Measured by `bench/run_cell.tcl` on Magic extractions of `cells/ulx_ecl_div2` (`tools/draw/ecl.tcl`),
hbt_typ, 27 C, toggle search resolution 0.5 GHz (`-fres 0.5`; `make` uses 2 GHz, hence 109.5 in
`ulx_ecl_div2.md`). The toggle rate is the highest clock at which the divider divides with the
stated 250 mV swing. The CML divider, measured the same way: 94.2 GHz (131.0 GHz on its hand CDL).

## Layout steps (ulx_ecl_div2, hbt_typ 27 C)

| step | toggle (GHz) |
|---|---|
| hand CDL, no wires | 145.4 |
| first layout: row QF2 QH1 QD1 QD2 QH2 QF1, follower outputs on four metal3 tracks 1.1 um apart | 94.6 |
| follower-output tracks alternate metal3/metal4, 1.7 um apart | 105.0 |
| the pin nets Q/QN on the tracks nearest the base straps, sink series rppd raised | 105.7 |
| row order QD1 QF2 QH1 / QD2 QH2 QF1 (shorter MQ and QN runs), SD/SH on metal3 at two plate heights | 108.3 |
| QF1 emitter leaves at the body end, follower base columns inside the X spans, thinner exits | 109.1 |
| SD/SH on metal4 | 109.8 |

Tried and dropped: follower tracks 1.4 um apart (109.5); 2.0 um apart (collides with the row below).

## Where the rest goes (final layout; capacitances of one group removed from the extracted netlist)

| removed | toggle (GHz) |
|---|---|
| nothing | 109.8 |
| Q, QN (slave follower outputs, the pins) | 120.6 |
| MQ, MQN (master follower outputs) | 115.4 |
| X, XN of both latches | 113.9 |
| SD, SH, T (emitter nodes, tail) | 113.5 |
| every capacitor of the top cell | 133.2 (first layout; device-cell capacitances remain) |

The follower outputs are not free to load: each sinks 1 mA, so a falling follower output slews at
1 mA / C. In the first layout the coupling between the four parallel follower tracks alone cost
15 GHz (removing only those couplings: 94.6 -> 109.5 GHz).

## Magic extraction counts the capacitance of resistance-split nets twice

`flow/pex.tcl` runs `extresist`, and `ext2spice extresist on` then writes both the lumped substrate
capacitance of a split net (`C160 Q 0 2.32f`) and the distributed capacitance of its resistor nodes
(`Q.n0..n3`, 4.5 fF), which extresist computes including the coupling it moves to the substrate
(Magic issue 550). The nets that get split are the long ones: the pins Q/QN and CK/CKN. First ECL
layout, Q: 12.9 fF in the pex netlist, 7.5 fF in a lumped extraction of the same layout without
extresist; CK: 10.6 vs 5.4 fF. Resistance itself is irrelevant here (all parasitic R shorted: no
change). Toggle on the lumped extraction (no R, no double count): ECL 115.0, CML 100.5 GHz (ratio
1.14; 1.17 with the pex flow). Not changed in this branch (it moves every cell's figures).

## Worst Vce per device class (all post-layout runs, -40..125 C, both corners)

| class | ulx_ecl_latch | ulx_ecl_div2 | where |
|---|---|---|---|
| QD (data pair) | 2.072 | 2.112 | hbt_wcs -40 C |
| QH (hold pair) | 1.968 | 2.070 | hbt_wcs -40 C |
| QC (clock pair) | 1.367 | 1.358 | hbt_wcs -40 C |
| QS (follower sinks) | 1.320 | 1.333 | hbt_typ 125 C |
| QF (followers) | 1.295 | 1.288 | hbt_wcs -40 C |
| QT (tail) | 0.864 | 0.869 | hbt_typ 125 C; its largest Vce at hbt_wcs -40 C is only 0.454 |

BVCEO is 1.4 V: the data and hold pairs are above it at every corner and temperature (VEE -4.0 V).
