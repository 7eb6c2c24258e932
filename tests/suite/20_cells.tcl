# Each cell of the library: slice template, kit DRC, kit LVS against the hand schematic, extraction.
set ::cells [lsort [lmap d [glob -type d cells/ulx_*] {file tail $d}]]
# The kit DRC of every cell in one run_drc.py run (a run costs ~100 s on 2 cores whatever the
# layout's size); each cell is then judged on the markers inside its own placed box.
check "kit DRC run_drc.py --no_density: one batch run over all cells (flow/drc_batch.tcl)" pass \
    "make --no-print-directory drc-batch" "DRC PASS"
foreach c $::cells {
    check "$c: slice template (pitch, rails, VBIAS track, ptap1 ring, pins)" pass "tclsh flow/check_slice.tcl cells $c" "SLICE PASS"
    check "$c: kit DRC run_drc.py --no_density, zero errors (its part of the batch run)" pass "tclsh flow/verdict.tcl drc build/drc_batch/$c/drc.json" "DRC PASS $c:"
    check "$c: kit LVS (deep) matches the hand schematic" pass "make --no-print-directory CELL=$c lvs" "LVS PASS"
    check "$c: Magic extraction with parasitic R and C, flat, R on every net, every npn13G2 terminal at its own wire point and with its layout's Nx, no node without a DC path" pass \
        "make --no-print-directory CELL=$c pex && grep -q '^C' build/$c/$c.pex.spice && grep -q '^R' build/$c/$c.pex.spice && tclsh flow/pex_check.tcl build/$c/$c.pex.spice $c cells/$c/$c.mag" "PEX CHECK PASS $c"
}
