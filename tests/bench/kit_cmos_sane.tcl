# Sanity of bench/kit_cmos.tcl results: the figures exist, are ordered and in physical ranges, and
# the areas agree with the kit LEF read here independently.
# Usage: tclsh tests/bench/kit_cmos_sane.tcl <results.json>
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow common.tcl]
package require json
set r [ulx::read_json [lindex $argv 0]]
set bad {}
proc need {cond msg} { if {![uplevel 1 [list expr $cond]]} { lappend ::bad $msg } }
set kit [expr {[file exists $env(PDK_ROOT)/libs.ref] ? $env(PDK_ROOT) : "$env(PDK_ROOT)/ihp-sg13g2"}]
set fh [open $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]; set lef [read $fh]; close $fh
dict for {c d} [dict get $r cells] {
    need {[regexp "MACRO $c\\s+\[^M\]*?SIZE (\\S+) BY (\\S+) ;" $lef -> w h]} "$c not in LEF"
    need {abs([dict get $d area_um2] - $w*$h) < 0.01} "$c area [dict get $d area_um2] != LEF $w x $h"
}
need {[dict get $r pass]} "bench did not pass"
foreach run [dict get $r runs] {
    set k "[dict get $run corner]/[dict get $run temp_c]"
    if {[dict exists $run div]} {
        set d [dict get $run div]
        set f [dict get $d toggle_ghz]; set p [dict get $d power_at_toggle_mw]; set p1 [dict get $d power_1ghz_mw]
        need {[string is double -strict $f] && $f > 1 && $f < 20} "$k divider toggle '$f' GHz outside 1..20"
        need {[dict get $d first_fail_ghz] ne "null" && [dict get $d first_fail_ghz] > $f} "$k divider: no failing rate above the toggle rate"
        need {$p1 > 0.001 && $p1 < 1} "$k divider power at 1 GHz '$p1' mW outside 0.001..1"
        need {$p > $p1 && $p < 5} "$k divider power at toggle '$p' mW not above the 1 GHz power or above 5 mW"
    }
    if {[dict exists $run latch]} {
        set d [dict get $run latch]
        foreach q {clk_q_ps d_q_ps_1gbps} { set v [dict get $d $q]; need {[string is double -strict $v] && $v > 20 && $v < 1000} "$k latch $q '$v' outside 20..1000 ps" }
        need {[dict get $d n_clk_q] >= 1} "$k latch: no clock-to-Q event measured"
        set m [dict get $d transparent_max_gbps]
        need {[string is double -strict $m] && $m > 1 && $m < 40} "$k latch transparent rate '$m' outside 1..40 Gb/s"
        need {[dict get $d power_at_max_mw] > [dict get $d power_1gbps_mw] && [dict get $d power_1gbps_mw] > 0.001} "$k latch power not increasing with rate"
    }
}
if {[llength $bad]} { puts "kit_cmos sane: FAIL"; foreach b $bad { puts "  $b" }; exit 1 }
puts "kit_cmos sane: ok ([llength [dict get $r runs]] runs)"
