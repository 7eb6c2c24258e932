# OpenROAD: floorplan, placement, rail/bias connection and routing of ulx_block.
# Run by `make block`:  openroad -exit -no_init block/pnr.tcl   with env
#   ULX_BLOCK_DIR  build/block (holds ulx_block.v and plan.tcl from block/gen_netlist.tcl)
#   ULX_LEFS       the library's cell LEFs (space separated)
#   PDK_ROOT
# Writes ULX_BLOCK_DIR/ulx_block.def, ulx_block.odb, route_drc.rpt, pnr.json.
#
# Floorplan choice: the cells are hand-placed analog slices (fixed 31.2 um pitch, rails and the VBIAS
# track edge to edge), so they are placed as blocks (CLASS BLOCK macros, FIRM) in rows of the slice
# pitch, not on a standard-cell site. One row per rail family: the CML row (VEE, VBIAS) at the bottom,
# the ECL row (VBIAS_ECL) above it mirrored (MX) so both rows' VCC rails meet in the middle; VEE joined by a strap.
# Between cells a routing channel; the rails and the VBIAS track are continued across the channels and
# to the block's left edge by special wires on the cells' own layers (VEE Metal1, VCC Metal2, VBIAS
# Metal3), so VBIAS reaches every cell on its own Metal3 track and is never a rail.
# Signals are routed by the global and detailed router on Metal2..Metal5.
source [file join [file dirname [file normalize [info script]]] pnr_params.tcl]

proc die {msg} { puts stderr "error: $msg"; exit 2 }
foreach v {ULX_BLOCK_DIR ULX_LEFS PDK_ROOT} { if {![info exists ::env($v)]} { die "pnr: $v not set" } }
set bdir $::env(ULX_BLOCK_DIR)
set techlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
foreach f [concat [list $techlef $bdir/ulx_block.v $bdir/plan.tcl] $::env(ULX_LEFS)] {
    if {![file exists $f]} { die "pnr: no $f" }
}
source $bdir/plan.tcl
set t0 [clock milliseconds]

read_lef $techlef
# the library's site, when it has one (rows of the slice pitch)
set site_lef [expr {[info exists ::env(ULX_SITE_LEF)] ? $::env(ULX_SITE_LEF) : ""}]
if {$site_lef ne ""} { read_lef $site_lef }
foreach l $::env(ULX_LEFS) { read_lef $l }
read_verilog $bdir/ulx_block.v
link_design ulx_block

set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
proc u {um} { return [expr {int(round($um * $::dbu))}] }
proc layer {name} {
    set l [$::tech findLayer $name]
    if {$l eq "NULL"} { die "pnr: the technology LEF has no layer $name" }
    return $l
}

# --- floorplan and placement (macros in rows) ---------------------------------------------------
set pitch $::pnr::pitch
set y [expr {$::pnr::margin_bottom}]
set rowinfo {}   ;# {fam y orient rails cells:{inst x w}}
set maxx 0
set ri 0
foreach row $plan_rows {
    lassign $row fam rails cells
    set orient [expr {$ri % 2 ? "MX" : "R0"}]
    set x $::pnr::margin_left
    set placed {}
    foreach c $cells {
        lassign $c iname master
        set inst [$block findInst $iname]
        if {$inst eq "NULL"} { die "pnr: no instance $iname in the netlist" }
        set m [$inst getMaster]
        set w [expr {[$m getWidth] / double($dbu)}]
        set h [expr {[$m getHeight] / double($dbu)}]
        if {abs($h - $pitch) > 1e-6} { die "pnr: $master is $h um tall, not the slice pitch $pitch um" }
        $inst setOrient $orient
        $inst setLocation [u $x] [u $y]
        $inst setPlacementStatus FIRM
        lappend placed [list $iname $x $w]
        set x [expr {$x + $w + $::pnr::channel}]
    }
    set x [expr {$x - $::pnr::channel}]
    if {$x > $maxx} { set maxx $x }
    # a row of the library's site under the cells (when the LEFs define one)
    set site [[$block findInst [lindex $cells 0 0]] getMaster]
    set site [$site getSite]
    if {$site ne "NULL"} {
        set sw [expr {[$site getWidth] / double($dbu)}]
        set n [expr {int(round(($x - $::pnr::margin_left) / $sw))}]
        odb::dbRow_create $block ulx_row_$fam $site [u $::pnr::margin_left] [u $y] $orient HORIZONTAL $n [$site getWidth]
        puts "pnr: row ulx_row_$fam: $n sites [$site getName] at y [format %.2f $y] ($orient)"
    }
    lappend rowinfo [list $fam $y $orient $rails $placed]
    set y [expr {$y + $pitch}]
    incr ri
}
set diew [expr {$maxx + $::pnr::margin_right}]
set dieh [expr {$y + $::pnr::margin_top}]
# snap the outline to the Metal2/Metal4 pitch grid
set diew [expr {ceil($diew / 0.48) * 0.48}]
set dieh [expr {ceil($dieh / 0.42) * 0.42}]
$block setDieArea [odb::new_Rect 0 0 [u $diew] [u $dieh]]
puts "pnr: die [format %.2f $diew] x [format %.2f $dieh] um, [llength $plan_rows] row(s)"

# --- rails and the bias track across the channels -----------------------------------------------
# Row-local bands (docs/conventions.md, flow/slice.tcl): VEE Metal1, VCC Metal2, VBIAS Metal3.
proc band {y orient lo hi} {
    if {$orient eq "MX"} { return [list [expr {$y + $::pnr::pitch - $hi}] [expr {$y + $::pnr::pitch - $lo}]] }
    return [list [expr {$y + $lo}] [expr {$y + $hi}]]
}
set swires {}
proc sbox {netname lay x1 y1 x2 y2} {
    global block swires
    set net [$block findNet $netname]
    if {$net eq "NULL"} { die "pnr: no net $netname" }
    if {![dict exists $swires $netname]} { dict set swires $netname [odb::dbSWire_create $net ROUTED] }
    odb::dbSBox_create [dict get $swires $netname] [layer $lay] [u $x1] [u $y1] [u $x2] [u $y2] STRIPE
}
proc bpin {netname lay x1 y1 x2 y2} {
    global block
    set bt [$block findBTerm $netname]
    if {$bt eq "NULL"} { die "pnr: no block port $netname" }
    set bp [odb::dbBPin_create $bt]
    odb::dbBox_create $bp [layer $lay] [u $x1] [u $y1] [u $x2] [u $y2]
    $bp setPlacementStatus FIRM
}
set power_nets {}
foreach r $rowinfo {
    lassign $r fam y orient rails placed
    lassign $rails - vee - vbias
    set bands [list $vee Metal1 $::pnr::vee_band VCC Metal2 $::pnr::vcc_band $vbias Metal3 $::pnr::vbias_band]
    # spans between cells: from the die's left edge to the first cell, then each channel
    set spans {}
    set prev 0.0
    foreach p $placed { lassign $p - x w; lappend spans [list $prev $x]; set prev [expr {$x + $w}] }
    foreach {net lay b} $bands {
        lassign [band $y $orient {*}$b] y1 y2
        foreach s $spans { lassign $s x1 x2; sbox $net $lay $x1 $y1 $x2 $y2 }
        lappend power_nets $net
    }
}
set power_nets [lsort -unique $power_nets]
# The block's rail/bias ports at its left edge. The VCC rails of two rows (R0 below, MX above) are
# 0.4 um apart at the row boundary: a Metal2 strap over the left margin joins them into one VCC.
set vccys {}
foreach r $rowinfo { lassign $r fam y orient; lappend vccys {*}[band $y $orient {*}$::pnr::vcc_band] }
set vlo [tcl::mathfunc::min {*}$vccys]; set vhi [tcl::mathfunc::max {*}$vccys]
if {[llength $rowinfo] > 1} { sbox VCC Metal2 0 $vlo $::pnr::margin_left $vhi }
# Rows that share a rail net (VEE: one substrate, one VEE for both families) are joined by a Metal1
# strap over the left margin, from the lowest to the highest of their VEE bands.
set veeys {}
foreach r $rowinfo { lassign $r fam y orient rails; if {[lindex $rails 1] eq "VEE"} { lappend veeys {*}[band $y $orient {*}$::pnr::vee_band] } }
if {[llength $veeys] > 2} { sbox VEE Metal1 0 [tcl::mathfunc::min {*}$veeys] 2.0 [tcl::mathfunc::max {*}$veeys] }
set done {}
foreach r $rowinfo {
    lassign $r fam y orient rails
    lassign $rails - vee - vbias
    foreach {net lay b} [list $vee Metal1 $::pnr::vee_band VCC Metal2 $::pnr::vcc_band $vbias Metal3 $::pnr::vbias_band] {
        if {$net in $done} continue
        lappend done $net
        lassign [band $y $orient {*}$b] y1 y2
        bpin $net $lay 0 $y1 [expr {$::pnr::pin_depth}] $y2
    }
}
foreach n $power_nets {
    set net [$block findNet $n]
    $net setSpecial
    switch -glob $n { VCC { $net setSigType POWER } VEE* { $net setSigType GROUND } default { $net setSigType ANALOG } }
    [$block findBTerm $n] setSpecial
    [$block findBTerm $n] setSigType [$net getSigType]
}
set t_fp [clock milliseconds]

# --- signal pins and routing --------------------------------------------------------------------
make_tracks
# block signal pins on the top, bottom and right edges (the left edge carries the rails)
place_pins -hor_layers Metal3 -ver_layers Metal4 -exclude left:* -min_distance 2
set_routing_layers -signal Metal2-Metal5
global_route -verbose
set t_gr [clock milliseconds]
detailed_route -output_drc $bdir/route_drc.rpt -droute_end_iter 64 -verbose 0
set t_dr [clock milliseconds]

# --- parasitics of the routed signal nets (OpenRCX, the kit's rules as LibreLane uses them) ---------
set rcx [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]
if {![file exists $rcx]} { die "pnr: no OpenRCX rules $rcx" }
define_process_corner -ext_model_index 0 nom
extract_parasitics -ext_model_file $rcx
write_spef $bdir/ulx_block.spef
if {![file exists $bdir/ulx_block.spef] || [file size $bdir/ulx_block.spef] == 0} { die "pnr: OpenRCX wrote no SPEF $bdir/ulx_block.spef" }
set t_rcx [clock milliseconds]

# --- figures -------------------------------------------------------------------------------------
# The router's violations: its own count, and its report (one "violation type:" entry each; written
# empty when there are none). A missing report, or one that does not hold the router's count, is no
# proof of zero.
set ndrv [detailed_route_num_drvs]
if {![string is integer -strict $ndrv]} { die "pnr: the detailed router gave no violation count ('$ndrv')" }
if {![file exists $bdir/route_drc.rpt]} { die "pnr: the detailed router wrote no DRC report $bdir/route_drc.rpt" }
set fh [open $bdir/route_drc.rpt]; set nviol [regexp -all -line {^\s*violation type:} [read $fh]]; close $fh
if {$nviol != $ndrv} { die "pnr: $bdir/route_drc.rpt lists $nviol violations, the detailed router counted $ndrv" }
set nets 0
set signal {}
set unrouted {}
foreach net [$block getNets] {
    if {[$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    incr nets
    lappend signal [$net getName]
    if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}
# detailed-route wire length of every signal net (um): one "drt:" line per net, each net once
report_wire_length -net * -detailed_route -file $bdir/wirelength.rpt
set wl 0
set measured {}
set fh [open $bdir/wirelength.rpt]
foreach l [split [read $fh] \n] {
    if {[regexp {^drt:\s+(\S+)\s+([0-9.eE+-]+)\s+\d+\s*$} $l -> n v] && [string is double -strict $v]} {
        set wl [expr {$wl + $v}]
        lappend measured $n
    } elseif {[string trim $l] ne "" && ![regexp {^tool\s+net\s+total_wl} $l]} {
        die "pnr: $bdir/wirelength.rpt: a line it cannot parse: '$l'"
    }
}
close $fh
foreach n $signal {
    if {[lsearch -exact $measured $n] < 0 && [lsearch -exact $unrouted $n] < 0} { die "pnr: $bdir/wirelength.rpt has no length for net $n" }
}
set cellarea 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set cellarea [expr {$cellarea + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
}
set diearea [expr {$diew * $dieh}]
write_def $bdir/ulx_block.def
write_db $bdir/ulx_block.odb
set fh [open $bdir/pnr.json w]
puts $fh [format {{"die_w_um": %.3f, "die_h_um": %.3f, "area_um2": %.2f, "cell_area_um2": %.2f, "utilisation": %.4f, "wirelength_um": %.2f, "signal_nets": %d, "unrouted": %d, "router_drc": %d, "instances": %d, "seconds_floorplan": %.2f, "seconds_groute": %.2f, "seconds_droute": %.2f, "seconds_rcx": %.2f}} \
    $diew $dieh $diearea $cellarea [expr {$cellarea / $diearea}] $wl $nets [llength $unrouted] $nviol \
    [llength [$block getInsts]] [expr {($t_fp-$t0)/1000.0}] [expr {($t_gr-$t_fp)/1000.0}] [expr {($t_dr-$t_gr)/1000.0}] [expr {($t_rcx-$t_dr)/1000.0}]]
close $fh
puts "pnr: router DRC violations $nviol, unrouted nets [llength $unrouted] [join $unrouted { }], wirelength [format %.1f $wl] um"
if {$nviol > 0 || [llength $unrouted]} { puts stderr "ROUTE FAIL: $nviol router DRC violations, [llength $unrouted] unrouted nets"; exit 1 }
puts "ROUTE PASS: 0 router DRC violations"
