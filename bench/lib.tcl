# lib.tcl -- shared helpers for the Ulvex bench: paths, kit lookup, ngspice job pool.
# ulx::write_atomic: results are written whole or not at all
source [file join [file dirname [file dirname [file normalize [info script]]]] flow atomic.tcl]
namespace eval ulx {
    variable here [file dirname [file normalize [info script]]]
    variable repo [file dirname $here]
    variable kit ""
    variable running 0
    variable queue {}
    variable maxjobs 1
}

# Kit root: $PDK_ROOT itself if it holds libs.tech, else $PDK_ROOT/ihp-sg13g2 (PDK_ROOT=/opt/pdk style).
proc ulx::kit {} {
    variable kit
    if {$kit ne ""} { return $kit }
    if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set" }
    set r $::env(PDK_ROOT)
    if {$r eq ""} { error "nokit: PDK_ROOT is set but empty" }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "ihp-sg13g2"}]
    foreach c [list $r [file join $r $pdk] [file join $r ihp-sg13g2]] {
        if {[file exists [file join $c libs.tech ngspice models cornerHBT.lib]]} { set kit [file normalize $c]; break }
    }
    if {$kit eq ""} { error "nokit: no IHP SG13G2 kit (libs.tech/ngspice/models/cornerHBT.lib) under PDK_ROOT=$r" }
    # the kit .spiceinit expands $PDK_ROOT/$PDK
    set ::env(PDK_ROOT) [file dirname $kit]
    set ::env(PDK) [file tail $kit]
    # one thread per ngspice process: parallelism comes from the job pool
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_WAIT_POLICY) passive
    return $kit
}
proc ulx::modelfile {name} { return [file join [kit] libs.tech ngspice models $name] }

proc ulx::corners_available {} {
    set f [open [modelfile cornerHBT.lib]]; set t [read $f]; close $f
    return [lmap {- s} [regexp -all -inline -nocase -line {^\.lib\s+(\S+)} $t] {string tolower $s}]
}

# ---- the corners and temperatures a bench accepts. An empty list used to run nothing and pass,
# and "nan" or "1e400" passed `string is double` and ran (or wrote "temp_c": nan and passed).
# Corners: the kit's three HBT process corners (cornerHBT.lib also holds mismatch and statistical
# sections, which are no corners). Temperatures: a decimal number as JSON writes it (the value goes
# into results.json as it is), within -55..200 C, each once.
namespace eval ulx {
    variable known_corners {hbt_typ hbt_wcs hbt_bcs}
    variable temp_min -55
    variable temp_max 200
}
# "" when the list is good, else what is wrong with it
proc ulx::corners_error {corners} {
    variable known_corners
    if {![llength $corners]} { return "empty corner list (known: $known_corners)" }
    set avail [corners_available]
    foreach c $corners {
        if {$c ni $known_corners} { return "unknown corner '$c' (known: $known_corners)" }
        if {$c ni $avail} { return "corner '$c' is not in the kit's cornerHBT.lib (it has: $avail)" }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} { return "a corner named twice in '$corners'" }
    return ""
}
proc ulx::temp_error {t} {
    variable temp_min; variable temp_max
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $t]} {
        return "bad temperature '$t' (a number in degrees C, $temp_min..$temp_max)"
    }
    # a literal beyond the double range reads as Inf, which fails the range test too
    if {!($t >= $temp_min && $t <= $temp_max)} { return "temperature $t C out of range $temp_min..$temp_max C" }
    return ""
}
proc ulx::temps_error {temps} {
    variable temp_min; variable temp_max
    if {![llength $temps]} { return "empty temperature list (give degrees C, $temp_min..$temp_max)" }
    foreach t $temps { set e [temp_error $t]; if {$e ne ""} { return $e } }
    if {[llength [lsort -unique -real $temps]] != [llength $temps]} { return "a temperature named twice in '$temps'" }
    return ""
}

proc ulx::readfile {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc ulx::writefile {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }

# One run folder per run: <name>.run<pid>, renamed to <name> by rundir_done when the run is over (the
# last finished run's folder keeps the known name). Two runs at once used to share <name>, each
# deleting the other's files (a false FAIL, or both died). Folders of runs that were killed
# (their pid no longer runs) are removed here.
proc ulx::rundir_start {name} {
    foreach d [glob -nocomplain -types d $name.run*] {
        if {[regexp {\.run([0-9]+)$} $d -> p] && ![file exists /proc/$p]} { file delete -force $d }
    }
    set dir $name.run[pid]
    file delete -force $dir
    file mkdir $dir
    return $dir
}
proc ulx::rundir_done {dir} {
    set name [file rootname $dir]
    # another run may finish at the same moment: then this folder keeps its pid name
    catch { file delete -force $name; file rename $dir $name }
}

proc ulx::prepare_dir {dir} {
    file mkdir $dir
    file copy -force [file join [kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
}

# What keeps a SPICE netlist file from being read whole, "" if nothing: a line no SPICE reader
# parses (not blank, a comment, a dot card, a continuation or an element that starts with a letter),
# or a .subckt without its .ends (a file cut short). ngspice took a stray line for part of the next
# subckt and ran on ("unknown subckt"), or stopped at a mismatch; the bench names the line instead.
proc ulx::netlist_error {file text} {
    set open ""; set n 0
    foreach line [split [string map {"\r" ""} $text] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] in {* + $}} continue
        if {[string index $t 0] eq "."} {
            set k [string tolower [lindex [regexp -all -inline {\S+} $t] 0]]
            if {$k eq ".subckt"} {
                if {$open ne ""} { return "$file: .subckt [lindex $open 0] (line [lindex $open 1]) has no .ends before the .subckt of line $n" }
                set open [list [lindex [regexp -all -inline {\S+} $t] 1] $n]
            } elseif {[string match .ends* $k]} {
                if {$open eq ""} { return "$file: line $n: .ends without its .subckt" }
                set open ""
            }
            continue
        }
        if {![string is alpha [string index $t 0]]} { return "$file: line $n is no SPICE line: '[string range $t 0 79]'" }
    }
    if {$open ne ""} { return "$file: .subckt [lindex $open 0] (line [lindex $open 1]) has no .ends: the file is cut short" }
    return ""
}

# "" when ngspice finished a run, else why not: the first line that names a fault, or the log's last
# line when the run never printed "RES done". ngspice goes on after many of its errors (an unknown
# subckt, a vector it could not write) and still prints "RES done", so any error line counts.
proc ulx::ngspice_fault {res log} {
    if {[regexp -nocase {timestep too small[^\n]*|simulation\(s\) aborted[^\n]*|Error on line[^\n]*|[^\n]*error:[^\n]*} $log m]} { return [string trim $m] }
    if {![dict exists $res done]} { return [lindex [split [string trim $log] \n] end] }
    return ""
}
# A fault of one point of a bench (a corner/temperature): appended to the point's "error" in the
# array arr (every fault is kept; the verdict is FAIL when any is there).
proc ulx::add_error {arr key msg} {
    upvar #0 $arr A
    if {[dict exists $A($key) error] && [dict get $A($key) error] ne ""} { set msg "[dict get $A($key) error]; $msg" }
    dict set A($key) error $msg
}

# parse "RES name value" lines printed by a deck's control block
proc ulx::parse_res {log} {
    set d [dict create]
    foreach line [split $log \n] {
        if {[regexp {^RES\s+(\S+)\s+(\S+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

proc ulx::run_sync {dir name deck} {
    prepare_dir $dir
    writefile [file join $dir $name] $deck
    set log [exec sh -c "cd '$dir' && ngspice -b '$name' 2>ngspice.err" ]
    set ef [file join $dir ngspice.err]
    if {[file exists $ef]} { append log \n[readfile $ef]; file delete $ef }
    writefile [file join $dir [file rootname $name].log] $log
    return [parse_res $log]
}

# ---- asynchronous pool: ulx::submit dir name deck callback ; callback gets {dict log}
proc ulx::submit {dir name deck cb} {
    variable queue
    prepare_dir $dir
    writefile [file join $dir $name] $deck
    lappend queue [list $dir $name $cb]
    pump
}
proc ulx::pump {} {
    variable queue; variable running; variable maxjobs
    while {$running < $maxjobs && [llength $queue]} {
        lassign [lindex $queue 0] dir name cb
        set queue [lrange $queue 1 end]
        # stderr to its own file, appended to the log at the end: merged into the pipe, ngspice's
        # notes (e.g. "Starting dynamic gmin stepping") landed inside "RES <key> <value>" lines
        set ch [open "|sh -c {cd '$dir' && exec ngspice -b '$name' 2>ngspice.err}" r]
        fconfigure $ch -blocking 0
        incr running
        set ::ulx::buf($ch) ""
        fileevent $ch readable [list ulx::onread $ch $dir $name $cb]
    }
}
proc ulx::onread {ch dir name cb} {
    variable running
    append ::ulx::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set log $::ulx::buf($ch); unset ::ulx::buf($ch)
    set rc ""
    if {[catch {close $ch} err]} { set rc $err }
    set ef [file join $dir ngspice.err]
    if {[file exists $ef]} { append log \n[readfile $ef]; file delete $ef }
    writefile [file join $dir [file rootname $name].log] $log
    incr running -1
    after 0 [list {*}$cb [parse_res $log] $log $rc]
    pump
}

# ---- the bench's supply, bias and input levels (shared by bench/run_cell.tcl and the view benches
# in bench/views_lib.tcl, so both drive a cell exactly alike). They read the cell's params in ::P.
# Input/output levels in Vbe steps below VCC: CML cells take data at 0 and clock at 1 (defaults);
# ECL cells (emitter-follower outputs) take data at 1 and clock at 2 and drive their outputs at 1.
# Sets the defaults in ::P; returns an error message ("" if the levels are good).
proc ulx::bench_levels {} {
    foreach {v d} {data_level_vbe 0 clock_level_vbe 1 output_level_vbe 0} {
        if {![info exists ::P::$v]} { set ::P::$v $d }
        if {[set ::P::$v] ni {0 1 2}} { return "$v must be 0, 1 or 2 (Vbe steps below VCC)" }
    }
    return ""
}
# Another cell's params.tcl, read in an interpreter of its own (sourced in a namespace, its
# "set cell" would set a global of the same name): a dict of those of vars it sets.
proc ulx::params_of {file vars} {
    set i [interp create]
    if {[catch {$i eval [list source $file]} err]} { interp delete $i; error "$file: $err" }
    set d [dict create]
    foreach v $vars { if {[$i eval [list info exists $v]]} { dict set d $v [$i eval [list set $v]] } }
    interp delete $i
    return $d
}
# The DC voltages {0 lv1 lv2} of the level references at a corner and temperature: an operating
# point of ulx::bench_supply alone (no cell), run in dir; "" if it does not solve. Reads ::P.
proc ulx::level_op {dir corner temp} {
    set d "* level references $corner T=$temp\n.lib [modelfile cornerHBT.lib] $corner\n.lib [modelfile cornerRES.lib] res_typ\n.temp $temp\n"
    append d [bench_supply]
    append d ".control\nop\nlet a = v(lv1)\nlet b = v(lv2)\necho RES lv1 \$&a\necho RES lv2 \$&b\n.endc\n.end\n"
    set res [run_sync $dir levels.sp $d]
    # both references printed as numbers: a value ngspice could not evaluate is no level
    foreach k {lv1 lv2} { if {![dict exists $res $k] || ![string is double -strict [dict get $res $k]]} { return "" } }
    return [list 0.0 [dict get $res lv1] [dict get $res lv2]]
}
# node expression of the level n Vbe below VCC (the references lv1, lv2 of ulx::bench_supply)
proc ulx::level_ref {n} { return [lindex {0 v(lv1) v(lv2)} $n] }
# The tail mirror master stands for the library's bias generator. A cell whose own tail was resized
# (loop/size.tcl) pins the master to its hand-sized values with bias_nx / bias_rdegen_l_um, so a
# resized tail changes the mirrored current instead of moving the reference with it.
proc ulx::bias_master {} {
    return [list [expr {[info exists ::P::bias_nx] ? $::P::bias_nx : [dict get $::P::nx tail]}] \
                 [expr {[info exists ::P::bias_rdegen_l_um] ? $::P::bias_rdegen_l_um : $::P::rdegen_l_um}]]
}
# deck lines: VEE rails, the tail mirror master on vbias, the level references lv1 and lv2
proc ulx::bench_supply {} {
    lassign [bias_master] nxtail rdegen_master
    set vee [expr {double($::P::vee_v)}]
    set d "VEE vee 0 $vee\nVEEB veeb 0 $vee\n"
    append d "* tail mirror master: diode-connected npn13G2 + same degeneration, fed by Iref\n"
    append d "IREF 0 vbias ${::P::tail_target_ma}m\n"
    append d "XQM vbias vbias xme veeb npn13G2 Nx=$nxtail le=0.9u we=0.07u\n"
    append d "XRM xme veeb veeb rppd w=${::P::rdegen_w_um}u l=${rdegen_master}u\n"
    append d "* level shift references: lv1 one Vbe, lv2 two Vbe below VCC (emitter followers at tail current)\n"
    append d "ILV1 lv1 veeb ${::P::tail_target_ma}m\nXQL1 0 0 lv1 veeb npn13G2 Nx=1 le=0.9u we=0.07u\n"
    append d "ILV2 lv2 veeb ${::P::tail_target_ma}m\nXQL2 0 lv1 lv2 veeb npn13G2 Nx=1 le=0.9u we=0.07u\n"
    return $d
}
