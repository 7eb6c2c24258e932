# Magic batch (fallback until the library's lef/<cell>.lef exists): write <cell>.lef from
# cells/<cell>/<cell>.mag into the current directory. Run: cd build/block/lef && CELL=<c> magic ... block/lef_magic.tcl
set cell $env(CELL)
set src [file join $env(CELLS_DIR) $cell]
if {![file exists [file join $src $cell.mag]]} { puts stderr "error: no $src/$cell.mag"; quit -noprompt }
addpath $src
# batch runs only read the sources, and several (cell views, the test run's background Liberty
# rebuild) read one .mag at once: a lock taken by one would turn the others' load read-only
locking disable
load $cell -dereference
if {[cellname list self] ne $cell} { puts stderr "error: could not load $cell"; quit -noprompt }
select top cell
lef write [file join [pwd] $cell.lef] -hide
puts "wrote [file join [pwd] $cell.lef]"
quit -noprompt
