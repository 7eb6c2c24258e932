# Judges one gate of `make block` from its record (the JSON the flow wrote) and the tool's own report
# the record was made from: a gate passes only when both exist, are whole, agree, and are not older
# than the inputs they judge. Anything else fails, naming the file and the reason.
# Usage: tclsh block/check.tcl route|drc|lvs|sta ?-dir <folder>?
#   -dir  the folder that holds the block's outputs (default build/block)
#   route  pnr.json and the detailed router's route_drc.rpt (block/pnr.tcl), the routed ulx_block.def
#   drc    drc.json and the kit DRC's report databases drc_run/*.lyrdb, on ulx_block.gds
#   lvs    lvs.json and the kit LVS's database lvs_run_lvs/*.lvsdb, of ulx_block.gds against ulx_block.cdl
#   sta    sta.json and sta.log (block/sta.tcl) from ulx_block.v, .sdc, .spef and the Liberty lib/*.lib
# Exit 0: pass; 1: fail (the last line says why).
source [file join [file dirname [file dirname [file normalize [info script]]]] flow common.tcl]
set gate [lindex $argv 0]
array set opt [list -dir [file join $ulx::root build block]]
if {[llength $argv] % 2 != 1} { puts "check: usage: tclsh block/check.tcl route|drc|lvs|sta ?-dir <folder>?"; exit 2 }
array set opt [lrange $argv 1 end]
if {[array size opt] != 1} { puts "check: unknown option among: [lrange $argv 1 end] (only -dir)"; exit 2 }
set d [file normalize $opt(-dir)]

proc fail {msg} { puts "$::gate: FAIL: $msg"; exit 1 }
proc need {f what} { if {![file isfile $f]} { fail "no $what $f" }; return $f }
# a record: present and parsed whole (ulx::read_json refuses stray characters, a value cut short
# and anything after the first value)
proc record {f} {
    need $f record
    if {[catch {ulx::read_json $f} j]} { fail "$f: not one whole JSON value ([lindex [split $j \n] 0])" }
    if {[catch {dict size $j}]} { fail "$f: not a JSON object" }
    return $j
}
proc field {j f key {type integer}} {
    if {![dict exists $j $key]} { fail "$f: no field '$key'" }
    set v [dict get $j $key]
    if {$type ne "" && ![string is $type -strict $v]} { fail "$f: field '$key' is '$v', not $type" }
    return $v
}
# a record or report judges its inputs only if it was written after them
proc not_older {f inputs} {
    foreach i $inputs {
        need $i input
        if {[file mtime $i] > [file mtime $f]} {
            fail "$f is older than its input $i: a record of an earlier run"
        }
    }
}
proc lines {f} { set fh [open $f]; set t [read $fh]; close $fh; return [split $t \n] }

switch $gate {
    route {
        set rec $d/pnr.json
        set j [record $rec]
        foreach k {router_drc unrouted signal_nets instances} { set $k [field $j $rec $k] }
        # the router's own list of violations (detailed_route -output_drc): one "violation type:"
        # entry per violation, each with its sources and box; an empty file when it found none
        set rpt [need $d/route_drc.rpt "router DRC report"]
        set n 0
        set i 0
        foreach l [lines $rpt] {
            incr i
            if {[string trim $l] eq ""} continue
            if {[regexp {^\s*violation type:} $l]} { incr n; continue }
            if {[regexp {^\s*(srcs:|comment:|bbox\s*=)} $l]} continue
            fail "$rpt line $i: a line it cannot parse: '[string range $l 0 79]'"
        }
        if {$n != $router_drc} { fail "$rpt lists $n violations, $rec says $router_drc" }
        set def [need $d/ulx_block.def "routed DEF"]
        if {[lsearch -exact [lmap l [lines $def] {string trim $l}] "END DESIGN"] < 0} { fail "$def: no END DESIGN (cut short)" }
        not_older $rec [list $rpt $def]
        puts "route: router DRC violations $router_drc, unrouted nets $unrouted of $signal_nets ($rpt)"
        if {$signal_nets == 0} { fail "$rec: no signal net routed" }
        if {$instances == 0} { fail "$rec: no instance placed" }
        if {$router_drc != 0 || $unrouted != 0} { fail "router DRC violations $router_drc, unrouted nets $unrouted" }
    }
    drc {
        set rec $d/drc.json
        set j [record $rec]
        set errors [field $j $rec errors]
        if {[field $j $rec cell ""] ne "ulx_block"} { fail "$rec: a record of cell '[dict get $j cell]', not ulx_block" }
        set sum 0
        dict for {r c} [field $j $rec rules ""] {
            if {![string is integer -strict $c]} { fail "$rec: rule $r count '$c'" }
            incr sum $c
        }
        if {$sum != $errors} { fail "$rec: rules sum to $sum, errors says $errors" }
        set gds [need $d/ulx_block.gds "merged GDS"]
        # the kit deck's report databases, read by KLayout's own reader: one marker per item
        set dbs [glob -nocomplain -directory $d/drc_run *.lyrdb]
        if {$dbs eq ""} { fail "no kit DRC report (*.lyrdb) in $d/drc_run" }
        if {[catch {exec $ulx::python [file join $ulx::root flow lyrdb_markers.py] {*}$dbs} out]} {
            fail "cannot read the kit DRC report [join $dbs { }]: [string trim $out]"
        }
        set items [llength [lsearch -all -inline -not -exact [split $out \n] ""]]
        if {$items != $errors} { fail "the kit DRC report holds $items items, $rec says $errors errors" }
        not_older $rec $gds
        foreach db $dbs { not_older $db $gds }
        puts "drc: kit run_drc.py --no_density on ulx_block: $errors errors ($items items in [join [lmap f $dbs {file tail $f}] { }])"
        if {$errors != 0} { fail "$errors kit DRC errors on $gds" }
    }
    lvs {
        set rec $d/lvs.json
        set j [record $rec]
        set verdict [field $j $rec verdict ""]
        if {[field $j $rec cell ""] ne "ulx_block"} { fail "$rec: a record of cell '[dict get $j cell]', not ulx_block" }
        set gds [need $d/ulx_block.gds "merged GDS"]
        set cdl [need $d/ulx_block.cdl "block CDL netlist"]
        puts "lvs: kit run_lvs.py on ulx_block: $verdict"
        if {$verdict ne "match"} { fail "$rec: verdict '$verdict', not match (kit LVS of $gds against $cdl; see $d/lvs_run_lvs/run.log)" }
        # the comparer's own database: every circuit of the layout paired with the schematic's
        set dbs [glob -nocomplain -directory $d/lvs_run_lvs *.lvsdb]
        if {[llength $dbs] != 1} { fail "[llength $dbs] kit LVS databases (*.lvsdb) in $d/lvs_run_lvs, not one" }
        set db [lindex $dbs 0]
        set rc [catch {exec $ulx::python [file join $ulx::root block lvs_why.py] $db 2>@1} out]
        # (Tcl adds this line when a child that wrote nothing on stderr exits non-zero)
        set out [string trim [regsub {\n?child process exited abnormally$} $out ""]]
        if {$out ne ""} { puts $out }
        if {$rc} { fail "[lindex [split $out \n] end]" }
        not_older $rec [list $gds $cdl]
        not_older $db [list $gds $cdl]
        puts "lvs: kit run_lvs.py on ulx_block: match ($rec, [file tail $db])"
    }
    sta {
        set libs [lsort [glob -nocomplain [file join $ulx::root lib *.lib]]]
        if {$libs eq ""} { fail "no Liberty (lib/*.lib): STA has nothing to time the block with" }
        # block/sta.tcl's log: its own "STA ..." lines only (it collects the tool's messages and
        # fails on any warning or error); any other line is a message nothing judged, or damage
        set log [need $d/sta.log "STA log"]
        set verdicts {}
        set i 0
        foreach l [lines $log] {
            incr i
            if {[string trim $l] eq ""} continue
            if {[regexp {^\s*(Warning|Error)} $l]} { fail "$log: the tool reported '[string trim $l]'" }
            if {![string match "STA *" $l]} { fail "$log line $i: a line it cannot parse: '[string range $l 0 79]'" }
            if {[regexp {^STA (PASS|FAIL)} $l -> v]} { lappend verdicts $v }
            if {[string match "STA FAIL*" $l]} { fail "$log: [string trim $l]" }
        }
        if {$verdicts ne "PASS"} { fail "$log: no STA PASS line (the run did not reach its end)" }
        set rec $d/sta.json
        set j [record $rec]
        foreach c {typ_27C wcs_125C} {
            set cj [field $j $rec $c ""]
            foreach k {arrival_ps slack_ps} {
                set v [field $cj "$rec $c" $k double]
                if {$k eq "slack_ps" && $v < 0} { fail "$rec: $c slack $v ps" }
            }
            puts "sta: $c critical path [field $cj "$rec $c" through ""]: arrival [dict get $cj arrival_ps] ps, slack [dict get $cj slack_ps] ps"
        }
        if {[field $j $rec parasitics ""] ne "routed (ulx_block.spef)"} { fail "$rec: parasitics '[dict get $j parasitics]', not the routed SPEF" }
        if {[field $j $rec period_ps double] <= 0} { fail "$rec: clock period [dict get $j period_ps] ps" }
        not_older $rec [concat [list $d/ulx_block.v $d/ulx_block.sdc $d/ulx_block.spef] $libs]
        puts "sta: pass ($log, $rec)"
    }
    default { puts "check: unknown gate '$gate' (route, drc, lvs, sta)"; exit 2 }
}
