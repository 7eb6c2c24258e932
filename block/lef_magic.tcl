# Magic batch (fallback until the library's lef/<cell>.lef exists): write <cell>.lef from
# cells/<cell>/<cell>.mag into the current directory. Run: cd build/block/lef && CELL=<c> magic ... block/lef_magic.tcl
set cell $env(CELL)
set src [file join $env(CELLS_DIR) $cell]
# a slice, or a tree with its slices' folders on the search path (flow/magic_load.tcl)
source [file join [file dirname [file dirname [file normalize [info script]]]] flow magic_load.tcl]
if {[catch {ulx_load $env(CELLS_DIR) $cell} err]} { puts stderr "error: $err"; quit -noprompt }
select top cell
lef write [file join [pwd] $cell.lef] -hide
puts "wrote [file join [pwd] $cell.lef]"
quit -noprompt
