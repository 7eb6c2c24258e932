# DELIBERATE TEST DAMAGE: this script writes a garbled copy of a view, so that a test can prove the
# gate that reads it fails, naming the input, on a line it cannot parse. It reads <in> and writes a
# new file <out>; it never changes <in> or anything the product uses.
# Usage: tclsh tests/cases/gates/views/garble_after.tcl <in> <out> <regexp>
# <out> is <in> with the line of tests/cases/damage.tcl garble,
#   "@@ ulvex damaged input: this line is no part of the format @@",
# inserted after the first line that matches <regexp>. Why not damage.tcl garble itself: it puts the
# line after line 1, and a Liberty file of this library starts with a /* comment, in which any line
# is legal: the garbage must land where statements are read (say, in one cell's group).
lassign $argv in out re
proc die {m} { puts stderr "garble_after: $m"; exit 2 }
if {[llength $argv] != 3} { die "usage: tclsh tests/cases/gates/views/garble_after.tcl <in> <out> <regexp>" }
if {![file isfile $in]} { die "no input file $in" }
set fh [open $in]; fconfigure $fh -translation binary; set text [read $fh]; close $fh
set lines [split [string trimright $text \n] \n]
set i [lsearch -regexp $lines $re]
if {$i < 0} { die "no line of $in matches '$re'" }
set lines [linsert $lines [expr {$i+1}] {@@ ulvex damaged input: this line is no part of the format @@}]
file mkdir [file dirname $out]
set fh [open $out w]; fconfigure $fh -translation binary; puts -nonewline $fh "[join $lines \n]\n"; close $fh
puts "garble_after: $out: $in with a garbage line after line [expr {$i+1}] ('[lindex $lines $i]')"
