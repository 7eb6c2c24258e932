# The kit's KLayout DRC over many cells in ONE run, with a verdict per cell.
# Usage: tclsh flow/drc_batch.tcl -out <dir> -gds {a.gds b.gds ...}
#   -> <dir>/<cell>/drc.json per input (same format as flow/drc.tcl), <dir>/ulx_drc_batch.gds, <dir>/drc_run
# Why: a run_drc.py run costs ~100 s on 2 cores whatever the cell's size (one KLayout start and
# layout load per rule table); six cells in one run cost about what one cell does.
# Same deck, same options as flow/drc.tcl (--no_density, nothing waived or disabled).
# Exit 0: every cell clean; 1: some cell has DRC errors; 2: damaged input or a batch that cannot be
# split per cell (a marker outside every placed cell).
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval batch {
    variable top ulx_drc_batch
    # Space between two placed cells' bounding boxes. The longest distance any rule of the deck
    # measures is 150 um (LBE.d: LBE to EdgeSeal, rule_decks/beol/9_1_lbe.drc with LBE_d of
    # sg13g2_tech_mod.json; next: LBE.c 100, Padb.b 70, LBE.e 50 um); the deck's only
    # grow-then-check (Slt.c, metal sized -12 then +15 um) grows a shape by 3 um. 300 um = twice
    # the longest rule distance: even if both neighbours were grown by it they would not meet, so
    # no rule sees two cells at once. (The deck's tile borders, 30 um, apply only in tiled mode;
    # run_drc.py runs deep.) What does see the whole layout: CHIP (the layout's extent), used for
    # per-chip counts (npn13G2.bR: at most 4000 emitters per chip; a batch holds more emitters than
    # one cell, so it can only add such a marker, and that marker, over the whole extent, lies
    # outside every cell: the batch fails loudly) and for PWell (CHIP minus NWell and blocks, ANDed
    # with markers inside the cells, where it is the same as in a single-cell run).
    variable gap_um 300.0
    # tolerance for "marker box inside cell box" (the report's and the merge's number formats)
    variable eps 1e-4
}

# Checks the arguments; returns the list of GDS paths.
proc batch::inputs {argv} {
    array set opt {-out "" -gds ""}
    if {[llength $argv] % 2} { ulx::die "drc_batch: usage: -out <dir> -gds {a.gds b.gds ...}" }
    array set opt $argv
    foreach k {-out -gds} { if {$opt($k) eq ""} { ulx::die "drc_batch: missing $k" } }
    foreach g $opt(-gds) {
        if {![file isfile $g]} { ulx::die "drc_batch: no GDS at $g" }
    }
    return [list $opt(-out) $opt(-gds)]
}

# Places every input's top cell in one top cell, side by side; returns a dict cell -> placed box.
# Refuses (flow/drc_merge.py) a GDS with no or several top cells, two inputs with the same top cell
# (their verdicts could not be told apart) and two different cells of one name; a cell that is the
# same in several inputs (a tree's slices and their own GDS) is one cell of the merged layout.
proc batch::merge {gdslist gds boxfile} {
    variable top
    variable gap_um
    if {[catch {exec $ulx::python [file join $ulx::root flow drc_merge.py] $gds $boxfile $top $gap_um \
            {*}[lmap g $gdslist {file normalize $g}]} err]} {
        ulx::die "drc_batch: [regsub {^error: } $err {}]"
    }
    set boxes [dict create]
    set fh [open $boxfile]
    foreach line [split [string trim [read $fh]] \n] {
        dict set boxes [lindex $line 0] [lrange $line 1 4]
    }
    close $fh
    if {[dict size $boxes] != [llength $gdslist]} { ulx::die "drc_batch: merge placed [dict size $boxes] of [llength $gdslist] cells" }
    return $boxes
}

proc batch::inside {inner outer} {
    variable eps
    lassign $inner x1 y1 x2 y2
    lassign $outer X1 Y1 X2 Y2
    expr {$x1 >= $X1-$eps && $y1 >= $Y1-$eps && $x2 <= $X2+$eps && $y2 <= $Y2+$eps}
}

# The placed cells whose boxes hold the marker's placements (one box per placement of the marker's
# cell). A cell that several inputs hold is one cell of the merged layout (flow/drc_merge.py: one
# name, one cell, the same in every input): a marker in it is placed in each input that holds it
# (a tree and the slice it places) and counts for each of them, as a run on each alone would
# report it. A placement outside every box is the batch's own error: never dropped, never given to
# a neighbour.
proc batch::owners {boxes cat mboxes} {
    set owners {}
    foreach mb $mboxes {
        set here ""
        dict for {cell cb} $boxes {
            if {[batch::inside $mb $cb]} { set here $cell; break }
        }
        if {$here eq ""} { ulx::die "drc_batch: a $cat marker at {$mb} lies outside every placed cell" }
        if {$here ni $owners} { lappend owners $here }
    }
    return $owners
}

# Each item of the reports with every placement of its cell in the merged layout (flow/lyrdb_markers.py
# --layout: the report itself names one placement per cell, why there)
proc batch::markers {dbs merged} {
    if {[catch {exec $ulx::python [file join $ulx::root flow lyrdb_markers.py] --layout $merged {*}$dbs} out]} {
        ulx::die "drc_batch: reading DRC marker positions: $out"
    }
    return [split [string trim $out] \n]
}

# dict cell -> dict rule -> count, every input cell present (a clean cell: empty); items: dict rule
# -> items of the report placed (each item once, however many cells it counts for)
proc batch::counts_per_cell {boxes dbs merged itemsVar} {
    upvar $itemsVar items
    set items [dict create]
    set per [dict create]
    foreach cell [dict keys $boxes] { dict set per $cell [dict create] }
    foreach m [batch::markers $dbs $merged] {
        lassign $m cat mboxes
        foreach cell [batch::owners $boxes $cat $mboxes] {
            set c [dict get $per $cell]
            dict incr c $cat
            dict set per $cell $c
        }
        dict incr items $cat
    }
    return $per
}

# The split must account for every item the report holds, rule by rule, as flow/drc.tcl counts them.
proc batch::check_totals {items dbs} {
    set whole [ulx::lyrdb_counts $dbs]
    foreach r [lsort -unique [concat [dict keys $items] [dict keys $whole]]] {
        set a [expr {[dict exists $items $r] ? [dict get $items $r] : 0}]
        set b [expr {[dict exists $whole $r] ? [dict get $whole $r] : 0}]
        if {$a != $b} { ulx::die "drc_batch: rule $r: $b items in the report, $a placed in cells" }
    }
}

lassign [batch::inputs $argv] out gdslist
# a verdict left from an earlier batch must never be read as this one's
file delete -force $out
file mkdir $out
set merged [file join $out $batch::top.gds]
set boxes [batch::merge $gdslist $merged [file join $out boxes.txt]]
set rundir [file join $out drc_run]
set secs [ulx::run_kit_drc $merged $batch::top $rundir]
set dbs [glob -directory $rundir *.lyrdb]
set per [batch::counts_per_cell $boxes $dbs $merged items]
batch::check_totals $items $dbs

set failed 0
dict for {cell counts} $per {
    set total 0
    dict for {r n} $counts { incr total $n }
    # seconds: the whole batch's run (shared by its cells)
    ulx::write_json [file join $out $cell drc.json] \
        [dict create cell $cell errors $total rules [ulx::json_object $counts] seconds $secs]
    if {$total > 0} {
        puts stderr "DRC FAIL $cell: $total errors: $counts"
        incr failed
    } else {
        puts "DRC PASS $cell: 0 errors (batch of [dict size $per], $secs s)"
    }
}
exit [expr {$failed > 0}]
