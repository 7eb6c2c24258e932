# ulx_ecl_latch design parameters (read by bench/run_cell.tcl and tests/bench).
set cell              ulx_ecl_latch
set bench_kind        latch
# The latches, each {prefix enable_pin}: <prefix>QH1/QH2 are its hold pair, <prefix>QC1 its data
# pair's clock transistor, driven by the enable pin (extracted drive-point names, flow/pex_clean.tcl).
# The characterisation holds each latch that holds in a static clock state in a stated stored state
# (bench/views_lib.tcl vx::hold_netfile).
set hold_latches      {{"" CK}}
set vee_v             -3.6     ;# VEE rail, shared with the CML cells (README: supply and headroom)
set stated_swing_mv   250
set tail_target_ma    2.0
set drive_swing_mv    300
set data_level_vbe    1        ;# D/DN come from emitter followers
set clock_level_vbe   2        ;# CK/CKN two Vbe below VCC
set output_level_vbe  1        ;# Q/QN are follower outputs
set rload_w_um        2.0
set rload_l_um        0.89
set rdegen_w_um       2.0
set rdegen_l_um       0.5      ;# ~100 ohm: 0.2 V at 2 mA (own VBIAS master; the CML master drops 0.6 V)
set nx {data 1 hold 1 clk 1 tail 1 follower 1 sink 1}
set rsink_w_um        1.0      ;# rppd RS1/RS2 in series with each sink collector (~1.2 kohm): sink Vce < BVCEO
set rsink_l_um        4.2
set rsinke_w_um       2.0      ;# rppd RS1E/RS2E sink degeneration (~200 ohm): sink current 1 mA off VBIAS (0.2 V)
set rsinke_l_um       1.28
set bvceo_exception_re {(^|[._])X?([A-Z0-9]+_)?Q[MS]?[DH][12]([.]|$)}   ;# data and hold pairs: off-state Vce = 2 Vbe (ECL levels, README); matches CDL (XQD1, XM.XQD1) and extracted (XM_QD1.X...) names
# the bench's mirror master (the ECL VBIAS generator) stays at the hand sizes when a cell is resized
set bias_nx           1
set bias_rdegen_l_um  0.5
