// ulx_ecl_div2 -- behavioural model, written by flow/verilog.tcl from lib/ulvex_*.lib (do not edit).
// Every logic signal is a differential pair (P, N); see the pair decoding below.
// Path delays (ps) are the Liberty arcs at input slew 5 ps and load 2 fF per output pin,
// (min:typ:max) = (hbt_typ -40 C : hbt_typ 27 C : hbt_wcs 125 C), measured at the differential
// zero crossings; select with iverilog -gspecify -Tmin|-Ttyp|-Tmax.
`timescale 1ps/10fs
`celldefine
module ulx_ecl_div2 (
`ifdef USE_POWER_PINS
    inout VCC,
    inout VEE,
    input VBIAS,
`endif
    input CK,
    input CKN,
    output Q,
    output QN
);
  // a pair takes the value of its P side when the two sides are complementary, is X when a side
  // is X or Z, and keeps its value while both sides are equal (between the P and the N edge)
  reg ck;
  always @(CK or CKN)
    if (CK === ~CKN) ck = CK;
    else if ((CK ^ CKN) === 1'bx) ck = 1'bx;
  reg notifier;
  // no reset: the power-up state is either; a test bench sets it (dut.<reg>)
  // a clock edge counts only from a known level (X -> 1 is no rising edge: the register goes X)
  reg ck_was;
  always @(ck) ck_was <= ck;
  reg iq;
  always @(negedge ck) iq <= (ck_was === 1'b1) ? ~iq : 1'bx;
  always @(ck) if (ck !== 1'b0 && ck !== 1'b1) iq <= 1'bx;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  not (QN, iq);
  specify
    (CK, CKN *> Q) = (7.49:8.07:10.07, 8.58:9.13:11.16);
    (CK, CKN *> QN) = (8.58:9.13:11.16, 7.49:8.07:10.07);
  endspecify
endmodule
`endcelldefine
