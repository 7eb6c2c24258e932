# Checks a cell's LEF abstract against its .mag (the layout is the truth):
#   * MACRO name, SIZE = the .mag's FIXED_BBOX, CLASS CORE on SITE ulvex_slice;
#   * the LEF has exactly the .mag's ports as PINs, with the direction and use of their role;
#   * every pin RECT lies on the port's real metal: inside the union of the .mag's top-level paint
#     on the label's layer (vias and contacts carrying that metal included) that is connected to
#     the port label, and the pin's rectangles cover the label itself.
# Usage: tclsh flow/lef_check.tcl <cell.mag> <cell.lef>     prints "LEF PASS <cell>" or the faults
# Both files are read whole or refused (exit 2, naming the file, the line and what is wrong): a line
# that is no statement of the format, a file that ends before its last section (a LEF without
# END LIBRARY, a .mag without << end >>), a .mag without magscale or FIXED_BBOX. A reader that
# skipped what it cannot read would judge a cut or garbled file by the part it understood.
# The readers (lefr::read, magr::read) are sourced by flow/pins_check.tcl as well.
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval lefr {}
# A LEF file as Magic writes it (flow/lef.tcl) -> dict {macros {name macro ...} sites {name site ...}}
#   macro: dict {class .. foreign .. origin {x y} size {w h} symmetry .. site .. pins {name pin ..} obs {{layer x1 y1 x2 y2} ..}}
#   pin:   dict {direction .. use .. rects {{layer x1 y1 x2 y2} ..}}   site: dict {class .. symmetry .. size {w h}}
# Errors name the file and the line.
proc lefr::read {file} {
    if {![file isfile $file] || ![file readable $file]} { error "$file: no such LEF file" }
    set fh [open $file]; set text [::read $fh]; close $fh
    if {[catch {parse $text} res]} { error "$file: $res" }
    return $res
}
proc lefr::num {x} { return [string is double -strict $x] }
proc lefr::parse {text} {
    set macros [dict create]; set sites [dict create]
    # the open blocks, innermost last: {kind name}
    set stack {}
    set ended 0; set n 0
    foreach raw [split $text \n] {
        incr n
        set l [string trim [regsub {#.*$} $raw ""]]
        if {$l eq ""} continue
        if {$ended} { error "line $n: '$l' after END LIBRARY" }
        set t [regexp -all -inline {\S+} $l]
        set kw [lindex $t 0]
        lassign [lindex $stack end] in name
        set bad "line $n: cannot parse '$l'[expr {$in eq "" ? "" : " in $in $name"}]"
        # a statement ends with ";" on its line; a block opener or END has none
        set stmt [expr {[lindex $t end] eq ";"}]
        set a [lrange $t 1 end-1]
        switch -- $in {
            "" {
                if {$stmt && $kw in {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS} && [llength $a] == 1} continue
                if {!$stmt && $kw eq "MACRO" && [llength $t] == 2} {
                    if {[dict exists $macros [lindex $t 1]]} { error "line $n: a second MACRO [lindex $t 1]" }
                    lappend stack [list MACRO [lindex $t 1]]
                    dict set macros [lindex $t 1] [dict create pins {} obs {}]
                    continue
                }
                if {!$stmt && $kw eq "SITE" && [llength $t] == 2} { lappend stack [list SITE [lindex $t 1]]; dict set sites [lindex $t 1] {}; continue }
                if {$l eq "END LIBRARY"} { set ended 1; continue }
                error $bad
            }
            SITE {
                if {$stmt && $kw eq "CLASS" && [llength $a] == 1} { dict set sites $name class [lindex $a 0]; continue }
                if {$stmt && $kw eq "SYMMETRY" && [llength $a] >= 1} { dict set sites $name symmetry $a; continue }
                if {$stmt && $kw eq "SIZE" && [llength $a] == 3 && [lindex $a 1] eq "BY" && [num [lindex $a 0]] && [num [lindex $a 2]]} {
                    dict set sites $name size [list [lindex $a 0] [lindex $a 2]]; continue
                }
                if {$l eq "END $name"} { set stack [lrange $stack 0 end-1]; continue }
                error $bad
            }
            MACRO {
                if {$stmt && $kw eq "CLASS" && [llength $a] in {1 2}} { dict set macros $name class $a; continue }
                if {$stmt && $kw eq "FOREIGN" && [llength $a] in {1 3}} { dict set macros $name foreign [lindex $a 0]; continue }
                if {$stmt && $kw eq "ORIGIN" && [llength $a] == 2 && [num [lindex $a 0]] && [num [lindex $a 1]]} { dict set macros $name origin $a; continue }
                if {$stmt && $kw eq "SIZE" && [llength $a] == 3 && [lindex $a 1] eq "BY" && [num [lindex $a 0]] && [num [lindex $a 2]]} {
                    dict set macros $name size [list [lindex $a 0] [lindex $a 2]]; continue
                }
                if {$stmt && $kw eq "SYMMETRY" && [llength $a] >= 1} { dict set macros $name symmetry $a; continue }
                if {$stmt && $kw eq "SITE" && [llength $a] == 1} { dict set macros $name site [lindex $a 0]; continue }
                if {!$stmt && $kw eq "PIN" && [llength $t] == 2} {
                    set p [lindex $t 1]
                    if {[dict exists $macros $name pins $p]} { error "line $n: a second PIN $p in MACRO $name" }
                    dict set macros $name pins $p [dict create direction "" use "" rects {}]
                    lappend stack [list PIN $p]; continue
                }
                if {$l eq "OBS"} { lappend stack [list OBS $name]; continue }
                if {$l eq "END $name"} { set stack [lrange $stack 0 end-1]; continue }
                error $bad
            }
            PIN {
                set m [lindex $stack end-1 1]
                if {$stmt && $kw in {DIRECTION USE SHAPE} && [llength $a] == 1} { dict set macros $m pins $name [string tolower $kw] [lindex $a 0]; continue }
                if {$l eq "PORT"} { lappend stack [list PORT $name]; continue }
                if {$l eq "END $name"} { set stack [lrange $stack 0 end-1]; continue }
                error $bad
            }
            PORT - OBS {
                if {$stmt && $kw eq "LAYER" && [llength $a] == 1} { set layer [lindex $a 0]; continue }
                if {$stmt && $kw eq "RECT" && [llength $a] == 4 && [num [lindex $a 0]] && [num [lindex $a 1]] && [num [lindex $a 2]] && [num [lindex $a 3]]} {
                    if {![info exists layer]} { error "line $n: RECT before any LAYER in $in $name" }
                    set r [list $layer {*}$a]
                    if {$in eq "PORT"} {
                        set key [list [lindex $stack end-2 1] pins $name rects]
                    } else {
                        set key [list $name obs]
                    }
                    set rs [dict get $macros {*}$key]; lappend rs $r; dict set macros {*}$key $rs
                    continue
                }
                if {$l eq "END"} { set stack [lrange $stack 0 end-1]; unset -nocomplain layer; continue }
                error $bad
            }
        }
    }
    if {[llength $stack]} { lassign [lindex $stack end] in name; error "line $n: the file ends inside $in $name (cut short?)" }
    if {!$ended} { error "line $n: the file ends without END LIBRARY (cut short?)" }
    return [dict create macros $macros sites $sites]
}

namespace eval magr {}
# A Magic .mag file -> dict {magscale {a b} bbox {x1 y1 x2 y2} paint {layer {rect ..} ..} ports {{name layer {x1 y1 x2 y2}} ..}}
# Every line must be a statement of the format; the file starts with "magic" and ends with
# "<< end >>"; magscale and FIXED_BBOX must be there. Errors name the file and the line.
proc magr::read {file} {
    if {![file isfile $file] || ![file readable $file]} { error "$file: no such .mag file" }
    set fh [open $file]; set text [::read $fh]; close $fh
    if {[catch {parse $text} res]} { error "$file: $res" }
    return $res
}
proc magr::parse {text} {
    set int {-?\d+}
    set paint [dict create]; set ports {}
    set cur ""; set lastlab ""; set ended 0; set n 0
    foreach l [split $text \n] {
        incr n
        if {[string trim $l] eq ""} continue
        if {$ended} { error "line $n: '$l' after << end >>" }
        if {$n == 1} { if {$l ne "magic"} { error "line 1: '$l', not 'magic' (not a .mag file)" }; continue }
        if {$l eq "<< end >>"} { set ended 1; continue }
        if {[regexp {^<< (\S+) >>$} $l -> cur]} { set lastlab ""; continue }
        if {[regexp "^rect ($int) ($int) ($int) ($int)$" $l -> x1 y1 x2 y2]} {
            if {$cur eq "" || $cur in {labels properties}} { error "line $n: rect outside a paint section" }
            dict lappend paint $cur [list $x1 $y1 $x2 $y2]; set lastlab ""; continue
        }
        # labels: "flabel <layer> [s] x1 y1 x2 y2 <rotation font size offsets> <text>", "rlabel <layer> [s] x1 y1 x2 y2 <pos> <text>" (s: sticky)
        if {[regexp {^flabel (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> ly x1 y1 x2 y2 name]} { set lastlab [list $name $ly [list $x1 $y1 $x2 $y2]]; continue }
        if {[regexp {^rlabel (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $l -> ly x1 y1 x2 y2 name]} { set lastlab [list $name $ly [list $x1 $y1 $x2 $y2]]; continue }
        if {[regexp {^port \d+( \S+)*$} $l]} {
            if {$lastlab eq ""} { error "line $n: port follows no label" }
            lappend ports $lastlab; set lastlab ""; continue
        }
        set lastlab ""
        if {[regexp -- "^tech \\S+$|^timestamp $int$|^tri $int $int $int $int \[nsew\]+$|^use \\S+( +\\S+)?$|^transform $int $int $int $int $int $int$|^box $int $int $int $int$|^array( $int){6}$|^string \\S+( .*)?$" $l]} {
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $l -> a b]} {
            if {$a == 0 || $b == 0} { error "line $n: magscale $a $b" }
            set scale [list $a $b]; continue
        }
        error "line $n: cannot parse '$l'"
    }
    if {!$ended} { error "line $n: the file ends without << end >> (cut short?)" }
    if {![info exists scale]} { error "no magscale line (the unit of every coordinate)" }
    if {![regexp {\nstring FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n} $text -> bx1 by1 bx2 by2]} { error "no FIXED_BBOX" }
    return [dict create magscale $scale bbox [list $bx1 $by1 $bx2 $by2] paint $paint ports $ports]
}

# ---- the check (when this file is run, not sourced)
if {[file normalize $::argv0] ne [file normalize [info script]]} return
source [file join $root flow slice.tcl]
proc die {m} { puts stderr "lef_check: error: $m"; exit 2 }
if {[llength $argv] != 2} { die "usage: lef_check.tcl <cell.mag> <cell.lef>" }
lassign $argv magf leff
set cell [file rootname [file tail $magf]]
if {[catch {magr::read $magf} M]} { die $M }
if {[catch {lefr::read $leff} LEF]} { die $LEF }
set faults {}
proc fault {m} { lappend ::faults $m }

# ---- .mag: layers, labels (internal units; unit = 0.01 um * a/b of "magscale a b")
lassign [dict get $M magscale] a b
set unit [expr {0.01*$a/$b}]
lassign [dict get $M bbox] bx1 by1 bx2 by2
array set paint [dict get $M paint]
set ports [dict get $M ports]
if {![llength $ports]} { die "$magf: no ports" }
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

# ---- LEF: one MACRO, the cell
set macros [dict get $LEF macros]
if {[dict keys $macros] ne [list $cell]} { die "$leff: MACROs {[dict keys $macros]}, not the one MACRO $cell" }
set mac [dict get $macros $cell]
if {![dict exists $mac size]} { fault "no SIZE" } else {
    lassign [dict get $mac size] sw sh
    set w [expr {($bx2-$bx1)*$unit}]; set h [expr {($by2-$by1)*$unit}]
    if {abs($sw-$w) > 1e-6 || abs($sh-$h) > 1e-6} { fault "SIZE $sw x $sh differs from the .mag's FIXED_BBOX $w x $h" }
}
if {![dict exists $mac class] || [dict get $mac class] ne "CORE"} { fault "MACRO is not CLASS CORE" }
if {![dict exists $mac site] || [dict get $mac site] ne "ulvex_slice"} { fault "MACRO is not on SITE ulvex_slice" }
array set lpin {}
dict for {name p} [dict get $mac pins] {
    set rects [lmap r [dict get $p rects] {list [lindex $r 0] [lmap v [lrange $r 1 4] {expr {round($v/$unit)}}]}]
    set lpin($name) [list [dict get $p direction] [dict get $p use] $rects]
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
