# ulx_ecl_lshift_1 design parameters (read by bench/run_cell.tcl and the views)
set cell              ulx_ecl_lshift_1
set bench_kind        buf
set vee_v             -3.6
set stated_swing_mv   250
set tail_target_ma    2.0      ;# the ECL VBIAS master's reference current
set drive_swing_mv    300
set data_level_vbe    1        ;# D/DN: an ECL output, one Vbe below VCC
set clock_level_vbe   2        ;# (no clock) kept for the bench's level reference
set output_level_vbe  2        ;# Q/QN: two Vbe below VCC, an ECL clock input's level
set rdegen_w_um       2.0      ;# the ECL VBIAS master's degeneration
set rdegen_l_um       0.5
set nx {follower 2 sink 1 diode 2}  ;# followers at 1 mA per emitter: the edge current into a fan-out stays under ICMAX
set bias_nx           1
set bias_rdegen_l_um  0.5
set sink_ma           2.0
set rsink_w_um        2.0      ;# rppd RS1/RS2 in series with each sink collector: ~0.6 V at sink_ma
set rsink_l_um        2.05
set rsinke_w_um       2.0      ;# rppd RS1E/RS2E sink degeneration: sink_ma off the 2 mA master
set rsinke_l_um       0.5
# what its outputs drive in the tree (the fan-out-of-one load of bench/buf.tcl): the clock pair of
# the next divider of a divider chain (bench/chain.tcl)
set fo1_load          {ulx_ecl_div2 CK CKN 1}
# the inner-node twin (tests/make_twin.tcl innercut): the metal2 bar VCF that joins both follower
# collectors to the diode's emitter
set twin_innercut     {metal2 22.25 22.85 5.0}
