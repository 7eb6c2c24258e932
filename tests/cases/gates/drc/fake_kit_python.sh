#!/usr/bin/env bash
# DELIBERATE TEST BUG: stands in for KLayout's Python (PYTHON_EXE) when flow/drc.tcl starts the kit's
# run_drc.py, and plays a DRC run that did not end in a verdict, so that tests/suite/20_cells.tcl can
# prove flow/drc.tcl refuses it. It runs no DRC. What it plays is chosen by FAKE_DRC:
#   dies_after_one    writes one whole, empty report (no items) and its table's log, then exits 1
#                     without a verdict, as a deck that crashed after its first table
#   table_crashed     logs one table "generated an exception", merges a whole empty report, logs
#                     "Check Passed" and exits 0, as run_drc.py does when one table's KLayout crashed
#   report_cut        a run that says it passed, whose merged report is cut short
set -u
rundir=""
for a in "$@"; do case "$a" in --run_dir=*) rundir="${a#--run_dir=}";; esac; done
[ -n "$rundir" ] || { echo "fake_kit_python: no --run_dir" >&2; exit 2; }
mkdir -p "$rundir"
report() {  # a KLayout report database with no items; whole unless $1 = cut
    {
        echo '<?xml version="1.0" encoding="utf-8"?>'
        echo '<report-database>'
        echo ' <categories>'
        [ "${1:-}" = cut ] && return
        echo ' </categories>'
        echo ' <items>'
        echo ' </items>'
        echo '</report-database>'
    }
}
table_log() { echo "KLayout DRC run for tables '$1' completed in 0.1 seconds" > "$rundir/fake_$1.log"; }
case "${FAKE_DRC:-}" in
    dies_after_one)
        report > "$rundir/fake_activ.lyrdb"; table_log activ
        echo "Traceback (most recent call last): fake_kit_python: the deck died after its first table" >&2
        exit 1 ;;
    table_crashed)
        report > "$rundir/fake_full.lyrdb"; table_log activ; table_log metal1
        echo "ERROR   | metal1 generated an exception: Command 'klayout ...' returned non-zero exit status 1."
        echo "INFO    | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---"
        echo "INFO    | Total DRC Run time: 0.20 seconds"
        exit 0 ;;
    report_cut)
        report cut > "$rundir/fake_full.lyrdb"; table_log activ
        echo "INFO    | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---"
        echo "INFO    | Total DRC Run time: 0.20 seconds"
        exit 0 ;;
    *) echo "fake_kit_python: FAKE_DRC must be dies_after_one, table_crashed or report_cut" >&2; exit 2 ;;
esac
