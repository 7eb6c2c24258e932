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
| CK | input | signal (Metal3) | 45.276 | clock, one Vbe below VCC (-Vbe / -Vbe - swing) |
| CKN | input | signal (Metal3) | 45.29 | clock, N side |
| D | input | signal (Metal3) | 21.703 | data, VCC level (0 / -swing) |
| DN | input | signal (Metal3) | 21.997 | data, N side |
| Q0 | output | signal (Metal3) | - | output 0, VCC level (0 / -swing) |
| Q0N | output | signal (Metal3) | - | output 0, N side |
| Q1 | output | signal (Metal3) | - | output 1, VCC level (0 / -swing) |
| Q1N | output | signal (Metal3) | - | output 1, N side |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.372 V (XL4_QC2.XNPN13G2_BASE_0.X0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_cml_demux2](img/ulx_cml_demux2_layout.png)

157.400 x 31.200 um (4910.88 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_cml_demux2](img/ulx_cml_demux2_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_cml_demux2 hbt_typ 27 C: 24 half-cycles x 2 outputs, 10 edges, largest edge time difference 0.09 ps (1.8 % of the delay), swing Q0 298 mV, Q0N 298 mV, Q1 297 mV, Q1N 297 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max data rate (Gb/s) | CK->Q0 (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 299.8 | 101.6 | 5.34 / 5.29 | - | 1.50 / 1.50 ; -1.00 / -1.00 | 6.79 / 6.74 | 35.3563 | 4910.88 |
| hbt_typ | 27 | 295.8 | 95.9 | 5.71 / 5.64 | - | 1.50 / 1.50 ; -1.00 / -1.00 | 6.87 / 6.81 | 35.3036 | 4910.88 |
| hbt_typ | 125 | 290.0 | 84.7 | 6.30 / 6.23 | - | 1.00 / 1.00 ; -0.50 / -0.50 | 7.23 / 7.15 | 35.2300 | 4910.88 |
| hbt_typ | 150 (reported) | 288.4 | 81.9 | 6.48 / 6.41 | - | 1.00 / 1.00 ; -0.50 / -0.50 | 7.38 / 7.31 | 35.2190 | 4910.88 |
| hbt_wcs | -40 | 297.1 | 93.1 | 5.94 / 5.88 | - | 1.50 / 1.50 ; -1.00 / -1.00 | 7.16 / 7.11 | 35.1621 | 4910.88 |
| hbt_wcs | 27 | 291.1 | 84.7 | 6.36 / 6.30 | - | 1.50 / 1.50 ; -1.00 / -1.00 | 7.29 / 7.23 | 34.9766 | 4910.88 |
| hbt_wcs | 125 | 281.6 | 73.4 | 7.06 / 6.98 | - | 1.00 / 1.00 ; -0.50 / -0.50 | 7.79 / 7.71 | 34.6964 | 4910.88 |
| hbt_wcs | 150 (reported) | 278.7 | 67.8 | 7.27 / 7.19 | - | 1.00 / 1.00 ; -0.50 / -0.50 | 7.99 / 7.91 | 34.6350 | 4910.88 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_cml_demux2/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock-to-Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_cml_demux2 | hbt_typ 27 C, VEE -3.6 V | 4910.88 | 5.71 / 5.64 | 35.3036 mW | 5 ps, 2 fF |
| ulx_cml_demux2 | hbt_wcs 125 C, VEE -3.6 V | 4910.88 | 7.06 / 6.98 | 34.6964 mW | 5 ps, 2 fF |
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

| corner | T (C) | checked | swing (mV) | power (mW) | data rate (Gb/s) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 299.8 | 35.34 | 101.6 | pass | 1.358 | XL5_QC1.XNPN13G2_BASE_0.X0 | 0.601 | 2.99 |
| hbt_typ | 27 | yes | 295.8 | 35.29 | 95.9 | pass | 1.308 | XL4_QC2.XNPN13G2_BASE_0.X0 | 0.602 | 2.83 |
| hbt_typ | 125 | yes | 290.0 | 35.22 | 84.7 | pass | 1.301 | XL4_QT.XNPN13G2_BASE_0.X0 | 0.602 | 2.57 |
| hbt_typ | 150 | reported | 288.4 | 35.21 | 81.9 | pass | 1.339 | XL4_QT.XNPN13G2_BASE_0.X0 | 0.602 | 2.50 |
| hbt_wcs | -40 | yes | 297.1 | 35.15 | 93.1 | pass | 1.372 | XL4_QC2.XNPN13G2_BASE_0.X0 | 0.603 | 2.81 |
| hbt_wcs | 27 | yes | 291.1 | 34.97 | 84.7 | pass | 1.317 | XL4_QC2.XNPN13G2_BASE_0.X0 | 0.603 | 2.65 |
| hbt_wcs | 125 | yes | 281.6 | 34.69 | 73.4 | pass | 1.263 | XL4_QT.XNPN13G2_BASE_0.X0 | 0.605 | 2.38 |
| hbt_wcs | 150 | reported | 278.7 | 34.62 | 67.8 | pass | 1.301 | XL4_QT.XNPN13G2_BASE_0.X0 | 0.605 | 2.33 |

Data rate: PRBS7 on D at twice the (sine) clock, bisected on the clock; a rate works when every
output bit of Q0 and Q1 is right beyond half the stated swing over the whole second half of its
bit (both outputs valid together after the same rising edge) and the settled swing is met
(bench/demux2.tcl).

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
