# `make block`: the block from source, every stage timed, every proof checked.
# Usage: tclsh block/run.tcl -cells <cells dir> -build <build dir> ?-report <reports dir>?
# Needs build/<cell>/<cell>.gds of every cell (the Makefile builds them first).
#   1 block/gen_netlist.tcl  Verilog, CDL, SDC, row plan                  -> build/block/
#   2 cell LEFs: lef/<cell>.lef of the library, else Magic `lef write`     -> build/block/lef/
#   3 OpenROAD block/pnr.tcl: floorplan, placement, rails/bias, global + detailed route, OpenRCX SPEF
#   4 OpenSTA on the Liberty (lib/*.lib), the Verilog and the SPEF: critical path (block/sta.tcl)
#   5 block/merge.py: routed DEF + the cells' GDS                         -> ulx_block.gds
#   6 the kit's DRC (flow/drc.tcl, run_drc.py --no_density) and LVS (flow/lvs.tcl) on ulx_block.gds
#   7 block/report.tcl                                                    -> reports/block.md
# The run first removes every output of every stage, so that no record of an earlier run outlives a
# stage that failed or never ran. At the end each gate (routing, STA, kit DRC, kit LVS) is judged by
# block/check.tcl from its record and the tool's report; BLOCK PASS (exit 0) only when every stage ran
# and every gate passes. No Liberty is a failed STA, not a skipped one.
source [file join [file dirname [file dirname [file normalize [info script]]]] flow common.tcl]
set root $ulx::root

array set opt [list -cells [file join $root cells] -build [file join $root build] -report ""]
array set opt $argv
set bdir [file join [file normalize $opt(-build)] block]
set cells_dir [file normalize $opt(-cells)]
file mkdir $bdir
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [ulx::cores]}]
if {![info exists ::env(ULX_KIT)]} { set ::env(ULX_KIT) [file join $::env(HOME) .cache ulvex sg13g2-magic] }
set magic [list magic -dnull -noconsole -rcfile [file join $::env(ULX_KIT) ihp-sg13g2.magicrc]]

set stages {}
set failed {}
set sta_state "not run"
set lefsrc {}
set plan_skipped {}
proc stage {name body} {
    global stages
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} err]
    set s [expr {([clock milliseconds]-$t0)/1000.0}]
    lappend stages $name $s
    puts [format "block: %-8s %6.1f s%s" $name $s [expr {$rc ? "  FAILED" : ""}]]
    if {$rc} { return -code error $err }
}
proc run {log args} {
    # run a tool, its output to a log; a failure shows the log's tail
    if {[catch {exec {*}$args >& $log} err]} {
        set fh [open $log]; set t [read $fh]; close $fh
        puts stderr [join [lrange [split [string trimright $t] \n] end-15 end] \n]
        return -code error "[file tail [lindex $args 0]] failed (see $log)"
    }
}
proc bad {msg} { global failed; lappend failed $msg; puts stderr "block: $msg" }
# outputs of an earlier run, removed before this one writes its own
proc clear {args} { global bdir; foreach f $args { file delete -force [file join $bdir $f] } }
# the tail of a log, for a failure message
proc tail {log {n 15}} {
    if {![file exists $log]} { return "(no $log)" }
    set fh [open $log]; set t [read $fh]; close $fh
    return [join [lrange [split [string trimright $t] \n] end-[expr {$n-1}] end] \n]
}

set t_all [clock milliseconds]
clear block.json ulx_block.v ulx_block.cdl ulx_block.sdc plan.tcl \
    pnr.json route_drc.rpt ulx_block.def ulx_block.odb ulx_block.spef wirelength.rpt \
    sta.log sta.json sta.rpt ulx_block.gds ulx_block.patches.json drc.json drc_run lvs.json lvs_run_lvs
if {[catch {
    stage netlist {
        run $bdir/gen_netlist.log tclsh [file join $root block gen_netlist.tcl] -cells $cells_dir -out $bdir
        source $bdir/plan.tcl
        set cells {}
        foreach r $plan_rows { foreach c [lindex $r 2] { lappend cells [lindex $c 1] } }
        foreach s $plan_skipped { puts "block: skipped $s" }
    }
    stage lef {
        set lefs {}
        set lefsrc {}
        file mkdir $bdir/lef
        foreach c $cells {
            set gds [file join [file normalize $opt(-build)] $c $c.gds]
            if {![file exists $gds]} { error "no $gds (make CELL=$c gds)" }
            set lib_lef [file join $root lef $c.lef]
            if {[file exists $lib_lef] && $cells_dir eq [file join $root cells]} {
                lappend lefs $lib_lef; lappend lefsrc $c "lef/$c.lef"
            } else {
                set l [file join $bdir lef $c.lef]
                file delete $l
                set here [pwd]; cd $bdir/lef
                set rc [catch {exec env CELL=$c CELLS_DIR=$cells_dir {*}$magic [file join $root block lef_magic.tcl] >& $bdir/lef/$c.log}]
                cd $here
                # Magic exits 0 after an error of the script and reads a damaged .mag as far as it
                # can: its exit status, the script's own errors and the log's read errors all count
                set fh [open $bdir/lef/$c.log]; set mlog [read $fh]; close $fh
                if {$rc || [regexp -line {^error:} $mlog]} { error "Magic lef write of $c failed (see $bdir/lef/$c.log)" }
                if {[catch {exec tclsh [file join $root flow magic_log.tcl] lef $bdir/lef/$c.log} e]} { error $e }
                if {![file exists $l]} { error "Magic wrote no LEF for $c (see $bdir/lef/$c.log)" }
                lappend lefs $l; lappend lefsrc $c "Magic lef write (build/block/lef/$c.lef)"
            }
        }
        # the router's copies: edge pins cut to their access zone (see block/lef_access.tcl)
        file mkdir $bdir/lef_route
        set route_lefs {}
        foreach l $lefs {
            set r [file join $bdir lef_route [file tail $l]]
            run $bdir/lef_route/lef_access.log tclsh [file join $root block lef_access.tcl] $l $r
            lappend route_lefs $r
        }
        # the library's site (rows), when its LEFs come with one
        set site_lef ""
        if {[string match "lef/*" [lindex $lefsrc 1]]} {
            set site_lef [lindex [glob -nocomplain [file join $root lef *site*.lef]] 0]
        }
    }
    stage route {
        if {[catch {exec env ULX_BLOCK_DIR=$bdir ULX_LEFS=$route_lefs ULX_SITE_LEF=$site_lef openroad -exit -no_init -threads $jobs [file join $root block pnr.tcl] >& $bdir/pnr.log} e]} {
            if {![file exists $bdir/pnr.json]} {
                puts stderr [tail $bdir/pnr.log]
                error "OpenROAD failed: [lindex [split $e \n] 0] (see $bdir/pnr.log)"
            }
            bad "routing: OpenROAD exited with an error after writing pnr.json: [lindex [split [tail $bdir/pnr.log 1] \n] end] (see $bdir/pnr.log, $bdir/route_drc.rpt)"
        }
        set pnr [ulx::read_json $bdir/pnr.json]
        puts "block: router DRC violations [dict get $pnr router_drc], unrouted nets [dict get $pnr unrouted]"
    }
    stage sta {
        # no Liberty: block/sta.tcl fails, naming it (STA is a gate, never skipped)
        set libs [lsort [glob -nocomplain [file join $root lib *.lib]]]
        set sta_state fail
        set rc [catch {exec env ULX_BLOCK_DIR=$bdir ULX_LIBS=$libs sta -no_init -no_splash -exit [file join $root block sta.tcl] >& $bdir/sta.log} e]
        if {![file exists $bdir/sta.log]} { error "OpenSTA did not run: $e" }
        set fh [open $bdir/sta.log]; set stalog [read $fh]; close $fh
        foreach l [split $stalog \n] { if {[string match "STA *" $l]} { puts "block: $l" } }
        if {$rc || ![regexp -line {^STA PASS} $stalog] || [regexp -line {^STA FAIL} $stalog]} {
            bad "STA failed ([expr {$rc ? [lindex [split $e \n] 0] : "exit status 0, but no STA PASS line or an STA FAIL line"}]; see $bdir/sta.log)"
        } else {
            set sta_state pass
        }
    }
    stage merge {
        set gdss [lmap c $cells {file join [file normalize $opt(-build)] $c $c.gds}]
        run $bdir/merge.log $ulx::python [file join $root block merge.py] --def $bdir/ulx_block.def \
            --lefs $lefs --gds $gdss --out $bdir/ulx_block.gds
        set fh [open $bdir/merge.log]; puts "block: [string trim [read $fh]]"; close $fh
    }
    stage drc {
        if {[catch {exec tclsh [file join $root flow drc.tcl] -gds $bdir/ulx_block.gds -top ulx_block -out $bdir/drc.json >@ stdout 2>@ stderr}]} {
            bad "kit DRC failed on ulx_block.gds (errors, or the run did not finish: see above)"
        }
    }
    stage lvs {
        if {[catch {exec tclsh [file join $root flow lvs.tcl] -gds $bdir/ulx_block.gds -top ulx_block -cdl $bdir/ulx_block.cdl -out $bdir/lvs.json >@ stdout 2>@ stderr}]} {
            bad "kit LVS failed: ulx_block.gds against ulx_block.cdl (a mismatch, or the run did not finish: see above)"
        }
    }
} err]} {
    bad $err
}
# every gate judged from its record and report (block/check.tcl), whatever the stages said
foreach g {route sta drc lvs} {
    if {[catch {exec tclsh [file join $root block check.tcl] $g -dir $bdir} out]} {
        bad "gate $g: [lindex [split [string trim $out] \n] end]"
    } else {
        puts "block: [lindex [split [string trim $out] \n] end]"
    }
}
set total [expr {([clock milliseconds]-$t_all)/1000.0}]
if {[file exists $bdir/pnr.json]} {
    set rep $opt(-report)
    if {$rep eq ""} { set rep $bdir }
    set d [dict create stages [ulx::json_object $stages] seconds $total sta $sta_state failed [llength $failed] \
        lef_source [ulx::json_object $lefsrc] skipped [json::write array {*}[lmap s $plan_skipped {json::write string $s}]]]
    ulx::write_json $bdir/block.json $d
    if {[catch {exec tclsh [file join $root block report.tcl] $bdir $rep >@ stdout 2>@ stderr} e]} { bad "report: $e" }
}
puts [format "block: total %.1f s" $total]
if {[llength $failed]} {
    puts stderr "BLOCK FAIL: [join $failed {; }]"
    exit 1
}
puts "BLOCK PASS: routed with 0 router DRC violations, kit DRC 0 errors, kit LVS match, STA critical path reported (every gate judged by block/check.tcl)"
