* ulx_ecl_latch -- series-gated ECL D latch with emitter-follower outputs (HAND-WRITTEN schematic)
* Pins: VCC (0 V)  VEE (ECL rail, see params.tcl)  VBIAS (tail mirror base)
*       D DN (data, ECL level: one Vbe below VCC)  CK CKN (clock, two Vbe below VCC)  Q QN (ECL level)
* Transparent when CK-CKN > 0 (Q follows D), holds when CK-CKN < 0.
* The hold pair is driven from the follower outputs, so the loop sees the followers' low impedance.
* Device roles (sizes must match cells/ulx_ecl_latch/params.tcl):
*   QD1 QD2 : data pair          QH1 QH2 : hold pair          QC1 QC2 : clock pair
*   QT      : tail current source (mirror of external master via VBIAS)
*   QF1 QF2 : emitter followers (collector on VCC)
*   QS1 QS2 : follower current sinks (mirror via VBIAS, own degeneration RS1E/RS2E)
*   RS1 RS2 : rppd in series with each sink collector: drops the sink's Vce below BVCEO
*   RL1 RL2 : rppd collector loads   RE : tail degeneration
* Internal nets: X XN (collectors), SD SH T TE (stack), F1 F2 (sink collectors), E1 E2 (sink emitters)
.SUBCKT ulx_ecl_latch VCC VEE VBIAS D DN CK CKN Q QN
QD1 XN D  SD sub! npn13G2 Nx=1 le=0.9u we=0.07u
QD2 X  DN SD sub! npn13G2 Nx=1 le=0.9u we=0.07u
QH1 XN Q  SH sub! npn13G2 Nx=1 le=0.9u we=0.07u
QH2 X  QN SH sub! npn13G2 Nx=1 le=0.9u we=0.07u
QC1 SD CK  T sub! npn13G2 Nx=1 le=0.9u we=0.07u
QC2 SH CKN T sub! npn13G2 Nx=1 le=0.9u we=0.07u
QT  T VBIAS TE sub! npn13G2 Nx=1 le=0.9u we=0.07u
RL1 VCC X sub! rppd w=2u l=0.89u
RL2 VCC XN sub! rppd w=2u l=0.89u
RE  TE VEE sub! rppd w=2u l=2.05u
QF1 VCC X  Q  sub! npn13G2 Nx=1 le=0.9u we=0.07u
QF2 VCC XN QN sub! npn13G2 Nx=1 le=0.9u we=0.07u
RS1 Q  F1 sub! rppd w=1u l=4.2u
RS2 QN F2 sub! rppd w=1u l=4.2u
QS1 F1 VBIAS E1 sub! npn13G2 Nx=1 le=0.9u we=0.07u
QS2 F2 VBIAS E2 sub! npn13G2 Nx=1 le=0.9u we=0.07u
RS1E E1 VEE sub! rppd w=2u l=4.37u
RS2E E2 VEE sub! rppd w=2u l=4.37u
RPTAP VEE sub! ptap1 A=53.8416p P=299.84u
.ENDS ulx_ecl_latch
