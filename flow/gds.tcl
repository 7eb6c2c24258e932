# Magic batch: write the GDS of cells/<cell>/<cell>.mag to $GDS_OUT (run with cwd = build/<cell>).
# The Makefile passes build/<cell>/<cell>.gds.part and moves it into place once it is complete.
set root $env(ULX_ROOT)
set cell $env(CELL)
if {![info exists env(GDS_OUT)] || $env(GDS_OUT) eq ""} { puts stderr "error: GDS_OUT (the file to write) not set"; quit -noprompt }
set src [file join $env(CELLS_DIR) $cell]
# a slice, or a tree with its slices' folders on the search path (flow/magic_load.tcl)
source [file join $env(ULX_ROOT) flow magic_load.tcl]
if {[catch {ulx_load $env(CELLS_DIR) $cell} err]} { puts stderr "error: $err"; quit -noprompt }
select top cell
# Fixed labels and unique names make the GDS reproducible across runs.
gds write [file normalize $env(GDS_OUT)]
puts "wrote [file normalize $env(GDS_OUT)]"
quit -noprompt
