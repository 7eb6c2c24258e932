#!/usr/bin/env tclsh
# model_check.tcl -- ngspice on the extracted netlist against the cell's Verilog model (Icarus),
# cycle by cycle on the same stimulus, at one corner and temperature.
#
#  tclsh bench/model_check.tcl -cell <cell> -netlist build/<cell>/<cell>.pex.spice -verilog verilog/<cell>.v
#        -corner hbt_typ -temp 27 [-params cells/<cell>/params.tcl] [-out build/<cell>/model_hbt_typ_27]
#        [-cycles 24] [-period_ps 100] [-tol 0.1]
#
# Stimulus: a pseudo-random data pattern (fixed seed) changing once per clock cycle, half of the
# changes while the clock is high and half while it is low (so a latch is seen transparent and
# holding), a square clock; input edges at the first slew of the Liberty index, every output loaded
# with the first load of the index, as the model's delays are. The Verilog bench gets the same
# events at the inputs' differential zero crossings.
# Checks: (1) at the end of every half clock cycle the sign of each output pair in ngspice equals
# the model's value (0/1; X fails, except up to 6 leading samples of a pipelined cell); (2) the output edges pair one to one and each ngspice crossing
# lies within -tol of the model's path delay (10 %) of the model's edge, or 0.5 ps, whichever is
# larger; (3) every output's single-ended swing reaches the cell's stated swing.
# Prints "MODEL PASS <cell> <corner> <T>" or the mismatches; exit 1 on a mismatch.
#  -drive {D|CK dv_mv swing_mv ...}: that input pair's common mode moved dv mV from the stated one and
#        its single-ended swing set (the input window search of bench/levels.tcl)
#  -judge function: checks (1) and (3) only, at any corner and temperature (the model's delays are
#        for its three points; an input at the edge of its window is slower, not wrong)
#  -levels <file>: writes each output pin's settled high and low level (V), as a Tcl dict
set here [file dirname [file normalize [info script]]]
source [file join $here views_lib.tcl]
array set opt {-cell "" -netlist "" -verilog "" -corner hbt_typ -temp 27 -params "" -out "" -cycles 24 -period_ps 100 -tol 0.1 -slew_ps 5 -load_ff 2 -drive {} -judge all -levels ""}
foreach {k v} $argv { if {![info exists opt($k)]} { vx::die "unknown option $k" }; set opt($k) $v }
foreach k {-cell -netlist -verilog} { if {$opt($k) eq ""} { vx::die "missing $k" } }
set cell $opt(-cell)
if {$opt(-params) eq ""} { set opt(-params) [file join $ulx::repo cells $cell params.tcl] }
if {$opt(-out) eq ""} { set opt(-out) [file join $ulx::repo build $cell model_$opt(-corner)_$opt(-temp)] }
if {![file isfile $opt(-verilog)]} { vx::die "no Verilog model $opt(-verilog)" }
if {[catch {ulx::kit} err]} { vx::die $err }
foreach e [list [ulx::corners_error [list $opt(-corner)]] [ulx::temp_error $opt(-temp)]] { if {$e ne ""} { vx::die $e } }
# the Verilog model's delays are (min:typ:max) = hbt_typ -40 C : hbt_typ 27 C : hbt_wcs 125 C
set points {hbt_typ/-40 min hbt_typ/27 typ hbt_wcs/125 max}
if {$opt(-judge) ni {all function}} { vx::die "-judge: all or function, not '$opt(-judge)'" }
if {$opt(-judge) eq "function"} {
    set tmode typ
} elseif {![dict exists $points $opt(-corner)/$opt(-temp)]} {
    vx::die "no model delay point at $opt(-corner) $opt(-temp) C (the model has hbt_typ -40, hbt_typ 27, hbt_wcs 125)"
} else {
    set tmode [dict get $points $opt(-corner)/$opt(-temp)]
}
if {[llength $opt(-drive)] % 3} { vx::die "-drive: triples of pin, dv_mv, swing_mv" }
set drive [dict create]
foreach {p dv sm} $opt(-drive) {
    if {$p ni {D CK}} { vx::die "-drive: pin D or CK, not '$p'" }
    if {![string is double -strict $dv] || ![string is double -strict $sm] || $sm <= 0} { vx::die "-drive $p: bad dv '$dv' or swing '$sm' (mV, swing > 0)" }
    dict set drive $p [list $dv $sm]
}
set out [file normalize $opt(-out)]
file delete -force $out
vx::init $cell $opt(-netlist) $opt(-params) $out
foreach p [dict keys $drive] { if {$p ni $vx::pins} { vx::die "-drive: $cell has no pin $p" } }
if {[string tolower $opt(-corner)] ni [ulx::corners_available]} { vx::die "unknown corner $opt(-corner)" }
# the model's index point (its header states it; a model without it cannot be judged at the point
# its delays are for)
set vtext [ulx::readfile $opt(-verilog)]
if {![regexp {input slew (\S+) ps and load (\S+) fF} $vtext -> s l] || ![string is double -strict $s] || ![string is double -strict $l]} {
    vx::die "$opt(-verilog): no header line stating the model's 'input slew <ps> ps and load <fF> fF' (flow/verilog.tcl writes it)"
}
set opt(-slew_ps) $s; set opt(-load_ff) $l

# ---- stimulus
set T [expr {$opt(-period_ps)*1e-12}]
set N $opt(-cycles)
set seed 12345
proc rnd {} { set ::seed [expr {(1103515245*$::seed + 12345) % 2147483648}]; return [expr {($::seed >> 16) & 1}] }
# events: {t pin value}; CK high first half of each cycle, starts high. A cell without a clock (a
# buffer, level shifter) gets data alone: a new random bit every half cycle, in its middle.
set ev {}
set hasCK [expr {[lsearch -exact $vx::pins CK] >= 0}]
for {set k 0} {$hasCK && $k < $N} {incr k} {
    lappend ev [list [expr {($k+0.5)*$T}] CK 0]
    lappend ev [list [expr {($k+1)*$T}] CK 1]
}
set d0 [rnd]
set hasD [expr {[lsearch -exact $vx::pins D] >= 0}]
if {$hasD && !$hasCK} {
    set d $d0
    for {set k 0} {$k < 2*$N} {incr k} {
        set nd [rnd]
        if {$nd != $d} { lappend ev [list [expr {($k + 0.5)*$T/2}] D $nd]; set d $nd }
    }
} elseif {$hasD} {
    set d $d0
    for {set k 0} {$k < $N} {incr k} {
        set nd [rnd]; set hi [rnd]
        if {$nd != $d} { lappend ev [list [expr {($k + ($hi ? 0.25 : 0.75))*$T}] D $nd]; set d $nd }
    }
}
set ev [lsort -real -index 0 $ev]
set tstop [expr {$N*$T}]
set e [expr {$opt(-slew_ps)*1e-12/0.6}]
set st ""
if {$hasCK} { set st [vx::pwl cr 1 [lmap x $ev {expr {[lindex $x 1] eq "CK" ? [list [lindex $x 0] [lindex $x 2]] : [continue]}}] $e] }
if {$hasD} { append st [vx::pwl dr $d0 [lmap x $ev {expr {[lindex $x 1] eq "D" ? [list [lindex $x 0] [lindex $x 2]] : [continue]}}] $e] }
# sequential cells without data start from a stated state (the model's iq = 0, Q low)
set ic {}
set init {}
if {!$hasD} {
    foreach pr $vx::outputs { lassign $pr p n; lappend ic [vx::net $p] [expr {-$vx::sw}] [vx::net $n] 0 }
    set init "    dut.iq = 1'b0;\n"
}
# ---- Verilog bench
set samples {}
for {set k 1} {$k <= 2*$N} {incr k} { lappend samples [expr {$k*$T/2 - 2e-12}] }
set outs [concat {*}$vx::outputs]
set tb "`timescale 1ps/10fs\nmodule tb;\n"
set inpins [concat {*}$vx::inputs]
append tb "  reg [join $inpins {, }];\n  wire [join $outs {, }];\n"
append tb "  $cell dut ([join [lmap p [concat $inpins $outs] {string cat ".$p" "($p)"}] {, }]);\n"
append tb "  always @([join $outs { or }]) \$display(\"EV %.3f [join [lmap o $outs {string cat %b}] {}]\", \$realtime, [join $outs {, }]);\n"
set acts {}
if {$hasCK} { lappend acts [list 0 "CK = 1'b1; CKN = 1'b0;"] }
if {$hasD} { lappend acts [list 0 "D = 1'b$d0; DN = ~1'b$d0;"] }
foreach x $ev { lassign $x t p v; lappend acts [list [expr {$t*1e12}] "{$p, ${p}N} = {1'b$v, ~1'b$v};"] }
foreach t $samples { lappend acts [list [expr {$t*1e12}] "\$display(\"S %.3f [join [lmap o $outs {string cat %b}] {}]\", \$realtime, [join $outs {, }]);"] }
set acts [lsort -real -index 0 $acts]
append tb "  initial begin\n$init"
set now 0.0
foreach a $acts {
    lassign $a t s
    if {$t > $now} { append tb "    #[format %.3f [expr {$t-$now}]];\n"; set now $t }
    append tb "    $s\n"
}
append tb "    #1 \$finish;\n  end\nendmodule\n"
ulx::writefile [file join $out tb.v] $tb
# the model must compile and the bench run to its end: a model Icarus cannot read (a line it cannot
# parse, a file cut short) or a bench that stops early is no verdict (exit 2), never a mismatch
if {[catch {exec iverilog -gspecify -T$tmode -o [file join $out tb.vvp] [file join $out tb.v] $opt(-verilog) 2>@1} msg]} {
    set err [lsearch -all -inline -regexp [split $msg \n] {error|syntax|give up|Unknown|not found|No such}]
    vx::die "$opt(-verilog): the model does not compile in Icarus: [join [expr {[llength $err] ? $err : [list [string trim $msg]]}] {; }]"
}
if {[catch {exec vvp -n [file join $out tb.vvp] 2>@1} vlog]} { vx::die "$opt(-verilog): vvp stopped: [lindex [split [string trim $vlog] \n] end]" }
ulx::writefile [file join $out vvp.log] $vlog

set deck [vx::deck $opt(-corner) $opt(-temp) "model check" $st -load $opt(-load_ff) -ic $ic -drive $drive -control [vx::tran_control $tstop 0.5e-12]]
vx::sim [file join $out spice] $deck [list apply {{dir res} {}}]
vx::wait

# ---- compare
if {[catch {vx::readdat [file join $out spice tran.dat] $tstop} cols]} { vx::die $cols }
if {[catch {vx::col $cols time} tl]} { vx::die $tl }
set faults {}
set vs {}; set vevs {}
foreach line [split $vlog \n] {
    if {[regexp {^S (\S+) (\S+)} $line -> t v]} { lappend vs [list $t $v] }
    if {[regexp {^EV (\S+) (\S+)} $line -> t v]} { lappend vevs [list [expr {$t*1e-12}] $v] }
}
if {[llength $vs] != [llength $samples]} { vx::die "$opt(-verilog): the Verilog bench printed [llength $vs] samples, expected [llength $samples] (log [file join $out vvp.log])" }
set maxdt 0.0; set nedges 0; set mism 0
foreach pr $vx::outputs {
    set y [vx::diff $cols $pr]
    set k [lsearch -exact $outs [lindex $pr 0]]   ;# its column in the model's printout
    # from a quarter period after the model's output is first known (X at power-up)
    set tknown 0
    foreach x $vevs { if {[string index [lindex $x 1] $k] ne "x"} { set tknown [lindex $x 0]; break } }
    set t0 [expr {$tknown + $T/4}]
    # (1) samples
    set i 0; set lead 1
    foreach t $samples s $vs {
        set sv [vx::interp $tl $y $t]
        set mv [string index [lindex $s 1] $k]
        # a pipelined cell (1:2 demux) is unknown in the model until its first data has passed:
        # leading X samples are skipped, at most 6 (three clock cycles)
        if {$lead && $mv eq "x" && $i < 6} { incr i; continue }
        set lead 0
        set sp [expr {$sv > 0 ? 1 : 0}]
        if {$mv ne $sp} {
            incr mism
            if {$mism <= 8} { lappend faults [format "cycle %d%s, t=%.1f ps: %s ngspice %d (%+.0f mV), model %s" [expr {$i/2}] [expr {$i%2 ? "b" : "a"}] [expr {$t*1e12}] [lindex $pr 0] $sp [expr {$sv*1000}] $mv] }
        }
        incr i
    }
    # (2) edges: model edges of this output (after its first known value), ngspice crossings
    set medges {}; set prev ""
    foreach x $vevs {
        lassign $x t v
        set b [string index $v $k]
        if {$prev ne "" && $prev ne "x" && $b ne "x" && $b ne $prev} { lappend medges [list $t [expr {$b ? 1 : -1}]] }
        set prev $b
    }
    set sedges [lmap c [vx::crossings $tl $y 0.05] {expr {[lindex $c 0] > $t0 ? $c : [continue]}}]
    set medges [lmap c $medges {expr {[lindex $c 0] > $t0 ? $c : [continue]}}]
    if {[llength $medges] != [llength $sedges]} {
        lappend faults "[lindex $pr 0]: ngspice has [llength $sedges] output edges, the model [llength $medges]"
    } else {
        foreach m $medges s $sedges {
            lassign $m tm dm; lassign $s ts ds
            if {$dm != $ds} { lappend faults [format "%s: edge at %.2f ps rises in one, falls in the other" [lindex $pr 0] [expr {$tm*1e12}]]; continue }
            # the model's delay of this edge: from the last input event before it
            set tin 0
            foreach x $ev { if {[lindex $x 0] < $tm} { set tin [lindex $x 0] } }
            set dmod [expr {$tm-$tin}]
            set dt [expr {abs($ts-$tm)}]
            set tol [expr {max($opt(-tol)*$dmod, 0.5e-12)}]
            if {$dt > $maxdt} { set maxdt $dt; set maxrel [expr {$dt/$dmod}] }
            incr nedges
            if {$dt > $tol && $opt(-judge) eq "all"} { lappend faults [format "%s: edge at %.2f ps in the model, %.2f ps in ngspice (%.2f ps apart, tolerance %.2f)" [lindex $pr 0] [expr {$tm*1e12}] [expr {$ts*1e12}] [expr {$dt*1e12}] [expr {$tol*1e12}]] }
        }
    }
    # (3) swing, single-ended, from the settled samples
    foreach p $pr {
        set v [vx::col $cols "v([vx::net $p])"]
        set hi {}; set lo {}
        foreach t $samples { if {$t < $t0} continue; set x [vx::interp $tl $v $t]; set dd [vx::interp $tl $y $t]; if {($dd > 0) == ($p eq [lindex $pr 0])} { lappend hi $x } else { lappend lo $x } }
        if {![llength $hi] || ![llength $lo]} { lappend faults "$p never toggles"; continue }
        set swing [expr {1000*([tcl::mathfunc::min {*}$hi] - [tcl::mathfunc::max {*}$lo])}]
        dict set levels $p [list [format %.4f [expr {[tcl::mathop::+ {*}$hi]/[llength $hi]}]] [format %.4f [expr {[tcl::mathop::+ {*}$lo]/[llength $lo]}]]]
        lappend swings [format "%s %.0f mV" $p $swing]
        if {$swing < $::P::stated_swing_mv} { lappend faults [format "%s swing %.0f mV < stated %s mV" $p $swing $::P::stated_swing_mv] }
    }
}
if {$mism > 8} { lappend faults "... $mism sample mismatches in all" }
if {$opt(-levels) ne ""} { ulx::writefile $opt(-levels) "[expr {[info exists levels] ? $levels : {}}]\n" }
set summary [format "%d half-cycles x %d outputs, %d edges, largest edge time difference %.2f ps (%.1f %% of the delay), swing %s; Verilog -T%s" \
    [llength $samples] [llength $vx::outputs] $nedges [expr {$maxdt*1e12}] [expr {[info exists maxrel] ? 100*$maxrel : 0}] [join $swings {, }] $tmode]
if {[llength $faults]} {
    puts "MODEL FAIL $cell $opt(-corner) $opt(-temp) C: $summary"
    foreach f $faults { puts "  $f" }
    exit 1
}
puts "MODEL PASS $cell $opt(-corner) $opt(-temp) C: $summary"
