# reports/levels.csv: the level plan, one row per cell, input pair or output pin, corner, temperature
# and quantity (written by flow/levels_report.tcl from bench/levels.tcl's results; read by
# bench/levels.tcl -verify, flow/levels_check.tcl, flow/levels_report.tcl and flow/datasheet.tcl).
# One reader for all of them, and it refuses a row it cannot take at its word.
#   dir in : pins = the pair's first pin (D, CK); what = cm_hi_mv | cm_lo_mv (the common mode's move
#            from the stated one) | swing_mv (single-ended); pass = the last value that passed the
#            judge: the window's edge, the only value it claims; fail = the nearest probe beyond it
#            that did not pass ("" = none: the search's far end passed, the window reaches at least
#            that far); beyond = what that probe was: "fail" (the judge ran and found a mismatch) or
#            "nosim" (ngspice could not finish the run: no verdict on the cell, never counted as a
#            failure), "" when fail is ""; nominal_cm_v = the stated common mode at this corner and
#            temperature (V, VCC = 0)
#   dir out: pins = the output pin; what = high_v | low_v; pass = the level (V, VCC = 0); fail,
#            beyond and nominal_cm_v empty
# A swing of 0 mV is no drive (bench/model_check.tcl runs none): no row names it.
source [file join [file dirname [file normalize [info script]]] rates.tcl]
set ulx::levels_header {cell dir pins corner temp_c what pass fail beyond nominal_cm_v}
# The rows of a levels file as dicts keyed by ulx::levels_header; an error names the file, the line
# (its number, the header being line 1, and its text) and what is wrong: a value that is no number
# where one belongs, an unknown quantity or beyond word, a beyond that does not go with its fail, a
# second row of the same key.
proc ulx::read_levels {file} {
    set rows [ulx::read_csv $file $::ulx::levels_header]
    set seen [dict create]
    set n 1
    foreach r $rows {
        incr n
        set err [ulx::levels_row_error $r]
        if {$err ne ""} { error "$file line $n: $err in '[join [dict values $r] ,]'" }
        set k [list [dict get $r cell] [dict get $r dir] [dict get $r pins] [dict get $r corner] [expr {double([dict get $r temp_c])}] [dict get $r what]]
        if {[dict exists $seen $k]} { error "$file line $n: a second row of $k (the first is line [dict get $seen $k])" }
        dict set seen $k $n
    }
    return $rows
}
# What is wrong with one row of a levels file, "" if nothing (see ulx::read_levels).
proc ulx::levels_row_error {r} {
    dict with r {}
    if {![string is double -strict $temp_c]} { return "temperature '$temp_c' is no number" }
    if {$dir eq "in"} {
        if {$what ni {cm_hi_mv cm_lo_mv swing_mv}} { return "unknown quantity '$what'" }
        foreach {k v} [list pass $pass nominal_cm_v $nominal_cm_v] { if {![string is double -strict $v]} { return "$k '$v' is no number" } }
        if {$fail ne "" && ![string is double -strict $fail]} { return "fail '$fail' is no number" }
        if {$what eq "swing_mv" && $pass <= 0} { return "a passing swing of $pass mV (a swing of 0 is no drive)" }
        if {$fail eq ""} {
            if {$beyond ne ""} { return "beyond is '$beyond' with no failing value (it says what the probe at fail was)" }
        } elseif {$beyond ni {fail nosim}} {
            return "beyond is '$beyond', not fail (the judge found a mismatch) or nosim (ngspice could not finish the run)"
        } elseif {$what eq "swing_mv" && $fail <= 0} {
            return "a failing swing of $fail mV: a swing of 0 is no drive, no probe ran it"
        }
    } elseif {$dir eq "out"} {
        if {$what ni {high_v low_v}} { return "unknown quantity '$what'" }
        if {![string is double -strict $pass]} { return "level '$pass' is no number" }
        if {"$fail$beyond$nominal_cm_v" ne ""} { return "an output row with a fail, beyond or nominal_cm_v value" }
    } else { return "dir '$dir' is neither in nor out" }
    return ""
}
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
# What is missing from the rows of a levels file for one cell, "" if nothing: the cell's every input
# pair x quantity at every corner/temperature of incts and every output pin's high and low level at
# every one of outcts ({corner/T ...}). A file cut short used to re-prove what was left of it, or
# nothing. (Each row's own values are checked as it is read: ulx::read_levels.)
proc ulx::levels_rows_error {rows file cell pairs outs incts outcts} {
    set seen [dict create]
    foreach r $rows {
        dict set seen [list [dict get $r cell] [dict get $r dir] [dict get $r pins] [dict get $r corner] [expr {double([dict get $r temp_c])}] [dict get $r what]] 1
    }
    foreach ct $incts {
        lassign [split $ct /] corner temp
        foreach p $pairs { foreach q {cm_hi_mv cm_lo_mv swing_mv} {
            if {![dict exists $seen [list $cell in $p $corner [expr {double($temp)}] $q]]} { return "$file: no row of $cell $p $q at $corner ${temp}C (cut short?)" }
        } }
    }
    foreach ct $outcts {
        lassign [split $ct /] corner temp
        foreach p $outs { foreach q {high_v low_v} {
            if {![dict exists $seen [list $cell out $p $corner [expr {double($temp)}] $q]]} { return "$file: no row of $cell output $p $q at $corner ${temp}C (cut short?)" }
        } }
    }
    return ""
}
