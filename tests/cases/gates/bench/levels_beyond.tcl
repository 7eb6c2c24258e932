# DELIBERATE TEST DAMAGE: writes a copy of a levels file (reports/levels.csv) with its `beyond`
# column changed, so that a test can prove bench/levels.tcl -verify refuses the record. It reads <in>
# and writes a new file <out>; it never changes <in> or anything the product uses.
# Usage: tclsh tests/cases/gates/bench/levels_beyond.tcl <how> <in.csv> <out.csv> <cell>
#   nosim_as_fail  every input row of <cell> whose value beyond the window is a run ngspice cannot
#                  finish (beyond = nosim) says instead that it failed the judge (beyond = fail): a
#                  crash counted as a failure, the bug of issue 25, written into the record
#   unknown_word   the first input row of <cell> with a value beyond holds the word
#                  "ulvex_damaged" in its beyond column, which is neither fail nor nosim
# Columns are found by the header's names; a file with nothing to change is an error (a test on it
# would prove nothing).
lassign $argv how in out cell
proc die {m} { puts stderr "levels_beyond: $m"; exit 2 }
if {[llength $argv] != 4} { die "usage: tclsh tests/cases/gates/bench/levels_beyond.tcl nosim_as_fail|unknown_word <in.csv> <out.csv> <cell>" }
if {$how ni {nosim_as_fail unknown_word}} { die "unknown damage '$how' (nosim_as_fail, unknown_word)" }
if {![file readable $in] || [file isdirectory $in]} { die "no input file $in" }
set fh [open $in]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
set hdr [split [lindex $lines 0] ,]
foreach k {cell dir fail beyond} { set col($k) [lsearch -exact $hdr $k]; if {$col($k) < 0} { die "$in: no column '$k' in its header" } }
set n 0
set res [list [lindex $lines 0]]
foreach l [lrange $lines 1 end] {
    set f [split $l ,]
    if {[lindex $f $col(cell)] eq $cell && [lindex $f $col(dir)] eq "in" && [lindex $f $col(fail)] ne ""} {
        if {$how eq "nosim_as_fail" && [lindex $f $col(beyond)] eq "nosim"} { lset f $col(beyond) fail; incr n }
        if {$how eq "unknown_word" && $n == 0} { lset f $col(beyond) ulvex_damaged; incr n }
    }
    lappend res [join $f ,]
}
if {$n == 0} { die "$how: no row of $cell to change in $in" }
file mkdir [file dirname $out]
set fh [open $out w]; puts $fh [join $res \n]; close $fh
puts "levels_beyond $how: $out ($n rows of $cell)"
