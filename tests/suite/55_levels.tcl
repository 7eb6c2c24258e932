# The level plan (bench/levels.tcl -> reports/levels.csv, reports/levels.md) and the level check of
# netlists of library cells against it (flow/levels_check.tcl, make levels).
set T build/twins/levels
if {![info exists ::cells]} { set ::cells [lsort [lmap d [glob -type d cells/ulx_*] {file tail $d}]] }
set tw "tclsh tests/make_view_twin.tcl"
file mkdir $T
check "levels: every cell's extraction is up to date for the window runs" pass \
    "for c in $::cells; do make --no-print-directory CELL=\$c pex >/dev/null || exit 1; done && echo PEX OK" "PEX OK"
# each committed window edge re-proved where it binds (the passing value passes, the failing one
# fails) and the outputs' levels at hbt_typ 27 C and hbt_wcs 125 C within 2 mV of the committed
set specs {}
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]
foreach c $::cells {
    lappend specs [list "levels: $c's committed input windows and output levels hold (reports/levels.csv, binding points)" pass \
        "tclsh bench/levels.tcl -cell $c -netlist build/$c/$c.pex.spice -jobs 1 -verify reports/levels.csv -out build/tests/levels_$c.tcl" "LEVELS VERIFIED $c"]
}
set wc ulx_ecl_lshift_1
lappend specs [list "levels twin: $wc's window claimed 10 mV wider in swing than measured is refuted" fail \
    "$tw levelswide reports/levels.csv $T/wide.csv $wc && tclsh bench/levels.tcl -cell $wc -netlist build/$wc/$wc.pex.spice -jobs 1 -verify $T/wide.csv -out $T/wide_verify.tcl" "no longer passes"]
check_parallel $specs
check "levels: reports/levels.md is the table of reports/levels.csv's rows" pass \
    "tclsh flow/levels_report.tcl -cells '$::cells' -csv reports/levels.csv -md $T/levels.md && diff reports/levels.md $T/levels.md && echo MD SAME" "MD SAME"
check "levels: every connection of the block and the divider chain lies inside its load's window (make levels)" pass \
    "make --no-print-directory levels BUILD=[pwd]/build/levels_check" "LEVELS PASS ulx_block.v*LEVELS PASS ulx_chain.cdl"
check "levels twin: the ECL latch clocked from the ECL divider's outputs (one Vbe too high) breaks its window" fail \
    "$tw levelwire build/levels_check/levels/ulx_block.v $T/wire.v && tclsh flow/levels_check.tcl -netlist $T/wire.v" "u_ecl_div2.Q (ulx_ecl_div2) -> u_ecl_latch.CK"
check "levels twin: the chain without its level shifters (divider into divider) breaks the clock window" fail \
    "tclsh bench/chain.tcl -out $T/chain/r.json -stages 'ulx_ecl_div2 ulx_ecl_div2' -netlist $T/chain_noshift.cdl && tclsh flow/levels_check.tcl -netlist $T/chain_noshift.cdl" "X0.Q (ulx_ecl_div2) -> X1.CK"
check "levels: a netlist with a cell that has no level plan is refused, naming it" fail \
    "sed 's/ulx_ecl_lshift_1\$/ulx_ecl_nosuch/' build/levels_check/levels/ulx_chain.cdl > $T/nosuch.cdl && tclsh flow/levels_check.tcl -netlist $T/nosuch.cdl" "ulx_ecl_nosuch has no level plan"
check "levels: a netlist that does not exist gets a clear error" fail \
    "tclsh flow/levels_check.tcl -netlist $T/none.v" "no file $T/none.v"
