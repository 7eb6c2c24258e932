# The block: every cell with a layout placed and routed by OpenROAD, merged with the cells' GDS,
# checked by the kit's DRC and LVS; OpenSTA on the library's Liberty. Then the twins that must fail,
# and each gate on a damaged copy of its input (it must fail, naming the input).
check "block: make block (netlist, OpenROAD route, merge, kit DRC, kit LVS, STA, report)" pass \
    "make --no-print-directory block" "BLOCK PASS"
check "block: the detailed router reports zero DRC violations and no unrouted net" pass \
    "tclsh block/check.tcl route" "router DRC violations 0, unrouted nets 0"
check "block: kit DRC (run_drc.py --no_density) on build/block/ulx_block.gds, zero errors" pass \
    "tclsh block/check.tcl drc" "0 errors"
check "block: kit LVS matches ulx_block.gds against the Verilog + hand-CDL netlist" pass \
    "tclsh block/check.tcl lvs" "match"
# STA is a gate whether or not lib/*.lib exists: without a Liberty it fails (damaged inputs below)
check "block: OpenSTA reads the Liberty, every output has its cell arcs, check_setup clean, critical path reported" pass \
    "tclsh block/check.tcl sta" "sta: pass"
check "block twin: a cell's Q arcs removed from the Liberty is caught by STA" fail \
    "tclsh block/twin.tcl noarc" "/Q: no timing arc"
check "block twin: one instance's VBIAS wired to VEE in the netlist is caught by the kit LVS" fail \
    "tclsh block/twin.tcl vbias_vee" "mismatched nets: VBIAS"
set first ""
if {[file exists build/block/plan.tcl]} {
    source build/block/plan.tcl
    set first [string toupper [lindex $plan_rows 0 2 0 0]]
}
check "block twin: the routed GDS with one cell left out is caught by the kit LVS" fail \
    "tclsh block/twin.tcl dropcell" "schematic-only nets:*$first."

# Each gate on a copy of the block's outputs with one input removed or damaged
# (tests/cases/gates/block/damaged_copy.tcl; copies in build/tests/gates/block/<case>, never build/block).
set dc "tclsh tests/cases/gates/block/damaged_copy.tcl"
set gd build/tests/gates/block
# the router's check: its DRC report (route_drc.rpt), which the violation count is read from
check "block damaged input: router check, route_drc.rpt removed" fail \
    "$dc route route_drc.rpt remove $gd/route_rpt_removed && tclsh block/check.tcl route -dir $gd/route_rpt_removed" \
    "route: FAIL: no router DRC report *route_rpt_removed/route_drc.rpt"
check "block damaged input: router check, route_drc.rpt with a line it cannot parse" fail \
    "$dc route route_drc.rpt garble $gd/route_rpt_garbled && tclsh block/check.tcl route -dir $gd/route_rpt_garbled" \
    "route: FAIL: *route_rpt_garbled/route_drc.rpt line 1: a line it cannot parse"
# (the record the check reads, pnr.json, one line of JSON: Tcllib's reader would skip a garbage line)
check "block damaged input: router check, its record pnr.json with a line it cannot parse" fail \
    "$dc route pnr.json garble $gd/route_record_garbled && tclsh block/check.tcl route -dir $gd/route_record_garbled" \
    "route: FAIL: *route_record_garbled/pnr.json: not one whole JSON value"
# the block's kit DRC: the deck's report database (drc_run/*.lyrdb), which the error count is read from
check "block damaged input: kit DRC, the report database (.lyrdb) removed" fail \
    "$dc drc 'drc_run/*.lyrdb' remove $gd/drc_lyrdb_removed && tclsh block/check.tcl drc -dir $gd/drc_lyrdb_removed" \
    "drc: FAIL: no kit DRC report (*.lyrdb) in *drc_lyrdb_removed/drc_run"
check "block damaged input: kit DRC, the report database (.lyrdb) with a line it cannot parse" fail \
    "$dc drc 'drc_run/*.lyrdb' garble $gd/drc_lyrdb_garbled && tclsh block/check.tcl drc -dir $gd/drc_lyrdb_garbled" \
    "drc: FAIL: cannot read the kit DRC report *drc_lyrdb_garbled/drc_run/*XML parser error"
# the block's kit LVS: the comparer's database (lvs_run_lvs/*.lvsdb); and one real kit LVS run on
# the block's CDL cut short (the stale record of the copy removed first: the run must write its own)
check "block damaged input: kit LVS, the LVS database (.lvsdb) removed" fail \
    "$dc lvs 'lvs_run_lvs/*.lvsdb' remove $gd/lvs_lvsdb_removed && tclsh block/check.tcl lvs -dir $gd/lvs_lvsdb_removed" \
    "lvs: FAIL: 0 kit LVS databases (*.lvsdb) in *lvs_lvsdb_removed/lvs_run_lvs"
check "block damaged input: kit LVS, the LVS database (.lvsdb) with a line it cannot parse" fail \
    "$dc lvs 'lvs_run_lvs/*.lvsdb' garble $gd/lvs_lvsdb_garbled && tclsh block/check.tcl lvs -dir $gd/lvs_lvsdb_garbled" \
    "lvs: FAIL: LVS database *lvs_lvsdb_garbled/lvs_run_lvs/ulx_block.lvsdb: cannot read it: Unexpected token in line: 2"
check "block damaged input: kit LVS run on the block CDL cut short" fail \
    "$dc lvs ulx_block.cdl cut $gd/lvs_cdl_cut && rm -r $gd/lvs_cdl_cut/lvs.json $gd/lvs_cdl_cut/lvs_run_lvs && { tclsh flow/lvs.tcl -gds $gd/lvs_cdl_cut/ulx_block.gds -top ulx_block -cdl $gd/lvs_cdl_cut/ulx_block.cdl -out $gd/lvs_cdl_cut/lvs.json; tclsh block/check.tcl lvs -dir $gd/lvs_cdl_cut; }" \
    "lvs: FAIL: *lvs_cdl_cut/lvs.json: verdict '*', not match (kit LVS of *lvs_cdl_cut/ulx_block.gds against *lvs_cdl_cut/ulx_block.cdl"
# the block's STA (real OpenSTA runs, block/sta.tcl as block/run.tcl runs it): the Liberty and the
# routed SPEF removed or cut short; and the log the gate's verdict is read from, cut short
set sc "tclsh tests/cases/gates/block/sta_copy.tcl"
check "block damaged input: STA with no Liberty" fail \
    "$dc sta 'lib/*.lib' remove $gd/sta_liberty_removed && $sc $gd/sta_liberty_removed" \
    "STA FAIL: no Liberty: ULX_LIBS names no file"
check "block damaged input: STA on a Liberty cut short" fail \
    "$dc sta 'lib/*hbt_wcs_125C.lib' cut $gd/sta_liberty_cut && $sc $gd/sta_liberty_cut" \
    "STA FAIL: Liberty *sta_liberty_cut/lib/ulvex_hbt_wcs_125C.lib: *syntax error"
check "block damaged input: STA with no SPEF" fail \
    "$dc sta ulx_block.spef remove $gd/sta_spef_removed && $sc $gd/sta_spef_removed" \
    "STA FAIL: no SPEF *sta_spef_removed/ulx_block.spef (the routed parasitics"
check "block damaged input: STA on the SPEF cut short" fail \
    "$dc sta ulx_block.spef cut $gd/sta_spef_cut && $sc $gd/sta_spef_cut" \
    "STA FAIL: SPEF *sta_spef_cut/ulx_block.spef: *syntax error"
check "block damaged input: STA on the SDC cut short (check_setup's findings fail it)" fail \
    "$dc sta ulx_block.sdc cut $gd/sta_sdc_cut && $sc $gd/sta_sdc_cut" \
    "STA FAIL: check_setup: input ports missing set_input_delay: DIN;"
check "block damaged input: STA check on its log cut short" fail \
    "$dc sta sta.log cut $gd/sta_log_cut && tclsh block/check.tcl sta -dir $gd/sta_log_cut" \
    "sta: FAIL: *sta_log_cut/sta.log: no STA PASS line"
