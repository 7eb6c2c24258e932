# Prints the verdict recorded in a build JSON (so an up-to-date target still says what it found);
# exits 1 on a DRC verdict with errors.
source [file join [file dirname [file normalize [info script]]] common.tcl]
lassign $argv kind file
if {![file exists $file]} { ulx::die "no $file" }
set j [ulx::read_json $file]
switch $kind {
    drc {
        # a verdict with errors is a failure, whoever wrote it (flow/drc.tcl or flow/drc_batch.tcl)
        if {[dict get $j errors] != 0} {
            puts stderr "DRC FAIL [dict get $j cell]: [dict get $j errors] errors: [dict get $j rules]"
            exit 1
        }
        puts "DRC PASS [dict get $j cell]: [dict get $j errors] errors"
    }
    lvs { puts "LVS PASS [dict get $j cell]: netlists [dict get $j verdict]" }
    sim { puts "run_cell: [expr {[dict get $j pass] ? "PASS" : "FAIL"}] [dict get $j cell]" }
}
