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
| CK | input | signal (Metal3) | 19.343 | clock, two Vbe below VCC (-2 Vbe / -2 Vbe - swing) |
| CKN | input | signal (Metal3) | 18.967 | clock, N side |
| Q | output | signal (Metal3) | - | output, one Vbe below VCC (-Vbe / -Vbe - swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.363 V (XS_QC2.XNPN13G2_BASE_0.X0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_ecl_div2](img/ulx_ecl_div2_layout.png)

88.600 x 31.200 um (2764.32 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_ecl_div2](img/ulx_ecl_div2_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_ecl_div2 hbt_typ 27 C: 24 half-cycles x 1 outputs, 12 edges, largest edge time difference 0.32 ps (5.3 % of the delay), swing Q 332 mV, QN 332 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max toggle (GHz) | CK->Q (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 389.2 | 124.3 | 5.53 / 5.86 | - | - | 4.56 / 4.84 | 31.8035 | 2764.32 |
| hbt_typ | 27 | 387.0 | 113.9 | 6.01 / 6.28 | - | - | 4.77 / 5.03 | 32.0265 | 2764.32 |
| hbt_typ | 125 | 386.5 | 99.1 | 6.75 / 6.94 | - | - | 5.16 / 5.41 | 32.4373 | 2764.32 |
| hbt_typ | 150 (reported) | 384.3 | 94.6 | 6.95 / 7.12 | - | - | 5.27 / 5.53 | 32.5585 | 2764.32 |
| hbt_wcs | -40 | 393.5 | 105.0 | 6.35 / 6.67 | - | - | 4.98 / 5.26 | 32.4000 | 2764.32 |
| hbt_wcs | 27 | 389.3 | 96.1 | 6.89 / 7.15 | - | - | 5.21 / 5.48 | 32.4672 | 2764.32 |
| hbt_wcs | 125 | 383.7 | 84.2 | 7.75 / 7.91 | - | - | 5.67 / 5.92 | 32.6527 | 2764.32 |
| hbt_wcs | 150 (reported) | 382.1 | 81.2 | 7.97 / 8.12 | - | - | 5.79 / 6.05 | 32.7178 | 2764.32 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_ecl_div2/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock-to-Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_ecl_div2 | hbt_typ 27 C, VEE -3.6 V | 2764.32 | 6.01 / 6.28 | 32.0265 mW | 5 ps, 2 fF |
| ulx_ecl_div2 | hbt_wcs 125 C, VEE -3.6 V | 2764.32 | 7.75 / 7.91 | 32.6527 mW | 5 ps, 2 fF |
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

| corner | T (C) | checked | swing (mV) | power (mW) | toggle (GHz) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 389.2 | 31.79 | 124.3 | pass | 1.328 | XS_QC2.XNPN13G2_BASE_0.X0 | 1.323 | 2.99 |
| hbt_typ | 27 | yes | 387.0 | 32.02 | 113.9 | pass | 1.302 | XS_QC2.XNPN13G2_BASE_0.X0 | 1.272 | 2.86 |
| hbt_typ | 125 | yes | 386.5 | 32.43 | 99.1 | pass | 1.284 | XM_QS1.XNPN13G2_BASE_0.X0 | 1.190 | 2.85 |
| hbt_typ | 150 | reported | 384.3 | 32.55 | 94.6 | pass | 1.314 | XS_QS1.XNPN13G2_BASE_0.X0 | 1.168 | 2.80 |
| hbt_wcs | -40 | yes | 393.5 | 32.39 | 105.0 | pass | 1.363 | XS_QC2.XNPN13G2_BASE_0.X0 | 1.342 | 2.89 |
| hbt_wcs | 27 | yes | 389.3 | 32.46 | 96.1 | pass | 1.326 | XS_QC2.XNPN13G2_BASE_0.X0 | 1.290 | 2.87 |
| hbt_wcs | 125 | yes | 383.7 | 32.65 | 84.2 | pass | 1.261 | XS_QC1.XNPN13G2_BASE_0.X0 | 1.205 | 2.74 |
| hbt_wcs | 150 | reported | 382.1 | 32.71 | 81.2 | pass | 1.268 | XS_QS1.XNPN13G2_BASE_0.X0 | 1.182 | 2.70 |

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
