#!/usr/bin/env tclsh
# chain.tcl -- the divider chain of library cells, post-layout: the clock of each ÷2 stage comes
# from the stage before through the interface cell the levels need (params.tcl *_level_vbe), with no ideal source or
# ideal level shift between them.
#
#  tclsh bench/chain.tcl -out build/chain/results.json [-build build] [-points {hbt_typ/27 hbt_wcs/125}]
#        [-netlist <file.cdl>]  (only write the chain as a netlist of library cells and stop: the level
#                                check's input, make levels)
#        [-jobs N] [-fmin 10] [-fmax 160] [-fres 2] [-verify reports/chain.csv]
#        [-stages {ulx_ecl_div2 ulx_ecl_lshift_1 ulx_ecl_div2 ulx_ecl_lshift_1 ulx_ecl_div2}]
#        [-load ulx_ecl_lshift_1] [-csv reports/chain.csv] [-md reports/chain.md]
#
# The chain: the stages in order, each one's Q/QN into the next one's clock (a divider's CK/CKN) or
# data (a buffer's D/DN) pair, the last one's outputs into one copy of -load (what it drives in a
# tree). Every cell is its extraction (build/<cell>/<cell>.pex.spice); all of them hang on one
# supply and one VBIAS master of the family (as in a block), whose current is not counted.
# Stimulus: a sine clock at f on the first divider's CK/CKN, at its clock level (the bench's Vbe
# references, as bench/run_cell.tcl drives a cell); a 20 ps current kick into each divider's Q
# decides its start-up state.
# Checks at each f: every divider output k (k = 1..n) crosses once per 2^(k-1) input periods (its
# hysteretic crossings at half the stated swing, every interval within 0.5..1.5 of that, their count
# right to +-1) and reaches the stated swing in every one of its periods, over a window of
# 3 periods of the last divider's output (12 of the first divider's) after a settling time of 1.
# Two figures per corner and temperature, each by bisection on f to -fres: the first stage's maximum
# toggle rate in the chain (its own output divides) and the chain's (every stage divides).
# -verify <csv>: instead of searching, probe the two ends of each committed bracket (as
# bench/run_cell.tcl -verify) and fail, naming it, when a figure no longer holds.
# A figure whose search found no working probe (it failed at -fmin) has no rate and fails, as does
# a run ngspice did not finish or whose output cannot be judged; a failed search writes no -csv/-md.
# Writes results.json; with -csv the brackets (what -verify re-proves), with -md a summary table.
set here [file dirname [file normalize [info script]]]
source [file join $here views_lib.tcl]
source [file join [file dirname $here] flow rates.tcl]
proc die {msg} { puts stderr "chain: ERROR: $msg"; exit 2 }

array set opt {-out "" -build "" -points {hbt_typ/27 hbt_wcs/125} -jobs "" -fmin 10 -fmax 160 -fres 2 -verify ""
    -stages {ulx_ecl_div2 ulx_ecl_lshift_1 ulx_ecl_div2 ulx_ecl_lshift_1 ulx_ecl_div2} -load ulx_ecl_lshift_1 -csv "" -md "" -netlist ""}
if {[llength $argv] % 2} { die "odd number of arguments: $argv" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option $k (known: [lsort [array names opt]])" }
    set opt($k) $v
}
if {$opt(-out) eq ""} { die "missing -out" }
if {[catch {ulx::kit} err]} { die $err }
if {$opt(-build) eq ""} { set opt(-build) [file join $ulx::repo build] }
# corner/temperature points: the issue's (the chain's target at hbt_wcs 125 C, its goal at hbt_typ 27 C)
if {![llength $opt(-points)]} { die "empty -points" }
foreach pt $opt(-points) {
    if {[llength [split $pt /]] != 2} { die "bad point '$pt' (corner/temp, e.g. hbt_wcs/125)" }
    lassign [split $pt /] c t
    foreach e [list [ulx::corners_error [list $c]] [ulx::temp_error $t]] { if {$e ne ""} { die $e } }
}
if {$opt(-jobs) eq ""} { set opt(-jobs) [exec nproc] }
if {![string is integer -strict $opt(-jobs)] || $opt(-jobs) < 1} { die "bad -jobs $opt(-jobs)" }
set ulx::maxjobs $opt(-jobs)
foreach k {-fmin -fmax -fres} { if {![string is double -strict $opt($k)] || $opt($k) <= 0} { die "bad $k" } }

# ------------------------------------------------------------------ the cells
# params of a cell in an interpreter of its own: dict of the values the chain needs
proc cell_params {c} {
    set f [file join $ulx::repo cells $c params.tcl]
    if {![file readable $f]} { die "unknown cell '$c' (no $f)" }
    set d [ulx::params_of $f {bench_kind vee_v stated_swing_mv tail_target_ma drive_swing_mv rdegen_w_um rdegen_l_um nx bias_nx bias_rdegen_l_um data_level_vbe clock_level_vbe output_level_vbe}]
    foreach {v def} {data_level_vbe 0 clock_level_vbe 1 output_level_vbe 0} { if {![dict exists $d $v]} { dict set d $v $def } }
    return $d
}
set stages $opt(-stages)
set cells [lsort -unique [concat $stages [list $opt(-load)]]]
# the chain as a netlist of library cells, pins in their hand CDL's order: the level check of the
# level plan proves its connections (make levels, flow/levels_check.tcl)
proc write_netlist {file} {
    global stages opt
    set t "* the divider chain of bench/chain.tcl: [join $stages { -> }], loaded by $opt(-load)\n.SUBCKT ulx_chain VCC VEE VBIAS S0 S0N LO LON\n"
    set k 0
    foreach c [concat $stages [list $opt(-load)]] {
        regexp -line -nocase "^\\.SUBCKT\\s+$c\\s+(.*)$" [ulx::readfile [file join $ulx::repo cells $c $c.cdl]] -> pl
        set in S$k; set out [expr {$k == [llength $stages] ? "LO" : "S[expr {$k+1}]"}]
        set map [dict create VCC VCC VEE VEE VBIAS VBIAS Q $out QN ${out}N CK $in CKN ${in}N D $in DN ${in}N]
        append t "X$k [join [lmap p [regexp -all -inline {\S+} $pl] {dict get $map $p}]] $c\n"
        incr k
    }
    file mkdir [file dirname $file]
    ulx::writefile $file "$t.ENDS ulx_chain\n"
}
if {$opt(-netlist) ne ""} { write_netlist $opt(-netlist); puts "chain: netlist -> $opt(-netlist)"; exit 0 }
array set committed {}
# reports/chain.csv: one bracket per stages, corner, temperature and figure. Every line must parse
# (ulx::read_csv: six fields) with numbers where numbers belong, each bracket once, and every bracket
# this run re-proves must be there before anything runs: a line cut short or a row missing used to
# re-prove less than the file claims, or nothing.
if {$opt(-verify) ne ""} {
    if {![file readable $opt(-verify)]} { die "no committed chain rates '$opt(-verify)' (make chain writes reports/chain.csv)" }
    if {[catch {ulx::read_csv $opt(-verify) {stages corner temp_c figure works_ghz fails_ghz}} rows]} { die $rows }
    foreach r $rows {
        lassign [dict values $r] st corner temp_c figure works_ghz fails_ghz
        set l [join [dict values $r] ,]
        if {$figure ni {first chain} || [ulx::temp_error $temp_c] ne ""} { die "$opt(-verify): bad figure or temperature in '$l'" }
        foreach x [list $works_ghz $fails_ghz] { if {$x ne "" && ![string is double -strict $x]} { die "$opt(-verify): bad frequency '$x' in '$l'" } }
        if {$works_ghz eq "" && $fails_ghz eq ""} { die "$opt(-verify): '$l' has neither a working nor a failing frequency" }
        if {$works_ghz ne "" && $fails_ghz ne "" && !($fails_ghz > $works_ghz)} { die "$opt(-verify): '$l' is no bracket (fails at or below where it works)" }
        if {$st ne [join $stages " "]} continue
        if {[info exists committed($corner,[expr {$temp_c}],$figure)]} { die "$opt(-verify): '$l' is the second row of $corner ${temp_c}C $figure" }
        set committed($corner,[expr {$temp_c}],$figure) [list $works_ghz $fails_ghz]
    }
    foreach key $opt(-points) {
        lassign [split $key /] corner temp
        foreach fig {first chain} {
            if {![info exists committed($corner,[expr {$temp}],$fig)]} { die "no committed $fig rate of [join $stages { -> }] at $corner ${temp}C in $opt(-verify) (cut short, or make chain has not searched it)" }
        }
    }
}
set rundir [ulx::rundir_start [file join [file dirname [file normalize $opt(-out)]] runs_chain]]
set netfiles {}
foreach c $cells {
    set CP($c) [cell_params $c]
    set n [file join $opt(-build) $c $c.pex.spice]
    if {![file readable $n]} { die "no extraction of $c: $n (make CELL=$c pex)" }
    set ntext [ulx::readfile $n]
    set err [ulx::netlist_error $n $ntext]
    if {$err ne ""} { die "extraction of $c: $err" }
    set s [cdl2spice::convert $ntext VEE]
    set pins {}
    foreach line [cdl2spice::logical_lines $s] {
        set t [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $t 0] .subckt] && [string equal -nocase [lindex $t 1] $c]} {
            set pins [lmap p [lrange $t 2 end] {expr {[string first = $p] < 0 ? [string toupper $p] : [continue]}}]
        }
    }
    if {![llength $pins]} { die "no .subckt $c in $n" }
    set PINS($c) $pins
    ulx::writefile [file join $rundir $c.spice] $s\n
    lappend netfiles [file join $rundir $c.spice]
}
# one family: one VEE, one VBIAS master (the first divider's params)
set first [lindex $stages 0]
if {[dict get $CP($first) bench_kind] ne "div2"} { die "the first stage must be a divider (bench_kind div2), not $first" }
set divs [lsearch -all $stages *div2]
set ndiv [llength $divs]
set P $CP($first)
set vee [dict get $P vee_v]
set sw [expr {[dict get $P drive_swing_mv]/1000.0}]
set stated [expr {[dict get $P stated_swing_mv]/1000.0}]
# every connection: the driver's output level must be the input level of the pin it drives
set prev $first
foreach c [lrange $stages 1 end] {
    set want [expr {[dict get $CP($c) bench_kind] eq "div2" ? [dict get $CP($c) clock_level_vbe] : [dict get $CP($c) data_level_vbe]}]
    if {[dict get $CP($prev) output_level_vbe] != $want} {
        die "$prev drives $c at [dict get $CP($prev) output_level_vbe] Vbe below VCC, $c takes $want (an interface cell is missing)"
    }
    set prev $c
}

# ------------------------------------------------------------------ deck
proc deck {corner temp f tstop tmax} {
    global P stages netfiles PINS CP vee sw opt
    set nx [expr {[dict exists $P bias_nx] ? [dict get $P bias_nx] : [dict get $P nx tail]}]
    set rl [expr {[dict exists $P bias_rdegen_l_um] ? [dict get $P bias_rdegen_l_um] : [dict get $P rdegen_l_um]}]
    set ta [dict get $P tail_target_ma]
    set d "* Ulvex divider chain [join $stages { -> }] corner=$corner T=$temp f=${f}GHz\n"
    append d ".lib [ulx::modelfile cornerHBT.lib] $corner\n.lib [ulx::modelfile cornerRES.lib] res_typ\n"
    foreach n $netfiles { append d ".include $n\n" }
    append d ".temp $temp\nVEE vee 0 $vee\nVEEB veeb 0 $vee\n"
    append d "* one VBIAS master for the chain (the family's bias generator)\nIREF 0 vbias ${ta}m\n"
    append d "XQM vbias vbias xme veeb npn13G2 Nx=$nx le=0.9u we=0.07u\nXRM xme veeb veeb rppd w=[dict get $P rdegen_w_um]u l=${rl}u\n"
    append d "ILV1 lv1 veeb ${ta}m\nXQL1 0 0 lv1 veeb npn13G2 Nx=1 le=0.9u we=0.07u\n"
    append d "ILV2 lv2 veeb ${ta}m\nXQL2 0 lv1 lv2 veeb npn13G2 Nx=1 le=0.9u we=0.07u\n"
    set ckl [ulx::level_ref [dict get $P clock_level_vbe]]
    append d "BCR cr 0 V=0.5+0.5*cos(2*pi*${f}e9*time)\nBCK s0 0 V=$ckl-$sw*(1-v(cr))\nBCKN s0n 0 V=$ckl-$sw*v(cr)\n"
    set k 0
    set vecs {v(s0) v(s0n) i(vee)}
    foreach c [concat $stages [list $opt(-load)]] {
        set in s$k; set out s[expr {$k+1}]
        set kind [dict get $CP($c) bench_kind]
        set map [dict create VCC 0 VEE vee VBIAS vbias Q $out QN ${out}n]
        if {$kind eq "div2"} { dict set map CK $in; dict set map CKN ${in}n } else { dict set map D $in; dict set map DN ${in}n }
        if {$k == [llength $stages]} { dict set map Q lo; dict set map QN lon }
        append d "X$k [join [lmap p $PINS($c) {dict get $map $p}]] $c\n"
        if {$kind eq "div2" && $k < [llength $stages]} { append d "IKICK$k 0 $out PULSE(0 0.3m 0 5p 5p 10p 1)\n" }
        if {$k < [llength $stages]} { lappend vecs v($out) v(${out}n) }
        incr k
    }
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit\n@OPTS@\nsave [join $vecs]\n"
    append d "tran [format %.4e [expr {$tmax/2}]] [format %.5e $tstop] 0 [format %.4e $tmax]\nwrdata tran.dat [join $vecs]\necho RES done 1\n.endc\n.end\n"
    return $d
}
# the window: 1 settling and 3 checked periods of the last divider's output (2^ndiv input periods)
proc times {f} {
    set T [expr {1e-9/$f}]; set P [expr {$T*(1 << $::ndiv)}]
    return [list $T [expr {1*$P}] [expr {4*$P}] [expr {$T/40}]]
}

# ------------------------------------------------------------------ evaluation
# dict per divider k (1..n): divides, swing_mv; "first" and "chain" booleans
proc evaluate {dir f} {
    global divs stated
    lassign [times $f] T t0 t1
    set file [file join $dir tran.dat]
    if {![file exists $file]} { error "ngspice wrote no tran.dat" }
    set cols [vx::readdat $file]
    if {![dict size $cols] || ![dict exists $cols time]} { error "tran.dat has no header or no time vector" }
    set tl [dict get $cols time]
    set n0 [llength $tl]
    dict for {k v} $cols { if {[llength $v] != $n0} { error "tran.dat is cut short (vector $k has [llength $v] of $n0 samples)" } }
    if {!$n0 || [lindex $tl end] < $t1*(1-1e-3)} { error "tran.dat ends at [lindex $tl end] s, before the run's stop time $t1 s (cut short)" }
    set res [dict create]
    set j 0
    foreach s $divs {
        incr j
        set out s[expr {$s+1}]
        set q [vx::col $cols v($out)]; set qn [vx::col $cols v(${out}n)]
        set per [expr {$T*(1 << $j)}]     ;# the output's period
        set state 0; set xs {}
        foreach t $tl a $q b $qn {
            set v [expr {$a-$b}]
            if {$v > $stated/2 && $state != 1} { if {$state != 0} { lappend xs $t }; set state 1 }
            if {$v < -$stated/2 && $state != -1} { if {$state != 0} { lappend xs $t }; set state -1 }
        }
        set win [lmap x $xs {expr {$x > $t0 && $x <= $t1 ? $x : [continue]}}]
        set n [llength $win]; set want [expr {round(2*($t1-$t0)/$per)}]
        set ok [expr {abs($n-$want) <= 1 && $n >= 2}]
        for {set i 1} {$i < $n} {incr i} {
            set dt [expr {[lindex $win $i]-[lindex $win $i-1]}]
            if {$dt < 0.25*$per || $dt > 0.75*$per} { set ok 0 }
        }
        if {$n >= 2 && ([lindex $win 0] > $t0 + 0.75*$per || [lindex $win end] < $t1 - 0.75*$per)} { set ok 0 }
        set sw 1e9
        for {set a $t0} {$a + $per <= $t1 + 1e-15} {set a [expr {$a+$per}]} {
            foreach y [list $q $qn] {
                set mx -1e9; set mn 1e9
                foreach t $tl v $y { if {$t >= $a && $t <= $a+$per} { if {$v > $mx} {set mx $v}; if {$v < $mn} {set mn $v} } }
                set sw [expr {min($sw, $mx-$mn)}]
            }
        }
        if {$sw < $stated} { set ok 0 }
        dict set res $j [dict create divides $ok transitions $n expected $want swing_mv [format %.0f [expr {1000*$sw}]]]
    }
    set all 1
    dict for {j d} $res { if {![dict get $d divides]} { set all 0 } }
    dict set res first [dict get $res 1 divides]
    dict set res chain $all
    return $res
}

# ------------------------------------------------------------------ search (as bench/run_cell.tcl)
set ladder {{method=gear reltol=1e-4} {method=trap reltol=1e-4} {method=gear reltol=1e-5 maxord=2}}
set pending 0
array set R {}
# a fault of a point: every one is kept (the figures share the point)
proc add_error {key msg} { ulx::add_error ::R $key $msg }
proc sim {dir deck cb {lvl 0}} {
    set full [string map [list @OPTS@ "option [lindex $::ladder $lvl]"] $deck]
    ulx::submit $dir chain.sp $full [list apply {{dir deck cb lvl res log rc} {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $log] && $lvl+1 < [llength $::ladder]} { sim $dir $deck $cb [expr {$lvl+1}]; return }
        {*}$cb $res $log
    }} $dir $deck $cb $lvl]
}
# fig: first | chain
proc start {key fig} {
    incr ::pending
    dict set ::R($key) $fig [dict create lo "" hi "" trace {}]
    lassign [split $key /] corner temp
    if {$::opt(-verify) ne ""} {
        if {![info exists ::committed($corner,[expr {$temp}],$fig)]} { add_error $key "no committed $fig rate at $corner ${temp}C in $::opt(-verify)"; done_one; return }
        lassign $::committed($corner,[expr {$temp}],$fig) lo hi
        probe $key $fig [expr {$lo ne "" ? $lo : $hi}]
        return
    }
    probe $key $fig $::opt(-fmin)
}
proc done_one {} { if {[incr ::pending -1] == 0} { set ::alldone 1 } }
proc next_f {key fig} {
    set t [dict get $::R($key) $fig]
    set lo [dict get $t lo]; set hi [dict get $t hi]
    if {$::opt(-verify) ne ""} {
        lassign [split $key /] corner temp
        lassign $::committed($corner,[expr {$temp}],$fig) clo chi
        if {[llength [dict get $t trace]] == 1 && $clo ne "" && $chi ne ""} { return $chi }
        if {!($lo eq $clo || ($lo ne "" && $clo ne "" && $lo == $clo)) || !($hi eq $chi || ($hi ne "" && $chi ne "" && $hi == $chi))} {
            add_error $key "$fig rate: the committed bracket (works $clo, fails $chi GHz, $::opt(-verify)) no longer holds: probes found works '$lo', fails '$hi'; run make chain and commit reports/chain.csv"
        }
        return ""
    }
    if {$lo ne "" && $hi ne ""} { return [expr {$hi - $lo <= $::opt(-fres) ? "" : [format %.3f [expr {($lo+$hi)/2.0}]]}] }
    if {$lo ne ""} { return [expr {$lo >= $::opt(-fmax) ? "" : $::opt(-fmax)}] }
    return ""
}
proc probe {key fig f} {
    lassign [split $key /] corner temp
    set t [dict get $::R($key) $fig]
    set dir [file join $::rundir ${corner}_T$temp ${fig}_[llength [dict get $t trace]]]
    lassign [times $f] T t0 t1 tmax
    sim $dir [deck $corner $temp $f $t1 $tmax] [list apply {{key fig f dir res log} {
        set why [ulx::ngspice_fault $res $log]
        if {$why ne ""} {
            add_error $key "$fig rate: ngspice failed at $f GHz ($dir): $why"
            done_one; return
        }
        if {[catch {evaluate $dir $f} ev]} {
            add_error $key "$fig rate: the run at $f GHz cannot be judged ($dir): $ev"
            done_one; return
        }
        set works [dict get $ev $fig]
        set t [dict get $::R($key) $fig]
        dict lappend t trace [list $f $works [dict values [dict map {k v} $ev {expr {[string is integer $k] ? [list [dict get $v divides] [dict get $v swing_mv]] : [continue]}}]]]
        if {$works} { dict set t lo $f } else { dict set t hi $f }
        dict set ::R($key) $fig $t
        set n [next_f $key $fig]
        if {$n ne ""} { probe $key $fig $n; return }
        done_one
    }} $key $fig $f $dir]
}

foreach key $opt(-points) {
    set R($key) [dict create]
    start $key first
    start $key chain
}
if {$pending} { vwait alldone }

# ------------------------------------------------------------------ report
proc jnum {v} { return [expr {$v eq "" ? "null" : $v}] }
set runs {}; set fails {}
foreach key $opt(-points) {
    lassign [split $key /] corner temp
    if 1 {
        set r $R($corner/$temp)
        set j "    {\"corner\": \"$corner\", \"temp_c\": $temp"
        foreach fig {first chain} {
            set t [dict get $r $fig]
            # a search that ran and found no working probe (it failed at -fmin, or the committed
            # bracket has no working end) has no rate: undecided, never a pass
            if {[dict get $t lo] eq ""} {
                set n [llength [dict get $t trace]]
                add_error $corner/$temp "$fig rate: no probe worked ([expr {$n ? "$n run, the lowest at [lindex [lsort -real -index 0 [dict get $t trace]] 0 0] GHz" : "no probe finished"}]): the search found no rate"
                set r $R($corner/$temp)
            }
            append j ", \"${fig}_ghz\": [jnum [dict get $t lo]], \"${fig}_fails_ghz\": [jnum [dict get $t hi]]"
            append j ", \"${fig}_trace\": \[[join [lmap x [dict get $t trace] {format {{"f_ghz": %s, "works": %s, "stages": "%s"}} [lindex $x 0] [expr {[lindex $x 1] ? "true" : "false"}] [lindex $x 2]}] {, }]\]"
        }
        if {[dict exists $r error]} { append j ", \"error\": \"[string map {\" '} [dict get $r error]]\""; lappend fails "$corner ${temp}C: [dict get $r error]" }
        append j "}"
        lappend runs $j
        puts [format "%-8s %5s C  first stage toggles to %8s GHz   chain divides to %8s GHz" $corner $temp [dict get $r first lo] [dict get $r chain lo]]
    }
}
set json "{\n  \"stages\": \"[join $stages { }]\",\n  \"load\": \"$opt(-load)\",\n  \"fres_ghz\": $opt(-fres),\n  \"fmax_ghz\": $opt(-fmax),\n  \"runs\": \[\n[join $runs ",\n"]\n  \]\n}\n"
ulx::write_atomic [file normalize $opt(-out)] $json
# the committed brackets and table come from a search that ran whole: a failed one writes neither
if {[llength $fails] && ($opt(-csv) ne "" || $opt(-md) ne "")} { puts stderr "chain: the search failed: [join [list $opt(-csv) $opt(-md)] { and }] not written" }
if {$opt(-csv) ne "" && $opt(-verify) eq "" && ![llength $fails]} {
    set csv "stages,corner,temp_c,figure,works_ghz,fails_ghz\n"
    foreach key $opt(-points) { foreach fig {first chain} {
        lassign [split $key /] corner temp
        set t [dict get $R($key) $fig]
        append csv [join [list [join $stages " "] $corner $temp $fig [dict get $t lo] [dict get $t hi]] ,]\n
    } }
    ulx::write_atomic [file normalize $opt(-csv)] $csv
}
if {$opt(-md) ne "" && $opt(-verify) eq "" && ![llength $fails]} {
    set md "# The divider chain (bench/chain.tcl, `make chain`)\n\n"
    append md "[join [lmap c $stages {string cat `$c`}] { -> }], the last divider loaded by `$opt(-load)`: every cell its Magic extraction,\n"
    append md "one supply and one VBIAS master, a sine clock on the first divider's CK/CKN at its clock level; each stage's\n"
    append md "clock is the previous stage's output through the interface cell, no ideal source between. A rate works when\n"
    append md "every divider output crosses once per its half period and reaches the stated swing ([dict get $P stated_swing_mv] mV) over 3\n"
    append md "periods of the last output, after one to settle. Bisection to $opt(-fres) GHz; the highest input clock that works.\n\n"
    append md "| corner | T (C) | first stage toggles to (GHz) | the chain divides to (GHz) |\n|---|---|---|---|\n"
    foreach key $opt(-points) {
        lassign [split $key /] corner temp
        append md "| $corner | $temp | [dict get $R($key) first lo] | [dict get $R($key) chain lo] |\n"
    }
    ulx::write_atomic [file normalize $opt(-md)] $md
}
ulx::rundir_done $rundir
if {[llength $fails]} { puts stderr "chain: FAIL"; foreach f $fails { puts stderr "  $f" }; exit 1 }
puts "chain: PASS ([join $stages { -> }], load $opt(-load))"
