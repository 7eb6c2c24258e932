# ulx_cml_latch -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_cml_latch views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_cml_latch.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_cml_latch.v`, and the hand CDL
`cells/ulx_cml_latch/ulx_cml_latch.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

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
| D | input | signal (Metal3) | 4.7 | data, VCC level (0 / -swing) |
| DN | input | signal (Metal3) | 5.47 | data, N side |
| CK | input | signal (Metal3) | 5.26 | clock, one Vbe below VCC (-Vbe / -Vbe - swing) |
| CKN | input | signal (Metal3) | 6.35 | clock, N side |
| Q | output | signal (Metal3) | - | output, VCC level (0 / -swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| D/DN | hbt_typ -40 C | -0.150 | -0.875 .. 0.250 | 120 | |
| CK/CKN | hbt_typ -40 C | -1.120 | -1.945 .. -0.420 | 140 | |
| Q | hbt_typ -40 C | | | | 0.004 / -0.292 |
| D/DN | hbt_typ 27 C | -0.150 | -0.800 .. 0.175 | 140 | |
| CK/CKN | hbt_typ 27 C | -1.073 | -1.973 .. -0.448 | 150 | |
| Q | hbt_typ 27 C | | | | 0.003 / -0.291 |
| D/DN | hbt_typ 125 C | -0.150 | -0.700 .. 0.100 | 160 | |
| CK/CKN | hbt_typ 125 C | -1.001 | -2.001 .. -0.451 | 180 | |
| Q | hbt_typ 125 C | | | | 0.002 / -0.291 |
| D/DN | hbt_wcs -40 C | -0.150 | -0.850 .. 0.225 | 140 | |
| CK/CKN | hbt_wcs -40 C | -1.143 | -1.868 .. -0.468 | 150 | |
| Q | hbt_wcs -40 C | | | | 0.003 / -0.293 |
| D/DN | hbt_wcs 27 C | -0.150 | -0.775 .. 0.175 | 150 | |
| CK/CKN | hbt_wcs 27 C | -1.097 | -1.897 .. -0.472 | 170 | |
| Q | hbt_wcs 27 C | | | | 0.002 / -0.291 |
| D/DN | hbt_wcs 125 C | -0.150 | -0.675 .. 0.075 | 180 | |
| CK/CKN | hbt_wcs 125 C | -1.026 | -1.951 .. -0.501 | 200 | |
| Q | hbt_wcs 125 C | | | | 0.000 / -0.288 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.369 V (XQC1.0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_cml_latch](img/ulx_cml_latch_layout.png)

31.000 x 31.200 um (967.20 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_cml_latch](img/ulx_cml_latch_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_cml_latch hbt_typ 27 C: 24 half-cycles x 1 outputs, 6 edges, largest edge time difference 0.13 ps (2.6 % of the delay), swing Q 291 mV, QN 292 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | rate | CK->Q (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 297.5 | - | 4.72 / 4.70 | 3.63 / 3.32 | 0.50 / 0.50 ; 0.00 / 0.00 | 4.81 / 4.64 | 6.9008 | 967.20 |
| hbt_typ | 27 | 294.7 | - | 5.09 / 5.07 | 3.77 / 3.48 | 0.50 / 0.50 ; 0.00 / 0.00 | 4.92 / 4.75 | 6.9182 | 967.20 |
| hbt_typ | 125 | 290.7 | - | 5.64 / 5.63 | 4.03 / 3.78 | 0.50 / 0.50 ; 0.00 / 0.00 | 5.26 / 5.09 | 6.9476 | 967.20 |
| hbt_typ | 150 (reported) | 289.4 | - | 5.80 / 5.80 | 4.13 / 3.88 | 0.50 / 0.50 ; 0.00 / 0.00 | 5.38 / 5.23 | 6.9562 | 967.20 |
| hbt_wcs | -40 | 296.0 | - | 5.31 / 5.30 | 3.99 / 3.68 | 0.50 / 0.50 ; 0.00 / 0.00 | 5.25 / 5.09 | 6.8903 | 967.20 |
| hbt_wcs | 27 | 291.9 | - | 5.73 / 5.72 | 4.15 / 3.87 | 0.50 / 0.50 ; 0.00 / 0.00 | 5.39 / 5.22 | 6.9010 | 967.20 |
| hbt_wcs | 125 | 285.3 | - | 6.35 / 6.35 | 4.45 / 4.20 | 0.00 / 0.50 ; 0.50 / 0.00 | 5.77 / 5.61 | 6.9189 | 967.20 |
| hbt_wcs | 150 (reported) | 283.2 | - | 6.54 / 6.54 | 4.56 / 4.32 | 0.00 / 0.50 ; 0.50 / 0.00 | 5.92 / 5.76 | 6.9246 | 967.20 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_cml_latch/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock to Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_cml_latch | hbt_typ 27 C, VEE -3.6 V | 967.20 | 5.09 / 5.07 | 6.9182 mW | 5 ps, 2 fF |
| ulx_cml_latch | hbt_wcs 125 C, VEE -3.6 V | 967.20 | 6.35 / 6.35 | 6.9189 mW | 5 ps, 2 fF |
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
generated by `flow/report_cell.tcl` from `build/ulx_cml_latch/results.json`.

- area: 967.2 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 297.5 | 6.90 | pass | 1.351 | XQC1.0 | 0.601 | 2.22 |
| hbt_typ | 27 | yes | 294.7 | 6.92 | pass | 1.298 | XQC1.0 | 0.600 | 2.22 |
| hbt_typ | 125 | yes | 290.7 | 6.95 | pass | 1.266 | XQT.0 | 0.600 | 2.16 |
| hbt_typ | 150 | reported | 289.4 | 6.96 | pass | 1.303 | XQT.0 | 0.600 | 2.14 |
| hbt_wcs | -40 | yes | 296.0 | 6.89 | pass | 1.369 | XQC1.0 | 0.602 | 2.21 |
| hbt_wcs | 27 | yes | 291.9 | 6.90 | pass | 1.317 | XQC1.0 | 0.601 | 2.19 |
| hbt_wcs | 125 | yes | 285.3 | 6.92 | pass | 1.234 | XQC1.0 | 0.602 | 2.12 |
| hbt_wcs | 150 | reported | 283.2 | 6.92 | pass | 1.257 | XQT.0 | 0.602 | 2.11 |

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
