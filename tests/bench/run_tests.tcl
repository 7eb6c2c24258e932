#!/usr/bin/env tclsh
# tests/bench/run_tests.tcl -- regression tests for bench/run_cell.tcl on the hand CDL netlists.
#   1. ulx_cml_latch, ulx_cml_div2 CDL: bench must PASS (exit 0)
#   2. tail-halved twins (tail degeneration resistor doubled = two identical rppd in series):
#      bench must FAIL with swing < stated at 125 C; a buffer (bench_kind buf: emitter followers,
#      whose swing is the input's) with its sinks halved must pass a lower clock rate at 125 C at
#      fan-out of one than the nominal (its falling edge, I/C, is what the sink current sets)
#   3. latch twin with D<->CK (and DN<->CKN) swapped at the pins: bench must FAIL function
#   4. ulx_cml_demux2 (short): nominal, tail-halved twin, output latch on the wrong clock phase
#   5. bad input (unknown cell / corner, missing netlist): non-zero exit with a message
# Usage: tclsh tests/bench/run_tests.tcl ?-jobs N?  (default: all CPUs)  Outputs go to build/tests/bench/.
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set jobs [expr {[lindex $argv 0] eq "-jobs" ? [lindex $argv 1] : [exec env -u OMP_NUM_THREADS nproc]}]
set bench [file join $repo bench run_cell.tcl]
set out [file join $repo build tests bench]
file mkdir $out
set fails 0
proc readf {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc writef {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }
proc run {name args} {
    global bench jobs
    set i [lsearch $args -out]
    if {$i >= 0} { file delete -force [lindex $args $i+1] }
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh $bench {*}$args -jobs $jobs 2>@1} msg opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    puts "---- $name: exit $code, ${dt} s"
    puts $msg
    return [list $code $msg $dt]
}
proc check {name cond} {
    global fails
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name"; incr fails }
}
# minimal JSON access: list of runs as dicts (flat values only)
proc runs_of {json} {
    set res {}
    foreach {- body} [regexp -all -inline {\{("corner"[^\{\}]*?)(?:, "toggle_search"|, "rate_search"|\})} $json] {
        set d {}
        foreach {- k v} [regexp -all -inline {"([a-z_0-9]+)": ("[^"]*"|[-0-9.eE]+|null|true|false)} $body] {
            dict set d $k [string trim $v \"]
        }
        lappend res $d
    }
    return $res
}
# twin: every rppd with a terminal on VEE (tail degeneration) becomes two identical rppd in series
proc tail_halved {text} {
    set out {}
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        set m [lsearch -nocase $t rppd]
        if {[string match -nocase R* [lindex $t 0]] && $m > 2 && "VEE" in [string toupper [lrange $t 1 2]]} {
            lassign $t n a b
            lappend out "$n $a ${n}_TWINMID [join [lrange $t 3 end]]" "${n}TWIN ${n}_TWINMID $b [join [lrange $t 3 end]]"
        } else { lappend out $line }
    }
    return [join $out \n]
}
set times {}
# These runs test the bench (it passes the nominal schematics, catches the twins), not the cells'
# figures (40_sim re-proves those on the extractions): the rate searches run at a coarser
# resolution, the twins judged on swing or function run the functional run alone (-search 0).
set fres 8
set bench_cells [lsort [lmap d [glob -type d [file join $repo cells ulx_*]] {file tail $d}]]
# the 1:2 cells have their own, shorter set below (their full sweep runs post-layout); a tree
# (params.tcl cell_kind tree) has no bench yet (a row of reports/unmet.md)
set bench_cells [lsearch -all -inline -not $bench_cells *demux2]
source [file join $repo flow cell_kind.tcl]
set bench_cells [lmap c $bench_cells {expr {[ulx::is_tree [file join $repo cells $c]] ? [continue] : $c}}]
foreach cell $bench_cells {
    set cdl [file join $repo cells $cell $cell.cdl]
    set pi [interp create]; $pi eval [list source [file join $repo cells $cell params.tcl]]; set kind [$pi eval {set bench_kind}]; interp delete $pi
    # a buffer is simulated with its tree load (another cell or two, bench/buf.tcl): kept to the point
    # its twin is judged at, hbt_wcs 125 C, here (the full sweep runs post-layout)
    set temps [expr {$kind eq "buf" ? {-corners hbt_wcs -temps 125 -loads fo1} : {}}]
    lassign [run "$cell nominal" -cell $cell -netlist $cdl -out $out/$cell/results.json -fres $fres {*}$temps] code msg dt
    dict set times "$cell nominal (2 corners x 4 temps)" $dt
    check "$cell nominal passes" [expr {$code == 0}]
    set twin $out/$cell/${cell}_tailhalf.cdl
    file mkdir $out/$cell
    writef $twin [tail_halved [readf $cdl]]
    check "$cell twin really has doubled degeneration" [regexp {TWINMID} [readf $twin]]
    if {$kind eq "buf"} {
        lassign [run "$cell sinks halved" -cell $cell -netlist $twin -out $out/$cell/tailhalf.json {*}$temps -fres $fres] code msg dt
        dict set times "$cell sink-halved twin (hbt_wcs 125 C)" $dt
        set nom [runs_of [readf $out/$cell/results.json]]
        check "$cell sinks halved: one run reported, as the nominal" [expr {[llength [runs_of [readf $out/$cell/tailhalf.json]]] == 1 && [llength $nom] == 1}]
        foreach r [runs_of [readf $out/$cell/tailhalf.json]] {
            set n [lsearch -inline -regexp $nom "corner [dict get $r corner] temp_c 125 "]
            set fn [expr {$n eq "" ? "" : [dict get $n toggle_ghz]}]
            check "$cell sinks halved [dict get $r corner] 125C: clock passed at fan-out of one [dict get $r toggle_ghz] GHz < nominal $fn GHz" \
                [expr {[string is double -strict $fn] && [string is double -strict [dict get $r toggle_ghz]] && [dict get $r toggle_ghz] < $fn}]
        }
        continue
    }
    lassign [run "$cell tail halved" -cell $cell -netlist $twin -out $out/$cell/tailhalf.json -temps {27 125} -search 0] code msg dt
    dict set times "$cell tail-halved twin (2 corners x 2 temps)" $dt
    check "$cell tail-halved bench exits 1" [expr {$code == 1 && [regexp {run_cell: FAIL} $msg]}]
    set stated [lindex [regexp -inline {"stated_swing_mv": ([0-9.]+)} [readf $out/$cell/tailhalf.json]] 1]
    # the runs at 125 C are counted: a results file that held none judged nothing
    set n125 0
    foreach r [runs_of [readf $out/$cell/tailhalf.json]] {
        if {[dict get $r temp_c] == 125} {
            incr n125
            check "$cell tail-halved [dict get $r corner] 125C swing [dict get $r swing_mv] < stated $stated" \
                [expr {[dict get $r swing_mv] ne "null" && [string is double -strict $stated] && [dict get $r swing_mv] < $stated}]
        }
    }
    check "$cell tail-halved: two runs at 125 C reported (hbt_typ, hbt_wcs)" [expr {$n125 == 2}]
}
# latch with the D and CK nets swapped inside the cell (wiring error: the data pair is driven by the
# clock and the clock pair by the data); the pin header is unchanged, the bench binds pins by name
set cdl [readf [file join $repo cells ulx_cml_latch ulx_cml_latch.cdl]]
set sw {}
foreach line [split $cdl \n] {
    if {[regexp {^\s*[QqRr]} $line]} {
        set swapmap {D CK DN CKN CK D CKN DN}
        set line [join [lmap t [regexp -all -inline {\S+} $line] {expr {[dict exists $swapmap $t] ? [dict get $swapmap $t] : $t}}]]
    }
    lappend sw $line
}
set swapped [join $sw \n]
check "swap twin differs" [expr {$swapped ne $cdl}]
writef $out/ulx_cml_latch/ulx_cml_latch_dckswap.cdl $swapped
lassign [run "latch D/CK swapped" -cell ulx_cml_latch -netlist $out/ulx_cml_latch/ulx_cml_latch_dckswap.cdl -out $out/ulx_cml_latch/dckswap.json] code msg dt
check "latch D/CK swap exits 1" [expr {$code == 1 && [regexp {run_cell: FAIL} $msg]}]
set nf 0
foreach r [runs_of [readf $out/ulx_cml_latch/dckswap.json]] { if {[dict get $r function] eq "fail"} { incr nf } }
check "latch D/CK swap: function fails in all $nf runs" [expr {$nf == [llength [runs_of [readf $out/ulx_cml_latch/dckswap.json]]] && $nf > 0}]
# ECL latch: its data and hold pairs are stated BVCEO exceptions (off-state Vce = 2 Vbe). Without
# the exception the BVCEO check must fail; with the data driven one Vbe too low (a level error that
# puts the on-state data pair at Vcb ~ 1.5 V) the avalanche check must fail.
if {"ulx_ecl_latch" in $bench_cells} {
    set ecdl [file join $repo cells ulx_ecl_latch ulx_ecl_latch.cdl]
    set ep [file join $repo cells ulx_ecl_latch params.tcl]
    writef $out/ecl_noexc.tcl "source $ep\nset bvceo_exception_re {}\n"
    lassign [run "ECL latch without its BVCEO exception" -cell ulx_ecl_latch -netlist $ecdl -params $out/ecl_noexc.tcl -temps 27 -out $out/ecl_noexc.json] code msg
    check "ECL latch without exception fails BVCEO on a data/hold device" [expr {$code == 1 && [regexp {Vce [0-9.]+ V \(XQ[DH][12]\) > BVCEO 1.4} $msg]}]
    writef $out/ecl_lowdata.tcl "source $ep\nset data_level_vbe 2\n"
    lassign [run "ECL latch with data one Vbe too low" -cell ulx_ecl_latch -netlist $ecdl -params $out/ecl_lowdata.tcl -temps 27 -out $out/ecl_lowdata.json] code msg
    check "ECL latch with data one Vbe too low fails the avalanche check" [expr {$code == 1 && [regexp {avalanche [0-9.]+ uA \(XQ[DH][12]\) > 5.0 uA} $msg]}]
}
# ulx_cml_demux2 on its hand CDL (ideal wires), kept short (the full sweep runs post-layout):
# nominal at 27 C typ and 125 C wcs; the tail-halved twin fails swing at 125 C; a twin with the
# output latch L3 of the three-latch branch on the opposite clock phase (Q0 then changes on the
# falling edge, one bit later than Q1's) fails function: the bench checks the bits and their alignment.
set cell ulx_cml_demux2
set cdl [file join $repo cells $cell $cell.cdl]
file mkdir $out/$cell
lassign [run "$cell nominal" -cell $cell -netlist $cdl -out $out/$cell/typ27.json -corners hbt_typ -temps 27 -fres $fres] code msg dt
dict set times "$cell nominal (typ 27 C)" $dt
check "$cell nominal passes at 27 C typ" [expr {$code == 0}]
check "$cell reports a data rate" [regexp {"data_rate_gbps": [0-9]} [readf $out/$cell/typ27.json]]
lassign [run "$cell nominal wcs 125" -cell $cell -netlist $cdl -out $out/$cell/wcs125.json -corners hbt_wcs -temps 125 -fres $fres] code msg dt
dict set times "$cell nominal (wcs 125 C)" $dt
check "$cell nominal passes at 125 C wcs" [expr {$code == 0}]
set twin $out/$cell/${cell}_tailhalf.cdl
writef $twin [tail_halved [readf $cdl]]
check "$cell twin really has doubled degeneration" [regexp {TWINMID} [readf $twin]]
lassign [run "$cell tail halved" -cell $cell -netlist $twin -out $out/$cell/tailhalf.json -temps 125 -search 0] code msg dt
dict set times "$cell tail-halved twin (2 corners x 125 C)" $dt
check "$cell tail-halved bench exits 1" [expr {$code == 1 && [regexp {run_cell: FAIL} $msg]}]
set stated [lindex [regexp -inline {"stated_swing_mv": ([0-9.]+)} [readf $out/$cell/tailhalf.json]] 1]
check "$cell tail-halved: two runs reported" [expr {[llength [runs_of [readf $out/$cell/tailhalf.json]]] == 2}]
foreach r [runs_of [readf $out/$cell/tailhalf.json]] {
    check "$cell tail-halved [dict get $r corner] 125C swing [dict get $r swing_mv] < stated $stated" \
        [expr {[dict get $r swing_mv] ne "null" && [string is double -strict $stated] && [dict get $r swing_mv] < $stated}]
}
set ph {}
foreach line [split [readf $cdl] \n] {
    if {[regexp -nocase {^XL3\s} $line]} {
        set line [join [lmap t [regexp -all -inline {\S+} $line] {expr {$t eq "CK" ? "CKN" : $t eq "CKN" ? "CK" : $t}}]]
    }
    lappend ph $line
}
set ph [join $ph \n]
check "$cell L3-phase twin differs" [expr {$ph ne [readf $cdl]}]
writef $out/$cell/${cell}_l3phase.cdl $ph
lassign [run "$cell L3 on the opposite phase" -cell $cell -netlist $out/$cell/${cell}_l3phase.cdl -out $out/$cell/l3phase.json -corners hbt_typ -temps 27 -search 0] code msg dt
dict set times "$cell L3-phase twin (typ 27 C)" $dt
check "$cell L3-phase twin exits 1 with Q0 bits wrong" [expr {$code == 1 && [regexp {function fail \d+ of \d+ output bits wrong: Q0 bit} $msg]}]
# bad input
set lcdl [file join $repo cells ulx_cml_latch ulx_cml_latch.cdl]
foreach {what args pat} [list \
    "unknown cell"   [list -cell ulx_nope -netlist $lcdl -out $out/bad.json] {unknown cell} \
    "unknown corner" [list -cell ulx_cml_latch -netlist $lcdl -out $out/bad.json -corners hbt_xyz] {unknown corner} \
    "missing netlist" [list -cell ulx_cml_latch -netlist $out/none.spice -out $out/bad.json] {netlist not found} \
    "wrong subckt"   [list -cell ulx_cml_div2 -netlist $lcdl -out $out/bad.json] {no .subckt} ] {
    lassign [run $what {*}$args] code msg
    check "$what -> exit $code with message" [expr {$code != 0 && [regexp -nocase $pat $msg]}]
}
puts "\ntimes (jobs=$jobs):"
dict for {k v} $times { puts [format "  %-48s %6.1f s" $k $v] }
if {$fails} { puts "\n$fails test(s) FAILED"; exit 1 }
puts "\nall bench tests passed"
