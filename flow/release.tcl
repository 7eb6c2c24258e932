#!/usr/bin/env tclsh
# flow/release.tcl -- cut a release (a git tag) only while the list of unmet figures is empty.
#   tclsh flow/release.tcl -unmet reports/unmet.md -version vX.Y [-dryrun 1]
# Refuses (exit 1) naming every row of the list; -dryrun 1 says what it would tag and tags nothing.
array set opt {-unmet "" -version "" -dryrun 0}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "release: unknown option $k"; exit 2 }
    set opt($k) $v
}
if {![file readable $opt(-unmet)]} { puts stderr "release: no list of unmet figures at '$opt(-unmet)' (make unmet writes it)"; exit 2 }
set fh [open $opt(-unmet)]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
# The list is read whole or not at all: its title first, its closing line (flow/unmet.tcl) last,
# "End of list: N row(s); crc32 C of the lines above.", with N the rows it holds and C the CRC-32 of
# the text above that line, and every row a table row of five cells. An empty, cut, garbled or
# hand-edited list is refused: read as "no row" it would tag a release.
proc refuse_list {why} { puts stderr "release: refused: $::opt(-unmet) is no whole list of unmet figures: $why"; exit 1 }
set lines [split [string trimright $t \n] \n]
if {[string trim $t] eq ""} { refuse_list "it is empty" }
if {[lindex $lines 0] ne "# Unmet figures"} { refuse_list "line 1 is not its title '# Unmet figures'" }
if {![regexp {^End of list: (\d+) row\(s\); crc32 ([0-9a-f]{8}) of the lines above\.$} [lindex $lines end] -> said crc]} {
    refuse_list "its last line is not 'End of list: N row(s); crc32 C of the lines above.' (cut short?)"
}
set above [string range $t 0 [string last "\nEnd of list: " $t]]
if {[format %08x [zlib crc32 [encoding convertto utf-8 $above]]] ne $crc} {
    refuse_list "the CRC-32 of its lines is not the one its last line states (a line changed, added or dropped since flow/unmet.tcl wrote it)"
}
# rows of the table: "| ..." lines after the header and its |---| rule
set rows {}; set past 0; set n 0
foreach l [lrange $lines 0 end-1] {
    incr n
    if {[string match "|---*" $l]} { set past 1; continue }
    if {$past && [string match "|*" $l]} {
        # five cells between six bars (a bar inside a cell is written \|)
        set bars [regexp -all {(?:^|[^\\])\|} $l]
        if {$bars != 6} { refuse_list "line $n is no row of five cells: [string range $l 0 79]" }
        lappend rows $l
    } elseif {$past && [string trim $l] ne ""} {
        refuse_list "line $n inside the table is no row: [string range $l 0 79]"
    }
}
if {[llength $rows] != $said} { refuse_list "it holds [llength $rows] row(s) but its last line says $said" }
if {!$said && ![string match "*No row: every target is met.*" $t]} { refuse_list "0 rows and no 'No row: every target is met.'" }
if {[llength $rows]} {
    puts stderr "release: refused: $opt(-unmet) holds [llength $rows] unmet figure(s):"
    foreach r $rows { puts stderr "  $r" }
    exit 1
}
if {![regexp {^v[0-9]+(\.[0-9]+)*$} $opt(-version)]} { puts stderr "release: give VERSION=vN.N (got '$opt(-version)')"; exit 2 }
if {$opt(-dryrun)} { puts "release: the list is empty; would tag $opt(-version)"; exit 0 }
exec git tag -a $opt(-version) -m "Ulvex $opt(-version)"
puts "release: tagged $opt(-version)"
