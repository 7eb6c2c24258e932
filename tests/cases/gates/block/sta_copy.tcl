# Runs the block's STA (block/sta.tcl) on a copy made by damaged_copy.tcl, as block/run.tcl runs it on
# build/block: the Verilog, SDC and SPEF of <dir>, the Liberty <dir>/lib/*.lib (none there: an empty
# list, as run.tcl passes when lib/ has none), sta.rpt and sta.json into <dir>. Exits with OpenSTA's status.
# Usage: tclsh tests/cases/gates/block/sta_copy.tcl <dir>
set root [file dirname [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]]
if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} { puts stderr "sta_copy: usage: sta_copy.tcl <dir>"; exit 2 }
set dir [file normalize [lindex $argv 0]]
set libs [lsort [glob -nocomplain [file join $dir lib *.lib]]]
exit [catch {exec env ULX_BLOCK_DIR=$dir ULX_STA_OUT=$dir ULX_LIBS=$libs sta -no_init -no_splash -exit \
    [file join $root block sta.tcl] >@ stdout 2>@ stderr}]
