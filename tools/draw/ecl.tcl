# Hand placement of the ECL cells (coordinates in microns, chosen by hand; see docs/conventions.md).
# tclsh tools/draw/ecl.tcl  -> rewrites cells/ulx_ecl_latch/ulx_ecl_latch.mag and cells/ulx_ecl_div2/ulx_ecl_div2.mag
# (and generates the kit device cells with flow/gen_devices.tcl if one is missing).
#
# An ECL latch body is one row of six npn13G2 at the top (y3), the clock pair in the middle row (y2),
# the tail and the two follower sinks in the bottom row (y1) (local x, c0..c5 7.2 um apart):
#
#   y3:  QD1  QF2  QH1 | QD2  QH2  QF1       XN half | X half
#   y2:       RS2     QC1  QC2        RS1    (RS: the sinks' series rppd, above each sink)
#   y1:       QS2 RS2E    QT  RE  RS1E  QS1
#
# The collector nodes stay local: XN = QD1/QH1 collectors and the QF2 base, X = QD2/QH2 collectors
# and the QF1 base, each on a short metal3 track over its own half. The emitter nodes SD and SH run on
# metal4 over the row. The long runs (hold bases, outputs, and in the divider the cross connections)
# are the follower outputs, on four tracks below the row that alternate metal3/metal4: their mutual
# coupling was the largest single post-layout loss of the divider (see reports/ulx_ecl_div2.md).
source [file join [file dirname [file normalize [info script]]] body.tcl]

set EBODY_W [expr {8+5*$NPN_PITCH}]
# local x of the body to cell x (a mirrored body has its QF1 side on the left)
proc EX {dx} {
    upvar 1 ox ox mirror mirror
    return [expr {$mirror ? $ox+$::EBODY_W-$dx : $ox+$dx}]
}
set yX [expr {$y3+2.0}]        ;# X / XN collector track (metal3), just above the collector straps
# pad centre offset of the collector loads (rppd_pad of their length; the hand size l 0.89 um)
set RL_PAD 0.725
set yRS 15.4                   ;# centre of the sink series rppd (row 2, above the sink)
set yRSE_top [expr {$y1+1.3}]  ;# top pad of the sink degeneration rppd (its bottom pad clears the ring)

# One ECL latch body at x offset ox.
#   ckside: CK if this latch is transparent on CK high (QC1 base on CK)
#   tracks: dict D DN Q QN -> y of the track each role lands on (Q/QN: own follower outputs)
#   devs:   {npn rload rdegen l_degen rsink l_sink rsinke l_sinke}
# Returns a dict: for each role D DN Q QN the list of x where a stub lands on its track (via2),
# and xCK xCKN (clock-pair bases, landing on the clock tracks).
proc ecl_body {ox tag ckside devs tracks {mirror 0}} {
    global y1 y2 y3 y4 yVB yCK yCKN yX yRS yRSE_top WW TW H
    lassign $devs npn rl re lre rs lrs rse lrse
    set p $::NPN_PITCH
    for {set i 0} {$i < 6} {incr i} { set c($i) [expr {4+$i*$p}] }
    set yD [dict get $tracks D]; set yDN [dict get $tracks DN]
    set yQ [dict get $tracks Q]; set yQN [dict get $tracks QN]
    set cy [expr {$y3+1.135}]; set by [expr {$y3-1.135}]
    # --- top row: XN half (QD1 QF2 QH1), X half (QD2 QH2 QF1)
    foreach {i nm} {0 QD1 1 QF2 2 QH1 3 QD2 4 QH2 5 QF1} { npn $npn $tag$nm [EX $c($i)] $y3 }
    # collectors to the X/XN track
    foreach i {0 2 3 4} { stub_to_m3 [EX $c($i)] $cy $yX }
    # follower collectors straight up to the VCC rail
    foreach i {1 5} { strap_via [EX $c($i)] $cy [expr {$H-0.8}] }
    # follower bases: a metal2 jog at strap level to a column beside the device (on the side away
    # from the emitter exit, inside the X/XN span), up to the X track
    foreach {i d} {1 1.4 5 -1.4} {
        set x [EX $c($i)]; set xd [EX [expr {$c($i)+$d}]]
        mw::rect via1 [expr {$x-0.1}] [expr {$by-0.1}] [expr {$x+0.1}] [expr {$by+0.1}]
        mw::rect metal2 [expr {min($x,$xd)-0.15}] [expr {$by-0.2}] [expr {max($x,$xd)+0.15}] [expr {$by+0.105}]
        mw::wire metal2 $WW $xd [expr {$by-0.05}] $xd $yX
        mw::via via2 $xd $yX
    }
    mw::wire metal3 $TW [EX $c(0)] $yX [EX $c(2)] $yX
    mw::wire metal3 $TW [EX $c(3)] $yX [EX $c(5)] $yX
    # follower emitters leave sideways to a column, down to their tracks: QN (QF2) west into the
    # gap, Q (QF1) east over its own guard ring, at the end of the body
    set xeN [expr {$c(1)-$p/2}]; set xeQ [expr {$c(5)+2.0}]
    foreach {i xe y} [list 1 $xeN $yQN 5 $xeQ $yQ] {
        set e [expr {$xe < $c($i) ? -0.15 : 0.15}]
        mw::rect metal2 [EX $c($i)] [expr {$y3-0.15}] [EX [expr {$xe+$e}]] [expr {$y3+0.15}]
        mw::wire metal2 $WW [EX $xe] $y3 [EX $xe] $y; land [EX $xe] $y
    }
    # data and hold bases
    foreach {i y} [list 0 $yD 3 $yDN 2 $yQ 4 $yQN] { strap_via [EX $c($i)] $by $y; land [EX $c($i)] $y }
    # --- emitter nodes on metal3 over the top row, on two heights of the emitter plates:
    #     SD (QD1 c0 .. QD2 c3) 0.4 um above the row centre, SH (QH1 c2 .. QH2 c4) 0.4 um below
    set ySD [expr {$y3+0.4}]; set ySH [expr {$y3-0.4}]
    foreach i {0 3} { mw::via via2 [EX $c($i)] $ySD; mw::via via3 [EX $c($i)] $ySD }
    foreach i {2 4} { mw::via via2 [EX $c($i)] $ySH; mw::via via3 [EX $c($i)] $ySH }
    mw::wire metal4 $TW [EX $c(0)] $ySD [EX $c(3)] $ySD
    mw::wire metal4 $TW [EX $c(2)] $ySH [EX $c(4)] $ySH
    # --- clock pair in the gaps under them: QC1 (SD) between QH1 and QD2, QC2 (SH) between QD2 and QH2
    set xC1 [EX [expr {$c(2)+$p/2}]]; set xC2 [EX [expr {$c(3)+$p/2}]]
    npn $npn ${tag}QC1 $xC1 $y2
    npn $npn ${tag}QC2 $xC2 $y2
    set c2y [expr {$y2+1.135}]
    strap_via $xC1 $c2y $ySD; mw::via via2 $xC1 $ySD; mw::via via3 $xC1 $ySD
    strap_via $xC2 $c2y $ySH; mw::via via2 $xC2 $ySH; mw::via via3 $xC2 $ySH
    set b2 [expr {$y2-1.135}]
    if {$ckside eq "CK"} { set t1 $yCK; set t2 $yCKN } else { set t1 $yCKN; set t2 $yCK }
    stub_to_m3 $xC1 $b2 $t1
    stub_to_m3 $xC2 $b2 $t2
    # T: clock pair emitters to the tail collector
    mw::rect metal2 $xC1 [expr {$y2-0.3}] $xC2 [expr {$y2+0.3}]
    set xT [EX $c(3)]
    npn $npn ${tag}QT $xT $y1
    strap_via $xT [expr {$y1+1.135}] $y2
    stub_to_m3 $xT [expr {$y1-1.135}] $yVB
    set xRE [EX [expr {$c(3)+6}]]
    set yre [expr {$y1-[rppd_pad $lre]}]
    mw::use $re ${tag}RE $xRE $yre
    mw::rect metal2 $xT [expr {$y1-0.3}] [EX [expr {$c(3)+6.2}]] [expr {$y1+0.3}]
    mw::via via1 $xRE $y1 0.3
    mw::wire metal1 $WW $xRE [expr {$yre-[rppd_pad $lre]}] $xRE 1.0
    # --- follower sinks under the followers: QS (base VBIAS), RS in series with the collector, RSE to VEE
    foreach {i s dir yo} [list 1 2 1 $yQN 5 1 -1 $yQ] {
        set x [EX $c($i)]
        npn $npn ${tag}QS$s $x $y1
        stub_to_m3 $x [expr {$y1-1.135}] $yVB
        # series rppd above the sink: bottom pad to its collector, top pad to the follower output track
        mw::use $rs ${tag}RS$s $x $yRS
        set pb [expr {$yRS-[rppd_pad $lrs]}]; set pt [expr {$yRS+[rppd_pad $lrs]}]
        strap_via $x [expr {$y1+1.135}] $pb; mw::via via1 $x $pb 0.3
        mw::via via1 $x $pt 0.3; mw::wire metal2 $WW $x $pt $x $yo; land $x $yo
        # degeneration rppd beside the sink, its top pad level with the emitter exit
        set xe [EX [expr {$c($i)+$dir*5.0}]]
        set yc [expr {$yRSE_top-[rppd_pad $lrse]}]
        mw::use $rse ${tag}RS${s}E $xe $yc
        mw::rect metal2 $x [expr {$y1-0.3}] [EX [expr {$c($i)+$dir*5.15}]] [expr {$y1+0.3}]
        mw::wire metal2 $WW $xe $y1 $xe $yRSE_top
        mw::via via1 $xe $yRSE_top 0.3
        # the bottom pad sits 0.14 um above the VEE rail: tie it with metal1 of the pad's full width (M1.b)
        mw::rect metal1 [expr {$xe-0.98}] 1.0 [expr {$xe+0.98}] [expr {$yc-[rppd_pad $lrse]}]
    }
    # --- loads above the inner data pair: bottom pad to the X/XN track, top pad to VCC
    foreach {i nm} {2 RL2 3 RL1} {
        set x [EX $c($i)]
        mw::use $rl $tag$nm $x $y4
        set pb [expr {$y4-$::RL_PAD}]; set pt [expr {$y4+$::RL_PAD}]
        mw::via via1 $x $pb 0.3; mw::wire metal2 $WW $x $pb $x $yX
        mw::via via1 $x $pt 0.3; mw::wire metal2 $WW $x $pt $x [expr {$H-0.8}]
    }
    return [dict create D [list [EX $c(0)]] DN [list [EX $c(3)]] \
        Q [list [EX $c(2)] [EX $xeQ] [EX $c(5)]] QN [list [EX $c(4)] [EX $xeN] [EX $c(1)]] \
        xCK [expr {$ckside eq "CK" ? $xC1 : $xC2}] xCKN [expr {$ckside eq "CK" ? $xC2 : $xC1}]]
}

# A stub lands on a follower-output track: via2, and via3 too if the track is on metal4.
proc land {x y} {
    mw::via via2 $x $y
    if {[dict get $::TRACK_LAYER $y] eq "metal4"} { mw::via via3 $x $y }
}
# Track of a net through all its landing points (and to the cell edge if it is a pin; the pin
# itself is metal3: a metal4 track comes down through a via3 0.6 um before the edge).
proc net_track {y xs {pin ""} {W 0} {side ""}} {
    global TW
    set layer [expr {[dict exists $::TRACK_LAYER $y] ? [dict get $::TRACK_LAYER $y] : "metal3"}]
    set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
    if {$side eq "left"} {
        if {$layer eq "metal4"} { mw::via via3 0.6 $y; mw::wire metal3 $TW 0 $y 0.6 $y; set a 0.6 } else { set a 0 }
    }
    if {$side eq "right"} {
        set e [expr {$W-0.6}]
        if {$layer eq "metal4"} { mw::via via3 $e $y; mw::wire metal3 $TW $e $y $W $y; set b $e } else { set b $W }
    }
    mw::wire $layer $TW $a $y $b $y
    if {$side eq "left"} { pin metal3 0 [expr {$y-$TW/2}] 0.3 [expr {$y+$TW/2}] $pin }
    if {$side eq "right"} { pin metal3 [expr {$W-0.3}] [expr {$y-$TW/2}] $W [expr {$y+$TW/2}] $pin }
}

# kit device cells, generated by flow/gen_devices.tcl (only when one is missing: the .mag files are sources)
set devspecs {
    {ulx_npn_nx1 sg13g2::npn13g2 {nx 1 l 0.9 doports 1}}
    {ulx_rppd_w2_l0p89 sg13g2::rppd {w 2 l 0.89 guard 0 vias 0}}
    {ulx_rppd_w2_l0p5 sg13g2::rppd {w 2 l 0.5 guard 0 vias 0}}
    {ulx_rppd_w1_l4p2 sg13g2::rppd {w 1 l 4.2 guard 0 vias 0}}
    {ulx_rppd_w2_l1p28 sg13g2::rppd {w 2 l 1.28 guard 0 vias 0}}
}
set devs {ulx_npn_nx1 ulx_rppd_w2_l0p89 ulx_rppd_w2_l0p5 0.5 ulx_rppd_w1_l4p2 4.2 ulx_rppd_w2_l1p28 1.28}
proc gen_devices {dir} {
    set missing 0
    foreach s $::devspecs { if {![file exists [file join $dir [lindex $s 0].mag]]} { set missing 1 } }
    if {!$missing} return
    set kit [expr {[info exists ::env(ULX_KIT)] ? $::env(ULX_KIT) : [file join $::env(HOME) .cache ulvex sg13g2-magic]}]
    set ::env(ULX_OUT) $dir; set ::env(ULX_DEVICES) $::devspecs
    exec magic -dnull -noconsole -rcfile [file join $kit ihp-sg13g2.magicrc] \
        [file join $::root flow gen_devices.tcl] >@ stdout 2>@ stderr
}

# Follower-output tracks below the top row. They run side by side for most of the divider, and
# their coupling is what costs most speed: metal3 and metal4 alternate, 1.7 um apart (3.4 um on one layer).
set yT1 20.1; set yT2 18.4; set yT3 16.7; set yT4 15.0
set TRACK_LAYER [dict create $yT1 metal3 $yT2 metal4 $yT3 metal3 $yT4 metal4]

# Sourced as a library (tools/draw/ecl_demux.tcl sets ::ulx_draw_lib): the procs, tracks and device
# list above only, no cell is drawn.
if {[info exists ::ulx_draw_lib]} return

# --- ulx_ecl_latch ---
set d [file join $root cells ulx_ecl_latch]
gen_devices $d
mw::reset
set W [expr {ceil((1.0+4+5*$NPN_PITCH+3.45+0.21+0.56+0.18)/0.2-1e-6)*0.2}]
set p [ecl_body 1.0 "" CK $devs [dict create D $yT3 DN $yT4 Q $yT1 QN $yT2]]
frame $W
net_track $yT3 [dict get $p D] D $W left
net_track $yT4 [dict get $p DN] DN $W left
net_track $yCK [list [dict get $p xCK]] CK $W left
net_track $yCKN [list [dict get $p xCKN]] CKN $W left
net_track $yT1 [dict get $p Q] Q $W right
net_track $yT2 [dict get $p QN] QN $W right
mw::write [file join $d ulx_ecl_latch.mag]
mw::normalize $d ulx_ecl_latch

# --- ulx_ecl_div2: master (transparent on CK high) mirrored, so the two QD1 stand side by side ---
# Every cross connection is a follower output on its own track (Q, QN: the pins, on the upper two,
# nearest the base straps; MQ, MQN below; each metal layer carries two nets in quadrature):
#   MQ  (master QF1)  -> master QH1, slave QD1          MQN (master QF2) -> master QH2, slave QD2
#   QN  (slave QF2)   -> slave QH2, master QD1, pin     Q   (slave QF1)  -> slave QH1, master QD2, pin
mw::reset
set ox2 [expr {1.0+$EBODY_W-0.8}]
set W [expr {ceil(($ox2+4+5*$NPN_PITCH+3.45+0.21+0.56+0.18)/0.2-1e-6)*0.2}]
set m [ecl_body 1.0 M_ CK $devs [dict create D $yT2 DN $yT1 Q $yT3 QN $yT4] 1]
set s [ecl_body $ox2 S_ CKN $devs [dict create D $yT3 DN $yT4 Q $yT1 QN $yT2]]
frame $W
net_track $yCK [list [dict get $m xCK] [dict get $s xCK]] CK $W left
net_track $yCKN [list [dict get $m xCKN] [dict get $s xCKN]] CKN $W left
net_track $yT3 [concat [dict get $m Q] [dict get $s D]]
net_track $yT4 [concat [dict get $m QN] [dict get $s DN]]
net_track $yT1 [concat [dict get $s Q] [dict get $m DN]] Q $W right
net_track $yT2 [concat [dict get $s QN] [dict get $m D]] QN $W right
set d2 [file join $root cells ulx_ecl_div2]
foreach f [glob [file join $d *.mag]] {
    if {[file tail $f] ne "ulx_ecl_latch.mag"} { file copy -force $f $d2 }
}
mw::write [file join $d2 ulx_ecl_div2.mag]
mw::normalize $d2 ulx_ecl_div2
