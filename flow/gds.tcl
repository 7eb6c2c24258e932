# Magic batch: write build/<cell>/<cell>.gds from cells/<cell>/<cell>.mag (run with cwd = build/<cell>).
set root $env(ULX_ROOT)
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
# Fixed labels and unique names make the GDS reproducible across runs.
gds write [file join [pwd] $cell.gds]
puts "wrote [file join [pwd] $cell.gds]"
quit -noprompt
