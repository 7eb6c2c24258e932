# reports/rates.csv: the bracket of every rate search, one row per cell, corner, temperature and
# load (written by flow/report_index.tcl; read by bench/run_cell.tcl -verify, block/gen_netlist.tcl
# for the CKIN period and tests/make_twin.tcl rateup). One reader for all of them.
namespace eval ulx {}
set ulx::rates_header {cell corner temp_c load works_ghz fails_ghz note}
# The rows of a rates file as dicts keyed by the header; an error names a bad header or line.
proc ulx::read_rates {file} { return [ulx::read_csv $file $::ulx::rates_header] }
# The rows of a committed CSV table (rates.csv, levels.csv: flow/levels_lib.tcl) whose first line
# must be the header hdr, as dicts keyed by it; an error names a bad header or line.
proc ulx::read_csv {file hdr} {
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[split [lindex $lines 0] ,] ne $hdr} { error "$file: header is not '[join $hdr ,]'" }
    set rows {}
    foreach l [lrange $lines 1 end] {
        set f [split $l ,]
        if {[llength $f] != [llength $hdr]} { error "$file: bad line '$l'" }
        set r [dict create]
        foreach k $hdr v $f { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}
