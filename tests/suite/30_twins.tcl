# Negative twins: each check must catch a damaged copy made by tests/make_twin.tcl, for the right reason.
# (::cells, ::slices and ::trees are set by tests/run.tcl)
# a tree's twin holds copies of every other cell (tests/make_twin.tcl): it gets a folder of its own
proc twin_dir {kind cell} { return [expr {$cell in $::trees ? "build/twins/tree_$cell/$kind" : "build/twins/$kind"}] }
proc twin {kind cell} {
    set d [twin_dir $kind $cell]
    exec tclsh tests/make_twin.tcl $kind $cell $d
    return "CELLS_DIR=[pwd]/$d BUILD=[pwd]/$d/build"
}
# The metal2 spacing twins of all slices go through ONE kit DRC batch run; each twin must be caught
# on the markers inside its own placed box (build/twins/spacing/build/drc_batch/<c>/drc.json). A
# tree's spacing twin is judged by its own kit DRC run (its copy holds clean slices).
file delete -force build/twins/spacing
foreach c $::slices { twin spacing $c }
set sp "CELLS_DIR=[pwd]/build/twins/spacing BUILD=[pwd]/build/twins/spacing/build"
set spv build/twins/spacing/build/drc_batch
check "kit DRC: one batch run over the metal2 spacing copies of all cells" fail \
    "make --no-print-directory $sp drc-batch" "DRC FAIL"
foreach c $::cells {
    if {$c in $::trees} {
        set e [twin spacing $c]
        check "$c twin: metal2 spacing cut below M2.b under its own rail is caught by the kit DRC" fail "make --no-print-directory CELL=$c $e drc" "DRC FAIL $c:*M2.b"
        set e [twin contact $c]
        check "$c twin: the only via between a channel track and its column (params.tcl twin_contact) removed is caught by the kit LVS" fail "make --no-print-directory CELL=$c $e lvs" "LVS FAIL $c: mismatch"
        twin ring $c
        check "$c twin: its first slice's ptap1 ring side removed is caught by the tree check" fail "tclsh flow/check_slice.tcl [twin_dir ring $c] $c" "slice S1: *ptap1 ring: no left side"
        continue
    }
    check "$c twin: metal2 spacing cut below M2.b is caught by the kit DRC" fail "tclsh flow/verdict.tcl drc $spv/$c/drc.json" "DRC FAIL $c:*M2.b"
    set e [twin contact $c]
    check "$c twin: tail (a buffer: first sink) base via removed is caught by the kit LVS" fail "make --no-print-directory CELL=$c $e lvs" "LVS FAIL $c: mismatch"
    twin ring $c
    check "$c twin: ptap1 ring side removed is caught by the slice check" fail "tclsh flow/check_slice.tcl build/twins/ring $c" "ptap1 ring: no left side"
}
# The batch's split per cell: a clean cell placed first (at the origin, so a marker left in its own
# cell's coordinates would land on the clean cell) and a spacing twin second, in one batch run.
# The twin must be caught with M2.b on its own cell, the clean cell must stay clean.
set clean ulx_ecl_demux2
set bad ulx_cml_latch
set part build/twins/partition
check "$bad partition twin: batch of clean $clean + spacing twin of $bad: M2.b lands on $bad" fail \
    "rm -rf $part && make --no-print-directory CELL=$clean gds && { tclsh flow/drc_batch.tcl -out $part -gds 'build/$clean/$clean.gds build/twins/spacing/build/$bad/$bad.gds'; tclsh flow/verdict.tcl drc $part/$bad/drc.json; }" \
    "DRC FAIL $bad:*M2.b"
check "$clean in the same batch as a spacing twin: zero errors" pass "tclsh flow/verdict.tcl drc $part/$clean/drc.json" "DRC PASS $clean:"
# A tree holds its slices under their own names: the batch shares a cell that several inputs hold
# when it is the same cell, and counts its markers for every input that places it. A tree built over
# the spacing twin of ulx_ecl_demux2, beside that twin alone: both caught with M2.b (the marker's
# one report reference used to point into the tree only, and the twin alone passed)
foreach tr $::trees {
    set tt build/twins/tree_$tr/shared
    check "$tr over a spacing twin of ulx_ecl_demux2, in one batch with that twin alone: M2.b lands on the twin" fail \
        "rm -rf $tt && tclsh tests/make_twin.tcl spacing ulx_ecl_demux2 $tt && cp -r cells/$tr $tt/ && for c in ulx_ecl_latch ulx_ecl_div2 ulx_ecl_lshift_1 ulx_ecl_lshift_2; do cp -r cells/\$c $tt/; done && make --no-print-directory CELLS_DIR=[pwd]/$tt BUILD=[pwd]/$tt/build CELL=$tr gds && make --no-print-directory CELLS_DIR=[pwd]/$tt BUILD=[pwd]/$tt/build CELL=ulx_ecl_demux2 gds && { tclsh flow/drc_batch.tcl -out $tt/batch -gds '$tt/build/$tr/$tr.gds $tt/build/ulx_ecl_demux2/ulx_ecl_demux2.gds'; tclsh flow/verdict.tcl drc $tt/batch/ulx_ecl_demux2/drc.json; }" \
        "DRC FAIL ulx_ecl_demux2:*M2.b"
    check "$tr over a spacing twin of ulx_ecl_demux2, in the same batch: M2.b lands on the tree" fail \
        "tclsh flow/verdict.tcl drc $tt/batch/$tr/drc.json" "DRC FAIL $tr:*M2.b"
    check "drc_batch: $tr beside an ulx_ecl_demux2 that is not the one it holds gets a clear error" fail \
        "make --no-print-directory CELL=$tr gds && tclsh flow/drc_batch.tcl -out $tt/differ -gds 'build/$tr/$tr.gds $tt/build/ulx_ecl_demux2/ulx_ecl_demux2.gds'" \
        "two inputs hold a cell named ulx_ecl_demux2 that is not the same cell"
}
check "drc_batch: two inputs with the same cell name (a cell and its twin) get a clear error" fail \
    "make --no-print-directory CELL=$bad gds && tclsh flow/drc_batch.tcl -out build/twins/samename -gds 'build/$bad/$bad.gds build/twins/spacing/build/$bad/$bad.gds'" \
    "two inputs hold a cell named $bad"
# Extraction twins (tests/make_twin.tcl from each cell's extraction), caught by flow/pex_check.tcl:
# a node joined only through capacitors, an npn13G2 emitter cut from its wire, a base moved onto
# its net's node without the wire's resistance (the hierarchical extraction's fault), an npn13G2
# whose Nx is not its layout instance's (Magic extracts one emitter's size whatever the count).
foreach t $::trees {
    check "$t twin: extraction with a slice's pin merged into the next slice's (the tree's wire lost) is caught by the extraction check" fail \
        "tclsh tests/make_twin.tcl pexmerge $t build/$t/$t.pex.spice build/twins/$t.pexmerge.spice && tclsh flow/pex_check.tcl build/twins/$t.pexmerge.spice $t cells/$t/$t.mag" \
        "slice pin S1.Q0 is no point of its own"
}
foreach c $::cells {
    set p build/$c/$c.pex.spice
    foreach {k why} {pexfloat "joined to the circuit only through capacitors" pexcut "reaches no port and no other device" pexjoin "not a point of its own with its wire's resistance" pexnx "its layout instance"} {
        check "$c twin: extraction $k is caught by the extraction check" fail \
            "tclsh tests/make_twin.tcl $k $c $p build/twins/$c.$k.spice && tclsh flow/pex_check.tcl build/twins/$c.$k.spice $c cells/$c/$c.mag" $why
    }
}
