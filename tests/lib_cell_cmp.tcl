# tclsh tests/lib_cell_cmp.tcl <a.lib> <b.lib> <cell>
# One cell's group (pins, timing, power, area) in two Liberty files, compared after parsing: prints
# "CELL SAME" or "CELL <cell> differs" (exit 1). For a rebuild of one cell, whose file holds only
# that cell, against a library of all of them.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libparse.tcl]
lassign $argv a b cell
if {$cell eq ""} { puts stderr "usage: lib_cell_cmp.tcl a.lib b.lib cell"; exit 2 }
foreach f [list $a $b] {
    if {[catch {lib::cell [lib::read $f] $cell} g]} { puts stderr "error: $f: $g"; exit 2 }
    lappend groups $g
}
if {[lindex $groups 0] eq [lindex $groups 1]} { puts "CELL SAME"; exit 0 }
puts "CELL $cell differs between $a and $b"
exit 1
