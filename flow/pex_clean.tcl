# Tidies Magic's extracted netlist in place, changing no element value:
#  1. the ports flow/pex.tcl made only as drive points for extresist (listed in <file>.added) are
#     taken off the .subckt line: they are inner nets of the cell;
#  2. each npn13G2 is named after its layout instance, X<inst>.<k> (k counts the emitters of a
#     multi-emitter instance), so the bench's device figures (Vce, avalanche, the BVCEO exception's
#     name pattern) name the device a designer sees in the layout;
#  3. Magic writes the parasitic R and C in a different order (and with the two terminals of a
#     capacitor swapped) from one run to the next, so the same layout gave netlists that ngspice
#     solved to different last digits (and Liberty files that did not regenerate byte for byte):
#     the R and C elements are written in one canonical order, terminals sorted, renumbered.
#  4. each npn13G2 gets the emitter count of its layout instance, Nx=<N> from the kit generator
#     cell it places (ulx_npn_nx<N>, read from the cell's .mag and, for a tree, from the .mag of each
#     library cell it places, flow/npn_nx.tcl): Magic extracts an npn13G2 as one device of one
#     emitter's size (we, le) whatever its Nx, so an Nx=2 tail simulated as Nx=1.
# In a tree the instance is the path Magic's flatten writes, <slice>.<inst> (XS1.L1_QC1.0).
# A resistor from a node to itself means a terminal point was merged into its net (the series
# resistance lost): an error, not something to drop.
# Usage: tclsh flow/pex_clean.tcl <file> <cell.mag>
lassign $argv f mag
if {![file exists $f]} { puts stderr "error: no $f"; exit 2 }
set fh [open $f]; set raw [split [read $fh] \n]; close $fh
# a .subckt line continued on "+" lines is joined into one (its ports are edited below)
set lines {}; set prev_subckt 0
foreach l $raw {
    if {$prev_subckt && [string index $l 0] eq "+"} { lset lines end "[lindex $lines end] [string trim [string range $l 1 end]]"; continue }
    set prev_subckt [regexp -nocase {^\.subckt\s} $l]
    lappend lines $l
}
if {$mag eq "" || ![file readable $mag]} { puts stderr "error: pex_clean needs the cell's .mag (the npn13G2 emitter counts)"; exit 2 }
source [file join [file dirname [file normalize [info script]]] npn_nx.tcl]
set nxof [npn_nx::of_mag $mag]
set added {}
if {[file exists $f.added]} { set fh [open $f.added]; set added [split [string trim [read $fh]] \n]; close $fh }

proc npn_name {nodes count_var} {
    upvar $count_var count
    lassign $nodes c b e
    set inst [string range $e 0 end-2]
    if {$c ne "$inst.C" || $b ne "$inst.B" || $e ne "$inst.E"} { return "" }
    set k [expr {[dict exists $count $inst] ? [dict get $count $inst] : 0}]
    dict set count $inst [expr {$k + 1}]
    return "X$inst.$k"
}

set out {}; set count [dict create]; set nstrip 0; set nnamed 0
foreach l $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> name p]} {
        set keep [lmap x [split $p " "] {expr {$x ni $added ? $x : [continue]}}]
        incr nstrip [expr {[llength [split $p " "]] - [llength $keep]}]
        set l ".subckt $name [join $keep " "]"
    }
    if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v] && $a eq $b} {
        puts stderr "error: $f: resistor from $a to itself ($v ohm): a terminal point was merged into its net"
        exit 1
    }
    set w [split $l " "]
    if {[regexp -nocase {^X} [lindex $w 0]] && [lsearch -exact $w npn13G2] == 5} {
        set n [npn_name [lrange $w 1 3] count]
        if {$n ne ""} {
            lset w 0 $n; incr nnamed
            set inst [npn_nx::inst $n]
            if {![dict exists $nxof $inst]} { puts stderr "error: $f: npn13G2 $inst is no ulx_npn_nx<N> instance of $mag (nor of a library cell it places)"; exit 1 }
            if {[lsearch -glob $w Nx=*] >= 0} { puts stderr "error: $f: npn13G2 $inst already has an Nx"; exit 1 }
            lappend w Nx=[dict get $nxof $inst]
            set l [join $w " "]
        }
    }
    lappend out $l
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
puts "pex_clean: $nstrip drive-point ports made inner nets again, $nnamed npn13G2 named after their instances"
