* ulx_cml_demux2 -- CML 1:2 DEMUX cell, five latches clocked on both edges (the paper's Fig. 3)
* (HAND-WRITTEN schematic, not from layout)
* Pins: VCC (0 V)  VEE (-3.3 V)  VBIAS (tail mirror base)  D DN (data, rate R)
*       CK CKN (half-rate clock R/2, ~1 Vbe below data level)  Q0 Q0N Q1 Q1N (rate R/2 each)
* Branch of three: L1 (transparent CK high) -> L2 (CK low) -> L3 (CK high) -> Q0
* Branch of two:   L4 (transparent CK low)  -> L5 (CK high)                -> Q1
* L1 samples D at the falling CK edge, L4 at the rising edge; L3 and L5 are both transparent on
* CK high, so Q0 and Q1 change together after each rising edge (Q1 = bit sampled at that edge,
* Q0 = bit sampled at the falling edge before it).
* Latch: the ulx_cml_latch circuit (two-level series-gated CML D latch), sizes as
* cells/ulx_cml_latch/params.tcl. Its clock input C is the base of the clock transistor that
* enables the data pair (QC1), CN the one that enables the hold pair (QC2).
* Substrate: every npn13G2 4th terminal and rppd body is sub! (passed to each latch as its pin SUB),
* tied to VEE by the cell's ptap1 ring.
.SUBCKT ulx_cml_demux2_latch VCC VEE VBIAS D DN C CN Q QN SUB
QD1 QN D  SD SUB npn13G2 Nx=1 le=0.9u we=0.07u
QD2 Q  DN SD SUB npn13G2 Nx=1 le=0.9u we=0.07u
QH1 QN Q  SH SUB npn13G2 Nx=1 le=0.9u we=0.07u
QH2 Q  QN SH SUB npn13G2 Nx=1 le=0.9u we=0.07u
QC1 SD C  T SUB npn13G2 Nx=1 le=0.9u we=0.07u
QC2 SH CN T SUB npn13G2 Nx=1 le=0.9u we=0.07u
QT  T VBIAS TE SUB npn13G2 Nx=1 le=0.9u we=0.07u
RL1 VCC Q SUB rppd w=2u l=0.89u
RL2 VCC QN SUB rppd w=2u l=0.89u
RE  TE VEE SUB rppd w=2u l=2.05u
.ENDS ulx_cml_demux2_latch

.SUBCKT ulx_cml_demux2 VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N
* branch of three
XL1 VCC VEE VBIAS D   DN   CK  CKN A1  A1N sub! ulx_cml_demux2_latch
XL2 VCC VEE VBIAS A1  A1N  CKN CK  A2  A2N sub! ulx_cml_demux2_latch
XL3 VCC VEE VBIAS A2  A2N  CK  CKN Q0  Q0N sub! ulx_cml_demux2_latch
* branch of two
XL4 VCC VEE VBIAS D   DN   CKN CK  B1  B1N sub! ulx_cml_demux2_latch
XL5 VCC VEE VBIAS B1  B1N  CK  CKN Q1  Q1N sub! ulx_cml_demux2_latch
RPTAP VEE sub! ptap1 A=134.4816p P=747.84u
.ENDS ulx_cml_demux2
