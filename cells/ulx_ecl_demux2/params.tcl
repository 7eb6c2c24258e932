# ulx_ecl_demux2 design parameters (read by bench/run_cell.tcl and tests/bench).
# The 1:2 cell is five ulx_ecl_latch bodies: it keeps the latch's sizes, levels, stated swing and
# BVCEO exception (the data and hold pairs, README: supply and headroom).
source [file join [file dirname [file dirname [file normalize [info script]]]] ulx_ecl_latch params.tcl]
set cell              ulx_ecl_demux2
set rload_l_um        1.01     ;# longer loads than the latch: swing margin sets this cell's rate (tools/draw/ecl_demux.tcl)
set bench_kind        demux2   ;# bench test set: latch | div2 | demux2
# The latches, each {prefix enable_pin}: <prefix>QH1/QH2 are its hold pair, <prefix>QC1 its data
# pair's clock transistor, driven by the enable pin (extracted drive-point names, flow/pex_clean.tcl).
# The characterisation holds each latch that holds in a static clock state in a stated stored state
# (bench/views_lib.tcl vx::hold_netfile).
set hold_latches      {{L1_ CK} {L2_ CKN} {L3_ CK} {L4_ CKN} {L5_ CK}}
# Rate search: the clock is bisected between -fmin and this (GHz; data rate = 2 x clock); the ECL
# divider's toggle rate (~114 GHz, 27 C typ) bounds the clock from above.
set rate_fmax_ghz     120
# Through pins (flow/abut.tcl): the clock tracks CK/CKN run edge to edge through all five bodies
# (tools/draw/ecl_demux.tcl), so a cell abutted on the right gets this cell's CK/CKN on its own.
set abut_through      {CK CKN}
# BVCEO exception, widened here to the clock pairs (QC1/QC2) of this cell only, and checked the same
# way (bench/avalanche.tcl: the model's avalanche current along every waveform, 5 uA limit):
# after the clock has stood still (DC; the synchroniser's clock-blocking AND stops it), the off clock
# transistor's collector sits at its DC level (the off pair's emitter at nA), and at the first
# crossing the tail node dips by about 0.1 V before that collector falls: Vce 1.408 V for about 10 ps
# at hbt_wcs -40 C, post-layout (1.364 V at every later edge). Its base is driven (the clock
# buffer), so the open-base BVCEO is not the mechanism; Vcb stays at 1.32 V, the data pairs' range.
# Tried and rejected: clock pair Nx 2 (1.433 V, and 14 % slower).
set bvceo_exception_re {(^|[._])X?([A-Z0-9]+_)?Q[MS]?[DHC][12]([.]|$)}
