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
| CK | input | signal (Metal3) | 16.597 | clock, one Vbe below VCC (-Vbe / -Vbe - swing) |
| CKN | input | signal (Metal3) | 16.747 | clock, N side |
| Q | output | signal (Metal3) | - | output, VCC level (0 / -swing) |
| QN | output | signal (Metal3) | - | output, N side |

## Supply and headroom

VCC = 0 V, VEE = -3.6 V; tail current 2.0 mA per latch (mirrored from VBIAS), stated single-ended swing 250 mV, drive swing 300 mV.
Worst npn13G2 Vce over the checked range: 1.321 V (XM_QC1.XNPN13G2_BASE_0.X0, hbt_wcs, -40 C) against BVCEO 1.4 V; limits as `bench/limits.tcl`.
A current-mode cell draws its tail currents whatever its inputs do: the static draw |VEE| x I(VEE) is its
power, and the Liberty files carry it as `cell_leakage_power` (mW); the `internal_power` tables hold the
energy drawn above that static draw per output transition (fJ, near zero).

## Layout

![layout of ulx_cml_div2](img/ulx_cml_div2_layout.png)

62.600 x 31.200 um (1953.12 um^2), CLASS CORE on SITE `ulvex_slice` (0.2 x 31.2 um: the slice pitch), SYMMETRY X.

## Post-layout waveform

![waveform of ulx_cml_div2](img/ulx_cml_div2_wave.png)

hbt_typ, 27 C, clock 10 GHz, input edges of 5 ps (20-80 %), 2 fF on every output; the same stimulus
run through the Verilog model (`bench/model_check.tcl`): MODEL PASS ulx_cml_div2 hbt_typ 27 C: 24 half-cycles x 1 outputs, 12 edges, largest edge time difference 0.23 ps (4.0 % of the delay), swing Q 318 mV, QN 319 mV; Verilog -Ttyp

## Over corners and temperatures

Delays at input slew 5 ps and load 2 fF (the first point of the Liberty tables), rise / fall of the output pair.

| corner | T (C) | swing (mV) | max toggle (GHz) | CK->Q (ps) | D->Q (ps) | setup / hold (ps) | transition (ps) | power (mW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 356.4 | 110.9 | 5.36 / 5.50 | - | - | 5.72 / 5.64 | 15.3985 | 1953.12 |
| hbt_typ | 27 | 352.8 | 100.5 | 5.73 / 5.81 | - | - | 5.81 / 5.75 | 15.4699 | 1953.12 |
| hbt_typ | 125 | 344.6 | 85.7 | 6.35 / 6.39 | - | - | 6.19 / 6.14 | 15.5956 | 1953.12 |
| hbt_typ | 150 (reported) | 342.2 | 82.7 | 6.55 / 6.59 | - | - | 6.34 / 6.30 | 15.6313 | 1953.12 |
| hbt_wcs | -40 | 357.6 | 96.1 | 6.02 / 6.14 | - | - | 6.28 / 6.20 | 15.5290 | 1953.12 |
| hbt_wcs | 27 | 352.3 | 87.2 | 6.43 / 6.51 | - | - | 6.40 / 6.34 | 15.5645 | 1953.12 |
| hbt_wcs | 125 | 341.3 | 73.8 | 7.17 / 7.21 | - | - | 6.88 / 6.84 | 15.6389 | 1953.12 |
| hbt_wcs | 150 (reported) | 338.3 | 69.4 | 7.40 / 7.45 | - | - | 7.09 / 7.05 | 15.6624 | 1953.12 |

Swing and rate: `bench/run_cell.tcl` (`build/ulx_cml_div2/results.json`); delays, constraints and power: the Liberty files.
Setup / hold are given for a rising ; falling data edge (rise / fall in each), against the closing clock edge.

## Next to the kit's CMOS cells

From the kit's own Liberty (`libs.ref/sg13g2_stdcell/lib`), clock-to-Q at the first point of its tables, against this cell at hbt_typ 27 C and hbt_wcs 125 C.

| cell | condition | area (um^2) | clock to Q rise / fall (ps) | static power | table point |
|---|---|---|---|---|---|
| ulx_cml_div2 | hbt_typ 27 C, VEE -3.6 V | 1953.12 | 5.73 / 5.81 | 15.4699 mW | 5 ps, 2 fF |
| ulx_cml_div2 | hbt_wcs 125 C, VEE -3.6 V | 1953.12 | 7.17 / 7.21 | 15.6389 mW | 5 ps, 2 fF |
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

| corner | T (C) | checked | swing (mV) | power (mW) | toggle (GHz) | function | worst Vce (V) | device | worst Vcb (V) | Ic max (mA/emitter) |
|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | yes | 356.4 | 15.39 | 110.9 | pass | 1.294 | XM_QC1.XNPN13G2_BASE_0.X0 | 0.528 | 2.88 |
| hbt_typ | 27 | yes | 352.8 | 15.46 | 100.5 | pass | 1.264 | XS_QC1.XNPN13G2_BASE_0.X0 | 0.554 | 2.74 |
| hbt_typ | 125 | yes | 344.6 | 15.59 | 85.7 | pass | 1.240 | XM_QT.XNPN13G2_BASE_0.X0 | 0.584 | 2.60 |
| hbt_typ | 150 | reported | 342.2 | 15.62 | 82.7 | pass | 1.276 | XM_QT.XNPN13G2_BASE_0.X0 | 0.587 | 2.55 |
| hbt_wcs | -40 | yes | 357.6 | 15.52 | 96.1 | pass | 1.321 | XM_QC1.XNPN13G2_BASE_0.X0 | 0.540 | 2.73 |
| hbt_wcs | 27 | yes | 352.3 | 15.56 | 87.2 | pass | 1.290 | XS_QC1.XNPN13G2_BASE_0.X0 | 0.562 | 2.64 |
| hbt_wcs | 125 | yes | 341.3 | 15.63 | 73.8 | pass | 1.224 | XS_QC1.XNPN13G2_BASE_0.X0 | 0.586 | 2.50 |
| hbt_wcs | 150 | reported | 338.3 | 15.66 | 69.4 | pass | 1.223 | XM_QT.XNPN13G2_BASE_0.X0 | 0.588 | 2.45 |

Power is the cell's own VEE current times 3.6 V (the bias master and the stimulus are outside the cell).
