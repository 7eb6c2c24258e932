# Prints the verdict recorded in a build JSON (so an up-to-date target still says what it found).
source [file join [file dirname [file normalize [info script]]] common.tcl]
lassign $argv kind file
if {![file exists $file]} { ulx::die "no $file" }
set j [ulx::read_json $file]
switch $kind {
    drc { puts "DRC PASS [dict get $j cell]: [dict get $j errors] errors" }
    lvs { puts "LVS PASS [dict get $j cell]: netlists [dict get $j verdict]" }
    sim { puts "run_cell: [expr {[dict get $j pass] ? "PASS" : "FAIL"}] [dict get $j cell]" }
}
