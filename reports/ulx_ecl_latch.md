# ulx_ecl_latch -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_ecl_latch views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_ecl_latch.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_ecl_latch.v`, and the hand CDL
`cells/ulx_ecl_latch/ulx_ecl_latch.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

## Function

Two-level series-gated current-mode D latch: transparent while CK-CKN > 0 (Q-QN follows D-DN), holds while CK-CKN < 0.

Every logic signal is a differential pair (P, N); the logic value is the sign of P-N, and the Liberty
and Verilog views model P as the logic pin with `complementary_pin` N. Delays are measured between
differential zero crossings.

## Pins

| pin | direction | use | input capacitance (fF, hbt_typ 27 C) | what |
|---|---|---|---|---|
| VEE | inout | ground (Metal1) | - | -3.6 V rail, metal1 at the bottom |
| VCC | inout | power (Metal2) | - | 0 V rail, metal2 at the top |
| VBIAS | input | analog (Metal3) | - | tail-mirror base, from an off-cell master (2.0 mA reference), metal3 track at y = 3.1 um |
| D | input | signal (Metal3) | 4.83 | data, one Vbe below VCC (-Vbe / -Vbe - swing) |
| DN | input | signal (Metal3) | 6.96 | data, N side |
| CK | input | signal (Metal3) | 7.87 | clock, two Vbe below VCC (-2 Vbe / -2 Vbe - swing) |
| CKN | input | signal (Metal3) | 8.45 | clock, N side |
| Q | output | signal (Metal3) | - | output, one Vbe below VCC (-Vbe / -Vbe - swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| D/DN | hbt_typ -40 C | -1.120 | -1.795 .. -0.320 | 160 | |
| CK/CKN | hbt_typ -40 C | -2.073 | -2.348 .. -1.423 | 130 | |
| Q | hbt_typ -40 C | | | | -0.940 / -1.241 |
| D/DN | hbt_typ 27 C | -1.073 | -1.673 .. -0.273 | 170 | |
| CK/CKN | hbt_typ 27 C | -1.981 | -2.381 .. -1.406 | 150 | |
| Q | hbt_typ 27 C | | | | -0.891 / -1.193 |
| D/DN | hbt_typ 125 C | -1.001 | -1.501 .. -0.201 | 200 | |
| CK/CKN | hbt_typ 125 C | -1.836 | -2.436 .. -1.336 | 180 | |
| Q | hbt_typ 125 C | | | | -0.816 / -1.116 |
| D/DN | hbt_wcs -40 C | -1.143 | -1.793 .. -0.343 | 170 | |
| CK/CKN | hbt_wcs -40 C | -2.119 | -2.294 .. -1.494 | 150 | |
| Q | hbt_wcs -40 C | | | | -0.957 / -1.259 |
| D/DN | hbt_wcs 27 C | -1.097 | -1.672 .. -0.297 | 190 | |
| CK/CKN | hbt_wcs 27 C | -2.028 | -2.303 .. -1.478 | 160 | |
| Q | hbt_wcs 27 C | | | | -0.910 / -1.210 |
| D/DN | hbt_wcs 125 C | -1.026 | -1.501 .. -0.226 | 210 | |
| CK/CKN | hbt_wcs 125 C | -1.886 | -2.386 .. -1.411 | 200 | |
| Q | hbt_wcs 125 C | | | | -0.837 / -1.132 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.361 V (XQC1.0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_ecl_latch](img/ulx_ecl_latch_layout.png)

45.400 x 31.200 um (1416.48 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_ecl_latch](img/ulx_ecl_latch_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_ecl_latch hbt_typ 27 C: 24 half-cycles x 1 outputs, 6 edges, largest edge time difference 0.21 ps (3.0 % of the delay), swing Q 288 mV, QN 288 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | rate | CK->Q (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 289.5 | - | 6.02 / 6.60 | 4.37 / 4.43 | -1.00 / 0.00 ; 1.50 / 0.50 | 4.72 / 4.37 | 14.3059 | 1416.48 |
| hbt_typ | 27 | 288.9 | - | 6.51 / 7.13 | 4.56 / 4.70 | -1.00 / 0.00 ; 1.50 / 0.50 | 4.99 / 4.64 | 14.3808 | 1416.48 |
| hbt_typ | 125 | 285.9 | - | 7.19 / 7.90 | 4.86 / 5.11 | -1.00 / 0.00 ; 1.50 / 0.50 | 5.43 / 5.08 | 14.5167 | 1416.48 |
| hbt_typ | 150 (reported) | 285.5 | - | 7.35 / 8.09 | 4.95 / 5.23 | -1.00 / -0.50 ; 1.50 / 1.00 | 5.56 / 5.19 | 14.5569 | 1416.48 |
| hbt_wcs | -40 | 288.6 | - | 6.82 / 7.47 | 4.84 / 4.99 | -1.00 / 0.00 ; 1.50 / 0.50 | 5.19 / 4.85 | 14.4722 | 1416.48 |
| hbt_wcs | 27 | 286.0 | - | 7.33 / 8.03 | 5.06 / 5.28 | -1.00 / 0.00 ; 1.50 / 0.50 | 5.46 / 5.10 | 14.5052 | 1416.48 |
| hbt_wcs | 125 | 278.9 | - | 8.07 / 8.87 | 5.39 / 5.73 | -1.50 / 0.00 ; 2.00 / 0.50 | 5.92 / 5.55 | 14.5769 | 1416.48 |
| hbt_wcs | 150 (reported) | 276.3 | - | 8.26 / 9.09 | 5.49 / 5.85 | -1.50 / -0.50 ; 2.00 / 1.00 | 6.04 / 5.69 | 14.6011 | 1416.48 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_ecl_latch/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock to Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_ecl_latch | hbt_typ 27 C, VEE -3.6 V | 1416.48 | 6.51 / 7.13 | 14.3808 mW | 5 ps, 2 fF |
| ulx_ecl_latch | hbt_wcs 125 C, VEE -3.6 V | 1416.48 | 8.07 / 8.87 | 14.5769 mW | 5 ps, 2 fF |
| sg13g2_dlhq_1 | typ 1.20 V 25 C | 30.8448 | 150.5 / 160.6 | 369 pW (leakage) | 18.6 ps, 1.0 fF |
| sg13g2_dfrbp_1 | typ 1.20 V 25 C | 52.6176 | 189.9 / 172.3 | 567 pW (leakage) | 18.6 ps, 1.0 fF |
| sg13g2_dlhq_1 | slow 1.08 V 125 C | 30.8448 | 232.7 / 250.3 | 1701 pW (leakage) | 18.6 ps, 1.0 fF |
| sg13g2_dfrbp_1 | slow 1.08 V 125 C | 52.6176 | 293.4 / 269.9 | 2634 pW (leakage) | 18.6 ps, 1.0 fF |

The CMOS cells draw almost nothing when idle and C V^2 f when switching; these cells draw their tail
current at every rate, which buys clock-to-Q delays of a few ps.

## Checks (make test, tests/suite/70_views.tcl)

- LEF pins on the .mag's port shapes (`flow/lef_check.tcl`); committed LEF and Liberty equal regenerated ones.
- One arc re-simulated on the extraction within 10 % of the Liberty table (`bench/arc_check.tcl`).
- ngspice on the extraction against the Verilog model, cycle by cycle, at hbt_typ and hbt_wcs (`bench/model_check.tcl`).
- OpenSTA reads every Liberty file and times a netlist of every cell (`flow/sta_check.tcl`).
- CDL, LEF, Liberty and Verilog name the same pins (`flow/pins_check.tcl`).

## Post-layout bench (bench/run_cell.tcl)

Measured post-layout on the Magic extraction (parasitic R and C) with the kit's HBT models;
generated by `flow/report_cell.tcl` from `build/ulx_ecl_latch/results.json`.

- area: 1416.5 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 289.5 | 14.31 | pass | 1.346 | XQC1.0 | 1.314 | 2.09 |
| hbt_typ | 27 | yes | 288.9 | 14.38 | pass | 1.287 | XQC1.0 | 1.268 | 2.07 |
| hbt_typ | 125 | yes | 285.9 | 14.52 | pass | 1.233 | XQC2.0 | 1.181 | 2.02 |
| hbt_typ | 150 | reported | 285.5 | 14.56 | pass | 1.243 | XQS1.0 | 1.155 | 2.01 |
| hbt_wcs | -40 | yes | 288.6 | 14.47 | pass | 1.361 | XQC1.0 | 1.328 | 2.08 |
| hbt_wcs | 27 | yes | 286.0 | 14.50 | pass | 1.306 | XQC1.0 | 1.272 | 2.05 |
| hbt_wcs | 125 | yes | 278.9 | 14.58 | pass | 1.260 | XQC2.0 | 1.194 | 2.00 |
| hbt_wcs | 150 | reported | 276.3 | 14.60 | pass | 1.239 | XQC2.0 | 1.170 | 1.99 |

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
