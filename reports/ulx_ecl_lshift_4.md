# ulx_ecl_lshift_4 -- datasheet

Written by `flow/datasheet.tcl` (`make CELL=ulx_ecl_lshift_4 views`) from the cell's measured build outputs: every figure is
post-layout (Magic extraction with parasitic R and C, ngspice 45, the kit's HBT models). The views it
describes: `lef/ulx_ecl_lshift_4.lef`, `lib/ulvex_<corner>_<T>C.lib`, `verilog/ulx_ecl_lshift_4.v`, and the hand CDL
`cells/ulx_ecl_lshift_4/ulx_ecl_lshift_4.cdl` (the schematic the kit's KLayout LVS reads; never derived from the layout).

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
| D | input | signal (Metal3) | 20.64 | data, one Vbe below VCC (-Vbe / -Vbe - swing) |
| DN | input | signal (Metal3) | 18.63 | data, N side |
| Q | output | signal (Metal3) | - | output, two Vbe below VCC (-2 Vbe / -2 Vbe - swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Levels (measured, post-layout: reports/levels.md)

An input works inside its window: the common mode (V, VCC = 0) between the edges and the single-ended
swing at least the smallest, judged by the cell's Verilog model cycle by cycle with every output at
the stated swing (`bench/levels.tcl`). `make levels` proves a netlist's connections against them.

| pin | corner, T | stated CM (V) | CM window (V) | min swing (mV) | output high / low (V) |
|---|---|---|---|---|---|
| D/DN | hbt_typ -40 C | -1.120 | -1.670 .. -0.320 | 260 | |
| Q | hbt_typ -40 C | | | | -1.913 / -2.212 |
| D/DN | hbt_typ 27 C | -1.073 | -1.723 .. -0.298 | 260 | |
| Q | hbt_typ 27 C | | | | -1.816 / -2.116 |
| D/DN | hbt_typ 125 C | -1.001 | -1.951 .. -0.301 | 260 | |
| Q | hbt_typ 125 C | | | | -1.663 / -1.963 |
| D/DN | hbt_wcs -40 C | -1.143 | -1.618 .. -0.343 | 260 | |
| Q | hbt_wcs -40 C | | | | -1.949 / -2.249 |
| D/DN | hbt_wcs 27 C | -1.097 | -1.672 .. -0.297 | 260 | |
| Q | hbt_wcs 27 C | | | | -1.854 / -2.154 |
| D/DN | hbt_wcs 125 C | -1.026 | -1.851 .. -0.326 | 260 | |
| Q | hbt_wcs 125 C | | | | -1.704 / -2.003 |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.236 V (XQF2.0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_ecl_lshift_4](img/ulx_ecl_lshift_4_layout.png)

42.000 x 31.200 um (1310.40 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_ecl_lshift_4](img/ulx_ecl_lshift_4_wave.png)

hbt_typ, 27 C, data at 20 Gb/s (a random bit every 50 ps), input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_ecl_lshift_4 hbt_typ 27 C: 24 half-cycles x 1 outputs, 17 edges, largest edge time difference 0.01 ps (0.9 % of the delay), swing Q 299 mV, QN 299 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max clock passed FO1 / 2 fF (GHz) | D->Q at 2 fF / at FO1 (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 304.3 | 18.9 / 108.5 | 1.06 / 1.16 ; 5.12 / 5.46 | - | - | 4.98 / 4.99 | 50.4716 | 1310.40 |
| hbt_typ | 27 | 303.9 | 17.4 / 102.5 | 1.12 / 1.22 ; 5.50 / 5.85 | - | - | 4.98 / 4.98 | 50.5561 | 1310.40 |
| hbt_typ | 125 | 301.6 | 14.5 / 94.2 | 1.22 / 1.33 ; 6.11 / 6.51 | - | - | 4.99 / 4.99 | 50.7344 | 1310.40 |
| hbt_typ | 150 (reported) | 301.0 | 14.5 / 91.5 | 1.25 / 1.36 ; 6.28 / 6.69 | - | - | 5.00 / 5.00 | 50.8050 | 1310.40 |
| hbt_wcs | -40 | 303.4 | 15.9 / 96.5 | 1.19 / 1.29 ; 5.71 / 6.06 | - | - | 5.01 / 5.01 | 50.3267 | 1310.40 |
| hbt_wcs | 27 | 302.4 | 14.5 / 90.2 | 1.26 / 1.36 ; 6.08 / 6.46 | - | - | 5.01 / 5.01 | 50.0967 | 1310.40 |
| hbt_wcs | 125 | 299.8 | 13.0 / 82.1 | 1.37 / 1.48 ; 6.71 / 7.13 | - | - | 5.03 / 5.03 | 49.7831 | 1310.40 |
| hbt_wcs | 150 (reported) | 299.0 | 13.0 / 80.9 | 1.40 / 1.51 ; 6.89 / 7.32 | - | - | 5.04 / 5.04 | 49.7327 | 1310.40 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_ecl_lshift_4/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), input to output at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | input to output rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_ecl_lshift_4 | hbt_typ 27 C, VEE -3.6 V | 1310.40 | 1.12 / 1.22 | 50.5561 mW | 5 ps, 2 fF |
| ulx_ecl_lshift_4 | hbt_wcs 125 C, VEE -3.6 V | 1310.40 | 1.37 / 1.48 | 49.7831 mW | 5 ps, 2 fF |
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
generated by `flow/report_cell.tcl` from `build/ulx_ecl_lshift_4/results.json`.

- area: 1310.4 um^2 (slice pitch 31.2 um)
- stated single-ended swing: 250 mV at every corner, -40..125 C
- supply: VCC 0 V, VEE -3.6 V; limits: BVCEO 1.4 V, BVCBO 3.8 V, ICMAX 3.5 mA per emitter
- kit DRC (`run_drc.py --no_density`): 0 errors
- kit LVS (`run_lvs.py --run_mode=deep`) against the hand CDL: match

| corner | T (C) | checked | swing (mV) | power (mW) | toggle, fan-out of one (GHz) | toggle, 2 fF (GHz) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 304.3 | 50.48 | 18.9 | 108.5 | pass | 1.221 | XQF2.0 | 0.317 | 2.47 |
| hbt_typ | 27 | yes | 303.9 | 50.56 | 17.4 | 102.5 | pass | 1.171 | XQF2.0 | 0.318 | 2.39 |
| hbt_typ | 125 | yes | 301.6 | 50.74 | 14.5 | 94.2 | pass | 1.184 | XQS1.0 | 0.348 | 2.28 |
| hbt_typ | 150 | reported | 301.0 | 50.81 | 14.5 | 91.5 | pass | 1.223 | XQS1.0 | 0.408 | 2.25 |
| hbt_wcs | -40 | yes | 303.4 | 50.33 | 15.9 | 96.5 | pass | 1.236 | XQF2.0 | 0.318 | 2.34 |
| hbt_wcs | 27 | yes | 302.4 | 50.10 | 14.5 | 90.2 | pass | 1.187 | XQF2.0 | 0.319 | 2.25 |
| hbt_wcs | 125 | yes | 299.8 | 49.78 | 13.0 | 82.1 | pass | 1.157 | XQS1.0 | 0.321 | 2.15 |
| hbt_wcs | 150 | reported | 299.0 | 49.73 | 13.0 | 80.9 | pass | 1.197 | XQS1.0 | 0.360 | 2.12 |

Loads: **fan-out of one** (the headline): each output pair drives the input pins it drives in the tree on a copy
of `ulx_ecl_demux2` (4 x) (own supply and bias, not counted in the power): its CK/CKN, its other inputs held at their levels; **2 fF** from every output pin to ground. Swing, function and headroom are measured at fan-out of one.

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
