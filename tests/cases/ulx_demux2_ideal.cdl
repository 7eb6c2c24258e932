* ulx_demux2_ideal -- a 1:2 DEMUX of five ulx_cml_latch bodies (ideal wires), after Fig. 3 of the
* paper: latches clocked on both edges, one branch of three and one of two, both outputs updated on
* the same clock edge. Written for the view benches only (bench_kind demux2 before the layout cells
* exist); run by tests/cases/demux2_views.sh with cells/ulx_cml_latch/ulx_cml_latch.cdl prepended.
*   branch 0: LA1 (transparent CK high) -> LA2 (CK low) -> LA3 (CK high) -> Q0/Q0N
*             D sampled on the falling edge, out on the next rising edge
*   branch 1: LB1 (transparent CK low) -> LB2 (CK high) -> Q1/Q1N
*             D sampled on the rising edge, out on that rising edge
.SUBCKT ulx_demux2_ideal VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N
XLA1 VCC VEE VBIAS D DN CK CKN A1 A1N ulx_cml_latch
XLA2 VCC VEE VBIAS A1 A1N CKN CK A2 A2N ulx_cml_latch
XLA3 VCC VEE VBIAS A2 A2N CK CKN Q0 Q0N ulx_cml_latch
XLB1 VCC VEE VBIAS D DN CKN CK B1 B1N ulx_cml_latch
XLB2 VCC VEE VBIAS B1 B1N CK CKN Q1 Q1N ulx_cml_latch
.ENDS ulx_demux2_ideal
