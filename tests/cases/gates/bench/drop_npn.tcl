# DELIBERATE TEST DAMAGE: writes a copy of a SPICE/CDL netlist without its npn13G2 device lines (and
# their continuation lines), so that a bench has no bipolar device to measure headroom on.
# It reads <in> and writes a new file <out>; it never changes <in> or anything the product uses.
# Usage: tclsh tests/cases/gates/bench/drop_npn.tcl <in> <out>
lassign $argv in out
if {[llength $argv] != 2 || ![file readable $in]} { puts stderr "drop_npn: usage: tclsh drop_npn.tcl <in> <out> (no input file '$in')"; exit 2 }
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set keep {}; set dropped 0; set skip 0
foreach l $lines {
    # a continuation line belongs to the device line before it
    if {[regexp {^\s*\+} $l]} { if {!$skip} { lappend keep $l }; continue }
    set skip [regexp -nocase {^\s*[xq]\S*\s.*\snpn13g2[lv]?(\s|$)} $l]
    if {$skip} { incr dropped; continue }
    lappend keep $l
}
if {!$dropped} { puts stderr "drop_npn: no npn13G2 device line in $in"; exit 2 }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh [join $keep \n]; close $fh
puts "drop_npn: $out: $in without its $dropped npn13G2 device lines"
