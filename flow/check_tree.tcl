# The tree rules of docs/conventions.md ("Trees"), checked on a tree's .mag; sourced by
# flow/check_slice.tcl when the cell's params.tcl says `cell_kind tree`. Uses check_slice.tcl's
# rects, labels, props, bad, um, coverage and magr.
#   - box: FIXED_BBOX from 0 0; width on the 0.2 um grid; height = rows x pitch + (rows-1) x channel
#   - rows: each row of params.tcl tree_rows placed unmirrored at y = k x (pitch + channel), its
#     slices abutted left to right from x = tree_margin, no other instance, one abutment family a row
#   - every slice passes the slice template itself
#   - rails: in every row VEE (metal1), VCC (metal2) and the VBIAS track (metal3) run from the tree's
#     left edge to its right edge: the slices' own, and the tree's paint beside and between them
#   - the tree draws no ptap1 of its own (each slice brings its ring) and no device
#   - pins: the tree's ports are its CDL's pins; inputs (D DN CK CKN) on the left edge, outputs (Q..,
#     CKO CKON) on the right edge, VCC / VEE on a row's rail, VBIAS on a row's track
namespace eval tree {}
proc tree::params {pf} {
    set ip [interp create]
    if {[catch {$ip eval [list source $pf]} e]} { interp delete $ip; error "$pf: $e" }
    foreach v {tree_rows tree_margin tree_channel} {
        if {![$ip eval [list info exists $v]]} { interp delete $ip; error "$pf: a tree needs $v" }
        set r($v) [$ip eval [list set $v]]
    }
    interp delete $ip
    return [array get r]
}
# the abutment family of a slice (flow/abut.tcl's rule): params.tcl abut_row, else ulx_<family>_*
proc tree::family {cdir c} {
    set fam [lindex [split $c _] 1]
    set pf [file join $cdir $c params.tcl]
    if {[file exists $pf]} {
        set ip [interp create]
        catch {$ip eval [list source $pf]}
        if {[$ip eval {info exists abut_row}]} { set fam [$ip eval {set abut_row}] }
        interp delete $ip
    }
    return $fam
}
# instances of the .mag: list of {cell inst a b c d e f} (transform in internal units)
proc tree::uses {lines} {
    set r {}; set cur ""
    foreach l $lines {
        if {[regexp {^use (\S+)\s+(\S+)} $l -> c i]} { set cur [list $c $i]; continue }
        if {$cur ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c d e f]} {
            lappend r [concat $cur [list $a $b $c $d $e $f]]; set cur ""
        }
    }
    return $r
}
# the slice's width from its FIXED_BBOX (um)
proc tree::slice_width {cdir c} {
    set f [file join $cdir $c $c.mag]
    if {![file readable $f]} { error "no $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $t -> w h]} { error "$c.mag has no FIXED_BBOX 0 0 W H" }
    return [um $w]
}
# the part of [x1,x2] not covered by the intervals ivs (um), as a list of intervals
proc tree::gaps {x1 x2 ivs} {
    set g {}; set x $x1
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv a b
        if {$a > $x + 1e-9} { lappend g [list $x [expr {min($a,$x2)}]] }
        set x [expr {max($x,$b)}]
    }
    if {$x < $x2 - 1e-9} { lappend g [list $x $x2] }
    return $g
}

proc tree::check {cdir cell lines} {
    set pf [file join $cdir $cell params.tcl]
    if {[catch {tree::params $pf} p]} { bad $p; return }
    array set P $p
    set pitch $slice::pitch
    set nrows [llength $P(tree_rows)]
    if {$nrows < 1} { bad "params.tcl tree_rows holds no row"; return }
    # box
    if {![dict exists $::props FIXED_BBOX]} { bad "no FIXED_BBOX property (the abutment box)"; return }
    lassign [dict get $::props FIXED_BBOX] x0 y0 x1 y1
    set W [um [expr {$x1-$x0}]]; set H [um [expr {$y1-$y0}]]
    set ::W $W
    if {$x0 != 0 || $y0 != 0} { bad "FIXED_BBOX must start at 0 0" }
    set Hexp [expr {$nrows*$pitch + ($nrows-1)*$P(tree_channel)}]
    if {abs($H-$Hexp) > 1e-6} { bad "height $H um is not $nrows rows of $pitch um and [expr {$nrows-1}] channel(s) of $P(tree_channel) um ($Hexp um)" }
    set n [expr {$W/$slice::grid}]
    if {abs($n-round($n)) > 1e-6} { bad "width $W um is not a multiple of $slice::grid um" }
    # rows and their slices
    set uses [tree::uses $lines]
    set seen {}
    set k 0
    set spans {}   ;# per row: the x intervals its slices cover
    foreach row $P(tree_rows) {
        set y [expr {$k*($pitch+$P(tree_channel))}]
        set x $P(tree_margin)
        set fams {}
        set iv {}
        foreach {inst c} $row {
            set u [lsearch -inline -index 1 $uses $inst]
            if {$u eq ""} { bad "row $k: no instance $inst ($c)"; continue }
            lappend seen $inst
            lassign $u uc - a b tx d e ty
            if {$uc ne $c} { bad "row $k: $inst is a $uc, params.tcl says $c" }
            if {$a != 1 || $b != 0 || $d != 0 || $e != 1} { bad "row $k: $inst is mirrored or turned (transform $a $b $d $e); a row's slices are placed as drawn" }
            if {abs([um $tx]-$x) > 1e-6 || abs([um $ty]-$y) > 1e-6} {
                bad [format "row %d: %s at (%.3f, %.3f) um, not abutted at (%.3f, %.3f)" $k $inst [um $tx] [um $ty] $x $y]
            }
            if {[catch {tree::slice_width $cdir $c} w]} { bad $w; continue }
            lappend iv [list $x [expr {$x+$w}]]
            set x [expr {$x+$w}]
            lappend fams [tree::family $cdir $c]
            # the slice itself keeps the template
            if {[catch {exec tclsh [file join [file dirname [info script]] check_slice.tcl] $cdir $c} m]} {
                foreach l [split $m \n] { if {[string match "SLICE FAIL*" $l]} { bad "slice $inst: [string range $l 11 end]" } }
                if {![string match "*SLICE FAIL*" $m]} { bad "slice $inst ($c): the slice check did not run: [lindex [split $m \n] 0]" }
            }
        }
        if {[llength [lsort -unique $fams]] > 1} { bad "row $k mixes abutment families [lsort -unique $fams] (one VBIAS master a row)" }
        if {$x > $W + 1e-6} { bad "row $k ends at $x um, past the tree's right edge $W um" }
        lappend spans $iv
        incr k
    }
    foreach u $uses { if {[lindex $u 1] ni $seen} { bad "instance [lindex $u 1] ([lindex $u 0]) is in no row of params.tcl tree_rows" } }
    # rails and VBIAS per row, edge to edge: the slices' own where they stand, the tree's paint elsewhere
    set k 0
    foreach iv $spans {
        set y [expr {$k*($pitch+$P(tree_channel))}]
        foreach {L band what} [list metal1 $slice::vee_band "VEE rail" metal2 $slice::vcc_band "VCC rail" \
                                    metal3 [list [expr {$slice::vbias_y-0.1}] [expr {$slice::vbias_y+0.1}]] "VBIAS track"] {
            lassign $band a b
            foreach g [tree::gaps 0.0 $W $iv] {
                lassign $g ga gb
                if {[coverage $L $ga [expr {$y+$a}] $gb [expr {$y+$b}]] < 0.999999} {
                    bad [format "row %d: the %s (%s, y %.2f..%.2f) does not run on from %.2f to %.2f um" $k $what $L [expr {$y+$a}] [expr {$y+$b}] $ga $gb]
                }
            }
        }
        incr k
    }
    # no ptap1 and no device of the tree's own
    foreach L {ptapdiff ptapdiffcont pdiff ndiff nsd psd} {
        if {[dict exists $::rects $L]} { bad "the tree draws $L of its own; only its slices hold devices and rings" }
    }
    # pins: the ports are the CDL's pins, on their edges, rails on rails
    set cdl [file join $cdir $cell $cell.cdl]
    set fh [open $cdl]; set t [read $fh]; close $fh
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $t -> pins]} { bad "no .SUBCKT $cell in $cdl"; set pins {} }
    set ports [lmap l $::labels {lindex $l end}]
    if {[lsort $ports] ne [lsort $pins]} { bad "layout pins {[lsort $ports]} differ from schematic pins {[lsort $pins]}" }
    set rowys [lmap r [lsearch -all $P(tree_rows) *] {expr {$r*($pitch+$P(tree_channel))}}]
    foreach l $::labels {
        lassign $l ll lx1 ly1 lx2 ly2 nm
        switch -glob -- $nm {
            D - DN - CK - CKN { if {$lx1 > 1e-9} { bad "$nm is not on the left edge" } }
            Q* - CKO* { if {abs($lx2-$W) > 1e-9} { bad "$nm is not on the right edge" } }
            VCC - VEE - VBIAS {
                lassign [dict get {VCC {metal2 vcc} VEE {metal1 vee} VBIAS {metal3 vbias}} $nm] want which
                set on 0
                foreach ry $rowys {
                    if {$which eq "vbias"} {
                        set a [expr {$ry+$slice::vbias_y-0.1}]; set b [expr {$ry+$slice::vbias_y+0.1}]
                    } else {
                        lassign [set slice::${which}_band] a b; set a [expr {$ry+$a}]; set b [expr {$ry+$b}]
                    }
                    if {$ly1 >= $a-1e-9 && $ly2 <= $b+1e-9} { set on 1 }
                }
                if {$ll ne $want || !$on} { bad "$nm label not on a row's [expr {$which eq {vbias} ? {VBIAS track} : [string toupper $which]}] ($want)" }
            }
        }
    }
    set ::tree_summary "$nrows rows, [llength $seen] slices abutted, channel $P(tree_channel) um"
    return [list $W $H]
}
