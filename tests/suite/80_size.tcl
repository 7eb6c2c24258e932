# The sizing loop (loop/size.tcl), cheaply: bad input, the table's resume logic and the fit check.
# The loop itself (extraction + benches per candidate) is not run here; see reports/<cell>_sizing.csv.
# Case: tests/cases/size/ulx_szt (two npn13G2 7.2 um apart and one rppd, built into build/ with the
# kit's generators by tests/cases/size/make_case.tcl, which also writes the damaged declarations).
# tests/cases/size/ulx_szt_sizing.csv is a table written for this case: its points were proposed by
# the loop (seed 7, one candidate per batch), its figures are made up for the test.
set sz_out build/tests/size
exec tclsh tests/cases/size/make_case.tcl $sz_out
set szt "tclsh loop/size.tcl -cell ulx_szt -seed 7"
set case tests/cases/size/ulx_szt_sizing.csv

# bad input
check "size: unknown cell" fail {make --no-print-directory size CELL=nosuch} "unknown cell 'nosuch'"
check "size: bad budget" fail "$szt -cells $sz_out/good -budget 0 -plan 1" "bad -budget '0'"
check "size: too many parallel candidates" fail "$szt -cells $sz_out/good -jobs 8 -plan 1" "at most 3 candidates"
check "size: a cell without sizing.tcl" fail "$szt -cells $sz_out/nospec -plan 1" "ulx_szt/sizing.tcl: declare the instances"
check "size: range with min > max" fail "$szt -cells $sz_out/range -plan 1" "group rl: -range min 1.19 > max 0.59"
check "size: drawn length off the range's grid" fail "$szt -cells $sz_out/offgrid -plan 1" "group rl: the drawn value 0.89 is not one of its values"
check "size: an instance not in the layout" fail "$szt -cells $sz_out/inst -plan 1" "group pair: no instance QX in ulx_szt.mag"
check "size: the divider's declaration reads (positive twin)" pass \
    "tclsh loop/size.tcl -cell ulx_cml_div2 -plan 1 -table $sz_out/none.csv" "groups: data="
check "size: a level shifter's declaration reads (bench_kind buf: the clock it passes at fan-out of one)" pass \
    "tclsh loop/size.tcl -cell ulx_ecl_lshift_1 -plan 1 -table $sz_out/none_ls.csv" "groups: fol="

# resume: the table is the loop's memory
check "size: fresh table starts at the drawn point" pass "$szt -cells $sz_out/good -plan 1 -table $sz_out/none.csv" "next e0 1/0.89 (the drawn point)"
check "size: resumes after the last point, from the best one" pass "$szt -cells $sz_out/good -plan 1 -budget 10 -table $case" \
    "best so far: e4 1/0.77*next e7 batch 7 1/0.74 (from incumbent 1/0.77"
# cut the table after e2: the loop must propose exactly the e3 the first run evaluated
exec awk -F, {NR == 1 || $1 <= 2} $case > $sz_out/cut.csv
check "size: a table cut after e2 resumes with the same e3" pass "$szt -cells $sz_out/good -plan 1 -table $sz_out/cut.csv" \
    "next e3 batch 3 1/0.8 (from incumbent 1/0.83"
set fh [open $case]; set t [read $fh]; close $fh
set fh [open $sz_out/pending.csv w]; puts -nonewline $fh [string map {"4,4,7,feasible" "4,4,7,pending"} $t]; close $fh
check "size: an interrupted (pending) point is evaluated again first" pass "$szt -cells $sz_out/good -plan 1 -table $sz_out/pending.csv" \
    "next e4 batch 4 1/0.77 (pending"
check "size: budget spent stops" pass "$szt -cells $sz_out/good -plan 1 -budget 5 -table $case" "budget spent"
check "size: table of another seed is refused" fail "tclsh loop/size.tcl -cell ulx_szt -seed 8 -cells $sz_out/good -plan 1 -table $case" \
    "was made with seed 7"
set fh [open $sz_out/othergroups.csv w]; puts -nonewline $fh [string map {",pair,rl," ",pair,rload,"} $t]; close $fh
check "size: table of other groups is refused" fail "$szt -cells $sz_out/good -plan 1 -table $sz_out/othergroups.csv" "was written for other groups"
set fh [open $sz_out/offgrid.csv w]; puts -nonewline $fh [string map {",1,0.77,420" ",1,0.78,420"} $t]; close $fh
check "size: table point off the grid is refused" fail "$szt -cells $sz_out/good -plan 1 -table $sz_out/offgrid.csv" \
    "group rl value '0.78' is not one of its values"

# a point judged feasible on fewer runs than the bench makes is refused, not accepted
exec awk -F, {!($1 == 4 && $9 == "hbt_wcs" && $10 == 125)} $case > $sz_out/norow.csv
check "size twin: a feasible point missing one corner x temperature row is refused" fail "$szt -cells $sz_out/good -plan 1 -table $sz_out/norow.csv" \
    "eval 4 (feasible) lacks the bench runs hbt_wcs/125"
# a clean clone: the table's accepted point was written back into the cell, so the cell is drawn
# at a point that is not the table's start: the table is kept beside, a new one starts
set fh [open $sz_out/written.csv w]; puts -nonewline $fh [string map {",1,0.89,420" ",1,0.95,420" ",1,0.77,420" ",1,0.89,420"} $t]; close $fh
check "size: a table whose start is not the drawn point starts a new table beside it" pass "$szt -cells $sz_out/good -plan 1 -table $sz_out/written.csv" \
    "starts from 1/0.95; the cell is drawn at 1/0.89 (its accepted point e4 was written back)*would keep it as */written.1.csv*next e0 1/0.89 (the drawn point)"

# the fit check: a device grown into its neighbour is rejected, a resistor that still fits is not
check "size: Nx=2 on a 7.2 um pitch is rejected" fail "$szt -cells $sz_out/good -work $sz_out/w -check 'pair 2'" \
    "rejected (does not fit the drawn layout): QA (ulx_npn_nx2) overlaps QB (ulx_npn_nx2)"
check "size: a shorter load resistor fits (positive twin)" pass "$szt -cells $sz_out/good -work $sz_out/w -check 'rl 0.71'" "check 1/0.71: fits"
check "size: the candidate's CDL carries the new parameter" pass "grep -x 'RA R1 R2 sub! rppd w=2u l=0.71u' $sz_out/w/check/ulx_szt/ulx_szt.cdl"

# A cell sized before: its candidates keep the bench's tail-mirror master at the hand sizes the
# earlier run recorded (bias_nx 1, 2.05 um), not at the sized tail (Nx 2, 2.0 um) it mirrors.
check "size: a candidate of a sized cell keeps the bias master at the hand sizes" pass \
    "tclsh loop/size.tcl -cell ulx_cml_div2 -work $sz_out/div -check 'rl 0.89' && grep -c -e 'set bias_nx 1 }' -e 'set bias_rdegen_l_um 2.05 }' $sz_out/div/check/ulx_cml_div2/params.tcl" "fits*2"
file delete -force $sz_out/nobias; file mkdir $sz_out/nobias
file copy cells/ulx_cml_div2 cells/ulx_cml_latch $sz_out/nobias
exec sed -i {/bias_nx\|bias_rdegen_l_um/d} $sz_out/nobias/ulx_cml_div2/params.tcl
check "size twin: without the recorded hand sizes the master would follow the sized tail" fail \
    "tclsh loop/size.tcl -cell ulx_cml_div2 -cells $sz_out/nobias -work $sz_out/div2 -check 'rl 0.89' && grep -q -e 'set bias_nx 1 }' $sz_out/div2/check/ulx_cml_div2/params.tcl" "fits"
