# No kit cell in the library (issue 6, item 6): a KLayout XOR of Activ, GatPoly and Metal1 of every
# cell of ours (each library cell and its sub-cells, from build/<cell>/<cell>.gds) against every cell
# of $PDK_ROOT/ihp-sg13g2/libs.ref/*/gds, under the 8 orientations at any offset (flow/kitxor.py).
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
set gds [lmap c $::cells {set _ build/$c/$c.gds}]
set mk [join [lmap c $::cells {set _ "make --no-print-directory CELL=$c gds >/dev/null"}] " && "]
check "kit XOR: no cell of the library equals a cell of the kit's libs.ref (8 orientations, any offset)" pass \
    "$mk && $py flow/kitxor.py --out build/kitxor.json $gds" "kitxor PASS"
# Twins: a kit standard cell copied and renamed into a fake ulx cell in build/, as drawn and mirrored.
set t build/twins/kitcopy
check "kit XOR twin: sg13g2_dfrbp_1 copied as ulx_fake_dff is caught" fail \
    "$py tests/make_kitcopy.py sg13g2_dfrbp_1 ulx_fake_dff 'r0 0,0' $t/ulx_fake_dff.gds && $py flow/kitxor.py $t/ulx_fake_dff.gds" \
    "EQUAL ulx_fake_dff.gds:ulx_fake_dff == kit ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds:sg13g2_dfrbp_1"
check "kit XOR twin: sg13g2_dfrbp_1 mirrored, turned and moved (m45 1.23,4.56) as ulx_fake_dffm is caught" fail \
    "$py tests/make_kitcopy.py sg13g2_dfrbp_1 ulx_fake_dffm 'm45 1.23,4.56' $t/ulx_fake_dffm.gds && $py flow/kitxor.py $t/ulx_fake_dffm.gds" \
    "sg13g2_dfrbp_1 (orientation m45"
# Damaged inputs (issue 25): our GDS removed (a path that does not exist), and a copy of one cell's
# GDS with a garbage line inserted (tests/cases/damage.tcl: the stream breaks at that record); each
# must fail naming the file and the reason, never compare what KLayout could read.
check "damaged input: kit XOR with our GDS removed gets a clear error" fail \
    "$py flow/kitxor.py build/nosuch/nosuch.gds" "error: no GDS at build/nosuch/nosuch.gds"
set c0 [lindex $::cells 0]
set dg build/damaged/kitxor/$c0.gds
check "damaged input: kit XOR with a garbage line in $c0's GDS names the file and where the stream breaks" fail \
    "tclsh tests/cases/damage.tcl garble build/$c0/$c0.gds $dg && $py flow/kitxor.py $dg" "error: cannot read GDS $dg:"
