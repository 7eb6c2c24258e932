# Damaged copies caught by the kit LVS (issue 6, item 7): two inputs of an asymmetric cell swapped,
# and an inner node cut. Made by tests/make_twin.tcl from the cell's sources into build/twins/.
# Every cell with both D and CK pins (a latch-type cell) gets the swap; every cell gets the cut.
proc cdl_pins {c} {
    set fh [open cells/$c/$c.cdl]; set t [read $fh]; close $fh
    if {![regexp -nocase -line "^\\.SUBCKT\\s+$c\\s+(.*)$" $t -> pins]} { return {} }
    return $pins
}
# LVS runs on one core: the twins run side by side (check_parallel), each in its own folder.
set specs {}
foreach c $::cells {
    set pins [cdl_pins $c]
    # a tree's twin holds copies of every other cell (tests/make_twin.tcl): a folder of its own, as
    # the twins run side by side
    set td [expr {$c in $::trees ? "[pwd]/build/twins2/tree_$c" : "[pwd]/build/twins2"}]
    if {"D" in $pins && "CK" in $pins} {
        set d $td/dckswap
        # the twin fails the kit LVS; its control (the same twin GDS against the hand CDL with D/CK and
        # DN/CKN renamed alike) passes: the swap, and nothing else, is what the LVS caught
        set g $d/build/$c/$c.gds
        lappend specs [list "$c twin: D/DN and CK/CKN labels swapped is caught by the kit LVS (control: matches the CDL renamed alike)" fail \
            "tclsh tests/make_twin.tcl dckswap $c $d && make --no-print-directory CELL=$c CELLS_DIR=$d BUILD=$d/build lvs; rc=\$?; tclsh tests/cdl_rename.tcl cells/$c/$c.cdl $d/control/$c.cdl D CK DN CKN && tclsh flow/lvs.tcl -gds $g -top $c -cdl $d/control/$c.cdl -out $d/control/$c.lvs.json && echo CONTROL MATCH; exit \$rc" \
            "LVS FAIL $c: mismatch*CONTROL MATCH"]
    }
    set d $td/innercut
    lappend specs [list "$c twin: an inner node cut (the tail node T: clock-pair emitters from the tail collector; a buffer or a tree: the strap its params.tcl names) is caught by the kit LVS" fail \
        "tclsh tests/make_twin.tcl innercut $c $d && make --no-print-directory CELL=$c CELLS_DIR=$d BUILD=$d/build lvs" \
        "is not matching any net from reference netlist"]
}
check_parallel $specs
