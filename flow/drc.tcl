# Runs the kit's KLayout DRC (run_drc.py --no_density) on one GDS and writes a JSON verdict.
# Usage: tclsh flow/drc.tcl -gds F -top CELL -out build/<cell>/drc.json ?-mp N?
#   -mp: run_drc.py's worker processes (default: the cores); 1 when several small runs go side by side
# Exit 0 only when the kit deck reports zero errors.
source [file join [file dirname [file normalize [info script]]] common.tcl]

array set opt {-gds "" -top "" -out "" -mp ""}
if {[llength $argv] % 2} { ulx::die "drc: usage: -gds F -top CELL -out F ?-mp N?" }
foreach {k v} $argv { if {![info exists opt($k)]} { ulx::die "drc: unknown option $k" }; set opt($k) $v }
foreach k {-gds -top -out} { if {$opt($k) eq ""} { ulx::die "drc: missing $k" } }
if {$opt(-mp) ne "" && !([string is entier -strict $opt(-mp)] && $opt(-mp) >= 1)} { ulx::die "drc: -mp '$opt(-mp)' is no count of processes" }
if {![file exists $opt(-gds)]} { ulx::die "drc: no GDS at $opt(-gds)" }

set rundir [file join [file dirname $opt(-out)] drc_run]
set secs [ulx::run_kit_drc $opt(-gds) $opt(-top) $rundir $opt(-mp)]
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
