* ulx_cml_latch -- two-level series-gated CML D latch (HAND-WRITTEN schematic, not from layout)
* Pins: VCC (0 V, top rail)  VEE (-3.3 V)  VBIAS (tail mirror base, from external master)
*       D DN (data, CML level)  CK CKN (clock, level-shifted ~1 Vbe below data level)  Q QN
* Transparent when CK-CKN > 0 (Q follows D), holds when CK-CKN < 0.
* Device roles (sizes must match cells/ulx_cml_latch/params.tcl):
*   QD1 QD2 : data (sampling) pair, upper level      npn13G2 Nx=1
*   QH1 QH2 : cross-coupled hold pair, upper level   npn13G2 Nx=1
*   QC1 QC2 : clock pair, lower level                npn13G2 Nx=1
*   QT      : tail current source (mirror of external master via VBIAS)  npn13G2 Nx=1
*   RL1 RL2 : rppd collector loads (~150 ohm)
*   RE      : rppd tail emitter degeneration (~300 ohm, same as master)
* Internal nets: SD (data-pair emitters), SH (hold-pair emitters), T (tail collector), TE (tail emitter)
* Substrate: every npn13G2 4th terminal and rppd body is the substrate net sub!, tied to VEE
* by the ptap1 guard ring of the cell (split once at the top, see docs/conventions.md).
.SUBCKT ulx_cml_latch VCC VEE VBIAS D DN CK CKN Q QN
QD1 QN D  SD sub! npn13G2 Nx=1 le=0.9u we=0.07u
QD2 Q  DN SD sub! npn13G2 Nx=1 le=0.9u we=0.07u
QH1 QN Q  SH sub! npn13G2 Nx=1 le=0.9u we=0.07u
QH2 Q  QN SH sub! npn13G2 Nx=1 le=0.9u we=0.07u
QC1 SD CK  T sub! npn13G2 Nx=1 le=0.9u we=0.07u
QC2 SH CKN T sub! npn13G2 Nx=1 le=0.9u we=0.07u
QT  T VBIAS TE sub! npn13G2 Nx=1 le=0.9u we=0.07u
RL1 VCC Q sub! rppd w=2u l=0.89u
RL2 VCC QN sub! rppd w=2u l=0.89u
RE  TE VEE sub! rppd w=2u l=2.05u
RPTAP VEE sub! ptap1 A=43.4736p P=242.24u
.ENDS ulx_cml_latch
