# Test runner: each test is a command with an expected outcome; a negative twin must fail,
# and must fail for the stated reason (a pattern in its output), not for any reason.
# Closing line: "N passed, N failed".
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set ::passed 0
set ::failed 0
set ::failures {}
# kill count: a check named "... twin ..." that is expected to fail runs a damaged copy (a twin);
# caught = it failed, for its stated reason
set ::twins_made 0
set ::twins_caught 0
set ::t_start [clock milliseconds]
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
    if {$expect eq "fail" && [string match -nocase "*twin*" $name]} {
        incr ::twins_made
        if {$ok} { incr ::twins_caught }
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
    # ONLY=<glob>: run only the suite files whose name matches (for iteration; CI runs every suite)
    if {[info exists ::env(ONLY)] && ![string match $::env(ONLY) [file tail $f]]} continue
    set t0 [clock milliseconds]
    puts "== [file tail $f]"
    source $f
    puts [format "== %s: %.1f s" [file tail $f] [expr {([clock milliseconds]-$t0)/1000.0}]]
}

puts ""
if {[llength $::failures]} { puts "failed: [join $::failures {, }]" }
puts "kill count: $::twins_caught of $::twins_made twins caught"
puts [format "total: %.1f s" [expr {([clock milliseconds]-$::t_start)/1000.0}]]
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
