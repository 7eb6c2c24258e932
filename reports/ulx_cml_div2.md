# ulx_cml_div2 -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_cml_div2 views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_cml_div2.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_cml_div2.v`, and the hand CDL
`cells/ulx_cml_div2/ulx_cml_div2.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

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
| CK | input | signal (Metal3) | 17.35 | clock, one Vbe below VCC (-Vbe / -Vbe - swing) |
| CKN | input | signal (Metal3) | 17.36 | clock, N side |
| Q | output | signal (Metal3) | - | output, VCC level (0 / -swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| CK/CKN | hbt_typ -40 C | -1.120 | -1.995 .. -0.445 | 90 | |
| Q | hbt_typ -40 C | | | | 0.005 / -0.325 |
| CK/CKN | hbt_typ 27 C | -1.073 | -2.023 .. -0.448 | 110 | |
| Q | hbt_typ 27 C | | | | 0.004 / -0.324 |
| CK/CKN | hbt_typ 125 C | -1.001 | -2.001 .. -0.476 | 130 | |
| Q | hbt_typ 125 C | | | | 0.002 / -0.325 |
| CK/CKN | hbt_wcs -40 C | -1.143 | -1.943 .. -0.493 | 110 | |
| Q | hbt_wcs -40 C | | | | 0.004 / -0.329 |
| CK/CKN | hbt_wcs 27 C | -1.097 | -1.972 .. -0.497 | 120 | |
| Q | hbt_wcs 27 C | | | | 0.002 / -0.327 |
| CK/CKN | hbt_wcs 125 C | -1.026 | -2.026 .. -0.526 | 140 | |
| Q | hbt_wcs 125 C | | | | -0.001 / -0.325 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.296 V (XS_QC1.0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_cml_div2](img/ulx_cml_div2_layout.png)

62.600 x 31.200 um (1953.12 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_cml_div2](img/ulx_cml_div2_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_cml_div2 hbt_typ 27 C: 24 half-cycles x 1 outputs, 12 edges, largest edge time difference 0.32 ps (4.7 % of the delay), swing Q 326 mV, QN 326 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max toggle FO1 / 2 fF (GHz) | CK->Q (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 354.3 | 51.6 / 84.3 | 6.39 / 6.58 | - | - | 6.41 / 6.29 | 14.9562 | 1953.12 |
| hbt_typ | 27 | 351.9 | 47.1 / 78.2 | 6.82 / 6.95 | - | - | 6.51 / 6.39 | 15.0294 | 1953.12 |
| hbt_typ | 125 | 348.5 | 41.2 / 68.4 | 7.57 / 7.63 | - | - | 6.92 / 6.81 | 15.1597 | 1953.12 |
| hbt_typ | 150 (reported) | 348.1 | 38.2 / 65.3 | 7.81 / 7.87 | - | - | 7.12 / 7.01 | 15.1971 | 1953.12 |
| hbt_wcs | -40 | 355.1 | 47.1 / 74.8 | 7.13 / 7.31 | - | - | 7.03 / 6.89 | 15.0874 | 1953.12 |
| hbt_wcs | 27 | 349.7 | 42.7 / 68.7 | 7.62 / 7.74 | - | - | 7.15 / 7.02 | 15.1245 | 1953.12 |
| hbt_wcs | 125 | 343.0 | 35.2 / 58.5 | 8.47 / 8.54 | - | - | 7.67 / 7.56 | 15.2038 | 1953.12 |
| hbt_wcs | 150 (reported) | 341.7 | 33.8 / 56.0 | 8.75 / 8.82 | - | - | 7.91 / 7.80 | 15.2290 | 1953.12 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_cml_div2/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock to Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_cml_div2 | hbt_typ 27 C, VEE -3.6 V | 1953.12 | 6.82 / 6.95 | 15.0294 mW | 5 ps, 2 fF |
| ulx_cml_div2 | hbt_wcs 125 C, VEE -3.6 V | 1953.12 | 8.47 / 8.54 | 15.2038 mW | 5 ps, 2 fF |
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
generated by `flow/report_cell.tcl` from `build/ulx_cml_div2/results.json`.

- area: 1953.1 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | toggle, fan-out of one (GHz) | toggle, 2 fF (GHz) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 354.3 | 14.95 | 51.6 | 84.3 | pass | 1.268 | XM_QC1.0 | 0.504 | 2.73 |
| hbt_typ | 27 | yes | 351.9 | 15.02 | 47.1 | 78.2 | pass | 1.239 | XS_QC1.0 | 0.531 | 2.64 |
| hbt_typ | 125 | yes | 348.5 | 15.15 | 41.2 | 68.4 | pass | 1.242 | XM_QC2.0 | 0.594 | 2.50 |
| hbt_typ | 150 | reported | 348.1 | 15.19 | 38.2 | 65.3 | pass | 1.250 | XS_QT.0 | 0.593 | 2.46 |
| hbt_wcs | -40 | yes | 355.1 | 15.08 | 47.1 | 74.8 | pass | 1.296 | XS_QC1.0 | 0.517 | 2.61 |
| hbt_wcs | 27 | yes | 349.7 | 15.12 | 42.7 | 68.7 | pass | 1.267 | XS_QC1.0 | 0.541 | 2.54 |
| hbt_wcs | 125 | yes | 343.0 | 15.20 | 35.2 | 58.5 | pass | 1.262 | XM_QC2.0 | 0.593 | 2.42 |
| hbt_wcs | 150 | reported | 341.7 | 15.22 | 33.8 | 56.0 | pass | 1.238 | XM_QC2.0 | 0.593 | 2.38 |

Loads: **fan-out of one** (the headline): each output pair drives the input pins it drives in the tree on a copy
of the same cell (own supply and bias, not counted in the power): the next divider's CK/CKN, through an ideal DC level shift of
(clock level - output level) Vbe where they differ; **2 fF** from every output pin to ground. Swing, function and headroom are measured at fan-out of one.

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
