# Writes a Magic .mag by hand-chosen coordinates (microns). The .mag it writes is the source the
# flow reads; this file only records how the placement and wiring were drawn.
namespace eval mw {
    variable paint {}   ;# list of {layer x1 y1 x2 y2}
    variable uses {}    ;# list of {cell inst transform-list}
    variable labels {}  ;# list of {layer x1 y1 x2 y2 text port?}
    variable props {}
    variable stamp 0    ;# the cell's timestamp line
    variable usebox     ;# array inst -> {x1 y1 x2 y2} (um), the child's bounding box as Magic has it
    variable usestamp   ;# array inst -> the child's timestamp
}
proc mw::reset {} {
    variable paint {}; variable uses {}; variable labels {}; variable props {}; variable stamp 0
    variable usebox; variable usestamp; array unset usebox; array unset usestamp
}
proc mw::u {v} { return [expr {int(round($v*200.0))}] }
proc mw::rect {layer x1 y1 x2 y2} {
    variable paint
    lappend paint [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
# Wire of width w from (x1,y1) to (x2,y2), Manhattan: horizontal then vertical.
proc mw::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.0}]
    if {$y1 == $y2 || $x1 != $x2} { mw::rect $layer [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}] }
    if {$x1 != $x2 && $y1 != $y2} { mw::rect $layer [expr {$x2-$h}] [expr {min($y1,$y2)-$h}] [expr {$x2+$h}] [expr {max($y1,$y2)+$h}] }
    if {$x1 == $x2} { mw::rect $layer [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}] }
}
# A via of one cut with metal pads of both layers (pad side p) around it.
array set mw::vialayers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc mw::via {type x y {p 0.38}} {
    variable vialayers
    set c 0.1; set h [expr {$p/2.0}]
    foreach l $vialayers($type) { mw::rect $l [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
    mw::rect $type [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
proc mw::use {cell inst x y {flip 0}} {
    variable uses
    lappend uses [list $cell $inst [expr {$flip ? [list 1 0 $x 0 -1 $y] : [list 1 0 $x 0 1 $y]}]]
}
proc mw::label {layer x1 y1 x2 y2 text {port 0}} {
    variable labels
    lappend labels [list $layer $x1 $y1 $x2 $y2 $text $port]
}
proc mw::prop {k v} { variable props; lappend props $k $v }

proc mw::write {file} {
    variable paint; variable uses; variable labels; variable props; variable stamp
    variable usebox; variable usestamp
    set out "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp $stamp\n"
    set bylayer [dict create]
    foreach r $paint { dict lappend bylayer [lindex $r 0] [lrange $r 1 end] }
    # Contacts are written last: Magic paints in file order and a metal painted after a via
    # would replace it.
    set order [lsort [dict keys $bylayer]]
    set vias [lsearch -all -inline -glob $order via*]
    set order [concat [lsearch -all -inline -not -glob $order via*] $vias]
    foreach layer $order {
        append out "<< $layer >>\n"
        foreach r [dict get $bylayer $layer] {
            lassign $r x1 y1 x2 y2
            append out "rect [u $x1] [u $y1] [u $x2] [u $y2]\n"
        }
    }
    foreach us $uses {
        lassign $us cell inst t
        lassign $t a b c d e f
        set ts [expr {[info exists usestamp($inst)] ? $usestamp($inst) : 0}]
        set bx [expr {[info exists usebox($inst)] ? [lmap v $usebox($inst) {u $v}] : {0 0 0 0}}]
        append out "use $cell  $inst\ntimestamp $ts\ntransform $a $b [u $c] $d $e [u $f]\nbox $bx\n"
    }
    append out "<< labels >>\n"
    set n 0
    foreach l $labels {
        lassign $l layer x1 y1 x2 y2 text port
        if {$layer eq "comment"} {
            append out "rlabel comment s [u $x1] [u $y1] [u $x2] [u $y2] 0 $text\n"
        } else {
            append out "flabel $layer s [u $x1] [u $y1] [u $x2] [u $y2] 0 FreeSans 80 0 0 0 $text\n"
        }
        if {$port} { append out "port [incr n] nsew signal bidirectional\n" }
    }
    append out "<< properties >>\n"
    foreach {k v} $props { append out "string $k $v\n" }
    append out "<< end >>\n"
    set fh [open $file w]; puts -nonewline $fh $out; close $fh
}

# Let Magic itself write the final form of the file (subcell boxes, timestamps).
proc mw::normalize {dir cell} {
    set kit [expr {[info exists ::env(ULX_KIT)] ? $::env(ULX_KIT) : [file join $::env(HOME) .cache ulvex sg13g2-magic]}]
    set ::env(ULX_DIR) $dir; set ::env(ULX_CELL) $cell
    exec magic -dnull -noconsole -rcfile [file join $kit ihp-sg13g2.magicrc] \
        [file join [file dirname [info script]] normalize.tcl] >@ stdout 2>@ stderr
}
