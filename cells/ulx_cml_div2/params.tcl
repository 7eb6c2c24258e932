# ulx_cml_div2 design parameters (read by bench/run_cell.tcl and tests/bench).
# The divider is two ulx_cml_latch bodies: it keeps the latch's sizes and stated swing.
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_cml_latch params.tcl]
set cell              ulx_cml_div2
set bench_kind        div2     ;# bench test set: latch | div2
