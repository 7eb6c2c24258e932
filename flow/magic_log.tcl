# Fails a Magic batch run whose log shows that a layout was not read whole.
# Usage: tclsh flow/magic_log.tcl <step> <log>        (step: gds, lef, pex; names the failing step)
# Why: Magic reads a .mag cut short, or one holding a line it cannot parse, as far as it can, says so
# in its log ("File <cell> contained format error") and goes on: `gds write` then writes the part it
# read (a smaller GDS) and Magic exits 0. The messages are Magic 8.3's own (database/DBio.c and
# the GDS writer), printed only when a cell's file was not read as written. "Cell name conflict":
# two files gave one cell name (a tree whose slices hold different device cells of one name); Magic
# renames one and the GDS would hold a cell the sources do not.
set step [lindex $argv 0]
set log [lindex $argv 1]
if {[llength $argv] != 2 || ![file readable $log]} { puts stderr "magic_log: usage: magic_log.tcl <step> <log> (no log '$log')"; exit 2 }
set fh [open $log]; set text [read $fh]; close $fh
set errors {
    {contained format error}
    {couldn't be read}
    {Expected "* line but saw:}
    {Unrecognized layer}
    {Unknown layer:}
    {Skipping bad *}
    {Failure to read entire subtree}
    {Failed on cell}
    {I/O error in writing file}
    {Unexpected EOF}
    {Premature end-of-file}
    {Cell name conflict}
}
set bad {}
foreach line [split $text \n] {
    # the kit's rppd generator writes its contact-bar mask hint without a value when there are no
    # bars to hint; Magic skips that empty property, which carries no shape
    if {[regexp {^Skipping bad property line: string MASKHINTS_\w+\s*$} $line]} continue
    foreach e $errors {
        if {[string match "*$e*" $line]} { lappend bad [string trim $line]; break }
    }
}
if {[llength $bad]} {
    puts stderr "$step: Magic could not read the layout whole (see $log):"
    foreach l [lrange $bad 0 9] { puts stderr "  $l" }
    if {[llength $bad] > 10} { puts stderr "  ... [expr {[llength $bad]-10}] more" }
    exit 1
}
