* ulx_ecl_demux2 -- ECL 1:2 DEMUX cell, five latches clocked on both edges (the paper's Fig. 3)
* (HAND-WRITTEN schematic, not from layout)
* Pins: VCC (0 V)  VEE (-3.6 V, shared with the CML cells)  VBIAS (tail and sink mirror base, ECL master)
*       D DN (data, rate R, one Vbe below VCC)  CK CKN (half-rate clock R/2, two Vbe below VCC)
*       Q0 Q0N Q1 Q1N (rate R/2 each, follower outputs one Vbe below VCC)
* Branch of three: L1 (transparent CK high) -> L2 (CK low) -> L3 (CK high) -> Q0
* Branch of two:   L4 (transparent CK low)  -> L5 (CK high)                -> Q1
* L1 samples D at the falling CK edge, L4 at the rising edge; L3 and L5 are both transparent on
* CK high, so Q0 and Q1 change together after each rising edge.
* Latch: the ulx_ecl_latch circuit (series-gated ECL D latch, emitter-follower outputs, each follower
* with its own sink off VBIAS), sizes as cells/ulx_ecl_latch/params.tcl
* except the loads RL1/RL2 (l 1.01 um, cells/ulx_ecl_demux2/params.tcl). C is the base of the clock
* transistor that enables the data pair (QC1), CN the one that enables the hold pair (QC2).
* Substrate: every npn13G2 4th terminal and rppd body is sub! (passed to each latch as its pin SUB),
* tied to VEE by the cell's ptap1 ring.
.SUBCKT ulx_ecl_demux2_latch VCC VEE VBIAS D DN C CN Q QN SUB
QD1 XN D  SD SUB npn13G2 Nx=1 le=0.9u we=0.07u
QD2 X  DN SD SUB npn13G2 Nx=1 le=0.9u we=0.07u
QH1 XN Q  SH SUB npn13G2 Nx=1 le=0.9u we=0.07u
QH2 X  QN SH SUB npn13G2 Nx=1 le=0.9u we=0.07u
QC1 SD C  T SUB npn13G2 Nx=1 le=0.9u we=0.07u
QC2 SH CN T SUB npn13G2 Nx=1 le=0.9u we=0.07u
QT  T VBIAS TE SUB npn13G2 Nx=1 le=0.9u we=0.07u
RL1 VCC X SUB rppd w=2u l=1.01u
RL2 VCC XN SUB rppd w=2u l=1.01u
RE  TE VEE SUB rppd w=2u l=0.5u
QF1 VCC X  Q  SUB npn13G2 Nx=1 le=0.9u we=0.07u
QF2 VCC XN QN SUB npn13G2 Nx=1 le=0.9u we=0.07u
RS1 Q  F1 SUB rppd w=1u l=4.2u
RS2 QN F2 SUB rppd w=1u l=4.2u
QS1 F1 VBIAS E1 SUB npn13G2 Nx=1 le=0.9u we=0.07u
QS2 F2 VBIAS E2 SUB npn13G2 Nx=1 le=0.9u we=0.07u
RS1E E1 VEE SUB rppd w=2u l=1.28u
RS2E E2 VEE SUB rppd w=2u l=1.28u
.ENDS ulx_ecl_demux2_latch

.SUBCKT ulx_ecl_demux2 VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N
* branch of three
XL1 VCC VEE VBIAS D   DN   CK  CKN A1  A1N sub! ulx_ecl_demux2_latch
XL2 VCC VEE VBIAS A1  A1N  CKN CK  A2  A2N sub! ulx_ecl_demux2_latch
XL3 VCC VEE VBIAS A2  A2N  CK  CKN Q0  Q0N sub! ulx_ecl_demux2_latch
* branch of two
XL4 VCC VEE VBIAS D   DN   CKN CK  B1  B1N sub! ulx_ecl_demux2_latch
XL5 VCC VEE VBIAS B1  B1N  CK  CKN Q1  Q1N sub! ulx_ecl_demux2_latch
RPTAP VEE sub! ptap1 A=180.5616p P=1003.84u
.ENDS ulx_ecl_demux2
