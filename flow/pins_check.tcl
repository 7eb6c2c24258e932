# The views of a cell name the same pins: the hand CDL's .SUBCKT (what the kit LVS reads), the LEF
# macro, the Liberty cell (pins and pg_pins) and the Verilog model's ports (with USE_POWER_PINS).
# Usage: tclsh flow/pins_check.tcl <cell> <cell.cdl> <cell.lef> <lib> <cell.v>
# Each view is read whole or the check fails naming the file and why: the LEF and the Liberty file by
# their readers (flow/lef_check.tcl lefr::read, flow/libparse.tcl), which refuse a line they cannot
# parse or a file cut short; the Verilog model must compile in Icarus (iverilog, with
# USE_POWER_PINS) with the cell as its top module, so a garbled or cut model is never judged by the
# header lines that survived.
# Prints "PINS PASS <cell>: ..." or "PINS FAIL <cell>:" with the reasons (exit 1); exit 2 on bad usage.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libparse.tcl]
source [file join $root flow lef_check.tcl]
source [file join $root bench lib.tcl]
if {[llength $argv] != 5} { puts stderr "usage: tclsh flow/pins_check.tcl <cell> <cell.cdl> <cell.lef> <lib> <cell.v>"; exit 2 }
lassign $argv cell cdl lef libf v
set bad {}
set P(CDL) {}; set P(LEF) {}; set P(Liberty) {}; set P(Verilog) {}
# a view that cannot be read names no pins: it is a fault of its own, not compared
set unread {}
foreach {k f} [list CDL $cdl LEF $lef Liberty $libf Verilog $v] {
    if {$f eq "" || ![file isfile $f]} { lappend bad "no $k file '$f'"; lappend unread $k }
}
# the CDL is read as SPICE (bench/lib.tcl ulx::netlist_error): a line no SPICE reader parses or a
# .SUBCKT without its .ENDS is a fault, not a file whose .SUBCKT line alone is judged
if {"CDL" ni $unread && [set err [ulx::netlist_error $cdl [set cdltext [ulx::readfile $cdl]]]] ne ""} { lappend bad "CDL: $err"; lappend unread CDL }
if {"CDL" ni $unread} {
    if {[regexp -nocase -line "^\\.SUBCKT\\s+$cell\\s+(.*)$" $cdltext -> pl]} {
        set P(CDL) [lsort [lmap p $pl {expr {[string first = $p] < 0 ? [string toupper $p] : [continue]}}]]
    } else {
        lappend bad "no .SUBCKT $cell in $cdl"; lappend unread CDL
    }
}
if {"LEF" ni $unread} {
    if {[catch {lefr::read $lef} L]} {
        lappend bad "LEF: $L"; lappend unread LEF
    } elseif {![dict exists $L macros $cell]} {
        lappend bad "LEF: no MACRO $cell in $lef"; lappend unread LEF
    } else {
        set P(LEF) [lsort [dict keys [dict get $L macros $cell pins]]]
    }
}
if {"Liberty" ni $unread} {
    if {[catch {lib::read $libf} L]} {
        lappend bad "Liberty: $L"; lappend unread Liberty
    } elseif {[catch {lib::cell $L $cell} C]} {
        lappend bad "Liberty: $libf: $C"; lappend unread Liberty
    } else {
        set P(Liberty) [lsort [concat [lmap g [lib::sub $C pin] {lindex [dict get $g args] 0}] [lmap g [lib::sub $C pg_pin] {lindex [dict get $g args] 0}]]]
    }
}
if {"Verilog" ni $unread} {
    if {[catch {exec iverilog -gspecify -Ttyp -DUSE_POWER_PINS -s $cell -o /dev/null $v 2>@1} msg]} {
        set err [lsearch -all -inline -regexp [split $msg \n] {error|syntax|give up|Unknown|not found|No such}]
        lappend bad "Verilog: $v does not compile in Icarus with $cell as top: [join [expr {[llength $err] ? $err : [list [string trim $msg]]}] {; }]"
        lappend unread Verilog
    } elseif {![regexp "module $cell \\((.*?)\\);" [ulx::readfile $v] -> hdr]} {
        lappend bad "Verilog: no module $cell (...); header in $v"; lappend unread Verilog
    } else {
        regsub -all {`ifdef USE_POWER_PINS|`endif} $hdr "" hdr
        set P(Verilog) [lsort [lmap {- p} [regexp -all -inline {(?:input|output|inout)\s+(\w+)} $hdr] {set p}]]
    }
}
if {"CDL" ni $unread} {
    foreach k {LEF Liberty Verilog} {
        if {$k ni $unread && $P($k) ne $P(CDL)} { lappend bad "$k pins {$P($k)} differ from the CDL's {$P(CDL)}" }
    }
}
if {[llength $bad]} { puts "PINS FAIL $cell:"; foreach b $bad { puts "  $b" }; exit 1 }
puts "PINS PASS $cell: CDL, LEF, Liberty and Verilog all name {$P(CDL)}"
