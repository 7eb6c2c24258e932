# buf.tcl -- the buffer and level-shift bench kind (bench_kind buf), sourced by bench/run_cell.tcl.
#
# A buf cell passes its input pair D/DN to its output pair Q/QN, same sense, at another level or
# with another drive; it has no clock and no state.
# Function run: a square wave on D/DN at fck_ghz (pulse, the bench's edges). The output pair must
#   cross once per half period (hysteretic crossings of Q-QN at half the stated swing, every interval
#   0.5..1.5 half periods, as many as the input's, +-1 at the window's edges), reach the stated swing
#   single-ended in every period, and its delay is measured: input differential zero crossing to the
#   next output differential zero crossing, the mean over the window, rising and falling output apart.
# Rate search: a sine on D/DN at f GHz, bisected as the divider's toggle search (bench/run_cell.tcl);
#   works = the same crossing and swing checks. Reported as toggle_<load>_ghz: the frequency of the
#   clock the cell passes (a level shifter between two dividers passes the first one's output).
# Load fo1: the output pair drives the input pins the cell drives in the tree, named in its
#   params.tcl (set fo1_load {<cell> <P> <N> ?<count>?}), on <count> (default 1) copies of that
#   library cell, each with its own supply and bias master (the load cell's own, from its params.tcl;
#   not counted in the power), their other inputs held at their static levels. The load's netlist: -loadnet, else the load cell's
#   extraction beside the DUT's (build/<load>/<load>.pex.spice) when the DUT is an extraction, else
#   its hand CDL.
namespace eval buf {
    # A buffer has no state: after the settling periods every period of the periodic steady state is
    # the same, so 6 checked periods (12 output transitions) say what 16 would. Its fan-out load is
    # the costly part (two extracted demux2 cells for ulx_ecl_lshift_2), so the runs are kept short:
    # the functional run at 8 GHz (its edges, 20 ps, are a sixth of the half period).
    variable fck_ghz 8.0     ;# functional run
    variable settle 2        ;# input periods before the window
    variable window 6        ;# input periods checked (12 output transitions)
    variable pins {VCC VEE VBIAS D DN Q QN}
    variable outvecs {v(q) v(qn) v(d) v(dn)}
    variable load {}         ;# {cell P N} of the fo1 load, from params fo1_load
    variable loadnet ""      ;# its netlist, converted, in the run folder
}

# {deck-lines tstop tmax} of a data wave at f GHz, shape pulse | sine, on the control node dr
proc buf::stim {fghz shape} {
    variable settle; variable window
    set T [expr {1e-9/$fghz}]; set e [expr {min($::edge_ps*1e-12, 0.3*$T/2)}]
    set dl [level_ref $::P::data_level_vbe]
    if {$shape eq "pulse"} {
        set st "VDR dr 0 PULSE(0 1 [format %.4e [expr {$T/4}]] $e $e [format %.4e [expr {$T/2-$e}]] [format %.4e $T])\n"
        set tmax [expr {min($T/50, $e/4)}]
    } else {
        set st "BDR dr 0 V=0.5-0.5*cos(2*pi*${fghz}e9*time)\n"
        set tmax [expr {$T/40}]
    }
    append st "BD d 0 V=$dl-$::sw*(1-v(dr))\nBDN dn 0 V=$dl-$::sw*v(dr)\n"
    return [list $st [expr {($settle+$window)*$T}] $tmax]
}

# hysteretic crossings of y (threshold +-h): list of {t dir}; t interpolated at the zero crossing
proc buf::crossings {tl y h} {
    set state 0; set res {}; set pt ""; set py ""; set tz ""
    foreach t $tl v $y {
        if {$pt ne "" && (($py < 0 && $v >= 0) || ($py > 0 && $v <= 0))} { set tz [expr {$pt + (0-$py)*($t-$pt)/($v-$py)}] }
        if {$v > $h && $state != 1} { if {$state != 0} { lappend res [list $tz 1] }; set state 1 }
        if {$v < -$h && $state != -1} { if {$state != 0} { lappend res [list $tz -1] }; set state -1 }
        set pt $t; set py $v
    }
    return $res
}

# evaluation of a run at f GHz: dict divides (the output follows), transitions, expected, swing_mv,
# power_mw, delay_rise_ps, delay_fall_ps (input zero crossing to the next output zero crossing)
proc buf::eval {dir fghz} {
    variable settle; variable window
    set cols [readdat [file join $dir tran.dat]]
    set tl [col $cols time]; set q [col $cols v(q)]; set qn [col $cols v(qn)]; set ivee [col $cols i(vee)]
    set d [col $cols v(d)]; set dn [col $cols v(dn)]
    set T [expr {1e-9/$fghz}]
    set t0 [expr {$settle*$T}]; set t1 [expr {($settle+$window)*$T}]
    check_span $tl $t1 [file join $dir tran.dat]
    set stated [expr {$::P::stated_swing_mv/1000.0}]
    set y [lmap a $q b $qn {expr {$a-$b}}]
    set x [lmap a $d b $dn {expr {$a-$b}}]
    set xs [lmap c [crossings $tl $y [expr {$stated/2}]] {expr {[lindex $c 0] > $t0 && [lindex $c 0] <= $t1 ? $c : [continue]}}]
    set n [llength $xs]
    set regular 1
    for {set i 1} {$i < $n} {incr i} {
        set dt [expr {[lindex $xs $i 0]-[lindex $xs $i-1 0]}]
        if {$dt < 0.25*$T || $dt > 0.75*$T} { set regular 0 }
        if {[lindex $xs $i 1] == [lindex $xs $i-1 1]} { set regular 0 }
    }
    if {$n >= 2 && ([lindex $xs 0 0] > $t0 + 0.75*$T || [lindex $xs end 0] < $t1 - 0.75*$T)} { set regular 0 }
    set follows [expr {abs($n - 2*$window) <= 1 && $regular}]
    # swing per input period, single-ended, min over Q and QN
    set sw 1e9
    for {set k 0} {$k < $window} {incr k} {
        set a [expr {$t0 + $k*$T}]; set b [expr {$a + $T}]
        foreach v [list $q $qn] {
            set mx -1e9; set mn 1e9
            foreach t $tl s $v { if {$t >= $a && $t <= $b} { if {$s > $mx} {set mx $s}; if {$s < $mn} {set mn $s} } }
            set sw [expr {min($sw, $mx-$mn)}]
        }
    }
    # delay: each input zero crossing in the window to the output's next crossing of the same sense
    set dr {}; set df {}
    set ys [crossings $tl $y [expr {$stated/2}]]
    foreach c [crossings $tl $x 0.05] {
        lassign $c tin dir
        if {$tin <= $t0 || $tin > $t1 - $T/2} continue
        foreach o $ys {
            if {[lindex $o 0] > $tin - 0.25*$T && [lindex $o 1] == $dir} {
                if {[lindex $o 0] < $tin + 0.5*$T} { if {$dir > 0} { lappend dr [expr {[lindex $o 0]-$tin}] } else { lappend df [expr {[lindex $o 0]-$tin}] } }
                break
            }
        }
    }
    set mean {{l} { expr {[llength $l] ? 1e12*[tcl::mathop::+ {*}$l]/[llength $l] : ""} }}
    set p [expr {1000*abs($::vee)*[tavg $tl $ivee $t0 $t1]}]
    return [dict create divides $follows transitions $n expected [expr {2*$window}] swing_mv [expr {1000*$sw}] power_mw $p \
        delay_rise_ps [apply $mean $dr] delay_fall_ps [apply $mean $df]]
}

# the fo1 load: the cell params name, its netlist converted into the run folder (once)
proc buf::load_setup {rundir dutnet net} {
    variable load; variable loadnet
    if {![info exists ::P::fo1_load]} { error "params.tcl of a buf cell must set fo1_load {<cell> <P> <N> ?<count>?} (what its outputs drive in the tree)" }
    set load $::P::fo1_load
    if {[llength $load] == 3} { lappend load 1 }
    lassign $load lc - - count
    set lp [file join $::ulx::repo cells $lc params.tcl]
    if {[llength $load] != 4 || ![file readable $lp] || ![string is integer -strict $count] || $count < 1} { error "fo1_load '$::P::fo1_load': give {<library cell> <P pin> <N pin> ?<count>?} (no $lp)" }
    if {$net eq ""} {
        set net [expr {[string match *.pex.spice $dutnet] ? [file join [file dirname [file dirname $dutnet]] $lc $lc.pex.spice] : [file join $::ulx::repo cells $lc $lc.cdl]}]
    }
    if {![file readable $net]} { error "no netlist of the fo1 load $lc: $net (make CELL=$lc pex)" }
    namespace eval ::L {}
    dict for {v x} [ulx::params_of $lp {nx tail_target_ma rdegen_w_um rdegen_l_um bias_nx bias_rdegen_l_um data_level_vbe clock_level_vbe}] { set ::L::$v $x }
    set ntext [ulx::readfile $net]
    set err [ulx::netlist_error $net $ntext]
    if {$err ne ""} { error "fo1 load netlist: $err" }
    set stext [cdl2spice::convert $ntext VEE]
    set f [file join $rundir load_$lc.spice]
    ulx::writefile $f $stext\n
    # the load's pins, in its subckt's order
    set lpins {}
    foreach line [cdl2spice::logical_lines $stext] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $toks 0] .subckt] && [string equal -nocase [lindex $toks 1] $lc]} {
            set lpins [lmap p [lrange $toks 2 end] {expr {[string first = $p] < 0 ? [string toupper $p] : [continue]}}]
            break
        }
    }
    if {![llength $lpins]} { error "no .subckt $lc in $net" }
    foreach p [lrange $load 1 2] { if {$p ni $lpins} { error "fo1 load $lc has no pin $p" } }
    set loadnet [list $f $lpins]
}

# deck lines of the fo1 load: its netlist, its own supply and bias master, its other inputs static
proc buf::load_lines {} {
    variable load; variable loadnet
    lassign $load lc pp pn count
    lassign $loadnet f lpins
    set nx [expr {[info exists ::L::bias_nx] ? $::L::bias_nx : [dict get $::L::nx tail]}]
    set rl [expr {[info exists ::L::bias_rdegen_l_um] ? $::L::bias_rdegen_l_um : $::L::rdegen_l_um}]
    set d "* fan-out load: $count x $lc, its $pp/$pn driven by Q/QN, on its own supply and bias master\n.include $f\n"
    append d "VEEL veel 0 $::vee\n"
    # static inputs at the load's own levels (its data level, its clock level), the N side one swing lower
    set lvl [dict create D [expr {[info exists ::L::data_level_vbe] ? $::L::data_level_vbe : 0}] CK [expr {[info exists ::L::clock_level_vbe] ? $::L::clock_level_vbe : 1}]]
    set map [dict create VCC 0 VEE veel VBIAS vbiasl $pp q $pn qn]
    foreach {p n} {D DN CK CKN} {
        if {$p ni $lpins || [dict exists $map $p]} continue
        set v [level_ref [dict get $lvl $p]]
        append d "BL$p l_[string tolower $p] 0 V=$v\nBL$n l_[string tolower $n] 0 V=$v-$::sw\n"
        dict set map $p l_[string tolower $p]; dict set map $n l_[string tolower $n]
    }
    for {set k 0} {$k < $count} {incr k} {
        append d "IREFL$k 0 vbiasl$k ${::L::tail_target_ma}m\n"
        append d "XQML$k vbiasl$k vbiasl$k xmel$k veel npn13G2 Nx=$nx le=0.9u we=0.07u\nXRML$k xmel$k veel veel rppd w=${::L::rdegen_w_um}u l=${rl}u\n"
        dict set map VBIAS vbiasl$k
        append d "XLOAD$k [join [lmap p $lpins {expr {[dict exists $map $p] ? [dict get $map $p] : "lo${k}_[string tolower $p]"}}]] $lc\n"
    }
    return $d
}
