# Magic batch: extraction with parasitic R and C -> build/<cell>/<cell>.pex.spice (cwd = build/<cell>/pex).
set root $env(ULX_ROOT)
set cell $env(CELL)
set src [file join $env(CELLS_DIR) $cell]
addpath $src
# batch runs only read the sources, and several (cell views, the test run's background Liberty
# rebuild) read one .mag at once: a lock taken by one would turn the others' load read-only
locking disable
load $cell -dereference
if {[cellname list self] ne $cell} { puts stderr "error: could not load $cell"; quit -noprompt }
select top cell
# Extract into cwd so nothing lands beside the sources.
extract path [pwd]
extract style ngspice()
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim -p [pwd]
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
ext2spice -p [pwd] -o [file join [file dirname [pwd]] $cell.pex.spice]
puts "wrote [file join [file dirname [pwd]] $cell.pex.spice]"
quit -noprompt
