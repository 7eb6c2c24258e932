# The views of a cell name the same pins: the hand CDL's .SUBCKT (what the kit LVS reads), the LEF
# macro, the Liberty cell (pins and pg_pins) and the Verilog model's ports (with USE_POWER_PINS).
# Usage: tclsh flow/pins_check.tcl <cell> <cell.cdl> <cell.lef> <lib> <cell.v>
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libparse.tcl]
lassign $argv cell cdl lef libf v
foreach f [list $cdl $lef $libf $v] { if {$f eq "" || ![file exists $f]} { puts stderr "error: missing file '$f'"; exit 2 } }
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set P(CDL) {}
if {[regexp -nocase -line "^\\.SUBCKT\\s+$cell\\s+(.*)$" [rd $cdl] -> pl]} { set P(CDL) [lsort [lmap p $pl {expr {[string first = $p] < 0 ? [string toupper $p] : [continue]}}]] }
set P(LEF) [lsort [lmap {- p} [regexp -all -inline -line {^\s*PIN (\S+)} [rd $lef]] {set p}]]
set L [lib::read $libf]
if {[catch {lib::cell $L $cell} C]} { set P(Liberty) {} } else {
    set P(Liberty) [lsort [concat [lmap g [lib::sub $C pin] {lindex [dict get $g args] 0}] [lmap g [lib::sub $C pg_pin] {lindex [dict get $g args] 0}]]]
}
set vt [rd $v]
set P(Verilog) {}
if {[regexp "module $cell \\((.*?)\\);" $vt -> hdr]} {
    regsub -all {`ifdef USE_POWER_PINS|`endif} $hdr "" hdr
    set P(Verilog) [lsort [lmap {- p} [regexp -all -inline {(?:input|output|inout)\s+(\w+)} $hdr] {set p}]]
}
set bad {}
foreach k {LEF Liberty Verilog} { if {$P($k) ne $P(CDL)} { lappend bad "$k pins {$P($k)} differ from the CDL's {$P(CDL)}" } }
if {![llength $P(CDL)]} { lappend bad "no .SUBCKT $cell in $cdl" }
if {[llength $bad]} { puts "PINS FAIL $cell:"; foreach b $bad { puts "  $b" }; exit 1 }
puts "PINS PASS $cell: CDL, LEF, Liberty and Verilog all name {$P(CDL)}"
