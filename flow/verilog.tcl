# Verilog behavioural model of a cell, written from the library's own Liberty files so that its
# timing is the Liberty arcs: verilog/<cell>.v
#   delays (ps) at the first index point of the tables (input slew and load), as (min:typ:max) =
#   (hbt_typ -40 C : hbt_typ 27 C : hbt_wcs 125 C); Icarus: iverilog -gspecify -T min|typ|max.
#   Power and bias pins (VCC VEE VBIAS) are ports under `ifdef USE_POWER_PINS.
# Usage: tclsh flow/verilog.tcl -cell <cell> [-libdir lib] [-out verilog/<cell>.v]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libparse.tcl]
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
    set L [lib::read $p]
    if {[catch {lib::cell $L $cell} c]} { die "$cell is not in $p" }
    dict set C $m $c
    if {$m eq "typ"} { set slew [lindex [lib::template_index $L ulx_delay index_1] 0]; set load [lindex [lib::template_index $L ulx_delay index_2] 0] }
}
# pins of the cell (typ library)
set ct [dict get $C typ]
set pins [lmap g [lib::sub $ct pin] {lindex [dict get $g args] 0}]
set ins {}; set outs {}
foreach g [lib::sub $ct pin] {
    set n [lindex [dict get $g args] 0]
    if {$n eq "VBIAS"} continue
    if {[lib::attr $g direction] eq "input"} { lappend ins $n } else { lappend outs $n }
}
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
set seq [lindex [concat [lib::sub $ct latch] [lib::sub $ct ff]] 0]
set stype [dict get $seq type]
set spec ""
switch $stype {
    latch {
        set en [lib::attr $seq enable]; set din [lib::attr $seq data_in]
        if {$en ne "CK" || $din ne "D"} { die "$cell: latch enable $en data $din not modelled" }
        append v "  reg iq;\n"
        append v "  // transparent while CK is high, holds while it is low\n"
        append v "  always @(d or ck)\n    if (ck === 1'b1) iq = d;\n    else if (ck !== 1'b0) iq = 1'bx;\n"
        append v "  always @(notifier) iq = 1'bx;\n"
        foreach pr $pairs {
            lassign $pr p n
            append v "  buf (${p}, iq);\n  not (${n}, iq);\n"
            foreach o [list $p $n] {
                set e [trip $o CK rising_edge cell_rise]; set f [trip $o CK rising_edge cell_fall]
                append spec "    (CK, CKN *> $o) = ($e, $f);\n"
                set e [trip $o D combinational cell_rise]; set f [trip $o D combinational cell_fall]
                append spec "    (D, DN *> $o) = ($e, $f);\n"
            }
        }
        append spec "    \$setuphold(negedge CK, posedge D, [cons D setup_falling rise_constraint], [cons D hold_falling rise_constraint], notifier);\n"
        append spec "    \$setuphold(negedge CK, negedge D, [cons D setup_falling fall_constraint], [cons D hold_falling fall_constraint], notifier);\n"
    }
    ff {
        set clk [lib::attr $seq clocked_on]; set nx [lib::attr $seq next_state]
        if {$clk ni {CK !CK} || $nx ne "IQN"} { die "$cell: ff clocked_on $clk next_state $nx not modelled" }
        set edge [expr {$clk eq "CK" ? "posedge" : "negedge"}]
        set tt [expr {$clk eq "CK" ? "rising_edge" : "falling_edge"}]
        append v "  reg iq;  // no reset: the power-up state is either; a test bench sets it (dut.iq)\n"
        append v "  // toggles on every [expr {$clk eq "CK" ? "rising" : "falling"}] edge of CK (differential)\n"
        append v "  always @($edge ck) iq <= ~iq;\n"
        append v "  always @(ck) if (ck !== 1'b0 && ck !== 1'b1) iq <= 1'bx;\n"
        foreach pr $pairs {
            lassign $pr p n
            append v "  buf (${p}, iq);\n  not (${n}, iq);\n"
            foreach o [list $p $n] {
                append spec "    (CK, CKN *> $o) = ([trip $o CK $tt cell_rise], [trip $o CK $tt cell_fall]);\n"
            }
        }
    }
    default { die "$cell: no model for $stype" }
}
append v "  specify\n$spec  endspecify\nendmodule\n`endcelldefine\n"
file mkdir [file dirname $opt(-out)]
set fh [open $opt(-out) w]; puts -nonewline $fh $v; close $fh
puts "verilog: $opt(-out)"
