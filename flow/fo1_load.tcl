# Prints the library cell a buffer's outputs drive in the tree (params.tcl: set fo1_load {<cell> P N}),
# nothing for a cell that sets none. The Makefile builds that cell's extraction before the buffer's
# bench, which loads the buffer with it (bench/buf.tcl).
# Usage: tclsh flow/fo1_load.tcl cells/<cell>/params.tcl
# Exit 2 with a message on stderr when the params file cannot be read or names no library cell: the
# Makefile stops on it (an error taken for "no load" built the bench without its load's extraction).
proc die {m} { puts stderr "fo1_load: $m"; exit 2 }
if {[llength $argv] != 1} { die "usage: tclsh flow/fo1_load.tcl cells/<cell>/params.tcl" }
set pf [lindex $argv 0]
if {![file readable $pf]} { die "no params file $pf" }
set i [interp create]
if {[catch {$i eval [list source $pf]} err]} { die "$pf: $err" }
if {![$i eval {info exists fo1_load}]} exit
set ld [$i eval {set fo1_load}]
if {[catch {llength $ld} n] || $n < 3 || ![regexp {^ulx_\w+$} [lindex $ld 0]]} { die "$pf: fo1_load '$ld' is not {<library cell> <P pin> <N pin> ?<count>?}" }
set lc [lindex $ld 0]
# the load cell beside this one (CELLS_DIR), or in the repository's cells (bench/buf.tcl reads its params there)
set here [file join [file dirname [file dirname [file normalize $pf]]] $lc params.tcl]
set repo [file join [file dirname [file dirname [file normalize [info script]]]] cells $lc params.tcl]
if {![file readable $here] && ![file readable $repo]} { die "$pf: fo1_load names $lc, which is no library cell (no $here)" }
puts $lc
