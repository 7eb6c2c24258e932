#!/usr/bin/env tclsh
# run_cell.tcl -- Ulvex CML cell bench (ngspice 45 batch, IHP SG13G2 kit models).
#
#  tclsh bench/run_cell.tcl -cell <cell> -netlist <file> -out build/<cell>/results.json
#        [-corners {hbt_typ hbt_wcs}] [-temps {-40 27 125 150}] [-jobs N]
#        [-params cells/<cell>/params.tcl] [-area <um2>] [-fmin 10] [-fmax 200] [-fres 2]
#        [-verify reports/rates.csv]  (probe only the two ends of each committed rate bracket)
#        [-search 0]  (no rate search: the functional run, swing, power and headroom only)
#        [-loads {fo1 2f}] [-rshunt <ohm>]  (diagnostic only: shunt every node to ground; an
#                          extraction has no floating node (flow/pex_check.tcl); recorded in results.json)
#  -corners: of hbt_typ hbt_wcs hbt_bcs; -temps: numbers in C within -55..200; neither empty, each
#            once (ulx::corners_error, ulx::temps_error); anything else stops the run with an error.
#
#  Loads (every rate is measured at a stated load; the first of -loads is the headline):
#   fo1: fan-out of one: each output pair drives the input pins the cell drives in the tree, on a
#        copy of the same cell with its own supply and bias master (its power is not the cell's):
#        a divider's Q/QN the next divider's CK/CKN, through an ideal DC level shift of
#        (clock_level_vbe - output_level_vbe) Vbe (the bench's Vbe references) where the levels
#        differ; each demux2 output pair the D/DN of its own next demux2, clocked at half the rate.
#   2f:  2 fF from every output pin to ground (the smallest load of the Liberty tables).
#   The functional run, the swing and the headroom are measured at the headline load; a latch's
#   outputs carry the 2f load (its cell drives whatever the designer puts after it).
#
#  -netlist: hand CDL (cells/<cell>/<cell>.cdl) or Magic extracted SPICE (.pex.spice); either is
#            passed through bench/cdl2spice.tcl (idempotent) and the subckt named <cell> is
#            instantiated by pin NAME.
#  Runs every corner x temperature in parallel (ngspice -b background jobs, at most -jobs).
#  latch: functional pattern test (transparent/hold), swing, power, headroom.
#  div2 : divide-by-2 test with PULSE clock, swing, power, headroom, max toggle frequency by
#         bisection on a sine clock between -fmin and -fmax GHz.
#  demux2: 1:2 DEMUX, PRBS7 data at 2x the clock, both outputs checked bit by bit and aligned,
#         swing, power, headroom, max data rate by the same bisection on a sine clock
#         (bench/demux2.tcl).
#  buf  : buffer / level shifter (no clock): a square wave on D/DN, the output follows every half
#         period, swing, power, headroom, D->Q delay, max toggle frequency passed by the same
#         bisection on a sine input (bench/buf.tcl); its fo1 load is the cell params.tcl names.
#  Exit 0 only if every run at T <= 125 C passes function, stated swing and headroom, measured on
#  every npn13G2 at every sample of the operating point and the transients, and every rate search
#  found a working probe (runs above 125 C are reported only). A netlist cut short or with a line no
#  SPICE reader parses, ngspice output cut short or missing, an error line in ngspice's log, and a
#  committed rates file (-verify) that lacks a bracket this run re-proves or holds a line it cannot
#  parse are failures that name the input, never a pass.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here cdl2spice.tcl]
source [file join $here limits.tcl]
source [file join $here avalanche.tcl]
source [file join $here demux2.tcl]
source [file join $here buf.tcl]
source [file join [file dirname $here] flow rates.tcl]

proc die {msg} { puts stderr "run_cell: ERROR: $msg"; exit 2 }

# ------------------------------------------------------------------ arguments
array set opt {-cell "" -netlist "" -out "" -corners {hbt_typ hbt_wcs} -temps {-40 27 125 150}
    -jobs "" -params "" -area "" -rshunt "" -fmin 10 -fmax 200 -fres 2 -check_max_temp 125 -loads {fo1 2f} -verify "" -search 1 -loadnet ""}
# tolerate a Tcl-style list typed unquoted in a shell:  -temps {-40 27 125}
set av {}; set acc ""
foreach a $argv {
    if {$acc ne ""} { append acc " $a"; if {[string index $a end] eq "\}"} { lappend av [string range $acc 1 end-1]; set acc "" }; continue }
    if {[string index $a 0] eq "\{" && [string index $a end] ne "\}"} { set acc $a; continue }
    if {[string index $a 0] eq "\{"} { set a [string range $a 1 end-1] }
    lappend av $a
}
if {$acc ne ""} { die "unbalanced braces in arguments" }
set argv $av
if {[llength $argv] % 2} { die "odd number of arguments: $argv" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option $k (known: [lsort [array names opt]])" }
    set opt($k) $v
}
foreach k {-cell -netlist -out} { if {$opt($k) eq ""} { die "missing $k" } }
if {[catch {ulx::kit} err]} { die $err }
set cell $opt(-cell)
if {$opt(-params) eq ""} { set opt(-params) [file join $ulx::repo cells $cell params.tcl] }
if {![file readable $opt(-params)]} { die "unknown cell '$cell': no params file $opt(-params)" }
namespace eval P {}
namespace eval P [list source $opt(-params)]
foreach v {bench_kind vee_v stated_swing_mv tail_target_ma drive_swing_mv rdegen_w_um rdegen_l_um nx} {
    if {![info exists P::$v]} { die "$opt(-params) does not set $v" }
}
if {$P::bench_kind ni {latch div2 demux2 buf}} { die "unknown bench_kind '$P::bench_kind' in $opt(-params)" }
if {![file readable $opt(-netlist)]} { die "netlist not found/readable: $opt(-netlist)" }
foreach e [list [ulx::corners_error $opt(-corners)] [ulx::temps_error $opt(-temps)]] { if {$e ne ""} { die $e } }
if {$opt(-jobs) eq ""} { if {[catch {set opt(-jobs) [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}]} { set opt(-jobs) 2 } }
if {![string is integer -strict $opt(-jobs)] || $opt(-jobs) < 1} { die "bad -jobs $opt(-jobs)" }
foreach k {-fmin -fmax -fres} { if {![string is double -strict $opt($k)] || $opt($k) <= 0} { die "bad $k" } }
if {$opt(-fmin) >= $opt(-fmax)} { die "-fmin must be < -fmax" }
if {$opt(-search) ni {0 1}} { die "-search is 0 or 1" }
if {![llength $opt(-loads)]} { die "empty -loads (known: fo1 2f)" }
foreach l $opt(-loads) { if {$l ni {fo1 2f}} { die "unknown load '$l' (known: fo1 2f)" } }
if {[llength [lsort -unique $opt(-loads)]] != [llength $opt(-loads)]} { die "a load named twice in -loads" }
set headload [lindex $opt(-loads) 0]
set ulx::maxjobs $opt(-jobs)

# ------------------------------------------------------------------ netlist
set outfile [file normalize $opt(-out)]
# a run folder of its own (runs_<out>.run<pid>): two runs with one -out never share one; it is named
# runs_<out> when the run is over (ulx::rundir_done)
set rundir [ulx::rundir_start [file join [file dirname $outfile] runs_[file rootname [file tail $outfile]]]]
set ntext [ulx::readfile $opt(-netlist)]
set err [ulx::netlist_error $opt(-netlist) $ntext]
if {$err ne ""} { die "netlist: $err" }
if {[catch {set stext [cdl2spice::convert $ntext VEE]} err]} { die $err }
set netfile [file join $rundir $cell.spice]
ulx::writefile $netfile $stext\n
# find .subckt <cell> and its pins / npn devices
set pins {}; set body {}; set in 0
foreach line [cdl2spice::logical_lines $stext] {
    set toks [regexp -all -inline {\S+} $line]
    if {!$in && [string equal -nocase [lindex $toks 0] .subckt] && [string equal -nocase [lindex $toks 1] $cell]} {
        set in 1
        foreach p [lrange $toks 2 end] { if {[string first = $p] < 0} { lappend pins [string toupper $p] } }
        continue
    }
    if {$in && [string match -nocase .ends* [lindex $toks 0]]} break
    if {$in} { append body $line\n }
}
if {!$in} { die "no .subckt $cell in $opt(-netlist)" }
set need [expr {$P::bench_kind eq "latch" ? {VCC VEE VBIAS D DN CK CKN Q QN} : {VCC VEE VBIAS CK CKN Q QN}}]
if {$P::bench_kind eq "demux2"} { set need $demux2::pins }
if {$P::bench_kind eq "buf"} { set need $buf::pins }
foreach p $need { if {$p ni $pins} { die "subckt $cell lacks pin $p (pins: $pins)" } }
foreach p $pins { if {$p ni $need} { die "subckt $cell has unexpected pin $p" } }
# top-level net for each pin
array set pinnet {VCC 0 VEE vee VBIAS vbias D d DN dn CK ck CKN ckn Q q QN qn}
array set pinnet {Q0 q0 Q0N q0n Q1 q1 Q1N q1n}
set pinvec [dict create]
foreach p $pins { dict set pinvec $p [expr {$pinnet($p) eq "0" ? "" : "v($pinnet($p))"}] }
# every npn13G2, however deep in the hierarchy: {path cvec bvec evec nx}
if {[catch {set npns [cdl2spice::npn_hier $stext $cell xdut $pinvec]} err]} { die $err }
if {![llength $npns]} { die "no npn13G2 devices found in $cell ($opt(-netlist)): the headroom check would measure nothing" }
if {$P::bench_kind eq "buf" && "fo1" in $opt(-loads) && [catch {buf::load_setup $rundir $opt(-netlist) $opt(-loadnet)} err]} { die $err }

# ------------------------------------------------------------------ deck
set sw [expr {$P::drive_swing_mv/1000.0}]
set vee [expr {double($P::vee_v)}]
lassign [ulx::bias_master] nxtail rdegen_master
# Devices a cell states as exceptions to BVCEO (regexp on the device name, params.tcl
# bvceo_exception_re): their Vce is reported, and instead of BVCEO they must keep the model's
# avalanche current below limit(aval_max_ua) at every instant (bench/avalanche.tcl).
if {![info exists P::bvceo_exception_re]} { set P::bvceo_exception_re "" }
if {$P::bvceo_exception_re ne "" && [catch {regexp -- $P::bvceo_exception_re x}]} { die "bad bvceo_exception_re in $opt(-params)" }
# input/output levels (Vbe steps below VCC) and the deck's supply/bias lines: bench/lib.tcl
set err [ulx::bench_levels]
if {$err ne ""} { die $err }
proc level_ref {n} { return [ulx::level_ref $n] }
# output pins of the cell (the nets they drive in the bench)
proc out_pins {} { return [expr {$::P::bench_kind eq "demux2" ? {Q0 Q0N Q1 Q1N} : {Q QN}}] }
# Deck lines of a load (see the header). fck: the DUT's clock frequency in GHz (the next demux2
# stage is clocked at half of it).
proc load_lines {load fck} {
    global cell pins vee
    set d ""
    if {$load eq "2f"} {
        foreach p [out_pins] { append d "CL$p $::pinnet($p) 0 2f\n" }
        return $d
    }
    if {$::P::bench_kind eq "latch"} { error "load fo1 is not defined for a latch (it is not a stage of the tree)" }
    if {$::P::bench_kind eq "buf"} { return [buf::load_lines] }
    lassign [ulx::bias_master] nxtail rdegen_master
    append d "* fan-out-of-one load: copies of $cell on their own supply and bias master\n"
    append d "VEEL veel 0 $vee\nIREFL 0 vbiasl ${::P::tail_target_ma}m\n"
    append d "XQML vbiasl vbiasl xmel veel npn13G2 Nx=$nxtail le=0.9u we=0.07u\nXRML xmel veel veel rppd w=${::P::rdegen_w_um}u l=${rdegen_master}u\n"
    if {$::P::bench_kind eq "div2"} {
        # Q/QN -> the next divider's CK/CKN, shifted from the output level to the clock level
        set shift [format "(%s)-(%s)" [level_ref $::P::clock_level_vbe] [level_ref $::P::output_level_vbe]]
        append d "BLSP lck q V=$shift\nBLSN lckn qn V=$shift\n"
        set map [dict create VCC 0 VEE veel VBIAS vbiasl CK lck CKN lckn Q lq QN lqn]
        append d "XLOAD [join [lmap p $pins {dict get $map $p}]] $cell\n"
        return $d
    }
    # demux2: each output pair -> the D/DN of a next-stage demux2 (same family: same level). At t = 0
    # the load's clock sits at its midpoint (CK = CKN), which holds every load latch at its metastable
    # point: the operating point needed true gmin stepping (131 s of a hand-schematic ulx_cml_demux2
    # run at hbt_wcs 125 C, twice a run). The clock's operating point is 50 mV off the midpoint
    # (t = 0 only), which decides the load latches; from the first time step it is the same sine
    # (a clock that started at its crest instead moved the load's sampling by half a bit and with it
    # the measured rates: ulx_cml_demux2 65 -> 54 Gb/s at 8 GHz steps).
    set ckl [level_ref $::P::clock_level_vbe]
    append d "BCRL crl 0 V=0.5+0.5*sin(2*pi*[format %.6g [expr {$fck/2.0}]]e9*time)+(time <= 0 ? 0.05 : 0)\n"
    append d "BLCK lck 0 V=$ckl-$::sw*(1-v(crl))\nBLCKN lckn 0 V=$ckl-$::sw*v(crl)\n"
    foreach k {0 1} {
        set map [dict create VCC 0 VEE veel VBIAS vbiasl D q$k DN q${k}n CK lck CKN lckn Q0 l${k}q0 Q0N l${k}q0n Q1 l${k}q1 Q1N l${k}q1n]
        append d "XLOAD$k [join [lmap p $pins {dict get $map $p}]] $cell\n"
    }
    return $d
}
proc deck {corner temp kind stim tstop tmax {load ""} {fck 1}} {
    global cell netfile pins sw vee nxtail npns rdegen_master
    set d "* Ulvex bench $cell $kind corner=$corner T=$temp\n"
    append d ".lib [ulx::modelfile cornerHBT.lib] $corner\n"
    append d ".lib [ulx::modelfile cornerRES.lib] res_typ\n"
    append d ".include $netfile\n.temp $temp\n"
    append d [ulx::bench_supply]
    append d $stim
    if {"CK" in $pins} {
        set ckl [level_ref $::P::clock_level_vbe]
        append d "BCK ck 0 V=$ckl-$sw*(1-v(cr))\nBCKN ckn 0 V=$ckl-$sw*v(cr)\n"
    }
    set inst "XDUT"
    foreach p $pins { append inst " $::pinnet($p)" }
    append d "$inst $cell\n"
    if {$load eq ""} { set load [expr {$::P::bench_kind eq "latch" ? "2f" : $::headload}] }
    append d [load_lines $load $fck]
    # divider: initial state to break the symmetric (metastable) DC solution; the latch gets its
    # state from the data pattern (transparent from t=0)
    # divider: a 20 ps, 0.3 mA current kick into Q decides the state out of the symmetric DC
    # solution (no .ic: a forced node voltage that differs from the settled level leaves the
    # divider in a false start whose length depends on the guess)
    if {$::P::bench_kind eq "div2"} { append d "IKICK 0 q PULSE(0 0.3m 0 5p 5p 10p 1)\n" }
    # vectors: outputs, inputs, supply current, npn terminal nodes, npn collector currents
    set vecs {v(q) v(qn) v(ck) v(ckn) i(vee)}
    if {$::P::bench_kind eq "demux2"} { set vecs [concat $demux2::outvecs {v(ck) v(ckn) i(vee)}] }
    if {$::P::bench_kind eq "latch"} { lappend vecs v(d) v(dn) }
    if {$::P::bench_kind eq "buf"} { set vecs [concat $buf::outvecs {i(vee)}] }
    set lets {}
    set k 0
    foreach n $npns {
        lassign $n inst c b e nx
        foreach v [list $c $b $e] { if {$v ne "" && $v ni $vecs} { lappend vecs $v } }
        lappend lets "let ic$k = @q.$inst.qnpn13g2\[ic\]"
        lappend saves "@q.$inst.qnpn13g2\[ic\]"
        incr k
    }
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption noinit\n@OPTS@\n"
    append d "save [join $vecs] [join $saves]\n"
    append d "op\n[join $lets \n]\nwrdata op.dat [join $vecs] [lmap i [lsearch -all $npns *] {string cat ic$i}]\n"
    # rounded times: a tstop that the last step misses by ~1e-25 s aborts ngspice ("timestep too small")
    append d "tran [format %.4e [expr {$tmax/2}]] [format %.5e $tstop] 0 [format %.4e $tmax]\n[join $lets \n]\n"
    append d "wrdata tran.dat [join $vecs] [lmap i [lsearch -all $npns *] {string cat ic$i}]\n"
    append d "echo RES done 1\n.endc\n.end\n"
    return $d
}

# ------------------------------------------------------------------ waveform analysis
proc readdat {file} {
    if {![file exists $file]} { error "ngspice wrote no [file tail $file] ($file)" }
    set f [open $file]; set hdr [gets $f]; set data [read $f]; close $f
    set names [regexp -all -inline {\S+} $hdr]
    set cols [dict create]
    set n [llength $names]
    set rows [regexp -all -inline {\S+} $data]
    # a file without its header or data, or whose values do not fill whole rows, was cut short
    if {!$n || ![llength $rows] || [llength $rows] % $n} { error "[file tail $file] is cut short or empty ([llength $rows] values for $n columns): $file" }
    for {set i 0} {$i < $n} {incr i} { set c($i) {} }
    set j 0
    foreach x $rows { lappend c([expr {$j % $n}]) $x; incr j }
    for {set i 0} {$i < $n} {incr i} { dict set cols [lindex $names $i] $c($i) }
    return $cols
}
proc col {cols name} {
    if {$name eq ""} { return "" }
    foreach k [dict keys $cols] { if {[string equal -nocase $k $name]} { return [dict get $cols $k] } }
    error "vector $name missing in waveform"
}
# a transient whose last time point falls short of its stop time is a run cut short (its results
# section incomplete), not a waveform to judge
proc check_span {tl tstop what} {
    if {![llength $tl] || [lindex $tl end] < $tstop*(1-1e-3)} {
        error "$what ends at [lindex $tl end] s, before the run's stop time $tstop s (cut short)"
    }
}
proc interpv {tl yl t} {
    set lo 0; set hi [expr {[llength $tl]-1}]
    while {$hi-$lo > 1} { set m [expr {($lo+$hi)/2}]; if {[lindex $tl $m] <= $t} { set lo $m } else { set hi $m } }
    set t0 [lindex $tl $lo]; set t1 [lindex $tl $hi]
    if {$t1 == $t0} { return [lindex $yl $lo] }
    return [expr {[lindex $yl $lo] + ([lindex $yl $hi]-[lindex $yl $lo])*($t-$t0)/($t1-$t0)}]
}
proc tavg {tl yl t0 t1} {
    set s 0.0; set pt ""; set py ""
    foreach t $tl y $yl {
        if {$pt ne "" && $t > $t0 && $pt < $t1} {
            set a [expr {max($pt,$t0)}]; set b [expr {min($t,$t1)}]
            set s [expr {$s + 0.5*($py+$y)*($b-$a)}]
        }
        set pt $t; set py $y
    }
    return [expr {$s/($t1-$t0)}]
}
# headroom from op + tran: returns dict of the maxima over every npn13G2 and sample, each "" until
# a sample is measured (a maximum that started at 0 reported 0 V, inside every limit, for a run that
# measured nothing). Every device must have its terminal voltages and collector current at every
# sample of both files, else an error names the file and what is missing.
proc headroom {dir {key ""}} {
    global npns
    set r [dict create vce "" vce_dev "" vcb "" vcb_dev "" ic "" ic_dev "" vce_op "" vce_op_dev "" xvce "" xvce_dev "" igc "" igc_dev ""]
    set exre $::P::bvceo_exception_re
    if {$exre ne ""} {
        # (aval::table refuses a sweep that is not whole)
        set m1t [aval::table $::rundir {*}[split $key /]]
    }
    if {![llength $npns]} { error "headroom: no npn13G2 device to measure" }
    foreach f {op.dat tran.dat} {
        set cols [readdat [file join $dir $f]]
        set k 0
        foreach n $npns {
            lassign $n inst c b e nx
            set inst [string toupper [string range $inst 5 end]]
            if {[catch {set vc [col $cols $c]; set vb [col $cols $b]; set ve [col $cols $e]; set ic [col $cols ic$k]} err]} {
                error "headroom: $f of [file tail $dir] lacks a measure of $inst ($err)"
            }
            set len [llength $ic]
            if {!$len} { error "headroom: $f of [file tail $dir] holds no sample of $inst" }
            foreach v [list $vc $vb $ve] { if {$v ne "" && [llength $v] != $len} { error "headroom: $f of [file tail $dir]: the vectors of $inst differ in length" } }
            for {set i 0} {$i < $len} {incr i} {
                set xc [expr {$vc eq "" ? 0.0 : [lindex $vc $i]}]
                set xb [expr {$vb eq "" ? 0.0 : [lindex $vb $i]}]
                set xe [expr {$ve eq "" ? 0.0 : [lindex $ve $i]}]
                set vce [expr {$xc-$xe}]; set vcb [expr {$xc-$xb}]; set icm [expr {1000.0*[lindex $ic $i]/$nx}]
                if {$exre ne "" && [regexp -- $exre $inst]} {
                    if {([dict get $r xvce] eq "" || $vce > [dict get $r xvce])} { dict set r xvce $vce; dict set r xvce_dev $inst }
                    set igc [expr {1e6*max(0.0,[lindex $ic $i])*[aval::m1 $m1t $vcb]}]
                    if {([dict get $r igc] eq "" || $igc > [dict get $r igc])} { dict set r igc $igc; dict set r igc_dev $inst }
                } else {
                    if {$f eq "op.dat" && ([dict get $r vce_op] eq "" || $vce > [dict get $r vce_op])} { dict set r vce_op $vce; dict set r vce_op_dev $inst }
                    if {([dict get $r vce] eq "" || $vce > [dict get $r vce])} { dict set r vce $vce; dict set r vce_dev $inst }
                }
                if {([dict get $r vcb] eq "" || $vcb > [dict get $r vcb])} { dict set r vcb $vcb; dict set r vcb_dev $inst }
                if {([dict get $r ic] eq "" || $icm > [dict get $r ic])} { dict set r ic $icm; dict set r ic_dev $inst }
            }
            incr k
        }
    }
    return $r
}
# merges a run's maxima into the corner's (a quantity no run measured stays absent)
proc merge_headroom {key h {src func}} {
    global R
    foreach {q d} {vce vce_dev vcb vcb_dev ic ic_dev vce_op vce_op_dev xvce xvce_dev igc igc_dev} {
        set v [dict get $h $q]
        if {$v eq ""} continue
        if {![dict exists $R($key) h_$q] || $v > [dict get $R($key) h_$q]} {
            dict set R($key) h_$q $v; dict set R($key) h_$d [dict get $h $d]; dict set R($key) h_${q}_src $src
        }
    }
}
# the headroom of a run in dir, merged; a run it cannot measure is an error of the corner, not a skip
proc measure_headroom {key dir {src func}} {
    if {[catch {merge_headroom $key [headroom $dir $key] $src} err]} { add_error $key "headroom ($src): [regsub {^headroom: } $err {}]" }
}
# a fault of a corner/temperature's runs: every one is kept (the verdict is FAIL when any is there)
proc add_error {key msg} { ulx::add_error ::R $key $msg }

# latch pattern: 8 clock periods x 4 quarter-slots; CK high in slots 0,1. D changes T/8 into a slot.
set latch_bits {1 0 1 1  1 1 0 0  0 1 0 1  0 0 1 0  1 1 0 1  0 0 1 1  1 0 1 0  0 1 1 0}
set edge_ps 20
set latch_fck_ghz 2.0
# the divider's and demux2's functional runs: a pulse clock at 4 GHz, steps of at most a quarter
# edge (the checks read the waveforms at 50 points a clock period or more)
set div_fck_ghz 4.0

proc latch_stim {} {
    global latch_bits edge_ps latch_fck_ghz
    set T [expr {1e-9/$latch_fck_ghz}]; set s [expr {$T/4}]; set e [expr {$edge_ps*1e-12}]
    set pwl "0 [lindex $latch_bits 0]"
    set prev [lindex $latch_bits 0]
    set j 0
    foreach b $latch_bits {
        if {$j > 0 && $b != $prev} {
            set t [expr {$j*$s + $T/8}]
            append pwl " [format %.4e [expr {$t-$e/2}]] $prev [format %.4e [expr {$t+$e/2}]] $b"
        }
        set prev $b; incr j
    }
    set dl [level_ref $::P::data_level_vbe]
    set st "VDR dr 0 PWL($pwl)\nBD d 0 V=$dl-$::sw*(1-v(dr))\nBDN dn 0 V=$dl-$::sw*v(dr)\n"
    append st "VCR cr 0 PULSE(0 1 0 $e $e [format %.4e [expr {$T/2-$e}]] [format %.4e $T])\n"
    return [list $st [expr {[llength $latch_bits]*$s}] [expr {$T/200}]]
}
proc latch_eval {key dir} {
    global R latch_bits latch_fck_ghz
    set cols [readdat [file join $dir tran.dat]]
    set tl [col $cols time]; set q [col $cols v(q)]; set qn [col $cols v(qn)]; set ivee [col $cols i(vee)]
    set T [expr {1e-9/$latch_fck_ghz}]; set s [expr {$T/4}]
    check_span $tl [expr {[llength $latch_bits]*$s}] [file join $dir tran.dat]
    set stated [expr {$::P::stated_swing_mv/1000.0}]
    set held ""; set ok 1; set fails {}
    set qhi {}; set qlo {}; set qnhi {}; set qnlo {}
    set j 0
    foreach b $latch_bits {
        set slot [expr {$j % 4}]
        if {$slot < 2} { set exp $b; set held $b } else { set exp $held }
        set tc [expr {($j+1)*$s - 0.08*$s}]
        set vq [interpv $tl $q $tc]; set vqn [interpv $tl $qn $tc]; set vd [expr {$vq-$vqn}]
        if {$exp} { lappend qhi $vq; lappend qnlo $vqn } else { lappend qlo $vq; lappend qnhi $vqn }
        # logic state check (same threshold as the divider's hysteretic crossing detector):
        # |Q-QN| must reach half the stated single-ended swing on the right side; swing is checked separately
        if {($exp && $vd < $stated/2) || (!$exp && $vd > -$stated/2)} {
            set ok 0; lappend fails [format "t=%.0fps exp=%d vdiff=%.0fmV" [expr {$tc*1e12}] $exp [expr {$vd*1000}]]
        }
        incr j
    }
    set sq [expr {[tcl::mathfunc::min {*}$qhi] - [tcl::mathfunc::max {*}$qlo]}]
    set sqn [expr {[tcl::mathfunc::min {*}$qnhi] - [tcl::mathfunc::max {*}$qnlo]}]
    dict set R($key) swing_mv [format %.1f [expr {1000*min($sq,$sqn)}]]
    dict set R($key) power_mw [format %.3f [expr {1000*abs($::vee)*[tavg $tl $ivee [lindex $tl 0] [lindex $tl end]]}]]
    dict set R($key) function [expr {$ok ? "pass" : "fail"}]
    if {!$ok} { dict set R($key) function_detail [join [lrange $fails 0 4] "; "] }
    measure_headroom $key $dir
}

# divider: clock stimulus (pulse or sine), settle + window cycles
set div_settle 10
set div_window 32 ;# clock cycles (even) = 16 output cycles
proc div_stim {fghz shape} {
    global edge_ps div_settle div_window
    set T [expr {1e-9/$fghz}]; set e [expr {$edge_ps*1e-12}]
    if {$shape eq "pulse"} {
        set st "VCR cr 0 PULSE(1 0 [format %.4e [expr {$T/4}]] $e $e [format %.4e [expr {$T/2-$e}]] [format %.4e $T])\n"
        set tmax [expr {min($T/50, $e/4)}]
    } else {
        set st "BCR cr 0 V=0.5+0.5*cos(2*pi*${fghz}e9*time)\n"
        set tmax [expr {$T/40}]
    }
    return [list $st [expr {($div_settle+$div_window)*$T}] $tmax]
}
proc div_eval {dir fghz} {
    global div_settle div_window
    set cols [readdat [file join $dir tran.dat]]
    set tl [col $cols time]; set q [col $cols v(q)]; set qn [col $cols v(qn)]; set ivee [col $cols i(vee)]
    set T [expr {1e-9/$fghz}]
    set t0 [expr {$div_settle*$T}]; set t1 [expr {($div_settle+$div_window)*$T}]
    check_span $tl $t1 [file join $dir tran.dat]
    set stated [expr {$::P::stated_swing_mv/1000.0}]
    set h [expr {$stated/2}]
    # hysteretic crossings of vdiff
    set state 0; set xs {}
    foreach t $tl a $q b $qn {
        set v [expr {$a-$b}]
        if {$v > $h && $state != 1} { if {$state != 0} { lappend xs $t }; set state 1 }
        if {$v < -$h && $state != -1} { if {$state != 0} { lappend xs $t }; set state -1 }
    }
    set win [lmap x $xs {expr {$x > $t0 && $x <= $t1 ? $x : [continue]}}]
    set n [llength $win]
    set regular 1
    for {set i 1} {$i < $n} {incr i} {
        set dt [expr {[lindex $win $i]-[lindex $win $i-1]}]
        if {$dt < 0.5*$T || $dt > 1.5*$T} { set regular 0 }
    }
    # a divide-by-2 output crosses once per clock period: every interval within 0.5..1.5 T and the
    # crossings spanning the window. The count may be div_window +- 1: a crossing that falls within
    # a step of the window's edge is counted on either side of it depending on the clock phase.
    if {$n >= 2 && ([lindex $win 0] > $t0 + 1.5*$T || [lindex $win end] < $t1 - 1.5*$T)} { set regular 0 }
    set divides [expr {abs($n - $div_window) <= 1 && $regular}]
    # swing: per output period (2 clock periods) max-min of Q and QN; min over periods
    set sw 1e9
    for {set k 0} {$k < $div_window/2} {incr k} {
        set a [expr {$t0 + 2*$k*$T}]; set b [expr {$a + 2*$T}]
        foreach y [list $q $qn] {
            set mx -1e9; set mn 1e9
            foreach t $tl v $y { if {$t >= $a && $t <= $b} { if {$v > $mx} {set mx $v}; if {$v < $mn} {set mn $v} } }
            set sw [expr {min($sw, $mx-$mn)}]
        }
    }
    set p [expr {1000*abs($::vee)*[tavg $tl $ivee $t0 $t1]}]
    return [dict create divides $divides transitions $n expected $div_window swing_mv [expr {1000*$sw}] power_mw $p]
}

# ------------------------------------------------------------------ scheduling
set pending 0
# Numerical option ladder: the kit VBIC (self-heating on) occasionally aborts with "timestep too
# small" at clock edges; a run that aborts is retried with the next (equally or more accurate) set.
set opt_ladder {{method=gear reltol=1e-4} {method=trap reltol=1e-4} {method=gear reltol=1e-5 maxord=2}}
proc sim {dir deck cb {lvl 0}} {
    set o [lindex $::opt_ladder $lvl]
    if {$::opt(-rshunt) ne ""} { append o " rshunt=$::opt(-rshunt)" }
    # ngspice defaults to 2 OpenMP threads (num_threads), which is read when a circuit is loaded:
    # the deck is split into the circuit (ckt.sp) and a control wrapper that sets num_threads=1
    # first, so each job is one thread and -jobs N means N cores.
    set full [string map [list @OPTS@ "option $o"] $deck]
    set i [string first "\n.control\n" $full]
    file mkdir $dir
    ulx::writefile [file join $dir ckt.sp] "[string range $full 0 $i].end\n"
    set ctl [string range $full [expr {$i+10}] [expr {[string first "\n.endc" $full]}]]
    set wrap "* control wrapper for ckt.sp\n.control\nset num_threads=1\nsource ckt.sp\n$ctl.endc\n.end\n"
    ulx::submit $dir bench.sp $wrap [list apply {{dir deck cb lvl res log rc} {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $log] && $lvl+1 < [llength $::opt_ladder]} {
            incr ::retries
            sim $dir $deck $cb [expr {$lvl+1}]
            return
        }
        {*}$cb $res $log $rc
    }} $dir $deck $cb $lvl]
}
set retries 0
proc finish_one {} { incr ::pending -1; if {$::pending == 0} { set ::alldone 1 } }
# a run ngspice did not finish, or whose log names an error (ulx::ngspice_fault), fails the point
proc check_log {key what res log rc} {
    if {[ulx::ngspice_fault $res $log] ne ""} {
        set tail [join [lrange [split [string trim $log] \n] end-6 end] "\n    "]
        set why "ngspice failed"
        if {[regexp -nocase {timestep too small[^\n]*} $log m]} { set why "transient did not converge with any option set ($m)" } \
        elseif {[regexp -nocase {[^\n]*error:[^\n]*} $log m]} { set why "ngspice failed ([string trim $m])" }
        add_error $key "$what: $why\n    $tail"
        return 0
    }
    return 1
}
# the divider's or the buffer's evaluation of a run at f GHz, and its functional run
proc kind_eval {dir f} { return [expr {$::P::bench_kind eq "buf" ? [buf::eval $dir $f] : [div_eval $dir $f]}] }
proc func_ghz {} { return [expr {$::P::bench_kind eq "buf" ? $buf::fck_ghz : $::div_fck_ghz}] }
proc func_stim {} { return [expr {$::P::bench_kind eq "buf" ? [buf::stim [func_ghz] pulse] : [div_stim [func_ghz] pulse]}] }
proc tog_works {ev} {
    return [expr {[dict get $ev divides] && [dict get $ev swing_mv] >= $::P::stated_swing_mv}]
}
# ---- committed rates (-verify): cell,corner,temp_c,load,works_ghz,fails_ghz,note per line, the
# frequencies in the bench's probe unit (a divider's toggle rate, a demux2's clock). A rate is
# "works at the highest probe that worked, fails at the lowest above it that failed, the two within
# -fres": re-running only those two probes proves the same figure, in 2 runs instead of 8 to 17.
proc read_rates {file cell} {
    foreach r [ulx::read_rates $file] {
        if {[dict get $r cell] ne $cell} continue
        dict with r {}
        set l [join [dict values $r] ,]
        foreach x [list $works_ghz $fails_ghz] { if {$x ne "" && ![string is double -strict $x]} { error "$file: bad frequency '$x' in '$l'" } }
        if {$works_ghz eq "" && $fails_ghz eq ""} { error "$file: '$l' has neither a working nor a failing frequency" }
        if {[ulx::temp_error $temp_c] ne "" || $load ni {fo1 2f}} { error "$file: bad temperature or load in '$l'" }
        if {$works_ghz ne "" && $fails_ghz ne "" && !($fails_ghz > $works_ghz && $fails_ghz - $works_ghz <= $::opt(-fres) + 1e-9)} { error "$file: '$l' is not a bracket of at most -fres $::opt(-fres) GHz" }
        if {[info exists ::committed([committed_key $corner $temp_c $load])]} { error "$file: '$l' is the second row of $cell $corner ${temp_c}C load $load" }
        set ::committed([committed_key $corner $temp_c $load]) [list $works_ghz $fails_ghz $note]
    }
}
# the key of a bracket in ::committed (27 and 27.0 are one temperature)
proc committed_key {corner temp load} { return $corner,[expr {$temp}],$load }
array set committed {}
if {$opt(-verify) ne ""} {
    if {![file readable $opt(-verify)]} { die "no rates file '$opt(-verify)' to verify (make writes reports/rates.csv)" }
    if {[catch {read_rates $opt(-verify) $opt(-cell)} err]} { die $err }
    # every bracket this run re-proves is in the file before anything runs: a file cut short names
    # what it lacks at once, not after the functional runs
    if {$opt(-search) && $P::bench_kind ne "latch"} {
        foreach corner $opt(-corners) { foreach temp $opt(-temps) { foreach l $opt(-loads) {
            if {![info exists committed([committed_key $corner $temp $l])]} { die "no committed rate for $cell $corner ${temp}C load $l in $opt(-verify) (cut short, or make has not searched it)" }
        } } }
    }
}
# ---- rate search (dividers: toggle rate; demux2: clock of the data rate), one per load.
# State per corner/temperature and load in R(key) "srch,<load>": lo (highest clock that works),
# hi (lowest that fails), n (probes), trace, note. Probes: without a hint, -fmin, then the top of
# the range, then bisection to -fres; with a hint (the headline load's result, for the lighter
# loads), the hint first, then steps of x1.25 up (or down) until the boundary is bracketed, then
# the same bisection. Every reported value is a probe that worked, with the next one up failing.
proc search_fmax {} { return [expr {$::P::bench_kind eq "demux2" ? [demux2::fmax] : $::opt(-fmax)}] }
proc search_start {key load dir hint} {
    # -search 0: the functional run alone (a twin judged on its swing or function needs no rate)
    if {!$::opt(-search)} return
    dict set ::R($key) srch,$load [dict create lo "" hi "" n 0 hint $hint trace {} note ""]
    incr ::pending
    if {$::opt(-verify) ne ""} {
        lassign [split $key /] corner temp
        if {![info exists ::committed([committed_key $corner $temp $load])]} {
            add_error $key "no committed rate for $::cell $corner ${temp}C load $load in $::opt(-verify)"
            finish_one; return
        }
        lassign $::committed([committed_key $corner $temp $load]) lo hi
        if {$lo ne ""} { search_probe $key $load $dir $lo } else { search_probe $key $load $dir $hi }
        return
    }
    search_probe $key $load $dir [expr {$hint ne "" ? $hint : $::opt(-fmin)}]
}
# two probe frequencies are the same (both "" or equal as numbers: 21.250 is 21.25)
proc same_freq {a b} { return [expr {($a eq "" && $b eq "") || ($a ne "" && $b ne "" && $a == $b)}] }
# -verify: the committed bracket's ends, in order; "" when both have run. Afterwards the bracket
# must be what the probes found: a works end that failed, or a fails end that worked, is a figure
# that no longer holds.
proc verify_next {key load} {
    lassign [split $key /] corner temp
    lassign $::committed([committed_key $corner $temp $load]) lo hi note
    set n [llength [dict get $::R($key) srch,$load trace]]
    if {$n == 1 && $lo ne "" && $hi ne ""} { return $hi }
    set t [dict get $::R($key) srch,$load]
    if {![same_freq [dict get $t lo] $lo] || ![same_freq [dict get $t hi] $hi]} {
        add_error $key "rate at load $load: the committed bracket (works $lo, fails $hi GHz, $::opt(-verify)) no longer holds: probes found works '[dict get $t lo]', fails '[dict get $t hi]'; run the full search (make) and commit the figures"
    }
    dict set ::R($key) srch,$load note $note
    return ""
}
# the next probe, or "" when the search is over (its note set when it ran out of the range)
proc search_next {key load} {
    global opt
    set t [dict get $::R($key) srch,$load]
    set lo [dict get $t lo]; set hi [dict get $t hi]; set hint [dict get $t hint]
    set fmin $opt(-fmin); set fmax [search_fmax]
    if {$lo ne "" && $hi ne ""} {
        if {$hi - $lo <= $opt(-fres)} { return "" }
        return [format %.3f [expr {($lo+$hi)/2.0}]]
    }
    if {$lo ne ""} {
        if {$lo >= $fmax} { dict set ::R($key) srch,$load note ">= fmax $fmax GHz"; return "" }
        return [format %.3f [expr {$hint eq "" ? $fmax : min($fmax, 1.25*$lo)}]]
    }
    if {$hi <= $fmin} { dict set ::R($key) srch,$load note "fails at fmin $fmin GHz"; return "" }
    return [format %.3f [expr {max($fmin, $hi/1.25)}]]
}
proc search_probe {key load dir f} {
    set t [dict get $::R($key) srch,$load]
    set n [dict get $t n]; dict set t n [incr n]; dict set ::R($key) srch,$load $t
    lassign [split $key /] corner temp
    set pdir $dir/${load}_$n
    if {$::P::bench_kind eq "demux2"} {
        lassign [demux2::stim $f sine $demux2::window_search] st tstop tmax bits
    } elseif {$::P::bench_kind eq "buf"} {
        lassign [buf::stim $f sine] st tstop tmax; set bits {}
    } else {
        lassign [div_stim $f sine] st tstop tmax; set bits {}
    }
    sim $pdir [deck $corner $temp $load$f $st $tstop $tmax $load $f] [list apply {{key load dir f bits res log rc} {
        set what [expr {$::P::bench_kind eq "demux2" ? "data rate [expr {2*$f}] Gb/s" : "toggle ${f}GHz"}]
        if {![check_log $key "$what ($load load)" $res $log $rc]} { finish_one; return }
        if {$::P::bench_kind eq "demux2"} {
            if {[catch {demux2::check $dir $f $demux2::window_search $bits} ev]} { add_error $key "analysis: $ev"; finish_one; return }
            set works [expr {[dict get $ev ok] && [dict get $ev swing_mv] >= $::P::stated_swing_mv}]
            set tr [list $f $works [format %.0f [dict get $ev swing_mv]] [dict get $ev errors]]
        } else {
            if {[catch {kind_eval $dir $f} ev]} { add_error $key "analysis: $ev"; finish_one; return }
            set works [tog_works $ev]
            set tr [list $f $works [format %.0f [dict get $ev swing_mv]] [dict get $ev transitions]]
        }
        measure_headroom $key $dir "sine ${f}GHz, $load load"
        set t [dict get $::R($key) srch,$load]
        dict lappend t trace $tr
        if {$works} { dict set t lo $f } else { dict set t hi $f }
        dict set ::R($key) srch,$load $t
        set next [expr {$::opt(-verify) ne "" ? [verify_next $key $load] : [search_next $key $load]}]
        if {$next ne ""} { search_probe $key $load [file dirname $dir] $next; return }
        # the headline search over: the other loads start from its result
        if {$load eq $::headload} {
            foreach l [lrange $::opt(-loads) 1 end] { search_start $key $l [file dirname $dir] [dict get $::R($key) srch,$load lo] }
        }
        finish_one
    }} $key $load $pdir $f $bits]
}
# {lo trace note} of a finished search, or "" if it did not run
proc search_result {r load} {
    if {![dict exists $r srch,$load]} { return "" }
    set t [dict get $r srch,$load]
    return [list [dict get $t lo] [dict get $t trace] [dict get $t note]]
}

array set R {}
set t_start [clock milliseconds]
foreach corner $opt(-corners) {
    foreach temp $opt(-temps) {
        set key $corner/$temp
        set R($key) [dict create corner $corner temp_c $temp]
        set dir [file join $rundir ${corner}_T$temp]
        if {$P::bench_kind eq "latch"} {
            lassign [latch_stim] st tstop tmax
            incr pending
            sim $dir/func [deck $corner $temp func $st $tstop $tmax] [list apply {{key dir res log rc} {
                if {[check_log $key func $res $log $rc]} {
                    if {[catch {latch_eval $key $dir} err]} { add_error $key "analysis: $err" }
                }
                finish_one
            }} $key $dir/func]
        } elseif {$P::bench_kind eq "demux2"} {
            demux2::schedule $key $corner $temp $dir
        } else {
            # functional run: a pulse clock (a buffer: pulse data), evaluated by the kind's own eval
            lassign [func_stim] st tstop tmax
            incr pending
            sim $dir/func [deck $corner $temp func $st $tstop $tmax] [list apply {{key dir res log rc} {
                if {[check_log $key func $res $log $rc] && ![catch {kind_eval $dir [func_ghz]} ev]} {
                    dict set ::R($key) function [expr {[dict get $ev divides] ? "pass" : "fail"}]
                    if {![dict get $ev divides]} { dict set ::R($key) function_detail "[dict get $ev transitions] output transitions in [dict get $ev expected] [expr {$::P::bench_kind eq "buf" ? "input half periods" : "clock cycles"}]" }
                    dict set ::R($key) swing_mv [format %.1f [dict get $ev swing_mv]]
                    dict set ::R($key) power_mw [format %.3f [dict get $ev power_mw]]
                    # a buffer's delay D->Q at its load
                    foreach k {delay_rise_ps delay_fall_ps} { if {[dict exists $ev $k] && [dict get $ev $k] ne ""} { dict set ::R($key) $k [format %.3f [dict get $ev $k]] } }
                    # a buffer that follows its input has both delays: one not measured is no figure, not a blank
                    if {$::P::bench_kind eq "buf" && [dict get $ev divides] && ([dict get $ev delay_rise_ps] eq "" || [dict get $ev delay_fall_ps] eq "")} { add_error $key "analysis: the D->Q delay (rise or fall) was not measured in the functional run" }
                    measure_headroom $key $dir
                } elseif {[info exists ev]} { add_error $key "analysis: $ev" }
                finish_one
            }} $key $dir/func]
            # toggle search at the headline load; the other loads start from its result
            search_start $key $headload $dir ""
        }
    }
}
if {$pending} { vwait alldone }
set elapsed [expr {([clock milliseconds]-$t_start)/1000.0}]

# ------------------------------------------------------------------ report
proc jstr {s} { return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\"" }
proc f4 {v} { if {[string is double -strict $v]} { return [format %.4f $v] }; return "" }
proc jnum {v} { if {$v eq "" || ![string is double -strict $v]} { return null }; return $v }
set failures {}
set runs {}
foreach corner $opt(-corners) {
    foreach temp $opt(-temps) {
        set r $R($corner/$temp)
        set checked [expr {$temp <= $opt(-check_max_temp)}]
        set get [list apply {{r k} { expr {[dict exists $r $k] ? [dict get $r $k] : ""} }}]
        set tog ""
        if {$P::bench_kind in {div2 buf}} { set tog [lindex [search_result $r $headload] 0] }
        set fn0 [{*}$get $r function]
        set fn [expr {$fn0 eq "" ? "fail" : $fn0}]
        set hr pass
        set why {}
        if {[{*}$get $r error] ne ""} { lappend why [dict get $r error]; set fn fail }
        # headroom: a limit is judged only on a measured maximum; none measured is a fail of its own
        if {[{*}$get $r h_vcb] eq "" || [{*}$get $r h_ic] eq ""} {
            set hr fail; lappend why "headroom not measured: no npn13G2 sample of $cell was read at $corner ${temp}C"
        } else {
            if {[{*}$get $r h_vce] eq ""} { set hr fail; lappend why "headroom: no Vce measured outside the BVCEO exceptions" } \
            elseif {[dict get $r h_vce] > $limit(bvceo_v)} { set hr fail; lappend why "Vce [{*}$get $r h_vce] V ([{*}$get $r h_vce_dev]) > BVCEO $limit(bvceo_v)" }
            if {$P::bvceo_exception_re ne "" && [{*}$get $r h_igc] eq ""} { set hr fail; lappend why "headroom: no avalanche current measured: no device matches bvceo_exception_re" } \
            elseif {$P::bvceo_exception_re ne "" && [dict get $r h_igc] > $limit(aval_max_ua)} { set hr fail; lappend why "avalanche [{*}$get $r h_igc] uA ([{*}$get $r h_igc_dev]) > $limit(aval_max_ua) uA" }
            if {[dict get $r h_vcb] > $limit(bvcbo_v)} { set hr fail; lappend why "Vcb [{*}$get $r h_vcb] V > BVCBO $limit(bvcbo_v)" }
            if {[dict get $r h_ic] > $limit(icmax_ma_per_emitter)} { set hr fail; lappend why "Ic [{*}$get $r h_ic] mA/emitter > $limit(icmax_ma_per_emitter)" }
        }
        # the function as judged (a run with an error above is "fail" in the record whatever it was)
        if {$fn0 eq ""} { lappend why "function not judged" } elseif {$fn0 ne "pass"} { lappend why "function fail [{*}$get $r function_detail]" }
        set swing [{*}$get $r swing_mv]
        if {$swing eq ""} { lappend why "swing not measured" } elseif {$swing < $P::stated_swing_mv} { lappend why "swing ${swing} mV < stated $P::stated_swing_mv mV" }
        # a rate search that ran to its end must have found a working probe: one that failed down to
        # -fmin (or a committed bracket without a working end) is no rate, never a pass
        if {$opt(-search) && $P::bench_kind ne "latch"} {
            foreach l $opt(-loads) {
                lassign [search_result $r $l] lo tr note
                if {![dict exists $r srch,$l]} { lappend why "rate at load $l: the search did not run" } \
                elseif {$lo eq "" && [llength $tr]} { lappend why "rate at load $l: no probe worked ([expr {$note ne "" ? $note : "[llength $tr] probes"}]): the search found no rate" } \
                elseif {$lo eq "" && [{*}$get $r error] eq ""} { lappend why "rate at load $l: the search ended without a probe" }
            }
        }
        set status [expr {[llength $why] ? "fail" : "pass"}]
        if {$checked && [llength $why]} { lappend failures "$corner ${temp}C: [join $why {; }]" }
        set j "    {\"corner\": [jstr $corner], \"temp_c\": $temp, \"checked\": [expr {$checked?"true":"false"}], \"status\": [jstr $status],"
        append j " \"swing_mv\": [jnum $swing], \"power_mw\": [jnum [{*}$get $r power_mw]], \"toggle_ghz\": [jnum $tog],"
        append j " \"function\": [jstr $fn], \"vce_max_v\": [jnum [f4 [{*}$get $r h_vce]]], \"vce_max_dev\": [jstr [{*}$get $r h_vce_dev]], \"vce_max_run\": [jstr [{*}$get $r h_vce_src]], \"vce_op_max_v\": [jnum [f4 [{*}$get $r h_vce_op]]], \"vce_op_max_dev\": [jstr [{*}$get $r h_vce_op_dev]],"
        if {$P::bvceo_exception_re ne ""} { append j " \"exception_vce_max_v\": [jnum [f4 [{*}$get $r h_xvce]]], \"exception_vce_dev\": [jstr [{*}$get $r h_xvce_dev]], \"aval_max_ua\": [jnum [f4 [{*}$get $r h_igc]]], \"aval_dev\": [jstr [{*}$get $r h_igc_dev]],"}
        append j " \"vcb_max_v\": [jnum [f4 [{*}$get $r h_vcb]]], \"vcb_max_dev\": [jstr [{*}$get $r h_vcb_dev]],"
        append j " \"ic_max_ma_per_emitter\": [jnum [f4 [{*}$get $r h_ic]]], \"ic_max_dev\": [jstr [{*}$get $r h_ic_dev]], \"headroom\": [jstr $hr]"
        if {$P::bench_kind eq "buf"} {
            append j ", \"delay_rise_ps\": [jnum [{*}$get $r delay_rise_ps]], \"delay_fall_ps\": [jnum [{*}$get $r delay_fall_ps]]"
        }
        if {$P::bench_kind in {div2 buf}} {
            # the headline load's search is "toggle_search"; each load's rate and search by name
            append j ", \"load\": [jstr $headload]"
            foreach l $opt(-loads) {
                lassign [search_result $r $l] lo tr note
                set sfx [expr {$l eq $headload ? "" : "_$l"}]
                append j ", \"toggle_${l}_ghz\": [jnum $lo], \"toggle_search$sfx\": \[[join [lmap x $tr {format {{"f_ghz": %s, "works": %s, "swing_mv": %s, "transitions": %s}} {*}[lreplace $x 1 1 [expr {[lindex $x 1]?"true":"false"}]]}] {, }]\]"
                if {$note ne ""} { append j ", \"toggle_${l}_note\": [jstr $note]" }
            }
        }
        if {$P::bench_kind eq "demux2"} { append j [demux2::json $r] }
        if {[llength $why]} { append j ", \"problems\": [jstr [join $why {; }]]" }
        append j "}"
        lappend runs $j
        set togtxt [join [lmap l $opt(-loads) {format "toggle(%s) %7s GHz" $l [lindex [search_result $r $l] 0]}] "  "]
        if {$P::bench_kind eq "demux2"} { set togtxt [join [lmap l $opt(-loads) {format "rate(%s) %7s Gb/s" $l [demux2::rate_of $r $l]}] "  "] }
        if {$P::bench_kind eq "latch"} { set togtxt "load 2f" }
        if {$P::bench_kind eq "buf"} { append togtxt "  delay D->Q rise/fall [{*}$get $r delay_rise_ps]/[{*}$get $r delay_fall_ps] ps" }
        puts [format "%-8s %5s C  %-4s swing %6s mV  power %7s mW  %s  func %-4s  Vce %s V (%s) Vcb %s V  Ic %s mA/em%s" \
            $corner $temp $status $swing [{*}$get $r power_mw] $togtxt $fn [f4 [{*}$get $r h_vce]] [{*}$get $r h_vce_dev] \
            [f4 [{*}$get $r h_vcb]] [f4 [{*}$get $r h_ic]] [expr {$checked ? "" : "  (report only)"}]]
        if {$P::bvceo_exception_re ne ""} {
            puts [format "%-8s %5s C  BVCEO exceptions: Vce %s V (%s), avalanche %s uA (%s), limit %s uA" $corner $temp \
                [f4 [{*}$get $r h_xvce]] [{*}$get $r h_xvce_dev] [f4 [{*}$get $r h_igc]] [{*}$get $r h_igc_dev] $limit(aval_max_ua)]
        }
    }
}
set json "{\n  \"cell\": [jstr $cell],\n  \"netlist\": [jstr [file normalize $opt(-netlist)]],\n  \"area_um2\": [jnum $opt(-area)],\n"
append json "  \"stated_swing_mv\": $P::stated_swing_mv,\n  \"check_max_temp_c\": $opt(-check_max_temp),\n"
append json "  \"limits\": {\"bvceo_exception_re\": [jstr $P::bvceo_exception_re], \"aval_max_ua\": $limit(aval_max_ua), \"bvceo_v\": $limit(bvceo_v), \"bvcbo_v\": $limit(bvcbo_v), \"icmax_ma_per_emitter\": $limit(icmax_ma_per_emitter)},\n"
append json "  \"bench\": {\"tail_ref_ma\": $P::tail_target_ma, \"drive_swing_mv\": $P::drive_swing_mv, \"vee_v\": $P::vee_v, \"res_corner\": \"res_typ\", \"fmin_ghz\": $opt(-fmin), \"fmax_ghz\": $opt(-fmax), \"fres_ghz\": $opt(-fres), \"loads\": \[[join [lmap l $opt(-loads) {jstr $l}] {, }]\], \"headline_load\": [jstr $headload],[expr {$P::bench_kind eq "buf" && [llength $buf::load] ? " \"fo1_load\": [jstr $buf::load]," : ""}] \"jobs\": $opt(-jobs), \"elapsed_s\": $elapsed, \"numeric_retries\": $retries, \"rshunt\": [jnum $opt(-rshunt)]},\n"
append json "  \"pass\": [expr {[llength $failures] ? "false" : "true"}],\n"
append json "  \"runs\": \[\n[join $runs ",\n"]\n  \]\n}\n"
ulx::write_atomic $outfile $json
ulx::rundir_done $rundir
puts "results: $outfile  (${elapsed} s, $opt(-jobs) jobs, $retries numeric retries)"
if {[llength $failures]} {
    puts stderr "run_cell: FAIL $cell ([file tail $opt(-netlist)]):"
    foreach f $failures { puts stderr "  $f" }
    exit 1
}
puts "run_cell: PASS $cell"
exit 0
