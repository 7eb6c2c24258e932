# Hand placement of the CML cells (coordinates in microns, chosen by hand; see docs/conventions.md).
# tclsh tools/draw/cml.tcl  -> rewrites cells/ulx_cml_latch/ulx_cml_latch.mag and cells/ulx_cml_div2/ulx_cml_div2.mag
source [file join [file dirname [file normalize [info script]]] body.tcl]

set devs {ulx_npn_nx1 ulx_rppd_w2_l0p89 ulx_rppd_w2_l2p05 2.05}

# Sourced as a library (tools/draw/demux.tcl sets ::ulx_draw_lib): the procs and the row/track
# numbers above only, no cell is drawn.
if {[info exists ::ulx_draw_lib]} return

# --- ulx_cml_latch ---
mw::reset
set W [expr {ceil((1.0+4+3*$NPN_PITCH+3.45+0.21+0.56+0.18)/0.2-1e-6)*0.2}]
set p [latch_body 1.0 "" CK $devs]
frame $W
# inputs from the left edge, outputs to the right edge, all on metal3
mw::wire metal3 $TW 0 $yA [dict get $p xD1] $yA;  pin metal3 0 [expr {$yA-$TW/2}] 0.3 [expr {$yA+$TW/2}] D
mw::wire metal3 $TW 0 $yB [dict get $p xD2] $yB;  pin metal3 0 [expr {$yB-$TW/2}] 0.3 [expr {$yB+$TW/2}] DN
mw::wire metal3 $TW 0 $yCK [dict get $p xC1] $yCK;   pin metal3 0 [expr {$yCK-$TW/2}] 0.3 [expr {$yCK+$TW/2}] CK
mw::wire metal3 $TW 0 $yCKN [dict get $p xC2] $yCKN; pin metal3 0 [expr {$yCKN-$TW/2}] 0.3 [expr {$yCKN+$TW/2}] CKN
mw::wire metal3 $TW [dict get $p xq] $yQ $W $yQ;    pin metal3 [expr {$W-0.3}] [expr {$yQ-$TW/2}] $W [expr {$yQ+$TW/2}] Q
mw::wire metal3 $TW [dict get $p xqn] $yQN $W $yQN; pin metal3 [expr {$W-0.3}] [expr {$yQN-$TW/2}] $W [expr {$yQN+$TW/2}] QN
mw::write [file join $root cells ulx_cml_latch ulx_cml_latch.mag]
mw::normalize [file join $root cells ulx_cml_latch] ulx_cml_latch

# --- ulx_cml_div2: master (transparent on CK high) mirrored, so its data side faces the slave's ---
# The four cross connections (master Q/QN -> slave D/DN, slave QN/Q -> master D/DN, the inversion
# that divides) then stay in the middle of the cell instead of running its whole width.
mw::reset
set W [expr {ceil((1.0+$BODY_W+4+3*$NPN_PITCH+3.45+0.21+0.56+0.18)/0.2-1e-6)*0.2}]
set m [latch_body 1.0 M_ CK $devs 1]
set s [latch_body [expr {1.0+$BODY_W}] S_ CKN $devs]
frame $W
# clock tracks from the left edge past the last clock-pair base
set xck [expr {max([dict get $s xC1],[dict get $s xC2])}]
mw::wire metal3 $TW 0 $yCK $xck $yCK;   pin metal3 0 [expr {$yCK-$TW/2}] 0.3 [expr {$yCK+$TW/2}] CK
mw::wire metal3 $TW 0 $yCKN $xck $yCKN; pin metal3 0 [expr {$yCKN-$TW/2}] 0.3 [expr {$yCKN+$TW/2}] CKN
set mD1 [dict get $m xD1]; set mD2 [dict get $m xD2]; set sD1 [dict get $s xD1]; set sD2 [dict get $s xD2]
# master Q -> slave D: metal3 on the Q track, a metal2 drop in the gap, metal3 on the D track
set xa [expr {$mD1+4.5}]
mw::wire metal3 $TW $mD2 $yQ $xa $yQ; mw::via via2 $xa $yQ
mw::wire metal2 $WW $xa $yQ $xa $yA;  mw::via via2 $xa $yA
mw::wire metal3 $TW $xa $yA $sD1 $yA
# slave QN -> master D: the same, one track to the left
set xc [expr {$mD1+3.3}]
mw::wire metal3 $TW $sD1 $yQN $xc $yQN; mw::via via2 $xc $yQN
mw::wire metal2 $WW $xc $yQN $xc $yA;   mw::via via2 $xc $yA
mw::wire metal3 $TW $xc $yA $mD1 $yA
# master QN -> slave DN on metal4
set xb1 [expr {$mD1-1.2}]; set xb2 [expr {$sD2-2.4}]
mw::via via3 $xb1 $yQN; mw::wire metal4 $TW $xb1 $yQN $xb2 $yQN
mw::wire metal4 $TW $xb2 $yQN $xb2 $yB; mw::via via3 $xb2 $yB
mw::wire metal3 $TW $xb2 $yB $sD2 $yB
# slave Q -> master DN on metal4, under the other one
set xd1 [expr {$sD2+1.4}]; set xd2 [expr {$mD2+2.4}]; set yd [expr {$yB-1.0}]
mw::via via3 $xd1 $yQ; mw::wire metal4 $TW $xd1 $yQ $xd1 $yd
mw::wire metal4 $TW $xd1 $yd $xd2 $yd; mw::wire metal4 $TW $xd2 $yd $xd2 $yB; mw::via via3 $xd2 $yB
mw::wire metal3 $TW $xd2 $yB $mD2 $yB
# outputs: the slave's output tracks to the right edge
mw::wire metal3 $TW [dict get $s xq] $yQ $W $yQ;    pin metal3 [expr {$W-0.3}] [expr {$yQ-$TW/2}] $W [expr {$yQ+$TW/2}] Q
mw::wire metal3 $TW [dict get $s xqn] $yQN $W $yQN; pin metal3 [expr {$W-0.3}] [expr {$yQN-$TW/2}] $W [expr {$yQN+$TW/2}] QN
set d [file join $root cells ulx_cml_div2]
foreach f [glob [file join $root cells ulx_cml_latch *.mag]] {
    if {[file tail $f] ne "ulx_cml_latch.mag"} { file copy -force $f $d }
}
mw::write [file join $d ulx_cml_div2.mag]
mw::normalize $d ulx_cml_div2
