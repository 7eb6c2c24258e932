# Abutment array (issue 6, items 2/3): every cell beside every other and itself, left/right in the
# slice pitch, unmirrored (row R0) and in a wholly mirrored row (MY), built by Magic from the cells'
# .mag (flow/abut.tcl). Kit DRC must find zero errors; kit LVS must match the generated netlist of
# the hand CDLs, which joins only VCC/VEE/VBIAS, the substrate and declared through pins by abutment.
# The twins: a cell beside its own mirror image (A|A' and A'|A) is not allowed by the library: the
# pins sit at the same heights on both cells' edges, so outputs join outputs and inputs join inputs;
# two cells 0.1 um apart (off the abutment pitch) break the rails.
# Each check builds into its own folder, so they run side by side (check_parallel, JOBS at a time).
set a build/abut
set abut "tclsh flow/abut.tcl"
proc abut_drc {d} { return "tclsh flow/drc.tcl -gds $d/ulx_abut.gds -top ulx_abut -out $d/drc.json" }
proc abut_lvs {d} { return "tclsh flow/lvs.tcl -gds $d/ulx_abut.gds -top ulx_abut -cdl $d/ulx_abut.cdl -out $d/lvs.json" }
set t build/twins/abut
# a tree beside its own mirror image, and two trees 0.1 um apart: caught as for a slice
set tree_specs {}
foreach tr $::trees {
    lappend tree_specs [list "abut twin: $tr beside its mirror image joins its clock inputs (A'|A), caught by the kit LVS" fail \
        "$abut -mode mixed -cells $tr -out $t/mixed_$tr && [abut_lvs $t/mixed_$tr]" "Net MIX_1_CK,MIX_2_CK is not matching"]
    lappend tree_specs [list "abut twin: two $tr 0.1 um apart leave the rails unjoined, caught by the kit LVS" fail \
        "$abut -mode gap -cells $tr -out $t/gap_lvs_$tr && [abut_lvs $t/gap_lvs_$tr]" "Net VEE_GAP is not matching"]
}
check_parallel [concat $tree_specs [list \
    [list "abut: array of every ordered pair (and mirrored row) built from .mag, kit DRC zero errors" pass \
        "$abut -out $a && [abut_drc $a]" "DRC PASS ulx_abut: 0 errors"] \
    [list "abut twin: a latch beside its mirror image joins Q to Q and D to D, caught by the kit LVS" fail \
        "$abut -mode mixed -cells ulx_cml_latch -out $t/mixed && [abut_lvs $t/mixed]" "Net MIX_0_Q,MIX_1_Q is not matching"] \
    [list "abut twin: two cells 0.1 um apart (off the abutment pitch) are caught by the kit DRC" fail \
        "$abut -mode gap -out $t/gap_drc && [abut_drc $t/gap_drc]" "M1.b"] \
    [list "abut twin: two cells 0.1 um apart leave the rails unjoined, caught by the kit LVS" fail \
        "$abut -mode gap -out $t/gap_lvs && [abut_lvs $t/gap_lvs]" "Net VEE_GAP is not matching"] \
    [list "abut: a cell that does not exist gets a clear error" fail \
        "$abut -cells nosuch -out $t/bad" "unknown cell 'nosuch'"] \
]]
check "abut: kit LVS of the array (trees beside trees too) against the hand CDLs (rails and declared through pins joined, every other pin its own net)" pass \
    [abut_lvs $a] "LVS PASS ulx_abut: netlists match"
