# Abutment array (issue 6, items 2/3): every cell beside every other and itself, left/right in the
# slice pitch, unmirrored (row R0) and in a wholly mirrored row (MY), built by Magic from the cells'
# .mag (flow/abut.tcl). Kit DRC must find zero errors; kit LVS must match the generated netlist of
# the hand CDLs, which joins only VCC/VEE/VBIAS (and the substrate) by abutment.
set a build/abut
check "abut: array of every ordered pair (and mirrored row) built from .mag, kit DRC zero errors" pass \
    "tclsh flow/abut.tcl -out $a && tclsh flow/drc.tcl -gds $a/ulx_abut.gds -top ulx_abut -out $a/drc.json" \
    "DRC PASS ulx_abut: 0 errors"
check "abut: kit LVS of the array against the hand CDLs (rails joined, every signal pin its own net)" pass \
    "tclsh flow/lvs.tcl -gds $a/ulx_abut.gds -top ulx_abut -cdl $a/ulx_abut.cdl -out $a/lvs.json" \
    "LVS PASS ulx_abut: netlists match"
# Twins. A cell beside its own mirror image (A|A' and A'|A) is not allowed by the library: the pins
# sit at the same heights on both cells' edges, so outputs join outputs and inputs join inputs.
set t build/twins/abut_mixed
check "abut twin: a latch beside its mirror image joins Q to Q and D to D, caught by the kit LVS" fail \
    "tclsh flow/abut.tcl -mode mixed -cells ulx_cml_latch -out $t && tclsh flow/lvs.tcl -gds $t/ulx_abut.gds -top ulx_abut -cdl $t/ulx_abut.cdl -out $t/lvs.json" \
    "Net MIX_0_Q,MIX_1_Q is not matching"
set t build/twins/abut_gap
check "abut twin: two cells 0.1 um apart (off the abutment pitch) are caught by the kit DRC" fail \
    "tclsh flow/abut.tcl -mode gap -out $t && tclsh flow/drc.tcl -gds $t/ulx_abut.gds -top ulx_abut -out $t/drc.json" \
    "M1.b"
check "abut twin: two cells 0.1 um apart leave the rails unjoined, caught by the kit LVS" fail \
    "tclsh flow/lvs.tcl -gds $t/ulx_abut.gds -top ulx_abut -cdl $t/ulx_abut.cdl -out $t/lvs.json" \
    "Net VEE_GAP is not matching"
check "abut: a cell that does not exist gets a clear error" fail \
    "tclsh flow/abut.tcl -cells nosuch -out build/twins/abut_bad" "unknown cell 'nosuch'"
