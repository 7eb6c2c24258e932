# The Ulvex slice template

Every cell of the library is a **slice**: a rectangle of fixed height that abuts its neighbours
left and right. The numbers live in `flow/slice.tcl`; `flow/check_slice.tcl` checks every cell's
`.mag` against them in `make test`.

| item | value | why |
| --- | --- | --- |
| pitch (cell height) | **31.2 um** | three npn13G2 rows (8.4 um apart, the guard ring of a device is 6.9 um tall) plus a row of rppd loads and the two rails |
| width | a multiple of 0.2 um | abutment on a coarse grid; CML latch 31.0 um, CML divide-by-2 62.6 um |
| origin | lower left corner, `FIXED_BBOX 0 0 W 31.2` | the abutment box |
| VEE rail | metal1, y 0.2 to 1.4, edge to edge | lies over the lower side of the ptap1 ring, which it ties |
| VCC rail | metal2, y 29.8 to 31.0, edge to edge | a different metal from VEE, so it may cross the ring's upper side |
| VBIAS | metal3 track at y = 3.1 um, edge to edge, pins at both edges by abutment | its own track; never on a rail (the tail mirror's base must not see rail IR drop or noise) |
| D/DN, CK/CKN | metal3, at the left edge | inputs come from the stage before |
| Q/QN (Q0/Q0N, Q1/Q1N) | metal3, at the right edge | outputs go to the stage after; in `ulx_cml_demux2` Q1/Q1N leave on the latch's Q/QN tracks (y 24.1/26.3), Q0/Q0N at y 21.4/22.8 (they come over the branch of two on metal4); in `ulx_ecl_demux2` Q0/Q0N at y 20.1/18.4 and Q1/Q1N at y 13.3/12.5 (below the D/DN pin heights of the ECL cells' left edge, which a right-hand neighbour would join), and D/DN from L1 to L4 and Q0/Q0N from L3 to the edge jump over the bodies on metal5, the only metal5 in the library |
| level shifters | as the ECL latch's: D/DN at the left edge at y 16.7/15.0, Q/QN at the right edge at y 20.1/18.4 (`tools/draw/ecl_lshift.tcl`) | `ulx_ecl_lshift_1` and `_2` sit in an ECL row like any ECL cell; their Q/QN are two Vbe below VCC, an ECL clock input's level, and reach the next divider's CK/CKN by routing (no pin joins by abutment) |
| guard ring | ptap1: ptap 0.36 um wide, 0.2 um inside the cell edge, contacted and covered by metal1, tied to VEE; one 0.6 um gap in the middle of the top side | seen by the kit's KLayout LVS as a `ptap1` device between VEE and the substrate `sub!`, so the hand schematic carries it |

## The ring and its gap
The kit's KLayout LVS finds npn13G2 devices only inside "ptap holes" (`ptap_holes =
ptap_all.holes` in `general_derivations.lvs`). A fully closed ring around the cell makes its
whole inside one hole, and then the collector terminal of every npn13G2 is lost ("Terminal 'C' of a
device of class 'npn13G2' isn't connected"). A ring with one gap has no hole of its own; each
device's own guard ring still has its hole. The gap is 0.6 um of the top side, under the VCC rail.

Abutted cells keep their rings 0.4 um apart (0.2 um inset on each side): two separate ptap1
devices, both on VEE.

## Substrate
Every npn13G2 has its own substrate guard ring from the kit generator (an ordinary tap, not ptap1).
Those rings are not wired: they are the substrate net `sub!`, tied to VEE through the cell's ptap1
ring. The hand schematics use `sub!` for every npn13G2 4th terminal and rppd body.

## Devices
Device cells come from the kit's Magic generators (fixed by `flow/kit_overlay.tcl`), written by
`flow/gen_devices.tcl` into the cell's folder: `ulx_npn_nx<N>` (npn13G2, le 0.9 um), `ulx_rppd_w<W>_l<L>`
(rppd without its own guard ring, end contacts on metal1). In the layouts each npn13G2 is mirrored so
its collector strap faces up (north), its base down, its emitter plate (metal2) leaves sideways.

## Supply
VCC = 0 V (ground), VEE = -3.6 V for every cell: one substrate, tied to VEE by every ptap1 ring,
so one VEE. ECL cells (`ulx_ecl_*`) and CML cells differ in their tail degeneration (0.2 V and
0.6 V), so each family has its own VBIAS master and net. The VBIAS track sits at the same height in both,
so slices abut only within their family: a tree puts its ECL stages and its CML stages in separate
rows (the block does). See the README for the headroom statement.

## Abutment: what the library allows (checked by `make abut` and `tests/suite/50_abut.tcl`)
- Any cell beside any other of its family (and itself), both unmirrored, in one row at the slice
  pitch: VCC (metal2), VEE (metal1) and VBIAS (metal3) join edge to edge; no other pin joins, except
  a **through pin** the cell declares in its `params.tcl` (`set abut_through {CK CKN}`): an input
  whose metal3 also runs to the cell's right edge at the same height, so the neighbour on the right
  gets it on its pin of the same name. `ulx_cml_demux2` and `ulx_ecl_demux2` declare CK/CKN (its clock tracks run edge
  to edge through its five bodies): a cell abutted on its right shares its clock. That suits a
  divide-by-2 there (it makes the next stage's clock), not a next-stage latch or demux2, which needs
  the divided clock: such a neighbour must not abut a demux2 directly.
- Families: ECL and CML slices never share a row (own VBIAS masters). The family is the name's
  (`ulx_<family>_*`) unless `params.tcl` sets `abut_row`; the array has a pair of rows per family.
  Trees are a family of their own ("Trees" below).
- A whole row mirrored left/right (data flowing right to left): the same, mirrored; also in the array
  (`build/abut/ulx_abut.gds`, an Euler sequence of each family's cells: every ordered pair once).
- **Not allowed: a mirrored cell beside an unmirrored one.** The pins run to the cell edge (and 0.1 um
  past it, outside the FIXED_BBOX) at the same heights in every cell, so A|A' joins Q to Q and QN to QN,
  and A'|A joins D, DN, CK, CKN to their namesakes. The twin `abut_mixed` shows the kit LVS catching it.
  Proposed fix in the template, if mixed orientation is ever wanted: signal pins stop at least
  0.2 um inside the cell edge (M3.b is 0.21 um, so two facing pin ends keep 0.4 um) and are reached
  by routing; only VCC, VEE, VBIAS (and declared through pins) reach the edge.
- No tapless cells exist: every cell carries its own ptap1 ring, so no tap-cell interleaving is needed.
- Rows are not abutted vertically (VEE is at the bottom and VCC at the top of every cell; flipped rows
  sharing a rail are not part of the template).

## Trees
A tree is a cell of the library built of slices: `cells/<tree>/params.tcl` says `cell_kind tree` and
lists its rows (`tree_rows`, bottom up, each `{instance cell ...}` left to right), the left margin
(`tree_margin`) and the channel between rows (`tree_channel`). Its `.mag` places the slices' own
`.mag` as instances (never copies) and draws only the wiring between them; `flow/check_slice.tcl`
checks it by the rules below (`flow/check_tree.tcl`). `ulx_demux4` (`tools/draw/tree.tcl`):

![ulx_demux4](../reports/img/ulx_demux4_layout.png)

| item | rule | in ulx_demux4 |
| --- | --- | --- |
| rows | every row unmirrored at y = k x (pitch + channel); its slices abut left to right from x = margin, all of one abutment family (one VBIAS master a row) | row A (stage 1): `ulx_ecl_demux2` S1, `ulx_ecl_div2` DIV, `ulx_ecl_lshift_2` LS; row B (stage 2): `ulx_ecl_demux2` S2A, S2B |
| rows apart, not flipped | rows keep VEE at the bottom and VCC at the top and stand a channel apart | channel 12 um; tree 448.8 x 74.4 um |
| box | FIXED_BBOX from 0 0, width on the 0.2 um grid, height rows x 31.2 + (rows - 1) x channel | 448.8 x 74.4 um |
| rails | in every row VEE (metal1), VCC (metal2) and the VBIAS track (metal3) run from the tree's left edge to its right edge: the slices' own by abutment, the tree's paint in the margin and past a row's last slice | row A's rails run on over its last 105.6 um |
| rows joined | straps in the left margin: VEE metal1 and VCC metal2 (x 0..1 um), VBIAS metal4 (x 1.6 um, via3 on each row's track); VEE also at the right edge | one VCC, VEE and VBIAS port each |
| ptap1 ring | each slice keeps its own ring (rings of abutted slices 0.4 um apart); the tree draws no ring, tap or device of its own; nothing in the channel | |
| row to row | a signal leaves its row on a metal4 column where the slices draw no metal4, crosses the channel on a metal3 track of its own (1 um apart, 0.5 um wide) and enters the next row on a metal4 column; a pin is reached by extending its metal3 stub sideways to the column's via3 | S1's outputs: columns 0.8..3.2 um into DIV; S2A's inputs: columns in the left margin; LS's outputs: columns past row A's end |
| crowded boundaries | where both slices of a boundary draw metal4 and metal5 (the end of an `ulx_ecl_demux2` beside the start of the next), a TopMetal1 column (1.64 um wide) from the channel lands on the net's metal5 run inside the slice (TopVia1 on a 0.62 um metal5 pad) | S2B's D/DN on its metal5 jumps (10 and 14 um in); S2A's Q0/Q0N on theirs (21.4 and 17.4 um short of its end) |
| clock | a divider abutted right of a stage's last slice takes the stage's clock through the through pins; its level shifter's output clocks the next row at its left edge, and runs through that row's slices | half-rate CK/CKN into S1 and DIV; LS -> S2A -> S2B -> CKO/CKON |
| pins | inputs D DN CK CKN on the left edge (row A's heights), outputs Q0..Q3(N) and CKO CKON on the right edge (row B's and the channel's heights), VCC/VEE on a row's rail, VBIAS on a row's track | |

Abutment of trees (checked by `make abut`, `flow/abut.tcl`): a tree is its own abutment family
(`abut_row tree`) and never shares a row with a slice. It abuts another tree, or itself, left/right,
all unmirrored or the whole row mirrored. Only its rails join: VCC (metal2), VEE (metal1) and
VBIAS (metal3 at each row's track height; the tree has one port of each, its rows strapped inside
it). No signal pin joins: the left-edge inputs sit at row A's heights, the right-edge outputs at row
B's and the channel's, so none faces a pin of the neighbour; a tree declares no through pins, and
`flow/abut.tcl` reads which edge holds a tree's pins from its labels. In the array, a family's rows
lie its tallest cell plus 4.8 um apart. In `make drc-batch` a cell that several inputs hold under
one name (a tree's slices) must be the same cell in each; it is one cell of the merged layout, and
its markers count for every input that places it.

Why rows apart and not flipped to share a rail: a stage's outputs feed slices a whole slice width
apart in the next row (S1's Q0 pair runs 221 um back to S2A's left edge). Rows abutted top to bottom
leave no place for that run except over the slices on TopMetal1; a channel carries it on metal3.

Substrate: each slice's hand CDL names its substrate `sub!`; the tree's CDL declares `.GLOBAL sub!`
(one substrate under every slice). `flow/lvs.tcl` gives the kit's LVS a copy in which `sub!` is a pin
of each slice instead (`flow/cdl_tree.tcl`, why).
