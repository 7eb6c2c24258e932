* ulx_demux4 -- 1:4 DEMUX tree of two ECL stages (HAND-WRITTEN schematic, not from layout)
* The paper's tree (section 2.1 "Circuit architecture") to depth 2: ECL latches in the first two
* stages. Stage 1 is one ulx_ecl_demux2 (S1), stage 2 two (S2A on S1's Q0 pair, S2B on its Q1 pair).
* Pins: VCC (0 V)  VEE (-3.6 V)  VBIAS (the ECL family's tail and sink mirror base, one master)
*       D DN      data, rate R, one Vbe below VCC (the ECL data level)
*       CK CKN    half-rate clock R/2 at the ECL clock level (two Vbe below VCC); S1 samples D on
*                 both of its edges
*       Q0..Q3 with Q0N..Q3N   four outputs, R/4 each, one Vbe below VCC: Q0 = S2A.Q0, Q1 = S2B.Q0,
*                 Q2 = S2A.Q1, Q3 = S2B.Q1 (the bits of each group of four in arrival order)
*       CKO CKON  the stage-2 clock R/4 at the ECL clock level (the clock the outputs change on)
* Divider chain: DIV (ulx_ecl_div2) takes CK/CKN, as S1 does, and makes R/4; LS (ulx_ecl_lshift_2)
* shifts it one Vbe down to the ECL clock level for S2A and S2B (its drive: two demux2 clock pairs).
* Each slice below is the cell's own hand schematic, included unchanged, and placed by position in
* its declared pin order:
*   ulx_ecl_demux2   VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N
*   ulx_ecl_div2     VCC VEE VBIAS CK CKN Q QN
*   ulx_ecl_lshift_2 VCC VEE VBIAS D DN Q QN
* Substrate: sub! in every slice (every npn13G2 4th terminal, rppd body and ptap1), one substrate
* under the tree tied to VEE by every slice's ptap1 ring.
.GLOBAL sub!
.INCLUDE ../ulx_ecl_demux2/ulx_ecl_demux2.cdl
.INCLUDE ../ulx_ecl_div2/ulx_ecl_div2.cdl
.INCLUDE ../ulx_ecl_lshift_2/ulx_ecl_lshift_2.cdl
.SUBCKT ulx_demux4 VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N Q2 Q2N Q3 Q3N CKO CKON
XS1  VCC VEE VBIAS D   DN   CK   CKN  A0  A0N  A1  A1N  ulx_ecl_demux2
XDIV VCC VEE VBIAS CK  CKN  DQ   DQN                    ulx_ecl_div2
XLS  VCC VEE VBIAS DQ  DQN  CKO  CKON                   ulx_ecl_lshift_2
XS2A VCC VEE VBIAS A0  A0N  CKO  CKON Q0   Q0N  Q2  Q2N ulx_ecl_demux2
XS2B VCC VEE VBIAS A1  A1N  CKO  CKON Q1   Q1N  Q3  Q3N ulx_ecl_demux2
.ENDS ulx_demux4
