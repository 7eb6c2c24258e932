#!/usr/bin/env tclsh
# levels.tcl -- a cell's level plan, post-layout: each input pair's window and each output's levels.
#
#  tclsh bench/levels.tcl -cell <cell> -netlist build/<cell>/<cell>.pex.spice -out build/<cell>/levels.tcl
#        [-corners {hbt_typ hbt_wcs}] [-temps {-40 27 125}] [-jobs N]
#        [-verify reports/levels.csv [-rows binding|all] [-record <out.csv>]]
#
# The judge is bench/model_check.tcl -judge function: ngspice on the extraction against the cell's
# Verilog model, cycle by cycle (24 cycles of 100 ps, a pseudo-random data pattern), every output at
# the cell's stated swing. An input pair is driven at the stated level and swing, except:
#   cm_hi_mv : its common mode moved up by this much (the other inputs stated)      searched 0..800
#   cm_lo_mv : moved down (a negative number)                                        searched 0..-1000
#   swing_mv : its single-ended swing, at the stated common mode                    searched drive..10
# (a swing of 0 is no drive: bench/model_check.tcl runs none, so the swing's far end is one step.)
# A probe has one of four outcomes:
#   pass  : "MODEL PASS <cell> ..." and exit 0: the judge ran and the cell works there
#   fail  : "MODEL FAIL <cell> <corner> <T> C: ..." and exit 1: the judge ran and found a mismatch
#   nosim : ngspice itself could not finish the probe's run (bench/model_check.tcl's "ngspice failed
#           in <probe>/spice" and exit 3, after its option ladder, with ngspice's own reason in its
#           log: timestep too small, a NaN, a singular matrix, gmin or source stepping failed, an
#           iteration limit): no verdict on the cell, and never called a failure
#   crash : anything else (model_check stopped on an error, no verdict line, a file missing): an
#           error of the whole run, which fails naming the probe
# A window claims only what passed: each edge is bisected to 25 mV (10 mV for the swing) from a
# bracket whose inner end is the stated drive (which must pass); a probe that fails or is nosim
# bounds it alike (it is not a pass) and the bisection goes on. The edge recorded is the last
# passing value, the nearest probe beyond it that did not pass and what that probe was (fail or
# nosim); a far end that still passes is recorded with no value beyond (the window reaches at least
# that far). A search stops at its first crash and writes no window. The outputs' high and low
# levels (V, VCC = 0) come from the stated-drive run.
# -verify: no search; the committed rows are run again, at the corner and temperature that bind the
# window (-rows binding, the default: the smallest cm_hi, the largest cm_lo, the largest swing, each
# in absolute volts) or at every one (-rows all): the pass value must pass; the value beyond must
# again be what the row says: beyond=fail must fail the judge, beyond=nosim must again be a run
# ngspice cannot finish. Anything else fails naming the row: a value beyond that now passes (the
# window is wider than committed), a nosim that now runs (a stale record), a "fail" that ngspice
# cannot finish (a crash counted as a failure). The output levels of the stated runs (binding:
# hbt_typ 27 C and hbt_wcs 125 C; all: every corner and temperature) must equal the committed ones
# within 2 mV. Every probe runs even after a crash, so that every edge's outcome is reported.
# -record <out.csv> (with -rows all): the beyond column made from the probes instead of compared:
# the -verify file, this cell's input rows with beyond = what the probe at fail was, written to
# out.csv (it may be the -verify file itself). A value beyond that now passes is a finding, not a
# record: the run fails naming it and writes nothing (search the cell again: make CELL=<cell> window).
# Output: a Tcl dict {cell .. in {D {<corner>/<T> {nominal_cm_v .. cm_hi_mv {pass fail beyond} ..}}} out {..}}
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join [file dirname $here] flow levels_lib.tcl]
proc die {m} { puts stderr "levels: error: $m"; exit 2 }
array set opt {-cell "" -netlist "" -out "" -corners {hbt_typ hbt_wcs} -temps {-40 27 125} -jobs 2 -verify "" -rows binding -record ""}
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
foreach k {-cell -netlist -out} { if {$opt($k) eq ""} { die "missing $k" } }
if {$opt(-rows) ni {binding all}} { die "-rows: binding or all, not '$opt(-rows)'" }
if {$opt(-verify) eq "" && ($opt(-rows) ne "binding" || $opt(-record) ne "")} { die "-rows and -record go with -verify" }
if {$opt(-record) ne "" && $opt(-rows) ne "all"} { die "-record writes every row of the cell: give -rows all" }
foreach e [list [ulx::corners_error $opt(-corners)] [ulx::temps_error $opt(-temps)]] { if {$e ne ""} { die $e } }
set cell $opt(-cell)
set cdir [file join $ulx::repo cells $cell]
if {![file isdirectory $cdir]} { die "unknown cell '$cell' (no $cdir)" }
if {![file readable $opt(-netlist)]} { die "netlist not found: $opt(-netlist) (make CELL=$cell pex)" }
# a netlist cut short or with a line no SPICE reader parses is named here, not taken for probes that fail
set err [ulx::netlist_error $opt(-netlist) [ulx::readfile $opt(-netlist)]]
if {$err ne ""} { die "netlist: $err" }
set vlog [file join $ulx::repo verilog $cell.v]
if {![file readable $vlog]} { die "no Verilog model $vlog" }
set P [ulx::params_of [file join $cdir params.tcl] {drive_swing_mv data_level_vbe clock_level_vbe}]
# the levels' defaults of bench/lib.tcl ulx::bench_levels (a CML cell sets none)
foreach {v d} {data_level_vbe 0 clock_level_vbe 1} { if {![dict exists $P $v]} { dict set P $v $d } }
set sw [dict get $P drive_swing_mv]
if {![regexp -line -nocase "^\\.SUBCKT\\s+$cell\\s+(.*)$" [ulx::readfile [file join $cdir $cell.cdl]] -> pins]} { die "no .SUBCKT $cell in [file join $cdir $cell.cdl]" }
set pairs [lmap p {D CK} {expr {$p in $pins ? $p : [continue]}}]
set outs [lmap p {Q QN Q0 Q0N Q1 Q1N} {expr {$p in $pins ? $p : [continue]}}]
set rundir [file normalize $opt(-out)].runs
file delete -force $rundir
file mkdir $rundir
set ulx::maxjobs $opt(-jobs)

# ---- a pool of model_check processes; cb gets {kind why levels}: kind pass | fail | nosim (see the
# top), why ngspice's own reason of a nosim probe. A probe that crashed is kept in ::crashes and fails
# the run, naming it. A search stops at it (nothing more is queued, the probes running finish: the
# bisection has no outcome to go on); -verify runs its other probes, so that every committed edge's
# outcome is reported.
set running 0; set queue {}; set pending 0; set crashes {}
proc probe {tag corner temp drive cb} {
    global opt cell vlog rundir
    if {[llength $::crashes] && $opt(-verify) eq ""} return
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
    set code 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "($err)"}]
    }
    incr ::running -1
    # ngspice's own log of the probe's run (its last rung), read before the run folder goes
    set splog [file join $dir spice bench.log]
    set sp [expr {[file isfile $splog] ? [ulx::readfile $splog] : ""}]
    lassign [probe_outcome $code $log $dir $sp] kind why
    # a probe's outcome is its log (kept beside, with ngspice's log when it gave no verdict); its
    # waveforms (~0.3 MB, ~200 probes a cell) are not
    ulx::writefile $dir.log [expr {$kind in {pass fail} || $sp eq "" ? $log : "$log\n---- ngspice's log ($splog)\n$sp"}]
    set lv {}
    if {$kind eq "pass" && [file exists $dir.levels]} { set lv [string trim [ulx::readfile $dir.levels]] }
    file delete -force $dir
    # the callback may queue further probes: count this one done only after it
    if {$kind eq "crash"} {
        crashed $dir "$why (exit $code)"
    } elseif {[catch {{*}$cb $kind $why $lv} err]} {
        crashed $dir "its result could not be read: $err"
    }
    incr ::pending -1
    pump
    if {$::pending == 0} { set ::alldone 1 }
}
# ngspice's own reasons for not finishing a run (ngspice-45's wording)
set ::nosim_re {timestep too small|received NaN|is NaN for instance|node \S+ is nan|singular matrix|matrix is singular|LU Decomposition Failed|gmin step(ping)? failed|source stepping failed|iteration limit reached}
# a deck ngspice could not read is the bench's fault, not the run's: a crash
set ::deckerr_re {Error on line|could not find include|unknown (sub)?model|Unable to find definition}
# {kind why} of a probe from model_check's exit code and output and ngspice's log (see the top)
proc probe_outcome {code log dir sp} {
    set corner {[^\s:]+}
    if {$code == 0 && [regexp -line "^MODEL PASS $::cell " $log]} { return {pass ""} }
    if {$code == 1 && [regexp -line "^MODEL FAIL $::cell $corner \\S+ C:" $log]} { return {fail ""} }
    if {$code == 3 && [string first "ngspice failed in [file join $dir spice]:" $log] >= 0} {
        if {[regexp -line -nocase "^.*($::deckerr_re).*$" "$sp\n$log" bad]} { return [list crash "ngspice could not read the deck: [string trim $bad]"] }
        set why [lsearch -all -inline -regexp -nocase [split "$sp\n$log" \n] $::nosim_re]
        if {[llength $why]} { return [list nosim [join [lsort -unique [lmap l $why {string trim $l}]] { / }]] }
        return [list crash "ngspice failed without a reason of its own in its log"]
    }
    # its first line that says why, else its last line
    if {![regexp -line -nocase {^.*(error|failed|no such|cannot|couldn't).*$} $log why]} { set why [lindex [split [string trim $log] \n] end] }
    return [list crash "no verdict from bench/model_check.tcl: [string trim $why]"]
}
# a probe without a verdict: the run stops queueing and fails, naming it
proc crashed {dir why} {
    lappend ::crashes "probe [file tail $dir] crashed: $why (log $dir.log)"
    if {$::opt(-verify) ne ""} return
    incr ::pending -[llength $::queue]
    set ::queue {}
}

# the drive of pair p with quantity q at value v (the others stated)
proc drive_of {p q v} {
    switch $q {
        cm_hi_mv - cm_lo_mv { return [list $p $v $::sw] }
        swing_mv           { return [list $p 0 $v] }
    }
}
set far {cm_hi_mv 800 cm_lo_mv -1000 swing_mv 10}
set res {cm_hi_mv 25 cm_lo_mv 25 swing_mv 10}
proc inner {q} { return [expr {$q eq "swing_mv" ? $::sw : 0}] }

# ---- search: bisect between a passing value pv and the nearest one beyond it that did not pass
# (fv, of kind fk: fail or nosim), on the resolution grid
proc bisect {p ct q pv fv fk} {
    set r [dict get $::res $q]
    set m [expr {round(($pv+$fv)/2.0/$r)*$r}]
    if {abs($fv-$pv) <= $r || $m == $pv || $m == $fv} {
        dict set ::R $p $ct $q [list $pv $fv $fk]
        return
    }
    lassign [split $ct /] corner temp
    probe ${p}_[string map {/ _} $ct]_${q}_$m $corner $temp [drive_of $p $q $m] [list apply {{p ct q pv fv fk m kind why lv} {
        if {$kind eq "pass"} { bisect $p $ct $q $m $fv $fk } else { bisect $p $ct $q $pv $m $kind }
    }} $p $ct $q $pv $fv $fk $m]
}
proc search {p ct} {
    lassign [split $ct /] corner temp
    probe ${p}_[string map {/ _} $ct]_stated $corner $temp [list $p 0 $::sw] [list apply {{p ct kind why lv} {
        if {$kind eq "fail"} { dict set ::R $p $ct error "fails at the stated drive"; return }
        if {$kind eq "nosim"} { dict set ::R $p $ct error "ngspice cannot finish the stated drive ($why)"; return }
        dict set ::OUT $ct $lv
        foreach q {cm_hi_mv cm_lo_mv swing_mv} {
            set f [dict get $::far $q]
            lassign [split $ct /] corner temp
            probe ${p}_[string map {/ _} $ct]_${q}_$f $corner $temp [drive_of $p $q $f] [list apply {{p ct q f kind why lv} {
                if {$kind eq "pass"} { dict set ::R $p $ct $q [list $f "" ""] } else { bisect $p $ct $q [inner $q] $f $kind }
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

# ---- -verify: the committed file, read (and refused when it cannot be taken at its word) before any run
if {$opt(-verify) ne ""} {
    if {![file readable $opt(-verify)]} { die "-verify: no file $opt(-verify)" }
    if {[catch {ulx::read_levels $opt(-verify)} rows]} { die "-verify: $rows" }
    set outcts [expr {$opt(-rows) eq "all" ? $cts : {hbt_typ/27 hbt_wcs/125}}]
    set err [ulx::levels_rows_error $rows $opt(-verify) $cell $pairs $outs $cts $outcts]
    if {$err ne ""} { die "-verify: $err" }
    if {$opt(-record) ne ""} {
        foreach r $rows {
            if {[dict get $r cell] eq $cell && [dict get $r dir] eq "in" && "[dict get $r corner]/[dict get $r temp_c]" ni $cts} {
                die "-record: $opt(-verify) has a row of $cell at [dict get $r corner] [dict get $r temp_c] C, outside this run's corners and temperatures"
            }
        }
    }
}

# ---- -verify of one input row: its pass value must pass; its value beyond must again be what the row
# says (compared), or is recorded (-record)
proc verify_row {r} {
    global cell opt
    foreach k {pins what corner temp_c pass fail beyond} { set $k [dict get $r $k] }
    set key [list $pins $corner/$temp_c $what]
    set tag "$cell $pins $what %s mV at $corner $temp_c C"
    incr ::nver
    probe ${pins}_${corner}_${temp_c}_${what}_$pass $corner $temp_c [drive_of $pins $what $pass] [list apply {{tag kind why lv} {
        if {$kind eq "fail"} { lappend ::faults "$tag no longer passes" }
        if {$kind eq "nosim"} { lappend ::faults "$tag no longer passes: ngspice could not finish it ($why)" }
    }} [format $tag $pass]]
    if {$fail eq ""} { dict set ::REC $key {"" ""}; return }
    incr ::nver
    probe ${pins}_${corner}_${temp_c}_${what}_$fail $corner $temp_c [drive_of $pins $what $fail] [list apply {{tag key fail beyond kind why lv} {
        if {$::opt(-record) ne ""} {
            if {$kind eq "pass"} {
                lappend ::faults "$tag, the committed failing value, now passes: the window is understated there (search the cell again: make CELL=$::cell window)"
            } else {
                dict set ::REC $key [list $fail $kind]
                if {$beyond ne "" && $beyond ne $kind} { lappend ::changed "$tag: was $beyond, now $kind[expr {$why ne "" ? " ($why)" : ""}]" }
            }
        } elseif {$kind eq "pass"} {
            lappend ::faults "$tag now passes (the window is wider than committed)"
        } elseif {$beyond eq "fail" && $kind eq "nosim"} {
            lappend ::faults "$tag is committed as failing (beyond fail), but ngspice could not finish it ($why): a run that cannot finish is no failure"
        } elseif {$beyond eq "nosim" && $kind eq "fail"} {
            lappend ::faults "$tag is committed as a run ngspice cannot finish (beyond nosim), but it now runs and fails the judge: the record is stale (record it again: -rows all -record)"
        }
    }} [format $tag $fail] $key $fail $beyond]
}
set changed {}

# the stated common modes first: a cell whose references do not solve stops before any search
foreach p $pairs { foreach ct $cts { lassign [split $ct /] corner temp; nominal_cm $p $corner $temp } }
if {$opt(-verify) eq ""} {
    foreach p $pairs { foreach ct $cts { search $p $ct } }
} else {
    set faults {}
    set nver 0
    # the recorded outcome of each input row's value beyond: key {pin corner/T quantity} -> {fail beyond}
    set REC [dict create]
    # the rows re-proved: the binding one of each pair and quantity, or every one at this run's points
    set chosen {}
    foreach p $pairs {
        foreach q {cm_hi_mv cm_lo_mv swing_mv} {
            set best ""; set bv ""
            foreach r $rows {
                if {[dict get $r cell] ne $cell || [dict get $r dir] ne "in" || [dict get $r pins] ne $p || [dict get $r what] ne $q} continue
                if {"[dict get $r corner]/[dict get $r temp_c]" ni $cts} continue
                if {$opt(-rows) eq "all"} { lappend chosen $r; continue }
                # the binding row: tightest in absolute volts (cm) or largest swing
                set pv [dict get $r pass]
                set v [expr {$q eq "swing_mv" ? $pv : [dict get $r nominal_cm_v] + $pv/1000.0}]
                if {$best eq "" || ($q eq "cm_hi_mv" && $v < $bv) || ($q ne "cm_hi_mv" && $v > $bv)} { set best $r; set bv $v }
            }
            if {$best ne ""} { lappend chosen $best }
        }
    }
    foreach r $chosen { verify_row $r }
    foreach ct $outcts {
        lassign [split $ct /] corner temp
        incr nver
        probe out_${corner}_$temp $corner $temp [list [lindex $pairs 0] 0 $sw] [list apply {{ct kind why lv} {
            if {$kind eq "fail"} { lappend ::faults "stated drive fails at $ct"; return }
            if {$kind eq "nosim"} { lappend ::faults "stated drive at $ct: ngspice could not finish it ($why)"; return }
            foreach r $::rows {
                if {[dict get $r cell] ne $::cell || [dict get $r dir] ne "out" || "[dict get $r corner]/[dict get $r temp_c]" ne $ct} continue
                set p [dict get $r pins]; set k [expr {[dict get $r what] eq "high_v" ? 0 : 1}]
                set got [expr {[dict exists $lv $p] ? [lindex [dict get $lv $p] $k] : ""}]
                if {![string is double -strict $got]} { lappend ::faults "$::cell $p [dict get $r what] at $ct: the stated run wrote no level of $p"; continue }
                if {abs($got - [dict get $r pass]) > 0.002} { lappend ::faults "$::cell $p [dict get $r what] at $ct: $got V, committed [dict get $r pass] V" }
            }
        }} $ct]
    }
}
if {$pending} { vwait ::alldone }

if {$opt(-verify) ne ""} {
    set faults [concat $crashes $faults]
    if {[llength $faults]} { puts "LEVELS FAIL $cell"; foreach f $faults { puts "  $f" }; exit 1 }
    if {$opt(-record) eq ""} {
        puts "LEVELS VERIFIED $cell: $nver runs, every committed window edge and output level holds"
        exit 0
    }
    # the -verify file with this cell's input rows' value beyond and its kind as the probes found them
    set lines [list [join $ulx::levels_header ,]]
    set n [dict create fail 0 nosim 0 none 0]
    foreach r $rows {
        set key [list [dict get $r pins] "[dict get $r corner]/[dict get $r temp_c]" [dict get $r what]]
        if {[dict get $r cell] eq $cell && [dict get $r dir] eq "in"} {
            lassign [dict get $REC $key] f b
            dict set r fail $f; dict set r beyond $b
            dict incr n [expr {$b eq "" ? "none" : $b}]
        }
        lappend lines [join [lmap k $ulx::levels_header {dict get $r $k}] ,]
    }
    ulx::writefile $opt(-record).tmp [join $lines \n]\n
    if {[catch {ulx::read_levels $opt(-record).tmp} err]} { die "-record: the rows written do not read back: $err" }
    file rename -force $opt(-record).tmp $opt(-record)
    puts "LEVELS RECORDED $cell: $nver runs, every pass value and output level holds; [llength [dict keys $REC]] input rows:\
        beyond fail [dict get $n fail], nosim [dict get $n nosim], none [dict get $n none] -> $opt(-record)"
    foreach c $changed { puts "  changed: $c" }
    exit 0
}
if {[llength $crashes]} { die "$cell: no window written, a probe had no verdict:\n  [join $crashes "\n  "]" }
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
