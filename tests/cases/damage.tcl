# DELIBERATE TEST DAMAGE: this script writes a broken copy of a gate's input file, so that a test can
# prove the gate fails, naming the input, on an input it cannot judge. It reads <in> and writes a new
# file <out>; it never changes <in> or anything the product uses.
# Usage: tclsh tests/cases/damage.tcl <how> <in> <out>
#   cut     the first half of <in>'s lines only (at least one line is dropped): a file cut short, as a
#           writer killed half way leaves it
#   garble  <in> with one line inserted after its first line that no reader of this project parses:
#           "@@ ulvex damaged input: this line is no part of the format @@"
#   empty   an empty file
# A test that needs the input removed points the gate at a path that does not exist (no script needed).
lassign $argv how in out
proc die {m} { puts stderr "damage: $m"; exit 2 }
if {[llength $argv] != 3} { die "usage: tclsh tests/cases/damage.tcl cut|garble|empty <in> <out>" }
if {$how ni {cut garble empty}} { die "unknown damage '$how' (cut, garble, empty)" }
if {![file readable $in] || [file isdirectory $in]} { die "no input file $in" }
set fh [open $in]; fconfigure $fh -translation binary; set text [read $fh]; close $fh
set lines [split [string trimright $text \n] \n]
set n [llength $lines]
switch $how {
    cut {
        if {$n < 2} { die "$in has $n line(s): nothing to cut" }
        set keep [expr {$n / 2}]
        set res "[join [lrange $lines 0 [expr {$keep - 1}]] \n]\n"
        set what "cut to $keep of $n lines"
    }
    garble {
        set res "[join [linsert $lines 1 {@@ ulvex damaged input: this line is no part of the format @@}] \n]\n"
        set what "a garbage line after line 1 of $n"
    }
    empty {
        set res ""
        set what "empty"
    }
}
file mkdir [file dirname $out]
set fh [open $out w]; fconfigure $fh -translation binary; puts -nonewline $fh $res; close $fh
puts "damage: $out: $in $what"
