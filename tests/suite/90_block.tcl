# The block: every cell with a layout placed and routed by OpenROAD, merged with the cells' GDS,
# checked by the kit's DRC and LVS; OpenSTA on the library's Liberty. Then the twins that must fail.
check "block: make block (netlist, OpenROAD route, merge, kit DRC, kit LVS, STA, report)" pass \
    "make --no-print-directory block" "BLOCK PASS"
check "block: the detailed router reports zero DRC violations and no unrouted net" pass \
    "tclsh block/check.tcl route" "router DRC violations 0, unrouted nets 0"
check "block: kit DRC (run_drc.py --no_density) on build/block/ulx_block.gds, zero errors" pass \
    "tclsh block/check.tcl drc" "0 errors"
check "block: kit LVS matches ulx_block.gds against the Verilog + hand-CDL netlist" pass \
    "tclsh block/check.tcl lvs" "match"
if {[llength [glob -nocomplain lib/*.lib]]} {
    check "block: OpenSTA reads the Liberty, every output has its cell arcs, critical path reported" pass \
        "tclsh block/check.tcl sta" "sta: pass"
    check "block twin: a cell's Q arcs removed from the Liberty is caught by STA" fail \
        "tclsh block/twin.tcl noarc" "/Q: no timing arc"
}
check "block twin: one instance's VBIAS wired to VEE in the netlist is caught by the kit LVS" fail \
    "tclsh block/twin.tcl vbias_vee" "mismatched nets: VBIAS"
set first ""
if {[file exists build/block/plan.tcl]} {
    source build/block/plan.tcl
    set first [string toupper [lindex $plan_rows 0 2 0 0]]
}
check "block twin: the routed GDS with one cell left out is caught by the kit LVS" fail \
    "tclsh block/twin.tcl dropcell" "schematic-only nets:*$first."
