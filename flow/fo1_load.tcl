# Prints the library cell a buffer's outputs drive in the tree (params.tcl: set fo1_load {<cell> P N}),
# nothing for a cell that sets none. The Makefile builds that cell's extraction before the buffer's
# bench, which loads the buffer with it (bench/buf.tcl).
# Usage: tclsh flow/fo1_load.tcl cells/<cell>/params.tcl
set i [interp create]
if {[catch {$i eval [list source [lindex $argv 0]]} err]} { puts stderr "fo1_load: $err"; exit 2 }
if {[$i eval {info exists fo1_load}]} { puts [lindex [$i eval {set fo1_load}] 0] }
