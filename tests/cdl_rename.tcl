# Writes a copy of a CDL with net names exchanged word by word (for the control of a label-swap twin:
# the swapped layout must match the hand schematic renamed the same way, and nothing else).
# Usage: tclsh tests/cdl_rename.tcl <in.cdl> <out.cdl> A B ?C D ...?   (A<->B, C<->D)
lassign $argv in out
set pairs [lrange $argv 2 end]
if {![file exists $in] || [llength $pairs] == 0 || [llength $pairs] % 2} {
    puts stderr "usage: tclsh tests/cdl_rename.tcl <in.cdl> <out.cdl> A B ?C D ...?"; exit 2
}
set map {}
foreach {a b} $pairs { dict set map $a $b; dict set map $b $a }
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set n 0
set res {}
foreach l $lines {
    if {[string index $l 0] eq "*"} { lappend res $l; continue }
    set w [lmap t [split $l " "] { if {[dict exists $map $t]} { incr n; dict get $map $t } else { set t } }]
    lappend res [join $w " "]
}
if {$n == 0} { puts stderr "error: none of [dict keys $map] in $in"; exit 2 }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
puts "cdl_rename: $n names exchanged -> $out"
