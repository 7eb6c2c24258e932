# tclsh tests/lib_cell_cmp.tcl <a.lib> <b.lib> <cell>
# One cell's group (pins, timing, power, area) in two Liberty files, compared after parsing: prints
# "CELL SAME" or "CELL <cell> differs" (exit 1). For a rebuild of one cell, whose file holds only
# that cell, against a library of all of them. A file that is missing, does not parse (a line the
# reader cannot read, a file cut short) or lacks the cell is an error naming it (exit 2), never a
# comparison of what could be read.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libparse.tcl]
if {[llength $argv] != 3} { puts stderr "usage: lib_cell_cmp.tcl a.lib b.lib cell"; exit 2 }
lassign $argv a b cell
foreach f [list $a $b] {
    # lib::read's errors name the file
    if {[catch {lib::read $f} L]} { puts stderr "error: $L"; exit 2 }
    if {[catch {lib::cell $L $cell} g]} { puts stderr "error: $f: $g"; exit 2 }
    lappend groups $g
}
if {[lindex $groups 0] eq [lindex $groups 1]} { puts "CELL SAME"; exit 0 }
puts "CELL $cell differs between $a and $b"
exit 1
