# Routing copy of a cell LEF: each edge signal pin keeps only its access zone at the cell edge.
# Usage: tclsh block/lef_access.tcl <in.lef> <out.lef> ?access_um?
#
# Why: Magic's `lef write` makes a pin of the metal3 wire under the port label, but not of the metal3
# of the via2 landing pad at the wire's inner end (Magic draws it as a contact), and `-hide` clears
# the obstruction in a halo around the whole pin. The router then sees free space where that pad is
# and may put an access via next to it: the via's 0.21 um pad against the 0.2 um wire leaves a notch
# the kit DRC flags (M3.b, 0.185 um). So the router gets the pin only within `access` um of the edge
# (the slice template's pins are reached from the channel beside the cell), and the rest of the pin
# wire, grown by the Metal3 spacing so it covers the hidden pad, becomes obstruction.
# VCC, VEE and VBIAS are left as they are (block/pnr.tcl connects them by abutment wires).
lassign $argv in out access
if {$access eq ""} { set access 1.0 }
set space 0.21   ;# Metal3 minimum spacing (M3.b)
if {![file exists $in]} { puts stderr "error: lef_access: no $in"; exit 2 }
set fh [open $in]; set lines [split [read $fh] \n]; close $fh

set res {}
set macro ""; set W 0; set pin ""; set layer ""; set extra {}
set macros {}
proc f {v} { return [format %.3f $v] }
foreach l $lines {
    if {[regexp {^\s*MACRO\s+(\S+)} $l -> macro]} { set extra {}; set W 0; lappend macros $macro }
    if {[regexp {^\s*SIZE\s+(\S+)\s+BY} $l -> W] && ![string is double -strict $W]} {
        puts stderr "error: lef_access: $in: macro $macro SIZE '$W' is not a number"; exit 2
    }
    if {[regexp {^\s*PIN\s+(\S+)} $l -> pin]} {}
    if {[regexp {^\s*END\s+(\S+)} $l -> e] && $e eq $pin} { set pin "" }
    if {[regexp {^\s*LAYER\s+(\S+)\s*;} $l -> layer]} {}
    if {$pin ne "" && $pin ni {VCC VEE VBIAS} && $layer eq "Metal3" &&
        [regexp {^(\s*)RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> ind x1 y1 x2 y2]} {
        if {$W <= 0} { puts stderr "error: lef_access: $in: macro $macro pin $pin before its SIZE"; exit 2 }
        if {$x1 <= 0.0 + 1e-6} {
            set zx2 [expr {min($x2, $access)}]
            lappend res "${ind}RECT [f $x1] [f $y1] [f $zx2] [f $y2] ;"
            if {$x2 > $access} { lappend extra [list $access [expr {$y1-$space}] [expr {$x2+$space}] [expr {$y2+$space}]] }
        } elseif {$x2 >= $W - 1e-6} {
            set zx1 [expr {max($x1, $W - $access)}]
            lappend res "${ind}RECT [f $zx1] [f $y1] [f $x2] [f $y2] ;"
            if {$x1 < $W - $access} { lappend extra [list [expr {$x1-$space}] [expr {$y1-$space}] [expr {$W-$access}] [expr {$y2+$space}]] }
        } else {
            puts stderr "error: lef_access: $macro pin $pin has a Metal3 shape off the cell edges ($x1 .. $x2 of $W)"
            exit 2
        }
        continue
    }
    # the macro's end: its obstruction gets the cut pin wires
    if {[regexp {^\s*END\s+(\S+)} $l -> e] && $e eq $macro} {
        if {[llength $extra]} {
            set obs [lsearch -exact -all $res "  OBS"]
            set rects [list "      LAYER Metal3 ;"]
            foreach r $extra { lassign $r a b c d; lappend rects "        RECT [f $a] [f $b] [f $c] [f $d] ;" }
            # insert before the OBS block's END (the last "  END" line before this)
            set k [expr {[llength $res] - 1}]
            while {$k >= 0 && [string trim [lindex $res $k]] ne "END"} { incr k -1 }
            if {[llength $obs] && $k > [lindex $obs end]} {
                set res [linsert $res $k {*}$rects]
            } else {
                lappend res "  OBS" {*}$rects "  END"
            }
        }
        set macro ""
    }
    lappend res $l
}
# a LEF cut short leaves a macro open; a file with no macro is no cell LEF
if {$macro ne ""} { puts stderr "error: lef_access: $in: MACRO $macro has no END (cut short?)"; exit 2 }
if {![llength $macros]} { puts stderr "error: lef_access: $in: no MACRO"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
puts "lef_access: $out (pins cut to $access um from the edge)"
