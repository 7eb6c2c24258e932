#!/usr/bin/env tclsh
# arc_check.tcl -- re-simulates one arc of a cell on its extracted netlist and compares it with the
# Liberty table: the clock-to-output arc (CK -> first output, its timing_type edge) at the last
# point of the table index (largest slew and load), cell_rise and cell_fall; a cell without a clock
# (a buffer or level shifter) its data arc (D -> first output, combinational) instead.
#
#  tclsh bench/arc_check.tcl -cell <cell> -netlist build/<cell>/<cell>.pex.spice -lib lib/ulvex_hbt_typ_27C.lib
#        [-params cells/<cell>/params.tcl] [-out dir] [-tol 0.10]
#
# The stimulus is not the characterisation's: a free-running PULSE clock at 5 GHz (8 cycles) and, for a
# cell with data, a PULSE data source at half that rate that changes in the middle of the clock's
# low phase, so every active clock edge moves the output. The delay is the mean over the cycles
# after the first of clock differential zero crossing -> output differential zero crossing.
# Corner and temperature are the Liberty file's (operating_conditions).
# Prints "ARC PASS" or "ARC FAIL" with both numbers; fails when they differ by more than -tol of the
# simulated value. A Liberty file that is missing or that the reader refuses (flow/libparse.tcl: a
# line it cannot parse, a file cut short), a missing arc, template or table value, and an active
# clock edge (a buffer: a data edge) after the first cycle that does not move the output are
# failures that name the file and the reason: the stimulus makes every such edge move the output,
# so an edge without an output crossing means the run cannot be judged.
set here [file dirname [file normalize [info script]]]
source [file join $here views_lib.tcl]
source [file join [file dirname $here] flow libparse.tcl]
array set opt {-cell "" -netlist "" -lib "" -params "" -out "" -tol 0.10}
foreach {k v} $argv { if {![info exists opt($k)]} { vx::die "unknown option $k" }; set opt($k) $v }
foreach k {-cell -netlist -lib} { if {$opt($k) eq ""} { vx::die "missing $k" } }
set cell $opt(-cell)
if {$opt(-params) eq ""} { set opt(-params) [file join $ulx::repo cells $cell params.tcl] }
if {![file isfile $opt(-lib)]} { vx::die "no Liberty file $opt(-lib)" }
# lib::read's errors name the file and the line
if {[catch {lib::read $opt(-lib)} L]} { vx::die $L }
set lname [lindex [dict get $L args] 0]
if {![regexp {^ulvex_(.+)_(m?\d+)C$} $lname -> corner tn]} { vx::die "library name $lname is not ulvex_<corner>_<T>C" }
set temp [string map {m -} $tn]
if {[catch {ulx::kit} err]} { vx::die $err }
foreach e [list [ulx::corners_error [list $corner]] [ulx::temp_error $temp]] { if {$e ne ""} { vx::die "$lname: $e" } }
if {$opt(-out) eq ""} { set opt(-out) [file join $ulx::repo build $cell arc_$lname] }
set out [file normalize $opt(-out)]
file delete -force $out
vx::init $cell $opt(-netlist) $opt(-params) $out
if {[catch {lib::cell $L $cell} C]} { vx::die "$cell is not in $opt(-lib)" }
set opin [lindex $vx::outputs 0 0]
set rel [expr {"CK" in $vx::pins ? "CK" : "D"}]
if {[catch {lib::pin $C $opin} P]} { vx::die "$opt(-lib): $P" }
set arcs [lib::timings $P $rel [expr {$rel eq "CK" ? "*_edge" : "*"}]]
if {[llength $arcs] != 1} { vx::die "$opt(-lib): $cell has [llength $arcs] arcs $rel -> $opin, not one" }
set arc [lindex $arcs 0]
# (Liberty: a timing group without timing_type is combinational)
set ttype [lib::attr $arc timing_type combinational]
# the index of the arc's own table template (a buffer's load index is longer than a latch's), the
# table values at its last point
if {[catch {
    set g [lib::sub $arc cell_rise]
    if {![llength $g]} { error "no cell_rise table" }
    set tpl [lindex [dict get [lindex $g 0] args] 0]
    set slews [lib::template_index $L $tpl index_1]
    set loads [lib::template_index $L $tpl index_2]
    set slew [lindex $slews end]; set load [lindex $loads end]
    set tab_r [lindex [lib::table $arc cell_rise] end end]
    set tab_f [lindex [lib::table $arc cell_fall] end end]
} err]} { vx::die "$opt(-lib): $cell $rel -> $opin: $err" }

# ---- stimulus
set T 200e-12
set N 8
set e [expr {$slew*1e-12/0.6}]
set st "VCR cr 0 PULSE(1 0 [format %.4e [expr {$T/4-$e/2}]] [format %.4e $e] [format %.4e $e] [format %.4e [expr {$T/2-$e}]] [format %.4e $T])\n"
set ic {}
if {$rel eq "D"} {
    # no clock: the data pair alone, a square wave of period T
    set st "VDR dr 0 PULSE(0 1 [format %.4e [expr {$T/4-$e/2}]] [format %.4e $e] [format %.4e $e] [format %.4e [expr {$T/2-$e}]] [format %.4e $T])\n"
} elseif {[lsearch -exact $vx::pins D] >= 0} {
    append st "VDR dr 0 PULSE(0 1 [format %.4e [expr {$T/2-$e/2}]] [format %.4e $e] [format %.4e $e] [format %.4e [expr {$T-$e}]] [format %.4e [expr {2*$T}]])\n"
} else {
    foreach pr $vx::outputs { lassign $pr p n; lappend ic [vx::net $p] [expr {-$vx::sw}] [vx::net $n] 0 }
}
set deck [vx::deck $corner $temp "arc check" $st -load $load -ic $ic -control [vx::tran_control [expr {$N*$T}] 0.5e-12]]
vx::sim [file join $out spice] $deck [list apply {{dir res} {}}]
vx::wait

if {[catch {vx::readdat [file join $out spice tran.dat] [expr {$N*$T}]} cols]} { vx::die $cols }
if {[catch {vx::col $cols time} tl]} { vx::die $tl }
set ck [vx::diff $cols [expr {$rel eq "CK" ? {CK CKN} : {D DN}}]]
set y [vx::diff $cols [lindex $vx::outputs 0]]
set dir [expr {$ttype eq "rising_edge" ? 1 : -1}]
set rs {}; set fs {}; set still {}; set nin 0
foreach c [vx::crossings $tl $ck 0.05] {
    lassign $c t d
    # a data arc: every input edge, the output crossing searched from the start of the input ramp
    # (a follower's output pair can cross before its input pair, as bench/char_cell.tcl measures it)
    if {($rel eq "CK" && $d != $dir) || $t < $T} continue
    set to [vx::cross $tl $y 0 0 [expr {$rel eq "CK" ? $t : $t-$e/2}] [expr {$t+$T/2}]]
    if {$to eq ""} {
        # an edge whose half period the end of the run cuts short is not judged without a crossing
        if {$t+$T/2 <= $N*$T} { incr nin; lappend still [format %.1f [expr {$t*1e12}]] }
        continue
    }
    incr nin
    set after [vx::interp $tl $y [expr {$t+$T/2-1e-12}]]
    if {$after > 0} { lappend rs [expr {($to-$t)*1e12}] } else { lappend fs [expr {($to-$t)*1e12}] }
}
if {[llength $still]} { puts "ARC FAIL $cell $lname: the output did not move on [llength $still] of $nin input edges (at [join $still {, }] ps); the run cannot be judged"; exit 1 }
if {![llength $rs] || ![llength $fs]} { puts "ARC FAIL $cell $lname: the output did not move on the clock ([llength $rs] rises, [llength $fs] falls)"; exit 1 }
set sim_r [expr {[tcl::mathop::+ {*}$rs]/[llength $rs]}]
set sim_f [expr {[tcl::mathop::+ {*}$fs]/[llength $fs]}]
set bad {}
foreach w {rise fall} s [list $sim_r $sim_f] t [list $tab_r $tab_f] {
    set dev [expr {($t-$s)/$s}]
    lappend msg [format "cell_%s table %.2f ps, re-simulated %.2f ps (%+.1f %%)" $w $t $s [expr {100*$dev}]]
    if {abs($dev) > $opt(-tol)} { lappend bad $w }
}
set head "$cell $lname $rel -> $opin ($ttype) at slew $slew ps, load $load fF:"
if {[llength $bad]} { puts "ARC FAIL $head [join $msg {; }]; off by more than [expr {100*$opt(-tol)}] %: [join $bad {, }]"; exit 1 }
puts "ARC PASS $head [join $msg {; }]"
