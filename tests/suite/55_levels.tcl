# The level plan (bench/levels.tcl -> reports/levels.csv, reports/levels.md) and the level check of
# netlists of library cells against it (flow/levels_check.tcl, make levels).
set T build/twins/levels
set tw "tclsh tests/make_view_twin.tcl"
file mkdir $T
check "levels: every cell's extraction is up to date for the window runs" pass \
    "for c in $::cells; do make --no-print-directory CELL=\$c pex >/dev/null || exit 1; done && echo PEX OK" "PEX OK"
# each committed window edge re-proved where it binds (the passing value passes; the value beyond it
# fails the judge, or is again a run ngspice cannot finish where the row says beyond=nosim) and the
# outputs' levels at hbt_typ 27 C and hbt_wcs 125 C within 2 mV of the committed
set specs {}
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]
foreach c $::slices {
    lappend specs [list "levels: $c's committed input windows and output levels hold (reports/levels.csv, binding points)" pass \
        "tclsh bench/levels.tcl -cell $c -netlist build/$c/$c.pex.spice -jobs 1 -verify reports/levels.csv -out build/tests/levels_$c.tcl" "LEVELS VERIFIED $c"]
}
set wc ulx_ecl_lshift_1
lappend specs [list "levels twin: $wc's window claimed 10 mV wider in swing than measured is refuted" fail \
    "$tw levelswide reports/levels.csv $T/wide.csv $wc && tclsh bench/levels.tcl -cell $wc -netlist build/$wc/$wc.pex.spice -jobs 1 -verify $T/wide.csv -out $T/wide_verify.tcl" "no longer passes"]
# a window claims only what passed, and a run ngspice cannot finish is no failure: the record of a
# nosim edge that says "fail" is refused (the re-proof used to count the crash as the failure), and
# the committed beyond column is what the probes record (every row of the cell, on a copy)
lappend specs [list "levels twin: a committed nosim edge relabelled 'fail' is refused (a crash is no failure)" fail \
    "tclsh tests/cases/gates/bench/levels_beyond.tcl nosim_as_fail reports/levels.csv $T/nosim_as_fail.csv $wc && tclsh bench/levels.tcl -cell $wc -netlist build/$wc/$wc.pex.spice -jobs 1 -verify $T/nosim_as_fail.csv -out $T/nosim_as_fail.tcl" \
    "is committed as failing (beyond fail), but ngspice could not finish it"]
lappend specs [list "levels: $wc's beyond column is what its probes record (-rows all -record on a copy equals reports/levels.csv)" pass \
    "cp reports/levels.csv $T/record.csv && tclsh bench/levels.tcl -cell $wc -netlist build/$wc/$wc.pex.spice -jobs 1 -verify $T/record.csv -rows all -record $T/record.csv -out $T/record.tcl && diff reports/levels.csv $T/record.csv && echo RECORD SAME" "RECORD SAME"]
# A gate that cannot judge its input fails (issue 25): the level windows' re-proof with its committed
# file removed, with a line of it that no reader parses, and on an extraction cut short (each on a
# copy in build/tests/gates/bench; the smallest cell with both an input pair and a clock).
set gb build/tests/gates/bench
file mkdir $gb
lappend specs [list "damaged input: level windows (levels.tcl -verify), the committed levels file removed" fail \
    "tclsh bench/levels.tcl -cell ulx_cml_latch -netlist build/ulx_cml_latch/ulx_cml_latch.pex.spice -jobs 1 -verify $gb/removed/levels.csv -out $gb/levels_removed.tcl" \
    "-verify: no file $gb/removed/levels.csv"]
lappend specs [list "damaged input: level windows (levels.tcl -verify), a line of the levels file it cannot parse" fail \
    "tclsh tests/cases/damage.tcl garble reports/levels.csv $gb/levels_garble.csv && tclsh bench/levels.tcl -cell ulx_cml_latch -netlist build/ulx_cml_latch/ulx_cml_latch.pex.spice -jobs 1 -verify $gb/levels_garble.csv -out $gb/levels_garble.tcl" \
    "$gb/levels_garble.csv: bad line '@@ ulvex damaged input"]
lappend specs [list "damaged input: level windows (levels.tcl -verify), the extracted netlist cut short" fail \
    "tclsh tests/cases/damage.tcl cut build/ulx_cml_latch/ulx_cml_latch.pex.spice $gb/levels_latch_cut.pex.spice && tclsh bench/levels.tcl -cell ulx_cml_latch -netlist $gb/levels_latch_cut.pex.spice -jobs 1 -verify reports/levels.csv -out $gb/levels_cut.tcl" \
    "$gb/levels_latch_cut.pex.spice: .subckt ulx_cml_latch (line*) has no .ends: the file is cut short"]
lappend specs [list "damaged input: level windows (levels.tcl -verify), a beyond word it does not know" fail \
    "tclsh tests/cases/gates/bench/levels_beyond.tcl unknown_word reports/levels.csv $gb/levels_beyond_word.csv ulx_cml_latch && tclsh bench/levels.tcl -cell ulx_cml_latch -netlist build/ulx_cml_latch/ulx_cml_latch.pex.spice -jobs 1 -verify $gb/levels_beyond_word.csv -out $gb/levels_beyond_word.tcl" \
    "$gb/levels_beyond_word.csv line *: beyond is 'ulvex_damaged', not fail"]
check_parallel $specs
check "levels: reports/levels.md is the table of reports/levels.csv's rows" pass \
    "tclsh flow/levels_report.tcl -cells '$::slices' -csv reports/levels.csv -md $T/levels.md && diff reports/levels.md $T/levels.md && echo MD SAME" "MD SAME"
check "levels: every connection of the block, the divider chain and each tree ([join $::trees {, }]) lies inside its load's window (make levels)" pass \
    "make --no-print-directory levels BUILD=[pwd]/build/levels_check" "LEVELS PASS ulx_block.v*LEVELS PASS ulx_chain.cdl[join [lmap t $::trees {set _ "*LEVELS PASS $t.cdl"}] {}]"
check "levels twin: the ECL latch clocked from the ECL divider's outputs (one Vbe too high) breaks its window" fail \
    "$tw levelwire build/levels_check/levels/ulx_block.v $T/wire.v && tclsh flow/levels_check.tcl -netlist $T/wire.v" "u_ecl_div2.Q (ulx_ecl_div2) -> u_ecl_latch.CK"
check "levels twin: the chain without its level shifters (divider into divider) breaks the clock window" fail \
    "tclsh bench/chain.tcl -out $T/chain/r.json -stages 'ulx_ecl_div2 ulx_ecl_div2' -netlist $T/chain_noshift.cdl && tclsh flow/levels_check.tcl -netlist $T/chain_noshift.cdl" "X0.Q (ulx_ecl_div2) -> X1.CK"
# a tree's second stage clocked by its divider directly, without the level shifter (one Vbe too high
# for the ECL clock pairs): a copy of the tree's CDL, its includes made absolute
foreach t $::trees {
    check "levels twin: $t with its level shifter taken out (DIV's outputs on the second stage's clock) breaks the clock window" fail \
        "sed -e 's|^.INCLUDE ../|.INCLUDE [pwd]/cells/|' -e '/^XLS /d' -e 's/ CKO  CKON / DQ DQN /' cells/$t/$t.cdl > $T/${t}_nols.cdl && tclsh flow/levels_check.tcl -netlist $T/${t}_nols.cdl" "XDIV.Q (ulx_ecl_div2) -> XS2A.CK"
}
check "levels: a netlist with a cell that has no level plan is refused, naming it" fail \
    "sed 's/ulx_ecl_lshift_1\$/ulx_ecl_nosuch/' build/levels_check/levels/ulx_chain.cdl > $T/nosuch.cdl && tclsh flow/levels_check.tcl -netlist $T/nosuch.cdl" "ulx_ecl_nosuch has no level plan"
check "levels: a netlist that does not exist gets a clear error" fail \
    "tclsh flow/levels_check.tcl -netlist $T/none.v" "no file $T/none.v"
