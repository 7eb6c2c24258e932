# Each cell of the library: slice template, kit DRC, kit LVS against the hand schematic, extraction.
# (::cells, ::slices and ::trees: tests/run.tcl)
# The kit DRC of every cell in one run_drc.py run (a run costs ~100 s on 2 cores whatever the
# layout's size); each cell is then judged on the markers inside its own placed box.
check "kit DRC run_drc.py --no_density: one batch run over all cells (flow/drc_batch.tcl)" pass \
    "make --no-print-directory drc-batch" "DRC PASS"
foreach c $::cells {
    if {$c in $::trees} {
        check "$c: tree rules (rows of abutted slices at the pitch, each slice's template, rails and VBIAS edge to edge in every row, pins on edges)" pass "tclsh flow/check_slice.tcl cells $c" "TREE PASS $c"
    } else {
        check "$c: slice template (pitch, rails, VBIAS track, ptap1 ring, pins)" pass "tclsh flow/check_slice.tcl cells $c" "SLICE PASS"
    }
    check "$c: kit DRC run_drc.py --no_density, zero errors (its part of the batch run)" pass "tclsh flow/verdict.tcl drc build/drc_batch/$c/drc.json" "DRC PASS $c:"
    check "$c: kit LVS (deep) matches the hand schematic" pass "make --no-print-directory CELL=$c lvs" "LVS PASS"
    check "$c: Magic extraction with parasitic R and C, flat, R on every net, every npn13G2 terminal at its own wire point and with its layout's Nx, no node without a DC path" pass \
        "make --no-print-directory CELL=$c pex && grep -q '^C' build/$c/$c.pex.spice && grep -q '^R' build/$c/$c.pex.spice && tclsh flow/pex_check.tcl build/$c/$c.pex.spice $c cells/$c/$c.mag" "PEX CHECK PASS $c"
}

# ---- the tree rules from both sides (tests/make_twin.tcl, each on a copy in a folder of its own)
foreach t $::trees {
    foreach {k why} {
        treegap     "S2B at (*) um, not abutted at"
        treeoverlap "S2B at (*) um, not abutted at"
        treerail    "row 0: the VCC rail (metal2, y 29.80..31.00) does not run on"
        treepin     "Q0 is not on the right edge"
    } {
        set d build/twins/tree_$t/$k
        check "$t twin: $k is caught by the tree check" fail "rm -rf $d && tclsh tests/make_twin.tcl $k $t $d && tclsh flow/check_slice.tcl $d $t" $why
    }
}

# ---- damaged inputs (tests/cases/damage.tcl and tests/cases/gates/, on copies): every gate of this
# suite fails, naming its input and the reason, on an input removed and on one cut short or garbled
set D [pwd]/build/tests/gates/cells
file delete -force $D
file mkdir $D
set c ulx_cml_latch
set dmg "tclsh tests/cases/damage.tcl"
set fake "PYTHON_EXE=[pwd]/tests/cases/gates/drc/fake_kit_python.sh"
set specs {}
# kit DRC (flow/drc.tcl, ulx::run_kit_drc): the GDS, the deck's run, its report, the verdict record
lappend specs [list "damaged input: kit DRC, the GDS removed" fail \
    "tclsh flow/drc.tcl -gds $D/none.gds -top $c -out $D/drc_none/drc.json" "drc: no GDS at $D/none.gds"]
# (the batch reads every GDS before the deck runs; flow/drc.tcl on a cut GDS ends the same way, each
# rule table's KLayout failing to read it, after about 100 s on 2 cores: "a rule table crashed")
# (a GDS removed from the batch: tests/suite/00_flow.tcl, "DRC batch refuses a missing GDS")
lappend specs [list "damaged input: kit DRC batch, a GDS cut short" fail \
    "$dmg cut build/$c/$c.gds $D/cut/$c.gds && tclsh flow/drc_batch.tcl -out $D/batch_cut -gds '$D/cut/$c.gds'" \
    "drc_batch: drc_merge: cannot read $D/cut/$c.gds: Unexpected end-of-file"]
foreach {m why} {
    dies_after_one "run_drc.py did not reach its end"
    table_crashed  "a rule table crashed: ERROR   | metal1 generated an exception"
    report_cut     "report fake_full.lyrdb is cut short"
} {
    lappend specs [list "damaged input: kit DRC, a run that ends in no verdict ($m, tests/cases/gates/drc/fake_kit_python.sh)" fail \
        "FAKE_DRC=$m $fake tclsh flow/drc.tcl -gds build/$c/$c.gds -top $c -out $D/fake_$m/drc.json" "is no verdict: $why"]
}
# kit LVS (flow/lvs.tcl): the schematic removed, cut short, garbled (KLayout skips a line it cannot read)
lappend specs [list "damaged input: kit LVS, the hand CDL removed" fail \
    "tclsh flow/lvs.tcl -gds build/$c/$c.gds -top $c -cdl $D/none.cdl -out $D/lvs_none/lvs.json" "lvs: no file at $D/none.cdl"]
lappend specs [list "damaged input: kit LVS, the hand CDL cut short (no .ENDS)" fail \
    "$dmg cut cells/$c/$c.cdl $D/lvs_cut/$c.cdl && tclsh flow/lvs.tcl -gds build/$c/$c.gds -top $c -cdl $D/lvs_cut/$c.cdl -out $D/lvs_cut/lvs.json" \
    "LVS FAIL $c: error, run_lvs.py status 1"]
lappend specs [list "damaged input: kit LVS, a garbage line in the hand CDL" fail \
    "$dmg garble cells/$c/$c.cdl $D/lvs_garble/$c.cdl && tclsh flow/lvs.tcl -gds build/$c/$c.gds -top $c -cdl $D/lvs_garble/$c.cdl -out $D/lvs_garble/lvs.json" \
    "the deck skipped a line it could not read: Warning: Line ignored in $D/lvs_garble/$c.cdl, line 2"]
check_parallel $specs
# the recorded verdicts (flow/verdict.tcl): a record removed, cut short, or saying anything but a pass
check "damaged input: DRC verdict, the record removed" fail "tclsh flow/verdict.tcl drc $D/none.json" "DRC FAIL: no record $D/none.json"
check "damaged input: DRC verdict, the record cut short" fail \
    "$dmg cut build/drc_batch/$c/drc.json $D/drc_cut.json && tclsh flow/verdict.tcl drc $D/drc_cut.json" "DRC FAIL: $D/drc_cut.json cannot be read as a JSON record"
check "damaged input: DRC verdict, a record without its error count" fail \
    "grep -v '\"errors\"' build/drc_batch/$c/drc.json > $D/drc_noerr.json && tclsh flow/verdict.tcl drc $D/drc_noerr.json" "has no 'errors' field"
check "damaged input: LVS verdict, the record removed" fail "tclsh flow/verdict.tcl lvs $D/none.json" "LVS FAIL: no record $D/none.json"
check "damaged input: LVS verdict, the record garbled" fail \
    "$dmg garble build/$c/lvs.json $D/lvs_g.json && tclsh flow/verdict.tcl lvs $D/lvs_g.json" "LVS FAIL: $D/lvs_g.json cannot be read as a JSON record"
foreach v {mismatch error} {
    check "damaged input: LVS verdict, a record that outlived its run says '$v'" fail \
        "sed 's/\"match\"/\"$v\"/' build/$c/lvs.json > $D/lvs_$v.json && tclsh flow/verdict.tcl lvs $D/lvs_$v.json" "LVS FAIL $c: netlists $v"
}
# the extraction check (flow/pex_check.tcl)
check "damaged input: extraction check, the netlist removed" fail \
    "tclsh flow/pex_check.tcl $D/none.spice $c cells/$c/$c.mag" "PEX CHECK FAIL $c: no netlist $D/none.spice"
check "damaged input: extraction check, the netlist cut short" fail \
    "$dmg cut build/$c/$c.pex.spice $D/pex_cut.spice && tclsh flow/pex_check.tcl $D/pex_cut.spice $c cells/$c/$c.mag" "has no .ends (cut short)"
check "damaged input: extraction check, a garbage line in the netlist" fail \
    "$dmg garble build/$c/$c.pex.spice $D/pex_g.spice && tclsh flow/pex_check.tcl $D/pex_g.spice $c cells/$c/$c.mag" "1 line(s) the check cannot read, first: @@ ulvex damaged input"
check "damaged input: extraction check, the layout (.mag, the emitter counts) removed" fail \
    "tclsh flow/pex_check.tcl build/$c/$c.pex.spice $c $D/none.mag" "no layout '$D/none.mag'"
# the slice template check (flow/check_slice.tcl): the layout removed, cut short, garbled (copies of
# the cell's folder, so its CDL is there)
check "damaged input: slice template, the .mag removed" fail "tclsh flow/check_slice.tcl $D/none $c" "error: no $D/none/$c/$c.mag"
foreach {how why} {cut "the file ends without << end >> (cut short?)" garble "line 2: cannot parse '@@ ulvex damaged input"} {
    check "damaged input: slice template, the .mag $how" fail \
        "rm -rf $D/slice_$how && mkdir -p $D/slice_$how && cp -r cells/$c $D/slice_$how/ && $dmg $how cells/$c/$c.mag $D/slice_$how/$c/$c.mag && tclsh flow/check_slice.tcl $D/slice_$how $c" \
        "SLICE FAIL $c: $D/slice_$how/$c/$c.mag: *$why"
}
