# Magic batch: extraction with parasitic R and C -> build/<cell>/<cell>.pex.spice (cwd = build/<cell>/pex).
#
# Why flat, and why the extra steps (docs/extraction.md has the evidence):
#  - extresist on a hierarchical cell gave resistance on the port nets only, and even there the
#    devices hung on the net's name: the resistors formed stubs beside the signal path, never in
#    series with a device terminal. Extracted flat, every net is a candidate.
#  - extresist starts a net at its drive point: a port label, else the node's first tile. For the
#    nets between npn13G2 devices (emitter and tail nodes) that tile is the emitter window (gec), a
#    device type, and the net fails ("Error in extracting node"): one metal label of each such net
#    is made a port for the extraction (flow/pex_terminals.tcl strips these ports again).
#  - extresist does not find npn13G2 terminals itself ("Missing gate/terminal connection"): the
#    device cells' port labels (<inst>.B/.C/.E on the base and collector metal1 straps and the
#    emitter metal2 strap) are points of each net's network; every npn13G2 is attached to the
#    points of its own instance (pex_terminals.tcl), so each terminal sees its wire's resistance.
#  - in a tree each slice's pins are points of the network too: ext2spice would merge them with the
#    tree's net through the .ext's equiv lines and lose the tree's wire from one slice to the next
#    (pexterm::keep_points_apart; inside a slice the aliases stay as every slice is characterised,
#    docs/extraction.md "Label points"); pexterm::check_resistors_written counts what is written.
#  - a tree (a cell placing slices, flow/magic_load.tcl) is flattened the same way, its devices then
#    named by their instance path, S1.L1_QC1 (flow/npn_nx.tcl follows the same path for Nx).
set root $env(ULX_ROOT)
set cell $env(CELL)
set src [file join $env(CELLS_DIR) $cell]
source [file join $root flow pex_terminals.tcl]
# a slice, or a tree with its slices' folders on the search path (flow/magic_load.tcl)
source [file join $env(ULX_ROOT) flow magic_load.tcl]
if {[catch {ulx_load $env(CELLS_DIR) $cell} err]} { puts stderr "error: $err"; quit -noprompt }
# a flat copy under the cell's name, in memory only (never saved)
select top cell
flatten ${cell}__flat
load ${cell}__flat
cellname delete $cell
cellname rename ${cell}__flat $cell
select top cell
# Extract into cwd so nothing lands beside the sources.
extract path [pwd]
extract style ngspice()
extract do local
extract do resistance
extract all
# a Tcl error would leave batch Magic waiting at its prompt: report it and quit
if {[catch {pexterm::make_drive_ports $cell} added]} { puts stderr "error: $added"; quit -noprompt }
extract all
ext2sim labels on
ext2sim -p [pwd]
# tolerance 0: every net is extracted (a higher value skips nets whose wire delay looks small)
extresist tolerance 0
extresist all
if {[catch {pexterm::attach_npn_terminals $cell [ulx_slice_instances $env(CELLS_DIR) [file join $src $cell.mag]]} err]} { puts stderr "error: $err"; quit -noprompt }
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
set out [file join [file dirname [pwd]] $cell.pex.spice]
ext2spice -p [pwd] -o $out.part
# a netlist that lost a resistor is not written (make finds no $out.part and stops)
if {[catch {pexterm::check_resistors_written $cell $out.part} err]} { file delete $out.part; puts stderr "error: $err"; quit -noprompt }
# the ports made only as drive points, for flow/pex_clean.tcl to turn back into inner nodes
pexterm::writef $out.part.added [join $added \n]
puts "wrote $out.part"
quit -noprompt
