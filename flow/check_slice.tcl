# Checks a cell's .mag against the slice template: pitch, rails, VBIAS track, ptap1 ring, pin edges,
# and that the layout's ports are exactly the hand schematic's pins.
# Usage: tclsh flow/check_slice.tcl <cells_dir> <cell>
source [file join [file dirname [file normalize [info script]]] slice.tcl]
lassign $argv cdir cell
set mag [file join $cdir $cell $cell.mag]
set cdl [file join $cdir $cell $cell.cdl]
foreach f [list $mag $cdl] { if {![file exists $f]} { puts stderr "error: no $f"; exit 2 } }
# the .mag is read whole first (flow/lef_check.tcl magr::read: every line a statement of the format,
# the file ending with << end >>): the loose parse below would judge a cut or garbled file by what
# it understood of it
source [file join [file dirname [file normalize [info script]]] lef_check.tcl]
if {[catch {magr::read $mag} err]} { puts stderr "SLICE FAIL $cell: $err"; exit 1 }

set errors {}
proc bad {msg} { lappend ::errors $msg }
proc um {v} { return [expr {$v/200.0}] }

# parse the .mag: paint per layer, labels with their layer and rectangle, properties
set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
set layer ""; set rects [dict create]; set labels {}; set props [dict create]; set scale 1
foreach l $lines {
    if {[regexp {^magscale (\d+) (\d+)} $l -> a b]} { set scale [expr {double($a)/$b}] }
    if {[regexp {^<< (\S+) >>} $l -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> x1 y1 x2 y2] && $layer ni {labels properties checkpaint}} {
        dict lappend rects $layer [list [um $x1] [um $y1] [um $x2] [um $y2]]
    }
    if {[regexp {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> ll x1 y1 x2 y2 txt]} {
        lappend labels [list $ll [um $x1] [um $y1] [um $x2] [um $y2] $txt]
    }
    if {[regexp {^string (\S+) (.*)$} $l -> k v]} { dict set props $k $v }
}
if {$scale != 0.5} { bad "magscale must be 1 2 (0.005 um units)" }

# a tree of slices (params.tcl: cell_kind tree) is checked by the tree rules instead (flow/check_tree.tcl)
# (read, not sourced: a slice's params.tcl may source another cell's, which a copy need not hold)
set kind ""
set pf [file join $cdir $cell params.tcl]
if {[file exists $pf]} {
    set fh [open $pf]; regexp -line {^set cell_kind\s+(\S+)} [read $fh] -> kind; close $fh
}
# pitch and width (a tree's: flow/check_tree.tcl)
if {$kind eq "tree"} { set W 0; set H 0 } elseif {![dict exists $props FIXED_BBOX]} { bad "no FIXED_BBOX property (the abutment box)"; set W 0; set H 0 } else {
    lassign [dict get $props FIXED_BBOX] x0 y0 x1 y1
    set W [um [expr {$x1-$x0}]]; set H [um [expr {$y1-$y0}]]
    if {$x0 != 0 || $y0 != 0} { bad "FIXED_BBOX must start at 0 0" }
    if {abs($H-$slice::pitch) > 1e-6} { bad "height $H um is not the slice pitch $slice::pitch um" }
    set n [expr {$W/$slice::grid}]
    if {abs($n-round($n)) > 1e-6} { bad "width $W um is not a multiple of $slice::grid um" }
}

# Fraction of the box (bx1,by1)-(bx2,by2) covered by layer L (Magic saves paint as tiles, so union them).
# A layer is also present where a contact that connects to it sits (Magic stores the contact type there).
array set family {
    metal1 {metal1 via1 ptapdiffcont} metal2 {metal2 via1 via2} metal3 {metal3 via2 via3}
    metal4 {metal4 via3 via4} ptapdiff {ptapdiff ptapdiffcont}
}
proc coverage {L bx1 by1 bx2 by2} {
    set rs {}
    foreach t [expr {[info exists ::family($L)] ? $::family($L) : $L}] {
        if {[dict exists $::rects $t]} { lappend rs {*}[dict get $::rects $t] }
    }
    set clip {}
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        set x1 [expr {max($x1,$bx1)}]; set x2 [expr {min($x2,$bx2)}]
        set y1 [expr {max($y1,$by1)}]; set y2 [expr {min($y2,$by2)}]
        if {$x2 > $x1 && $y2 > $y1} { lappend clip [list $x1 $y1 $x2 $y2] }
    }
    set xs [lsort -real -unique [concat $bx1 $bx2 {*}[lmap c $clip {list [lindex $c 0] [lindex $c 2]}]]]
    set ys [lsort -real -unique [concat $by1 $by2 {*}[lmap c $clip {list [lindex $c 1] [lindex $c 3]}]]]
    set area 0.0
    for {set i 0} {$i < [llength $xs]-1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs $i+1]; set xm [expr {($xa+$xb)/2}]
        for {set j 0} {$j < [llength $ys]-1} {incr j} {
            set ya [lindex $ys $j]; set yb [lindex $ys $j+1]; set ym [expr {($ya+$yb)/2}]
            foreach c $clip {
                lassign $c x1 y1 x2 y2
                if {$xm > $x1 && $xm < $x2 && $ym > $y1 && $ym < $y2} { set area [expr {$area+($xb-$xa)*($yb-$ya)}]; break }
            }
        }
    }
    return [expr {$area/(($bx2-$bx1)*($by2-$by1))}]
}
# layer L covers the band [ya,yb] from edge to edge
proc spans {L ya yb} { return [expr {[coverage $L 0 $ya $::W $yb] > 0.999999}] }
proc label_of {name} {
    foreach l $::labels { if {[lindex $l end] eq $name} { return $l } }
    return {}
}

# a tree is checked by the tree rules from here on
if {$kind eq "tree"} {
    source [file join [file dirname [file normalize [info script]]] check_tree.tcl]
    set wh [tree::check $cdir $cell $lines]
    if {[llength $errors]} {
        foreach e $errors { puts stderr "TREE FAIL $cell: $e" }
        exit 1
    }
    lassign $wh W H
    puts "TREE PASS $cell: $W x $H um, $::tree_summary, rails and VBIAS track edge to edge in every row, pins on edges"
    exit 0
} elseif {$kind ni {"" slice}} {
    puts stderr "SLICE FAIL $cell: params.tcl cell_kind '$kind' (slice or tree)"; exit 1
}

# rails
lassign $slice::vee_band a b
if {![spans metal1 $a $b]} { bad "no VEE rail: metal1 across the cell at y $a..$b" }
set l [label_of VEE]; if {$l eq "" || [lindex $l 0] ne "metal1" || [lindex $l 2] < $a-1e-9 || [lindex $l 4] > $b+1e-9} { bad "VEE label not on the metal1 rail" }
lassign $slice::vcc_band a b
if {![spans metal2 $a $b]} { bad "no VCC rail: metal2 across the cell at y $a..$b" }
set l [label_of VCC]; if {$l eq "" || [lindex $l 0] ne "metal2" || [lindex $l 2] < $a-1e-9 || [lindex $l 4] > $b+1e-9} { bad "VCC label not on the metal2 rail" }

# VBIAS: its own track on metal3 or higher, edge to edge, not on a rail
set y $slice::vbias_y
set l [label_of VBIAS]
if {$l eq ""} { bad "no VBIAS pin" } else {
    lassign $l ll x1 y1 x2 y2
    if {$ll ni {metal3 metal4 metal5 metal6 metal7}} { bad "VBIAS pin on $ll, must be metal3 or higher" }
    if {abs(($y1+$y2)/2.0-$y) > 0.2} { bad "VBIAS pin not on its track at y=$y" }
    if {![spans $ll [expr {$y-0.1}] [expr {$y+0.1}]]} { bad "VBIAS track ($ll, y=$y) does not run edge to edge" }
}
foreach rail {VCC VEE} { set l [label_of $rail]; if {$l ne "" && [lindex $l 0] eq [lindex [label_of VBIAS] 0]} { bad "VBIAS shares a layer with $rail" } }

# ptap1 guard ring: ptapdiff along all four sides, split once on the top side, sub! text inside it
set a $slice::ring_in; set w $slice::ring_w
set g $slice::ring_gap
proc full {L x1 y1 x2 y2} { return [expr {[coverage $L $x1 $y1 $x2 $y2] > 0.999999}] }
if {![full ptapdiff $a $a [expr {$W-$a}] [expr {$a+$w}]]} { bad "ptap1 ring: no bottom side" }
if {![full ptapdiff $a $a [expr {$a+$w}] [expr {$H-$a}]]} { bad "ptap1 ring: no left side" }
if {![full ptapdiff [expr {$W-$a-$w}] $a [expr {$W-$a}] [expr {$H-$a}]]} { bad "ptap1 ring: no right side" }
set yt1 [expr {$H-$a-$w}]; set yt2 [expr {$H-$a}]
if {![full ptapdiff $a $yt1 [expr {$W/2-$g/2}] $yt2] || ![full ptapdiff [expr {$W/2+$g/2}] $yt1 [expr {$W-$a}] $yt2]} { bad "ptap1 ring: top side incomplete" }
if {[coverage ptapdiff [expr {$W/2-$g/2}] $yt1 [expr {$W/2+$g/2}] $yt2] > 0} { bad "ptap1 ring: the top side must keep its one gap" }
if {[label_of sub!] eq ""} { bad "ptap1 ring: no sub! text" }

# pins: the layout's ports are the schematic's pins, on their edges
set fh [open $cdl]; set t [read $fh]; close $fh
if {![regexp -nocase "\\.subckt\\s+$cell\\s+(\[^\\n\]+)" $t -> pins]} { bad "no .SUBCKT $cell in $cdl"; set pins {} }
set ports {}
foreach l $labels { set n [lindex $l end]; if {$n ne "sub!"} { lappend ports $n } }
if {[lsort $ports] ne [lsort $pins]} { bad "layout pins {[lsort $ports]} differ from schematic pins {[lsort $pins]}" }
foreach l $labels {
    lassign $l ll x1 y1 x2 y2 n
    if {$n in $slice::left_pins && $x1 > 1e-9} { bad "$n is not on the left edge" }
    if {$n in $slice::right_pins && abs($x2-$W) > 1e-9} { bad "$n is not on the right edge" }
}

if {[llength $errors]} {
    foreach e $errors { puts stderr "SLICE FAIL $cell: $e" }
    exit 1
}
puts "SLICE PASS $cell: pitch $H um, width $W um, rails, VBIAS on its metal3 track, ptap1 ring, pins on edges"
