# ulx_ecl_demux2 -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_ecl_demux2 views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_ecl_demux2.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_ecl_demux2.v`, and the hand CDL
`cells/ulx_ecl_demux2/ulx_ecl_demux2.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

## Function

1:2 demultiplexer of five latches clocked on both clock edges: two branches (three and two latches) put two successive data bits out on Q0 and Q1, aligned on the same clock edge.

Every logic signal is a differential pair (P, N); the logic value is the sign of P-N, and the Liberty
and Verilog views model P as the logic pin with `complementary_pin` N. Delays are measured between
differential zero crossings.

## Pins

| pin | direction | use | input capacitance (fF, hbt_typ 27 C) | what |
|---|---|---|---|---|
| VEE | inout | ground (Metal1) | - | -3.6 V rail, metal1 at the bottom |
| VCC | inout | power (Metal2) | - | 0 V rail, metal2 at the top |
| VBIAS | input | analog (Metal3) | - | tail-mirror base, from an off-cell master (2.0 mA reference), metal3 track at y = 3.1 um |
| CK | input | signal (Metal3) | 59.21 | clock, two Vbe below VCC (-2 Vbe / -2 Vbe - swing) |
| CKN | input | signal (Metal3) | 58.89 | clock, N side |
| D | input | signal (Metal3) | 25.03 | data, one Vbe below VCC (-Vbe / -Vbe - swing) |
| DN | input | signal (Metal3) | 29.79 | data, N side |
| Q0 | output | signal (Metal3) | - | output 0, one Vbe below VCC (-Vbe / -Vbe - swing) |
| Q0N | output | signal (Metal3) | - | output 0, N side |
| Q1 | output | signal (Metal3) | - | output 1, one Vbe below VCC (-Vbe / -Vbe - swing) |
| Q1N | output | signal (Metal3) | - | output 1, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| D/DN | hbt_typ -40 C | -1.120 | -1.795 .. -0.320 | 10 | |
| CK/CKN | hbt_typ -40 C | -2.073 | -2.348 .. -1.523 | 130 | |
| Q0 | hbt_typ -40 C | | | | -0.959 / -1.285 |
| Q1 | hbt_typ -40 C | | | | -0.957 / -1.283 |
| D/DN | hbt_typ 27 C | -1.073 | -1.673 .. -0.273 | 10 | |
| CK/CKN | hbt_typ 27 C | -1.981 | -2.381 .. -1.481 | 150 | |
| Q0 | hbt_typ 27 C | | | | -0.909 / -1.233 |
| Q1 | hbt_typ 27 C | | | | -0.907 / -1.231 |
| D/DN | hbt_typ 125 C | -1.001 | -1.501 .. -0.201 | 20 | |
| CK/CKN | hbt_typ 125 C | -1.836 | -2.461 .. -1.336 | 170 | |
| Q0 | hbt_typ 125 C | | | | -0.830 / -1.151 |
| Q1 | hbt_typ 125 C | | | | -0.829 / -1.148 |
| D/DN | hbt_wcs -40 C | -1.143 | -1.793 .. -0.343 | 10 | |
| CK/CKN | hbt_wcs -40 C | -2.119 | -2.294 .. -1.494 | 150 | |
| Q0 | hbt_wcs -40 C | | | | -0.978 / -1.302 |
| Q1 | hbt_wcs -40 C | | | | -0.974 / -1.297 |
| D/DN | hbt_wcs 27 C | -1.097 | -1.672 .. -0.297 | 20 | |
| CK/CKN | hbt_wcs 27 C | -2.028 | -2.328 .. -1.528 | 160 | |
| Q0 | hbt_wcs 27 C | | | | -0.925 / -1.243 |
| Q1 | hbt_wcs 27 C | | | | -0.923 / -1.240 |
| D/DN | hbt_wcs 125 C | -1.026 | -1.526 .. -0.226 | 30 | |
| CK/CKN | hbt_wcs 125 C | -1.886 | -2.411 .. -1.411 | 190 | |
| Q0 | hbt_wcs 125 C | | | | -0.850 / -1.157 |
| Q1 | hbt_wcs 125 C | | | | -0.848 / -1.154 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.315 V (XL2_QF2.0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_ecl_demux2](img/ulx_ecl_demux2_layout.png)

221.400 x 31.200 um (6907.68 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_ecl_demux2](img/ulx_ecl_demux2_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_ecl_demux2 hbt_typ 27 C: 24 half-cycles x 2 outputs, 10 edges, largest edge time difference 0.25 ps (2.5 % of the delay), swing Q0 309 mV, Q0N 309 mV, Q1 312 mV, Q1N 306 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max data rate FO1 / 2 fF (Gb/s) | CK->Q0 (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 313.0 | 54.4 / 82.8 | 9.54 / 10.12 | - | -0.50 / -0.50 ; 1.00 / 1.00 | 7.07 / 6.50 | 70.8717 | 6907.68 |
| hbt_typ | 27 | 309.8 | 54.4 / 78.6 | 10.18 / 10.81 | - | -1.00 / -0.50 ; 1.50 / 1.00 | 7.40 / 6.89 | 70.6862 | 6907.68 |
| hbt_typ | 125 | 303.7 | 47.5 / 70.5 | 11.04 / 11.90 | - | -1.00 / -0.50 ; 1.50 / 1.00 | 8.02 / 7.58 | 70.5062 | 6907.68 |
| hbt_typ | 150 (reported) | 302.5 | 47.5 / 70.5 | 11.29 / 12.18 | - | -1.00 / -0.50 ; 1.50 / 1.00 | 8.21 / 7.79 | 70.5009 | 6907.68 |
| hbt_wcs | -40 | 310.4 | 50.9 / 71.6 | 10.61 / 11.05 | - | -1.00 / 0.00 ; 1.50 / 0.50 | 7.51 / 7.01 | 71.2287 | 6907.68 |
| hbt_wcs | 27 | 302.5 | 47.5 / 70.5 | 11.12 / 11.97 | - | -0.50 / -0.50 ; 1.00 / 1.00 | 7.85 / 7.40 | 70.4212 | 6907.68 |
| hbt_wcs | 125 | 289.1 | 40.6 / 63.5 | 12.21 / 13.17 | - | -1.00 / -0.50 ; 1.50 / 1.00 | 8.65 / 8.28 | 69.3307 | 6907.68 |
| hbt_wcs | 150 (reported) | 285.0 | 40.6 / 60.3 | 12.49 / 13.49 | - | -1.00 / -0.50 ; 1.50 / 1.00 | 8.87 / 8.54 | 69.1118 | 6907.68 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_ecl_demux2/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock to Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_ecl_demux2 | hbt_typ 27 C, VEE -3.6 V | 6907.68 | 10.18 / 10.81 | 70.6862 mW | 5 ps, 2 fF |
| ulx_ecl_demux2 | hbt_wcs 125 C, VEE -3.6 V | 6907.68 | 12.21 / 13.17 | 69.3307 mW | 5 ps, 2 fF |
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
generated by `flow/report_cell.tcl` from `build/ulx_ecl_demux2/results.json`.

- area: 6907.7 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | data rate, fan-out of one (Gb/s) | data rate, 2 fF (Gb/s) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 313.0 | 70.86 | - | - | pass | 1.307 | XL1_QF1.0 | 1.346 | 2.96 |
| hbt_typ | 27 | yes | 309.8 | 70.68 | - | - | pass | 1.252 | XL1_QF1.0 | 1.290 | 2.82 |
| hbt_typ | 125 | yes | 303.7 | 70.50 | - | - | pass | 1.280 | XL5_QS1.0 | 1.203 | 2.58 |
| hbt_typ | 150 | reported | 302.5 | 70.49 | - | - | pass | 1.298 | XL5_QS1.0 | 1.179 | 2.53 |
| hbt_wcs | -40 | yes | 310.4 | 71.20 | - | - | pass | 1.315 | XL2_QF2.0 | 1.355 | 2.77 |
| hbt_wcs | 27 | yes | 302.5 | 70.42 | - | - | pass | 1.258 | XL2_QF2.0 | 1.296 | 2.62 |
| hbt_wcs | 125 | yes | 289.1 | 69.33 | - | - | pass | 1.278 | XL5_QS1.0 | 1.204 | 2.40 |
| hbt_wcs | 150 | reported | 285.0 | 69.11 | - | - | pass | 1.298 | XL5_QS1.0 | 1.178 | 2.34 |

Loads: **fan-out of one** (the headline): each output pair drives the input pins it drives in the tree on a copy
of the same cell (own supply and bias, not counted in the power): each output pair the D/DN of its own next 1:2 cell, clocked at half the
rate; **2 fF** from every output pin to ground. Swing, function and headroom are measured at fan-out of one.

Data rate: PRBS7 on D at twice the (sine) clock, bisected on the clock; a rate works when every
output bit of Q0 and Q1 is right beyond half the stated swing over the whole second half of its
bit (both outputs valid together after the same rising edge) and the settled swing is met
(bench/demux2.tcl).

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
