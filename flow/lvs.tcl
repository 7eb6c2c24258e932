# Runs the kit's KLayout LVS (run_lvs.py --run_mode=deep) of one GDS against a hand-written CDL.
# Usage: tclsh flow/lvs.tcl -gds F -top CELL -cdl F -out build/<cell>/lvs.json
# Exit 0 only when the deck reports that the netlists match.
source [file join [file dirname [file normalize [info script]]] common.tcl]

array set opt {-gds "" -top "" -cdl "" -out ""}
array set opt $argv
foreach k {-gds -top -cdl -out} { if {$opt($k) eq ""} { ulx::die "lvs: missing $k" } }
foreach k {-gds -cdl} { if {![file exists $opt($k)]} { ulx::die "lvs: no file at $opt($k)" } }

set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
ulx::require_deck $deck
set rundir [file join [file dirname [file normalize $opt(-out)]] lvs_run_[file rootname [file tail $opt(-out)]]]
file delete -force $rundir
file mkdir $rundir
# A tree's CDL places the slices' hand CDLs (.INCLUDE) under one substrate (.GLOBAL sub!): the deck
# gets a copy with the includes inlined and sub! passed as a pin of each slice (flow/cdl_tree.tcl,
# why); any other CDL goes to the deck as it is.
set schem [file normalize $opt(-cdl)]
set fh [open $schem]; set t [read $fh]; close $fh
if {[regexp -nocase -line {^\s*\.(include|global)\s} $t]} {
    source [file join $ulx::root flow cdl_tree.tcl]
    if {[catch {cdl::explicit_substrate [cdl::inline $schem] $opt(-top)} t]} { ulx::die "lvs: $opt(-cdl): $t" }
    set schem [file join $rundir $opt(-top).resolved.cdl]
    set fh [open $schem w]; puts $fh "* $opt(-cdl) as the kit's LVS reads it (flow/lvs.tcl, flow/cdl_tree.tcl)\n$t"; close $fh
}
set t0 [clock milliseconds]
set rc [catch {exec $ulx::python $deck --layout=[file normalize $opt(-gds)] --netlist=$schem \
        --topcell=$opt(-top) --run_dir=$rundir --run_mode=deep >& [file join $rundir run.log]} err eopts]
set status [expr {$rc ? [ulx::exit_status $eopts $err] : 0}]
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
set log ""
if {[file readable [file join $rundir run.log]]} { set fh [open [file join $rundir run.log]]; set log [read $fh]; close $fh }
# match: the comparer said so, nothing said otherwise, and the deck ended with status 0 and its own
# summary of a pass; mismatch: the comparer said the netlists differ; anything else (a crash, a
# netlist the deck could not read, a run cut short) is an error, never a verdict about the netlists
set said_match [string match "*Congratulations! Netlists match.*" $log]
set said_differ [string match "*Netlists don't match*" $log]
# KLayout's SPICE reader skips a line it cannot parse with only a warning, so a CDL with a garbled
# line would still "match" on what was left of it: a skipped line of the schematic is an error
set ignored [regexp -all -inline -line {^.*Line ignored in .*$} $log]
if {[llength $ignored]} {
    set verdict error
} elseif {$said_match && !$said_differ && $status eq "0" && [string match "*Comparison mode: PASS*" $log]} {
    set verdict match
} elseif {$said_differ && !$said_match} {
    set verdict mismatch
} else {
    set verdict error
}
ulx::write_json $opt(-out) [dict create cell $opt(-top) verdict $verdict status $status seconds $secs log [file join $rundir run.log]]
if {$verdict ne "match"} {
    puts stderr "LVS FAIL $opt(-top): $verdict, run_lvs.py status $status (see $rundir/run.log)"
    foreach l $ignored { puts stderr "  the deck skipped a line it could not read: [string trim $l]" }
    if {$verdict eq "error"} {
        set errs [regexp -all -inline -line {^.*ERROR.*$} $log]
        foreach l [lrange $errs 0 5] { puts stderr "  run.log: [string trim $l]" }
    }
    # the comparer's own reasons (port, net and device mismatches), from the LVS database
    foreach db [glob -nocomplain -directory $rundir *.lvsdb] {
        set fh [open $db]; set t [read $fh]; close $fh
        set msgs [regexp -all -inline {M\(E B\('((?:[^'\\]|\\.)*)'\)\)} $t]
        foreach {- m} [lrange $msgs 0 23] { puts stderr "  lvsdb: [string map {\\' '} $m]" }
        if {[llength $msgs] > 24} { puts stderr "  lvsdb: ... [expr {[llength $msgs]/2-12}] more" }
    }
    exit 1
}
puts "LVS PASS $opt(-top): netlists match ($secs s)"
