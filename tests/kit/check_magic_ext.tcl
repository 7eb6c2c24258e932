#!/usr/bin/env tclsh
# tests/kit/check_magic_ext.tcl NETLIST TOP NX
# Checks a hierarchical ext2spice netlist of a generated npn13G2 cell:
# every device is "npn13G2" with we=70n le=0.9u, and after resolving the
# subcircuit ports its c/b/e terminals land on the top-level nets C/B/E;
# the number of devices seen from the top equals NX.  Prints the resolved
# device lines and exits 1 on any mismatch.
lassign $argv file top nx
set fh [open $file]; set text [read $fh]; close $fh
# join continuation lines
regsub -all {\n\+} $text { } text
set subs [dict create]; set cur ""
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt"} { set cur [lindex $w 1]; dict set subs $cur ports [lrange $w 2 end]; dict set subs $cur elems {}; continue }
    if {$k eq ".ends"} { set cur ""; continue }
    if {$cur ne ""} { dict with subs $cur { lappend elems $w } }
}
if {![dict exists $subs $top]} { puts "no subckt $top"; exit 1 }
set found {}
proc walk {cell map} {
    global subs found
    foreach w [dict get $subs $cell elems] {
        if {[string toupper [string index [lindex $w 0] 0]] ne "X"} continue
        # split nodes / model / params
        set nodes {}; set params {}
        foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} { lappend params $t } else { lappend nodes $t } }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        set rn {}
        foreach n $nodes { lappend rn [expr {[dict exists $map $n] ? [dict get $map $n] : "$cell:$n"}] }
        if {[dict exists $subs $model]} {
            set m2 [dict create]
            foreach p [dict get $subs $model ports] n $rn { dict set m2 $p $n }
            walk $model $m2
        } else {
            lappend found [list $model $rn $params]
        }
    }
}
set m [dict create]
foreach p [dict get $subs $top ports] { dict set m $p $p }
walk $top $m
set ok 1
foreach d $found {
    lassign $d model rn params
    puts "  device: $model c=[lindex $rn 0] b=[lindex $rn 1] e=[lindex $rn 2] sub=[lindex $rn 3] $params"
    if {$model ne "npn13G2"} { set ok 0; puts "  BAD model name $model" }
    if {[lrange $rn 0 2] ne {C B E}} { set ok 0; puts "  BAD terminals" }
    if {[lsort $params] ne [lsort {we=70n le=0.9u}]} { set ok 0; puts "  BAD params $params" }
}
if {[llength $found] != $nx} { set ok 0; puts "  BAD device count [llength $found] (want $nx)" }
exit [expr {!$ok}]
