// ulx_ecl_lshift_4 -- behavioural model, written by flow/verilog.tcl from lib/ulvex_*.lib (do not edit).
// Every logic signal is a differential pair (P, N); see the pair decoding below.
// Path delays (ps) are the Liberty arcs at input slew 5 ps and load 2 fF per output pin,
// (min:typ:max) = (hbt_typ -40 C : hbt_typ 27 C : hbt_wcs 125 C), measured at the differential
// zero crossings; select with iverilog -gspecify -Tmin|-Ttyp|-Tmax.
`timescale 1ps/10fs
`celldefine
module ulx_ecl_lshift_4 (
`ifdef USE_POWER_PINS
    inout VCC,
    inout VEE,
    input VBIAS,
`endif
    input D,
    input DN,
    output Q,
    output QN
);
  // a pair takes the value of its P side when the two sides are complementary, is X when a side
  // is X or Z, and keeps its value while both sides are equal (between the P and the N edge)
  reg d;
  always @(D or DN)
    if (D === ~DN) d = D;
    else if ((D ^ DN) === 1'bx) d = 1'bx;
  reg notifier;
  // no state: Q follows the input pair
  buf (Q, d);
  not (QN, d);
  specify
    (D, DN *> Q) = (1.06:1.12:1.37, 1.16:1.22:1.48);
    (D, DN *> QN) = (1.16:1.22:1.48, 1.06:1.12:1.37);
  endspecify
endmodule
`endcelldefine
