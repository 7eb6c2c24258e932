# Summary of every cell: reports/summary.md (committed) and build/summary.csv (machine-readable).
# Usage: tclsh flow/report_index.tcl <cell> ...
source [file join [file dirname [file normalize [info script]]] common.tcl]
set csv "cell,corner,temp_c,area_um2,swing_mv,power_mw,toggle_ghz,function,vce_max_v,data_rate_gbps\n"
set md "# Ulvex cell summary (post-layout, Magic parasitic extraction)\n\n"
append md "| cell | area (um^2) | swing 27 C typ (mV) | swing 125 C wcs (mV) | toggle 27 C typ (GHz) | toggle 125 C wcs (GHz) | data rate 27 C typ (Gb/s) | data rate 125 C wcs (Gb/s) | power 27 C typ (mW) | worst Vce (V) |\n|---|---|---|---|---|---|---|---|---|---|\n"
foreach cell $argv {
    set f [file join $ulx::root build $cell results.json]
    if {![file exists $f]} { ulx::die "summary: no $f" }
    set r [ulx::read_json $f]
    set vmax 0; array unset at
    foreach run [dict get $r runs] {
        set k [dict get $run corner],[dict get $run temp_c]
        set at($k) $run
        set v [dict get $run vce_max_v]
        if {[string is double -strict $v] && $v > $vmax} { set vmax $v }
        append csv [join [list $cell [dict get $run corner] [dict get $run temp_c] [dict get $r area_um2] \
            [dict get $run swing_mv] [dict get $run power_mw] [dict get $run toggle_ghz] [dict get $run function] $v [expr {[dict exists $run data_rate_gbps] ? [dict get $run data_rate_gbps] : ""}]] ,]\n
    }
    proc cell_of {k f fmt} { upvar at at; if {![info exists at($k)] || ![dict exists $at($k) $f]} { return - }; set v [dict get $at($k) $f]; if {![string is double -strict $v]} { return - }; return [format $fmt $v] }
    append md "| $cell | [format %.1f [dict get $r area_um2]] | [cell_of hbt_typ,27 swing_mv %.0f] | [cell_of hbt_wcs,125 swing_mv %.0f] | [cell_of hbt_typ,27 toggle_ghz %.1f] | [cell_of hbt_wcs,125 toggle_ghz %.1f] | [cell_of hbt_typ,27 data_rate_gbps %.1f] | [cell_of hbt_wcs,125 data_rate_gbps %.1f] | [cell_of hbt_typ,27 power_mw %.2f] | [format %.3f $vmax] |\n"
}
append md "\nPer-cell tables: `reports/<cell>.md`. All runs: `build/summary.csv`.\n"
set fh [open [file join $ulx::root build summary.csv] w]; puts -nonewline $fh $csv; close $fh
set fh [open [file join $ulx::root reports summary.md] w]; puts -nonewline $fh $md; close $fh
puts "summary: reports/summary.md, build/summary.csv"
