# Extraction with parasitic R and C (flow/pex.tcl)

`make CELL=<c> pex` writes `build/<c>/<c>.pex.spice`: Magic's extraction of the cell, flat, with the
resistance of every net and every npn13G2 terminal at its own point of its wire. `flow/pex_check.tcl`
checks every extraction (in the make rule and in `make test`), each rule with a twin that must fail
(`tests/make_twin.tcl pexfloat|pexcut|pexjoin`, `tests/suite/30_twins.tcl`).

## What was wrong before (issue 13)

The extraction used to run on the hierarchy (`extresist tolerance 10`):

- Resistance came out on the port nets only. The nets between devices (the emitter node of each
  pair, the tail collector, the tail emitter) carried capacitance and no resistance.
- Even on the port nets, the resistors formed stubs beside the signal path. Every device hung on the
  net's name (`XQD1 D QN QC1/C VEE ulx_npn_nx1`), and the network's end points were other names of
  the same net, which ext2spice merged back into it. The wire from the pin D to the base of QD1
  (20.8 ohm in `ulx_cml_latch`) came out as `R D D 20.8`. `flow/pex_clean.tcl` dropped that line as
  "a resistor from a node to itself".
- Each rppd body became a node joined to the circuit only through capacitors. That is why every deck
  needed `.option rshunt`. The cause is in the kit's Magic extraction rules (kit fix K12,
  `docs/kit_fixes.md`).

## What the flow does now

1. **Flat.** The cell is flattened in memory (the `.mag` files are never written) and extracted
   under its own name. Every net is then a candidate for `extresist`, with `tolerance 0`.
2. **A drive point on every net.** `extresist` starts a net at a port label, or else at the node's
   first tile. For the nets between npn13G2 devices, that tile is the emitter window (`gec`), a
   device type, and the net fails with "Error in extracting node". One metal label of each such net
   (a device cell's port label, never one on `comment`) is made a port for the extraction.
   `flow/pex_clean.tcl` takes these ports off the `.subckt` line again.
3. **Terminals at their own points.** `extresist` does not find npn13G2 terminals itself. It prints
   "Missing gate/terminal connection" and leaves the device on the net's name. The device cells' port
   labels (`<inst>.B` and `<inst>.C` on the metal1 straps, `<inst>.E` on the emitter's metal2 strap)
   are points of the extracted network. `pexterm::attach_npn_terminals` (`flow/pex_terminals.tcl`)
   connects each npn13G2 to the points of its own instance, matching the device to the nearest
   emitter label, within 10 um. It also drops those points' aliases from the `.ext` so that
   ext2spice keeps them apart. Each device is named after its instance, `X<inst>.<k>`.
4. **A tree's slices apart.** In a tree (a cell placing slices) each slice's pins are points of the
   network too, but the `.ext` names them aliases of the tree's net (`equiv`), and ext2spice merges
   every alias into one node: the tree's wire from one slice's pin to the next was lost (see
   "Label points" below). `pexterm::keep_points_apart` drops every `equiv` that joins points of two
   different slices, or a slice's point to one of the tree's own; `pexterm::check_resistors_written`
   requires the netlist to hold every resistor of the network (`.res.ext`) except those whose two
   ends the remaining aliases join (counted by union-find; none in any cell today): ext2spice leaves
   those out without a word.
5. **Checked.** `flow/pex_check.tcl` requires all of the following:
   - every node has a DC path;
   - every device terminal reaches a port or another device through wire;
   - the npn13G2 devices sit in the cell's own subcircuit;
   - each npn13G2 terminal is a point of its own, with at least one resistor;
   - each generator instance of the layout (`ulx_npn_nx<N>`, a tree's slices' too) is extracted as
     exactly one npn13G2 (a device lost, or a whole slice's, would otherwise pass unseen);
   - in a tree, every pin of every slice is a node of its own (`<slice>.<pin>`), unless a port of
     the tree lies on the same pin shape and names that point (S2B's outputs are the tree's).

   The old hierarchical netlist fails this check on each of the first four counts.

6. **The emitter count.** Magic extracts an npn13G2 as one device of one emitter's size
   (`we=70n le=0.9u`) whatever its Nx: the kit's `.ext` rules see one device per generator cell and
   write no Nx, so ngspice took the model's default, Nx = 1. `flow/pex_clean.tcl` now writes each
   device's `Nx=<N>` from the generator cell its layout instance places (`ulx_npn_nx<N>`, read from
   the cell's `.mag` by `flow/npn_nx.tcl`), and `flow/pex_check.tcl` checks every device's Nx
   against the layout (twin `tests/make_twin.tcl pexnx`: one device's Nx one more than its layout's).

The benches (`bench/run_cell.tcl`, `bench/views_lib.tcl`) run without `rshunt`.

## The emitter count (found while drawing the level shifters of issue 14)

The two dividers are the only cells of the six with an Nx = 2 device: the sizing loop gave both
tails Nx = 2 (`M_QT`, `S_QT`, `ulx_npn_nx2` in the `.mag`, Nx=2 in the hand CDL, which the kit's LVS
matched). Every post-layout figure of the dividers until this fix simulated those tails at Nx = 1.
The same layouts, the same bench, extraction without and with the layout's Nx (fan-out of one /
2 fF; power at the functional run, hbt_typ 27 C):

| cell | corner, T | rate FO1 Nx 1 -> Nx 2 | rate 2 fF Nx 1 -> Nx 2 | power (mW) |
|---|---|---|---|---|
| ulx_cml_div2 | hbt_typ 27 C | 42.7 -> 47.1 GHz | 75.0 -> 78.2 GHz | 14.1 -> 15.0 |
| ulx_cml_div2 | hbt_wcs 125 C | 30.8 -> 35.2 GHz | 55.6 -> 58.5 GHz | |
| ulx_ecl_div2 | hbt_typ 27 C | 45.6 -> 50.1 GHz | 71.3 -> 74.3 GHz | 28.1 -> 30.3 |
| ulx_ecl_div2 | hbt_wcs 125 C | 33.8 -> 39.7 GHz | 52.7 -> 57.4 GHz | |

The other four cells place Nx = 1 devices only; their figures did not move. The sizing loop's tables
(`reports/ulx_*_div2_sizing.csv`) were written before this fix: the tail's Nx 1 and Nx 2 candidates
simulated alike, which is why "tail Nx 1 gave the same score" there. The "new" column of the table
below is the same extraction before this fix.

## What it changes

These are the wires the old extraction left out. Each value is the series resistance from the pin
to the device terminal, from the new extraction:

| cell | pin -> terminal | ohm |
|---|---|---|
| ulx_cml_latch | D -> QD1 base / DN -> QD2 base | 20.8 / 24.6 |
| ulx_cml_latch | CK -> QC1 base / CKN -> QC2 base | 22.5 / 29.0 |
| ulx_cml_latch | VBIAS -> tail base | 25.6 |
| ulx_cml_latch | Q -> QD2 collector / QH1 base | 19.5 / 46.7 |
| ulx_ecl_latch | DN -> QD2 base | 49.7 |
| ulx_ecl_latch | QN -> follower QF2 emitter / QH2 base | 44.6 / 42.0 |

On the inner nodes, the two emitters of a pair are 12 ohm apart in `ulx_cml_latch`. At a 2 mA tail,
re is about 13 ohm. Most of each figure is single-cut contacts and vias: Magic's kit values are
17 ohm per contact and 9 ohm per via1..via4.

## Old against new extraction, same layouts, same bench

`bench/run_cell.tcl` (both loads) on the extraction of the same `.mag` (main before the sizing loop
was re-run), once from the old flow (`flow/pex.tcl` of 3b718e3, kit overlay without K12, run with
`-rshunt 1e12`) and once from this one (no shunt). Rates: fan-out of one (FO1) / 2 fF; power at the
functional run. The ulx_ecl_demux2 figures of the new extraction are its final ones (the cell was not
resized; its functional run has since moved from a 2 to a 4 GHz clock, which leaves a current-mode
cell's power where it was).

| cell | corner, T | rate FO1 old -> new | rate 2 fF old -> new | power (mW) old -> new |
|---|---|---|---|---|
| ulx_cml_div2 | hbt_typ 27 C | 50.1 -> 41.2 GHz | 95.4 -> 73.4 GHz | 15.5 -> 14.1 |
| ulx_cml_div2 | hbt_wcs 125 C | 36.7 -> 27.8 GHz | 69.9 -> 53.0 GHz | 15.6 -> 14.0 |
| ulx_ecl_div2 | hbt_typ 27 C | 64.9 -> 45.6 GHz | 111.0 -> 71.3 GHz | 32.0 -> 28.1 |
| ulx_ecl_div2 | hbt_wcs 125 C | 51.6 -> 32.3 GHz | 81.8 -> 53.6 GHz | 32.6 -> 28.3 |
| ulx_cml_demux2 | hbt_typ 27 C | 53.8 -> 42.5 Gb/s | 91.9 -> 63.1 Gb/s | 35.3 -> 34.3 |
| ulx_cml_demux2 | hbt_wcs 125 C | 42.5 -> 34.1 Gb/s | 70.6 -> 47.9 Gb/s | 34.7 -> 33.7 |
| ulx_ecl_demux2 | hbt_typ 27 C | 78.4 -> 54.4 Gb/s | 122.6 -> 78.6 Gb/s | 74.5 -> 70.7 |
| ulx_ecl_demux2 | hbt_wcs 125 C | 61.3 -> 40.6 Gb/s | 98.7 -> 63.5 Gb/s | 73.3 -> 69.3 |

The old extraction flattered every rate by 20-40 %: the wires it left out sit in series with the
bases and emitters of the switching pairs (the two emitters of a pair 12 ohm apart against an re of
about 13 ohm at 2 mA) and with the tail's emitter degeneration. The last is also why the power falls:
the tail emitter's wire (about 12 ohm of single-cut contacts and vias) adds to its 100 ohm (ECL) or
300 ohm (CML) degeneration, while the bench's bias master, the library's off-cell bias generator, is
drawn without wires; the ECL cells lose 12 % of their tail current, the CML cells 4-9 %. Both are
layout properties the redraws of issue 15 address (multi-cut contacts and vias, wider straps).

The rppd model (`resistors_mod.lib`) runs with `postsim=0`: it keeps its end resistance
(35 ohm um / w, 17.5 ohm at w = 2 um) and Magic adds the contact bar's 2.5 ohm, where `postsim=1`
would take 2.25 ohm off the model's. That counts about 2 ohm twice per resistor end, under 1 % of
the 100-300 ohm resistors here; the body capacitance is counted once (K12).

## Label points (found with the tree `ulx_demux4`)

ext2spice merges the names that an `equiv` line of the `.ext` joins, and the labels of a net are
such names even where they lie apart on it. In the tree the pins of two slices (`S1.Q0`, `S2A.D`)
were one node and the tree's own wire between them, 86 ohm, was gone: with every alias kept, 10 of
the tree's 5474 resistors were left out and 37 of its slices' 47 pins were no node of their own.
The tree's extraction keeps them apart (step 4 above), and `flow/pex_check.tcl` requires every
slice pin to be a node of its own (step 5).

Inside every cell the same merge joins a resistor's terminal label with the output pin it sits on
(`RS1.R1` with `Q`), so the pin comes out closer to its device than the wire is. Measured with every
such alias dropped (all nine slices re-extracted; the resistors and devices the same, the total
capacitance within 0.06 fF, only the resistors' ends moved), pin to npn13G2 terminal, ohm, kept
merged -> apart:

| cell | pin -> terminal | ohm |
|---|---|---|
| ulx_cml_latch | Q -> QD2 collector / QN -> QD1 collector | 15.8 -> 26.5 / 16.5 -> 30.3 |
| ulx_ecl_latch | QN -> QF2 emitter / QH2 base | 33.9 -> 44.6 / 38.2 -> 42.0 |
| ulx_ecl_lshift_1 | Q -> QF1 emitter / QN -> QF2 emitter | 3.3 -> 11.0 / 3.8 -> 34.4 |
| ulx_ecl_lshift_2 | Q -> QF1 emitter / QN -> QF2 emitter | 3.2 -> 11.2 / 3.3 -> 37.6 |
| ulx_ecl_lshift_4 | Q -> QF1 emitter / QN -> QF2 emitter | 3.8 -> 11.7 / 3.6 -> 44.2 |
| ulx_cml_div2 | Q -> S_QD2 collector / QN -> S_QD1 collector | 15.8 -> 26.4 / 16.5 -> 30.3 |
| ulx_ecl_div2 | QN -> S_QF2 emitter / M_QD1 base | 33.9 -> 44.6 / 46.9 -> 57.6 |
| ulx_cml_demux2 | Q0 -> L3_QD2 collector / Q0N -> L3_QD1 collector | 18.1 -> 73.3 / 18.3 -> 77.5 |
| ulx_ecl_demux2 | Q0 -> L3_QF1 emitter / Q0N -> L3_QF2 emitter | 25.4 -> 85.4 / 41.6 -> 101.3 |
| ulx_ecl_demux2 | Q1 -> L5_QF1 emitter / Q1N -> L5_QF2 emitter | 23.7 -> 49.2 / 39.1 -> 64.7 |

Of the signal pins only the outputs move (no resistor label sits on an input); VCC to the top of a
load resistor 2.5 -> 12.8 ohm in ulx_cml_latch, 2.5 -> 17.0 in ulx_ecl_demux2. The figures of the
table "What it changes" above for ulx_ecl_latch QN (44.6 / 42.0) and ulx_cml_latch Q -> QH1 base
(46.7) are the ones with the aliases dropped; the extraction as committed gives 33.9 / 38.2 / 44.9.
On those netlists (`make`, full rate searches, 2026-12-17, on the working tree of this change before
it was scoped to trees): ulx_cml_demux2 39.7 Gb/s at fan-out of one, hbt_typ 27 C (42.5 as
committed), 31.3 at hbt_wcs 125 C (34.1). ulx_ecl_lshift_2 at fan-out of one (two ulx_ecl_demux2
clock pairs) passed its bench's 10 GHz floor only at hbt_typ -40 C; at hbt_typ 27 / 125 C and
hbt_wcs -40 / 27 / 125 C no clock at or above the floor kept the stated 250 mV, so its bench fails
(D->Q 6.7 / 7.5 ps against 4.2 / 4.5 at hbt_typ 27 C). Its QN run drawn 0.8 um wide instead of
0.2 um (metal4, the whole run from QF2 to the pin) moved the swing at 10 GHz, hbt_typ 27 C, from 250
to 260 mV only: 248 mV at 11.5 GHz there, and hbt_typ 125 C and hbt_wcs 27 / 125 C still failed at
10 GHz (`bench/run_cell.tcl -loads fo1` on that extraction). The level shifters need more than a
wider output run. Inside the cells the aliases therefore stay as every slice is characterised
today, and dropping them (with the level shifters redrawn and every cell re-characterised) is a row
of `reports/unmet.md`.

## Trees

`make CELL=ulx_demux4 pex` extracts the tree like a slice: flat. flow/magic_load.tcl stages the
tree's and its slices' `.mag` in one folder, Magic flattens the tree in memory, and the devices are
named by their instance path, `S1.L1_QC1` (the npn13G2 `XS1.L1_QC1.0`); `flow/npn_nx.tcl` follows
the tree's `use` lines into each slice's `.mag` (a folder of the library beside the tree's) for the
same names and their Nx. Measured on the tree of five slices (S1, S2A, S2B: ulx_ecl_demux2; DIV:
ulx_ecl_div2; LS: ulx_ecl_lshift_2):

- 320 devices (192 npn13G2, each its layout's Nx, 123 rppd, 5 ptap1 rings), R on every net; the
  counts of nodes, R and C and the run time are in the README ("Trees", with the run that made
  them).
- In the flat netlist nothing marks a slice boundary. What crosses one: the supplies (VCC, VEE, the
  substrate), VBIAS (all five slices), CK/CKN (S1, DIV), DIV's Q pair to LS, S1's Q0 pair to S2A
  and its Q1 pair to S2B, CKO/CKON (LS, S2A, S2B), and S2A's outputs to the tree's pins. Each
  slice's pins are points of these nets, with the tree's wire between them; no capacitor joins the
  inner nets of two different slices.
- Inside each slice the network is the slice's own (`S2A.D -> S2A.L1_QD1 base` 21.7 ohm as
  `D -> L1_QD1 base` in ulx_ecl_demux2), with one difference: a slice's pin is a point of the
  network only where it is a port, and in a tree the ports are the tree's, so a slice's output pin
  does not merge with its resistor's label there ("Label points"): `LS.QN -> LS.QF2 emitter`
  37.6 ohm in the tree, 3.3 in ulx_ecl_lshift_2's own extraction.
- The tree's wires (tools/draw/tree.tcl: 0.2 um metal3 stubs, 0.4 um metal4 columns, 0.5 um metal3
  channel tracks, across rows of 221 um slices), pin to pin, ohm:

| wire | ohm |
|---|---|
| S1.Q0 -> S2A.D, S1.Q0N -> S2A.DN | 86.4, 86.4 |
| S1.Q1 -> S2B.D, S1.Q1N -> S2B.DN | 70.6, 72.7 |
| DIV.Q -> LS.D, DIV.QN -> LS.DN | 20.0, 19.3 |
| LS.Q -> S2A.CK, LS.QN -> S2A.CKN | 105.1, 106.3 |
| S2A.CK -> S2B.CK (through S2A), S2B.CK -> CKO | 97.0, 96.9 |
| S2A.Q0 -> Q0, S2A.Q0N -> Q0N, S2A.Q1 -> Q2 | 92.5, 90.0, 61.4 |
| CK -> S1.CK, S1.CK -> DIV.CK (through S1) | 2.6, 97.0 |
| VBIAS -> S2B.VBIAS | 126.3 |

  Emitter to base across a boundary: S1.L3_QF1 emitter -> S2A.L1_QD1 base 193.5 ohm (47.1 while
  the labels were merged); LS.QF1 emitter -> S2A.L1_QC1 base 145.1, -> S2B.L5_QC1 base 319.3.
- The netlist is not the same byte for byte from one run to the next: rppd terminal points
  (`.t0`/`.t1`) and VEE's points are numbered in another order and a few capacitors differ in the
  last digit. ulx_ecl_demux2 does the same, with the flow before this change too.
