# Negative twins: each check must catch a damaged copy made by tests/make_twin.tcl, for the right reason.
proc twin {kind cell} {
    set d build/twins/$kind
    exec tclsh tests/make_twin.tcl $kind $cell $d
    return "CELLS_DIR=[pwd]/$d BUILD=[pwd]/$d/build"
}
foreach c $::cells {
    set e [twin spacing $c]
    check "$c twin: metal2 spacing cut below M2.b is caught by the kit DRC" fail "make --no-print-directory CELL=$c $e drc" "M2.b"
    set e [twin contact $c]
    check "$c twin: tail base via removed is caught by the kit LVS" fail "make --no-print-directory CELL=$c $e lvs" "LVS FAIL $c: mismatch"
    twin ring $c
    check "$c twin: ptap1 ring side removed is caught by the slice check" fail "tclsh flow/check_slice.tcl build/twins/ring $c" "ptap1 ring: no left side"
}
