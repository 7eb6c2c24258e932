# Hand placement of ulx_ecl_demux2, the paper's Fig. 3 1:2 DEMUX cell in ECL: five ulx_ecl_latch
# bodies in one slice row, every body unmirrored (data side on the left), 44 um apart.
# tclsh tools/draw/ecl_demux.tcl  -> rewrites cells/ulx_ecl_demux2/ulx_ecl_demux2.mag
#
#   L1 (transparent on CK high) -> L2 (CK low) -> L3 (CK high) -> Q0/Q0N   branch of three
#   L4 (transparent on CK low)  -> L5 (CK high)                -> Q1/Q1N   branch of two
# The same latch order and clock phases as ulx_cml_demux2 (tools/draw/demux.tcl): Q0 and Q1 change
# together after the rising CK edge.
#
# Every net between bodies is a follower output and lands on one of the body's two track pairs
# (ecl.tcl): A = yT1 (metal3) / yT2 (metal4), B = yT3 (metal3) / yT4 (metal4). A body's input and
# output pairs are on different pairs, so along the chain the nets alternate A and B:
#   B: D (edge..L1)   N23 (L2..L3)   D (..L4)   Q1 (L5.., out at y 13.3/12.5)
#   A: N12 (L1..L2)   Q0 (L3..)      N45 (L4..L5)   Q0 (..edge)
# The two nets that would cross bodies using the same pair (D from L1 to L4, Q0 from L3 to the right
# edge) jump over them on metal5 at the height of their own tracks; metal5 is otherwise unused, so
# the jumps cross nothing of the bodies.
set ::ulx_draw_lib 1
source [file join [file dirname [file normalize [info script]]] ecl.tcl]

# Collector loads longer than the ECL latch's (l 1.01 um, ~170 ohm, against 0.89): the cell's rate
# is set by the output swing staying above the stated 250 mV, and at hbt_wcs 125 C the latch's
# 0.89 um left 266 mV at low rate and 57.8 Gb/s. Measured on the extraction with the loads alone
# changed (l 0.89 / 1.01 / 1.1 / 1.2 um): hbt_typ 27 C 99.1 / 126.6 / 123.1 / 119.7 Gb/s, hbt_wcs
# 125 C 57.8 / 99.1 / 99.1 / 99.1 Gb/s; 1.01 um is the fastest at 27 C with the least follower Vce.
set rload_l 1.01
# the latch's load device is not placed here: replaced, so gen_devices neither wants nor writes it
lset devspecs [lsearch -index 0 $devspecs ulx_rppd_w2_l0p89] [list ulx_rppd_w2_l1p01 sg13g2::rppd [list w 2 l $rload_l guard 0 vias 0]]
lset devs 1 ulx_rppd_w2_l1p01
set RL_PAD [rppd_pad $rload_l]
set BODY_STEP $EBODY_W   ;# body pitch: the guard rings of neighbouring bodies keep 1.3 um apart

# From a track (metal3 or metal4, as TRACK_LAYER says) at (x, y) up to metal5.
proc up_to_m5 {x y} {
    if {[dict get $::TRACK_LAYER $y] eq "metal3"} { mw::via via3 $x $y }
    mw::via via4 $x $y
}
# A metal5 jump of a net from its track at x1 to its track at x2, both at height y.
proc jump_m5 {y x1 x2} {
    up_to_m5 $x1 $y; up_to_m5 $x2 $y
    mw::wire metal5 $::TW $x1 $y $x2 $y
}

set d [file join $root cells ulx_ecl_demux2]
file mkdir $d
gen_devices $d
mw::reset
set A {yT1 yT2}; set B {yT3 yT4}
# per body: clock phase, pair of its input, pair of its output
set plan {L1_ CK B A  L2_ CKN A B  L3_ CK B A  L4_ CKN B A  L5_ CK A B}
set ox 1.0
foreach {tag ck in out} $plan {
    lassign [set $in] i1 i2; lassign [set $out] o1 o2
    set tr [dict create D [set $i1] DN [set $i2] Q [set $o1] QN [set $o2]]
    set body($tag) [ecl_body $ox $tag $ck $devs $tr]
    set org($tag) $ox
    set ox [expr {$ox+$BODY_STEP}]
}
set W [expr {ceil(($org(L5_)+4+5*$NPN_PITCH+3.45+0.21+0.56+0.18)/0.2-1e-6)*0.2}]
frame $W
proc at {tag role} { return [dict get $::body($tag) $role] }

# clock tracks edge to edge (a through pin, as in ulx_cml_demux2), pins at the left edge
# (every body's clock stub lands on these tracks, so they need no landing list)
foreach {y name} [list $yCK CK $yCKN CKN] {
    mw::wire metal3 $TW 0 $y $W $y
    pin metal3 0 [expr {$y-$TW/2}] 0.3 [expr {$y+$TW/2}] $name
}
# D/DN: left edge to L1 on B, metal5 jump over L1..L3, B again at L4
set xjD1 2.0; set xjD2 [expr {$org(L4_)+1.2}]
net_track $yT3 [concat [at L1_ D] $xjD1] D $W left
net_track $yT4 [concat [at L1_ DN] $xjD1] DN $W left
net_track $yT3 [concat $xjD2 [at L4_ D]]
net_track $yT4 [concat $xjD2 [at L4_ DN]]
jump_m5 $yT3 $xjD1 $xjD2
jump_m5 $yT4 $xjD1 $xjD2
# the branch of three: N12 on A, N23 on B
net_track $yT1 [concat [at L1_ Q] [at L2_ D]]
net_track $yT2 [concat [at L1_ QN] [at L2_ DN]]
net_track $yT3 [concat [at L2_ Q] [at L3_ D]]
net_track $yT4 [concat [at L2_ QN] [at L3_ DN]]
# Q0: L3's outputs on A into the gap before L4, metal5 over L4..L5, down to metal3 pins at the right edge
set xjQ1 $org(L4_); set xjQ2 [expr {$W-1.0}]
net_track $yT1 [concat [at L3_ Q] $xjQ1]
net_track $yT2 [concat [at L3_ QN] $xjQ1]
jump_m5 $yT1 $xjQ1 $xjQ2
jump_m5 $yT2 $xjQ1 $xjQ2
foreach {y name} [list $yT1 Q0 $yT2 Q0N] {
    if {[dict get $TRACK_LAYER $y] eq "metal4"} { mw::via via3 $xjQ2 $y }
    mw::wire metal3 $TW $xjQ2 $y $W $y
    pin metal3 [expr {$W-0.3}] [expr {$y-$TW/2}] $W [expr {$y+$TW/2}] $name
}
# the branch of two: N45 on A, Q1 on B. Q1 must not leave at B's heights: those are the D/DN
# pins of every ECL cell's left edge, and a right-hand neighbour would join them. Near the edge each
# output goes up to metal5, down to its own height below B, and out on metal3.
net_track $yT1 [concat [at L4_ Q] [at L5_ D]]
net_track $yT2 [concat [at L4_ QN] [at L5_ DN]]
set yQ1 13.3; set yQ1N 12.5
foreach {y yp xd role name} [list $yT3 $yQ1 [expr {$W-1.6}] Q Q1  $yT4 $yQ1N [expr {$W-0.8}] QN Q1N] {
    net_track $y [concat [at L5_ $role] $xd]
    up_to_m5 $xd $y
    mw::wire metal5 $TW $xd $y $xd $yp
    mw::via via4 $xd $yp; mw::via via3 $xd $yp
    mw::wire metal3 $TW $xd $yp $W $yp
    pin metal3 [expr {$W-0.3}] [expr {$yp-$TW/2}] $W [expr {$yp+$TW/2}] $name
}

mw::write [file join $d ulx_ecl_demux2.mag]
mw::normalize $d ulx_ecl_demux2
puts "ulx_ecl_demux2: width $W um"
