# Fails with a clear message when CELL does not name a cell of the library.
set root [file dirname [file dirname [file normalize [info script]]]]
set cell [lindex $argv 0]
set cdir [lindex $argv 1]
if {$cdir eq ""} { set cdir [file join $root cells] }
set known [lsort [lmap d [glob -nocomplain -type d [file join $cdir ulx_*]] {file tail $d}]]
if {$cell eq ""} {
    puts stderr "error: no CELL given; cells are: [join $known {, }]"
    exit 2
}
if {$cell ni $known} {
    puts stderr "error: unknown cell '$cell'; cells are: [join $known {, }]"
    exit 2
}
foreach need [list $cell.mag $cell.cdl params.tcl] {
    if {![file exists [file join $cdir $cell $need]]} {
        puts stderr "error: cell '$cell' has no cells/$cell/$need"
        exit 2
    }
}
