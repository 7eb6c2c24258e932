# ulx_ecl_latch design parameters (read by bench/run_cell.tcl and tests/bench).
set cell              ulx_ecl_latch
set bench_kind        latch
set vee_v             -4.0     ;# ECL rail (own VEE, see README: supply and headroom)
set stated_swing_mv   250
set tail_target_ma    2.0
set drive_swing_mv    300
set data_level_vbe    1        ;# D/DN come from emitter followers
set clock_level_vbe   2        ;# CK/CKN two Vbe below VCC
set output_level_vbe  1        ;# Q/QN are follower outputs
set rload_w_um        2.0
set rload_l_um        0.89
set rdegen_w_um       2.0
set rdegen_l_um       2.05
set nx {data 1 hold 1 clk 1 tail 1 follower 1 sink 1}
set rsink_w_um        1.0      ;# rppd RS1/RS2 in series with each sink collector (~1.2 kohm): sink Vce < BVCEO
set rsink_l_um        4.2
set rsinke_w_um       2.0      ;# rppd RS1E/RS2E sink degeneration (~600 ohm): sink current 1 mA off VBIAS
set rsinke_l_um       4.37
