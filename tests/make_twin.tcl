# Makes a damaged copy (a "twin") of a cell from its sources, for the tests that must see it fail.
# Usage: tclsh tests/make_twin.tcl <kind> <cell> <outdir>     -> <outdir>/<cell>/ (a CELLS_DIR)
#   spacing  : a metal2 bar 0.10 um below the VCC rail (rule M2.b is 0.21 um)        -> DRC
#   contact  : the via1 on the tail transistor's base strap removed (VBIAS's only contact to it; a
#              cell without a tail, a buffer: its first current sink QS1)          -> LVS
#   ring     : the left side of the ptap1 guard ring removed                          -> slice check
#   dckswap  : the D/DN and CK/CKN pin labels swapped (data drives the clock pair)      -> LVS, simulation
#   innercut : the metal2 strap of the inner tail node T (clock-pair emitters to the tail collector,
#              y 13.4..14.0 um in a latch body) removed in the first body: T cut in three; a cell
#              without a latch body names its inner strap in params.tcl (twin_innercut
#              {layer y1 y2 min_width}, the first such rect is removed)                    -> LVS
#   treegap | treeoverlap: a tree's slice S2B 0.2 um right / left of its abutment        -> tree check
#   treerail : a tree's own VCC rail past its first row's slices removed                     -> tree check
#   treepin  : a tree's port label Q0 moved 0.3 um in from its right edge                    -> tree check
#   A tree's twin holds copies of every other cell too (its slices and the params they read);
#   spacing puts the bar under the tree's own rail, contact removes the via params.tcl names
#   (twin_contact), ring removes the left side of its first slice's ring.
#   magcut   : the top .mag cut after half its bytes (a copy stopped half way)             -> make gds
#   maggarbage: a line Magic cannot parse put in the middle of the top .mag's paint         -> make gds
#   pexfloat|pexcut <cell> <pex.spice> <out.spice>: a capacitor-only node added / the first
#              npn13G2's emitter cut from its net's resistors                          -> pex check
#   pexmerge <tree> <pex.spice> <out.spice>: a tree's slice pin S1.Q0 merged into S2A.D, the tree's
#              wire between them dropped                                                -> pex check
#   pexnx <cell> <pex.spice> <out.spice>: the first npn13G2's Nx one more than its layout's (what
#              the extraction gave before flow/pex_clean.tcl wrote the layout's Nx)   -> pex check
#   tailhalf <cell> <pex.spice> <out.spice>: every tail-mirror emitter resistor of the extracted
#              netlist replaced by two in series (half the mirrored current; the bias master
#              untouched) -> swing; a cell without a tail (a buffer): its current sinks QS<k>
#              -> rate
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow slice.tcl]
source [file join $root flow rates.tcl]
source [file join $root flow cell_kind.tcl]
lassign $argv kind cell out
if {$kind eq "pexnx"} {
    lassign $argv - cell pex twin
    if {![file exists $pex]} { puts stderr "error: no extracted netlist $pex"; exit 2 }
    set fh [open $pex]; set lines [split [read $fh] \n]; close $fh
    set done ""
    set lines [lmap l $lines {
        if {$done eq "" && [regexp {^(X\S+)\s.*\snpn13G2\s.*Nx=(\d+)} $l -> dev n]} {
            set done "$dev Nx $n -> [expr {$n+1}]"
            regsub {Nx=\d+} $l "Nx=[expr {$n+1}]"
        } else { set l }
    }]
    if {$done eq ""} { puts stderr "error: pexnx: no npn13G2 with an Nx in $pex"; exit 2 }
    set fh [open $twin w]; puts -nonewline $fh [join $lines \n]; close $fh
    puts "twin pexnx of $cell in $twin ($done)"
    exit 0
}
if {$kind eq "pexmerge"} {
    # a tree's extraction with the first slice pin it holds (S1.Q0) merged into the next slice's pin
    # on its net (S2A.D): the tree's wire between them dropped, as when ext2spice merged the two
    # names (flow/pex_terminals.tcl keep_points_apart) -> flow/pex_check.tcl
    lassign $argv - cell pex twin
    if {![file exists $pex]} { puts stderr "error: no extracted netlist $pex"; exit 2 }
    set fh [open $pex]; set t [read $fh]; close $fh
    set a S1.Q0; set b S2A.D
    if {![regexp -line "\\s[string map {. \\.} $a](\\s|$)" $t]} { puts stderr "error: pexmerge: no node $a in $pex"; exit 2 }
    set out {}; set n 0
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[regexp {^[RCX]} $l]} {
            set w [lmap x $w {expr {$x eq $a ? $b : $x}}]
            # a resistor from the merged node to itself is what ext2spice leaves out
            if {[string match R* [lindex $w 0]] && [lindex $w 1] eq [lindex $w 2]} { incr n; continue }
            set l [join $w " "]
        }
        lappend out $l
    }
    set fh [open $twin w]; puts -nonewline $fh [join $out \n]; close $fh
    puts "twin pexmerge of $cell in $twin ($a merged into $b, $n resistor(s) dropped)"
    exit 0
}
if {$kind in {pexfloat pexcut pexjoin}} {
    # pexfloat: a node joined to the cell only through capacitors (what a resistor body was before
    #           kit fix K12) -> flow/pex_check.tcl
    # pexcut:   the resistors of the first npn13G2's emitter point removed: the device is cut from
    #           its net (what an extraction that loses a terminal's wire gives) -> flow/pex_check.tcl
    # pexjoin:  the first npn13G2's base moved onto the node at the other end of its wire, the wire's
    #           resistor dropped (a terminal on the net's name, as the hierarchical extraction gave)
    lassign $argv - cell pex twin
    if {![file exists $pex]} { puts stderr "error: no extracted netlist $pex"; exit 2 }
    set fh [open $pex]; set lines [split [read $fh] \n]; close $fh
    set out {}; set top 0; set done 0; set cut ""
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt $cell\\s" $l]} { set top 1 }
        if {$top && $cut eq "" && [regexp {^X\S+\s+\S+\s+\S+\s+(\S+\.E)\s+\S+\s+npn13G2} $l -> cut]} {}
        if {$top && $kind eq "pexfloat" && [regexp -nocase {^\.ends} $l] && !$done} {
            lappend out "Cfloat1 ulx_float VEE 1f" "Cfloat2 ulx_float VCC 0.1f"; set done 1
        }
        if {$top && [regexp -nocase {^\.ends} $l]} { set top 0 }
        lappend out $l
    }
    if {$kind eq "pexjoin"} {
        set b [string range $cut 0 end-1]B
        set r [lsearch -inline -regexp $out "^R\\S*\\s+(\\S+\\s+[string map {. \\.} $b]|[string map {. \\.} $b]\\s+\\S+)\\s"]
        if {$r eq ""} { puts stderr "error: no resistor at $b"; exit 2 }
        lassign [regexp -all -inline {\S+} $r] - ra rb
        set other [expr {$ra eq $b ? $rb : $ra}]
        set out [lmap l $out {expr {$l eq $r ? [continue] : [regsub -all "(^X\\S+\\s+\\S+\\s+)[string map {. \\.} $b](\\s)" $l "\\1$other\\2"]}}]
        set done 1; set cut "$b -> $other"
    }
    if {$kind eq "pexcut"} {
        if {$cut eq ""} { puts stderr "error: no npn13G2 emitter point in $cell"; exit 2 }
        set n [llength $out]
        set out [lmap l $out {expr {[regexp "^R\\S*\\s+(\\S+)\\s+(\\S+)\\s" $l -> a b] && ($a eq $cut || $b eq $cut) ? [continue] : $l}}]
        set done [expr {$n - [llength $out]}]
    }
    if {!$done} { puts stderr "error: $kind: nothing changed in $cell"; exit 2 }
    set fh [open $twin w]; puts -nonewline $fh [join $out \n]; close $fh
    puts "twin $kind of $cell in $twin[expr {$kind ne "pexfloat" ? " ($cut)" : ""}]"
    exit 0
}
if {$kind eq "rateup"} {
    # rateup <cell> <rates.csv> <out.csv>: the cell's hbt_typ 27 C fan-out-of-one bracket moved up
    # by its own width (works at the old fails end): a rate claimed higher than measured
    lassign $argv - cell rates twin
    if {![file readable $rates]} { puts stderr "error: no rates file $rates"; exit 2 }
    if {[catch {ulx::read_rates $rates} rows]} { puts stderr "error: $rows"; exit 2 }
    set n 0
    set out [list [join $ulx::rates_header ,]]
    foreach r $rows {
        lassign [dict values $r] c corner t load lo hi
        if {$c eq $cell && $corner eq "hbt_typ" && $t == 27 && $load eq "fo1" && $lo ne "" && $hi ne ""} {
            incr n; dict set r works_ghz $hi; dict set r fails_ghz [format %.3f [expr {2*$hi - $lo}]]
        }
        lappend out [join [dict values $r] ,]
    }
    if {$n != 1} { puts stderr "error: no hbt_typ 27 C fo1 bracket of $cell in $rates"; exit 2 }
    set fh [open $twin w]; puts $fh [join $out \n]; close $fh
    puts "twin rateup of $cell in $twin"
    exit 0
}
if {$kind eq "chainup"} {
    # chainup <figure> <chain.csv> <out.csv>: the hbt_typ 27 C bracket of that figure (first | chain)
    # moved up by its own width: a chain rate claimed higher than measured
    lassign $argv - fig rates twin
    if {![file readable $rates]} { puts stderr "error: no chain rates file $rates"; exit 2 }
    set fh [open $rates]; set lines [split [string trim [read $fh]] \n]; close $fh
    set n 0
    set out [lmap l $lines {
        lassign [split $l ,] st corner t f lo hi
        if {$corner eq "hbt_typ" && $t eq "27" && $f eq $fig && $lo ne "" && $hi ne ""} {
            incr n; set l [join [list $st $corner $t $f $hi [format %.3f [expr {2*$hi - $lo}]]] ,]
        }
        set l
    }]
    if {$n != 1} { puts stderr "error: no hbt_typ 27 C $fig bracket in $rates"; exit 2 }
    set fh [open $twin w]; puts $fh [join $out \n]; close $fh
    puts "twin chainup ($fig) in $twin"
    exit 0
}
if {$kind eq "tailhalf"} {
    # The extraction is flat (flow/pex.tcl): the tail npn13G2 instances are X<..>QT.<k>; the tail
    # resistor of each is the rppd between its emitter's net and VEE's (nets: joined by resistors).
    lassign $argv - cell pex twin
    if {![file exists $pex]} { puts stderr "error: no extracted netlist $pex"; exit 2 }
    set fh [open $pex]; set lines [split [read $fh] \n]; close $fh
    array set parent {}
    proc find {x} { global parent; if {![info exists parent($x)]} { set parent($x) $x }; while {$parent($x) ne $x} { set x $parent($x) }; return $x }
    set top 0; set tails {}
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt $cell\\s" $l]} { set top 1; continue }
        if {$top && [regexp -nocase {^\.ends} $l]} break
        if {!$top} continue
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s} $l -> a b]} { set parent([find $a]) [find $b] }
        if {[regexp {^X(\S*QT)\.\d+\s+\S+\s+\S+\s+(\S+)\s+\S+\s+npn13G2} $l -> inst e]} { lappend tails $e }
        if {[regexp {^X(\S*QS\d*)\.\d+\s+\S+\s+\S+\s+(\S+)\s+\S+\s+npn13G2} $l -> inst e]} { lappend sinks $e }
    }
    if {![llength $tails] && [info exists sinks]} { set tails $sinks }
    if {![llength $tails]} { puts stderr "error: no tail npn13G2 (X*QT.<k>) or current sink (X*QS<k>.<k>) in $cell"; exit 2 }
    set enets [lsort -unique [lmap e $tails {find $e}]]
    set vee [find VEE]
    set out {}; set top 0; set n 0
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt $cell\\s" $l]} { set top 1 }
        if {$top && [regexp {^(X\S+) (\S+) (\S+) (\S+) rppd (.*)$} $l -> nm a b body prm]} {
            set na [find $a]; set nb [find $b]
            if {($na in $enets && $nb eq $vee) || ($nb in $enets && $na eq $vee)} {
                lappend out "$nm $a ${nm}_half $body rppd $prm" "${nm}b ${nm}_half $b $body rppd $prm"
                incr n; continue
            }
        }
        lappend out $l
    }
    if {$n != [llength $enets]} { puts stderr "error: expected one tail rppd per tail ([llength $enets]), found $n"; exit 2 }
    set fh [open $twin w]; puts -nonewline $fh [join $out \n]; close $fh
    puts "twin tailhalf of $cell in $twin ($n tail resistors doubled)"
    exit 0
}
if {$kind ni {spacing contact ring dckswap innercut magcut maggarbage treegap treeoverlap treerail treepin}} { puts stderr "error: unknown twin kind '$kind' (spacing, contact, ring, dckswap, innercut, magcut, maggarbage, treegap, treeoverlap, treerail, treepin, tailhalf)"; exit 2 }
set src [file join $root cells $cell]
if {![file isdirectory $src]} { puts stderr "error: unknown cell '$cell'"; exit 2 }
set dst [file join $out $cell]
file delete -force $dst
file mkdir $out
file copy $src $dst
# a tree (params.tcl cell_kind tree) is built from its slices, whose params.tcl read other cells'
# (ulx_ecl_demux2 the ECL latch's): every other cell of the library goes into the copy's CELLS_DIR
# too, unchanged (a kind that damages a slice says so below). Tests give a tree's twin a folder of
# its own: the copy replaces the cells already there.
set is_tree [ulx::is_tree $src]
if {$is_tree} {
    foreach d [glob -type d [file join $root cells ulx_*]] {
        set u [file tail $d]
        if {$u eq $cell} continue
        file delete -force [file join $out $u]
        file copy $d [file join $out $u]
    }
}
set mag [file join $dst $cell.mag]
set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
proc u {v} { return [expr {int(round($v*200))}] }
# Index of the first "rect" under << layer >> for which the test script returns true.
proc find_rect {layer test} {
    set cur ""
    set i -1
    foreach l $::lines {
        incr i
        if {[regexp {^<< (\S+) >>} $l -> cur]} continue
        if {$cur eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> x1 y1 x2 y2]} {
            if {[apply [list {x1 y1 x2 y2} $test] $x1 $y1 $x2 $y2]} { return $i }
        }
    }
    return -1
}
# a tree's own VCC rail past its first row's slices (the first metal2 rect on the rail's band over
# 20 um long): its line index
proc tree_own_rail {} {
    set i [find_rect metal2 "expr {\$y1 == [u [lindex $slice::vcc_band 0]] && \$x2-\$x1 > [u 20.0]}"]
    if {$i < 0} { puts stderr "error: $::cell draws no VCC rail of its own past its first row's slices"; exit 2 }
    return $i
}
proc width_of {} {
    foreach l $::lines { if {[regexp {^string FIXED_BBOX 0 0 (\d+) (\d+)} $l -> w h]} { return $w } }
    error "no FIXED_BBOX"
}
switch $kind {
    spacing {
        # a 2 um bar 0.10 um below the VCC rail, where no other metal2 comes within 0.3 um of it (a
        # column that runs up into the rail there would merge with the bar: no spacing left to break);
        # the first such place from x = 9 um on. In a tree: under its own first row's rail where the
        # tree draws it itself, past the row's slices (the slices' metal2 is not in the tree's file)
        set y2 [u [expr {[lindex $slice::vcc_band 0]-0.10}]]
        set x0 [u 9.0]
        if {$is_tree} {
            regexp {^rect (-?\d+)} [lindex $lines [tree_own_rail]] -> x0
            set x0 [expr {$x0 + [u 9.0]}]
        }
        set y1 [expr {$y2-[u 0.3]}]
        set rail [u [lindex $slice::vcc_band 0]]
        set W [width_of]
        set x ""
        for {set xa $x0} {$xa + [u 2.0] <= $W - [u 1.0]} {incr xa [u 0.5]} {
            set xb [expr {$xa + [u 2.0]}]; set m [u 0.3]
            if {[find_rect metal2 "expr {\$y1 < $rail && \$x2 > $xa - $m && \$x1 < $xb + $m && \$y2 > $y1 - $m}"] < 0} { set x $xa; break }
        }
        if {$x eq ""} { puts stderr "error: no free place for the spacing bar under the VCC rail of $cell"; exit 2 }
        set i [lsearch -exact $lines "<< metal2 >>"]
        set lines [linsert $lines [expr {$i+1}] "rect $x $y1 [expr {$x + [u 2.0]}] $y2"]
    }
    contact {
        # a tree: the via its params.tcl names (twin_contact {layer x y}: the only contact of a node in
        # the tree's own wiring), removed
        if {$is_tree} {
            set ip [interp create]; $ip eval [list source [file join $src params.tcl]]
            if {![$ip eval {info exists twin_contact}]} { puts stderr "error: tree $cell names no twin_contact in its params.tcl"; exit 2 }
            lassign [$ip eval {set twin_contact}] layer x y
            interp delete $ip
            set x [u $x]; set y [u $y]
            set i [find_rect $layer "expr {\$x1 < $x && \$x2 > $x && \$y1 < $y && \$y2 > $y}"]
            if {$i < 0} { puts stderr "error: no $layer at the twin_contact point in $cell"; exit 2 }
            set lines [lreplace $lines $i $i]
        } else {
            # the base strap via of the (first) tail npn, the instance named QT or <prefix>_QT: placed
            # flipped (C north), its base strap is 1.135 um below its origin. Found by the instance, not
            # by height alone: the ECL cells have their follower sinks on the tail's row as well.
            set x ""
            set dev [expr {[lsearch -regexp $lines {^use \S+\s+(\S+_)?QT$}] >= 0 ? "QT" : "QS1"}]
            for {set k 0} {$k < [llength $lines]} {incr k} {
                if {[regexp "^use \\S+\\s+(\\S+_)?$dev\$" [lindex $lines $k]]} {
                    for {set j $k} {$j < $k+4} {incr j} {
                        if {[regexp {^transform 1 0 (-?\d+) 0 -1 (-?\d+)} [lindex $lines $j] -> x y0]} break
                    }
                    break
                }
            }
            if {$x eq ""} { puts stderr "error: no flipped tail npn (instance QT) or sink (QS1) in $cell"; exit 2 }
            set y [expr {$y0-[u 1.135]}]
            set i [find_rect via1 "expr {\$x1 < $x && \$x2 > $x && \$y1 < $y && \$y2 > $y}"]
            # a strap via beside the device's centre line (the buffers' sinks): the one on that strap, within
            # its half length (0.92 um at Nx 1)
            if {$i < 0} { set i [find_rect via1 "expr {abs((\$x1+\$x2)/2.0 - $x) < [u 0.92] && \$y1 < $y && \$y2 > $y}"] }
            if {$i < 0} { puts stderr "error: no via1 on the tail base strap in $cell"; exit 2 }
            set lines [lreplace $lines $i $i]
        }
    }
    dckswap {
        set map {D CK CK D DN CKN CKN DN}
        set n 0
        set lines [lmap l $lines {
            if {[regexp {^flabel .* (\S+)$} $l -> name] && [dict exists $map $name]} {
                incr n; regsub { \S+$} $l " [dict get $map $name]"
            } else { set l }
        }]
        if {$n != 4} { puts stderr "error: $cell has no D/DN/CK/CKN pins to swap"; exit 2 }
    }
    innercut {
        # the T strap of tools/draw/cml.tcl: metal2 from QC1 to QC2 at y2 = 13.7 um, 0.6 um wide;
        # or the strap the cell names (params.tcl twin_innercut)
        set ip [interp create]; $ip eval [list source [file join $src params.tcl]]
        set spec [expr {[$ip eval {info exists twin_innercut}] ? [$ip eval {set twin_innercut}] : {metal2 13.4 14.0 5.0}}]
        interp delete $ip
        lassign $spec layer ya yb wmin
        set ya [u $ya]; set yb [u $yb]; set wmin [u $wmin]
        set i [find_rect $layer "expr {\$y1 == $ya && \$y2 == $yb && \$x2-\$x1 > $wmin}"]
        if {$i < 0} { puts stderr "error: no inner-node $layer strap at y [lindex $spec 1]..[lindex $spec 2] um in $cell"; exit 2 }
        set lines [lreplace $lines $i $i]
    }
    treegap - treeoverlap {
        # a tree's second-row slice S2B placed 0.2 um right of its abutment (a gap) or left of it (an
        # overlap): the tree check must refuse both sides
        set dx [expr {$kind eq "treegap" ? [u 0.2] : -[u 0.2]}]
        set k [lsearch -regexp $lines {^use \S+\s+S2B$}]
        if {$k < 0} { puts stderr "error: $cell has no instance S2B"; exit 2 }
        if {![regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} [lindex $lines $k+2] -> x y]} { puts stderr "error: S2B's transform is not where it was expected"; exit 2 }
        lset lines $k+2 "transform 1 0 [expr {$x+$dx}] 0 1 $y"
    }
    treerail {
        # the tree's own VCC rail past its first row's slices removed: the row's rail no longer runs
        # to the tree's right edge
        set i [tree_own_rail]
        set lines [lreplace $lines $i $i]
    }
    treepin {
        # the port label Q0 and its metal moved 0.3 um in from the tree's right edge
        set n 0
        set lines [lmap l $lines {
            if {[regexp {^flabel (\S+) s (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.* Q0)$} $l -> ll x1 y1 x2 y2 rest]} {
                incr n; set l "flabel $ll s [expr {$x1-[u 0.3]}] $y1 [expr {$x2-[u 0.3]}] $y2 $rest"
            }
            set l
        }]
        if {$n != 1} { puts stderr "error: $cell has no port label Q0"; exit 2 }
    }
    magcut {
        set t [join $lines \n]
        set lines [split [string range $t 0 [expr {[string length $t]/2 - 1}]] \n]
    }
    maggarbage {
        # in the middle of the file, between two rect lines of a paint section
        set i [expr {[llength $lines]/2}]
        while {$i < [llength $lines] && ![string match "rect *" [lindex $lines $i]]} { incr i }
        if {$i >= [llength $lines]} { puts stderr "error: no paint in the second half of $cell.mag"; exit 2 }
        set lines [linsert $lines $i "ulvex twin: this line is no Magic syntax"]
    }
    ring {
        # a tree draws no ring of its own: its first slice's ring loses its left side in the copy
        if {$is_tree} {
            # (its first "use" line's cell: the slice of row A's first place)
            regexp -line {^use (\S+)\s} [join $lines \n] -> first
            set mag [file join $out $first $first.mag]
            set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
        }
        set a [u $slice::ring_in]; set b [u [expr {$slice::ring_in+$slice::ring_w}]]
        foreach layer {ptapdiff ptapdiffcont} {
            while {[set i [find_rect $layer "expr {\$x1 >= $a && \$x2 <= $b}"]] >= 0} { set lines [lreplace $lines $i $i] }
        }
    }
}
set fh [open $mag w]; puts -nonewline $fh [join $lines \n]; close $fh
puts "twin $kind of $cell in $dst"
