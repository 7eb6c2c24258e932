# Abutment array: every cell of the library abutted to every other (and to itself) left/right, built
# by Magic from the cells' .mag, with the netlist the slice template promises.
# Usage: tclsh flow/abut.tcl ?-cells "c1 c2 .."? ?-out DIR? ?-mode array|mixed|gap?
#   array (default): per abutment family F (params.tcl abut_row, else ulx_<F>_*; ECL and CML
#                    slices never share a row, trees (params.tcl cell_kind tree, abut_row tree) are
#                    a family of their own): row <F>R0, every ordered pair (A,B) of the family's
#                    cells side by side, A left of B, unmirrored; row <F>MY, the same cells each
#                    mirrored left/right (a whole row flipped, data flowing right to left). The cell
#                    sequence is an Euler circuit of the complete directed graph with loops: n*n+1
#                    cells cover all n*n ordered pairs (one tree alone: tree|tree). Rows lie the
#                    family's tallest cell plus 4.8 um apart (a slice row 31.2 um, a tree row its
#                    rows and channels).
#   mixed (twin):    the first cell, a mirrored copy, the cell again: A|A' joins outputs to outputs,
#                    A'|A inputs to inputs; the library does not allow it and LVS must say so.
#   gap (twin):      the first cell twice, 0.1 um apart (off the abutment pitch) -> DRC and LVS.
# Writes DIR/ulx_abut.gds (Magic), DIR/ulx_abut.cdl (the cells' hand CDLs, a tree's with its
# .INCLUDEs inlined, every subckt once, and a generated top .SUBCKT), DIR/abut.txt (the placement).
# Default DIR: build/abut.
#
# The netlist says what the slice template (docs/conventions.md) promises of abutment: VCC (metal2),
# VEE (metal1) and VBIAS (metal3 track) run edge to edge and join along a row; a pin the cell declares
# as running through it (params.tcl abut_through) joins the facing neighbour's pin of that name; every
# other signal pin (inputs at the left edge, outputs at the right edge, on metal3 at different
# heights) stays its own net; the substrate sub! is one net. A tree has one VCC, VEE and VBIAS port
# (its rows' rails strapped inside it); beside another tree they join, and nothing else does: its
# signal pins sit at its edges (left: x = 0, right: x = W, read from its .mag labels) at heights
# where the facing tree has no pin. The netlist is not derived from the layout: LVS checks that the
# layout agrees.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] slice.tcl]
set root $ulx::root
set cdir [expr {[info exists ::env(CELLS_DIR)] ? $::env(CELLS_DIR) : [file join $root cells]}]
array set opt [list -cells "" -out [file join $root build abut] -mode array]
if {[llength $argv] % 2} { ulx::die "abut: usage: tclsh flow/abut.tcl ?-cells LIST? ?-out DIR? ?-mode array|mixed|gap?" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { ulx::die "abut: unknown option $k" }
    set opt($k) $v
}
if {$opt(-mode) ni {array mixed gap}} { ulx::die "abut: unknown mode '$opt(-mode)' (array, mixed, gap)" }
set cells $opt(-cells)
if {$cells eq ""} { set cells [lsort [lmap d [glob -nocomplain -type d [file join $cdir ulx_*]] {file tail $d}]] }
if {$cells eq ""} { ulx::die "abut: no cells under $cdir" }
set top ulx_abut
set rails [list VCC VEE VBIAS]

# Magic reads the cells from one staging folder (flow/magic_load.tcl ulx_stage); a tree's hand CDL
# is read with its .INCLUDEs inlined (flow/cdl_tree.tcl)
source [file join $root flow magic_load.tcl]
source [file join $root flow cdl_tree.tcl]

# .mag coordinates per um: the kit's lambda is 0.01 um; "magscale N D" makes a file unit N/D lambda
# (the cells are drawn at magscale 1 2, 0.005 um; Magic reads a file without the line at 1 1, 0.01 um)
proc mag_units {t} {
    if {[regexp -line {^magscale (\d+) (\d+)$} $t -> n d]} { return [expr {100.0*$d/$n}] }
    return 100.0
}
proc um {c v} { return [expr {$v/$::UNITS($c)}] }
# The height a cell must have: a slice the slice pitch; a tree (params.tcl cell_kind tree) its rows
# at the pitch with a routing channel of tree_channel um between two rows
proc expected_height {c ip} {
    if {[$ip eval {info exists cell_kind}] && [$ip eval {set cell_kind}] eq "tree"} {
        foreach v {tree_rows tree_channel} {
            if {![$ip eval [list info exists $v]]} { ulx::die "abut: $c is a tree (cell_kind tree) without $v in its params.tcl" }
        }
        set n [llength [$ip eval {set tree_rows}]]
        if {$n < 1} { ulx::die "abut: $c: tree_rows is empty" }
        return [list tree [expr {$n*$slice::pitch + ($n-1)*[$ip eval {set tree_channel}]}] "$n rows of $slice::pitch um and [expr {$n-1}] channels of [$ip eval {set tree_channel}] um"]
    }
    return [list slice $slice::pitch "the slice pitch"]
}

# per cell: width and height from FIXED_BBOX, pins from the hand CDL
foreach c $cells {
    set mag [file join $cdir $c $c.mag]
    set cdl [file join $cdir $c $c.cdl]
    foreach f [list $mag $cdl] { if {![file exists $f]} { ulx::die "abut: unknown cell '$c' (no $f)" } }
    set fh [open $mag]; set t [read $fh]; close $fh
    set UNITS($c) [mag_units $t]
    if {![regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $t -> w h]} { ulx::die "abut: $c.mag has no FIXED_BBOX 0 0 W H" }
    set W($c) [um $c $w]
    set H($c) [um $c $h]
    # pin label rectangles (for the top-level labels that name each instance's pins)
    foreach {- ll x1 y1 x2 y2 txt} [regexp -all -line -inline {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $t] {
        set LAB($c,$txt) [list $ll [um $c $x1] [um $c $y1] [um $c $x2] [um $c $y2]]
    }
    set fh [open $cdl]; set t [read $fh]; close $fh
    if {![regexp -nocase -line "^\\.SUBCKT\\s+$c\\s+(.*)$" [cdl::join_lines $t] -> pins]} { ulx::die "abut: no .SUBCKT $c in $cdl" }
    set PINS($c) $pins
    # abutment family: params.tcl abut_row, else the name's family (ulx_<family>_...): the
    # conventions keep ECL and CML slices in separate rows (own VBIAS master)
    set FAM($c) [lindex [split $c _] 1]
    # through pins: declared in the cell's params.tcl (set abut_through {CK CKN}); none if unset
    set THROUGH($c) {}
    set ip [interp create]
    set pf [file join $cdir $c params.tcl]
    if {[file exists $pf]} {
        if {[catch {$ip eval [list source $pf]} e]} { ulx::die "abut: $pf: $e" }
        if {[$ip eval {info exists abut_through}]} { set THROUGH($c) [$ip eval {set abut_through}] }
        if {[$ip eval {info exists abut_row}]} { set FAM($c) [$ip eval {set abut_row}] }
    }
    lassign [expected_height $c $ip] KIND($c) hx why
    interp delete $ip
    if {abs($H($c)-$hx) > 1e-6} { ulx::die "abut: $c is $H($c) um tall, not $hx um ($why)" }
    foreach p $THROUGH($c) { if {$p ni $pins} { ulx::die "abut: $c: through pin $p is not a pin of its CDL" } }
    # the netlist text: a tree's with its slices' CDLs inlined (one substrate: .GLOBAL sub!)
    if {[catch {cdl::inline $cdl} CDL($c)]} { ulx::die "abut: $CDL($c)" }
    foreach r $rails { if {$r ni $pins} { ulx::die "abut: $c has no $r pin" } }
    foreach p $pins { if {![info exists LAB($c,$p)]} { ulx::die "abut: $c.mag has no pin label $p" } }
    # a tree's pins on its left and right edge, from its labels (its pins are its slices' pins at
    # other heights, so the slice template's lists do not say which edge holds which)
    if {$KIND($c) eq "tree"} {
        foreach side {left right} { set EDGE($c,$side) {} }
        foreach p $pins {
            lassign $LAB($c,$p) - x1 - x2
            if {abs($x1) < 1e-6} { lappend EDGE($c,left) $p }
            if {abs($x2-$W($c)) < 1e-6} { lappend EDGE($c,right) $p }
        }
    }
}
# a tree's rows join only a tree's rails: a tree never shares a row with a slice
foreach c $cells {
    foreach d $cells {
        if {$FAM($c) eq $FAM($d) && $KIND($c) ne $KIND($d)} { ulx::die "abut: $c ($KIND($c)) and $d ($KIND($d)) are both in abutment family $FAM($c); a tree's rows join slices only inside it" }
    }
}
# Device sub-cells of one name must be the same cell in every folder (one name, one layout in a
# GDS): Magic reads every cell from one staging folder, which ulx_stage fills only when each name
# is one layout but for its timestamp line (it names both files otherwise).
file delete -force $opt(-out)
file mkdir $opt(-out)
set out [file normalize $opt(-out)]
set stage [file join $out mag_stage]
if {[catch {ulx_stage $cdir $cells $stage} err]} { ulx::die "abut: $err" }

# Euler circuit over all ordered pairs (with loops) of n cells: Hierholzer
proc euler {n} {
    for {set u 0} {$u < $n} {incr u} { set out($u) {}; for {set v [expr {$n-1}]} {$v >= 0} {incr v -1} { lappend out($u) $v } }
    set stack {0}; set path {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        if {[llength $out($u)]} {
            lappend stack [lindex $out($u) end]
            set out($u) [lrange $out($u) 0 end-1]
        } else {
            lappend path $u
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $path]
}

# rows: list of {name y {cell flipped gap_before} ...}
# Rows are not abutted vertically (docs/conventions.md): a row lies the tallest cell of its family
# plus 4.8 um above the one below (the rails of two rows never meet)
set rowgap 4.8
set c0 [lindex $cells 0]
switch $opt(-mode) {
    array {
        # one pair of rows per abutment family (cells of different families never share a row)
        set rows {}
        set y 0.0
        foreach fam [lsort -unique [lmap c $cells {set FAM($c)}]] {
            set fc [lmap c $cells {expr {$FAM($c) eq $fam ? $c : [continue]}}]
            set rowpitch [expr {[tcl::mathfunc::max {*}[lmap c $fc {set H($c)}]] + $rowgap}]
            set seq [lmap i [euler [llength $fc]] {lindex $fc $i}]
            set F [string toupper $fam]
            lappend rows [list ${F}R0 $y [lmap c $seq {list $c 0 0.0}]]
            lappend rows [list ${F}MY [expr {$y+$rowpitch}] [lmap c $seq {list $c 1 0.0}]]
            set y [expr {$y+2*$rowpitch}]
        }
    }
    mixed { set rows [list [list MIX 0.0 [list [list $c0 0 0.0] [list $c0 1 0.0] [list $c0 0 0.0]]]] }
    gap   { set rows [list [list GAP 0.0 [list [list $c0 0 0.0] [list $c0 0 0.1]]]] }
}

# Placement: instances with their row, position and orientation
set place {}
set inst {}
set npairs 0
foreach row $rows {
    lassign $row rn y items
    set x 0.0
    set i 0
    foreach it $items {
        lassign $it c flip gap
        set x [expr {$x + $gap}]
        set name ${rn}_$i
        lappend place [format "%-8s %-24s %-8s x %9.3f .. %9.3f  y %7.3f" $name $c [expr {$flip ? "mirrored" : "-"}] $x [expr {$x+$W($c)}] $y]
        lappend inst [list $name $c $rn $flip $x $y]
        if {$i > 0} { incr npairs }
        set x [expr {$x + $W($c)}]
        incr i
    }
}

# Nets (union-find over instance pins): each pin its own net, except
#  - VCC, VEE, VBIAS: one net per row (edge to edge in every cell);
#  - a cell's through pins (params.tcl: abut_through, inputs whose metal3 also runs to its right edge
#    at the same height) join the neighbour's pin of the same name on the facing edge.
# Nothing else is joined: any other contact across an edge is a short the LVS must report.
proc find {k} {
    while {$::UF($k) ne $k} { set k $::UF($k) }
    return $k
}
proc union {a b} {
    set ra [find $a]; set rb [find $b]
    if {$ra ne $rb} { set ::UF($rb) $ra }
}
foreach it $inst {
    lassign $it name c rn
    foreach p $PINS($c) { set UF($name,$p) $name,$p }
}
# the named pins on a cell's original left or right edge: a slice's by the slice template's lists,
# a tree's by where its labels sit (x = 0, x = W)
proc edge_pins {c side} {
    set ps {}
    foreach p $::PINS($c) {
        if {$::KIND($c) eq "tree"} {
            set at [expr {$p in $::EDGE($c,$side)}]
        } else {
            set at [expr {$side eq "left" ? $p in $slice::left_pins : $p in $slice::right_pins}]
        }
        if {$p in $::THROUGH($c) || $at} { lappend ps $p }
    }
    return $ps
}
set prev ""
set joins {}
foreach it $inst {
    lassign $it name c rn flip
    if {$prev ne "" && [lindex $prev 2] eq $rn} {
        lassign $prev pn pc - pflip
        foreach r $rails { union $pn,$r $name,$r }
        # the left cell's side facing right and the right cell's side facing left
        set lp [edge_pins $pc [expr {$pflip ? "left" : "right"}]]
        set rp [edge_pins $c [expr {$flip ? "right" : "left"}]]
        foreach p $lp {
            if {$p in $rp && ($p in $THROUGH($pc) || $p in $THROUGH($c))} {
                union $pn,$p $name,$p
                lappend joins "$pn.$p-$name.$p"
            }
        }
    }
    set prev $it
}
proc netname {k} {
    set r [find $k]
    lassign [split $r ,] n p
    # a rail is named after its row, a signal after its first pin
    if {$p in $::rails} { return ${p}_[lindex [split $n _] 0] }
    return ${n}_$p
}

# Magic batch script: every cell and what it places from the one staging folder (flow/magic_load.tcl:
# with a folder per cell on the search path, Magic met each device cell once per folder and renamed
# the second copy, "Cell name conflict")
set ms [list "addpath $stage" "locking disable"]
foreach c $cells { lappend ms "load $c -dereference" }
lappend ms "load $top" "snap internal"
set ports {}
foreach it $inst {
    lassign $it name c rn flip x y
    # child origin (0,0) of a mirrored cell is its right edge
    set px [expr {$flip ? $x + $W($c) : $x}]
    lappend ms "getcell $c [expr {$flip ? {h} : {}}] child 0 0 parent [format %.3fum $px] [format %.3fum $y]" "identify $name"
    # top-level port labels, one per net, on the pin shape of the net's first instance pin. Two
    # labels on one layout net (pins joined by abutment that the netlist keeps apart) fail the LVS.
    # Magic keeps a label only on paint of its own cell: the label sits on a copy of the cell's
    # pin-label rectangle, which lies on the pin's own shape (no new geometry once merged).
    foreach p $PINS($c) {
        set net [netname $name,$p]
        if {$net in $ports} continue
        lassign $LAB($c,$p) ll lx1 ly1 lx2 ly2
        set gx1 [expr {$flip ? $px - $lx2 : $px + $lx1}]
        set gx2 [expr {$flip ? $px - $lx1 : $px + $lx2}]
        set b [lmap v [list $gx1 [expr {$y+$ly1}] $gx2 [expr {$y+$ly2}]] {format %.3fum $v}]
        lappend ms "box $b" "paint $ll" "label $net c $ll" "port make"
        lappend ports $net
    }
}
lappend ms "select top cell" "gds write [file join $out $top.gds]" "puts \"wrote [file join $out $top.gds]\"" "quit -noprompt"
set fh [open [file join $out abut_magic.tcl] w]; puts $fh [join $ms \n]; close $fh
set fh [open [file join $out abut.txt] w]
puts $fh "# $top ($opt(-mode)): [llength $inst] cells, $npairs abutted pairs"
puts $fh [join $place \n]
puts $fh "# through-pin joins by abutment: [expr {$joins eq {} ? {none} : [join $joins]}]"
close $fh

# netlist: the hand CDLs, every .SUBCKT once, then the top; the substrate made explicit
# The substrate sub! is one net under every cell. The text is assembled as a tree's CDL is written
# (.GLOBAL sub!) and handed to cdl::explicit_substrate (flow/cdl_tree.tcl), which passes sub! as a
# pin of every subckt that uses it, directly or through the cells it places, and keeps it an inner
# net of the top: a global would also make it a port of the top, which the layout cannot name (the
# kit deck attaches no text to the substrate). One rule for slices and trees alike: sub! a pin
# exactly once of every cell's subckt and of the slices inside a tree (checked below).
# A tree's CDL holds its slices' subckts (inlined .INCLUDEs) that the slices' own CDLs hold too:
# each name is written once, and two different texts of one name stop the run.
proc cdl_assemble {cells} {
    set out {}
    array set from {}
    foreach c $cells {
        lappend out "" "* ---- $c (cells/$c/$c.cdl[expr {[regexp -nocase {\.include} $::CDL($c)] ? {, its .INCLUDEs inlined} : {}}])"
        set block {}; set name ""
        foreach l [split [string trimright $::CDL($c)] \n] {
            if {$name eq ""} {
                if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> name]} {
                    set block [list $l]
                } elseif {[regexp -nocase {^\s*\.global\s+(.*)$} $l -> g]} {
                    foreach n $g { if {[string tolower $n] ne "sub!"} { ulx::die "abut: $c: .GLOBAL $n: only the substrate sub! may be global" } }
                } elseif {[regexp {^\s*(\*.*)?$} $l]} {
                    lappend out $l
                } else {
                    ulx::die "abut: $c: a line outside any .SUBCKT that the array netlist cannot place: $l"
                }
                continue
            }
            lappend block $l
            if {![regexp -nocase {^\s*\.ends} $l]} continue
            set key [string tolower $name]
            if {![info exists from($key)]} {
                set from($key) [list $c $block]
                lappend out {*}$block
            } elseif {[lindex $from($key) 1] ne $block} {
                ulx::die "abut: two different .SUBCKT $name: in cells/[lindex $from($key) 0] and cells/$c"
            } else {
                lappend out "* (.SUBCKT $name: written above, from cells/[lindex $from($key) 0])"
            }
            set name ""
        }
        if {$name ne ""} { ulx::die "abut: $c: .SUBCKT $name has no .ENDS" }
    }
    return $out
}
# every library cell's subckt (the array's cells and the slices inside a tree) has sub! exactly once
# among its pins, the top none (there it is an inner net). A cell's own inner subckts keep their
# substrate pin as the hand CDL names it (ulx_cml_demux2_latch: SUB, passed sub! by its cell).
proc check_substrate {t top cdir} {
    set seen 0
    foreach {- name pins} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)(.*)$} $t] {
        if {[string equal -nocase $name $top]} {
            set want 0
        } elseif {[file exists [file join $cdir $name $name.cdl]]} {
            set want 1
        } else continue
        set n [llength [lsearch -all -exact [string tolower $pins] sub!]]
        if {$n != $want} { ulx::die "abut: netlist: .SUBCKT $name has sub! $n times among its pins, not $want" }
        incr seen
    }
    if {!$seen} { ulx::die "abut: netlist: no .SUBCKT of a library cell" }
}
set nl [list "* $top -- generated by flow/abut.tcl ($opt(-mode)) from the cells' hand CDLs" \
             "* rails VCC VEE VBIAS joined along each row by abutment; a cell's through pins (params.tcl" \
             "* abut_through) joined to the facing neighbour's pin of that name; every other pin its own net" \
             "* The substrate sub! is one net under every cell: a pin of each subckt below that uses it," \
             "* an inner net of the top (flow/cdl_tree.tcl cdl::explicit_substrate)." \
             ".GLOBAL sub!"]
lappend nl {*}[cdl_assemble $cells]
lappend nl "" ".SUBCKT $top [join $ports]"
foreach it $inst {
    lassign $it name c
    set nets [lmap p $PINS($c) { netname $name,$p }]
    lappend nl "X$name [join $nets] $c"
}
lappend nl ".ENDS $top"
if {[catch {cdl::explicit_substrate [join $nl \n] $top} t]} { ulx::die "abut: netlist: $t" }
check_substrate $t $top $cdir
set fh [open [file join $out $top.cdl] w]; puts $fh $t; close $fh

set kit [expr {[info exists ::env(ULX_KIT)] ? $::env(ULX_KIT) : [file join $::env(HOME) .cache ulvex sg13g2-magic]}]
cd $out
set rc [catch {exec magic -dnull -noconsole -rcfile [file join $kit ihp-sg13g2.magicrc] [file join $out abut_magic.tcl] \
        >& [file join $out magic.log]} err]
# Magic's exit status and its read messages are judged, not only whether a GDS appeared: a Magic
# that stopped part way can leave one
if {$rc} { ulx::die "abut: Magic failed ([lindex [split $err \n] 0]), see $out/magic.log" }
# (the script makes the top cell new with "load $top": Magic says it "couldn't be read", which is
# no read error of a cell; that one line is left out of the check)
set fh [open [file join $out magic.log]]; set mlog [read $fh]; close $fh
set fh [open [file join $out magic.checked.log] w]
puts -nonewline $fh [regsub -all -line "^Cell $top couldn't be read\n" $mlog ""]; close $fh
if {[catch {exec tclsh [file join $ulx::root flow magic_log.tcl] gds [file join $out magic.checked.log]} m]} { ulx::die "abut: $m" }
if {![file exists [file join $out $top.gds]]} { ulx::die "abut: Magic wrote no GDS (see $out/magic.log)" }
puts "abut: $top ($opt(-mode)): [llength $inst] cells, $npairs abutted pairs -> $out/$top.gds, $out/$top.cdl"
