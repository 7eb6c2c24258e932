# The level check: every connection of a netlist of library cells from an output pair into an input
# pair lies inside the load's window at every corner and temperature of the level plan
# (reports/levels.csv): the driver's common mode ((high + low)/2) between the load's common-mode
# edges, its single-ended swing (high - low) at least the load's smallest working swing, both at the
# same corner and temperature. The window's edges are the plan's last passing values (the rows'
# pass): what lies one step beyond them (fail, beyond: a failure or a run ngspice cannot finish) is
# not used. A levels file that ulx::read_levels refuses (an unparsed value, an unknown beyond word, a
# second row of one key) stops the check, naming its line.
# Usage: tclsh flow/levels_check.tcl -netlist <file.v | file.cdl | file.spice> [-levels reports/levels.csv]
#   Verilog: structural, named port connections (.PIN(net)), as block/gen_netlist.tcl writes.
#   SPICE / CDL: X<name> <nets...> <cell>, pins in the order of the cell's .SUBCKT line (the netlist's
#   own, else the cell's hand CDL cells/<cell>/<cell>.cdl).
# An input pair driven from outside the netlist (a port, no library output on it) is listed and not
# judged. An instance of a cell with no rows in the levels file, a pair driven by two pins that are
# not one output pair, or a window broken: exit 1. Prints "LEVELS PASS <netlist>: ..." when all hold.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $ulx::root flow levels_lib.tcl]
array set opt [list -netlist "" -levels [file join $ulx::root reports levels.csv]]
array set opt $argv
if {$opt(-netlist) eq ""} { ulx::die "levels_check: missing -netlist" }
foreach k {-netlist -levels} { if {![file readable $opt($k)]} { ulx::die "levels_check: no file $opt($k)" } }
if {[catch {ulx::read_levels $opt(-levels)} rows]} { ulx::die "levels_check: $rows" }
set fh [open $opt(-netlist)]; set text [read $fh]; close $fh
# a tree's hand CDL places its slices' hand CDLs by .INCLUDE: read with them (flow/cdl_tree.tcl)
if {[regexp -nocase -line {^\s*\.include\s} $text]} {
    source [file join $ulx::root flow cdl_tree.tcl]
    if {[catch {cdl::inline $opt(-netlist)} text]} { ulx::die "levels_check: $text" }
}

# ---- instances: list of {name cell {pin net ...}}
proc cdl_pins {cell subckts} {
    if {[dict exists $subckts $cell]} { return [dict get $subckts $cell] }
    set f [file join $ulx::root cells $cell $cell.cdl]
    if {![file readable $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp -line -nocase "^\\.SUBCKT\\s+$cell\\s+(.*)$" $t -> p]} { return "" }
    return [regexp -all -inline {\S+} $p]
}
set insts {}
set faults {}
if {[string match *.v $opt(-netlist)]} {
    # drop comments, then every "<cell> <name> ( .P(n), ... );"
    regsub -all {//[^\n]*} $text "" t
    foreach {- cell name body} [regexp -all -inline {(\m[A-Za-z_]\w*)\s+(\m[A-Za-z_]\w*)\s*\(\s*(\.[^;]*)\)\s*;} $t] {
        set conn {}
        foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $body] { lappend conn $p $n }
        lappend insts [list $name $cell $conn]
    }
} else {
    # logical lines (continuations '+'), subckt pin orders, X lines of the top level
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    set subckts [dict create]
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> c p]} { dict set subckts $c [lmap x [regexp -all -inline {\S+} $p] {expr {[string first = $x] < 0 ? $x : [continue]}}] }
    }
    # the instances of the last subckt that is not a library slice (the netlist's top: a tree of the
    # library, params.tcl cell_kind tree, is one), else the top level
    set top ""
    dict for {c p} $subckts {
        set d [file join $ulx::root cells $c]
        if {[ulx::is_tree $d] || ![file isdirectory $d]} { set top $c }
    }
    set in [expr {$top eq ""}]
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> c]} { set in [expr {$c eq $top}]; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in [expr {$top eq ""}]; continue }
        if {!$in || ![regexp -nocase {^x} $l]} continue
        set toks [lmap x [regexp -all -inline {\S+} $l] {expr {[string first = $x] < 0 ? $x : [continue]}}]
        set cell [lindex $toks end]; set nets [lrange $toks 1 end-1]
        set pins [cdl_pins $cell $subckts]
        if {![llength $pins]} { lappend faults "[lindex $toks 0]: $cell has no level plan and no pins (not a library cell: no cells/$cell/$cell.cdl)"; continue }
        if {[llength $pins] != [llength $nets]} { ulx::die "levels_check: [lindex $toks 0]: $cell has [llength $pins] pins, the line [llength $nets] nets" }
        set conn {}
        foreach p $pins n $nets { lappend conn [string toupper $p] $n }
        lappend insts [list [lindex $toks 0] $cell $conn]
    }
}
set lib {}
foreach i $insts {
    lassign $i name cell conn
    if {![string match ulx_* $cell]} continue
    set has 0
    foreach r $rows { if {[dict get $r cell] eq $cell} { set has 1; break } }
    if {!$has} { lappend faults "$name: $cell has no level plan in $opt(-levels) (make CELL=$cell window)"; continue }
    lappend lib $i
}
# ---- drivers: net -> {inst cell pin}
set outpairs {Q QN Q0 Q0N Q1 Q1N}
foreach i $lib {
    lassign $i name cell conn
    foreach {p n} $conn { if {$p in $outpairs} { lappend drv($n) [list $name $cell $p] } }
}
proc partner {p} { return [expr {[string match *N $p] ? [string range $p 0 end-1] : "${p}N"}] }
set cts {}
foreach r $rows { set ct "[dict get $r corner]/[dict get $r temp_c]"; if {$ct ni $cts} { lappend cts $ct } }
set nconn 0; set ext {}; set report {}
foreach i $lib {
    lassign $i name cell conn
    foreach {p pn} {D DN CK CKN} {
        if {![dict exists $conn $p] || ![dict exists $conn $pn]} continue
        set np [dict get $conn $p]; set nn [dict get $conn $pn]
        if {![info exists drv($np)] && ![info exists drv($nn)]} { lappend ext "$name.$p/$pn ($np/$nn)"; continue }
        if {![info exists drv($np)] || ![info exists drv($nn)] || [llength $drv($np)] != 1 || [llength $drv($nn)] != 1} {
            lappend faults "$name.$p/$pn: nets $np/$nn are not driven by one output pair each"; continue
        }
        lassign [lindex $drv($np) 0] dn dc dp
        lassign [lindex $drv($nn) 0] dn2 dc2 dp2
        if {$dn ne $dn2 || $dp2 ne [partner $dp]} { lappend faults "$name.$p/$pn: driven by $dn.$dp and $dn2.$dp2, not one output pair"; continue }
        incr nconn
        set worst ""
        foreach ct $cts {
            set w [ulx::window_of $rows $cell $p $ct]
            set hl [ulx::outlevel_of $rows $dc $dp $ct]
            if {$w eq "" || $hl eq ""} { lappend faults "$dn.$dp -> $name.$p at $ct: no [expr {$w eq "" ? "window of $cell $p" : "levels of $dc $dp"}] in the level plan"; continue }
            lassign $w lo hi smin; lassign $hl h l
            set cm [expr {($h+$l)/2.0}]; set s [expr {1000*($h-$l)}]
            # margin: the smallest distance inside the window, in mV (negative: outside)
            set m [expr {min(1000*($cm-$lo), 1000*($hi-$cm), $s-$smin)}]
            if {$worst eq "" || $m < [lindex $worst 0]} { set worst [list $m $ct $cm $lo $hi $s $smin] }
            if {1000*($cm-$lo) < 0 || 1000*($hi-$cm) < 0 || $s < $smin} {
                lappend faults [format "%s.%s (%s) -> %s.%s (%s) at %s: common mode %.3f V, window %.3f .. %.3f V; swing %.0f mV, needs %.0f" \
                    $dn $dp $dc $name $p $cell $ct $cm $lo $hi $s $smin]
            }
        }
        if {$worst ne ""} {
            lassign $worst m ct cm lo hi s smin
            lappend report [format "  %s.%s -> %s.%s: smallest margin %+.0f mV at %s (CM %.3f in %.3f..%.3f V, swing %.0f >= %.0f mV)" $dn $dp $name $p $m $ct $cm $lo $hi $s $smin]
        }
    }
}
puts "levels_check: $opt(-netlist): [llength $lib] library cell instances, $nconn connections judged, [llength $ext] input pairs driven from outside"
foreach l $report { puts $l }
if {[llength $faults]} {
    puts "LEVELS FAIL [file tail $opt(-netlist)]"
    foreach f $faults { puts "  $f" }
    exit 1
}
puts "LEVELS PASS [file tail $opt(-netlist)]: $nconn connections inside their loads' windows at [llength $cts] corners/temperatures"
