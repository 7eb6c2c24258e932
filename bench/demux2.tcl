# demux2.tcl -- the 1:2 DEMUX bench kind (bench_kind demux2), sourced by bench/run_cell.tcl.
#
# Stimulus: a PRBS7 data stream (x^7 + x^6 + 1, seed all ones) at rate R = 2 f on D/DN and the
# half-rate clock f on CK/CKN. Bit j is centred at t = j*UI (UI = 1/R, T = 1/f = 2 UI); the clock
# rises at t = m*T and falls at (m+1/2)*T, i.e. in the middle of bits 2m and 2m+1.
# Expected: after the rising edge m both outputs change together; until the next rising edge
#   Q1 = bit 2m   (sampled by L4 at rising edge m)
#   Q0 = bit 2m-1 (sampled by L1 at the falling edge before it)
# Check: for every rising edge m of the window, Q1-Q1N and Q0-Q0N must keep the expected sign
# beyond half the stated single-ended swing over the whole second half of the output bit
# [m*T + T/2, (m+1)*T - T/50]: both outputs right and valid in a common window, i.e. aligned on the
# same clock edge (an output that changed on the falling edge would show the other bit there).
# Swing: per output, the lowest "high" minus the highest "low" single-ended level at 3/4 of each
# output bit (clock low, L3 and L5 holding), min over Q0, Q0N, Q1, Q1N.
# Function run: pulse clock at demux_fck_ghz (edges edge_ps). Rate search: sine clock, bisection
# of the clock frequency between -fmin and -fmax GHz (as the divider's toggle search; the cell's
# params.tcl may lower the upper end with rate_fmax_ghz); works =
# every bit right and the stated swing; the reported data rate is 2 x the highest working clock.
namespace eval demux2 {
    variable fck_ghz 4.0     ;# functional run: 8 Gb/s (bench/run_cell.tcl div_fck_ghz)
    variable settle 4        ;# clock cycles before the window (8 bits)
    variable window 32       ;# clock cycles checked in the functional run (64 bits, 32 per output)
    variable window_search 16 ;# clock cycles checked per search step (32 bits, 16 per output)
    variable pins {VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N}
    variable outvecs {v(q0) v(q0n) v(q1) v(q1n) v(d) v(dn)}
}

# n bits of PRBS7 (x^7 + x^6 + 1), seed 1111111
proc demux2::prbs7 {n} {
    set r 0x7f; set out {}
    for {set i 0} {$i < $n} {incr i} {
        set b [expr {(($r >> 6) ^ ($r >> 5)) & 1}]
        set r [expr {(($r << 1) | $b) & 0x7f}]
        lappend out $b
    }
    return $out
}

# stimulus for clock f (GHz), shape pulse|sine, window cycles: {deck-lines tstop tmax}
proc demux2::stim {fghz shape win} {
    variable settle
    set T [expr {1e-9/$fghz}]; set ui [expr {$T/2}]
    set nb [expr {2*($settle+$win)+2}]
    set bits [prbs7 $nb]
    # data edges: the bench's edge time, at most 30 % of a bit
    set e [expr {min($::edge_ps*1e-12, 0.3*$ui)}]
    set pwl "0 [lindex $bits 0]"
    set prev [lindex $bits 0]
    for {set j 1} {$j < $nb} {incr j} {
        set b [lindex $bits $j]
        if {$b != $prev} {
            set t [expr {($j-0.5)*$ui}]
            append pwl " [format %.4e [expr {$t-$e/2}]] $prev [format %.4e [expr {$t+$e/2}]] $b"
        }
        set prev $b
    }
    set dl [level_ref $::P::data_level_vbe]
    set st "VDR dr 0 PWL($pwl)\nBD d 0 V=$dl-$::sw*(1-v(dr))\nBDN dn 0 V=$dl-$::sw*v(dr)\n"
    if {$shape eq "pulse"} {
        set ec [expr {$::edge_ps*1e-12}]
        append st "VCR cr 0 PULSE(0 1 [format %.4e [expr {$T-$ec/2}]] $ec $ec [format %.4e [expr {$T/2-$ec}]] [format %.4e $T])\n"
        set tmax [expr {min($T/50, $e/4)}]
    } else {
        append st "VCR cr 0 SIN(0.5 0.5 ${fghz}g)\n"
        set tmax [expr {min($T/40, $e/4)}]
    }
    return [list $st [expr {($settle+$win+1)*$T}] $tmax $bits]
}

# checks a run (demux2::check): dict ok errors nchecked swing_mv power_mw detail
proc demux2::check {dir fghz win bits} {
    variable settle
    set cols [::readdat [file join $dir tran.dat]]
    set tl [::col $cols time]
    foreach v {q0 q0n q1 q1n} { set $v [::col $cols v($v)] }
    set ivee [::col $cols i(vee)]
    set T [expr {1e-9/$fghz}]
    ::check_span $tl [expr {($settle+$win+1)*$T}] [file join $dir tran.dat]
    set h [expr {$::P::stated_swing_mv/2000.0}]
    set errs 0; set n 0; set detail {}
    set lv [dict create]
    # index walk over the time points, window by window
    set np [llength $tl]; set i 0
    for {set m $settle} {$m < $settle+$win} {incr m} {
        set exp [dict create 0 [lindex $bits [expr {2*$m-1}]] 1 [lindex $bits [expr {2*$m}]]]
        set ta [expr {$m*$T + $T/2}]; set tb [expr {($m+1)*$T - $T/50}]
        while {$i < $np && [lindex $tl $i] < $ta} { incr i }
        set bad [dict create 0 0 1 0]
        set pts [list $ta]
        for {set k $i} {$k < $np && [lindex $tl $k] <= $tb} {incr k} { lappend pts [lindex $tl $k] }
        lappend pts $tb
        foreach t $pts {
            foreach o {0 1} p [list $q0 $q1] pn [list $q0n $q1n] {
                set vd [expr {[::interpv $tl $p $t] - [::interpv $tl $pn $t]}]
                set e [dict get $exp $o]
                if {($e && $vd < $h) || (!$e && $vd > -$h)} {
                    if {![dict get $bad $o]} { lappend detail [format "Q%d bit at edge %d (t=%.0fps) exp=%d vdiff=%.0fmV" $o $m [expr {$t*1e12}] $e [expr {$vd*1000}]] }
                    dict set bad $o 1
                }
            }
        }
        incr errs [expr {[dict get $bad 0] + [dict get $bad 1]}]
        incr n 2
        # single-ended levels in the middle of the checked window (clock fully low: the output
        # latches L3 and L5 hold)
        set tm [expr {$m*$T + 0.75*$T}]
        foreach o {0 1} p [list $q0 $q1] pn [list $q0n $q1n] {
            set e [dict get $exp $o]
            dict lappend lv Q$o,$e [::interpv $tl $p $tm]
            dict lappend lv Q${o}N,[expr {!$e}] [::interpv $tl $pn $tm]
        }
    }
    set sw 1e9
    foreach o {Q0 Q0N Q1 Q1N} {
        if {![dict exists $lv $o,1] || ![dict exists $lv $o,0]} { set sw 0; continue }
        set sw [expr {min($sw, [tcl::mathfunc::min {*}[dict get $lv $o,1]] - [tcl::mathfunc::max {*}[dict get $lv $o,0]])}]
    }
    set t0 [expr {$settle*$T}]; set t1 [expr {($settle+$win)*$T}]
    set p [expr {1000*abs($::vee)*[::tavg $tl $ivee $t0 $t1]}]
    return [dict create ok [expr {$errs == 0}] errors $errs nchecked $n swing_mv [expr {1000*$sw}] power_mw $p \
        detail [join [lrange $detail 0 3] "; "]]
}

# functional run and the rate search for one corner/temperature
proc demux2::schedule {key corner temp dir} {
    variable fck_ghz; variable window
    lassign [stim $fck_ghz pulse $window] st tstop tmax bits
    incr ::pending
    ::sim $dir/func [::deck $corner $temp func $st $tstop $tmax $::headload $fck_ghz] [list apply {{key dir bits res log rc} {
        if {[::check_log $key func $res $log $rc]} {
            if {[catch {demux2::check $dir $demux2::fck_ghz $demux2::window $bits} ev]} {
                ::add_error $key "analysis: $ev"
            } else {
                dict set ::R($key) function [expr {[dict get $ev ok] ? "pass" : "fail"}]
                dict set ::R($key) bits_checked [dict get $ev nchecked]
                if {![dict get $ev ok]} { dict set ::R($key) function_detail "[dict get $ev errors] of [dict get $ev nchecked] output bits wrong: [dict get $ev detail]" }
                dict set ::R($key) swing_mv [format %.1f [dict get $ev swing_mv]]
                dict set ::R($key) power_mw [format %.3f [dict get $ev power_mw]]
                ::measure_headroom $key $dir
            }
        }
        ::finish_one
    }} $key $dir/func $bits]
    # rate search (bench/run_cell.tcl search_*) at the headline load, then the others
    ::search_start $key $::headload $dir ""
}
# upper end of the clock search: -fmax, or the cell's rate_fmax_ghz if lower (params.tcl)
proc demux2::fmax {} {
    if {[info exists ::P::rate_fmax_ghz]} { return [expr {min($::P::rate_fmax_ghz, $::opt(-fmax))}] }
    return $::opt(-fmax)
}

# JSON fields of one run (appended to the run's object by run_cell.tcl): the headline load's rate
# as data_rate_gbps and its search as rate_search; every load's by name.
proc demux2::json {r} {
    set j ", \"load\": \"$::headload\", \"clock_search_ghz\": \[$::opt(-fmin), [demux2::fmax]\]"
    append j ", \"data_rate_gbps\": [demux2::gbps [lindex [::search_result $r $::headload] 0]]"
    if {[dict exists $r bits_checked]} { append j ", \"bits_checked\": [dict get $r bits_checked]" }
    foreach l $::opt(-loads) {
        lassign [::search_result $r $l] lo tr note
        set sfx [expr {$l eq $::headload ? "" : "_$l"}]
        append j ", \"data_rate_${l}_gbps\": [demux2::gbps $lo], \"rate_search$sfx\": \[[join [lmap x $tr {
            lassign $x f w s e
            format {{"clock_ghz": %s, "data_gbps": %s, "works": %s, "swing_mv": %s, "bit_errors": %s}} $f [expr {2.0*$f}] [expr {$w?"true":"false"}] $s $e
        }] {, }]\]"
        if {$note ne ""} { append j ", \"rate_${l}_note\": \"$note clock\"" }
    }
    return $j
}
proc demux2::gbps {clock} { return [expr {$clock eq "" ? "null" : [format %.3f [expr {2.0*$clock}]]}] }
proc demux2::rate_of {r {load ""}} {
    if {$load eq ""} { set load $::headload }
    set lo [lindex [::search_result $r $load] 0]
    if {$lo eq ""} { return "" }
    return [format %.1f [expr {2.0*$lo}]]
}
