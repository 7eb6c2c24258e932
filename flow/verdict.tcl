# Prints the verdict recorded in a build JSON (so an up-to-date target still says what it found).
# Usage: tclsh flow/verdict.tcl drc|lvs|sim <file.json>
# Exit 0 only for a record that says the check passed: a DRC record with zero errors, an LVS record
# whose verdict is "match", a bench record with pass true. A missing or unreadable record, one that
# lacks a field the verdict needs, or any other verdict is a FAIL naming the file and the reason:
# a record that does not say "passed" never reads as a pass.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc verdict_fail {msg} { puts stderr $msg; exit 1 }

# The record as a dict, every key in keys present; fails naming the file otherwise.
proc verdict_record {kind file keys} {
    set K [string toupper $kind]
    if {![file isfile $file]} { verdict_fail "$K FAIL: no record $file (the check did not run, or did not finish)" }
    if {[catch {ulx::read_json $file} j] || [catch {dict size $j}]} {
        verdict_fail "$K FAIL: $file cannot be read as a JSON record: [lindex [split $j \n] 0]"
    }
    foreach k $keys {
        if {![dict exists $j $k]} { verdict_fail "$K FAIL: $file has no '$k' field" }
    }
    return $j
}

if {[llength $argv] != 2} { ulx::die "usage: tclsh flow/verdict.tcl drc|lvs|sim <file.json>" }
lassign $argv kind file
switch $kind {
    drc {
        set j [verdict_record drc $file {cell errors rules}]
        set n [dict get $j errors]
        if {![string is entier -strict $n] || $n < 0} {
            verdict_fail "DRC FAIL [dict get $j cell]: $file: error count '$n' is no count"
        }
        # a verdict with errors is a failure, whoever wrote it (flow/drc.tcl or flow/drc_batch.tcl)
        if {$n != 0} { verdict_fail "DRC FAIL [dict get $j cell]: $n errors: [dict get $j rules]" }
        puts "DRC PASS [dict get $j cell]: 0 errors"
    }
    lvs {
        set j [verdict_record lvs $file {cell verdict}]
        set v [dict get $j verdict]
        if {$v ne "match"} {
            set log [expr {[dict exists $j log] ? " (see [dict get $j log])" : ""}]
            verdict_fail "LVS FAIL [dict get $j cell]: netlists $v$log"
        }
        puts "LVS PASS [dict get $j cell]: netlists match"
    }
    sim {
        set j [verdict_record sim $file {cell pass}]
        set p [dict get $j pass]
        if {![string is boolean -strict $p]} { verdict_fail "run_cell: FAIL [dict get $j cell]: $file: pass '$p' is no verdict" }
        if {!$p} { verdict_fail "run_cell: FAIL [dict get $j cell]" }
        puts "run_cell: PASS [dict get $j cell]"
    }
    default { ulx::die "verdict: unknown kind '$kind' (drc, lvs, sim)" }
}
