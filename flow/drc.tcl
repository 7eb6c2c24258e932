# Runs the kit's KLayout DRC (run_drc.py --no_density) on one GDS and writes a JSON verdict.
# Usage: tclsh flow/drc.tcl -gds F -top CELL -out build/<cell>/drc.json
# Exit 0 only when the kit deck reports zero errors.
source [file join [file dirname [file normalize [info script]]] common.tcl]

array set opt {-gds "" -top "" -out ""}
array set opt $argv
foreach k {-gds -top -out} { if {$opt($k) eq ""} { ulx::die "drc: missing $k" } }
if {![file exists $opt(-gds)]} { ulx::die "drc: no GDS at $opt(-gds)" }

set rundir [file join [file dirname $opt(-out)] drc_run]
set secs [ulx::run_kit_drc $opt(-gds) $opt(-top) $rundir]
set dbs [glob -directory $rundir *.lyrdb]
set counts [ulx::lyrdb_counts $dbs]
set total 0
dict for {r n} $counts { incr total $n }
ulx::write_json $opt(-out) [dict create cell $opt(-top) errors $total rules [ulx::json_object $counts] seconds $secs]
if {$total > 0} {
    puts stderr "DRC FAIL $opt(-top): $total errors: $counts"
    exit 1
}
puts "DRC PASS $opt(-top): 0 errors ($secs s)"
