# ulx_ecl_lshift_1 -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_ecl_lshift_1 views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_ecl_lshift_1.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_ecl_lshift_1.v`, and the hand CDL
`cells/ulx_ecl_lshift_1/ulx_ecl_lshift_1.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

## Function

Buffer / level shifter without state: Q-QN follows D-DN, at the output level and drive below; it lets one library cell drive another (`reports/levels.md`).

Every logic signal is a differential pair (P, N); the logic value is the sign of P-N, and the Liberty
and Verilog views model P as the logic pin with `complementary_pin` N. Delays are measured between
differential zero crossings.

## Pins

| pin | direction | use | input capacitance (fF, hbt_typ 27 C) | what |
|---|---|---|---|---|
| VEE | inout | ground (Metal1) | - | -3.6 V rail, metal1 at the bottom |
| VCC | inout | power (Metal2) | - | 0 V rail, metal2 at the top |
| VBIAS | input | analog (Metal3) | - | tail-mirror base, from an off-cell master (2.0 mA reference), metal3 track at y = 3.1 um |
| D | input | signal (Metal3) | 5.89 | data, one Vbe below VCC (-Vbe / -Vbe - swing) |
| DN | input | signal (Metal3) | 5.24 | data, N side |
| Q | output | signal (Metal3) | - | output, two Vbe below VCC (-2 Vbe / -2 Vbe - swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| D/DN | hbt_typ -40 C | -1.120 | -1.570 .. -0.345 | 260 | |
| Q | hbt_typ -40 C | | | | -1.896 / -2.196 |
| D/DN | hbt_typ 27 C | -1.073 | -1.598 .. -0.348 | 260 | |
| Q | hbt_typ 27 C | | | | -1.800 / -2.100 |
| D/DN | hbt_typ 125 C | -1.001 | -1.676 .. -0.351 | 260 | |
| Q | hbt_typ 125 C | | | | -1.648 / -1.948 |
| D/DN | hbt_wcs -40 C | -1.143 | -1.493 .. -0.368 | 260 | |
| Q | hbt_wcs -40 C | | | | -1.933 / -2.233 |
| D/DN | hbt_wcs 27 C | -1.097 | -1.522 .. -0.372 | 260 | |
| Q | hbt_wcs 27 C | | | | -1.839 / -2.139 |
| D/DN | hbt_wcs 125 C | -1.026 | -1.601 .. -0.376 | 260 | |
| Q | hbt_wcs 125 C | | | | -1.690 / -1.990 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.242 V (XQF2.0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_ecl_lshift_1](img/ulx_ecl_lshift_1_layout.png)

19.800 x 31.200 um (617.76 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_ecl_lshift_1](img/ulx_ecl_lshift_1_wave.png)

hbt_typ, 27 C, data at 20 Gb/s (a random bit every 50 ps), input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_ecl_lshift_1 hbt_typ 27 C: 24 half-cycles x 1 outputs, 17 edges, largest edge time difference 0.01 ps (1.3 % of the delay), swing Q 300 mV, QN 300 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max clock passed FO1 / 2 fF (GHz) | D->Q at 2 fF / at FO1 (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 303.9 | 53.0 / 200.0 | 0.50 / 0.61 ; 1.52 / 1.86 | - | - | 5.00 / 5.00 | 13.3370 | 617.76 |
| hbt_typ | 27 | 304.6 | 47.1 / 200.0 | 0.54 / 0.65 ; 1.69 / 2.03 | - | - | 5.00 / 5.00 | 13.4234 | 617.76 |
| hbt_typ | 125 | 303.9 | 41.2 / 170.6 | 0.61 / 0.73 ; 1.98 / 2.34 | - | - | 5.00 / 5.00 | 13.5611 | 617.76 |
| hbt_typ | 150 (reported) | 303.9 | 39.7 / 163.2 | 0.63 / 0.76 ; 2.07 / 2.43 | - | - | 5.00 / 5.00 | 13.6004 | 617.76 |
| hbt_wcs | -40 | 304.3 | 45.6 / 191.9 | 0.58 / 0.69 ; 1.81 / 2.15 | - | - | 5.01 / 5.01 | 13.3269 | 617.76 |
| hbt_wcs | 27 | 303.9 | 41.2 / 174.2 | 0.62 / 0.74 ; 1.98 / 2.33 | - | - | 5.00 / 5.00 | 13.3854 | 617.76 |
| hbt_wcs | 125 | 303.5 | 35.2 / 148.1 | 0.70 / 0.83 ; 2.29 / 2.64 | - | - | 5.00 / 5.00 | 13.4745 | 617.76 |
| hbt_wcs | 150 (reported) | 302.8 | 33.8 / 142.8 | 0.73 / 0.85 ; 2.38 / 2.73 | - | - | 5.01 / 5.01 | 13.5009 | 617.76 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_ecl_lshift_1/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), input to output at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | input to output rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_ecl_lshift_1 | hbt_typ 27 C, VEE -3.6 V | 617.76 | 0.54 / 0.65 | 13.4234 mW | 5 ps, 2 fF |
| ulx_ecl_lshift_1 | hbt_wcs 125 C, VEE -3.6 V | 617.76 | 0.70 / 0.83 | 13.4745 mW | 5 ps, 2 fF |
| sg13g2_buf_1 | typ 1.20 V 25 C | 7.2576 | 49.7 / 52.7 | 110 pW (leakage) | 18.6 ps, 1.0 fF |
| sg13g2_buf_4 | typ 1.20 V 25 C | 14.5152 | 70.9 / 62.4 | 337 pW (leakage) | 18.6 ps, 1.0 fF |
| sg13g2_buf_1 | slow 1.08 V 125 C | 7.2576 | 74.4 / 78.2 | 532 pW (leakage) | 18.6 ps, 1.0 fF |
| sg13g2_buf_4 | slow 1.08 V 125 C | 14.5152 | 108.2 / 91.8 | 1653 pW (leakage) | 18.6 ps, 1.0 fF |

The CMOS cells draw almost nothing when idle and C V^2 f when switching; these cells draw their tail
current at every rate, which buys delays of a few ps at 300 mV swings.

## Checks (make test, tests/suite/70_views.tcl)

- LEF pins on the .mag's port shapes (`flow/lef_check.tcl`); committed LEF and Liberty equal regenerated ones.
- One arc re-simulated on the extraction within 10 % of the Liberty table (`bench/arc_check.tcl`).
- ngspice on the extraction against the Verilog model, cycle by cycle, at hbt_typ and hbt_wcs (`bench/model_check.tcl`).
- OpenSTA reads every Liberty file and times a netlist of every cell (`flow/sta_check.tcl`).
- CDL, LEF, Liberty and Verilog name the same pins (`flow/pins_check.tcl`).

## Post-layout bench (bench/run_cell.tcl)

Measured post-layout on the Magic extraction (parasitic R and C) with the kit's HBT models;
generated by `flow/report_cell.tcl` from `build/ulx_ecl_lshift_1/results.json`.

- area: 617.8 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | toggle, fan-out of one (GHz) | toggle, 2 fF (GHz) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 303.9 | 13.34 | 53.0 | 200.0 | pass | 1.226 | XQF2.0 | 0.318 | 2.72 |
| hbt_typ | 27 | yes | 304.6 | 13.42 | 47.1 | 200.0 | pass | 1.177 | XQF2.0 | 0.315 | 2.63 |
| hbt_typ | 125 | yes | 303.9 | 13.56 | 41.2 | 170.6 | pass | 1.162 | XQS1.0 | 0.318 | 2.48 |
| hbt_typ | 150 | reported | 303.9 | 13.60 | 39.7 | 163.2 | pass | 1.200 | XQS1.0 | 0.376 | 2.43 |
| hbt_wcs | -40 | yes | 304.3 | 13.33 | 45.6 | 191.9 | pass | 1.242 | XQF2.0 | 0.312 | 2.56 |
| hbt_wcs | 27 | yes | 303.9 | 13.38 | 41.2 | 174.2 | pass | 1.192 | XQF2.0 | 0.308 | 2.48 |
| hbt_wcs | 125 | yes | 303.5 | 13.47 | 35.2 | 148.1 | pass | 1.125 | XQS1.0 | 0.309 | 2.32 |
| hbt_wcs | 150 | reported | 302.8 | 13.50 | 33.8 | 142.8 | pass | 1.163 | XQS1.0 | 0.315 | 2.28 |

Loads: **fan-out of one** (the headline): each output pair drives the input pins it drives in the tree on a copy
of `ulx_ecl_div2` (1 x) (own supply and bias, not counted in the power): its CK/CKN, its other inputs held at their levels; **2 fF** from every output pin to ground. Swing, function and headroom are measured at fan-out of one.

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
