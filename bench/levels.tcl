#!/usr/bin/env tclsh
# levels.tcl -- a cell's level plan, post-layout: each input pair's window and each output's levels.
#
#  tclsh bench/levels.tcl -cell <cell> -netlist build/<cell>/<cell>.pex.spice -out build/<cell>/levels.tcl
#        [-corners {hbt_typ hbt_wcs}] [-temps {-40 27 125}] [-jobs N] [-verify reports/levels.csv]
#
# The judge is bench/model_check.tcl -judge function: ngspice on the extraction against the cell's
# Verilog model, cycle by cycle (24 cycles of 100 ps, a pseudo-random data pattern), every output at
# the cell's stated swing. An input pair is driven at the stated level and swing, except:
#   cm_hi_mv : its common mode moved up by this much (the other inputs stated)      searched 0..800
#   cm_lo_mv : moved down (a negative number)                                        searched 0..-1000
#   swing_mv : its single-ended swing, at the stated common mode                    searched drive..0
# Each is bisected to 25 mV (10 mV for the swing) from a bracket whose inner end is the stated drive
# (which must pass); a far end that still passes is recorded with no failing value (the window
# reaches at least that far). A run that ngspice cannot finish counts as failing: the cell does not
# work there. The outputs' high and low levels (V, VCC = 0) come from the stated-drive run.
# -verify: no search; every committed pass value is run again and must pass, every committed fail
# value must fail, at the corner and temperature that bind the window (the smallest cm_hi, the
# largest cm_lo, the largest swing, each in absolute volts), and the output levels of the stated runs
# at hbt_typ 27 C and hbt_wcs 125 C must equal the committed ones within 2 mV.
# Output: a Tcl dict {cell .. in {D {<corner>/<T> {nominal_cm_v .. cm_hi_mv {pass fail} ..}}} out {..}}
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join [file dirname $here] flow levels_lib.tcl]
proc die {m} { puts stderr "levels: error: $m"; exit 2 }
array set opt {-cell "" -netlist "" -out "" -corners {hbt_typ hbt_wcs} -temps {-40 27 125} -jobs 2 -verify ""}
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
foreach k {-cell -netlist -out} { if {$opt($k) eq ""} { die "missing $k" } }
foreach e [list [ulx::corners_error $opt(-corners)] [ulx::temps_error $opt(-temps)]] { if {$e ne ""} { die $e } }
set cell $opt(-cell)
set cdir [file join $ulx::repo cells $cell]
if {![file isdirectory $cdir]} { die "unknown cell '$cell' (no $cdir)" }
if {![file readable $opt(-netlist)]} { die "netlist not found: $opt(-netlist) (make CELL=$cell pex)" }
set vlog [file join $ulx::repo verilog $cell.v]
if {![file readable $vlog]} { die "no Verilog model $vlog" }
set P [ulx::params_of [file join $cdir params.tcl] {drive_swing_mv data_level_vbe clock_level_vbe}]
# the levels' defaults of bench/lib.tcl ulx::bench_levels (a CML cell sets none)
foreach {v d} {data_level_vbe 0 clock_level_vbe 1} { if {![dict exists $P $v]} { dict set P $v $d } }
set sw [dict get $P drive_swing_mv]
regexp -line -nocase "^\\.SUBCKT\\s+$cell\\s+(.*)$" [ulx::readfile [file join $cdir $cell.cdl]] -> pins
set pairs [lmap p {D CK} {expr {$p in $pins ? $p : [continue]}}]
set outs [lmap p {Q QN Q0 Q0N Q1 Q1N} {expr {$p in $pins ? $p : [continue]}}]
set rundir [file normalize $opt(-out)].runs
file delete -force $rundir
file mkdir $rundir
set ulx::maxjobs $opt(-jobs)

# ---- a pool of model_check processes; cb gets {pass levels}
set running 0; set queue {}; set pending 0
proc probe {tag corner temp drive cb} {
    global opt cell vlog rundir
    set dir [file join $rundir $tag]
    set cmd [list tclsh [file join $::here model_check.tcl] -cell $cell -netlist [file normalize $opt(-netlist)] -verilog $vlog \
        -corner $corner -temp $temp -judge function -drive $drive -out $dir -levels $dir.levels]
    lappend ::queue [list $cmd $dir $cb]
    incr ::pending
    pump
}
proc pump {} {
    while {$::running < $::opt(-jobs) && [llength $::queue]} {
        lassign [lindex $::queue 0] cmd dir cb
        set ::queue [lrange $::queue 1 end]
        set ch [open "|$cmd 2>@1" r]
        fconfigure $ch -blocking 0
        set ::obuf($ch) ""
        incr ::running
        fileevent $ch readable [list done $ch $dir $cb]
    }
}
proc done {ch dir cb} {
    append ::obuf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set log $::obuf($ch); unset ::obuf($ch)
    catch {close $ch}
    incr ::running -1
    ulx::writefile $dir.log $log
    set pass [regexp {MODEL PASS} $log]
    set lv {}
    if {$pass && [file exists $dir.levels]} { set lv [string trim [ulx::readfile $dir.levels]] }
    # a probe's verdict is its log (kept beside); its waveforms (~0.3 MB, ~200 probes a cell) are not
    file delete -force $dir
    # the callback may queue further probes: count this one done only after it
    {*}$cb $pass $lv
    incr ::pending -1
    pump
    if {$::pending == 0} { set ::alldone 1 }
}

# the drive of pair p with quantity q at value v (the others stated)
proc drive_of {p q v} {
    switch $q {
        cm_hi_mv - cm_lo_mv { return [list $p $v $::sw] }
        swing_mv           { return [list $p 0 $v] }
    }
}
set far {cm_hi_mv 800 cm_lo_mv -1000 swing_mv 0}
set res {cm_hi_mv 25 cm_lo_mv 25 swing_mv 10}
proc inner {q} { return [expr {$q eq "swing_mv" ? $::sw : 0}] }

# ---- search: bisect between a passing and a failing value on the resolution grid
proc bisect {p ct q pv fv} {
    set r [dict get $::res $q]
    set m [expr {round(($pv+$fv)/2.0/$r)*$r}]
    if {$fv eq "" || abs($fv-$pv) <= $r || $m == $pv || $m == $fv} {
        dict set ::R $p $ct $q [list $pv $fv]
        return
    }
    lassign [split $ct /] corner temp
    probe ${p}_[string map {/ _} $ct]_${q}_$m $corner $temp [drive_of $p $q $m] [list apply {{p ct q pv fv m pass lv} {
        if {$pass} { bisect $p $ct $q $m $fv } else { bisect $p $ct $q $pv $m }
    }} $p $ct $q $pv $fv $m]
}
proc search {p ct} {
    lassign [split $ct /] corner temp
    probe ${p}_[string map {/ _} $ct]_stated $corner $temp [list $p 0 $::sw] [list apply {{p ct pass lv} {
        if {!$pass} { dict set ::R $p $ct error "fails at the stated drive"; return }
        dict set ::OUT $ct $lv
        foreach q {cm_hi_mv cm_lo_mv swing_mv} {
            set f [dict get $::far $q]
            lassign [split $ct /] corner temp
            probe ${p}_[string map {/ _} $ct]_${q}_$f $corner $temp [drive_of $p $q $f] [list apply {{p ct q f pass lv} {
                if {$pass} { dict set ::R $p $ct $q [list $f ""] } else { bisect $p $ct $q [inner $q] $f }
            }} $p $ct $q $f]
        }
    }} $p $ct]
}

# nominal common mode of a pair (V): its level reference at this corner and temperature less half
# the stated swing, from an operating point of the bench's references (bench/views_lib.tcl)
proc nominal_cm {p corner temp} {
    set n [expr {$p eq "D" ? [dict get $::P data_level_vbe] : [dict get $::P clock_level_vbe]}]
    set key $corner/$temp/$n
    if {![info exists ::NOM($key)]} {
        if {$n == 0} { set ::NOM($key) 0.0 } else {
            namespace eval ::P {}
            foreach {k v} [ulx::params_of [file join $::cdir params.tcl] {vee_v tail_target_ma rdegen_w_um rdegen_l_um nx bias_nx bias_rdegen_l_um}] { set ::P::$k $v }
            set lv [ulx::level_op [file join $::rundir lv_${corner}_$temp] $corner $temp]
            if {$lv eq ""} { die "no operating point of the level references at $corner $temp" }
            set ::NOM($key) [lindex $lv $n]
        }
    }
    return [format %.4f [expr {$::NOM($key) - $::sw/2000.0}]]
}

set R [dict create]; set OUT [dict create]
set cts {}
foreach corner $opt(-corners) { foreach temp $opt(-temps) { lappend cts $corner/$temp } }

# the stated common modes first: a cell whose references do not solve stops before any search
foreach p $pairs { foreach ct $cts { lassign [split $ct /] corner temp; nominal_cm $p $corner $temp } }
if {$opt(-verify) eq ""} {
    foreach p $pairs { foreach ct $cts { search $p $ct } }
} else {
    if {![file readable $opt(-verify)]} { die "-verify: no file $opt(-verify)" }
    set rows [ulx::read_levels $opt(-verify)]
    set faults {}
    set nver 0
    foreach p $pairs {
        foreach q {cm_hi_mv cm_lo_mv swing_mv} {
            # the binding row: tightest in absolute volts (cm) or largest swing
            set best ""; set bv ""
            foreach r $rows {
                if {[dict get $r cell] ne $cell || [dict get $r pins] ne $p || [dict get $r what] ne $q} continue
                set pv [dict get $r pass]
                set v [expr {$q eq "swing_mv" ? $pv : [dict get $r nominal_cm_v] + $pv/1000.0}]
                if {$best eq "" || ($q eq "cm_hi_mv" && $v < $bv) || ($q ne "cm_hi_mv" && $v > $bv)} { set best $r; set bv $v }
            }
            if {$best eq ""} { lappend faults "$cell $p $q: no committed row in $opt(-verify)"; continue }
            set corner [dict get $best corner]; set temp [dict get $best temp_c]
            foreach {v want} [list [dict get $best pass] 1 [dict get $best fail] 0] {
                if {$v eq ""} continue
                incr nver
                probe ${p}_${corner}_${temp}_${q}_$v $corner $temp [drive_of $p $q $v] [list apply {{tag want pass lv} {
                    if {$pass != $want} { lappend ::faults "$tag [expr {$want ? "no longer passes" : "now passes (the window is wider than committed)"}]" }
                }} "$cell $p $q $v mV at $corner $temp C" $want]
            }
        }
    }
    foreach ct {hbt_typ/27 hbt_wcs/125} {
        lassign [split $ct /] corner temp
        incr nver
        probe out_${corner}_$temp $corner $temp [list [lindex $pairs 0] 0 $sw] [list apply {{ct pass lv} {
            if {!$pass} { lappend ::faults "stated drive fails at $ct"; return }
            foreach r $::rows {
                if {[dict get $r cell] ne $::cell || [dict get $r dir] ne "out" || "[dict get $r corner]/[dict get $r temp_c]" ne $ct} continue
                set p [dict get $r pins]; set k [expr {[dict get $r what] eq "high_v" ? 0 : 1}]
                set got [lindex [dict get $lv $p] $k]
                if {abs($got - [dict get $r pass]) > 0.002} { lappend ::faults "$::cell $p [dict get $r what] at $ct: $got V, committed [dict get $r pass] V" }
            }
        }} $ct]
    }
}
if {$pending} { vwait ::alldone }

if {$opt(-verify) ne ""} {
    if {[llength $faults]} { puts "LEVELS FAIL $cell"; foreach f $faults { puts "  $f" }; exit 1 }
    puts "LEVELS VERIFIED $cell: $nver runs, every committed window edge and output level holds"
    exit 0
}
set in [dict create]
foreach p $pairs {
    foreach ct $cts {
        if {[dict exists $R $p $ct error]} { die "$cell $p at $ct: [dict get $R $p $ct error]" }
        lassign [split $ct /] corner temp
        dict set in $p $ct [dict merge [dict create nominal_cm_v [nominal_cm $p $corner $temp]] [dict get $R $p $ct]]
    }
}
# outputs: the stated runs of the first pair (every pair's stated run drives the cell alike)
set out [dict create]
foreach ct $cts { dict set out $ct [dict get $OUT $ct] }
ulx::writefile $opt(-out) [list cell $cell drive_swing_mv $sw in $in out $out]\n
puts "levels: $cell [llength $pairs] input pair(s) x [llength $cts] corners/temperatures -> $opt(-out)"
