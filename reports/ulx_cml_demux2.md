# ulx_cml_demux2 -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_cml_demux2 views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_cml_demux2.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_cml_demux2.v`, and the hand CDL
`cells/ulx_cml_demux2/ulx_cml_demux2.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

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
| CK | input | signal (Metal3) | 47.13 | clock, one Vbe below VCC (-Vbe / -Vbe - swing) |
| CKN | input | signal (Metal3) | 46.92 | clock, N side |
| D | input | signal (Metal3) | 23.42 | data, VCC level (0 / -swing) |
| DN | input | signal (Metal3) | 23.85 | data, N side |
| Q0 | output | signal (Metal3) | - | output 0, VCC level (0 / -swing) |
| Q0N | output | signal (Metal3) | - | output 0, N side |
| Q1 | output | signal (Metal3) | - | output 1, VCC level (0 / -swing) |
| Q1N | output | signal (Metal3) | - | output 1, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| D/DN | hbt_typ -40 C | -0.150 | -0.875 .. 0.250 | 10 | |
| CK/CKN | hbt_typ -40 C | -1.120 | -1.945 .. -0.545 | 140 | |
| Q0 | hbt_typ -40 C | | | | 0.002 / -0.295 |
| Q1 | hbt_typ -40 C | | | | 0.002 / -0.295 |
| D/DN | hbt_typ 27 C | -0.150 | -0.800 .. 0.175 | 10 | |
| CK/CKN | hbt_typ 27 C | -1.073 | -1.973 .. -0.548 | 160 | |
| Q0 | hbt_typ 27 C | | | | 0.001 / -0.292 |
| Q1 | hbt_typ 27 C | | | | 0.001 / -0.292 |
| D/DN | hbt_typ 125 C | -0.150 | -0.700 .. 0.100 | 10 | |
| CK/CKN | hbt_typ 125 C | -1.001 | -2.001 .. -0.451 | 190 | |
| Q0 | hbt_typ 125 C | | | | 0.000 / -0.289 |
| Q1 | hbt_typ 125 C | | | | 0.000 / -0.289 |
| D/DN | hbt_wcs -40 C | -0.150 | -0.850 .. 0.225 | 10 | |
| CK/CKN | hbt_wcs -40 C | -1.143 | -1.893 .. -0.568 | 160 | |
| Q0 | hbt_wcs -40 C | | | | 0.001 / -0.294 |
| Q1 | hbt_wcs -40 C | | | | 0.001 / -0.294 |
| D/DN | hbt_wcs 27 C | -0.150 | -0.775 .. 0.175 | 10 | |
| CK/CKN | hbt_wcs 27 C | -1.097 | -1.922 .. -0.547 | 180 | |
| Q0 | hbt_wcs 27 C | | | | 0.001 / -0.289 |
| Q1 | hbt_wcs 27 C | | | | 0.000 / -0.289 |
| D/DN | hbt_wcs 125 C | -0.150 | -0.700 .. 0.075 | 20 | |
| CK/CKN | hbt_wcs 125 C | -1.026 | -1.976 .. -0.576 | 210 | |
| Q0 | hbt_wcs 125 C | | | | -0.001 / -0.283 |
| Q1 | hbt_wcs 125 C | | | | -0.001 / -0.283 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.384 V (XL2_QC2.0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_cml_demux2](img/ulx_cml_demux2_layout.png)

157.400 x 31.200 um (4910.88 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_cml_demux2](img/ulx_cml_demux2_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_cml_demux2 hbt_typ 27 C: 24 half-cycles x 2 outputs, 10 edges, largest edge time difference 0.13 ps (1.8 % of the delay), swing Q0 291 mV, Q0N 291 mV, Q1 290 mV, Q1N 290 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max data rate FO1 / 2 fF (Gb/s) | CK->Q0 (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 293.5 | 45.3 / 70.8 | 7.27 / 7.25 | - | 1.50 / 2.00 ; -1.00 / -1.50 | 7.11 / 7.04 | 34.3459 | 4910.88 |
| hbt_typ | 27 | 289.1 | 42.5 / 63.1 | 7.78 / 7.73 | - | 1.50 / 1.50 ; -1.00 / -1.00 | 7.24 / 7.15 | 34.2940 | 4910.88 |
| hbt_typ | 125 | 282.5 | 39.7 / 55.8 | 8.53 / 8.47 | - | 1.00 / 1.50 ; -0.50 / -1.00 | 7.67 / 7.57 | 34.2283 | 4910.88 |
| hbt_typ | 150 (reported) | 280.7 | 36.9 / 54.7 | 8.75 / 8.70 | - | 1.00 / 1.50 ; -0.50 / -1.00 | 7.86 / 7.77 | 34.2203 | 4910.88 |
| hbt_wcs | -40 | 290.9 | 42.5 / 63.1 | 8.05 / 8.00 | - | 1.50 / 2.00 ; -1.00 / -1.50 | 7.56 / 7.47 | 34.1773 | 4910.88 |
| hbt_wcs | 27 | 284.1 | 39.7 / 55.8 | 8.57 / 8.52 | - | 1.50 / 1.50 ; -1.00 / -1.00 | 7.71 / 7.61 | 33.9913 | 4910.88 |
| hbt_wcs | 125 | 273.1 | 34.1 / 47.9 | 9.37 / 9.33 | - | 1.00 / 2.00 ; -0.50 / -1.50 | 8.24 / 8.22 | 33.7176 | 4910.88 |
| hbt_wcs | 150 (reported) | 269.9 | 31.2 / 43.9 | 9.62 / 9.59 | - | 1.00 / 2.00 ; -0.50 / -1.50 | 8.49 / 8.48 | 33.6592 | 4910.88 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_cml_demux2/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock to Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_cml_demux2 | hbt_typ 27 C, VEE -3.6 V | 4910.88 | 7.78 / 7.73 | 34.2940 mW | 5 ps, 2 fF |
| ulx_cml_demux2 | hbt_wcs 125 C, VEE -3.6 V | 4910.88 | 9.37 / 9.33 | 33.7176 mW | 5 ps, 2 fF |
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
generated by `flow/report_cell.tcl` from `build/ulx_cml_demux2/results.json`.

- area: 4910.9 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | data rate, fan-out of one (Gb/s) | data rate, 2 fF (Gb/s) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 293.5 | 34.33 | - | - | pass | 1.369 | XL2_QC2.0 | 0.601 | 2.90 |
| hbt_typ | 27 | yes | 289.1 | 34.27 | - | - | pass | 1.311 | XL4_QC2.0 | 0.601 | 2.71 |
| hbt_typ | 125 | yes | 282.5 | 34.21 | - | - | pass | 1.279 | XL4_QT.0 | 0.602 | 2.48 |
| hbt_typ | 150 | reported | 280.7 | 34.20 | - | - | pass | 1.317 | XL4_QT.0 | 0.603 | 2.42 |
| hbt_wcs | -40 | yes | 290.9 | 34.16 | - | - | pass | 1.384 | XL2_QC2.0 | 0.602 | 2.66 |
| hbt_wcs | 27 | yes | 284.1 | 33.98 | - | - | pass | 1.327 | XL4_QC2.0 | 0.603 | 2.54 |
| hbt_wcs | 125 | yes | 273.1 | 33.70 | - | - | pass | 1.241 | XL4_QT.0 | 0.605 | 2.33 |
| hbt_wcs | 150 | reported | 269.9 | 33.65 | - | - | pass | 1.279 | XL4_QT.0 | 0.605 | 2.27 |

Loads: **fan-out of one** (the headline): each output pair drives the input pins it drives in the tree on a copy
of the same cell (own supply and bias, not counted in the power): each output pair the D/DN of its own next 1:2 cell, clocked at half the
rate; **2 fF** from every output pin to ground. Swing, function and headroom are measured at fan-out of one.

Data rate: PRBS7 on D at twice the (sine) clock, bisected on the clock; a rate works when every
output bit of Q0 and Q1 is right beyond half the stated swing over the whole second half of its
bit (both outputs valid together after the same rising edge) and the settled swing is met
(bench/demux2.tcl).

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
