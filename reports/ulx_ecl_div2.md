# ulx_ecl_div2 -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_ecl_div2 views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_ecl_div2.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_ecl_div2.v`, and the hand CDL
`cells/ulx_ecl_div2/ulx_ecl_div2.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

## Function

Master-slave divide-by-2 of two current-mode latches: Q-QN toggles on every active clock edge (the edge in the Liberty ff group), so it runs at half the clock rate.

Every logic signal is a differential pair (P, N); the logic value is the sign of P-N, and the Liberty
and Verilog views model P as the logic pin with `complementary_pin` N. Delays are measured between
differential zero crossings.

## Pins

| pin | direction | use | input capacitance (fF, hbt_typ 27 C) | what |
|---|---|---|---|---|
| VEE | inout | ground (Metal1) | - | -3.6 V rail, metal1 at the bottom |
| VCC | inout | power (Metal2) | - | 0 V rail, metal2 at the top |
| VBIAS | input | analog (Metal3) | - | tail-mirror base, from an off-cell master (2.0 mA reference), metal3 track at y = 3.1 um |
| CK | input | signal (Metal3) | 20.18 | clock, two Vbe below VCC (-2 Vbe / -2 Vbe - swing) |
| CKN | input | signal (Metal3) | 19.61 | clock, N side |
| Q | output | signal (Metal3) | - | output, one Vbe below VCC (-Vbe / -Vbe - swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| CK/CKN | hbt_typ -40 C | -2.073 | -2.398 .. -1.473 | 90 | |
| Q | hbt_typ -40 C | | | | -0.942 / -1.294 |
| CK/CKN | hbt_typ 27 C | -1.981 | -2.431 .. -1.431 | 100 | |
| Q | hbt_typ 27 C | | | | -0.892 / -1.246 |
| CK/CKN | hbt_typ 125 C | -1.836 | -2.511 .. -1.386 | 130 | |
| Q | hbt_typ 125 C | | | | -0.816 / -1.172 |
| CK/CKN | hbt_wcs -40 C | -2.119 | -2.319 .. -1.544 | 100 | |
| Q | hbt_wcs -40 C | | | | -0.959 / -1.317 |
| CK/CKN | hbt_wcs 27 C | -2.028 | -2.353 .. -1.528 | 120 | |
| Q | hbt_wcs 27 C | | | | -0.910 / -1.267 |
| CK/CKN | hbt_wcs 125 C | -1.886 | -2.436 .. -1.461 | 140 | |
| Q | hbt_wcs 125 C | | | | -0.836 / -1.190 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.364 V (XM_QC2.0, hbt_wcs, 27 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_ecl_div2](img/ulx_ecl_div2_layout.png)

88.600 x 31.200 um (2764.32 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_ecl_div2](img/ulx_ecl_div2_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_ecl_div2 hbt_typ 27 C: 24 half-cycles x 1 outputs, 12 edges, largest edge time difference 0.43 ps (5.4 % of the delay), swing Q 341 mV, QN 338 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max toggle FO1 / 2 fF (GHz) | CK->Q (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 380.7 | 54.5 / 82.0 | 7.49 / 8.58 | - | - | 5.93 / 5.99 | 30.1308 | 2764.32 |
| hbt_typ | 27 | 381.9 | 50.1 / 74.3 | 8.07 / 9.13 | - | - | 6.18 / 6.25 | 30.3468 | 2764.32 |
| hbt_typ | 125 | 383.7 | 45.6 / 65.9 | 8.96 / 9.99 | - | - | 6.67 / 6.78 | 30.7531 | 2764.32 |
| hbt_typ | 150 (reported) | 384.6 | 44.1 / 63.8 | 9.19 / 10.22 | - | - | 6.81 / 6.94 | 30.8730 | 2764.32 |
| hbt_wcs | -40 | 386.8 | 48.6 / 70.2 | 8.44 / 9.57 | - | - | 6.44 / 6.49 | 30.7417 | 2764.32 |
| hbt_wcs | 27 | 384.0 | 45.6 / 65.9 | 9.08 / 10.18 | - | - | 6.73 / 6.80 | 30.8022 | 2764.32 |
| hbt_wcs | 125 | 379.2 | 39.7 / 57.4 | 10.07 / 11.16 | - | - | 7.29 / 7.43 | 30.9868 | 2764.32 |
| hbt_wcs | 150 (reported) | 377.3 | 38.2 / 55.2 | 10.34 / 11.43 | - | - | 7.45 / 7.62 | 31.0535 | 2764.32 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_ecl_div2/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock to Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_ecl_div2 | hbt_typ 27 C, VEE -3.6 V | 2764.32 | 8.07 / 9.13 | 30.3468 mW | 5 ps, 2 fF |
| ulx_ecl_div2 | hbt_wcs 125 C, VEE -3.6 V | 2764.32 | 10.07 / 11.16 | 30.9868 mW | 5 ps, 2 fF |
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
generated by `flow/report_cell.tcl` from `build/ulx_ecl_div2/results.json`.

- area: 2764.3 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | toggle, fan-out of one (GHz) | toggle, 2 fF (GHz) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 380.7 | 30.12 | 54.5 | 82.0 | pass | 1.332 | XM_QF2.0 | 1.364 | 2.87 |
| hbt_typ | 27 | yes | 381.9 | 30.34 | 50.1 | 74.3 | pass | 1.331 | XS_QC1.0 | 1.312 | 2.75 |
| hbt_typ | 125 | yes | 383.7 | 30.74 | 45.6 | 65.9 | pass | 1.304 | XS_QS1.0 | 1.230 | 2.57 |
| hbt_typ | 150 | reported | 384.6 | 30.86 | 44.1 | 63.8 | pass | 1.316 | XS_QS1.0 | 1.209 | 2.52 |
| hbt_wcs | -40 | yes | 386.8 | 30.73 | 48.6 | 70.2 | pass | 1.352 | XM_QF2.0 | 1.385 | 2.76 |
| hbt_wcs | 27 | yes | 384.0 | 30.79 | 45.6 | 65.9 | pass | 1.364 | XM_QC2.0 | 1.330 | 2.63 |
| hbt_wcs | 125 | yes | 379.2 | 30.98 | 39.7 | 57.4 | pass | 1.285 | XM_QC2.0 | 1.245 | 2.44 |
| hbt_wcs | 150 | reported | 377.3 | 31.05 | 38.2 | 55.2 | pass | 1.287 | XS_QS1.0 | 1.223 | 2.41 |

Loads: **fan-out of one** (the headline): each output pair drives the input pins it drives in the tree on a copy
of the same cell (own supply and bias, not counted in the power): the next divider's CK/CKN, through an ideal DC level shift of
(clock level - output level) Vbe where they differ; **2 fF** from every output pin to ground. Swing, function and headroom are measured at fan-out of one.

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
