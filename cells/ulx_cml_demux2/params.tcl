# ulx_cml_demux2 design parameters (read by bench/run_cell.tcl and tests/bench).
# The 1:2 cell is five ulx_cml_latch bodies: it keeps the latch's sizes and stated swing.
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_cml_latch params.tcl]
set cell              ulx_cml_demux2
set bench_kind        demux2   ;# bench test set: latch | div2 | demux2
