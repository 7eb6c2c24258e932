# Checks an extracted netlist for DC paths, so it simulates without a shunt to ground:
#  - every node is a port or an end of a resistor or a device terminal (a node joined to the rest
#    only through capacitors floats at DC: ngspice needs ".option rshunt" to solve it);
#  - every device terminal reaches a port or another device terminal through resistors (a terminal
#    point left on its own is a device cut from its net);
#  - the cell's npn13G2 devices sit in its own subcircuit (a flat extraction) and each terminal is
#    a point of its own (<inst>.B|C|E) with at least one resistor: a terminal on the net's name
#    hangs beside the wire instead of at its end, without the wire's series resistance.
#  - every npn13G2 carries the Nx of its layout instance in the cell's .mag (ulx_npn_nx<N>; Magic
#    extracts one emitter's size whatever the count, flow/pex_clean.tcl writes it), and every such
#    instance, a tree's slices' too (flow/npn_nx.tcl), is extracted as exactly one npn13G2.
# Usage: tclsh flow/pex_check.tcl <netlist> <cell> <cell.mag>  -> "PEX CHECK PASS <cell>: ..." or exit 1
lassign $argv f cell mag
if {![file readable $f]} { puts stderr "PEX CHECK FAIL $cell: no netlist $f"; exit 2 }
if {![file readable $mag]} { puts stderr "error: no layout '$mag' (the npn13G2 emitter counts)"; exit 2 }
source [file join [file dirname [file normalize [info script]]] npn_nx.tcl]
set fh [open $f]; set text [read $fh]; close $fh
# logical lines of the cell's subcircuit (continuations joined). Every line must be one the check
# reads: a comment, a dot card, or inside the subcircuit an element Magic's extraction writes (R, C,
# X, Q); the subcircuit must end with .ends. A netlist cut short or holding a line of another kind is
# refused here: judged on what was left of it, it could pass.
set lines {}; set in 0; set ended 0; set ports {}; set unread {}
foreach l [split [string map {"\n+" " "} $text] \n] {
    set t [regexp -all -inline {\S+} $l]
    if {![llength $t] || [string index [lindex $t 0] 0] eq "*"} continue
    set w0 [lindex $t 0]
    if {[string equal -nocase $w0 .subckt] && [lindex $t 1] eq $cell} { set in 1; set ports [lrange $t 2 end]; continue }
    if {$in && [string match -nocase .ends* $w0]} { set ended 1; break }
    if {$in && [string toupper [string index $w0 0]] in {R C X Q} && [llength $t] >= 4} { lappend lines $t; continue }
    if {!$in && [string index $w0 0] eq "."} continue
    lappend unread [string range [string trim $l] 0 79]
}
if {!$in} { puts stderr "PEX CHECK FAIL $cell: no .subckt $cell in $f"; exit 1 }
if {!$ended} { puts stderr "PEX CHECK FAIL $cell: $f: the subcircuit $cell has no .ends (cut short)"; exit 1 }
if {[llength $unread]} {
    puts stderr "PEX CHECK FAIL $cell: $f: [llength $unread] line(s) the check cannot read, first: [lindex $unread 0]"
    exit 1
}

array set parent {}
proc find {x} { while {$::parent($x) ne $x} { set x $::parent($x) }; return $x }
proc join2 {a b} { set ra [find $a]; set rb [find $b]; if {$ra ne $rb} { set ::parent($ra) $rb } }
proc node {n} { if {![info exists ::parent($n)]} { set ::parent($n) $n } }

set dc {}; set terms {}; set npnterms {}; set nnpn 0; set rcount [dict create]; set npnnx {}
foreach p $ports { node $p; dict set dc $p 1 }
foreach t $lines {
    set k [string toupper [string index [lindex $t 0] 0]]
    set nodes [lmap x [lrange $t 1 end] {expr {[string first = $x] < 0 ? $x : [continue]}}]
    switch $k {
        R { lassign $nodes a b; node $a; node $b; join2 $a $b; dict set dc $a 1; dict set dc $b 1; dict incr rcount $a; dict incr rcount $b }
        C { foreach n [lrange $nodes 0 1] { node $n } }
        X - Q {
            # the last positional word is the model or subcircuit name
            foreach n [lrange $nodes 0 end-1] { node $n; dict set dc $n 1; lappend terms $n }
            if {[lindex $nodes end] eq "npn13G2"} {
                incr nnpn; lappend npnterms {*}[lrange $nodes 0 2]
                set nx ""; foreach x $t { regexp {^Nx=(\S+)$} $x -> nx }
                lappend npnnx [lindex $t 0] $nx
            }
        }
        default { foreach n $nodes { node $n; dict set dc $n 1 } }
    }
}
set bad {}
set want [npn_nx::of_mag $mag]
set ndev [dict create]
foreach {dev nx} $npnnx {
    set inst [npn_nx::inst $dev]
    if {![dict exists $want $inst]} { lappend bad "npn13G2 $dev: no ulx_npn_nx<N> instance $inst in the layout"; continue }
    dict incr ndev $inst
    if {$nx ne [dict get $want $inst]} { lappend bad "npn13G2 $dev has Nx '$nx', its layout instance $inst has Nx [dict get $want $inst]" }
}
# one npn13G2 for each generator instance of the layout, its own and its slices' (flow/npn_nx.tcl):
# a device lost (a whole slice's, in a tree) would otherwise pass, since only the devices found are
# looked up; and each carries its instance's whole Nx, so a second one would count its emitters twice
dict for {inst nx} $want {
    set k [expr {[dict exists $ndev $inst] ? [dict get $ndev $inst] : 0}]
    if {$k != 1} { lappend bad "layout instance $inst (ulx_npn_nx$nx) extracted as $k npn13G2, not one" }
}
if {!$nnpn} { lappend bad "no npn13G2 in the subcircuit of $cell itself: the extraction is not flat" }
foreach n [lsort -unique $npnterms] {
    if {![regexp {\.[BCE]$} $n] || ![dict exists $rcount $n]} { lappend bad "npn13G2 terminal on $n: not a point of its own with its wire's resistance" }
}
foreach n [lsort [array names parent]] {
    if {$n eq "0"} continue
    if {![dict exists $dc $n]} { lappend bad "node $n is joined to the circuit only through capacitors" }
}
# anchors of each resistor-connected group: ports and device terminals
set anchors [dict create]
foreach p $ports { dict lappend anchors [find $p] port:$p }
foreach n $terms { dict lappend anchors [find $n] term:$n }
foreach n [lsort -unique $terms] {
    if {$n in $ports} continue
    set a [lsort -unique [dict get $anchors [find $n]]]
    if {[llength $a] < 2} { lappend bad "device terminal $n reaches no port and no other device through wire" }
}
# A tree (its .mag places cells of the library): every pin of every slice is a point of its own
# (a node named <slice>.<pin>), unless a port of the tree lies on the same pin shape (it names that
# point). A slice's pin merged into another slice's pin, or into the tree's net elsewhere, is a
# wire of the tree lost (flow/pex_terminals.tcl keep_points_apart, why).
proc mag_pins {mag} {
    set fh [open $mag]; set t [read $fh]; close $fh
    return [lmap {- ll x1 y1 x2 y2 n} [regexp -all -line -inline {^flabel (\S+) s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $t] {list $n $ll $x1 $y1 $x2 $y2}]
}
set cdir [file dirname [file dirname [file normalize $mag]]]
set fh [open $mag]; set mt [read $fh]; close $fh
set tree_ports [mag_pins $mag]
set nodes [dict create]
foreach t $lines { foreach n [lrange $t 1 end] { dict set nodes $n 1 } }
set nslicepins 0
foreach {- c inst a b x d e y} [regexp -all -line -inline {^use (\S+)\s+(\S+)\ntimestamp \S+\ntransform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $mt] {
    set smag [file join $cdir $c $c.mag]
    if {![file exists $smag]} continue
    if {$a != 1 || $b != 0 || $d != 0 || $e != 1} { lappend bad "slice $inst is mirrored or turned: its pins are not checked"; continue }
    foreach pin [mag_pins $smag] {
        lassign $pin n ll x1 y1 x2 y2
        if {$n eq "sub!"} continue
        incr nslicepins
        if {[dict exists $nodes $inst.$n]} continue
        set named 0
        foreach tp $tree_ports {
            lassign $tp tn tl tx1 ty1 tx2 ty2
            if {$tl eq $ll && $tx1 < $x2+$x && $tx2 > $x1+$x && $ty1 < $y2+$y && $ty2 > $y1+$y} { set named 1; break }
        }
        if {!$named} { lappend bad "slice pin $inst.$n is no point of its own: merged into another node, the tree's wire to it lost" }
    }
}
if {[llength $bad]} {
    puts stderr "PEX CHECK FAIL $cell: [llength $bad] problem(s)"
    foreach b [lrange $bad 0 9] { puts stderr "  $b" }
    exit 1
}
puts "PEX CHECK PASS $cell: [array size parent] nodes, every node on a DC path, every device terminal wired, every npn13G2 with its layout's Nx[expr {$nslicepins ? ", each of its slices' $nslicepins pins a point of its own" : ""}]"
