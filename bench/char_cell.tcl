#!/usr/bin/env tclsh
# char_cell.tcl -- Liberty characterisation of one Ulvex cell on its extracted netlist (ngspice 45,
# kit HBT models), every corner x temperature in parallel.
#
#  tclsh bench/char_cell.tcl -cell <cell> -netlist build/<cell>/<cell>.pex.spice -out build/<cell>/char.tcl
#        [-params cells/<cell>/params.tcl] [-corners {hbt_typ hbt_wcs}] [-temps {-40 27 125 150}] [-jobs N]
#
# Conventions (stated in the Liberty header):
#  * every logic signal is a differential pair; a delay is measured from the input pair's
#    differential zero crossing to the output pair's differential zero crossing;
#  * a transition (input slew index and output transition) is the 20-80 % time of the
#    differential signal between its settled levels; an input edge is a linear ramp of
#    slew/0.6 on both sides of the pair;
#  * the output load is the same capacitance to VCC (ground) on each output pin;
#  * setup/hold: the smallest data-to-clock (setup) or clock-to-data (hold) offset, bisected to
#    0.5 ps, for which the latch still holds the right state 150 ps after the closing edge;
#  * power: a current-mode cell draws its tail currents whatever it does. The static draw
#    |VEE| x I(VEE) at the operating point is the cell's leakage power; internal power is the
#    energy drawn from VEE above that static draw around each output transition (close to zero).
# Output: a Tcl dict (fixed print precision, deterministic), read by flow/liberty.tcl.
set here [file dirname [file normalize [info script]]]
source [file join $here views_lib.tcl]

array set opt {-cell "" -netlist "" -out "" -params "" -corners {hbt_typ hbt_wcs} -temps {-40 27 125 150} -jobs 2}
if {[llength $argv] % 2} { vx::die "odd number of arguments: $argv" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { vx::die "unknown option $k (known: [lsort [array names opt]])" }
    set opt($k) $v
}
foreach k {-cell -netlist -out} { if {$opt($k) eq ""} { vx::die "missing $k" } }
set cell $opt(-cell)
if {$opt(-params) eq ""} { set opt(-params) [file join $ulx::repo cells $cell params.tcl] }
set outfile [file normalize $opt(-out)]
set rundir [file join [file dirname $outfile] char_runs]
file delete -force $rundir
vx::init $cell $opt(-netlist) $opt(-params) $rundir
set avail [ulx::corners_available]
foreach c $opt(-corners) { if {[string tolower $c] ni $avail} { vx::die "unknown corner '$c' (cornerHBT.lib has: $avail)" } }
foreach t $opt(-temps) { if {![string is double -strict $t]} { vx::die "bad temperature '$t'" } }
set ulx::maxjobs $opt(-jobs)

# ------------------------------------------------------------------ index (shared by every cell)
# input slew (20-80 %, ps) and output load (fF per output pin)
set SLEWS {5 20}
set LOADS {2 10}
set RES 0.5e-12    ;# constraint bisection resolution

proc edge_of {slew_ps} { return [expr {$slew_ps*1e-12/0.6}] }
proc f2 {v} { return [format %.2f $v] }

# ------------------------------------------------------------------ measurements of one transient
# events: list of {t pin} (pin D or CK: the input pair whose ramp is centred at t); returns for each
# event that moves an output pair: {event_index outpair dir delay_s trans_s energy_j}
proc analyse {dir events tstop edge} {
    set cols [vx::readdat [file join $dir tran.dat]]
    set tl [vx::col $cols time]
    set iv [vx::col $cols i(vee)]
    set res {}
    set n [llength $events]
    # static current: average over the last 20 ps before the first event
    set t1 [lindex $events 0 0]
    set i0 [expr {[vx::integ $tl $iv [expr {$t1-$edge/2-20e-12}] [expr {$t1-$edge/2}]]/20e-12}]
    foreach pr $vx::outputs {
        set y [vx::diff $cols $pr]
        for {set k 0} {$k < $n} {incr k} {
            lassign [lindex $events $k] te pin
            set a [expr {$te-$edge/2-1e-12}]
            set b [expr {$k+1 < $n ? [lindex $events $k+1 0]-$edge/2-1e-12 : $tstop}]
            set tc [vx::cross $tl $y 0 0 $te $b]
            if {$tc eq ""} continue
            set v0 [vx::interp $tl $y $a]; set v1 [vx::interp $tl $y $b]
            if {$v0*$v1 >= 0} continue
            set tr [vx::trans $tl $y $tc $v0 $v1 $a $b]
            set e [expr {abs($vx::vee)*([vx::integ $tl $iv $a $b] - $i0*($b-$a))}]
            lappend res [list $k $pr [expr {$v1 > 0 ? "rise" : "fall"}] [expr {$tc-$te}] $tr $e]
        }
    }
    return $res
}

# ------------------------------------------------------------------ decks per kind
# latch: CK high = transparent. Pattern (CK, D control 0/1):
#   CK falls 100 ps; D rises 150 (held); CK rises 250 (Q rises: CK->Q); D falls 350 (D->Q fall);
#   D rises 450 (D->Q rise); CK falls 550; D falls 600 (held); CK rises 700 (Q falls: CK->Q). stop 850.
proc latch_arc_deck {corner temp slew load} {
    set e [edge_of $slew]
    set ev {{100e-12 CK 0} {150e-12 D 1} {250e-12 CK 1} {350e-12 D 0} {450e-12 D 1} {550e-12 CK 0} {600e-12 D 0} {700e-12 CK 1}}
    set st [vx::pwl cr 1 [lmap x $ev {expr {[lindex $x 1] eq "CK" ? [list [lindex $x 0] [lindex $x 2]] : [continue]}}] $e]
    append st [vx::pwl dr 0 [lmap x $ev {expr {[lindex $x 1] eq "D" ? [list [lindex $x 0] [lindex $x 2]] : [continue]}}] $e]
    set tstop 850e-12
    return [list [vx::deck $corner $temp "arc s=$slew l=$load" $st -load $load -control [vx::tran_control $tstop 0.5e-12]] \
        [lmap x $ev {lrange $x 0 1}] $tstop $e]
}
# divider (and any clocked-only cell): a square clock, CK high first, 6 edges 100 ps apart
proc clock_arc_deck {corner temp slew load} {
    set e [edge_of $slew]
    set ev {}
    set v 1
    for {set k 1} {$k <= 6} {incr k} { set v [expr {1-$v}]; lappend ev [list [expr {$k*100e-12}] CK $v] }
    set st [vx::pwl cr 1 [lmap x $ev {list [lindex $x 0] [lindex $x 2]}] $e]
    set tstop 700e-12
    set ic [list q 0 qn [expr {-$vx::sw}]]
    return [list [vx::deck $corner $temp "arc s=$slew l=$load" $st -load $load -ic $ic -control [vx::tran_control $tstop 0.5e-12]] \
        [lmap x $ev {lrange $x 0 1}] $tstop $e]
}
# latch constraint run: CK falls (closes) at 80 ps; D (from init) changes at 80 ps + off (|off| <= 32 ps);
# the state is read 150 ps after the closing edge.
# Returns the final differential output sign check deck.
proc latch_cons_deck {corner temp ckslew dslew init off} {
    set st [vx::pwl cr 1 {{80e-12 0}} [edge_of $ckslew]]
    append st [vx::pwl dr $init [list [list [expr {80e-12+$off}] [expr {1-$init}]]] [edge_of $dslew]]
    set ctl "save v(q) v(qn)\ntran 0.125p 230p 0 0.5p\nlet vd = v(q)-v(qn)\nlet vend = vd\[length(vd)-1\]\necho RES vend \$&vend\n"
    return [vx::deck $corner $temp "cons" $st -control $ctl]
}

# ------------------------------------------------------------------ jobs
array set R {}
# arcs: R(key,arc,<from>,<to>,<slew_i>,<load_j>) = list of {dir delay trans energy}
proc arc_jobs {corner temp} {
    global SLEWS LOADS
    set key $corner/$temp
    for {set i 0} {$i < [llength $SLEWS]} {incr i} {
        for {set j 0} {$j < [llength $LOADS]} {incr j} {
            if {$vx::kind eq "latch"} {
                lassign [latch_arc_deck $corner $temp [lindex $SLEWS $i] [lindex $LOADS $j]] deck ev tstop e
            } else {
                lassign [clock_arc_deck $corner $temp [lindex $SLEWS $i] [lindex $LOADS $j]] deck ev tstop e
            }
            set dir [file join $::rundir ${corner}_T$temp arc_${i}_$j]
            vx::sim $dir $deck [list apply {{key i j ev tstop e dir res} {
                foreach m [analyse $dir $ev $tstop $e] {
                    lassign $m k pr d delay tr en
                    lassign [lindex $ev $k] te pin
                    # the edge of the related pin: rising/falling for CK, for D the data direction
                    lappend ::R($key,meas,$i,$j) [list $pin [lindex $pr 0] $d $delay $tr $en [clk_dir $ev $k]]
                }
            }} $key $i $j $ev $tstop $e]
        }
    }
}
# direction of the input edge k of an event list (each pin toggles, starting from its init)
proc clk_dir {ev k} {
    set pin [lindex $ev $k 1]
    set init [expr {$pin eq "CK" ? 1 : 0}]
    set v $init
    for {set m 0} {$m <= $k} {incr m} { if {[lindex $ev $m 1] eq $pin} { set v [expr {1-$v}] } }
    return [expr {$v ? "rise" : "fall"}]
}

# constraint bisection: kind setup|hold, ddir rise|fall (data edge direction)
proc cons_job {corner temp i j kind ddir} {
    global SLEWS
    set init [expr {$ddir eq "rise" ? 0 : 1}]
    set key $corner/$temp
    # setup: offset -s (data before clock); pass if final state = new value; find min s
    # hold : offset +h (data after clock); pass if final state = old value; find min h
    set st [dict create lo -32e-12 hi 32e-12 n 0 phase lo]
    set ::B($key,$kind,$ddir,$i,$j) $st
    cons_step $corner $temp $i $j $kind $ddir -32e-12
}
proc cons_pass {kind init vend} {
    set newv [expr {1-$init}]
    set want [expr {$kind eq "setup" ? $newv : $init}]
    return [expr {$want ? $vend > 0 : $vend < 0}]
}
proc cons_step {corner temp i j kind ddir x} {
    global SLEWS RES
    set key $corner/$temp
    set init [expr {$ddir eq "rise" ? 0 : 1}]
    set b $::B($key,$kind,$ddir,$i,$j)
    dict incr b n
    set ::B($key,$kind,$ddir,$i,$j) $b
    set off [expr {$kind eq "setup" ? -$x : $x}]
    set deck [latch_cons_deck $corner $temp [lindex $SLEWS $j] [lindex $SLEWS $i] $init $off]
    set dir [file join $::rundir ${corner}_T$temp ${kind}_${ddir}_${i}_${j}_[dict get $b n]]
    vx::sim $dir $deck [list apply {{corner temp i j kind ddir x dir res} {
        set key $corner/$temp
        set b $::B($key,$kind,$ddir,$i,$j)
        set init [expr {$ddir eq "rise" ? 0 : 1}]
        set ok [cons_pass $kind $init [dict get $res vend]]
        set ph [dict get $b phase]
        if {$ph eq "lo"} {
            if {$ok} { puts stderr "error: $key $kind $ddir passes at the lowest offset [expr {$x*1e12}] ps"; exit 3 }
            dict set b phase hi; set ::B($key,$kind,$ddir,$i,$j) $b
            cons_step $corner $temp $i $j $kind $ddir [dict get $b hi]; return
        }
        if {$ph eq "hi"} {
            if {!$ok} { puts stderr "error: $key $kind $ddir fails at the highest offset [expr {$x*1e12}] ps"; exit 3 }
            dict set b phase bis
        } else {
            if {$ok} { dict set b hi $x } else { dict set b lo $x }
        }
        set ::B($key,$kind,$ddir,$i,$j) $b
        set lo [dict get $b lo]; set hi [dict get $b hi]
        if {$hi - $lo <= $::RES*1.0001} { set ::R($key,cons,$kind,$ddir,$i,$j) $hi; return }
        cons_step $corner $temp $i $j $kind $ddir [expr {($lo+$hi)/2.0}]
    }} $corner $temp $i $j $kind $ddir $x]
}

# input capacitance (AC 1 GHz, in series with the pin) and static current, per logic state
proc cap_jobs {corner temp} {
    set key $corner/$temp
    foreach pr $vx::inputs {
        foreach p $pr {
            foreach {dr cr} {0 1 1 1 0 0 1 0} {
                if {$vx::kind ne "latch" && $vx::kind ne "demux2" && $dr} continue
                set st "VDR dr 0 $dr\nVCR cr 0 $cr\n"
                set ns {}
                if {$vx::kind eq "latch"} { set ns [list q [expr {$dr ? 0 : -$vx::sw}] qn [expr {$dr ? -$vx::sw : 0}]] }
                if {$vx::kind eq "div2"} { set ns [list q 0 qn [expr {-$vx::sw}]] }
                set ctl "op\nlet iv = i(vee)\necho RES ivee \$&iv\nac lin 1 1e9 1e9\nlet c = -imag(i(vac$p))/(2*pi*1e9)\necho RES cap \$&c\n"
                set dir [file join $::rundir ${corner}_T$temp cap_${p}_$dr$cr]
                vx::sim $dir [vx::deck $corner $temp "cap $p" $st -ac $p -nodeset $ns -control $ctl] [list apply {{key p dir res} {
                    lappend ::R($key,cap,$p) [dict get $res cap]
                    lappend ::R($key,ivee) [dict get $res ivee]
                }} $key $p]
            }
        }
    }
}

set t0 [clock milliseconds]
foreach corner $opt(-corners) {
    foreach temp $opt(-temps) {
        cap_jobs $corner $temp
        arc_jobs $corner $temp
        if {$vx::kind eq "latch"} {
            for {set i 0} {$i < [llength $SLEWS]} {incr i} {
                for {set j 0} {$j < [llength $SLEWS]} {incr j} {
                    foreach k {setup hold} { foreach d {rise fall} { cons_job $corner $temp $i $j $k $d } }
                }
            }
        }
    }
}
vx::wait
set elapsed [expr {([clock milliseconds]-$t0)/1000.0}]

# ------------------------------------------------------------------ assemble
proc mean {l} { return [expr {[tcl::mathop::+ {*}$l]/double([llength $l])}] }
set out [dict create]
dict set out cell $cell
dict set out kind $vx::kind
dict set out pins $vx::pins
dict set out inputs $vx::inputs
dict set out outputs $vx::outputs
dict set out slews_ps $SLEWS
dict set out loads_ff $LOADS
dict set out stated_swing_mv $::P::stated_swing_mv
set runs [dict create]
foreach corner $opt(-corners) {
    foreach temp $opt(-temps) {
        set key $corner/$temp
        set r [dict create]
        dict set r leakage_mw [format %.4f [expr {1000*abs($vx::vee)*[mean $R($key,ivee)]}]]
        set caps [dict create]
        foreach pr $vx::inputs { foreach p $pr { dict set caps $p [format %.3f [expr {1e15*[mean $R($key,cap,$p)]}]] } }
        dict set r cap_ff $caps
        # arcs: group the measurements by {from to when} ; when = the related input edge
        set arcs [dict create]
        set nS [llength $SLEWS]; set nL [llength $LOADS]
        for {set i 0} {$i < $nS} {incr i} {
            for {set j 0} {$j < $nL} {incr j} {
                if {![info exists R($key,meas,$i,$j)]} { vx::die "$key: no measurement at slew $i load $j" }
                foreach m $R($key,meas,$i,$j) {
                    lassign $m pin opin d delay tr en cdir
                    set type [expr {$pin eq "CK" ? "${cdir}_edge" : "combinational"}]
                    if {$type eq "rise_edge"} { set type rising_edge } elseif {$type eq "fall_edge"} { set type falling_edge }
                    dict lappend arcs [list $pin $opin $type] [list $d $i $j $delay $tr $en]
                }
            }
        }
        set arcout [dict create]
        dict for {a ms} $arcs {
            set ad [dict create]
            foreach d {rise fall} {
                foreach q {delay trans energy} col {3 4 5} scale {1e12 1e12 1e15} {
                    set rows {}
                    for {set i 0} {$i < $nS} {incr i} {
                        set row {}
                        for {set j 0} {$j < $nL} {incr j} {
                            set v [lmap m $ms {expr {[lindex $m 0] eq $d && [lindex $m 1] == $i && [lindex $m 2] == $j ? [lindex $m $col] : [continue]}}]
                            if {![llength $v]} { set row {}; break }
                            lappend row [f2 [expr {$scale*[mean $v]}]]
                        }
                        if {![llength $row]} { set rows {}; break }
                        lappend rows $row
                    }
                    if {[llength $rows]} { dict set ad ${d}_$q $rows }
                }
            }
            dict set arcout $a $ad
        }
        dict set r arcs $arcout
        if {$vx::kind eq "latch"} {
            set cons [dict create]
            foreach k {setup hold} {
                foreach d {rise fall} {
                    set rows {}
                    for {set i 0} {$i < $nS} {incr i} {
                        set row {}
                        for {set j 0} {$j < $nS} {incr j} { lappend row [f2 [expr {1e12*$R($key,cons,$k,$d,$i,$j)}]] }
                        lappend rows $row
                    }
                    dict set cons ${k}_$d $rows
                }
            }
            dict set r constraints [dict create {D CK} $cons]
        }
        dict set runs $key $r
    }
}
dict set out runs $runs
file mkdir [file dirname $outfile]
set fh [open $outfile w]
puts $fh "# characterisation of $cell ([file tail $opt(-netlist)]), written by bench/char_cell.tcl"
dict for {k v} $out { puts $fh [list $k $v] }
close $fh
puts "char_cell: $cell [llength $opt(-corners)] corners x [llength $opt(-temps)] temperatures, $vx::retries numeric retries, ${elapsed} s -> $outfile"
