# ulx_ecl_div2 design parameters (read by bench/run_cell.tcl and tests/bench).
# The divider is two ulx_ecl_latch bodies: it keeps the latch's sizes, levels and stated swing.
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_ecl_latch params.tcl]
set cell              ulx_ecl_div2
set bench_kind        div2     ;# bench test set: latch | div2 | demux2
