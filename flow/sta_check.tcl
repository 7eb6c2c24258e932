# OpenSTA reads a Liberty file of the library and times a small netlist of its cells.
# Usage: tclsh flow/sta_check.tcl -lib lib/ulvex_hbt_typ_27C.lib [-out build/views/sta] [-cells {..}]
# The netlist (written to -out): every cell once, all clocked from the top CK/CKN (50 GHz clock);
# the cells with a data input form a chain from the top D/DN (each takes the previous cell's first
# output pair), the others (dividers) drive top outputs. Checks: sta exits cleanly, prints no
# warning or error, and for every instance report_checks finds a path through its output with
# the cell's own arc (the line "u_<cell>/<out> (<cell>)").
# Prints "STA PASS <lib>" with the worst slack, or "STA FAIL" with the reasons. The run must have ended:
# every section the script asks for ("== worst", one "== through u_<cell>" per cell, "== wns" with
# its number) must be in sta's output, or the check fails naming the missing one. A Liberty file
# that our reader refuses (flow/libparse.tcl: a line it cannot parse, a file cut short) fails
# before sta runs, naming the file and the line.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libparse.tcl]
proc die {msg} { puts stderr "sta_check: error: $msg"; exit 2 }
array set opt [list -lib "" -out [file join $root build views sta] -cells ""]
foreach {k v} $argv { if {![info exists opt($k)]} { die "unknown option $k" }; set opt($k) $v }
if {$opt(-lib) eq ""} { die "no -lib" }
if {![file isfile $opt(-lib)]} { die "no Liberty file '$opt(-lib)'" }
if {[catch {lib::read $opt(-lib)} L]} { puts "STA FAIL [file tail $opt(-lib)]:\n  $L"; exit 1 }
set lname [lindex [dict get $L args] 0]
set cells $opt(-cells)
# every cell of the library with views: a tree (params.tcl cell_kind tree) has none yet (a row of
# reports/unmet.md)
source [file join $root flow cell_kind.tcl]
if {$cells eq ""} { set cells [lsort [lmap d [glob -type d [file join $root cells ulx_*]] {expr {[ulx::is_tree $d] ? [continue] : [file tail $d]}}]] }
file mkdir $opt(-out)
# pins of each cell from its Liberty entry (a cell missing from the library is a failure)
set faults {}
set chain {}; set free {}
array set ins {}; array set outs {}
foreach c $cells {
    if {[catch {lib::cell $L $c} C]} { lappend faults "$c is not in $lname"; continue }
    set ins($c) {}; set outs($c) {}
    foreach g [lib::sub $C pin] {
        set n [lindex [dict get $g args] 0]
        if {$n eq "VBIAS"} continue
        switch -- [lib::attr $g direction] {
            input { lappend ins($c) $n }
            output { lappend outs($c) $n }
            default { lappend faults "$c: pin $n has no direction input or output in $lname" }
        }
    }
    if {![llength $outs($c)]} { lappend faults "$c has no output pin in $lname"; continue }
    if {"D" in $ins($c)} { lappend chain $c } else { lappend free $c }
}
set ports {D DN CK CKN}
set body ""
set prev {D DN}
set wires {}
set readnets {}
foreach c [concat $chain $free] {
    set conn {}
    foreach p $ins($c) {
        switch $p {
            D  { lappend conn ".D([lindex $prev 0])"; lappend readnets [lindex $prev 0] }
            DN { lappend conn ".DN([lindex $prev 1])"; lappend readnets [lindex $prev 1] }
            default { lappend conn ".$p\($p\)" }
        }
    }
    foreach p $outs($c) { set n "n_${c}_$p"; lappend wires $n; lappend conn ".$p\($n\)" }
    append body "  $c u_$c ([join $conn {, }]);\n"
    if {$c in $chain} { set prev [list n_${c}_[lindex $outs($c) 0] n_${c}_[lindex $outs($c) 1]] }
}
# top outputs: every output net that no cell reads
set outp [lmap w $wires {expr {$w in $readnets ? [continue] : $w}}]
set v "module ulx_sta_top ([join [concat $ports [lmap w $outp {string cat o_$w}]] {, }]);\n"
append v "  input [join $ports {, }];\n"
if {[llength $outp]} { append v "  output [join [lmap w $outp {string cat o_$w}] {, }];\n" }
append v "  wire [join $wires {, }];\n$body"
foreach w $outp { append v "  assign o_$w = $w;\n" }
append v "endmodule\n"
set vf [file join $opt(-out) ulx_sta_top.v]
set fh [open $vf w]; puts -nonewline $fh $v; close $fh
set s "read_liberty [file normalize $opt(-lib)]\nread_verilog $vf\nlink_design ulx_sta_top\n"
append s "create_clock -name ck -period 20 \[get_ports CK\]\n"
append s "set_input_delay 2 -clock ck \[get_ports {D DN}\]\nset_output_delay 2 -clock ck \[all_outputs\]\n"
append s "set_input_transition 5 \[all_inputs\]\nset_load 2 \[all_outputs\]\n"
append s "puts \"== worst\"\nreport_checks -path_delay max -digits 2\nreport_checks -path_delay min -digits 2\n"
foreach c [concat $chain $free] {
    append s "puts \"== through u_$c\"\nreport_checks -path_delay max -digits 2 -through \[get_pins u_$c/[lindex $outs($c) 0]\]\n"
}
append s "puts \"== wns\"\nreport_wns -digits 2\nreport_tns -digits 2\n"
set sf [file join $opt(-out) sta_$lname.tcl]
set fh [open $sf w]; puts -nonewline $fh $s; close $fh
if {[catch {exec sta -no_init -no_splash -exit $sf 2>@1} log]} { lappend faults "sta exited with an error: [lindex [split $log \n] end]" }
set fh [open [file join $opt(-out) sta_$lname.log] w]; puts -nonewline $fh $log; close $fh
foreach line [split $log \n] { if {[regexp -nocase {^(warning|error)} $line]} { lappend faults "sta: $line" } }
# the report's sections, by their "== <title>" lines
set sec [dict create]; set title ""
foreach line [split $log \n] {
    if {[regexp {^== (.+)$} $line -> title]} { dict set sec $title ""; continue }
    if {$title ne ""} { dict append sec $title "$line\n" }
}
foreach t [concat worst [lmap c [concat $chain $free] {string cat "through u_$c"}] wns] {
    if {![dict exists $sec $t]} { lappend faults "sta's report has no section '== $t' (sta did not run to its end)" }
}
foreach c [concat $chain $free] {
    if {![dict exists $sec "through u_$c"]} continue
    if {![regexp "u_$c/\[A-Z0-9\]+ \\($c\\)" [dict get $sec "through u_$c"]]} { lappend faults "no timed path through u_$c (the cell's arcs are missing from $lname)" }
}
set wns ""
if {[dict exists $sec wns] && ![regexp -line {^wns(?: max)? (-?[0-9.]+)$} [dict get $sec wns] -> wns]} { lappend faults "no 'wns max <number>' line in sta's wns section" }
if {[llength $faults]} {
    puts "STA FAIL $lname:"
    foreach f $faults { puts "  $f" }
    exit 1
}
puts "STA PASS $lname: [llength $cells] cells timed ([join [concat $chain $free] {, }]), wns $wns ps (log [file join $opt(-out) sta_$lname.log])"
