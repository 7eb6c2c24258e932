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
# Without a usable kit every check would fail for that one reason, or pass where it only checks
# that something fails: the run stops at once, says "nokit" and what is missing, and fails.
source flow/kit_check.tcl
if {[llength [set missing [kitcheck::missing]]]} {
    puts "nokit: no usable IHP SG13G2 kit (PDK_ROOT=[kitcheck::pdk_root]): missing [join $missing {; }]"
    puts "no check was run"
    puts "0 passed, 1 failed"
    exit 1
}
file mkdir build/tests

# expect: pass | fail ; pattern: glob the output must contain (for fail, the reason)
proc check {name expect cmd {pattern ""}} {
    set log [check_log $name]
    set t0 [clock milliseconds]
    # pipefail: a command that crashes inside a pipeline (cmd | grep) fails the check
    set rc [catch {exec bash -o pipefail -c "$cmd" >& $log}]
    judge $name $expect $pattern $rc [expr {([clock milliseconds]-$t0)/1000.0}] $log
}
proc check_log {name} { return [file join build tests [regsub -all {[^A-Za-z0-9_.,:()+=-]} $name _].log] }

# Start cmd detached, its output to log and its exit code to log.rc when it ends (niced by nice).
proc spawn_check {cmd log {nice 0}} {
    file delete -force $log.rc
    exec env ULX_CMD=$cmd ULX_LOG=$log nice -n $nice bash -c {bash -o pipefail -c "$ULX_CMD" >& "$ULX_LOG"; echo $? > "$ULX_LOG.rc"} &
}
# The exit code of a spawned check once it has ended (consumed), "" while it runs.
proc spawned_rc {log} {
    if {!([file exists $log.rc] && [file size $log.rc] > 0)} { return "" }
    set fh [open $log.rc]; set rc [string trim [read $fh]]; close $fh
    file delete $log.rc
    return $rc
}

# Independent checks run side by side, at most JOBS (default: the cores this process may use) at a
# time; results print in the order given. specs: a list of {name expect cmd ?pattern?}.
# Only for checks that share no build outputs.
proc check_parallel {specs} {
    set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]
    set n [llength $specs]
    set running {}
    set next 0
    set done 0
    while {$done < $n} {
        while {$next < $n && [llength $running] < $jobs} {
            lassign [lindex $specs $next] name expect cmd
            set t0($next) [clock milliseconds]
            spawn_check $cmd [check_log $name]
            lappend running $next
            incr next
        }
        after 200
        foreach i $running {
            set r [spawned_rc [check_log [lindex $specs $i 0]]]
            if {$r ne ""} {
                set secs($i) [expr {([clock milliseconds]-$t0($i))/1000.0}]
                set rc($i) $r
                set running [lsearch -all -inline -not -exact $running $i]
                incr done
            }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $specs $i] name expect cmd pattern
        judge $name $expect $pattern [expr {$rc($i) != 0}] $secs($i) [check_log $name] ", in parallel"
    }
}

proc judge {name expect pattern rc secs log {note ""}} {
    set secs [format %.1f $secs]
    set fh [open $log]; set out [read $fh]; close $fh
    set ok [expr {($expect eq "pass") ? !$rc : $rc}]
    # a check that must fail names the message it must fail with: with no pattern any failure (a
    # crash, a missing tool or file) would count as the fault caught
    if {$expect eq "fail" && [string trim $pattern "* "] eq ""} {
        set ok 0
        append out "\n(a check expected to fail must name the message it fails with; this one names none)"
    } elseif {$expect ni {pass fail}} {
        set ok 0
        append out "\n(expected outcome '$expect' is neither pass nor fail)"
    }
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
        puts "PASS  $name  (${secs}s$note)"
    } else {
        incr ::failed
        lappend ::failures $name
        puts "FAIL  $name  (${secs}s$note, expected $expect) log: $log"
        puts [join [lrange [split [string trimright $out] \n] end-15 end] \n]
    }
}

# Long checks that mostly wait on one core can start at the beginning, niced, in the background, and
# fill the cores the serial suites (KLayout DRC/LVS, Magic, OpenROAD) leave idle; the suite that owns
# one judges it with check_bg (waiting for it). Nothing is skipped: a check that was not started early
# runs in the foreground when its suite asks for it. Keys and commands: tests/background.tcl.
array set ::bg {}
proc bg_start {key cmd {nice 19}} {
    if {[info exists ::bg($key,t0)]} return
    set ::bg($key,t0) [clock milliseconds]
    spawn_check $cmd [check_log "bg $key"] $nice
    puts "started in the background (nice $nice): $key"
}
proc check_bg {name expect key {pattern ""}} {
    if {![info exists ::bg_checks($key)]} { error "check_bg: no background command '$key' in tests/background.tcl" }
    set early [info exists ::bg($key,t0)]
    if {!$early} { bg_start $key [lindex $::bg_checks($key) 1] 0 }
    set log [check_log "bg $key"]
    set t0 [clock milliseconds]
    while {[set rc [spawned_rc $log]] eq ""} { after 500 }
    set waited [expr {([clock milliseconds]-$t0)/1000.0}]
    set ran [expr {([clock milliseconds]-$::bg($key,t0))/1000.0}]
    file copy -force $log [check_log $name]
    judge $name $expect $pattern [expr {$rc != 0}] $waited [check_log $name] \
        [format ", waited; %s %.1f s" [expr {$early ? "started early, ran" : "ran"}] $ran]
}

set fast [expr {[info exists ::env(FAST)] && $::env(FAST) ne "" && $::env(FAST) ne "0"}]
# FAST=1: the quick subset for iteration (bad input, slice, DRC, LVS, extraction); SUITE=<glob>: only
# the suite files that match (iteration on one part). Either is a subset, said so at the start and in
# the closing lines; .ci/run clears both, so CI runs every suite.
set all_suites [lsort [glob -nocomplain tests/suite/*.tcl]]
set suites {}
foreach f $all_suites {
    if {$fast && [file tail $f] ni {00_flow.tcl 20_cells.tcl}} continue
    if {[info exists ::env(SUITE)] && ![string match $::env(SUITE) [file tail $f]]} continue
    lappend suites $f
}
set subset ""
if {$fast} { append subset "FAST=$::env(FAST) " }
if {[info exists ::env(SUITE)]} { append subset "SUITE='$::env(SUITE)' " }
if {![llength $all_suites]} {
    puts "no suite file under tests/suite: nothing was checked"
    puts "0 passed, 1 failed"
    exit 1
}
if {![llength $suites]} {
    puts "${subset}selects no suite of [llength $all_suites] (tests/suite/*.tcl): nothing was checked"
    puts "0 passed, 1 failed"
    exit 1
}
if {$subset ne ""} { puts "a subset: ${subset}selects [llength $suites] of [llength $all_suites] suites; this is not the whole proof" }
# The library's cells, read by every suite: the slices, and the trees built of them (params.tcl
# cell_kind tree: layout, DRC, LVS, extraction, slice rules, abutment, kit XOR and damaged copies as
# any cell; no bench or views yet, each a row of reports/unmet.md that 40_sim and 70_views check).
source flow/cell_kind.tcl
set ::cells [lsort [lmap d [glob -type d cells/ulx_*] {file tail $d}]]
set ::trees [lmap c $::cells {expr {[ulx::is_tree cells/$c] ? $c : [continue]}}]
set ::slices [lmap c $::cells {expr {$c in $::trees ? [continue] : $c}}]
source tests/background.tcl
foreach f $suites {
    set t0 [clock milliseconds]
    puts "== [file tail $f]"
    # a suite that stops with a Tcl error (a missing file it reads, a typo) is a failed check, and
    # the others still run; its checks after the error did not run and are not counted
    if {[catch {source $f} err]} {
        incr ::failed
        lappend ::failures "suite [file tail $f] stopped"
        puts "FAIL  suite [file tail $f] stopped before its end: [lindex [split $err \n] 0]"
    }
    puts [format "== %s: %.1f s" [file tail $f] [expr {([clock milliseconds]-$t0)/1000.0}]]
}

# The one list of unmet figures, from this run's results (flow/unmet.tcl), printed at the end.
puts ""
if {[catch {exec tclsh flow/unmet.tcl -out build/unmet.md} list]} {
    puts "unmet figures: flow/unmet.tcl failed: $list"
    incr ::failed; lappend ::failures "the list of unmet figures"
} else {
    puts "== the list of unmet figures (reports/unmet.md, from this run's results)"
    puts $list
}
puts ""
if {[llength $::failures]} { puts "failed: [join $::failures {, }]" }
puts "kill count: $::twins_caught of $::twins_made twins caught"
puts [format "total: %.1f s" [expr {([clock milliseconds]-$::t_start)/1000.0}]]
if {$subset ne ""} { puts "a subset (${subset}): [llength $suites] of [llength $all_suites] suites ran" }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
