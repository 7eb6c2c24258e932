# Hand placement of the 1:2 DEMUX cells (the paper's Fig. 3): five latch bodies in one slice row.
# tclsh tools/draw/demux.tcl  -> rewrites cells/ulx_cml_demux2/ulx_cml_demux2.mag
#
# Order, left to right, every body unmirrored (data side on the left):
#   L1 (transparent on CK high) -> L2 (CK low) -> L3 (CK high) -> Q0/Q0N   branch of three
#   L4 (transparent on CK low)  -> L5 (CK high)                -> Q1/Q1N   branch of two
# L1 samples D at the falling CK edge, L4 at the rising one; L3 and L5 are both transparent on
# CK high, so Q0 and Q1 change together after the rising edge: at rising edge 2m (bit time UI,
# clock period 2 UI) Q1 = bit 2m, Q0 = bit 2m-1.
# Neighbours in a branch are joined in the gap between their bodies (the Q track down to the next
# D track on a metal2 drop, as in ulx_cml_div2). The two long runs are on metal4, which the bodies
# leave free: D/DN from the left edge over L1..L3 to L4, and Q0/Q0N from L3 over L4..L5 to the
# right edge. Clock tracks CK/CKN (metal3) run edge to edge through all five bodies.
#
# The latch body is a parameter (demux2 proc below): a command prefix called as
#   {*}$body <ox> <tag> <CK|CKN>
# that draws one latch with its left edge at ox and returns a dict with at least xD1 xD2 (where the
# D and DN tracks end at its data pair), xq xqn (a point on its Q and QN tracks); optional keys
# w (body width, default BODY_W), wlast (the width it needs as the last body, up to the cell edge;
# default the CML body's) and yA yB yQ yQN (its D, DN, Q, QN track heights, default the CML body's).
# The links use the 3 um next to each body's right boundary (x from w-2.4 to w+0.6) on metal2,
# metal3 and metal4: a body must keep that strip free on those metals, as the CML body does.
# ulx_ecl_demux2 is drawn by tools/draw/ecl_demux.tcl: the ECL body routes its nets on shared track pairs, not this proc's links.
set ::ulx_draw_lib 1
source [file join [file dirname [file normalize [info script]]] cml.tcl]

# metal4 heights of the long runs (free of metal3 tracks between the rows' tracks)
set yDm  14.0 ;# D  run, over L1..L3 (between the clock tracks and the DN track)
set yDNm 15.4 ;# DN run
set yQ0m  21.4 ;# Q0  run, over L4..L5 (between the D track and the Q track)
set yQ0Nm 22.8 ;# Q0N run

proc demux2 {cell body devfrom} {
    global root TW WW yCK yCKN yDm yDNm yQ0m yQ0Nm
    mw::reset
    set ox 1.0
    set P {}
    foreach {tag ck} {L1_ CK L2_ CKN L3_ CK L4_ CKN L5_ CK} {
        set p [{*}$body $ox $tag $ck]
        foreach k {yA yB yQ yQN} { if {![dict exists $p $k]} { dict set p $k [set ::$k] } }
        if {![dict exists $p w]} { dict set p w $::BODY_W }
        dict set p ox $ox
        lappend P $p
        set ox [expr {$ox + [dict get $p w]}]
    }
    lassign $P l1 l2 l3 l4 l5
    # width: the last body needs only its right-hand guard rings and the ring margin (as the latch)
    set wl [expr {[dict exists $l5 wlast] ? [dict get $l5 wlast] : 4+3*$::NPN_PITCH+3.45+0.21+0.56+0.18}]
    set W [expr {ceil(([dict get $l5 ox]+$wl)/0.2-1e-6)*0.2}]
    frame $W
    # a Q -> D link through the gap right of body a (as ulx_cml_div2): Q track to x1, metal2 drop to
    # the D track, D track to b's data pair; QN likewise one step right, to DN
    proc link {a b} {
        global TW WW
        set g [expr {[dict get $a ox]+[dict get $a w]}]
        set x1 [expr {$g-2.0}]; set x2 [expr {$g-0.8}]
        foreach {x q d xs xd} [list $x1 yQ yA xq xD1 $x2 yQN yB xqn xD2] {
            set yq [dict get $a $q]; set yd [dict get $b $d]
            mw::wire metal3 $TW [dict get $a $xs] $yq $x $yq; mw::via via2 $x $yq
            mw::wire metal2 $WW $x $yq $x $yd;                 mw::via via2 $x $yd
            mw::wire metal3 $TW $x $yd [dict get $b $xd] $yd
        }
    }
    link $l1 $l2; link $l2 $l3; link $l4 $l5
    # clock tracks edge to edge
    mw::wire metal3 $TW 0 $yCK $W $yCK;   pin metal3 0 [expr {$yCK-$TW/2}] 0.3 [expr {$yCK+$TW/2}] CK
    mw::wire metal3 $TW 0 $yCKN $W $yCKN; pin metal3 0 [expr {$yCKN-$TW/2}] 0.3 [expr {$yCKN+$TW/2}] CKN
    # D/DN: left edge (metal3, on L1's tracks) to L1, and on metal4 over L1..L3 to L4
    set yA [dict get $l1 yA]; set yB [dict get $l1 yB]
    mw::wire metal3 $TW 0 $yA [dict get $l1 xD1] $yA; pin metal3 0 [expr {$yA-$TW/2}] 0.3 [expr {$yA+$TW/2}] D
    mw::wire metal3 $TW 0 $yB [dict get $l1 xD2] $yB; pin metal3 0 [expr {$yB-$TW/2}] 0.3 [expr {$yB+$TW/2}] DN
    set g [expr {[dict get $l3 ox]+[dict get $l3 w]}]
    set xg3 [expr {$g+0.6}]; set xg4 [expr {$g-0.4}]
    foreach {x0 y0 ym xg yt xd} [list 0.8 $yA $yDm $xg3 [dict get $l4 yA] xD1  1.6 $yB $yDNm $xg4 [dict get $l4 yB] xD2] {
        mw::via via3 $x0 $y0
        mw::wire metal4 $TW $x0 $y0 $x0 $ym
        mw::wire metal4 $TW $x0 $ym $xg $ym
        mw::wire metal4 $TW $xg $ym $xg $yt; mw::via via3 $xg $yt
        mw::wire metal3 $TW $xg $yt [dict get $l4 $xd] $yt
    }
    # Q0/Q0N: L3's output tracks into the gap, metal4 over L4..L5, metal3 pins at the right edge
    set xg1 [expr {$g-2.4}]; set xg2 [expr {$g-1.4}]
    foreach {xs q xg ym xr name} [list xq yQ $xg1 $yQ0m [expr {$W-1.6}] Q0  xqn yQN $xg2 $yQ0Nm [expr {$W-0.8}] Q0N] {
        set yq [dict get $l3 $q]
        mw::wire metal3 $TW [dict get $l3 $xs] $yq $xg $yq; mw::via via3 $xg $yq
        mw::wire metal4 $TW $xg $yq $xg $ym
        mw::wire metal4 $TW $xg $ym $xr $ym; mw::via via3 $xr $ym
        mw::wire metal3 $TW $xr $ym $W $ym
        pin metal3 [expr {$W-0.3}] [expr {$ym-$TW/2}] $W [expr {$ym+$TW/2}] $name
    }
    # Q1/Q1N: L5's output tracks to the right edge
    foreach {xs q name} {xq yQ Q1 xqn yQN Q1N} {
        set y [dict get $l5 $q]
        mw::wire metal3 $TW [dict get $l5 $xs] $y $W $y
        pin metal3 [expr {$W-0.3}] [expr {$y-$TW/2}] $W [expr {$y+$TW/2}] $name
    }
    set d [file join $root cells $cell]
    file mkdir $d
    foreach f [glob [file join $root cells $devfrom *.mag]] {
        if {[file tail $f] ne "$devfrom.mag"} { file copy -force $f $d }
    }
    mw::write [file join $d $cell.mag]
    mw::normalize $d $cell
    puts "$cell: width $W um"
}

# --- ulx_cml_demux2: five ulx_cml_latch bodies ---
proc latch_body_cml {devs ox tag ck} { return [latch_body $ox $tag $ck $devs] }
demux2 ulx_cml_demux2 [list latch_body_cml $devs] ulx_cml_latch
