# ulx_ecl_div2 design parameters (read by bench/run_cell.tcl and tests/bench).
# The divider is two ulx_ecl_latch bodies: it keeps the latch's sizes, levels and stated swing.
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_ecl_latch params.tcl]
set cell              ulx_ecl_div2
set bench_kind        div2     ;# bench test set: latch | div2 | demux2
# The latches, each {prefix enable_pin}: <prefix>QH1/QH2 are its hold pair, <prefix>QC1 its data
# pair's clock transistor, driven by the enable pin (extracted drive-point names, flow/pex_clean.tcl).
# The characterisation holds each latch that holds in a static clock state in a stated stored state
# (bench/views_lib.tcl vx::hold_netfile).
set hold_latches      {{M_ CK} {S_ CKN}}
# >>> sizing loop (loop/size.tcl, eval 2 of ulx_ecl_div2_sizing.csv): sizes of the resized groups
# the bench's tail mirror master (the library bias generator) stays at the hand-sized values:
if {![info exists bias_nx]} { set bias_nx 1 }
if {![info exists bias_rdegen_l_um]} { set bias_rdegen_l_um 0.5 }
dict set nx tail 2
set rdegen_l_um 0.5
set rload_l_um 0.89
set rsinke_l_um 1.36
dict set nx follower 1
# <<< sizing loop
