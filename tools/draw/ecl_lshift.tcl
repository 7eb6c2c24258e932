# Hand placement of the ECL level shifters ulx_ecl_lshift_1 and ulx_ecl_lshift_2 (drive 1 and 2;
# coordinates in microns, chosen by hand; see docs/conventions.md and the cells' CDL).
# tclsh tools/draw/ecl_lshift.tcl  -> rewrites cells/ulx_ecl_lshift_<n>/ulx_ecl_lshift_<n>.mag
# (and brings in the device cells the first time, see lsh_devices below).
#
# Each side is one column: the input D (DN) on the follower QF1 (QF2), its emitter Q (QN), the series
# rppd RS1 (RS2) from Q down to the sink QS1 (QS2) and the sink's degeneration RS1E (RS2E) under it.
# The diode QDI (collector and base on VCC, emitter VCF = both follower collectors) sits alone on top.
# Side 2 (DN -> QN) is the left column, side 1 (D -> Q) the right one; exits and columns of a side
# leave on its outer side (away from the cell's middle), input stubs on its inner side.
#
#   y 25.8   .......  QDI  .......      (VCC rail above; base and collector straps to it)
#   y 22.55  VCF (metal2) from the diode's emitter to both follower collectors
#   y 18.1   QF2               QF1      (follower row; inputs DN 15.0 / D 16.7, outputs QN 18.4 / Q 20.1)
#   y 12.6   RS2               RS1      (series rppd: sink Vce below BVCEO)
#   y  6.7   QS2               QS1      (sinks, bases on the VBIAS track y 3.1)
#   y  2.0   RS2E              RS1E     (degeneration, bottom pad on the VEE rail)
set ::ulx_draw_lib 1
source [file join [file dirname [file normalize [info script]]] ecl.tcl]

# npn13G2 of Nx emitters (kit generator, le 0.9 um): the emitter pitch is 1.85 um; these grow by
# half of it per emitter from the Nx=1 figures (magic cells ulx_npn_nx<N>):
proc pw_half {nx}    { return [expr {3.25+0.925*($nx-1)}] }   ;# pwell of the guard ring, half width
proc plate_half {nx} { return [expr {0.745+0.925*($nx-1)}] }  ;# emitter plate (metal2), half width
proc cstrap_half {nx} { return [expr {0.97+0.925*($nx-1)}] }  ;# collector strap (metal1)
proc bstrap_half {nx} { return [expr {0.92+0.925*($nx-1)}] }  ;# base strap (metal1)
# via1 x offsets (from the device centre) along a strap: one per emitter, at most 0.925 apart
proc strap_xs {nx {lim 0}} {
    set n [expr {$nx == 1 ? 1 : 2*$nx-1}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {($i-($n-1)/2.0)*0.925}] }
    if {$lim > 0} { set xs [lmap x $xs {expr {abs($x) <= $lim ? $x : [continue]}}] }
    return $xs
}

# rows (y of the device origins)
set yRE 2.0      ;# sink degeneration rppd (l 0.5): its bottom pad meets the VEE rail
set ySK 6.7      ;# sinks: guard-ring pwell 0.79 um above the degeneration's poly
set yRSS 12.6    ;# series rppd (l 2.05): 0.77 um above the sink pwell, 0.82 um below the follower pwell
set yFO 18.1     ;# followers: emitter plate between the DN/D input tracks and the QN/Q output tracks
set yDI 25.8     ;# diode: pwell 0.79 um above the followers', 1.16 um below the ring's top side
set yVCF 22.55   ;# VCF, metal2, between the follower row and the diode

# Device cells: every one of the same name in another cell folder is taken from there (the abutment
# array allows one layout per name), after checking that the kit generator, run with the same
# parameters, gives that cell (timestamps aside); the others are generated here.
proc strip_ts {f} { set fh [open $f]; set t [regsub -all -line {^timestamp .*$} [read $fh] ""]; close $fh; return $t }
proc lsh_devices {dir specs} {
    set missing {}
    foreach s $specs { if {![file exists [file join $dir [lindex $s 0].mag]]} { lappend missing $s } }
    if {![llength $missing]} return
    set tmp [file join $dir .gen]
    file delete -force $tmp; file mkdir $tmp
    set kit [expr {[info exists ::env(ULX_KIT)] ? $::env(ULX_KIT) : [file join $::env(HOME) .cache ulvex sg13g2-magic]}]
    set ::env(ULX_OUT) $tmp; set ::env(ULX_DEVICES) $missing
    exec magic -dnull -noconsole -rcfile [file join $kit ihp-sg13g2.magicrc] \
        [file join $::root flow gen_devices.tcl] >@ stdout 2>@ stderr
    set others [lsort [glob -nocomplain -type d [file join $::root cells ulx_*]]]
    foreach n [concat [lmap s $missing {lindex $s 0}] npn13g2_base] {
        set g [file join $tmp $n.mag]
        if {![file exists $g]} continue
        set src $g
        foreach o $others {
            set f [file join $o $n.mag]
            if {[file normalize $o] eq [file normalize $dir] || ![file exists $f]} continue
            if {[strip_ts $f] ne [strip_ts $g]} { error "device cell $n: the generator's cell differs from $f" }
            set src $f; break
        }
        if {$n eq "npn13g2_base" && [file exists [file join $dir $n.mag]]} continue
        file copy -force $src [file join $dir $n.mag]
    }
    file delete -force $tmp
}

# A row of via1 cuts (0.45 um pitch) across an rppd end pad at (x, y) of a w um wide rppd, joined by
# metal2; xto: extend that metal2 to a column at xto. Many cuts: a single via1 (~10 ohm extracted)
# would add 10 % to a sink's 100 ohm degeneration.
proc pad_bar {x y w {xto ""}} {
    set n [expr {int(floor(($w-0.5)/0.45+1e-6))+1}]
    set h [expr {($n-1)*0.45/2}]
    for {set i 0} {$i < $n} {incr i} { mw::via via1 [expr {$x-$h+$i*0.45}] $y 0.3 }
    set a [expr {$x-$h-0.15}]; set b [expr {$x+$h+0.15}]
    # one metal1 bar under the cuts' pads (separate pads leave 0.15 um notches: M1.b)
    mw::rect metal1 $a [expr {$y-0.15}] $b [expr {$y+0.15}]
    if {$xto ne ""} { set a [expr {min($a,$xto-0.15)}]; set b [expr {max($b,$xto+0.15)}] }
    mw::rect metal2 $a [expr {$y-0.15}] $b [expr {$y+0.15}]
}

# One level shifter. d: dict with nx_f nx_s nx_d (follower, sink, diode emitters), rs rse (rppd cell
# names), wrs wrse (their widths, um).
proc lshift {cell d} {
    global yRE ySK yRSS yFO yDI yVCF WW H root
    dict with d {}
    set npnF ulx_npn_nx$nx_f; set npnS ulx_npn_nx$nx_s; set npnD ulx_npn_nx$nx_d
    # columns: npn centres at least (pwell + 1.15 um) from the cell edge (the ECL latch's right
    # margin), the two columns' pwells 0.7 um apart (the library's npn pitch)
    set nxc [expr {max($nx_f,$nx_s)}]
    set m [expr {[pw_half $nxc]+1.15}]
    set cL [expr {ceil($m/0.05-1e-6)*0.05}]
    set cR [expr {$cL+2*[pw_half $nxc]+0.7}]
    set W [expr {ceil(($cR+$m)/0.2-1e-6)*0.2}]
    set mid [expr {$W/2.0}]
    mw::reset
    set tracks {}
    foreach side {2 1} c [list $cL $cR] o {-1 1} {
        # --- sink QS, degeneration RSE under it
        npn $npnS QS$side $c $ySK
        stub_to_m3 [expr {$c-$o*0.5}] [expr {$ySK-1.135}] $::yVB
        set xe [expr {$c+$o*([cstrap_half $nx_s]+0.55)}]
        mw::rect metal2 $c [expr {$ySK-0.15}] [expr {$xe+$o*0.15}] [expr {$ySK+0.15}]
        mw::use $rse RS${side}E $c $yRE
        set pt [expr {$yRE+0.53}]; set pb [expr {$yRE-0.53}]
        mw::wire metal2 $WW $xe $ySK $xe $pt
        pad_bar $c $pt $wrse $xe
        set hw [expr {$wrse/2-0.02}]
        mw::rect metal1 [expr {$c-$hw}] 1.0 [expr {$c+$hw}] $pb
        # --- series rppd RS above the sink: bottom pad to the sink collector, top pad to the output
        mw::use $rs RS$side $c $yRSS
        set rb [expr {$yRSS-1.305}]; set rt [expr {$yRSS+1.305}]
        foreach dx [strap_xs $nx_s [expr {$wrs/2-0.35}]] { strap_via [expr {$c+$dx}] [expr {$ySK+1.135}] $rb }
        pad_bar $c $rb $wrs
        set xq [expr {$c+$o*([cstrap_half $nx_f]+0.55)}]
        pad_bar $c $rt $wrs $xq
        # --- follower QF: collector up to VCF, base (inner side) down to its input track,
        #     emitter out to the outer column that joins RS and the output track
        npn $npnF QF$side $c $yFO
        set yin [expr {$side == 1 ? $::yT3 : $::yT4}]
        set yout [expr {$side == 1 ? $::yT1 : $::yT2}]
        set xb [expr {$c-$o*0.5}]
        strap_via $xb [expr {$yFO-1.135}] $yin
        land $xb $yin
        mw::rect metal2 $c [expr {$yFO-0.15}] [expr {$xq+$o*0.15}] [expr {$yFO+0.15}]
        mw::wire metal2 $WW $xq $rt $xq $yout
        land $xq $yout
        foreach dx [strap_xs $nx_f] { strap_via [expr {$c+$dx}] [expr {$yFO+1.135}] $yVCF }
        dict set tracks $side [list $xb $xq]
    }
    # --- VCF: both follower collectors and the diode emitter
    set wv [expr {$nx_d > 2 ? 1.0 : 0.6}]
    mw::rect metal2 [expr {$cL-[cstrap_half $nx_f]+0.2}] [expr {$yVCF-$wv/2}] [expr {$cR+[cstrap_half $nx_f]-0.2}] [expr {$yVCF+$wv/2}]
    # --- diode QDI on top: emitter plate down to VCF, collector strap and base strap to the VCC rail
    npn $npnD QDI $mid $yDI
    set we [expr {$nx_d > 2 ? 2.0 : 1.0}]
    mw::rect metal2 [expr {$mid-$we/2}] $yVCF [expr {$mid+$we/2}] $yDI
    set ph [expr {[plate_half $nx_d]}]
    set xbj [expr {$ph+0.65}]
    foreach s {-1 1} {
        set x [expr {$mid+$s*([bstrap_half $nx_d]-0.2)}]
        set xd [expr {$mid+$s*$xbj}]
        set by [expr {$yDI-1.135}]
        mw::rect via1 [expr {$x-0.1}] [expr {$by-0.1}] [expr {$x+0.1}] [expr {$by+0.1}]
        mw::rect metal2 [expr {min($x,$xd)-0.15}] [expr {$by-0.2}] [expr {max($x,$xd)+0.15}] [expr {$by+0.105}]
        mw::wire metal2 $WW $xd [expr {$by-0.05}] $xd [expr {$H-0.8}]
    }
    set cxs [strap_xs $nx_d [expr {[cstrap_half $nx_d]-0.2}]]
    foreach dx $cxs { strap_via [expr {$mid+$dx}] [expr {$yDI+1.135}] [expr {$H-0.8}] }
    mw::rect metal2 [expr {$mid-$xbj-0.15}] [expr {$yDI+1.135-0.105}] [expr {$mid+$xbj+0.15}] [expr {$H-0.8}]
    frame $W
    net_track $::yT3 [list [lindex [dict get $tracks 1] 0]] D $W left
    net_track $::yT4 [list [lindex [dict get $tracks 2] 0]] DN $W left
    net_track $::yT1 [list [lindex [dict get $tracks 1] 1]] Q $W right
    net_track $::yT2 [list [lindex [dict get $tracks 2] 1]] QN $W right
    set dir [file join $root cells $cell]
    mw::write [file join $dir $cell.mag]
    mw::normalize $dir $cell
    puts [format "%s: width %.1f um (columns at %.3f, %.3f; diode at %.3f)" $cell $W $cL $cR $mid]
}

# --- the drives: drive n is n times drive 1 (every device at n times the emitter count or width, so
# every current density is drive 1's): 2n mA per sink (Nx n, 1/n of the master's degeneration),
# followers and diode Nx 2n, rppd w 2n um. Drive 4 clocks the four demux2 cells of a 1:8 tree's
# third stage. The device cells of one name are shared between cell folders (lsh_devices).
foreach n {1 2 4} {
    set w [expr {2*$n}]
    set cell ulx_ecl_lshift_$n
    set dir [file join $root cells $cell]
    file mkdir $dir
    set specs {}
    foreach nx [lsort -integer -unique [list $n [expr {2*$n}]]] { lappend specs [list ulx_npn_nx$nx sg13g2::npn13g2 [list nx $nx l 0.9 doports 1]] }
    foreach l {0.5 2.05} { lappend specs [list ulx_rppd_w${w}_l[string map {. p} $l] sg13g2::rppd [list w $w l $l guard 0 vias 0]] }
    lsh_devices $dir $specs
    lshift $cell [list nx_f [expr {2*$n}] nx_s $n nx_d [expr {2*$n}] rs ulx_rppd_w${w}_l2p05 wrs [format %.1f $w] rse ulx_rppd_w${w}_l0p5 wrse [format %.1f $w]]
}
