# Ulvex: npn13G2 ECL/CML cells for tree-type 1:2^N demultiplexers on IHP SG13G2

Hand-placed Magic layouts of current-mode bipolar cells (npn13G2, rppd) for the DEMUX tree of
Zhou et al., "12.5 Gbps 1:16 DEMUX IC with high speed synchronizing circuits" (`../shared/refs/`),
each checked with the kit's own KLayout DRC and LVS decks, extracted with parasitics by Magic and
characterised post-layout in ngspice with the kit's HBT models.

## Two commands

    make          # rebuild every cell from its .mag: GDS, DRC, LVS, extraction, simulation, reports
    make test     # the proof: every check and its failing twin; closes with "N passed, N failed"

`make test` installs what it needs first (`tools/install.sh`: Debian's `tcllib`); everything else
(magic, netgen, klayout, ngspice, the ihp-sg13g2 kit under `$PDK_ROOT`) ships with the machine.
CI runs `bash .ci/run`, which calls `make test`. `FAST=1 make test` runs the quick subset.

Per cell: `make CELL=ulx_cml_latch gds|drc|lvs|pex|sim` (outputs in `build/<cell>/`).

## Layout of the repository
- `cells/<cell>/`: the `.mag` (with the kit-generated device cells it places), the hand-written CDL
  schematic, `params.tcl` (sizes, stated swing).
- `flow/`: batch Tcl, one script per view (`gds.tcl`, `drc.tcl`, `lvs.tcl`, `pex.tcl`), and
  `kit_overlay.tcl`, which copies the kit's Magic files to `$ULX_KIT` (default
  `~/.cache/ulvex/sg13g2-magic`, outside the repository) and applies the fixes in `docs/kit_fixes.md`.
- `bench/`: ngspice benches driven from Tcl.  `tests/`: the test runner and suites.
- `docs/conventions.md`: slice pitch, rails, pins, guard ring, bias track, supply and headroom.
