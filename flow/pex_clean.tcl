# Repairs two known defects of Magic 8.3's extresist output in place, and nothing else:
#  1. a resistor from a node to itself ("R0 VBIAS VBIAS 23.7"): it carries no current; removed;
#  2. the resistance network of a device-cell port that is a well/body node is written as "<n>.n0"
#     while the port keeps the name "<n>#", which leaves the device body floating: renamed to the port.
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
set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
puts "pex_clean: $dropped self-loop resistors removed, $renamed body-node references joined to their port"
