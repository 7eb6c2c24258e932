# Asserts one result of `make block` from its JSON (so the test reads the figure, not a log line).
# Usage: tclsh block/check.tcl route|drc|lvs|sta ?build dir?
source [file join [file dirname [file dirname [file normalize [info script]]]] flow common.tcl]
lassign $argv what b
if {$b eq ""} { set b [file join $ulx::root build] }
set d [file join $b block]
proc need {f} { if {![file exists $f]} { ulx::die "check: no $f (run make block)" }; return [ulx::read_json $f] }
switch $what {
    route {
        set j [need $d/pnr.json]
        set v [dict get $j router_drc]; set u [dict get $j unrouted]
        puts "route: router DRC violations $v, unrouted nets $u of [dict get $j signal_nets]"
        exit [expr {$v != 0 || $u != 0 || [dict get $j signal_nets] == 0}]
    }
    drc {
        set j [need $d/drc.json]
        puts "drc: kit run_drc.py --no_density on ulx_block: [dict get $j errors] errors"
        exit [expr {[dict get $j errors] != 0}]
    }
    lvs {
        set j [need $d/lvs.json]
        puts "lvs: kit run_lvs.py on ulx_block: [dict get $j verdict]"
        exit [expr {[dict get $j verdict] ne "match"}]
    }
    sta {
        set j [need $d/block.json]
        puts "sta: [dict get $j sta]"
        exit [expr {[dict get $j sta] ne "pass"}]
    }
    default { ulx::die "check: unknown '$what' (route, drc, lvs, sta)" }
}
