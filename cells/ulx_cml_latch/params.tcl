# ulx_cml_latch design parameters (read by bench/run_cell.tcl and tests/bench).
# Resistor lengths come from bench/size_rppd.tcl (simulated rppd R vs l at w, res_typ, 27 C).
set cell              ulx_cml_latch
set bench_kind        latch    ;# bench test set: latch | div2
# The latches, each {prefix enable_pin}: <prefix>QH1/QH2 are its hold pair, <prefix>QC1 its data
# pair's clock transistor, driven by the enable pin (extracted drive-point names, flow/pex_clean.tcl).
# The characterisation holds each latch that holds in a static clock state in a stated stored state
# (bench/views_lib.tcl vx::hold_netfile).
set hold_latches      {{"" CK}}
set vee_v             -3.6     ;# VEE rail (VCC = 0 V), shared with the ECL cells (README: supply and headroom)
set stated_swing_mv   250      ;# single-ended output swing guaranteed at -40..125 C, typ+wcs
set tail_target_ma    2.0      ;# tail current per latch (mirror reference current in the bench)
set drive_swing_mv    300      ;# single-ended stimulus swing for data/clock (a nominal ULX gate output)
set rload_w_um        2.0      ;# rppd load resistors RL* (VCC to Q/QN)
set rload_l_um        0.89     ;#   -> ~150 ohm
set rdegen_w_um       2.0      ;# rppd tail degeneration RE* (tail emitter to VEE), also in the bench master
set rdegen_l_um       2.05     ;#   -> ~300 ohm
# Nx (emitters of 0.07 x 0.9 um) per device role
set nx {data 1 hold 1 clk 1 tail 1}
