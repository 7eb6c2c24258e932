# Test runner: each test is a command with an expected outcome; a negative twin must fail,
# and must fail for the stated reason (a pattern in its output), not for any reason.
# Closing line: "N passed, N failed".
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set ::passed 0
set ::failed 0
set ::failures {}
file mkdir build/tests

# expect: pass | fail ; pattern: glob the output must contain (for fail, the reason)
proc check {name expect cmd {pattern ""}} {
    set log [file join build tests [string map {/ _ " " _} $name].log]
    set t0 [clock milliseconds]
    set rc [catch {exec bash -c "$cmd" >& $log}]
    set secs [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    set fh [open $log]; set out [read $fh]; close $fh
    set ok [expr {($expect eq "pass") ? !$rc : $rc}]
    if {$ok && $pattern ne "" && ![string match -nocase "*$pattern*" $out]} {
        set ok 0
        append out "\n(expected output to contain: $pattern)"
    }
    if {$ok} {
        incr ::passed
        puts "PASS  $name  (${secs}s)"
    } else {
        incr ::failed
        lappend ::failures $name
        puts "FAIL  $name  (${secs}s, expected $expect) log: $log"
        puts [join [lrange [split [string trimright $out] \n] end-15 end] \n]
    }
}

set fast [expr {[info exists ::env(FAST)] && $::env(FAST)}]
# FAST=1: the quick subset for iteration (bad input, slice, DRC, LVS, extraction); CI runs every suite.
foreach f [lsort [glob -nocomplain tests/suite/*.tcl]] {
    if {$fast && [file tail $f] ni {00_flow.tcl 20_cells.tcl}} continue
    # SUITE=<glob>: only the suite files that match (iteration on one part)
    if {[info exists ::env(SUITE)] && ![string match $::env(SUITE) [file tail $f]]} continue
    source $f
}

puts ""
if {[llength $::failures]} { puts "failed: [join $::failures {, }]" }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
