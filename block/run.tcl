# `make block`: the block from source, every stage timed, every proof checked.
# Usage: tclsh block/run.tcl -cells <cells dir> -build <build dir> ?-report <reports dir>?
# Needs build/<cell>/<cell>.gds of every cell (the Makefile builds them first).
#   1 block/gen_netlist.tcl  Verilog, CDL, SDC, row plan                  -> build/block/
#   2 cell LEFs: lef/<cell>.lef of the library, else Magic `lef write`     -> build/block/lef/
#   3 OpenROAD block/pnr.tcl: floorplan, placement, rails/bias, global + detailed route, OpenRCX SPEF
#   4 OpenSTA on the Liberty (lib/*.lib), the Verilog and the SPEF: critical path (pending without lib/)
#   5 block/merge.py: routed DEF + the cells' GDS                         -> ulx_block.gds
#   6 the kit's DRC (flow/drc.tcl, run_drc.py --no_density) and LVS (flow/lvs.tcl) on ulx_block.gds
#   7 block/report.tcl                                                    -> reports/block.md
# Prints BLOCK PASS and exits 0 only when routing, DRC, LVS (and STA when the Liberty exists) pass.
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

set t_all [clock milliseconds]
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
        if {[catch {exec env ULX_BLOCK_DIR=$bdir ULX_LEFS=$route_lefs ULX_SITE_LEF=$site_lef openroad -exit -no_init -threads $jobs [file join $root block pnr.tcl] >& $bdir/pnr.log}]} {
            if {![file exists $bdir/pnr.json]} {
                set fh [open $bdir/pnr.log]; set t [read $fh]; close $fh
                puts stderr [join [lrange [split [string trimright $t] \n] end-15 end] \n]
                error "OpenROAD failed (see $bdir/pnr.log)"
            }
            bad "routing: router DRC violations or unrouted nets (see $bdir/pnr.log, $bdir/route_drc.rpt)"
        }
        set pnr [ulx::read_json $bdir/pnr.json]
        puts "block: router DRC violations [dict get $pnr router_drc], unrouted nets [dict get $pnr unrouted]"
    }
    stage sta {
        set libs [lsort [glob -nocomplain [file join $root lib *.lib]]]
        if {$libs eq ""} {
            set sta_state pending
            puts "block: STA pending: the library has no Liberty (lib/*.lib) yet"
        } else {
            set sta_state run
            catch {exec env ULX_BLOCK_DIR=$bdir ULX_LIBS=$libs sta -no_init -no_splash -exit [file join $root block sta.tcl] >& $bdir/sta.log}
            set fh [open $bdir/sta.log]; set stalog [read $fh]; close $fh
            foreach l [split $stalog \n] { if {[string match "STA *" $l]} { puts "block: $l" } }
            if {![string match "*STA PASS*" $stalog]} {
                set sta_state fail
                bad "STA failed (see $bdir/sta.log)"
            } else {
                set sta_state pass
            }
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
            bad "kit DRC reports errors on ulx_block.gds"
        }
    }
    stage lvs {
        if {[catch {exec tclsh [file join $root flow lvs.tcl] -gds $bdir/ulx_block.gds -top ulx_block -cdl $bdir/ulx_block.cdl -out $bdir/lvs.json >@ stdout 2>@ stderr}]} {
            bad "kit LVS: ulx_block.gds does not match ulx_block.cdl"
        }
    }
} err]} {
    bad $err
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
puts "BLOCK PASS: routed with 0 router DRC violations, kit DRC 0 errors, kit LVS match[expr {$sta_state eq "pass" ? ", STA critical path reported" : ", STA $sta_state"}]"
