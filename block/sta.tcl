# OpenSTA: the library's Liberty and the block's Verilog; the critical path with the cells' own arcs.
# Run by block/run.tcl:  sta -no_init -no_splash -exit block/sta.tcl   with env
#   ULX_BLOCK_DIR  build/block (ulx_block.v, ulx_block.sdc)
#   ULX_LIBS       the library's Liberty files (lib/*.lib)
# Two corners: hbt_typ 27 C and hbt_wcs 125 C (the worst the cells are checked at).
# Writes sta.rpt (full paths) and sta.json (into ULX_STA_OUT, default ULX_BLOCK_DIR); exits 1 when a cell has no Liberty cell, an output pin of
# an instance has no timing arc into it, a clock or constraint is missing, or a path has negative slack.
set bdir $::env(ULX_BLOCK_DIR)
set all_libs $::env(ULX_LIBS)
set odir [expr {[info exists ::env(ULX_STA_OUT)] ? $::env(ULX_STA_OUT) : $bdir}]
proc fail {msg} { puts "STA FAIL: $msg"; exit 1 }

set corners {typ_27C hbt_typ_27C wcs_125C hbt_wcs_125C}
set names {}
foreach {c pat} $corners {
    set l [lsearch -all -inline -glob $all_libs *${pat}*.lib]
    if {$l eq ""} { fail "no Liberty file for corner $pat among: $all_libs" }
    dict set libs $c $l
    lappend names $c
}
define_corners {*}$names
foreach c $names { foreach l [dict get $libs $c] { read_liberty -corner $c $l } }
read_verilog $bdir/ulx_block.v
if {[catch {link_design ulx_block} err]} { fail "link: $err" }
read_sdc $bdir/ulx_block.sdc
# the routed wires' parasitics (OpenRCX in block/pnr.tcl), on every corner
if {[file exists $bdir/ulx_block.spef]} {
    foreach c $names { read_spef -corner $c $bdir/ulx_block.spef }
    set parasitics "routed (ulx_block.spef)"
} else {
    set parasitics "none (no ulx_block.spef)"
}
puts "STA parasitics: $parasitics"

# every instance is a Liberty cell, and every output pin has the cell's own arcs into it
set missing {}
foreach inst [get_cells *] {
    set lc [get_lib_cells -quiet [get_property $inst ref_name]]
    if {$lc eq ""} { lappend missing "[get_full_name $inst]: no Liberty cell [get_property $inst ref_name]"; continue }
    foreach pin [get_pins -of_objects $inst] {
        if {[get_property $pin direction] ne "output"} continue
        set edges [get_timing_edges -to $pin]
        if {[llength $edges] == 0} { lappend missing "[get_full_name $pin]: no timing arc" }
    }
}
if {[llength $missing]} { fail "missing arcs: [join $missing {; }]" }

set out [open $odir/sta.rpt w]
puts $out "# OpenSTA [sta::version]: ulx_block, Liberty [join $all_libs { }]"
close $out
# constraint sanity: unclocked registers, unconstrained endpoints, loops, generated clocks
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks
set json "\{"
# Every endpoint's worst path; the critical path is the one with the least slack among paths that
# pass through a cell arc (a latch input fed straight from a port with zero input delay is reported
# as such, but its path has no cell in it); the longest path (largest arrival) is reported too.
proc path_info {p} {
    set pts [get_property $p points]
    set through {}
    foreach pt $pts { lappend through [get_full_name [get_property $pt pin]] }
    set arr [get_property [lindex $pts end] arrival]
    # an instance output pin on the path: the arc into it is the cell's own (clock->Q or D->Q)
    set ncell 0
    set cellout ""
    foreach pt $pts {
        set pin [get_property $pt pin]
        if {[string first / [get_full_name $pin]] >= 0 && [get_property $pin direction] eq "output"} {
            incr ncell
            if {$cellout eq ""} { set cellout [get_full_name $pin] }
        }
    }
    return [list slack [get_property $p slack] arrival $arr sp [get_full_name [get_property $p startpoint]] \
        ep [get_full_name [get_property $p endpoint]] through $through cellpins $ncell cellout $cellout]
}
foreach c $names {
    set paths [find_timing_paths -corner $c -path_delay max -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint]
    if {![llength $paths]} { fail "corner $c: no constrained path" }
    set crit ""; set long ""
    set infos [lmap p $paths {path_info $p}]
    foreach i $infos {
        if {[dict get $i slack] < 0} { set neg "$c slack [format %.2f [dict get $i slack]] ps at [dict get $i ep]" }
        if {[dict get $i cellpins] < 1} continue
        if {$crit eq "" || [dict get $i slack] < [dict get $crit slack]} { set crit $i }
        if {$long eq "" || [dict get $i arrival] > [dict get $long arrival]} { set long $i }
    }
    unset paths
    if {$crit eq ""} { fail "corner $c: no path through a cell arc" }
    foreach {what i} [list critical $crit longest $long] {
        set fh [open $odir/sta.rpt a]; puts $fh "\n## $c: $what path"; close $fh
        report_checks -corner $c -path_delay max -through [get_pins [dict get $i cellout]] -to [dict get $i ep] \
            -fields {slew cap input_pins} -digits 2 -format full_clock_expanded >> $odir/sta.rpt
        puts "STA $c $what path: [dict get $i sp] -> [dict get $i ep], arrival [format %.2f [dict get $i arrival]] ps, slack [format %.2f [dict get $i slack]] ps, through [join [dict get $i through] { }]"
    }
    append json [format {"%s": {"startpoint": "%s", "endpoint": "%s", "arrival_ps": %.3f, "slack_ps": %.3f, "through": "%s", "longest_arrival_ps": %.3f, "longest": "%s"}, } \
        $c [dict get $crit sp] [dict get $crit ep] [dict get $crit arrival] [dict get $crit slack] [join [dict get $crit through] { }] \
        [dict get $long arrival] [join [dict get $long through] { }]]
}
append json "\"parasitics\": \"$parasitics\", \"period_ps\": [get_property [get_clocks CKIN] period]\}"
set fh [open $odir/sta.json w]; puts $fh $json; close $fh
if {[info exists neg]} { fail "negative slack: $neg" }
puts "STA PASS: every instance has its Liberty arcs; critical path reported"
