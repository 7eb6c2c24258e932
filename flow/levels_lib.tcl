# reports/levels.csv: the level plan, one row per cell, input pair or output pin, corner, temperature
# and quantity (written by flow/levels_report.tcl from bench/levels.tcl's results; read by
# bench/levels.tcl -verify and flow/levels_check.tcl). One reader for all of them.
#   dir in : pins = the pair's first pin (D, CK); what = cm_hi_mv | cm_lo_mv (the common mode's move
#            from the stated one) | swing_mv (single-ended); pass = the last value that worked, fail =
#            the first that did not ("" = none within the search); nominal_cm_v = the stated common
#            mode at this corner and temperature (V, VCC = 0)
#   dir out: pins = the output pin; what = high_v | low_v; pass = the level (V, VCC = 0)
source [file join [file dirname [file normalize [info script]]] rates.tcl]
set ulx::levels_header {cell dir pins corner temp_c what pass fail nominal_cm_v}
proc ulx::read_levels {file} { return [ulx::read_csv $file $::ulx::levels_header] }
# The window of a cell's input pair at a corner/temperature: {cm_lo_v cm_hi_v min_swing_mv}, from
# the rows; cm edges in absolute volts (the last passing values), "" where the search found no edge.
proc ulx::window_of {rows cell pin ct} {
    set w [dict create]
    foreach r $rows {
        if {[dict get $r cell] ne $cell || [dict get $r dir] ne "in" || [dict get $r pins] ne $pin} continue
        if {"[dict get $r corner]/[dict get $r temp_c]" ne $ct} continue
        set q [dict get $r what]; set pv [dict get $r pass]
        dict set w $q [expr {$q eq "swing_mv" ? $pv : [dict get $r nominal_cm_v] + $pv/1000.0}]
    }
    if {[dict size $w] != 3} { return "" }
    return [list [dict get $w cm_lo_mv] [dict get $w cm_hi_mv] [dict get $w swing_mv]]
}
# An output pin's {high_v low_v} at a corner/temperature, "" if not in the rows.
proc ulx::outlevel_of {rows cell pin ct} {
    set h ""; set l ""
    foreach r $rows {
        if {[dict get $r cell] ne $cell || [dict get $r dir] ne "out" || [dict get $r pins] ne $pin} continue
        if {"[dict get $r corner]/[dict get $r temp_c]" ne $ct} continue
        if {[dict get $r what] eq "high_v"} { set h [dict get $r pass] } else { set l [dict get $r pass] }
    }
    if {$h eq "" || $l eq ""} { return "" }
    return [list $h $l]
}
