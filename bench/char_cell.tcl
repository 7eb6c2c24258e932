#!/usr/bin/env tclsh
# char_cell.tcl -- Liberty characterisation of one Ulvex cell on its extracted netlist (ngspice 45,
# kit HBT models), every corner x temperature in parallel.
#
#  tclsh bench/char_cell.tcl -cell <cell> -netlist build/<cell>/<cell>.pex.spice -out build/<cell>/char.tcl
#        [-params cells/<cell>/params.tcl] [-corners {hbt_typ hbt_wcs}] [-temps {-40 27 125 150}] [-jobs N]
#        [-hints <libdir>]  (a library of earlier results, ulvex_<corner>_<T>C.lib: each setup/hold
#                            value found there is probed first, see "constraint hints" below)
#  -corners of hbt_typ hbt_wcs hbt_bcs, -temps in C within -55..200, neither empty (as bench/run_cell.tcl)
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

array set opt {-cell "" -netlist "" -out "" -params "" -corners {hbt_typ hbt_wcs} -temps {-40 27 125 150} -jobs 2 -hints ""}
if {[llength $argv] % 2} { vx::die "odd number of arguments: $argv" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { vx::die "unknown option $k (known: [lsort [array names opt]])" }
    set opt($k) $v
}
foreach k {-cell -netlist -out} { if {$opt($k) eq ""} { vx::die "missing $k" } }
if {[catch {ulx::kit} err]} { vx::die $err }
foreach e [list [ulx::corners_error $opt(-corners)] [ulx::temps_error $opt(-temps)]] { if {$e ne ""} { vx::die $e } }
set cell $opt(-cell)
if {$opt(-params) eq ""} { set opt(-params) [file join $ulx::repo cells $cell params.tcl] }
set outfile [file normalize $opt(-out)]
# a run folder of its own (char_runs.run<pid>), named char_runs when the run is over (ulx::rundir_done)
set rundir [ulx::rundir_start [file join [file dirname $outfile] char_runs]]
vx::init $cell $opt(-netlist) $opt(-params) $rundir
set ulx::maxjobs $opt(-jobs)

# ------------------------------------------------------------------ index (shared by every cell)
# input slew (20-80 %, ps) and output load (fF per output pin)
set SLEWS {5 20}
# a buffer or level shifter drives the fan-out of the tree (up to four demux2 clock pairs, 4 x 57 fF,
# and wire): its load index reaches 250 fF; the other cells drive one input pair
set LOADS [expr {$vx::kind eq "buf" ? {2 10 50 250} : {2 10}}]
set RES 0.5e-12    ;# constraint bisection resolution

proc edge_of {slew_ps} { return [expr {$slew_ps*1e-12/0.6}] }
proc f2 {v} { return [format %.2f $v] }

# ------------------------------------------------------------------ measurements of one transient
# events: list of {t pin} (pin D or CK: the input pair whose ramp is centred at t); returns for each
# event that moves an output pair: {event_index outpair dir delay_s trans_s energy_j}
# early: how long before an input's zero crossing an output crossing still counts (a follower's
# output pair can cross before its input pair: a negative delay)
proc analyse {dir events tstop edge {tskip 0} {early 0}} {
    set cols [vx::readdat [file join $dir tran.dat] $tstop]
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
            if {$te < $tskip} continue
            set a [expr {$te-$edge/2-1e-12}]
            set b [expr {$k+1 < $n ? [lindex $events $k+1 0]-$edge/2-1e-12 : $tstop}]
            set tc [vx::cross $tl $y 0 0 [expr {$te-$early}] $b]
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
# buffer / level shifter (no clock): D toggles every 200 ps from low (the output settles at 250 fF),
# four edges; every edge moves the output (a combinational arc D -> Q).
proc buf_arc_deck {corner temp slew load} {
    set e [edge_of $slew]
    set ev {{200e-12 D 1} {400e-12 D 0} {600e-12 D 1} {800e-12 D 0}}
    set st [vx::pwl dr 0 [lmap x $ev {list [lindex $x 0] [lindex $x 2]}] $e]
    set tstop 1000e-12
    return [list [vx::deck $corner $temp "arc s=$slew l=$load" $st -load $load -control [vx::tran_control $tstop 0.5e-12]] \
        [lmap x $ev {lrange $x 0 1}] $tstop $e]
}
# clocked cells without a transparent path (divider, 1:2 demux): a square clock, CK high first,
# edges 100 ps apart (6, or 9 with data); a cell with data gets a data pattern that changes half way between clock
# edges and makes every output move on every update edge (D at edge k = floor(k/2) mod 2), and the
# first 4 edges (which clear the pipeline) are not measured.
proc clock_arc_deck {corner temp slew load} {
    set e [edge_of $slew]
    set hasD [expr {"D" in $vx::pins}]
    set nedge [expr {$hasD ? 9 : 6}]
    set ev {}
    set v 1
    for {set k 1} {$k <= $nedge} {incr k} {
        set v [expr {1-$v}]; lappend ev [list [expr {$k*100e-12}] CK $v]
        if {$hasD} { lappend ev [list [expr {$k*100e-12+50e-12}] D [expr {(($k+1)/2) % 2}]] }
    }
    set st [vx::pwl cr 1 [lmap x $ev {expr {[lindex $x 1] eq "CK" ? [list [lindex $x 0] [lindex $x 2]] : [continue]}}] $e]
    if {$hasD} { append st [vx::pwl dr 0 [lmap x $ev {expr {[lindex $x 1] eq "D" ? [list [lindex $x 0] [lindex $x 2]] : [continue]}}] $e] }
    set tstop [expr {($nedge+1)*100e-12}]
    set ic {}
    if {!$hasD} { foreach pr $vx::outputs { lassign $pr p n; lappend ic [vx::net $p] 0 [vx::net $n] [expr {-$vx::sw}] } }
    return [list [vx::deck $corner $temp "arc s=$slew l=$load" $st -load $load -ic $ic -control [vx::tran_control $tstop 0.5e-12]] \
        [lmap x $ev {lrange $x 0 1}] $tstop $e [expr {$hasD ? 450e-12 : 0}]]
}
# latch constraint run: CK falls (closes) at 80 ps; D (from init) changes at 80 ps + off (|off| <= 32 ps);
# the state is read 150 ps after the closing edge.
proc latch_cons_deck {corner temp ckslew dslew init off sp} {
    set st [vx::pwl cr 1 {{80e-12 0}} [edge_of $ckslew]]
    append st [vx::pwl dr $init [list [list [expr {80e-12+$off}] [expr {1-$init}]]] [edge_of $dslew]]
    set ctl "save v(q) v(qn)\ntran 0.125p 230p 0 0.5p\nlet vd = v(q)-v(qn)\nlet vend = vd\[length(vd)-1\]\necho RES vend \$&vend\n"
    return [vx::deck $corner $temp "cons" $st -control $ctl]
}
# 1:2 demux constraint run for one output: its sampling clock edge at 60 ps (the clock starts at
# the other level), then edges every 50 ps; D (from init) changes at 60 ps + off (|off| <= 16 ps); the output is
# read 25 ps after its update edge (lag half periods after the sampling edge).
proc demux_cons_deck {corner temp ckslew dslew init off sp} {
    set out [dict get $sp out]; set lag [dict get $sp lag]
    set c0 [expr {[dict get $sp edge] eq "falling" ? 1 : 0}]
    set ev {}; set v $c0
    for {set k 0} {$k <= $lag} {incr k} { set v [expr {1-$v}]; lappend ev [list [expr {60e-12+$k*50e-12}] $v] }
    set st [vx::pwl cr $c0 $ev [edge_of $ckslew]]
    append st [vx::pwl dr $init [list [list [expr {60e-12+$off}] [expr {1-$init}]]] [edge_of $dslew]]
    set tstop [expr {60e-12+$lag*50e-12+25e-12}]
    set a [vx::net [lindex $out 0]]; set b [vx::net [lindex $out 1]]
    set ctl "save v($a) v($b)\ntran 0.25p [format %.4e $tstop] 0 1p\nlet vd = v($a)-v($b)\nlet vend = vd\[length(vd)-1\]\necho RES vend \$&vend\n"
    return [vx::deck $corner $temp "cons" $st -control $ctl]
}
# 1:2 demux function discovery: 10 clock cycles at 10 GHz, pseudo-random data at two bits per cycle;
# for each output pair: the clock edge it updates on and how many half periods (lag) before that
# edge its bit was sampled. R(key,seq) = dict {Q0 QN0} -> {update rise|fall lag m}
proc demux_discover {corner temp cb} {
    set seed 4321
    set ev {}; set bits {}; set v 1
    for {set k 1} {$k <= 20} {incr k} {
        set v [expr {1-$v}]; lappend ev [list [expr {$k*50e-12}] CK $v]
        set seed [expr {(1103515245*$seed + 12345) % 2147483648}]
        lappend bits [expr {($seed >> 16) & 1}]
    }
    set dev {}
    foreach b $bits x $ev { lappend dev [list [expr {[lindex $x 0]-25e-12}] $b] }
    set e [edge_of 5]
    set st [vx::pwl cr 1 [lmap x $ev {list [lindex $x 0] [lindex $x 2]}] $e]
    append st [vx::pwl dr [lindex $bits 0] [lrange $dev 1 end] $e]
    set deck [vx::deck $corner $temp discover $st -control [vx::tran_control 1050e-12 0.5e-12]]
    vx::sim [file join $::rundir ${corner}_T$temp discover] $deck [list apply {{key ev bits cb dir res} {
        set cols [vx::readdat [file join $dir tran.dat] 1050e-12]
        set tl [vx::col $cols time]
        set seq [dict create]
        foreach pr $vx::outputs {
            set y [vx::diff $cols $pr]
            set dirs {}
            foreach c [vx::crossings $tl $y 0.05] {
                set tc [lindex $c 0]; set last ""
                foreach x $ev { if {[lindex $x 0] < $tc} { set last $x } }
                if {$last ne "" && [lindex $last 0] > 200e-12} { lappend dirs [expr {[lindex $last 2] ? "rise" : "fall"}] }
            }
            set dirs [lsort -unique $dirs]
            if {[llength $dirs] != 1} { puts stderr "error: $key: output [lindex $pr 0] moves on clock edges '$dirs' (one edge expected)"; exit 3 }
            set u [lindex $dirs 0]
            set found ""
            for {set m 0} {$m <= 5 && $found eq ""} {incr m} {
                set ok 1; set n 0
                for {set k 5} {$k < 20} {incr k} {
                    set x [lindex $ev $k]
                    if {([lindex $x 2] ? "rise" : "fall") ne $u || $k-$m < 0} continue
                    set val [expr {[vx::interp $tl $y [expr {[lindex $x 0]+25e-12}]] > 0}]
                    if {$val != [lindex $bits [expr {$k-$m}]]} { set ok 0; break }
                    incr n
                }
                if {$ok && $n >= 5} { set found $m }
            }
            if {$found eq ""} { puts stderr "error: $key: output [lindex $pr 0] is no delayed copy of D sampled on a clock edge"; exit 3 }
            dict set seq $pr [list update $u lag $found]
        }
        set ::R($key,seq) $seq
        {*}$cb
    }} $corner/$temp $ev $bits [list $cb $corner $temp]]
}

# ------------------------------------------------------------------ jobs
array set R {}
# arcs: R(key,meas,<slew_i>,<load_j>) = list of {pin out dir delay trans energy related_edge}
proc arc_jobs {corner temp} {
    global SLEWS LOADS
    set key $corner/$temp
    for {set i 0} {$i < [llength $SLEWS]} {incr i} {
        for {set j 0} {$j < [llength $LOADS]} {incr j} {
            set skip 0
            if {$vx::kind eq "latch"} {
                lassign [latch_arc_deck $corner $temp [lindex $SLEWS $i] [lindex $LOADS $j]] deck ev tstop e
            } elseif {$vx::kind eq "buf"} {
                lassign [buf_arc_deck $corner $temp [lindex $SLEWS $i] [lindex $LOADS $j]] deck ev tstop e
                set skip 0
            } else {
                lassign [clock_arc_deck $corner $temp [lindex $SLEWS $i] [lindex $LOADS $j]] deck ev tstop e skip
            }
            set dir [file join $::rundir ${corner}_T$temp arc_${i}_$j]
            vx::sim $dir $deck [list apply {{key i j ev tstop e skip dir res} {
                foreach m [analyse $dir $ev $tstop $e $skip [expr {$vx::kind eq "buf" ? $e/2 : 0}]] {
                    lassign $m k pr d delay tr en
                    lassign [lindex $ev $k] te pin
                    if {$te < $skip} continue
                    # the edge of the related pin: rising/falling for CK, for D the data direction
                    lappend ::R($key,meas,$i,$j) [list $pin [lindex $pr 0] $d $delay $tr $en [clk_dir $ev $k]]
                }
            }} $key $i $j $ev $tstop $e $skip]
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

# constraint bisection: kind setup|hold, ddir rise|fall (data edge direction), sp: the run
# {deck latch|demux edge falling|rising out {P N} lag m}; R(key,cons,edge,kind,ddir,i,j)
proc cons_job {corner temp i j kind ddir sp} {
    set key $corner/$temp
    set g [dict get $sp edge],$kind,$ddir,$i,$j
    # setup: offset -s (data before clock); pass if final state = new value; find min s
    # hold : offset +h (data after clock); pass if final state = old value; find min h
    if {[info exists ::HINT($key,$g)]} {
        cons_probe $corner $temp $i $j $kind $ddir $sp $::HINT($key,$g) hint1 [list cons_hint_step 1]
        return
    }
    cons_bracket $corner $temp $i $j $kind $ddir $sp $::CONS_W0
}
# ---- constraint hints (-hints): the answer of the bisection below is the grid point h (a multiple
# of RES) that passes while h - RES fails; a boundary that moves monotonically with the offset has
# exactly one such point. A value h from an earlier library is therefore proved, or refuted, by those
# two runs: both as expected, the result is h, the same number the bisection would reach in 5 to 9
# runs; otherwise the full bisection runs from its usual bracket (the two probes count for nothing).
# A wrong hint costs two runs and changes no result (the twin in tests/suite/70_views.tcl).
array set HINT {}
set hint_stats [dict create proved 0 refuted 0]
# one run at offset x (run folder <kind>_<edge>_<ddir>_<i>_<j>_<tag>), for the bisection and the hints;
# cb gets {corner temp i j kind ddir sp x ok} appended (ok: the latch holds the value the kind asks for)
proc cons_probe {corner temp i j kind ddir sp x tag cb} {
    global SLEWS
    set init [expr {$ddir eq "rise" ? 0 : 1}]
    set off [expr {$kind eq "setup" ? -$x : $x}]
    set deck [[dict get $sp deck]_cons_deck $corner $temp [lindex $SLEWS $j] [lindex $SLEWS $i] $init $off $sp]
    set dir [file join $::rundir ${corner}_T$temp ${kind}_[dict get $sp edge]_${ddir}_${i}_${j}_$tag]
    vx::sim $dir $deck [list apply {{kind init cb dir res} {
        {*}$cb [cons_pass $kind $init [dict get $res vend]]
    }} $kind $init [list {*}$cb $corner $temp $i $j $kind $ddir $sp $x]]
}
proc cons_hint_step {step corner temp i j kind ddir sp x ok} {
    set g [dict get $sp edge],$kind,$ddir,$i,$j
    if {$step == 1 && $ok} {
        cons_probe $corner $temp $i $j $kind $ddir $sp [expr {$x-$::RES}] hint2 [list cons_hint_step 2]
        return
    }
    if {$step == 2 && !$ok} {
        set ::R($corner/$temp,cons,$g) $::HINT($corner/$temp,$g)
        dict incr ::hint_stats proved
        return
    }
    dict incr ::hint_stats refuted
    cons_bracket $corner $temp $i $j $kind $ddir $sp $::CONS_W0
}
# HINT(<corner>/<temp>,<edge>,<kind>,<ddir>,<i>,<j>) = seconds, from <libdir>/ulvex_<corner>_<T>C.lib
# (pin D, related pin CK; rows: D slew index i, columns: CK slew index j, as flow/liberty.tcl writes
# them). A library or cell that is missing gives no hints; a library that does not parse is an error.
proc read_hints {libdir cell corner temp} {
    set f [file join $libdir "ulvex_${corner}_[string map {- m} $temp]C.lib"]
    if {![file readable $f]} return
    if {[catch {lib::read $f} L]} { vx::die "-hints: $L" }
    if {![llength [lib::sub $L cell $cell]]} return
    if {[catch {lib::pin [lib::cell $L $cell] D} pin]} return
    foreach t [lib::timings $pin CK] {
        if {![regexp {^(setup|hold)_(rising|falling)$} [lib::attr $t timing_type] -> kind edge]} continue
        foreach ddir {rise fall} {
            # a hint library is optional, but a table that is there must read whole
            if {![llength [lib::sub $t ${ddir}_constraint]]} continue
            if {[catch {lib::table $t ${ddir}_constraint} rows]} { vx::die "-hints: $f: $cell $kind $edge $ddir: $rows" }
            for {set i 0} {$i < [llength $rows]} {incr i} {
                for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} {
                    set v [lindex $rows $i $j]
                    if {![string is double -strict $v]} { vx::die "-hints: $f: $cell $kind $edge $ddir: bad value '$v'" }
                    set ::HINT($corner/$temp,$edge,$kind,$ddir,$i,$j) [expr {$v*1e-12}]
                }
            }
        }
    }
}
# the bracket +-w starts at CONS_W0 (every constraint of the library so far lies within +-2.5 ps) and
# doubles, up to the deck's limit (the old fixed brackets: latch 32 ps, demux 16 ps, where the next
# clock edge of its deck comes near), while its low end still passes or its high end still fails. Every bracket
# is a power-of-two multiple of the resolution, so the bisection walks the same 0.5 ps grid whatever
# the bracket, and a monotone boundary gives the same answer from any bracket that holds it.
set CONS_W0 8e-12
proc cons_wmax {sp} { return [expr {[dict get $sp deck] eq "latch" ? 32e-12 : 16e-12}] }
proc cons_bracket {corner temp i j kind ddir sp w} {
    set key $corner/$temp
    set g [dict get $sp edge],$kind,$ddir,$i,$j
    set n [expr {[info exists ::B($key,$g)] ? [dict get $::B($key,$g) n] : 0}]
    set ::B($key,$g) [dict create lo -$w hi $w w $w n $n phase lo]
    cons_step $corner $temp $i $j $kind $ddir $sp -$w
}
proc cons_pass {kind init vend} {
    set newv [expr {1-$init}]
    set want [expr {$kind eq "setup" ? $newv : $init}]
    return [expr {$want ? $vend > 0 : $vend < 0}]
}
proc cons_step {corner temp i j kind ddir sp x} {
    set g [dict get $sp edge],$kind,$ddir,$i,$j
    dict incr ::B($corner/$temp,$g) n
    cons_probe $corner $temp $i $j $kind $ddir $sp $x [dict get $::B($corner/$temp,$g) n] cons_next
}
# the bracket and bisection after a run at offset x that passed (ok) or failed
proc cons_next {corner temp i j kind ddir sp x ok} {
    set key $corner/$temp
    set g [dict get $sp edge],$kind,$ddir,$i,$j
    set b $::B($key,$g)
    set ph [dict get $b phase]
    if {$ph in {lo hi} && ($ph eq "lo") == $ok} {
        # the boundary is outside the bracket: widen it, or stop where no latch of this kind belongs
        set w [expr {2*[dict get $b w]}]
        if {$w > [cons_wmax $sp]*1.0001} {
            puts stderr "error: $key $g [expr {$ok ? "passes at the lowest" : "fails at the highest"}] offset [expr {$x*1e12}] ps (the deck's bracket limit)"; exit 3
        }
        cons_bracket $corner $temp $i $j $kind $ddir $sp $w; return
    }
    if {$ph eq "lo"} {
        dict set b phase hi; set ::B($key,$g) $b
        cons_step $corner $temp $i $j $kind $ddir $sp [dict get $b hi]; return
    }
    if {$ph eq "hi"} {
        dict set b phase bis
    } else {
        if {$ok} { dict set b hi $x } else { dict set b lo $x }
    }
    set ::B($key,$g) $b
    set lo [dict get $b lo]; set hi [dict get $b hi]
    if {$hi - $lo <= $::RES*1.0001} { set ::R($key,cons,$g) $hi; return }
    cons_step $corner $temp $i $j $kind $ddir $sp [expr {($lo+$hi)/2.0}]
}
# the demux's constraint runs once its function is known: one per sampling edge, at the first
# index point only (the tables are scalar: these runs cost five latches each)
proc demux_cons_jobs {corner temp} {
    set key $corner/$temp
    set done {}
    dict for {pr s} $::R($key,seq) {
        set u [dict get $s update]; set lag [dict get $s lag]
        set sdir [expr {$lag % 2 ? ($u eq "rise" ? "fall" : "rise") : $u}]
        set edge [expr {$sdir eq "rise" ? "rising" : "falling"}]
        if {$edge in $done} continue
        lappend done $edge
        lappend ::R($key,consedges) $edge
        foreach k {setup hold} { foreach d {rise fall} { cons_job $corner $temp 0 0 $k $d [list deck demux edge $edge out $pr lag $lag] } }
    }
}

# input capacitance (AC 1 GHz, in series with the pin) and static current, per logic state; where
# latches hold (params.tcl hold_latches), once with every holding latch storing 1 and once storing 0
# (vx::hold_netfile), and the two averaged: the figure of the state, not of one stored value
proc cap_jobs {corner temp} {
    set key $corner/$temp
    foreach pr $vx::inputs {
        foreach p $pr {
            foreach {dr cr} {0 1 1 1 0 0 1 0} {
                # a divider has no data (dr), a buffer no clock (cr): one state of the missing input
                if {$vx::kind ne "latch" && $vx::kind ne "demux2" && $vx::kind ne "buf" && $dr} continue
                if {$vx::kind eq "buf" && !$cr} continue
                set st "VDR dr 0 $dr\nVCR cr 0 $cr\n"
                set holding [vx::holding $cr]
                set stored [expr {1 in $holding ? {1 0} : {-}}]
                foreach v $stored {
                    set hs [lmap x $holding {expr {$v eq "-" || !$x ? 0 : ($v ? 1 : -1)}}]
                    set ctl "op\n[vx::hold_probe]let iv = i(vee)\necho RES ivee \$&iv\nac lin 1 1e9 1e9\nlet c = -imag(i(vac$p))/(2*pi*1e9)\necho RES cap \$&c\n"
                    set dir [file join $::rundir ${corner}_T$temp cap_${p}_$dr$cr[expr {$v eq "-" ? "" : "_s$v"}]]
                    cap_run $corner $temp $p $dr $cr $hs $st $ctl $dir 0
                }
            }
        }
    }
}
# one static run; with clamps, at the gi-th gain of vx::hold_gains, the next one if ngspice fails
# or the solution is not the stated state (vx::hold_check)
proc cap_run {corner temp p dr cr hs st ctl dir gi} {
    set held [expr {[lsearch -not -exact $hs 0] >= 0}]
    set g [lindex $vx::hold_gains $gi]
    set again [list apply {{corner temp p dr cr hs st ctl dir gi why} {
        if {$gi+1 >= [llength $vx::hold_gains]} { vx::die "$dir: no clamp gain of $vx::hold_gains gives the stated state: $why" }
        incr vx::retries
        cap_run $corner $temp $p $dr $cr $hs $st $ctl $dir [expr {$gi+1}]
    }} $corner $temp $p $dr $cr $hs $st $ctl $dir $gi]
    vx::sim $dir [vx::deck $corner $temp "cap $p" $st -ac $p -hold $hs -holdg $g -control $ctl] [list apply {{key p st cr hs again dir res} {
        set why [vx::hold_check $res $cr $hs $dir]
        if {$why ne ""} { {*}$again $why; return }
        lappend ::R($key,cap,$p,$st) [dict get $res cap]
        lappend ::R($key,ivee,$p,$st) [dict get $res ivee]
    }} $corner/$temp $p $dr$cr $cr $hs $again] 0 [expr {$held ? [list apply {{again dir log} {
        {*}$again "ngspice: [lindex [regexp -all -inline -line {^.*[Ee]rror.*$} $log] 0]"
    }} $again] : ""}]
}
# the mean over the input states of the mean over the stored states of R(key,what,pin,state)
proc state_mean {key what pins} {
    set m {}
    foreach n [lsort [array names ::R "$key,$what,*"]] {
        if {[lindex [split $n ,] 2] in $pins} { lappend m [mean $::R($n)] }
    }
    return [mean $m]
}

if {$opt(-hints) ne ""} {
    if {![file isdirectory $opt(-hints)]} { vx::die "-hints: no library folder '$opt(-hints)'" }
    source [file join [file dirname $here] flow libparse.tcl]
    foreach corner $opt(-corners) { foreach temp $opt(-temps) { read_hints $opt(-hints) $cell $corner $temp } }
}
set t0 [clock milliseconds]
foreach corner $opt(-corners) {
    foreach temp $opt(-temps) {
        cap_jobs $corner $temp
        arc_jobs $corner $temp
        if {$vx::kind eq "latch"} {
            for {set i 0} {$i < [llength $SLEWS]} {incr i} {
                for {set j 0} {$j < [llength $SLEWS]} {incr j} {
                    foreach k {setup hold} { foreach d {rise fall} { cons_job $corner $temp $i $j $k $d {deck latch edge falling} } }
                }
            }
            set R($corner/$temp,consedges) falling
        }
        if {$vx::kind eq "demux2"} { demux_discover $corner $temp demux_cons_jobs }
    }
}
vx::wait
set elapsed [expr {([clock milliseconds]-$t0)/1000.0}]

# ------------------------------------------------------------------ assemble
# summed in sorted order: the runs report in the order they finish, and a sum in that order can
# round a table value either way between two runs (8.615 / 8.616 fF, seen in CI)
proc mean {l} {
    if {![llength $l]} { error "a mean of no values" }
    return [expr {[tcl::mathop::+ {*}[lsort -real $l]]/double([llength $l])}]
}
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
        # every input state's static run must have reported: a mean of nothing is no figure
        if {[catch {state_mean $key ivee [concat {*}$vx::inputs]} iv]} { vx::die "$key: no static current: $iv" }
        dict set r leakage_mw [format %.4f [expr {1000*abs($vx::vee)*$iv}]]
        set caps [dict create]
        foreach pr $vx::inputs {
            foreach p $pr {
                if {[catch {state_mean $key cap $p} cv]} { vx::die "$key: no input capacitance of $p: $cv" }
                dict set caps $p [format %.3f [expr {1e15*$cv}]]
            }
        }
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
        # every arc that was measured at all is measured at every index point, rising and falling:
        # a table with a hole cannot be written, and an arc left out for it would leave the
        # library without the arc (an edge attributed to another input at some points does this)
        set arcout [dict create]
        dict for {a ms} $arcs {
            set ad [dict create]
            set holes {}
            foreach d {rise fall} {
                foreach q {delay trans energy} col {3 4 5} scale {1e12 1e12 1e15} {
                    set rows {}
                    for {set i 0} {$i < $nS} {incr i} {
                        set row {}
                        for {set j 0} {$j < $nL} {incr j} {
                            set v [lmap m $ms {expr {[lindex $m 0] eq $d && [lindex $m 1] == $i && [lindex $m 2] == $j ? [lindex $m $col] : [continue]}}]
                            if {![llength $v]} { lappend holes "$d slew [lindex $SLEWS $i] ps load [lindex $LOADS $j] fF"; continue }
                            lappend row [f2 [expr {$scale*[mean $v]}]]
                        }
                        lappend rows $row
                    }
                    dict set ad ${d}_$q $rows
                }
            }
            if {[llength $holes]} { vx::die "$key: arc [join $a { -> }] has no output edge at [join [lsort -unique $holes] {; }] (measured at the other index points)" }
            dict set arcout $a $ad
        }
        dict set r arcs $arcout
        # constraints of D against each clock edge that samples it (latch: 2 x 2 tables; demux:
        # the first index point only)
        if {[info exists R($key,consedges)]} {
            set allc [dict create]
            foreach edge [lsort $R($key,consedges)] {
                set cons [dict create]
                set n [expr {$vx::kind eq "latch" ? $nS : 1}]
                foreach k {setup hold} {
                    foreach d {rise fall} {
                        set rows {}
                        for {set i 0} {$i < $n} {incr i} {
                            set row {}
                            for {set j 0} {$j < $n} {incr j} { lappend row [f2 [expr {1e12*$R($key,cons,$edge,$k,$d,$i,$j)}]] }
                            lappend rows $row
                        }
                        dict set cons ${k}_$d $rows
                    }
                }
                dict set allc [list D CK $edge] $cons
            }
            dict set r constraints $allc
        }
        if {[info exists R($key,seq)]} { dict set r seq $R($key,seq) }
        dict set runs $key $r
    }
}
dict set out runs $runs
set txt "# characterisation of $cell ([file tail $opt(-netlist)]), written by bench/char_cell.tcl\n"
dict for {k v} $out { append txt [list $k $v] \n }
ulx::write_atomic $outfile $txt
ulx::rundir_done $rundir
set hints [expr {$opt(-hints) eq "" ? "no hints" : "constraint hints from $opt(-hints): [dict get $hint_stats proved] proved, [dict get $hint_stats refuted] refuted"}]
puts "char_cell: $cell [llength $opt(-corners)] corners x [llength $opt(-temps)] temperatures, $vx::retries numeric retries, $hints, ${elapsed} s -> $outfile"
