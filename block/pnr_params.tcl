# The block's floorplan numbers (um). The bands are the slice template's (flow/slice.tcl).
source [file join [file dirname [file dirname [file normalize [info script]]]] flow slice.tcl]
namespace eval pnr {
    variable pitch         $::slice::pitch
    variable vee_band      $::slice::vee_band
    variable vcc_band      $::slice::vcc_band
    variable vbias_band    [list [expr {$::slice::vbias_y - 0.1}] [expr {$::slice::vbias_y + 0.1}]]
    variable channel       8.0    ;# routing channel between two cells of a row
    variable margin_left   8.0    ;# rails and bias enter here
    variable margin_right  8.0
    variable margin_bottom 4.0
    variable margin_top    4.0
    variable pin_depth     1.0    ;# rail/bias port shapes at the left edge
}
