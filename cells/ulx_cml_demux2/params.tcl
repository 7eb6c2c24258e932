# ulx_cml_demux2 design parameters (read by bench/run_cell.tcl and tests/bench).
# The 1:2 cell is five ulx_cml_latch bodies: it keeps the latch's sizes and stated swing.
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_cml_latch params.tcl]
set cell              ulx_cml_demux2
set bench_kind        demux2   ;# bench test set: latch | div2 | demux2
# The latches, each {prefix enable_pin}: <prefix>QH1/QH2 are its hold pair, <prefix>QC1 its data
# pair's clock transistor, driven by the enable pin (extracted drive-point names, flow/pex_clean.tcl).
# The characterisation holds each latch that holds in a static clock state in a stated stored state
# (bench/views_lib.tcl vx::hold_netfile).
set hold_latches      {{L1_ CK} {L2_ CKN} {L3_ CK} {L4_ CKN} {L5_ CK}}
# Rate search: the clock is bisected between -fmin and this (GHz; data rate = 2 x clock). Each latch
# has half a clock period to settle, as in the divider, whose toggle rate (~93 GHz, 27 C typ) bounds
# the clock from above; a step above it only costs simulation time.
set rate_fmax_ghz     100
# Through pins (flow/abut.tcl): the clock tracks CK/CKN run edge to edge through all five bodies
# (tools/draw/demux.tcl), so a cell abutted on the right gets this cell's CK/CKN on its own.
set abut_through      {CK CKN}
