# Helpers of flow/pex.tcl (run inside Magic) for a resistance extraction of npn13G2 cells that puts
# every wire's resistance in series with the device terminals. Why: see the header of flow/pex.tcl.
namespace eval pexterm {}
proc pexterm::readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc pexterm::writef {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# The names of a .ext file's nets: dict canonical name -> list of all its names (equivs).
proc pexterm::ext_nets {exttext} {
    set nets [dict create]
    foreach {- n} [regexp -all -inline -line {^node "([^"]+)"} $exttext] { dict set nets $n [list $n] }
    foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $exttext] {
        if {[dict exists $nets $a]} { dict lappend nets $a $b }
    }
    return $nets
}

# Every net that is not a port gets one port on a metal label of its own (a drive point for
# extresist); resistor bodies (a_*) carry no label. Returns the names made ports.
proc pexterm::make_drive_ports {cell} {
    set ext [readf $cell.ext]
    set ports [lmap {- p} [regexp -all -inline -line {^port "([^"]+)"} $ext] {set p}]
    set added {}
    set n 1000
    dict for {node names} [ext_nets $ext] {
        if {$node in $ports || [string match a_* $node]} continue
        set made 0
        foreach nm $names {
            if {[catch {findlabel $nm}]} continue
            # a device text on "comment" has no connectivity: not a drive point
            select clear
            select area label
            set lays [lmap l [lindex [what -list] 1] {expr {[lindex $l 0] eq $nm ? [lindex $l 1] : [continue]}}]
            select clear
            if {![llength $lays] || "comment" in $lays} continue
            port make [incr n]
            lappend added $nm
            set made 1
            break
        }
        if {!$made} { error "pex: net $node has no metal label to start its resistance extraction from" }
    }
    return $added
}

# dict: terminal point name "<inst>.B|C|E" -> {x y}, from the rnodes of a .res.ext text
proc pexterm::terminal_points {restext} {
    set pos [dict create]
    foreach {- n x y} [regexp -all -inline -line {^rnode "([^"]+\.[BCE])" \S+ \S+ (-?\d+) (-?\d+)} $restext] {
        dict set pos $n [list $x $y]
    }
    return $pos
}
# the instance whose emitter point lies nearest to (x y), within maxd (internal units)
proc pexterm::nearest_instance {pos x y maxd} {
    set best ""; set bd 1e18
    dict for {n p} $pos {
        if {![string match *.E $n]} continue
        lassign $p px py
        set d [expr {hypot($px-$x, $py-$y)}]
        if {$d < $bd} { set bd $d; set best [string range $n 0 end-2] }
    }
    return [expr {$bd <= $maxd ? $best : ""}]
}

# Rewrites <cell>.res.ext so every npn13G2 connects its base, emitter and collector to the points
# of its own instance, and drops those points' aliases from <cell>.ext so ext2spice keeps them apart
# (keep_points_apart; in a tree, <slices> the instance names of its slices: every pin-to-pin wire
# between two slices too).
proc pexterm::attach_npn_terminals {cell {slices {}}} {
    set rf $cell.res.ext; set ef $cell.ext
    set rt [readf $rf]
    set pos [terminal_points $rt]
    # an emitter lies within 10 um of its own strap label (the npn13G2 cell is 2.5 x 7 um)
    # (.ext "scale r c l": l is the length unit in centimicrons)
    if {![regexp -line {^scale \S+ \S+ (\S+)} $rt -> lscale]} { error "pex: no scale line in $rf" }
    set maxd [expr {10.0 / ($lscale / 100.0)}]
    set used {}; set out {}; set nmap 0
    foreach l [split $rt \n] {
        if {[regexp {^device msubckt npn13G2 (-?\d+) (-?\d+) } $l -> x y]} {
            set inst [nearest_instance $pos $x $y $maxd]
            if {$inst eq ""} { error "pex: no device-cell terminal points near the npn13G2 at ($x $y)" }
            # device msubckt npn13G2 x y x y "SUB" "B" len 0 "E" len attr "C" len 0
            set q [regexp -all -inline {"[^"]*"|\S+} $l]
            foreach {k t} {8 B 11 E 14 C} {
                if {![dict exists $pos $inst.$t]} { error "pex: npn13G2 $inst has no extracted point $inst.$t" }
                lset q $k "\"$inst.$t\""
                lappend used $inst.$t
            }
            set l [join $q " "]
            incr nmap
        }
        lappend out $l
    }
    writef $rf [join $out \n]
    set nd [keep_points_apart $ef $rt $used $slices]
    puts "pex: $nmap npn13G2 devices attached to their own terminal points ($nd aliases dropped)"
}
# ext2spice merges every pair of names an "equiv" line of the .ext joins. When both are points of
# the extracted network (rnodes), the wire between them is lost: the two become one node.
#  - every alias of an npn13G2 terminal point (<used>) is dropped: each terminal sees its own wire;
#  - a tree (<slices>: its slices' instance names): the aliases of each net are written anew so that
#    points of one slice join as they do when the slice is extracted alone, and points of two
#    slices, or of a slice and the tree's own wiring, stay apart: joined, the pins of two slices
#    (S1.Q0, S2A.D) were one node and the tree's wire between them, 86 ohm, was gone (the tree's
#    net name had joined S1's and S2A's aliases into one class). A slice's pin is a point of the
#    network only where it is a port, so in a tree (whose ports are its own) a slice's output pin
#    does not merge with its resistor's label as it does when the slice is extracted alone.
# Inside one cell the aliases stay as every slice is extracted and characterised. They merge some
# labels of a net that lie apart (a resistor's terminal label RS1.R1 with the output pin Q:
# ulx_ecl_lshift_2's QN comes out 3.3 ohm from its follower's emitter where the wire is 37.6):
# measured with them dropped, docs/extraction.md "Label points"; a row of reports/unmet.md.
# Returns the count of alias lines dropped or rewritten.
proc pexterm::slice_of {name slices} {
    set i [string first . $name]
    if {$i > 0 && [string range $name 0 $i-1] in $slices} { return [string range $name 0 $i-1] }
    return ""
}
proc pexterm::keep_points_apart {ef restext used {slices {}}} {
    set pts [dict create]
    foreach {- n} [regexp -all -inline -line {^rnode "([^"]+)"} $restext] { dict set pts $n 1 }
    set keep {}; set eq {}; set nd 0
    foreach l [split [readf $ef] \n] {
        if {[regexp {^equiv "([^"]+)" "([^"]+)"} $l -> a b]} {
            if {$a in $used || $b in $used} { incr nd; continue }
            if {[llength $slices]} { lappend eq $a $b; continue }
        }
        lappend keep $l
    }
    if {[llength $slices]} {
        # classes of the remaining aliases, then one chain per slice (and one for the tree's own)
        array set P {}
        foreach {a b} $eq {
            foreach n [list $a $b] { if {![info exists P($n)]} { set P($n) $n } }
            set ra [uf_find P $a]; set rb [uf_find P $b]
            if {$ra ne $rb} { set P($ra) $rb }
        }
        set cls [dict create]
        foreach n [lsort [array names P]] { dict lappend cls [uf_find P $n] $n }
        set out {}
        dict for {r names} $cls {
            set groups [dict create]
            set plain {}
            foreach n $names {
                if {[dict exists $pts $n]} { dict lappend groups [slice_of $n $slices] $n } else { lappend plain $n }
            }
            # names that are no point of the network only name the net: they join the tree's own
            # group, else the first slice's (a class without points keeps them all together)
            if {[llength $plain]} {
                set g [expr {[dict exists $groups ""] ? "" : [lindex [lsort [dict keys $groups]] 0]}]
                if {$g eq "" && ![dict exists $groups ""]} { dict set groups "" {} }
                dict set groups $g [concat [dict get $groups $g] $plain]
            }
            dict for {g ns} $groups {
                for {set i 1} {$i < [llength $ns]} {incr i} { lappend out "equiv \"[lindex $ns 0]\" \"[lindex $ns $i]\"" }
            }
        }
        set nd [expr {$nd + [llength $eq]/2}]
        set keep [concat $keep $out]
    }
    writef $ef [join $keep \n]
    return $nd
}
# Every resistor of the network whose two ends stay apart must reach the netlist: ext2spice leaves
# out, without a word, one whose two ends the .ext's remaining aliases join into one node. The
# count written must be the network's less exactly those (the aliases' classes by union-find).
proc pexterm::uf_find {var k} {
    upvar $var P
    while {[info exists P($k)] && $P($k) ne $k} { set k $P($k) }
    return $k
}
proc pexterm::check_resistors_written {cell spice} {
    array set P {}
    foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} [readf $cell.ext]] {
        set ra [uf_find P $a]; set rb [uf_find P $b]
        if {$ra ne $rb} { set P($ra) $rb }
        if {![info exists P($rb)]} { set P($rb) $rb }
    }
    set nres 0; set merged 0
    foreach {- a b} [regexp -all -inline -line {^resist "([^"]+)" "([^"]+)"} [readf $cell.res.ext]] {
        incr nres
        if {[uf_find P $a] eq [uf_find P $b]} { incr merged }
    }
    set nr [regexp -all -line {^R\S*\s} [readf $spice]]
    set want [expr {$nres - $merged}]
    if {$nr != $want} { error "pex: $spice holds $nr resistors; $cell.res.ext has $nres, of which $merged join two names of one node: $want expected" }
    puts "pex: $nr resistors written: the network's $nres less $merged whose ends the cell's aliases join"
}
