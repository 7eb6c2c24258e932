# ulx_ecl_lshift_4 design parameters (read by bench/run_cell.tcl and the views).
# Four times ulx_ecl_lshift_1: every device at four times the emitter count or width, so every current
# density is the same; the levels, swing and bias master are drive 1's.
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_ecl_lshift_1 params.tcl]
set cell              ulx_ecl_lshift_4
set nx {follower 8 sink 4 diode 8}  ;# followers at 1 mA per emitter: the edge current into a fan-out stays under ICMAX
set sink_ma           8.0
set rsink_w_um        8.0      ;# rppd RS1/RS2 in series with each sink collector: ~0.6 V at sink_ma
set rsinke_w_um       8.0      ;# rppd RS1E/RS2E sink degeneration: sink_ma off the 2 mA master
# what its outputs drive in the tree (the fan-out-of-one load of bench/buf.tcl): the clock pairs of
# the four ECL demux2 cells of a tree's third stage (a 1:8 tree's quarter-rate ECL stage)
set fo1_load          {ulx_ecl_demux2 CK CKN 4}
# the inner-node twin (tests/make_twin.tcl innercut): the metal2 bar VCF that joins both follower
# collectors to the diode's emitter
set twin_innercut     {metal2 22.05 23.05 5.0}
