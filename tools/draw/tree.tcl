# Placement and wiring of the 1:4 tree ulx_demux4 from the library's own slices (instances of their
# .mag, never copies; docs/conventions.md "Trees"). Coordinates in microns, chosen by hand below.
# tclsh tools/draw/tree.tcl  -> rewrites cells/ulx_demux4/ulx_demux4.mag
#
#   row B (stage 2, y = YB):  S2A ulx_ecl_demux2 | S2B ulx_ecl_demux2          -> Q0..Q3, CKO
#   channel (metal3 tracks, metal4 columns)
#   row A (stage 1, y = 0):   S1 ulx_ecl_demux2  | DIV ulx_ecl_div2 | LS ulx_ecl_lshift_2
#
# Clock: a half-rate clock CK/CKN (R/2 for data at R). S1 samples D on both of its edges; its clock
# track runs through it (params.tcl abut_through) into DIV abutted on its right, which makes R/4;
# LS shifts it down one Vbe to the ECL clock level and clocks row B at its left edge, where it runs
# through S2A into S2B and out at the tree's right edge as CKO/CKON.
# Data: S1's Q0 pair feeds S2A, its Q1 pair S2B. Outputs in arrival order of each group of four bits
# (ulx_ecl_demux2: Q0 holds the earlier bit of a pair): Q0 = S2A.Q0, Q1 = S2B.Q0, Q2 = S2A.Q1,
# Q3 = S2B.Q1.
#
# Every signal that leaves a row does so on a metal4 column where the cells draw no metal4 (the first
# 5 um of an ulx_ecl_div2, the first 5 um of an ulx_ecl_demux2 below y 14.8, outside the rows), or
# where both sides of a boundary draw metal4 and metal5 (an ulx_ecl_demux2's last 11.5 um and the
# next one's start) on a TopMetal1 column landing on the net's metal5 run inside the slice; it
# crosses the channel on a metal3 track of its own. Pins of a cell are reached by extending their
# metal3 stubs sideways to the column's via.
set ::ulx_draw_lib 1
set here [file dirname [file normalize [info script]]]
source [file join $here magwrite.tcl]
set root [file dirname [file dirname $here]]
set cdir [file join $root cells]
set cell ulx_demux4

# ---- the slices: width and pin stubs, read from their .mag (FIXED_BBOX, metal3/1/2 flabels)
proc read_slice {c} {
    set fh [open [file join $::cdir $c $c.mag]]; set t [read $fh]; close $fh
    if {![regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $t -> w h]} { error "$c.mag has no FIXED_BBOX" }
    set ::W($c) [expr {$w/200.0}]
    foreach {- ll x1 y1 x2 y2 txt} [regexp -all -line -inline {^flabel (\S+) s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $t] {
        set ::PIN($c,$txt) [list $ll [expr {$x1/200.0}] [expr {$y1/200.0}] [expr {$x2/200.0}] [expr {$y2/200.0}]]
    }
}
foreach c {ulx_ecl_demux2 ulx_ecl_div2 ulx_ecl_lshift_2} { read_slice $c }
source [file join $root flow slice.tcl]
set PITCH $slice::pitch

# ---- floorplan: rows, margin and channel from the tree's params.tcl (the slice check reads the same)
set ip [interp create]
$ip eval [list source [file join $cdir $cell params.tcl]]
lassign [$ip eval {set tree_rows}] rowA rowB
set XL [$ip eval {set tree_margin}]  ;# left margin: row B's input columns, the VBIAS and rail straps
set CH [$ip eval {set tree_channel}] ;# channel between the rows: 11 track slots at 1.0 um
interp delete $ip
if {[lmap {i c} $rowA {set c}] ne {ulx_ecl_demux2 ulx_ecl_div2 ulx_ecl_lshift_2} || [lmap {i c} $rowB {set c}] ne {ulx_ecl_demux2 ulx_ecl_demux2}} {
    error "tree.tcl draws the 1:4 of two ECL stages; $cell/params.tcl asks for other rows"
}
set YB    [expr {$PITCH+$CH}]       ;# row B's origin
set HT    [expr {$YB+$PITCH}]       ;# tree height
mw::reset
proc place_row {row y} {
    set x $::XL
    foreach {inst c} $row {
        mw::use $c $inst $x $y
        set ::ORG($inst) [list $x $y]; set ::CELL($inst) $c
        set x [expr {$x+$::W($c)}]
    }
    return $x
}
set xA [place_row $rowA 0.0]
set xB [place_row $rowB $YB]
set WT $xB                          ;# the tree's right edge is row B's
# a pin's y centre and its edge x (left or right edge of its instance), global
proc pin_y {inst p} { lassign $::PIN($::CELL($inst),$p) - x1 y1 x2 y2; return [expr {[lindex $::ORG($inst) 1]+($y1+$y2)/2.0}] }
proc pin_x {inst p} {
    lassign $::PIN($::CELL($inst),$p) - x1 y1 x2 y2
    set x0 [lindex $::ORG($inst) 0]
    return [expr {$x1 < 1e-9 ? $x0 : $x0+$::W($::CELL($inst))}]
}

# ---- drawing primitives of the routing
set TW  0.5    ;# channel track width (metal3)
set CW  0.4    ;# column width (metal4)
set SW  0.2    ;# stub extension width (metal3): the pins' own height
# a pin's metal3 stub extended sideways to x, with a via3 and its pads at x
proc stub_to {inst p x} {
    set y [pin_y $inst $p]
    mw::wire metal3 $::SW [pin_x $inst $p] $y $x $y
    mw::via via3 $x $y
    return $y
}
proc column {x y1 y2} { mw::wire metal4 $::CW $x $y1 $x $y2 }
# TopVia1 (Magic via5): a 0.62 um square region, which Magic cuts into one 0.42 um via with the
# 0.1 um metal5 border the rules ask (TV1.a, TV1.c); TopMetal1 (metal6) 1.64 um wide (TM1.a) covers
# it by 0.61 um (TV1.d asks 0.42)
set TMW 1.64
proc tv1 {x y} { mw::rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}] }
# a TopMetal1 column from a metal5 run inside a cell at (x, y) to a channel track at (x, yt): the
# track end is stacked up to TopMetal1 (via3, via4, TopVia1)
proc tm1_drop {x y yt} {
    tv1 $x $y
    mw::wire metal6 $::TMW $x $y $x $yt
    mw::via via3 $x $yt
    mw::via via4 $x $yt
    tv1 $x $yt
}
proc track {y x1 x2} {
    mw::wire metal3 $::TW $x1 $y $x2 $y
}
# channel track slots, bottom up (slot 2 left empty: it keeps the clock tracks apart from the data)
proc slot {i} { return [expr {$::PITCH+1.0+$i*1.0}] }
array set T {
    ck 0  ckn 1
    d2a 3  dn2a 4  dn2b 5  d2b 6
    q0 7  q0n 8  q2 9  q2n 10
}
# a pin of a slice to its channel track: its stub out to x, a metal4 column at x (up or down) to the
# track's slot, a via3 there; returns the track's y
proc pin_to_track {inst p x tr} {
    set y [stub_to $inst $p $x]
    set yt [slot $::T($tr)]
    column $x $y $yt
    mw::via via3 $x $yt
    return $yt
}

# ---- stage 1 -> stage 2 data. S1's outputs are picked up in DIV's first 5 um (no metal4 there)
set xS1 [pin_x S1 Q0]               ;# the S1|DIV boundary
set cQ1N [expr {$xS1+0.8}]; set cQ1 [expr {$xS1+1.6}]; set cQ0N [expr {$xS1+2.4}]; set cQ0 [expr {$xS1+3.2}]
foreach {p c tr} [list Q0 $cQ0 d2a Q0N $cQ0N dn2a Q1 $cQ1 d2b Q1N $cQ1N dn2b] {
    pin_to_track S1 $p $c $tr
    set X($tr,a) $c
}
# S2A's D/DN at row B's left edge: columns in the left margin
set cD [expr {$XL-1.0}]; set cDN [expr {$XL-1.8}]; set cCK [expr {$XL-2.6}]; set cCKN [expr {$XL-3.4}]
foreach {p c tr} [list D $cD d2a DN $cDN dn2a CK $cCK ck CKN $cCKN ckn] {
    pin_to_track S2A $p $c $tr
    set X($tr,b) $c
}
# S2B's D/DN: at the S2A|S2B boundary both cells draw metal4 and metal5 (S2A's Q1/Q1N jogs, a
# metal4 run at y 15.0 over its last 11.5 um, S2B's DN from 0.41 um on), so no column reaches the
# pins there. D and DN also run on metal5 inside S2B (its jumps over the bodies, y 16.7 and 15.0,
# from 2.1 to 134.1 um): TopMetal1 columns from the channel land on them 10 and 14 um into S2B.
set xAB [pin_x S2B D]
set cD2B [expr {$xAB+10.0}]; set cDN2B [expr {$xAB+14.0}]
foreach {p c tr} [list D $cD2B d2b DN $cDN2B dn2b] {
    set y [pin_y S2B $p]
    set yt [slot $T($tr)]
    tm1_drop $c $y $yt
    set X($tr,b) $c
}
# ---- the divider chain: DIV -> LS by abutment plus two jogs, LS -> row B's clock via the channel
set xDL [pin_x DIV Q]               ;# the DIV|LS boundary
# Q (y 20.1) down to LS's D (16.7) on a metal4 column 1.4 um into LS (its metal4 starts 2.7 um in)
set yq [stub_to DIV Q [expr {$xDL+1.4}]]
set yd [pin_y LS D]
column [expr {$xDL+1.4}] $yq $yd
mw::via via3 [expr {$xDL+1.4}] $yd
# QN (18.4): DIV already lands it on metal4, a pad 0.41..0.79 um short of its edge; LS lands DN
# (15.0) on metal4 0.41..0.79 um into LS: a metal4 column down from DIV's pad and a step right
# across the boundary onto LS's join them
set yqn [pin_y DIV QN]; set ydn [pin_y LS DN]
column [expr {$xDL-0.6}] $yqn $ydn
mw::wire metal4 0.38 [expr {$xDL-0.6}] $ydn [expr {$xDL+0.6}] $ydn
# LS's outputs leave at the end of row A
set xLS [pin_x LS Q]
set cLQ [expr {$xLS+0.8}]; set cLQN [expr {$xLS+1.6}]
foreach {p c tr} [list Q $cLQ ck QN $cLQN ckn] {
    pin_to_track LS $p $c $tr
    set X($tr,a) $c
}
# the tracks of the connections above
foreach tr {d2a dn2a d2b dn2b ck ckn} { track [slot $T($tr)] $X($tr,a) $X($tr,b) }

# ---- S2A's outputs to the tree's right edge. Q0/Q0N run on metal5 inside S2A (y 20.1 and 18.4,
# from 133.1 um to its edge): TopMetal1 columns land on them 21.4 and 17.4 um short of the edge.
# Q1/Q1N go down on metal4 in S2B's first 5 um, below its metal4 (which starts at y 14.8).
set cA0 [expr {$xAB-21.4}]; set cA0N [expr {$xAB-17.4}]
foreach {p c tr} [list Q0 $cA0 q0 Q0N $cA0N q0n] {
    set y [pin_y S2A $p]
    set yt [slot $T($tr)]
    tm1_drop $c $y $yt
    # the track ends at the tree's edge (its end cap included), where its port sits
    track $yt $c [expr {$WT-$::TW/2}]
}
set cA1 [expr {$xAB+4.0}]; set cA1N [expr {$xAB+4.8}]
foreach {p c tr} [list Q1 $cA1 q2 Q1N $cA1N q2n] {
    track [pin_to_track S2A $p $c $tr] $c [expr {$WT-$::TW/2}]
}

# ---- rails and bias: row A's run on over its empty end to the tree's right edge; both rows' rails
# and VBIAS tracks run on into the left margin, where straps join them
proc band {layer y1 y2 x1 x2} { mw::rect $layer $x1 $y1 $x2 $y2 }
foreach y0 [list 0.0 $YB] xr [list $xA $XL] xe [list $WT 0.0] {
    # the cells' bands: VEE metal1 0.2..1.4, VCC metal2 29.8..31.0, VBIAS metal3 3.0..3.2
    band metal1 [expr {$y0+0.2}] [expr {$y0+1.4}] 0.0 $XL
    band metal2 [expr {$y0+29.8}] [expr {$y0+31.0}] 0.0 $XL
    band metal3 [expr {$y0+3.0}] [expr {$y0+3.2}] 0.0 $XL
}
band metal1 0.2 1.4 $xA $WT
band metal2 29.8 31.0 $xA $WT
band metal3 3.0 3.2 $xA $WT
# straps at the left edge: VEE metal1 and VCC metal2 (x 0..1), VBIAS metal4 (x 1.6)
band metal1 0.2 [expr {$YB+1.4}] 0.0 1.0
band metal2 29.8 [expr {$YB+31.0}] 0.0 1.0
foreach y [list 3.1 [expr {$YB+3.1}]] { mw::via via3 1.6 $y }
column 1.6 3.1 [expr {$YB+3.1}]
# VEE also at the right end of row A's empty part, up to row B's VEE
band metal1 0.2 [expr {$YB+1.4}] [expr {$WT-1.0}] $WT

# ---- the tree's ports (port order = the CDL's .SUBCKT line)
proc port {layer x1 y1 x2 y2 name} {
    mw::rect $layer $x1 $y1 $x2 $y2
    mw::label $layer $x1 $y1 $x2 $y2 $name 1
}
# (the rails' ports on their left-margin part: the rails themselves are the bands above)
port metal2 0.0 29.8 $XL 31.0 VCC
port metal1 0.0 0.2 $XL 1.4 VEE
port metal3 0.0 3.0 0.3 3.2 VBIAS
foreach p {D DN CK CKN} {
    set y [pin_y S1 $p]
    mw::wire metal3 $SW 0.0 $y $XL $y
    port metal3 0.0 [expr {$y-0.1}] 0.3 [expr {$y+0.1}] $p
}
foreach {tr p} {q0 Q0 q0n Q0N} {
    set yt [slot $T($tr)]
    port metal3 [expr {$WT-0.3}] [expr {$yt-0.1}] $WT [expr {$yt+0.1}] $p
}
foreach {sp p} {Q0 Q1 Q0N Q1N} {
    set y [pin_y S2B $sp]
    port metal3 [expr {$WT-0.3}] [expr {$y-0.1}] $WT [expr {$y+0.1}] $p
}
foreach {tr p} {q2 Q2 q2n Q2N} {
    set yt [slot $T($tr)]
    port metal3 [expr {$WT-0.3}] [expr {$yt-0.1}] $WT [expr {$yt+0.1}] $p
}
foreach {sp p} {Q1 Q3 Q1N Q3N CK CKO CKN CKON} {
    set y [pin_y S2B $sp]
    port metal3 [expr {$WT-0.3}] [expr {$y-0.1}] $WT [expr {$y+0.1}] $p
}
mw::prop FIXED_BBOX "0 0 [mw::u $WT] [mw::u $HT]"
set dir [file join $cdir $cell]
file mkdir $dir
set f [file join $dir $cell.mag]
mw::write $f
# Magic gives each slice's bounding box (the use lines' "box"); the file is then written again by
# mw::write, not saved by Magic: Magic writes a cell at the coarsest grid its coordinates allow, and
# the tree's own shapes all lie on 0.01 um, so its save would drop "magscale 1 2" (every .mag of the
# library is in 0.005 um units, flow/check_slice.tcl). The timestamps are the slices' own (what Magic
# compares on reading) and, for the tree, the newest of them.
proc slice_boxes {cdir cell} {
    set kit [expr {[info exists ::env(ULX_KIT)] ? $::env(ULX_KIT) : [file join $::env(HOME) .cache ulvex sg13g2-magic]}]
    set stage [file join [file dirname $cdir] build draw_stage]
    set script [file join [file dirname $cdir] build draw_stage.tcl]
    file mkdir [file dirname $script]
    set fh [open $script w]
    puts $fh "source [list [file join [file dirname $cdir] flow magic_load.tcl]]"
    puts $fh "if {\[catch {ulx_load [list $cdir] $cell [list $stage]} e\]} { puts \"ERROR \$e\"; quit -noprompt }"
    puts $fh "snap internal"
    foreach {inst c} [concat $::rowA $::rowB] { puts $fh "select cell $inst; puts \"INSTBOX $inst \[box values\]\"" }
    puts $fh "quit -noprompt"
    close $fh
    set out [exec magic -dnull -noconsole -rcfile [file join $kit ihp-sg13g2.magicrc] $script 2>@1]
    file delete -force $stage $script
    if {[regexp -line {^ERROR (.*)$} $out -> e]} { error "Magic could not read $cell: $e" }
    set r {}
    foreach {- inst x1 y1 x2 y2} [regexp -all -line -inline {^INSTBOX (\S+) (\S+) (\S+) (\S+) (\S+)$} $out] {
        lassign $::ORG($inst) ox oy
        dict set r $inst [list [expr {$x1-$ox}] [expr {$y1-$oy}] [expr {$x2-$ox}] [expr {$y2-$oy}]]
    }
    return $r
}
proc mag_stamp {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp -line {^timestamp (\d+)$} $t -> ts]} { error "$f has no timestamp line" }
    return $ts
}
set boxes [slice_boxes $cdir $cell]
set newest 0
foreach {inst c} [concat $rowA $rowB] {
    if {![dict exists $boxes $inst]} { error "Magic gave no box for $inst" }
    set mw::usebox($inst) [dict get $boxes $inst]
    set mw::usestamp($inst) [mag_stamp [file join $cdir $c $c.mag]]
    set newest [expr {max($newest, $mw::usestamp($inst))}]
}
set mw::stamp $newest
mw::write $f
puts [format "%s: %.1f x %.1f um (%.0f um2); row A %.1f um, row B %.1f um, channel %.1f um" $cell $WT $HT [expr {$WT*$HT}] [expr {$xA-$XL}] [expr {$xB-$XL}] $CH]
