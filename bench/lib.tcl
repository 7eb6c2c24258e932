# lib.tcl -- shared helpers for the Ulvex bench: paths, kit lookup, ngspice job pool.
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
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set r $::env(PDK_ROOT)
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "ihp-sg13g2"}]
    foreach c [list $r [file join $r $pdk] [file join $r ihp-sg13g2]] {
        if {[file exists [file join $c libs.tech ngspice models cornerHBT.lib]]} { set kit [file normalize $c]; break }
    }
    if {$kit eq ""} { error "no IHP SG13G2 kit (libs.tech/ngspice/models/cornerHBT.lib) under PDK_ROOT=$r" }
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

proc ulx::readfile {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc ulx::writefile {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }

proc ulx::prepare_dir {dir} {
    file mkdir $dir
    file copy -force [file join [kit] libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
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
    set log [exec sh -c "cd '$dir' && ngspice -b '$name' 2>&1" ]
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
        set ch [open "|sh -c {cd '$dir' && exec ngspice -b '$name' 2>&1}" r]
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
    writefile [file join $dir [file rootname $name].log] $log
    incr running -1
    after 0 [list {*}$cb [parse_res $log] $log $rc]
    pump
}
