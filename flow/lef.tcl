# Magic batch: LEF block abstract of a cell from its .mag -> $LEF_OUT/<cell>.lef, and the library
# site $LEF_OUT/ulvex_site.lef.
#   env: CELL, ULX_ROOT, CELLS_DIR, LEF_OUT
# Both are written whole or not at all: the cell's LEF as <cell>.lef.part, which the Makefile moves
# into place once it has checked the log; the site file through ulx::write_atomic.
# Site and class (the library's choice): every cell is CLASS CORE on SITE ulvex_slice, 0.2 um wide
# (the width grid of the slice template) by 31.2 um (the slice pitch), so cells abut in rows of
# the pitch. SYMMETRY X: a row may be flipped; the rails are inset 0.2 um from the cell edges, so a
# flipped row faces its neighbour's same rail 0.4 um away.
# Pins (directions and uses from the pin's role in the slice template, docs/conventions.md):
#   VCC inout POWER, VEE inout GROUND, VBIAS input ANALOG (its own metal3 track),
#   left-edge pins (D DN CK CKN) input SIGNAL, right-edge pins (Q QN Q0 Q0N Q1 Q1N) output SIGNAL.
# Pin shapes are Magic's: the metal connected to the port label on the label's layer; everything
# else is obstruction (lef write -hide).
set root $env(ULX_ROOT)
set cell $env(CELL)
set out  $env(LEF_OUT)
source [file join $root flow slice.tcl]
source [file join $root flow atomic.tcl]
set src [file join $env(CELLS_DIR) $cell]
# a slice, or a tree with its slices' folders on the search path (flow/magic_load.tcl)
source [file join $env(ULX_ROOT) flow magic_load.tcl]
if {[catch {ulx_load $env(CELLS_DIR) $cell} err]} { puts stderr "error: $err"; quit -noprompt }
select top cell
set ports {}
# every label that is a port
for {set i [port first]} {$i >= 0 && $i ne ""} {set i [port $i next]} {
    lappend ports [port $i name]
    if {[port $i next] == $i} break
}
if {![llength $ports]} { puts stderr "error: $cell has no ports"; quit -noprompt }
foreach p $ports {
    if {$p eq "VCC"}   { port $p class inout;  port $p use power;  continue }
    if {$p eq "VEE"}   { port $p class inout;  port $p use ground; continue }
    if {$p eq "VBIAS"} { port $p class input;  port $p use analog; continue }
    if {$p in $slice::left_pins}  { port $p class input;  port $p use signal; continue }
    if {$p in $slice::right_pins} { port $p class output; port $p use signal; continue }
    puts stderr "error: $cell port '$p' has no role in the slice template (docs/conventions.md)"
    quit -noprompt
}
property LEFclass CORE
property LEFsite ulvex_slice
property LEFsymmetry X
file mkdir $out
# no antenna figures: Magic counts the npn13G2 and rppd layers as MOS gate area (5.57 um2 on every
# pin), which means nothing for bipolar bases
lef nocheck {*}$ports
lef write [file join $out $cell.lef.part] -hide
set w [expr {$slice::grid}]
ulx::write_atomic [file join $out ulvex_site.lef] \
    "# Ulvex slice site (flow/lef.tcl): [format %.3f $w] um (the width grid) by [format %.3f $slice::pitch] um (the slice pitch)\nVERSION 5.7 ;\nSITE ulvex_slice\n  CLASS CORE ;\n  SYMMETRY X ;\n  SIZE [format %.3f $w] BY [format %.3f $slice::pitch] ;\nEND ulvex_slice\nEND LIBRARY\n"
puts "lef: wrote [file join $out $cell.lef.part] ([llength $ports] pins: $ports)"
quit -noprompt
