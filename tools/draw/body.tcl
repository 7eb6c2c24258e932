# Shared setup and procs of the hand-placed cells (slice template numbers, npn/rppd placement,
# strap vias, the CML latch body, the cell frame, pins). Sourced by cml.tcl and ecl.tcl; draws nothing.
source [file join [file dirname [file normalize [info script]]] magwrite.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Slice template (docs/conventions.md, flow/slice.tcl)
source [file join $root flow slice.tcl]
set H $slice::pitch
set RING_IN $slice::ring_in
set RING_W $slice::ring_w
set RING_GAP $slice::ring_gap
set WW 0.3           ;# metal2 wire width (end caps over the strap vias need it)
set TW 0.2           ;# metal3/metal4 track width: the minimum, for the least capacitance
# npn13G2 Nx=1 pin offsets from its origin (fixed kit generator): C strap south, B north, E on m2
set NPN_CY -1.135; set NPN_BY 1.135; set NPN_EH 0.775
# Rows of a latch body (y of npn origins) and its m3 tracks
set y1 5.3; set y2 13.7; set y3 22.1; set y4 27.8
set yVB $slice::vbias_y
set yCK [expr {$y2-2.2}]; set yCKN [expr {$y2-3.0}]
# complementary tracks 2.2 um apart: their coupling is Miller-doubled on a differential swing
set yA [expr {$y3-2.0}];  set yB [expr {$y3-4.2}]
set yQ [expr {$y3+2.0}];  set yQN [expr {$y3+4.2}]

proc rppd_pad {l} { return [expr {$l/2.0+0.28}] }

# npn flipped (C north): returns pin y's
proc npn {cell inst x y} {
    mw::use $cell $inst $x $y 1
}
# m2 stub from a device strap at (x,ys) to an m3 track at yt
proc stub_to_m3 {x ys yt} {
    strap_via $x $ys $yt
    mw::via via2 $x $yt
}
# via1 on an npn C or B strap with an m2 wire leaving away from the emitter's m2: the m2 stops
# 0.005 past the cut on the emitter side (M2.b to the emitter plate), the 0.045 end cap is on the wire side.
proc strap_via {x ys yt} {
    mw::rect via1 [expr {$x-0.1}] [expr {$ys-0.1}] [expr {$x+0.1}] [expr {$ys+0.1}]
    set e [expr {$yt > $ys ? -0.105 : 0.105}]
    set h [expr {$::WW/2.0}]
    mw::rect metal2 [expr {$x-$h}] [expr {$ys+$e}] [expr {$x+$h}] $yt
}

# One latch body at x offset ox. n: dict of net roles -> used only for which track a base goes to.
#   ckside: "CK" if this latch is transparent on CK high (QC1 base on the CK track), else "CKN".
# Local x (0..BODY_W) of a latch body to cell x; a mirrored body has its data side on the right.
# npn13G2 pitch along a row: the guard rings (6.7 um with pSD) keep 0.5 um apart
set NPN_PITCH 7.2
set BODY_W [expr {4+3*$NPN_PITCH+6}]
proc X {dx} {
    upvar 1 ox ox mirror mirror
    return [expr {$mirror ? $ox+$::BODY_W-$dx : $ox+$dx}]
}
proc latch_body {ox tag ckside devs {mirror 0}} {
    global y1 y2 y3 y4 yVB yCK yCKN yA yB yQ yQN WW TW
    lassign $devs npn rl re lre
    set p $::NPN_PITCH
    set xD1 [X 4];  set xD2 [X [expr {4+$p}]]
    set xH1 [X [expr {4+2*$p}]]; set xH2 [X [expr {4+3*$p}]]
    set xC1 [X [expr {4+0.5*$p}]];  set xC2 [X [expr {4+2.5*$p}]]
    set xT  [X [expr {4+1.5*$p}]]; set xRE [X [expr {4+1.5*$p+6}]]
    set xq  [X [expr {4+1.5*$p-1.1}]]; set xqn [X [expr {4+1.5*$p+1.1}]]
    foreach {i x} [list QD1 $xD1 QD2 $xD2 QH1 $xH1 QH2 $xH2] { npn $npn $tag$i $x $y3 }
    npn $npn ${tag}QC1 $xC1 $y2
    npn $npn ${tag}QC2 $xC2 $y2
    npn $npn ${tag}QT $xT $y1
    # collectors (north after the flip) to the output tracks, bases (south) to the input tracks
    set cy [expr {$y3+1.135}]; set by [expr {$y3-1.135}]
    stub_to_m3 $xD1 $cy $yQN;  stub_to_m3 $xD2 $cy $yQ
    stub_to_m3 $xH1 $cy $yQN;  stub_to_m3 $xH2 $cy $yQ
    stub_to_m3 $xD1 $by $yA;   stub_to_m3 $xD2 $by $yB
    stub_to_m3 $xH1 $by $yA;   stub_to_m3 $xH2 $by $yB
    # emitter nodes SD and SH on m2, down to the clock pair collectors
    mw::rect metal2 $xD1 [expr {$y3-0.3}] $xD2 [expr {$y3+0.3}]
    mw::rect metal2 $xH1 [expr {$y3-0.3}] $xH2 [expr {$y3+0.3}]
    set c2 [expr {$y2+1.135}]
    strap_via $xC1 $c2 $y3
    strap_via $xC2 $c2 $y3
    # clock pair bases to the clock tracks
    set b2 [expr {$y2-1.135}]
    if {$ckside eq "CK"} { set t1 $yCK; set t2 $yCKN } else { set t1 $yCKN; set t2 $yCK }
    stub_to_m3 $xC1 $b2 $t1
    stub_to_m3 $xC2 $b2 $t2
    # tail node T: clock pair emitters to the tail collector
    mw::rect metal2 $xC1 [expr {$y2-0.3}] $xC2 [expr {$y2+0.3}]
    set c1 [expr {$y1+1.135}]
    strap_via $xT $c1 $y2
    # tail base to VBIAS, tail emitter through RE to VEE
    stub_to_m3 $xT [expr {$y1-1.135}] $yVB
    set yre [expr {$y1-[rppd_pad $lre]}]
    mw::use $re ${tag}RE $xRE $yre
    mw::rect metal2 $xT [expr {$y1-0.3}] [X [expr {4+1.5*$p+6.2}]] [expr {$y1+0.3}]
    mw::via via1 $xRE $y1 0.3
    set ybot [expr {$yre-[rppd_pad $lre]}]
    mw::wire metal1 $WW $xRE $ybot $xRE 1.0
    # loads: bottom pad to the output track, top pad to the VCC rail
    foreach {x yt} [list $xD1 $yQN $xD2 $yQ] nm {RL2 RL1} {
        mw::use $rl $tag$nm $x $y4
        set pb [expr {$y4-0.725}]; set pt [expr {$y4+0.725}]
        mw::via via1 $x $pb 0.3; mw::wire metal2 $WW $x $pb $x $yt
        mw::via via1 $x $pt 0.3; mw::wire metal2 $WW $x $pt $x [expr {$::H-0.8}]
    }
    # output tracks and the column (between the data and hold pairs) that brings them down to the hold bases
    mw::wire metal3 $TW $xD2 $yQ $xH2 $yQ
    mw::wire metal3 $TW $xD1 $yQN $xH1 $yQN
    mw::via via2 $xq $yQ; mw::wire metal2 $WW $xq $yQ $xq $yA; mw::via via2 $xq $yA
    mw::via via2 $xqn $yQN; mw::wire metal2 $WW $xqn $yQN $xqn $yB; mw::via via2 $xqn $yB
    mw::wire metal3 $TW $xH1 $yA $xq $yA
    mw::wire metal3 $TW $xH2 $yB $xqn $yB
    return [dict create xD1 $xD1 xD2 $xD2 xH1 $xH1 xH2 $xH2 xq $xq xqn $xqn xC1 $xC1 xC2 $xC2 xT $xT]
}

# Cell frame: ptap1 ring (seen by LVS as ptap1 between VEE and the substrate), rails, bias track.
proc frame {W} {
    global H RING_IN RING_W WW TW yVB
    set a $RING_IN; set w $RING_W
    set x0 $a; set y0 $a; set x1 [expr {$W-$a}]; set y1 [expr {$H-$a}]
    foreach {l d} {ptapdiff 0 ptapdiffcont 0.1 metal1 0.05} {
        set xa [expr {$x0+$d}]; set ya [expr {$y0+$d}]; set xb [expr {$x1-$d}]; set yb [expr {$y1-$d}]
        set s [expr {$w-2*$d}]
        mw::rect $l $xa $ya $xb [expr {$ya+$s}]
        # top side split by a gap: a closed ring would make every device inside a "ptap hole",
        # and the kit's LVS then loses the npn13G2 collector terminal
        mw::rect $l $xa [expr {$yb-$s}] [expr {$W/2-$::RING_GAP/2-$d}] $yb
        mw::rect $l [expr {$W/2+$::RING_GAP/2+$d}] [expr {$yb-$s}] $xb $yb
        mw::rect $l $xa $ya [expr {$xa+$s}] $yb
        mw::rect $l [expr {$xb-$s}] $ya $xb $yb
    }
    mw::label comment [expr {$W/2}] [expr {$a+$w/2}] [expr {$W/2}] [expr {$a+$w/2}] sub!
    # rails: VEE on metal1 over the ring's lower side, VCC on metal2 over its upper side
    mw::rect metal1 0 0.2 $W 1.4
    mw::rect metal2 0 [expr {$H-1.4}] $W [expr {$H-0.2}]
    mw::label metal1 0 0.2 $W 1.4 VEE 1
    mw::label metal2 0 [expr {$H-1.4}] $W [expr {$H-0.2}] VCC 1
    # VBIAS: its own metal3 track, edge to edge
    mw::wire metal3 $TW 0 $yVB $W $yVB
    mw::label metal3 0 [expr {$yVB-$TW/2}] 0.3 [expr {$yVB+$TW/2}] VBIAS 1
    mw::prop FIXED_BBOX "0 0 [mw::u $W] [mw::u $H]"
    set g $::RING_GAP
    set ai [expr {($x1-$x0)*($y1-$y0) - ($x1-$x0-2*$w)*($y1-$y0-2*$w) - $g*$w}]
    set pe [expr {2*($x1-$x0+$y1-$y0) + 2*($x1-$x0-2*$w+$y1-$y0-2*$w) - 2*$g + 2*$w}]
    puts [format "ptap1 ring of %s: A=%.4fp P=%.2fu" $W $ai $pe]
}
proc pin {layer x1 y1 x2 y2 name} { mw::label $layer $x1 $y1 $x2 $y2 $name 1 }

