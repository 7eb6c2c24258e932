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
| D | input | signal (Metal3) | 4.445 | data, one Vbe below VCC (-Vbe / -Vbe - swing) |
| DN | input | signal (Metal3) | 6.275 | data, N side |
| CK | input | signal (Metal3) | 7.456 | clock, two Vbe below VCC (-2 Vbe / -2 Vbe - swing) |
| CKN | input | signal (Metal3) | 8.101 | clock, N side |
| Q | output | signal (Metal3) | - | output, one Vbe below VCC (-Vbe / -Vbe - swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.360 V (XQC2.XNPN13G2_BASE_0.X0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_ecl_latch](img/ulx_ecl_latch_layout.png)

45.400 x 31.200 um (1416.48 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_ecl_latch](img/ulx_ecl_latch_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_ecl_latch hbt_typ 27 C: 24 half-cycles x 1 outputs, 6 edges, largest edge time difference 0.16 ps (3.3 % of the delay), swing Q 288 mV, QN 288 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | rate | CK->Q (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 290.9 | - | 4.45 / 4.47 | 3.56 / 2.86 | 0.00 / -0.50 ; 0.50 / 1.00 | 3.50 / 3.39 | 15.0449 | 1416.48 |
| hbt_typ | 27 | 290.6 | - | 4.85 / 4.88 | 3.74 / 3.08 | -0.50 / -0.50 ; 1.00 / 1.00 | 3.71 / 3.58 | 15.1237 | 1416.48 |
| hbt_typ | 125 | 289.5 | - | 5.40 / 5.46 | 4.02 / 3.41 | -0.50 / -0.50 ; 1.00 / 1.00 | 4.07 / 3.92 | 15.2602 | 1416.48 |
| hbt_typ | 150 (reported) | 289.1 | - | 5.53 / 5.60 | 4.09 / 3.50 | -0.50 / -0.50 ; 1.00 / 1.00 | 4.17 / 4.02 | 15.2999 | 1416.48 |
| hbt_wcs | -40 | 289.1 | - | 5.15 / 5.17 | 4.01 / 3.32 | -0.50 / -0.50 ; 1.00 / 1.00 | 3.87 / 3.75 | 15.1845 | 1416.48 |
| hbt_wcs | 27 | 287.3 | - | 5.59 / 5.63 | 4.21 / 3.56 | -0.50 / -0.50 ; 1.00 / 1.00 | 4.07 / 3.95 | 15.2224 | 1416.48 |
| hbt_wcs | 125 | 282.6 | - | 6.20 / 6.27 | 4.52 / 3.93 | -0.50 / -0.50 ; 1.00 / 1.00 | 4.45 / 4.30 | 15.2946 | 1416.48 |
| hbt_wcs | 150 (reported) | 281.6 | - | 6.35 / 6.43 | 4.61 / 4.03 | -0.50 / -0.50 ; 1.00 / 1.00 | 4.56 / 4.42 | 15.3178 | 1416.48 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_ecl_latch/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock-to-Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_ecl_latch | hbt_typ 27 C, VEE -3.6 V | 1416.48 | 4.85 / 4.88 | 15.1237 mW | 5 ps, 2 fF |
| ulx_ecl_latch | hbt_wcs 125 C, VEE -3.6 V | 1416.48 | 6.20 / 6.27 | 15.2946 mW | 5 ps, 2 fF |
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

| corner | T (C) | checked | swing (mV) | power (mW) | toggle (GHz) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 290.9 | 15.04 | - | pass | 1.339 | XQC1.XNPN13G2_BASE_0.X0 | 1.273 | 2.15 |
| hbt_typ | 27 | yes | 290.6 | 15.12 | - | pass | 1.297 | XQC2.XNPN13G2_BASE_0.X0 | 1.226 | 2.14 |
| hbt_typ | 125 | yes | 289.5 | 15.26 | - | pass | 1.229 | XQC2.XNPN13G2_BASE_0.X0 | 1.153 | 2.12 |
| hbt_typ | 150 | reported | 289.1 | 15.30 | - | pass | 1.221 | XQS1.XNPN13G2_BASE_0.X0 | 1.133 | 2.11 |
| hbt_wcs | -40 | yes | 289.1 | 15.18 | - | pass | 1.360 | XQC2.XNPN13G2_BASE_0.X0 | 1.296 | 2.17 |
| hbt_wcs | 27 | yes | 287.3 | 15.22 | - | pass | 1.326 | XQC2.XNPN13G2_BASE_0.X0 | 1.250 | 2.14 |
| hbt_wcs | 125 | yes | 282.6 | 15.29 | - | pass | 1.262 | XQC2.XNPN13G2_BASE_0.X0 | 1.178 | 2.10 |
| hbt_wcs | 150 | reported | 281.6 | 15.32 | - | pass | 1.233 | XQC2.XNPN13G2_BASE_0.X0 | 1.158 | 2.08 |

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
