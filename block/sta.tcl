# OpenSTA: the library's Liberty and the block's Verilog; the critical path with the cells' own arcs.
# Run by block/run.tcl:  sta -no_init -no_splash -exit block/sta.tcl   with env
#   ULX_BLOCK_DIR  build/block (ulx_block.v, ulx_block.sdc, and ulx_block.spef from block/pnr.tcl)
#   ULX_LIBS       the library's Liberty files (lib/*.lib)
#   ULX_STA_OUT    where sta.rpt and sta.json go (default ULX_BLOCK_DIR)
# Two corners: hbt_typ 27 C and hbt_wcs 125 C (the worst the cells are checked at).
# Prints "STA PASS" and exits 0 only when the run reached its end with a verdict on every input:
# each input (Liberty, Verilog, SDC, SPEF) read whole with no error or warning, the routed
# parasitics on every driver of a timed net, nothing reported by check_setup on a timed pin, every
# instance a Liberty cell with an arc into each output pin, a path through a cell arc on each
# corner and no negative slack. Anything else prints "STA FAIL: <input or step>: <reason>" and exits 1.
proc fail {msg} { puts "STA FAIL: $msg"; exit 1 }
foreach v {ULX_BLOCK_DIR ULX_LIBS} {
    if {![info exists ::env($v)]} { fail "$v is not set (see the header of block/sta.tcl)" }
}
set bdir $::env(ULX_BLOCK_DIR)
set all_libs $::env(ULX_LIBS)
set odir [expr {[info exists ::env(ULX_STA_OUT)] ? $::env(ULX_STA_OUT) : $bdir}]
# a failed run leaves no record of an earlier one behind
file delete -force $odir/sta.json $odir/sta.rpt

# Runs body in the caller, with the tool's messages collected in var (OpenSTA's own
# with_output_to_variable turns an error into a return value; this one passes it on).
proc captured {var body} {
    upvar 1 $var out
    sta::redirect_string_begin
    set rc [catch {uplevel 1 $body} ret opts]
    set out [sta::redirect_string_end]
    return -options $opts $ret
}
# Reads one input with cmd: an error, or any warning or error line the reader printed, fails the run,
# naming the file.
proc read_input {what file cmd} {
    if {![file isfile $file]} { fail "no $what $file" }
    if {[catch {captured out $cmd} err]} { fail "$what $file: [string trim $err]" }
    set bad [lsearch -all -inline -regexp [split $out \n] {^\s*(Warning|Error)}]
    if {[llength $bad]} { fail "$what $file: [join $bad {; }]" }
    # anything else the reader said (no warning, no error) is shown, marked as a note of this script
    foreach l [split [string trim $out] \n] { if {[string trim $l] ne ""} { puts "STA note: $file: $l" } }
}

if {[string trim $all_libs] eq ""} { fail "no Liberty: ULX_LIBS names no file (the library's lib/*.lib)" }
foreach l $all_libs { if {![file isfile $l]} { fail "no Liberty file $l" } }
set corners {typ_27C hbt_typ_27C wcs_125C hbt_wcs_125C}
set names {}
foreach {c pat} $corners {
    set l [lsearch -all -inline -glob $all_libs *${pat}*.lib]
    if {$l eq ""} { fail "no Liberty file for corner $pat among: $all_libs" }
    dict set libs $c $l
    lappend names $c
}
foreach {what f} [list Verilog $bdir/ulx_block.v SDC $bdir/ulx_block.sdc] {
    if {![file isfile $f]} { fail "no $what $f (written by block/gen_netlist.tcl)" }
}
if {![file isfile $bdir/ulx_block.spef]} { fail "no SPEF $bdir/ulx_block.spef (the routed parasitics, written by block/pnr.tcl)" }
define_corners {*}$names
foreach c $names { foreach l [dict get $libs $c] { read_input Liberty $l [list read_liberty -corner $c $l] } }
read_input Verilog $bdir/ulx_block.v [list read_verilog $bdir/ulx_block.v]
if {[catch {captured out { link_design ulx_block }} err] || ![string is true -strict $err]} { fail "link: $err $out" }
if {[lsearch -regexp [split $out \n] {^\s*(Warning|Error)}] >= 0} { fail "link: [string trim $out]" }
read_input SDC $bdir/ulx_block.sdc [list read_sdc $bdir/ulx_block.sdc]
if {[get_clocks -quiet CKIN] eq ""} { fail "SDC $bdir/ulx_block.sdc: no clock CKIN" }
# the routed wires' parasitics (OpenRCX in block/pnr.tcl), on every corner
foreach c $names { read_input SPEF $bdir/ulx_block.spef [list read_spef -corner $c $bdir/ulx_block.spef] }
set parasitics "routed (ulx_block.spef)"
puts "STA parasitics: $parasitics"

# A pin is timed when a cell arc (both ends on one instance: a delay or a setup/hold check) starts
# or ends on it. A block port whose net reaches no timed pin carries nothing STA can time: the
# supply ports (the cells' pg_pins), the bias ports (is_analog pins) and the N leg of the clock
# (the library models a differential pair's arcs on its P pin, complementary_pin names the N).
proc cell_arc_pin {pin} {
    foreach e [concat [get_timing_edges -from $pin] [get_timing_edges -to $pin]] {
        set a [get_full_name [get_property $e from_pin]]
        set b [get_full_name [get_property $e to_pin]]
        if {[string first / $a] > 0 && [file dirname $a] eq [file dirname $b]} { return 1 }
    }
    return 0
}
proc untimed_port {name} {
    if {[get_ports -quiet $name] eq ""} { return 0 }
    set net [get_nets -quiet $name]
    if {$net eq ""} { return 0 }
    foreach pin [get_pins -quiet -of_objects $net] { if {[cell_arc_pin $pin]} { return 0 } }
    return 1
}

# Parses a report of OpenSTA that lists objects under "Warning: There is/are N ..." (check_setup)
# or "Found N ..." (report_parasitic_annotation) headers: a dict header -> objects. A line of
# neither form, or a header whose count is not the number of objects under it, fails the run.
proc parse_listing {what text} {
    set d [dict create]
    set head ""
    foreach l [split [string trimright $text] \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^Warning: There (?:is|are) (\d+) (.+)\.$} $l -> n h] || [regexp {^Found (\d+) (.+)\.$} $l -> n h]} {
            set head $h
            dict set d $head {}
            set want($head) $n
        } elseif {$head ne "" && [regexp {^\s+(\S+)$} $l -> obj]} {
            dict lappend d $head $obj
        } else {
            fail "$what: a line it cannot parse: '$l'"
        }
    }
    dict for {h objs} $d {
        if {[llength $objs] != $want($h)} { fail "$what: '$h' lists [llength $objs] of $want($h)" }
    }
    return $d
}

# every driver of a timed net has its routed parasitics
if {[catch {captured out { report_parasitic_annotation -report_unannotated }} err]} { fail "parasitic annotation: $err" }
set ann [parse_listing "parasitic annotation of $bdir/ulx_block.spef" $out]
if {![dict exists $ann "unannotated drivers"] && ![dict exists $ann "unannotated driver"]} {
    fail "parasitic annotation of $bdir/ulx_block.spef: no count of unannotated drivers in: [string trim $out]"
}
set untimed {}
dict for {h objs} $ann {
    foreach o $objs {
        if {[untimed_port $o]} { lappend untimed $o; continue }
        fail "SPEF $bdir/ulx_block.spef: no parasitics for $o ($h)"
    }
}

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

# Constraint sanity, every check of check_setup (inputs without arrival, outputs without departure,
# unclocked or multiply clocked registers, unconstrained endpoints, loops, generated clocks): each
# object it lists is a failure, unless it is a block port that reaches no timed pin (above).
if {[catch {captured out { check_setup -verbose }} err]} { fail "check_setup: $err" }
set problems {}
dict for {h objs} [parse_listing check_setup $out] {
    set portcheck [regexp {^(input ports? missing set_input_delay|output ports? missing set_output_delay|unconstrained endpoints?)$} $h]
    set bad {}
    foreach o $objs {
        if {$portcheck && [untimed_port $o]} { lappend untimed $o; continue }
        lappend bad $o
    }
    if {[llength $bad]} { lappend problems "$h: [join $bad { }]" }
}
if {[llength $problems]} { fail "check_setup: [join $problems {; }]" }
set untimed [lsort -unique $untimed]
if {[llength $untimed]} { puts "STA ports not timed (their nets reach no cell timing arc): [join $untimed { }]" }

set out [open $odir/sta.rpt w]
puts $out "# OpenSTA [sta::version]: ulx_block, Liberty [join $all_libs { }]"
close $out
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
        if {![string is double -strict [dict get $i slack]] || ![string is double -strict [dict get $i arrival]]} {
            fail "corner $c: path to [dict get $i ep] has slack '[dict get $i slack]', arrival '[dict get $i arrival]'"
        }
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
append json "\"parasitics\": \"$parasitics\", \"untimed_ports\": \"[join $untimed { }]\", \"period_ps\": [get_property [get_clocks CKIN] period]\}"
set fh [open $odir/sta.json w]; puts $fh $json; close $fh
if {[info exists neg]} { fail "negative slack: $neg" }
puts "STA PASS: every instance has its Liberty arcs; critical path reported"
