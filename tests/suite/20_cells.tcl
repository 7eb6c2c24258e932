# Each cell of the library: slice template, kit DRC, kit LVS against the hand schematic, extraction.
set ::cells [lsort [lmap d [glob -type d cells/ulx_*] {file tail $d}]]
foreach c $::cells {
    check "$c: slice template (pitch, rails, VBIAS track, ptap1 ring, pins)" pass "tclsh flow/check_slice.tcl cells $c" "SLICE PASS"
    check "$c: kit DRC run_drc.py --no_density, zero errors" pass "make --no-print-directory CELL=$c drc" "DRC PASS"
    check "$c: kit LVS (deep) matches the hand schematic" pass "make --no-print-directory CELL=$c lvs" "LVS PASS"
    check "$c: Magic extraction with parasitic R and C" pass "make --no-print-directory CELL=$c pex && grep -q '^C' build/$c/$c.pex.spice && grep -q '^R' build/$c/$c.pex.spice"
}
