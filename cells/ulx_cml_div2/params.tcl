# ulx_cml_div2 design parameters (read by bench/run_cell.tcl and tests/bench).
# The divider is two ulx_cml_latch bodies: it keeps the latch's sizes and stated swing.
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_cml_latch params.tcl]
set cell              ulx_cml_div2
set bench_kind        div2     ;# bench test set: latch | div2
# The latches, each {prefix enable_pin}: <prefix>QH1/QH2 are its hold pair, <prefix>QC1 its data
# pair's clock transistor, driven by the enable pin (extracted drive-point names, flow/pex_clean.tcl).
# The characterisation holds each latch that holds in a static clock state in a stated stored state
# (bench/views_lib.tcl vx::hold_netfile).
set hold_latches      {{M_ CK} {S_ CKN}}
# >>> sizing loop (loop/size.tcl, eval 9 of ulx_cml_div2_sizing.csv): sizes of the resized groups
# the bench's tail mirror master (the library bias generator) stays at the hand-sized values:
if {![info exists bias_nx]} { set bias_nx 1 }
if {![info exists bias_rdegen_l_um]} { set bias_rdegen_l_um 2.05 }
dict set nx data 1
dict set nx hold 1
dict set nx clk 1
dict set nx tail 2
set rdegen_l_um 2
set rload_l_um 0.92
# <<< sizing loop
