# Checks a cell's LEF abstract against its .mag (the layout is the truth):
#   * MACRO name, SIZE = the .mag's FIXED_BBOX, CLASS CORE on SITE ulvex_slice;
#   * the LEF has exactly the .mag's ports as PINs, with the direction and use of their role;
#   * every pin RECT lies on the port's real metal: inside the union of the .mag's top-level paint
#     on the label's layer (vias and contacts carrying that metal included) that is connected to
#     the port label, and the pin's rectangles cover the label itself.
# Usage: tclsh flow/lef_check.tcl <cell.mag> <cell.lef>     prints "LEF PASS <cell>" or the faults
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow slice.tcl]
lassign $argv magf leff
foreach f [list $magf $leff] { if {$f eq "" || ![file exists $f]} { puts stderr "error: usage: lef_check.tcl <cell.mag> <cell.lef> (missing '$f')"; exit 2 } }
set cell [file rootname [file tail $magf]]
set fh [open $magf]; set mag [read $fh]; close $fh
set fh [open $leff]; set lef [read $fh]; close $fh
set faults {}
proc fault {m} { lappend ::faults $m }

# ---- .mag: layers, labels (internal units; unit = 0.01 um * a/b of "magscale a b")
set a 1; set b 1
regexp -line {^magscale (\d+) (\d+)} $mag -> a b
set unit [expr {0.01*$a/$b}]
if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $mag -> bx1 by1 bx2 by2]} { puts stderr "error: no FIXED_BBOX in $magf"; exit 2 }
array set paint {}
set ports {}
set cur ""; set lastlab ""
foreach l [split $mag \n] {
    if {[regexp {^<< (\S+) >>} $l -> cur]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> x1 y1 x2 y2]} { lappend paint($cur) [list $x1 $y1 $x2 $y2]; continue }
    if {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> ly x1 y1 x2 y2 name]} { set lastlab [list $name $ly [list $x1 $y1 $x2 $y2]]; continue }
    if {[regexp {^rlabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $l -> ly x1 y1 x2 y2 name]} { set lastlab [list $name $ly [list $x1 $y1 $x2 $y2]]; continue }
    if {[regexp {^port } $l] && $lastlab ne ""} { lappend ports $lastlab; set lastlab ""; continue }
    set lastlab ""
}
if {![llength $ports]} { puts stderr "error: no ports in $magf"; exit 2 }
# mag layers that carry metal<n>
proc carriers {ly} {
    if {![regexp {^metal(\d)$} $ly -> n]} { return [list $ly] }
    set c [list $ly via[expr {$n-1}] via$n]
    if {$n == 1} {
        foreach k [array names ::paint] { if {[string match *cont* $k] || [string match *contact* $k]} { lappend c $k } }
    }
    return $c
}
proc touch {r s} {
    lassign $r a1 b1 a2 b2; lassign $s c1 d1 c2 d2
    return [expr {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2}]
}
# connected component of the layer's rectangles that touch the label
proc port_shape {ly lab} {
    set rs {}
    foreach c [carriers $ly] { if {[info exists ::paint($c)]} { lappend rs {*}$::paint($c) } }
    set in {}; set todo {}
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} { if {[touch [lindex $rs $i] $lab]} { lappend todo $i; set seen($i) 1 } }
    while {[llength $todo]} {
        set i [lindex $todo 0]; set todo [lrange $todo 1 end]
        lappend in [lindex $rs $i]
        for {set j 0} {$j < $n} {incr j} {
            if {![info exists seen($j)] && [touch [lindex $rs $i] [lindex $rs $j]]} { set seen($j) 1; lappend todo $j }
        }
    }
    return $in
}
# area of rect r not covered by the union of rects us (coordinate compression)
proc uncovered {r us} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    foreach u $us {
        lassign $u a b c d
        foreach x [list $a $c] { if {$x > $x1 && $x < $x2} { lappend xs $x } }
        foreach y [list $b $d] { if {$y > $y1 && $y < $y2} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set miss 0.0
    for {set i 0} {$i < [llength $xs]-1} {incr i} {
        for {set j 0} {$j < [llength $ys]-1} {incr j} {
            set cx [expr {([lindex $xs $i]+[lindex $xs $i+1])/2.0}]; set cy [expr {([lindex $ys $j]+[lindex $ys $j+1])/2.0}]
            set hit 0
            foreach u $us { lassign $u a b c d; if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} { set hit 1; break } }
            if {!$hit} { set miss [expr {$miss + ([lindex $xs $i+1]-[lindex $xs $i])*([lindex $ys $j+1]-[lindex $ys $j])}] }
        }
    }
    return $miss
}

# ---- LEF
if {![regexp {MACRO (\S+)} $lef -> mname] || $mname ne $cell} { fault "MACRO is '[expr {[info exists mname] ? $mname : {}}]', not $cell" }
if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> sw sh]} { fault "no SIZE" } else {
    set w [expr {($bx2-$bx1)*$unit}]; set h [expr {($by2-$by1)*$unit}]
    if {abs($sw-$w) > 1e-6 || abs($sh-$h) > 1e-6} { fault "SIZE $sw x $sh differs from the .mag's FIXED_BBOX $w x $h" }
}
if {![regexp {CLASS CORE ;} $lef]} { fault "MACRO is not CLASS CORE" }
if {![regexp {SITE ulvex_slice ;} $lef]} { fault "MACRO is not on SITE ulvex_slice" }
array set lpin {}
foreach {- name body} [regexp -all -inline {\mPIN (\S+)\n(.*?)\n\s*END \1\n} $lef] {
    set rects {}
    set ly ""
    foreach l [split $body \n] {
        if {[regexp {LAYER (\S+) ;} $l -> ly]} continue
        if {[regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> x1 y1 x2 y2]} {
            lappend rects [list $ly [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v/$unit)}}]]
        }
    }
    set dir ""; set use ""
    regexp {DIRECTION (\S+) ;} $body -> dir
    regexp {USE (\S+) ;} $body -> use
    set lpin($name) [list $dir $use $rects]
}
set magnames [lmap p $ports {lindex $p 0}]
foreach n [array names lpin] { if {$n ni $magnames} { fault "LEF pin $n is not a port of the .mag" } }
foreach p $ports {
    lassign $p name ly lab
    if {![info exists lpin($name)]} { fault "port $name of the .mag has no LEF pin"; continue }
    lassign $lpin($name) dir use rects
    set want [switch -- $name VCC {list INOUT POWER} VEE {list INOUT GROUND} VBIAS {list INPUT ANALOG} default {
        expr {$name in $slice::left_pins ? {INPUT SIGNAL} : ($name in $slice::right_pins ? {OUTPUT SIGNAL} : {? ?})}
    }]
    if {[list $dir $use] ne $want} { fault "pin $name is $dir $use, its role needs $want" }
    if {![llength $rects]} { fault "pin $name has no shape"; continue }
    set shape [port_shape $ly $lab]
    set lefly [string totitle $ly]
    set onlab {}
    foreach lr $rects {
        lassign $lr l r
        set um [lmap v $r {format %.3f [expr {$v*$unit}]}]
        if {$l ne $lefly} { fault "pin $name rect $um is on $l, the port is on $lefly"; continue }
        set miss [uncovered $r $shape]
        if {$miss > 0} { fault "pin $name rect $um is off the port's $ly shape in the .mag ([format %.3f [expr {$miss*$unit*$unit}]] um2 outside)" }
        lappend onlab $r
    }
    if {[uncovered $lab $onlab] > 0} { fault "pin $name: its LEF rectangles do not cover the port label at [lmap v $lab {format %.3f [expr {$v*$unit}]}]" }
}
if {[llength $faults]} {
    puts "LEF FAIL $cell ([file tail $leff]):"
    foreach f $faults { puts "  $f" }
    exit 1
}
puts "LEF PASS $cell: [llength $ports] pins on their .mag port shapes, size [format %.3f [expr {($bx2-$bx1)*$unit}]] x [format %.3f [expr {($by2-$by1)*$unit}]]"
