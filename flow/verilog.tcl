# Verilog behavioural model of a cell, written from the library's own Liberty files so that its
# timing is the Liberty arcs: verilog/<cell>.v
#   delays (ps) at the first index point of the tables (input slew and load), as (min:typ:max) =
#   (hbt_typ -40 C : hbt_typ 27 C : hbt_wcs 125 C); Icarus: iverilog -gspecify -T min|typ|max.
#   Power and bias pins (VCC VEE VBIAS) are ports under `ifdef USE_POWER_PINS.
# Usage: tclsh flow/verilog.tcl -cell <cell> [-libdir lib] [-out verilog/<cell>.v]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libparse.tcl]
source [file join $root flow atomic.tcl]
proc die {msg} { puts stderr "verilog: error: $msg"; exit 2 }
array set opt [list -cell "" -libdir [file join $root lib] -out ""]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
set cell $opt(-cell)
if {$cell eq ""} { die "no -cell" }
if {$opt(-out) eq ""} { set opt(-out) [file join $root verilog $cell.v] }
set corners {min hbt_typ_m40C typ hbt_typ_27C max hbt_wcs_125C}
set C {}
foreach {m f} $corners {
    set p [file join $opt(-libdir) ulvex_$f.lib]
    if {![file exists $p]} { die "no Liberty file $p (make lib)" }
    # lib::read's errors name the file and the line
    if {[catch {lib::read $p} L]} { die $L }
    if {[catch {lib::cell $L $cell} c]} { die "$cell is not in $p" }
    dict set C $m $c
    if {$m eq "typ" && [catch {
        set slew [lindex [lib::template_index $L ulx_delay index_1] 0]; set load [lindex [lib::template_index $L ulx_delay index_2] 0]
    } err]} { die "$p: $err" }
}
# pins of the cell (typ library)
set ct [dict get $C typ]
set pins [lmap g [lib::sub $ct pin] {lindex [dict get $g args] 0}]
set ins {}; set outs {}
foreach g [lib::sub $ct pin] {
    set n [lindex [dict get $g args] 0]
    if {$n eq "VBIAS"} continue
    switch -- [lib::attr $g direction] {
        input { lappend ins $n }
        output { lappend outs $n }
        default { die "$cell: pin $n has no direction input or output in the typ library" }
    }
}
if {![llength $outs]} { die "$cell: no output pin in the typ library" }
# triple of a table entry [0][0] over the three corners: "a:b:c"
proc trip {pin rel type tbl} {
    set r {}
    foreach m {min typ max} {
        set p [lib::pin [dict get $::C $m] $pin]
        set t [lib::timings $p $rel $type]
        if {[llength $t] != 1} { die "$::cell: [llength $t] arcs $rel -> $pin ($type)" }
        lappend r [lindex [lib::table [lindex $t 0] $tbl] 0 0]
    }
    return [join $r :]
}
proc cons {pin type tbl} {
    set r {}
    foreach m {min typ max} {
        set t [lib::timings [lib::pin [dict get $::C $m] $pin] CK $type]
        if {[llength $t] != 1} { die "$::cell: [llength $t] $type groups on $pin" }
        lappend r [lindex [lib::table [lindex $t 0] $tbl] 0 0]
    }
    return [join $r :]
}
# output pairs: P with complementary_pin N
set pairs {}
foreach o $outs { set n [lib::attr [lib::pin $ct $o] complementary_pin]; if {$n ne ""} { lappend pairs [list $o $n] } }
set ipairs {}
foreach i $ins { set n [lib::attr [lib::pin $ct $i] complementary_pin]; if {$n ne ""} { lappend ipairs [list $i $n] } }

set v "// $cell -- behavioural model, written by flow/verilog.tcl from lib/ulvex_*.lib (do not edit).\n"
append v "// Every logic signal is a differential pair (P, N); see the pair decoding below.\n"
append v "// Path delays (ps) are the Liberty arcs at input slew $slew ps and load $load fF per output pin,\n"
append v "// (min:typ:max) = (hbt_typ -40 C : hbt_typ 27 C : hbt_wcs 125 C), measured at the differential\n"
append v "// zero crossings; select with iverilog -gspecify -Tmin|-Ttyp|-Tmax.\n"
append v "`timescale 1ps/10fs\n`celldefine\nmodule $cell (\n`ifdef USE_POWER_PINS\n    inout VCC,\n    inout VEE,\n    input VBIAS,\n`endif\n"
set pl {}
foreach i $ins { lappend pl "    input $i" }
foreach o $outs { lappend pl "    output $o" }
append v "[join $pl ",\n"]\n);\n"
append v "  // a pair takes the value of its P side when the two sides are complementary, is X when a side\n"
append v "  // is X or Z, and keeps its value while both sides are equal (between the P and the N edge)\n"
foreach pr $ipairs {
    lassign $pr p n; set r [string tolower $p]
    append v "  reg $r;\n  always @($p or $n)\n    if ($p === ~$n) $r = $p;\n    else if (($p ^ $n) === 1'bx) $r = 1'bx;\n"
}
append v "  reg notifier;\n"
set latches [lib::sub $ct latch]
set regs {}
set ffs [lib::sub $ct ff]
set spec ""
# constraints of D: every setup/hold group, by clock edge
proc setuphold {} {
    set s ""
    if {[catch {lib::pin [dict get $::C typ] D}]} { return "" }
    foreach edge {rising falling} {
        if {![llength [lib::timings [lib::pin [dict get $::C typ] D] CK setup_$edge]]} continue
        set ve [expr {$edge eq "rising" ? "posedge" : "negedge"}]
        append s "    \$setuphold($ve CK, posedge D, [cons D setup_$edge rise_constraint], [cons D hold_$edge rise_constraint], notifier);\n"
        append s "    \$setuphold($ve CK, negedge D, [cons D setup_$edge fall_constraint], [cons D hold_$edge fall_constraint], notifier);\n"
    }
    return $s
}
# path delays of every output pair from CK (its edge arc) and, where the Liberty has it, from D
proc paths {pairs} {
    set s ""
    foreach pr $pairs {
        foreach o $pr {
            set p [lib::pin [dict get $::C typ] $o]
            foreach t [lib::timings $p CK *_edge] {
                set tt [lib::attr $t timing_type]
                append s "    (CK, CKN *> $o) = ([trip $o CK $tt cell_rise], [trip $o CK $tt cell_fall]);\n"
            }
            if {[llength [lib::timings $p D combinational]]} {
                append s "    (D, DN *> $o) = ([trip $o D combinational cell_rise], [trip $o D combinational cell_fall]);\n"
            }
        }
    }
    return $s
}
if {[llength $latches]} {
    set seq [lindex $latches 0]
    set en [lib::attr $seq enable]; set din [lib::attr $seq data_in]
    if {$en ne "CK" || $din ne "D" || [llength $latches] != 1 || [llength $ffs]} { die "$cell: latch enable $en data $din not modelled" }
    append v "  reg iq;\n"
    append v "  // transparent while CK is high, holds while it is low\n"
    append v "  always @(d or ck)\n    if (ck === 1'b1) iq = d;\n    else if (ck !== 1'b0) iq = 1'bx;\n"
    append v "  always @(notifier) iq = 1'bx;\n"
} elseif {[llength $ffs]} {
    # one register per ff group (its first variable; the second is its complement), clocked on the
    # group's clock edge; non-blocking assignments, so a chain passes one stage per edge
    set regs {}
    foreach f $ffs { lassign [dict get $f args] a b; dict set regs $a [string tolower $a]; dict set regs $b "~[string tolower $a]" }
    proc vexpr {x regs} {
        set x [string trim $x]
        if {$x eq "D"} { return d }
        if {[string index $x 0] eq "!"} { return "~[vexpr [string range $x 1 end] $regs]" }
        if {[dict exists $regs $x]} { return [dict get $regs $x] }
        die "$::cell: next_state '$x' not modelled"
    }
    append v "  // no reset: the power-up state is either; a test bench sets it (dut.<reg>)\n"
    append v "  // a clock edge counts only from a known level (X -> 1 is no rising edge: the register goes X)\n"
    append v "  reg ck_was;\n  always @(ck) ck_was <= ck;\n"
    foreach f $ffs {
        lassign [dict get $f args] a b
        set clk [lib::attr $f clocked_on]
        if {$clk ni {CK !CK}} { die "$cell: ff clocked_on $clk not modelled" }
        set edge [expr {$clk eq "CK" ? "posedge" : "negedge"}]
        set r [string tolower $a]
        set from [expr {$edge eq "posedge" ? "1'b0" : "1'b1"}]
        append v "  reg $r;\n  always @($edge ck) $r <= (ck_was === $from) ? [vexpr [lib::attr $f next_state] $regs] : 1'bx;\n"
        append v "  always @(ck) if (ck !== 1'b0 && ck !== 1'b1) $r <= 1'bx;\n"
        append v "  always @(notifier) $r <= 1'bx;\n"
    }
} elseif {[lib::attr [lib::pin $ct [lindex $outs 0]] function] eq "D"} {
    # a buffer / level shifter: no state, Q follows D
    append v "  // no state: Q follows the input pair\n"
} else {
    die "$cell: no latch or ff group"
}
foreach pr $pairs {
    lassign $pr p n
    set fn [lib::attr [lib::pin $ct $p] function]
    if {$fn eq "D"} {
        set src d
    } else {
        if {![dict exists $regs $fn] && [llength $latches] == 0} { die "$cell: output $p function $fn not modelled" }
        set src [expr {[llength $latches] ? "iq" : [dict get $regs $fn]}]
    }
    append v "  buf ($p, $src);\n  not ($n, $src);\n"
}
# a table that is missing or does not read whole stops the model (lib::table names it)
if {[catch {append spec [paths $pairs]; append spec [setuphold]} err]} { die "$cell: $err" }
append v "  specify\n$spec  endspecify\nendmodule\n`endcelldefine\n"
file mkdir [file dirname $opt(-out)]
# an unchanged model keeps its file and date: the level plan's runs (make window) depend on it
set same 0
if {[file exists $opt(-out)]} { set fh [open $opt(-out)]; set same [expr {[read $fh] eq $v}]; close $fh }
if {!$same} { ulx::write_atomic $opt(-out) $v }
puts "verilog: $opt(-out)[expr {$same ? " (unchanged)" : ""}]"
