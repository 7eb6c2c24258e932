# Repairs two known defects of Magic 8.3's extresist output in place, and nothing else:
#  1. a resistor from a node to itself ("R0 VBIAS VBIAS 23.7"): it carries no current; removed;
#  2. the resistance network of a device-cell port that is a well/body node is written as "<n>.n0"
#     while the port keeps the name "<n>#", which leaves the device body floating: renamed to the port.
#  3. Magic writes the parasitic R and C of a subcircuit in a different order (and with the two
#     terminals of a capacitor swapped) from one run to the next, so the same layout gave netlists
#     that ngspice solved to different last digits (and Liberty files that did not regenerate byte
#     for byte): each subcircuit's R and C elements are written in one canonical order, terminals
#     sorted, renumbered. The elements themselves are unchanged.
# Usage: tclsh flow/pex_clean.tcl <file.pex.spice>
set f [lindex $argv 0]
if {![file exists $f]} { puts stderr "error: no $f"; exit 2 }
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
set out {}; set ports {}; set dropped 0; set renamed 0
foreach l $lines {
    if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $l -> p]} { set ports $p }
    if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s} $l -> a b] && $a eq $b} { incr dropped; continue }
    set words {}
    foreach w [split $l " "] {
        if {[regexp {^(.+)\.n0$} $w -> base] && "$base#" in $ports} { set w "$base#"; incr renamed }
        lappend words $w
    }
    lappend out [join $words " "]
}
# canonical order of the parasitic R and C lines inside each subcircuit (they are two-terminal and
# symmetric; nothing else refers to their names)
proc canon_rc {lines} {
    set res {}; set rc {}
    set flush {
        foreach k {R C} {
            set items [lsort -index 1 [lmap e [lsearch -all -inline -index 0 $rc $k] {list $k [lrange $e 1 end]}]]
            set n 0
            foreach it $items { lassign [lindex $it 1] a b v; lappend res "$k$n $a $b $v"; incr n }
        }
        set rc {}
    }
    foreach l $lines {
        if {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> k a b v]} {
            if {[string compare $a $b] > 0} { set t $a; set a $b; set b $t }
            lappend rc [list $k $a $b $v]
            continue
        }
        if {[string match -nocase .ends* $l]} { eval $flush }
        lappend res $l
    }
    eval $flush
    return $res
}
set out [canon_rc $out]
set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
puts "pex_clean: $dropped self-loop resistors removed, $renamed body-node references joined to their port"
