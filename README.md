# Ulvex: npn13G2 ECL/CML cells for tree-type 1:2^N demultiplexers on IHP SG13G2

Hand-placed Magic layouts of current-mode bipolar cells (npn13G2, rppd) for the DEMUX tree of
Zhou et al., "12.5 Gbps 1:16 DEMUX IC with high speed synchronizing circuits" (`../shared/refs/`).
Every cell is checked with the kit's own KLayout DRC and LVS decks, extracted with parasitic R and C
by Magic, and characterised post-layout in ngspice with the kit's HBT models (cornerHBT `hbt_typ`
and `hbt_wcs`, -40/27/125 C checked, 150 C reported). Every figure is measured on SG13G2.

## Two commands

    make          # the main job: every cell from its .mag -> GDS, DRC, LVS, extraction, simulation, reports
    make test     # the proof: every check and its failing twin; closes with "N passed, N failed"

Both start by installing what the machine lacks (`tools/install.sh`: Debian's `tcllib`, for JSON in
Tcl) and by building the patched copy of the kit's Magic files outside the repository. Everything else
(magic, klayout with `/opt/eda/bin/python`, ngspice 45, the ihp-sg13g2 kit under `$PDK_ROOT`) ships
with the machine. CI runs `bash .ci/run`, which calls `make test` (the runner prints the time of every check and suite and the kill count of the twins).
Measured on a clean clone under `taskset -c 0,1` (`CI=true taskset -c 0,1 bash .ci/run`, the kit
overlay already built), `reports/ci_time.csv`:
- 4fbe2b8 (the demux2 bench's load clock off its midpoint at t = 0), beside a 6-core CI run of
  10dbd52 on the other cores (2738 s there, 381 passed, 0 failed): `make test` **5144 s (85.7 min),
  381 passed, 0 failed, 164 of 164 twins caught**, a row of `reports/unmet.md`. Per suite (s):
  40_sim 2602, 15_bench 666 (1036 at d71e4cc), 70_views 577 (the Liberty rebuild ran 4923 s in the
  background), 30_twins 271, 55_levels 250, 50_abut 188, 20_cells 152, the rest under 110.
- d71e4cc (the level plan, `ulx_ecl_lshift_4`, static figures in stated states), beside a 6-core run
  of the same commit on the machine's other cores (2869 s there, 381 passed, 0 failed): `make test`
  **4992 s (83.2 min), 381 passed, 0 failed, 164 of 164 twins caught**, a row of `reports/unmet.md`.
  Per suite (s): 40_sim 2077, 15_bench 1036 (the hand-schematic `ulx_cml_demux2` run at hbt_wcs
  125 C 284 s, of which 262 in true gmin stepping: its fan-out load's clock started at its midpoint,
  fixed at 4fbe2b8, 42 s), 70_views 584 (waiting for the Liberty rebuild, 4736 s in the
  background), 55_levels 265, 30_twins 242, 50_abut 184, 20_cells 149, 10_kit 122, 05_robust 114,
  90_block 113, the rest under 70.
- 54c795c (the level shifters, the buffer bench kind, the divider chain), on a host about twice as
  slow as the one below (the same suites of ac49b41 there, measured beside it on two other cores:
  5747 s (95.8 min) against its 2638 s on the old host, 282 passed, 0 failed, 114 of 114 twins): `make test` **6296 s (104.9 min), 334 passed, 0 failed, 142 of 142 twins caught**, a
  row of `reports/unmet.md`. Per suite (s): 40_sim 2775 (of which `ulx_ecl_demux2`'s bench 1241, the
  level shifters 340, the chain 120), 15_bench 1290 (one hand-schematic `ulx_cml_demux2` run at
  hbt_wcs 125 C 565 s in true gmin stepping), 70_views 863 (waiting for the Liberty rebuild, which
  ran 5897 s in the background), 30_twins 327, 20_cells 243, 50_abut 204, 90_block 168, 05_robust
  142, 10_kit 137, the rest under 90.
- bd79455 (the emitter count in the extraction, the constraint hints), on an otherwise idle machine:
  `make test` **2638 s (44.0 min), 282 passed, 0 failed, 114 of 114 twins caught**. Per suite (s):
  15_bench 605, 40_sim 1089, 70_views 400, 30_twins 112, 50_abut 104, 20_cells 79, the rest under
  70; the Liberty rebuild ran 2478 s in the background, done before 70_views needed it.
- 1604807 (the full extraction and the fan-out-of-one benches), on an otherwise idle machine:
  `make test` 2631 s (43.9 min), 274 passed, 0 failed. Per suite (s): 15_bench 537, 40_sim 958,
  70_views 643, 50_abut 84, 30_twins 118, 20_cells 78, the rest under 70; the Liberty rebuild ran
  2494 s in the background and was done before 70_views needed it.
- 21962d8 (constraint hints, below), with a 6-core `make` running on the machine's other cores:
  2796 s (46.6 min), 276 passed, 0 failed. Per suite (s): 15_bench 515, 40_sim 1152, 70_views 512.
- Earlier, 6351c22 on a loaded machine: 3978 s (66.3 min), 273 passed, 1 failed (the Liberty
  rebuild printing one input capacitance 0.001 fF apart, see Views; capacitance is now printed to
  0.01 fF). These figures move by 20 % and more with the load of the host.
How it fits in 60 minutes without leaving out a check:
- The kit DRC runs once over all cells and once over all spacing twins (`make drc-batch`): a
  `run_drc.py` run costs about 100 s on 2 cores whatever the layout's size. Each cell is judged on the
  markers inside its own box.
- The Liberty re-characterisation for the byte-for-byte check (about 1250 s of 2 cores alone) starts
  at the beginning of the run, niced, in the background (`tests/background.tcl`), and takes the core
  that the single-threaded KLayout, Magic and OpenROAD checks leave idle. 70_views waits for it and
  judges it like any other check. The log shows how long it ran and how long the suite waited.
- The constraint bisection of `bench/char_cell.tcl` starts from a +-8 ps bracket, which widens when
  the boundary lies outside it. It walks the same 0.5 ps grid, so the tables are unchanged, with 9-19 %
  fewer runs.
- **Constraint hints.** The bisection's answer is the 0.5 ps grid point h that passes while h - 0.5 ps
  fails; a boundary that moves monotonically with the offset has exactly one. `make lib` (so the
  byte-for-byte rebuild too) probes each setup/hold value of the committed `lib/` first
  (`CHAR_HINTS`, `bench/char_cell.tcl -hints`): the two runs prove it, or refute it and the full
  bisection runs as before. Same tables, 2 runs instead of 5 to 9 per value: the ECL latch's
  characterisation took 75 CPU-s instead of 185, the ECL demux2's 609 instead of about 1750. Twins
  (70_views): a hint library with one setup value 0.5 ps larger, or smaller, is refuted and the
  rebuild gives the committed value (`tests/lib_cell_cmp.tcl` compares one cell's group).
- 70_views' per-cell checks run side by side (`check_parallel`).
- 40_sim re-proves the committed rates instead of searching for them: `make` (the main job) bisects
  every rate and writes each search's bracket (the highest probe that worked, the lowest above it that
  failed, 2 GHz or less apart) to `reports/rates.csv`; `make test` runs the bench with
  `RATES=reports/rates.csv` (`bench/run_cell.tcl -verify`), which probes only the two ends of each
  bracket and fails, naming it, when a rate no longer holds (twin: a bracket raised by its width).
  Two probes instead of 8 to 17. The tail-halved twins run the functional run alone (`-search 0`).

Per cell: `make CELL=ulx_cml_div2 gds|drc|lvs|pex|sim` (outputs in `build/<cell>/`, nothing built is
committed). `make CELL=nosuch drc` stops with "unknown cell". `FAST=1 make test` runs a quick subset
(bad input, slice, DRC, LVS, extraction) and `SUITE=<glob> make test` the suites that match, for
iteration only: the run says at its start and in its closing lines that it is a subset, a `SUITE` that
selects nothing fails, and `.ci/run` clears both, so CI runs every suite.

No stale output, no false verdict (`tests/suite/05_robust.tcl` proves each, with twins):
- **Whole or not at all.** Every build output (GDS, extraction, `drc.json`/`lvs.json`/`results.json`,
  `char.tcl`, Liberty, LEF, Verilog) is written to a temporary name (`<file>.part`, `<file>.part.<pid>`;
  `flow/atomic.tcl`) and renamed into place when complete, so a run killed half way leaves no short file
  that make would take for done.
- **One run per cell at a time.** A per-cell make holds `build/<cell>/.lock` (flock); a second make on
  that cell says "waiting for another run on <cell>" and then finds its outputs up to date. Locks are
  per `BUILD`, so the sizing loop's candidates do not wait for each other. The benches use a run folder
  of their own (`runs_<out>.run<pid>`, renamed `runs_<out>` at the end).
- **Magic's read errors fail the flow.** A `.mag` cut short or holding a line Magic cannot parse made
  `make gds` exit 0 with part of the cell; `flow/magic_log.tcl` fails gds, lef and pex on Magic's
  read messages ("contained format error", ...).
- **Bench input.** Corners are `hbt_typ`, `hbt_wcs`, `hbt_bcs`; temperatures numbers within -55..200 C;
  neither list empty (`run_cell.tcl`, `char_cell.tcl`, `arc_check.tcl`, `model_check.tcl`).
- **nokit.** Without a usable kit (the `ihp-sg13g2` folder under `PDK_ROOT`, its Magic, KLayout and
  ngspice parts, `PYTHON_EXE`; `flow/kit_check.tcl`) every per-cell target, `make test`, the test
  runner and `tools/install.sh` stop at once with `nokit` and what is missing. The overlay's stamp
  records the kit it was made from (path and identity); make checks it before every use and rebuilds
  the overlay when it was made from another kit.

## A check that can't run fails

A verdict is PASS only when its check ran to its end on inputs it read whole, and its report holds
every section it must. Any other outcome (a missing tool, file or report section, an unparsed line, a
crash, an undecided search) is a FAIL whose message names the input and the reason. Every gate of
`make test` has a test that removes its input and one that cuts it short or garbles it, each of which
must fail with that message (named "damaged input: ..." in the runner's output). The damaged copies
are made by `tests/cases/damage.tcl` (cut to half its lines, a line no reader parses inserted after
line 1, or empty) or by scripts under `tests/cases/gates/`, always on copies under `build/`.

| gate | what judges it | input removed | input cut short or garbled (suite) |
| --- | --- | --- | --- |
| slice template | `flow/check_slice.tcl` | the `.mag` | the `.mag` cut short; a garbage line in it (20_cells) |
| kit DRC | `flow/drc.tcl`, `flow/drc_batch.tcl`, `ulx::run_kit_drc` | the GDS (00_flow, 20_cells) | a GDS cut short; a deck run that dies after its first report, one whose rule table crashed while the rest "passed", one whose report is cut (`tests/cases/gates/drc/fake_kit_python.sh`) (20_cells) |
| DRC / LVS records | `flow/verdict.tcl` | the record | a record cut short, without its error count, garbled, or saying `mismatch` / `error` (20_cells) |
| kit LVS | `flow/lvs.tcl` | the hand CDL | the CDL cut short; a garbage line in it (20_cells) |
| extraction check | `flow/pex_check.tcl` | the netlist; the `.mag` | the netlist cut short; a garbage line in it (20_cells) |
| swing, headroom | `bench/run_cell.tcl` | the netlist; every npn13G2 line (`tests/cases/gates/bench/drop_npn.tcl`) | the netlist cut short; an operating point written empty (`ngspice_op_empty.sh`) (40_sim) |
| rate brackets | `bench/run_cell.tcl -verify` | `rates.csv` | a garbage line in it; a search whose lowest probe fails (40_sim) |
| divider chain | `bench/chain.tcl -verify` | `chain.csv` | `chain.csv` cut short; a search whose lowest probe fails (40_sim) |
| level windows | `bench/levels.tcl -verify` | `levels.csv` | a garbage line in it; a `beyond` word it does not know; the extraction cut short (55_levels) |
| Liberty equality | `diff -r`, `tests/lib_cell_cmp.tcl` | a Liberty file | a garbage line in a cell's group; a file cut short (70_views) |
| arc check | `bench/arc_check.tcl` | the Liberty file | a garbage line in it (70_views) |
| model check | `bench/model_check.tcl` | the Verilog model | the model cut short (70_views) |
| LEF check | `flow/lef_check.tcl` | the LEF; the `.mag` | the LEF cut short; a garbage line in the `.mag` (70_views) |
| pin check | `flow/pins_check.tcl` | the CDL, LEF, Liberty or Verilog file | a garbage line in each (70_views) |
| OpenSTA reading | `flow/sta_check.tcl` | the Liberty file | the file cut short (70_views) |
| kit XOR | `flow/kitxor.py` | the GDS | a garbled GDS (60_kitxor) |
| block router | `block/check.tcl route` | `route_drc.rpt` | the report garbled; `pnr.json` garbled (90_block) |
| block kit DRC | `block/check.tcl drc` | the report database | the report garbled (90_block) |
| block kit LVS | `block/check.tcl lvs`, `flow/lvs.tcl` | the LVS database | the database garbled; the block CDL cut short, a real kit LVS run (90_block) |
| block STA | `block/sta.tcl`, `block/check.tcl sta` | the Liberty; the SPEF | the Liberty, SPEF or SDC cut short; `sta.log` cut (90_block) |
| unmet list | `flow/unmet.tcl` | a cell's `results.json` (a row "not measured", which refuses a release); the targets file | `results.json` cut short or garbled (95_unmet) |
| release | `flow/release.tcl` | the list | the list empty, cut short, garbled, or a row dropped by hand (95_unmet) |
| CI-time figure | `flow/unmet.tcl` (`reports/ci_time.csv`) | the record | a garbage line; a row cut inside (95_unmet) |

What each judge requires:
- **Kit DRC.** `run_drc.py` runs each rule table in a KLayout process of its own, logs a table that
  crashed as "generated an exception" and goes on to merge what the others wrote, so neither "a report
  exists" nor the exit status alone says that every table ran. `ulx::run_kit_drc` takes a run as a
  verdict only when it reached its end, no table crashed, the exit status agrees with the deck's own
  verdict (0 with "Check Passed", 1 with "Violations were detected"), every table's log says it
  completed, and it left one whole report (`</report-database>`).
- **Kit LVS.** `match` needs the comparer's "Netlists match", the deck's own PASS summary and exit
  status 0; `mismatch` needs "Netlists don't match"; anything else is `error`. KLayout's SPICE reader
  skips a schematic line it cannot parse with only a warning, so a CDL with a garbage line matched on
  what was left of it: a skipped line is now an error. `flow/verdict.tcl lvs` passes only a record
  whose verdict is `match`; it used to print `LVS PASS` whatever the record held.
- **Records.** `ulx::read_json` reads one whole JSON value or fails: tcllib's `json2dict` alone skips
  characters it does not know and ignores what follows the first value.
- **Extraction check.** The cell's subcircuit must end with `.ends` and hold only elements Magic
  writes (R, C, X, Q).
- **Benches.** A headroom maximum starts empty, not at 0 V: a run that measured no device fails. A
  rate search or chain search whose lowest probe fails finds no rate and fails. An `error:` line in
  ngspice's log, a waveform that stops before its end time, a netlist cut short or holding a line no
  SPICE reader parses each fail the run.
- **The list of unmet figures** closes with "End of list: N row(s); crc32 C of the lines above."
  (`flow/unmet.tcl`); `flow/release.tcl` refuses a list without its title, without that line, whose
  row count or CRC-32 differs, or with a table line that is no row of five cells: an empty or cut list
  holds no row and would have tagged a release.
- **The runner** (`tests/run.tcl`): a check expected to fail must name the message it fails with (an
  empty pattern let a crash count as a caught twin); commands run under `bash -o pipefail`; a suite
  that stops with a Tcl error is a failed check and the other suites still run; the closing
  `N passed, N failed` counts the checks that ran.
- **Block STA.** No Liberty, no SPEF, a reader message, or a `check_setup` finding fails it (it was
  "pending" without a Liberty). `check_setup` is judged on every port whose net reaches a timing arc
  of the Liberty; the ports that reach none are listed in `sta.json` and `reports/block.md` and not
  judged: today CKINN (the complementary pin of CKIN), VBIAS, VBIAS_ECL, VCC and VEE (supply and bias
  nets, which reach only power and analog pins). Declaring them as supply ports in the generated
  netlist and SDC would judge the rest by name; not done yet.

## The library so far

| cell | function | pins |
| --- | --- | --- |
| `ulx_cml_latch` | two-level series-gated CML D latch, transparent on CK high | VCC VEE VBIAS D DN CK CKN Q QN |
| `ulx_cml_div2` | master-slave divide-by-2 of two CML latches | VCC VEE VBIAS CK CKN Q QN |
| `ulx_cml_demux2` | 1:2 DEMUX (the paper's Fig. 3): five CML latches on both clock edges, a branch of three (Q0) and one of two (Q1), outputs aligned on the rising edge; clock at half the data rate | VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N |
| `ulx_ecl_latch` | series-gated ECL D latch, emitter-follower outputs (each follower with its own sink off VBIAS) | VCC VEE VBIAS D DN CK CKN Q QN |
| `ulx_ecl_div2` | master-slave divide-by-2 of two ECL latches | VCC VEE VBIAS CK CKN Q QN |
| `ulx_ecl_demux2` | the same 1:2 DEMUX of five ECL latches (`tools/draw/ecl_demux.tcl`; the data input and Q0 jump over the bodies on metal5) | VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N |
| `ulx_ecl_lshift_1` | ECL level shifter, drive 1: emitter followers (2 mA sinks) take an ECL output pair (one Vbe below VCC) one Vbe lower, to an ECL clock input's level; sized to drive one `ulx_ecl_div2` clock pair (`tools/draw/ecl_lshift.tcl`) | VCC VEE VBIAS D DN Q QN |
| `ulx_ecl_lshift_2` | the same at drive 2 (4 mA sinks), sized to drive the clock pairs of two `ulx_ecl_demux2` | VCC VEE VBIAS D DN Q QN |
| `ulx_ecl_lshift_4` | the same at drive 4 (8 mA sinks), sized to drive the clock pairs of four `ulx_ecl_demux2` | VCC VEE VBIAS D DN Q QN |
| `ulx_demux4` | the 1:4 tree (below): two ECL stages of `ulx_ecl_demux2` and the divider chain that clocks the second, by abutment of the slices above | VCC VEE VBIAS D DN CK CKN Q0 Q0N Q1 Q1N Q2 Q2N Q3 Q3N CKO CKON |

Measured figures: `reports/summary.md` and the datasheets `reports/<cell>.md` (regenerated by `make`).
Every rate is measured at a stated load (`bench/run_cell.tcl -loads`, `make ... LOADS=`):
- **fan-out of one** (`fo1`, the headline): each output pair drives the input pins it drives in the
  tree, on a copy of the same cell with its own supply and bias: a divider's Q/QN the next divider's
  CK/CKN (through an ideal DC level shift of (clock level - output level) Vbe where the levels differ;
  in the divider chain below the level shifter does it), a 1:2 cell's Q0/Q1 pairs the D/DN of their
  own next 1:2 cell, clocked at half the rate. A buffer or level shifter (`bench_kind buf`,
  `bench/buf.tcl`) drives the library cell its `params.tcl` names (`fo1_load {<cell> <P> <N> <count>}`:
  `ulx_ecl_lshift_1` one `ulx_ecl_div2` CK/CKN, `ulx_ecl_lshift_2` the CK/CKN of two `ulx_ecl_demux2`),
  that cell's extraction with its own supply and bias master, its other inputs at their levels.
  The load's power is not counted in the cell's.
- **2 fF** (`2f`) from every output pin to ground, the first load of the Liberty tables.

No unloaded rate is reported. Swing, function and headroom are measured at the headline load; a
latch, which is not a stage of the tree, carries 2 fF.

## Trees

A tree is a cell built of slices (`params.tcl`: `cell_kind tree`); `docs/conventions.md` "Trees" has
its rules and a picture. `ulx_demux4` is the 1:4: stage 1 one `ulx_ecl_demux2`, stage 2 two, ECL as
the paper has its first two stages (section 2.1 "Circuit architecture"); `ulx_ecl_div2` and
`ulx_ecl_lshift_2` clock stage 2.
- **Clock: half rate.** CK/CKN run at R/2 for data at R: the first stage samples on both edges, so
  it needs R/2 either way, and a full-rate clock (the paper's choice) would need one more divider
  toggling at R, above the divider's own rate where the demux2 is fastest (54.4 Gb/s against a
  50.1 GHz toggle at hbt_typ 27 C, 40.6 against 39.7 at hbt_wcs 125 C, `reports/rates.csv` at
  cf369e9). CKO/CKON give the R/4 clock that the outputs change on.
- **Outputs** Q0..Q3 carry the bits of each group of four in arrival order (Q0 the earliest);
  which four bits form a group depends on the divider's start state.
- **Built:** `tools/draw/tree.tcl` draws `cells/ulx_demux4/ulx_demux4.mag`; the hand CDL places the
  slices' hand CDLs in their declared pin order. `make CELL=ulx_demux4 gds drc lvs pex` runs as for
  any cell (`make CELL=ulx_demux4` runs those three; `sim` says the tree has no bench yet); the tree
  is in the DRC batch, the abutment array (tree beside tree), the kit XOR, `make levels` and the
  damaged copies (`tests/make_twin.tcl`: spacing under its own rail, a channel via removed, its first
  slice's ring cut, D/CK swapped, a channel track cut, a slice moved off its abutment either way, a
  rail or a pin taken off its edge).
- **Figures** (`make test` on cf369e9 with this change, before it was committed, 8 cores,
  2026-12-17): 448.8 x 74.4 um, 33391 um2 (its five slices 24336 um2: row A ends 105.6 um short of
  row B, and the channel is 12 um); 320 devices: 192 npn13G2 (205 emitters), 123 rppd, 5 ptap1
  rings; kit DRC 0 errors, 22.0 s of a 28.4 s batch run over all ten cells; kit LVS match in 4.6 s;
  extraction flat, 3924 nodes, 5474 R, 2946 C, in 4.3 s (`docs/extraction.md` "Trees": what
  crosses the slice boundaries, and the tree's wires pin to pin, e.g. S1.Q0 to S2A.D 86 ohm).
- **Not built yet**, each a row of `reports/unmet.md`: its simulation (the stimulus for depth N and
  an Icarus reference), its views (LEF, Liberty, Verilog model, datasheet), its place in the block,
  and its rate, power and area beside a kit-CMOS 1:4.

## Cells that drive each other (issue 14, in parts)

A CML output sits at VCC level, a CML clock input one Vbe below; an ECL output one Vbe below, an ECL
clock input two. Every cell states its levels in `params.tcl` (`data_level_vbe`, `clock_level_vbe`,
`output_level_vbe`, in Vbe steps below VCC), and the benches drive and load it at them.
- **Level shifters** `ulx_ecl_lshift_1` / `_2`: per side an emitter follower (Nx 2 / 4, 1 mA per
  emitter) from D to Q, a current sink (Nx 1 / 2, 2 / 4 mA, mirrored from the ECL VBIAS with the
  master's degeneration) under it through a series rppd (~0.6 V: it holds the sink's Vce below BVCEO
  at 125 C and its base-collector junction under 0.35 V forward at -40 C), and one diode-connected
  npn13G2 (Nx 2 / 4) that holds both followers' collectors one Vbe below VCC, so a follower whose
  emitter sits two Vbe below VCC still sees only about one Vbe across it: no BVCEO exception.
  At Nx 1 (2 mA on one emitter) the follower's edge current into a divider's clock pair peaked at
  4.5 mA per emitter, over ICMAX 3.5 mA; at 1 mA per emitter it peaks at 2.7 mA (`_1`) and 3.1 mA
  (`_2`, into two demux2 clock pairs) over every run of the bench.
  Hand CDL, layout by `tools/draw/ecl_lshift.tcl` (19.8 and 27.2 um wide), kit DRC 0, LVS match.
- **The bench kind `buf`** (`bench/buf.tcl`): a square wave on D/DN, the output must follow every
  half period with the stated swing; the D->Q delay at the fan-out load; the highest clock it passes
  (`toggle_<load>_ghz`, bisected on a sine input). Characterisation: a combinational arc D->Q
  (`timing_sense`), Liberty function `D` / `!D`, load index 2, 10, 50, 250 fF (a buffer drives a
  fan-out: up to four demux2 clock pairs; its own table template `ulx_delay_250f`), the arc check
  re-simulates D->Q at 20 ps and 250 fF, the model check drives random data every half cycle.
  Twins: the current sinks halved no longer pass the committed clock rate at 125 C (a follower's
  swing is its input's: what the sink current sets is the falling edge, I/C); an inner node cut (the
  VCF bar, `twin_innercut` in `params.tcl`); the sink's base via removed; the output sense inverted
  in the Verilog model.
- **The divider chain** (`bench/chain.tcl`, `make chain`): `ulx_ecl_div2 -> ulx_ecl_lshift_1 ->
  ulx_ecl_div2 -> ulx_ecl_lshift_1 -> ulx_ecl_div2`, the last loaded by an `ulx_ecl_lshift_1`, every
  cell its extraction on one supply and one VBIAS master, a sine clock on the first divider. A rate
  works when every divider output crosses once per its half period with the stated swing over three
  periods of the last output (after one to settle). `make` searches (to 2 GHz) and writes `reports/chain.csv` and
  `reports/chain.md`; `make test` re-proves the brackets (`CHAIN_RATES`), with twins: a bracket
  raised by its width no longer holds; two dividers joined without their level shifter are refused
  (their levels differ). Measured: see `reports/chain.md` and the closing rows of `reports/unmet.md`.
- **Level shifter, drive 4** `ulx_ecl_lshift_4`: four times drive 1 (followers and diode Nx 8,
  sinks Nx 4 at 8 mA each, rppd w 8 um), 42.0 um wide, from the same drawing script; it clocks the
  four demux2 cells of a 1:8 tree's third stage (its fan-out load: four `ulx_ecl_demux2` clock
  pairs; targets 12.5 GHz at hbt_typ 27 C and 10 GHz at hbt_wcs 125 C, the 100 / 80 Gb/s rate over
  eight). Measured (full search): 17.4 / 13.0 GHz into the four clock pairs, 50.6 mW, swing 304 mV,
  D->Q 5.5 / 5.8 ps at hbt_typ 27 C, collector current at most 2.5 mA per emitter (ICMAX 3.5).
- **The level plan** (`bench/levels.tcl`, `make windows`, `reports/levels.md` and `.csv`): every
  input pair's window (common-mode range and smallest single-ended swing) and every output's high
  and low level, post-layout at hbt_typ and hbt_wcs, -40, 27 and 125 C. An input works when ngspice
  on the extraction matches the cell's Verilog model cycle by cycle (24 cycles of 100 ps, random
  data) with every output at the stated swing (`bench/model_check.tcl -judge function -drive`), the
  other inputs stated; each edge is bisected from the stated drive (25 mV steps for the common
  mode, 10 mV for the swing down to 10 mV: a swing of 0 is no drive). A window claims only what
  passed: its edge is the last passing value, and `reports/levels.csv` records the probe one step
  beyond it for what it is (`beyond`: `fail`, the judge found a mismatch, or `nosim`, a run ngspice
  cannot finish, which bounds the window but is never called a failure; `†` in `levels.md`). A
  probe with any other outcome fails the run. `bench/levels.tcl -verify reports/levels.csv -rows all
  -record <file>` re-proves every row and writes the column from its probes (it made the committed
  one: 234 input rows, 74 `fail`, 131 `nosim`, 29 with no edge inside the search). Every binding
  common-mode edge is `nosim` today: the committed windows end where ngspice stops ("temperature
  limiting function received NaN", then "Timestep too small" on a VBIC device), not where a cell was
  seen to fail, so they may be narrower than the cells'. `make test` re-proves each committed edge where it binds (its passing value passes; the value beyond fails the
  judge, or again cannot be finished where the row says `nosim`) and the output levels at hbt_typ
  27 C and hbt_wcs 125 C within 2 mV; twins: a swing claimed 10 mV smaller than measured is refuted;
  a `nosim` edge relabelled `fail` is refused. The datasheets carry the cell's rows.
- **The level check** (`make levels`, `flow/levels_check.tcl`): any netlist of library cells
  (structural Verilog or SPICE/CDL; by default the block's and the divider chain's) is proved
  connection by connection: at every corner and temperature of the plan the driver's common mode
  lies inside the load's window and its swing is at least the load's smallest. An input driven from
  outside the netlist is listed, not judged; a cell without a plan is refused. Twins: the ECL latch
  clocked straight from the ECL divider (one Vbe too high), the chain without its level shifters.
  The abutment array joins no signal pin, so it has no connection to judge.
- Still to come for issue 14: a differential buffer (gain) in two drives, the CML-side interface
  cells (CML output to a CML clock, ECL data into a CML demux2), and every cell measured driven by
  the library cell that drives it in the tree.

## Unmet figures

`reports/unmet.md` is the one list of targets not yet met: `flow/unmet.tcl` measures every target of
`flow/targets.tcl` (the rates the issues set, at their load, corner and temperature; the ECL/CML
divider ratio; the demux's BVCEO exception; the trees not yet built) against the post-layout
results. `make` writes it, `make test` prints it at its end (after the suites, before the closing
line) and checks that the committed list equals the one this run's results give. `make release
VERSION=vN.N` tags a release only while the list is empty; it refuses naming every row.

## Views

`make views` (every cell) or `make CELL=<cell> views` writes every view from the cell's `.mag`; `make`
runs it after the reports. Each view is checked in `make test` (`tests/suite/70_views.tcl`), each check
with a damaged copy made by `tests/make_view_twin.tcl` that must fail.

| view | file | from | proof |
| --- | --- | --- | --- |
| CDL | `cells/<cell>/<cell>.cdl` | hand-written (never from the layout); the kit's KLayout LVS reads it | LVS; `flow/pins_check.tcl`: CDL, LEF, Liberty and Verilog name the same pins |
| LEF abstract | `lef/<cell>.lef`, `lef/ulvex_site.lef` | `flow/lef.tcl`: Magic `lef write -hide` | `flow/lef_check.tcl`: size = FIXED_BBOX, pin rectangles on the `.mag`'s port shapes; regenerated = committed |
| Liberty | `lib/ulvex_<corner>_<T>C.lib` | `bench/char_cell.tcl` (ngspice on the extraction) + `flow/liberty.tcl` | regenerated = committed, byte for byte; `bench/arc_check.tcl` re-simulates the clock arc within 10 %; OpenSTA (`flow/sta_check.tcl`) |
| Verilog model | `verilog/<cell>.v` | `flow/verilog.tcl`, from the Liberty files | `bench/model_check.tcl`: ngspice on the extraction against Icarus, cycle by cycle, hbt_typ 27 C and hbt_wcs 125 C, with the stated swing |
| datasheet | `reports/<cell>.md`, `reports/img/` | `flow/datasheet.tcl` (KLayout picture of the GDS, post-layout waveform) | - |

- **Site and class.** Every cell is `CLASS CORE` on `SITE ulvex_slice`, 0.2 um (the width grid) by
  31.2 um (the slice pitch), `SYMMETRY X`. Pins: VCC inout POWER (metal2), VEE inout GROUND (metal1),
  VBIAS input ANALOG (its metal3 track), D/DN/CK/CKN input, Q/QN (Q0.. Q1N) output. No antenna figures
  (Magic counts the bipolar layers as MOS gate area). Pin shapes are Magic's: the metal of the label's
  layer connected to the label up to the first via, so the metal3 tracks are pins at the cell edge and
  obstruction inside; the tracks overhang the abutment box by 0.1 um, and so do the pins.
- **Liberty: one file per corner and temperature**, `lib/ulvex_hbt_typ_m40C.lib` ... `ulvex_hbt_wcs_150C.lib`
  (`m40` = -40 C; the 150 C files are reported only). Every file holds every cell. Differential pairs
  are logic pins, P with `complementary_pin` N; delays run between differential zero crossings and a
  transition is the 20-80 % time of the differential signal; tables indexed by input slew (5, 20 ps)
  and output load (2, 10 fF per output pin; a buffer's 2, 10, 50, 250 fF, template `ulx_delay_250f`).
  Buffers and level shifters: D->Q combinational, function `D`. Latches: CK->Q (rising_edge), D->Q, setup/hold against the
  closing edge (2 x 2 tables, bisected to 0.5 ps). Dividers: CK->Q on the edge found by simulation.
  1:2 demux: its function (update edge and sampling lag of each output) is found by simulation and
  written as chains of `ff` groups; setup/hold at the first index point only (scalar), to keep CI short.
  **Power**: these cells draw their tail currents whatever they do, so the static draw
  |VEE| x I(VEE) is `cell_leakage_power` (mW) and `internal_power` (fJ) is the energy above it per
  output transition (near zero). **Static figures in stated states**: in a static clock state some
  latches hold, and what they store was whatever the operating point's gmin stepping settled on;
  that follows the host's arithmetic (a clean CI run rebuilt `ulx_ecl_div2` with one clock state in
  the other stored state: 30.9869 against 30.9856 mW, CK 22.85 against 22.91 fF), and a `.nodeset`
  does not survive the gmin stepping every operating point here needs. `params.tcl` `hold_latches`
  names each latch (`{prefix enable_pin}`: its extracted hold pair `<prefix>QH1/QH2`, its data
  pair's clock transistor `<prefix>QC1`); the static runs clamp every holding latch's hold-pair
  bases to a stated value with a B source that carries exactly zero current and conductance once the
  latch holds it (`vx::hold_netfile`), once storing 1 and once 0, and average the two;
  `vx::hold_check` refuses a solution whose clamp carries current (the saddle a weak clamp can leave:
  10 mS first, then 100 mS and 1 S) and a latch whose data pair is on where `hold_latches` says it
  holds (twin per latch cell: the other clock pins named). Input capacitance: AC at 1 GHz, mean over
  the logic states, printed to 0.01 fF: Magic numbers the extracted network's nodes differently from run to run (its
  memory layout decides the order), which ngspice solves to the same result within about 1e-6,
  enough to move a 0.001 fF last digit in a clean rebuild (`flow/liberty.tcl`, `pin_cap`).
  Regeneration is deterministic (no date, fixed print precision): the test re-extracts and
  re-characterises into `build/regen/` and compares with `diff -r`.
- **Bench of the views** (`bench/views_lib.tcl`): the same supply, bias and drive as `bench/run_cell.tcl`,
  from the same code in `bench/lib.tcl` (`ulx::bench_supply`, `ulx::bias_master`, `ulx::level_ref`,
  `ulx::bench_levels`): VEE = the cell's `vee_v`, the tail mirror master at `bias_nx` /
  `bias_rdegen_l_um` when the cell sets them, data at `data_level_vbe` and clock at `clock_level_vbe`
  Vbe below VCC (CML 0 / 1, ECL 1 / 2). A stated initial state of an output pair (`.ic`, `.nodeset`)
  is written at the CML level (0 / -swing) and shifted to the cell's `output_level_vbe` by the
  operating point of the level reference at that corner and temperature (`vx::outlevel`).
- **Verilog**: delays are the Liberty arcs at (5 ps, 2 fF) as `(min:typ:max)` = (hbt_typ -40 C :
  hbt_typ 27 C : hbt_wcs 125 C) (`iverilog -gspecify -Tmin|-Ttyp|-Tmax`); VCC/VEE/VBIAS are ports
  under `` `ifdef USE_POWER_PINS``. Icarus ignores `$setuphold`.
- `tests/cases/demux2_views.sh` runs the demux path on an ideal-wire 1:2 demux of five latch schematics
  (not in `make test`) until the demux layouts exist.

## The block
`make block` places and routes every cell that has a layout in one block, `ulx_block` (`block/`):
`gen_netlist.tcl` writes a 1:2 receiver front end (Verilog, the CDL for LVS, SDC) from `cells/ulx_*`
(every buffer or level shifter of a family takes that family's divided clock and drives a block
output: the divided clock at its level, for a next stage);
OpenROAD (`pnr.tcl`) puts the cells as FIRM instances on rows of the library site, one row per rail
family (CML: VEE/VBIAS; ECL: VEE_ECL/VBIAS_ECL, mirrored so the VCC rails meet), with routing channels
between cells, continues VEE (Metal1), VCC (Metal2) and VBIAS (Metal3, its own track) across the
channels as special wires, routes the signals on Metal2..Metal5 and extracts them (OpenRCX);
OpenSTA (`sta.tcl`) reports the critical path on the Liberty with the routed parasitics, at a CKIN
period taken from the measured rates: the fastest clock every cell on CKIN takes at hbt_wcs 125 C
driving its fan-out of one (`reports/rates.csv`; now the ECL demux2's 20.3 GHz, 49.3 ps); KLayout
(`merge.py`) merges the routed DEF with the cells' GDS into `build/block/ulx_block.gds`, which the
kit's DRC and LVS check. Figures: `reports/block.md`. Test: `tests/suite/90_block.tcl`.

## Supply and headroom
VCC = 0 V, VEE = -3.6 V for every cell. ECL and CML cells share one VEE because they share one
substrate: every ptap1 guard ring ties the p-substrate to VEE, so two VEE values on one die would put
the difference across the substrate.

### CML cells
Each latch is a three-high stack:
- the data and hold pairs;
- the clock pair, with the clock one Vbe below the data level;
- the tail npn13G2, with a 300 ohm rppd emitter resistor (0.6 V at 2 mA), mirroring an off-cell
  master through VBIAS.

The loads are 150 ohm rppd, giving a swing of about 300 mV single-ended (stated: 250 mV).

### ECL cells
Each latch has four levels:
- an emitter follower;
- the data and hold pairs, with inputs one Vbe below VCC;
- the clock pair, two Vbe below;
- the tail.

This stack needs more room than -3.3 V gives: there the tail would be left with about 0.3 V at -40 C.
At -3.6 V the ECL tail and sinks use 0.2 V of emitter degeneration, 100 ohm (rppd l = 0.5 um, the
kit minimum) and 200 ohm, off their own VBIAS master. The CML master keeps 0.6 V. VBIAS is a per-family
net (the block has VBIAS and VBIAS_ECL). Each follower sinks 1 mA through an npn13G2 mirror, with a
1.2 kohm rppd in series with the sink collector, which holds the sink's Vce at or below 1.34 V.

### Limits and exceptions
The bench measures every npn13G2's Vce, Vcb and collector current per emitter at the operating point
and over the transient. It fails on BVCEO 1.4 V, BVCBO 3.8 V or ICMAX 3.5 mA per emitter (kit process
specification), and every cell's figures in `reports/` were measured against these limits.

There is one stated exception: the ECL data and hold pairs. A switched-off device there has its
collector at VCC and its emitter two Vbe below, so its Vce reaches 2.03-2.11 V at -40 C post-layout.
That follows from ECL levels, and no supply removes it.
- **How it is declared:** `bvceo_exception_re` in the cell's `params.tcl`.
- **What is checked instead:** the avalanche current the kit's VBIC model gives,
  Igc = Ic x (M-1)(Vcb, T), evaluated along every waveform (`bench/avalanche.tcl`). (M-1) is measured
  per corner and temperature as the base-current difference between the kit model and a copy with
  avc1 = 0; the copy is generated at run time.
- **The limit:** 5 uA (`bench/limits.tcl`), that is 0.5 % of the 1 mA follower that drives each of
  those bases. BVCEO is the open-base limit, and these bases are not open.
- **Measured, post-layout:** the switched-off device carries no current, and the switched-on one sits
  at Vcb of about 0.6 V. The worst is 2.6 uA, in the divider at hbt_typ -40 C while switching near
  its maximum toggle rate.
- **Model range:** above Vce 2.0 V, at -40 C, the kit's model card is outside its fitted range
  (0.4-2.0 V).
- **Twins that prove the check works** (`tests/bench`): without the exception the latch fails BVCEO;
  with data driven one Vbe too low it fails the avalanche limit.

One cell widens the exception: `ulx_ecl_demux2` also declares its clock pairs (QC1/QC2).
After the clock has stood still (the DC state the synchroniser's clock-blocking AND creates), the
off clock transistor's collector sits at its DC level; at the first clock crossing the tail node
dips about 0.1 V before that collector falls, and Vce reaches 1.408 V for about 10 ps (hbt_wcs,
-40 C, post-layout; 1.364 V at every later edge). Its base is driven and Vcb stays at 1.32 V, so it
is checked like the data pairs, by the model's avalanche current (worst in the cell 2.6 uA, a data
transistor). A clock pair of Nx 2 was tried and made it worse (1.433 V, and 14 % slower).

Post-layout worst Vce outside the exception: 1.37 V (a clock transistor, hbt_wcs, -40 C).

## Sizing loop
`make size CELL=<cell> [BUDGET=10] [SEED=1] [JOBS=2]` (`loop/size.tcl`) sizes a cell on post-layout
figures alone. It changes only what `cells/<cell>/sizing.tcl` declares: npn13G2 Nx, rppd lengths and
the tail mirror (Nx, emitter resistor), through the kit generators' parameters of the placed
instances; placement and wiring stay as drawn. A candidate whose resized device overlaps another
placed instance is rejected (recorded, never repaired); the others must pass the kit DRC and the kit
LVS against the hand CDL with the new device parameters (a parameter edit of the hand schematic, not a
schematic taken from the layout), then go through extraction and the bench (all corners and
temperatures). Objective: score = min(toggle/target) over the targets in `sizing.tcl`, the toggle
rate at **fan-out of one** (each output driving the next divider's CK/CKN; the loop runs the bench
with `LOADS=fo1`; the table's column is `toggle_fo1_ghz`); first min(score, 1), then lower power x
area, then score. The table `reports/<cell>_sizing.csv` keeps every point (one row per corner and
temperature, the accepted one marked) and is the loop's memory: a rerun resumes from it, and a table
that lacks a corner x temperature row of an evaluated point is refused. The accepted point is written
back into `cells/<cell>/` (the `.mag` instance references, device cells, CDL device parameters, a
marked block in `params.tcl`). On a clean clone the cell is therefore drawn at the table's accepted
point, not at its start: the loop keeps that table beside as `reports/<cell>_sizing.<k>.csv` and
starts a new one from the drawn point. The bench's tail mirror master (the library bias generator)
stays at the hand-sized values an earlier run recorded (`bias_nx`, `bias_rdegen_l_um`), so a resized
tail changes the mirrored current.

The tables of the first sizing (unloaded toggle rate, the old extraction) are kept as
`reports/<cell>_sizing.1.csv`. On the fan-out-of-one objective and the full extraction
(`docs/extraction.md`), targets 90 / 65 GHz (CML) and 120 / 90 GHz (ECL) at hbt_typ 27 C / hbt_wcs 125 C:
- `make size CELL=ulx_cml_div2 BUDGET=7 SEED=1 JOBS=3`: 7 evaluations (4 proposals rejected by the
  fit check: Nx 2 data pairs do not fit their 7.2 um rows), about 14 min each with three at once on a
  loaded machine. RL 0.86 -> 0.92 um; toggle at fan-out of one 41.2 -> 42.7 GHz (hbt_typ 27 C),
  27.8 -> 30.8 GHz (hbt_wcs 125 C), power 14.06 mW unchanged, score 0.428 -> 0.474.
- `make size CELL=ulx_ecl_div2 BUDGET=7 SEED=1 JOBS=3`: 7 evaluations (1 proposal rejected by the fit
  check), 23-28 min each with three at once on a loaded machine. RL 0.86 -> 0.89 um; toggle at
  fan-out of one 45.6 GHz (hbt_typ 27 C, unchanged), 32.3 -> 33.8 GHz (hbt_wcs 125 C), power 28.1 mW,
  score 0.359 -> 0.375. Tail Nx 1 or a shorter sink degeneration gave the same score, a longer tail
  degeneration or shorter loads a lower one.
- **These tables were written before the extraction carried each npn13G2's emitter count**
  (`docs/extraction.md`, "The emitter count"): both loops chose Nx 2 tails, and every evaluation
  simulated the tail at Nx 1, so a tail Nx 1 and Nx 2 scored alike. The dividers' figures are
  measured again with the layout's Nx (ECL: 50.1 / 39.7 GHz at fan-out of one, hbt_typ 27 C /
  hbt_wcs 125 C; CML: 47.1 / 35.2 GHz); the loops themselves are still to be run again on the
  corrected extraction.

The targets are far off at fan-out of one (a row each in `reports/unmet.md`): the outputs drive the
next divider's clock pair (about 50 fF) straight from the collector loads. Device sizes alone cannot
close that; issue 15 redraws with buffered outputs.
`tools/draw/cml.tcl` and `tools/draw/ecl.tcl` still record the hand sizes: rerunning them redraws the unsized dividers.
The toggle rate is found by bisection to 2 GHz (`bench/run_cell.tcl -fres`), so changes smaller than
that (most RL steps) do not move the score.

## Where things are
- `cells/<cell>/`: the `.mag` (source), the kit-generated device cells it places, the hand-written
  CDL schematic (never derived from the layout), `params.tcl` (sizes, stated swing).
- `flow/`: batch scripts, one per view: `gds.tcl`, `drc.tcl` (kit `run_drc.py --no_density`),
  `drc_batch.tcl` (`make drc-batch`: the same deck once over all cells placed 300 um apart, a verdict
  per cell from the markers inside its box; a run costs ~100 s on 2 cores whatever its size, so the
  tests check the cells and their spacing twins in one run each),
  `lvs.tcl` (kit `run_lvs.py --run_mode=deep`), `pex.tcl` (Magic `extresist` on the flattened cell,
  C > 0.01 fF; `pex_terminals.tcl`, `pex_clean.tcl`, `pex_check.tcl`: `docs/extraction.md`), `gen_devices.tcl`, `check_slice.tcl`, `slice.tcl`, reports; and
  `kit_overlay.tcl`, which copies the kit's Magic files to `$ULX_KIT` (default
  `~/.cache/ulvex/sg13g2-magic`) and fixes its npn13G2, rppd and ptap1 (`docs/kit_fixes.md`);
  `kit_check.tcl` (what a usable kit is), `atomic.tcl`, `magic_log.tcl`; for trees `check_tree.tcl`
  (the tree rules, from `check_slice.tcl`), `magic_load.tcl` (Magic reads a tree with its slices from
  one staging folder), `cdl_tree.tcl` (a tree's CDL with its slices' included, the substrate as the
  kit's LVS needs it).
- `bench/`: ngspice benches driven from Tcl (`run_cell.tcl` with `demux2.tcl` and `buf.tcl` for those
  kinds; `chain.tcl`, the divider chain of library cells; for the views `char_cell.tcl`,
  `arc_check.tcl`, `model_check.tcl` on `views_lib.tcl`; `levels.tcl`, the level plan), run in
  parallel per corner and temperature. `flow/levels_check.tcl` (`make levels`) and
  `flow/levels_report.tcl` read and write `reports/levels.csv` through `flow/levels_lib.tcl`.
- `lef/`, `lib/`, `verilog/`: the committed views (see Views).
- `block/`: the routed block (see The block).
- `tests/`: the runner (`run.tcl`), suites (`tests/suite/`), the twin makers
  (`make_twin.tcl`, `make_view_twin.tcl`, `make_robust_twin.tcl`), the helpers of 05_robust
  (`killed_write.tcl`, `lock_wait.sh`, `two_sims.sh`, `kit_switch.sh`).  `tools/draw/`: the record of how each `.mag` was hand-placed
  (`tree.tcl`: the 1:4 tree from its slices).
- `docs/conventions.md`: the slice template (pitch 31.2 um, rails, VBIAS track, ptap1 ring, pins)
  and the tree rules.

## Notes
- Extraction (`docs/extraction.md`): flat, resistance on every net (`extresist tolerance 0`), every
  npn13G2 terminal at its own point of its wire, so the series resistance from a pin to a base or
  emitter is in the netlist (20-50 ohm from a pin to a base). `flow/pex_check.tcl` proves on every
  extraction that no node is joined only through capacitors and that every terminal is wired; the
  benches run without `.option rshunt`. The rppd body no longer becomes a floating node (kit fix K12).
- The kit's KLayout LVS loses npn13G2 collectors inside a closed ptap ring (see
  `docs/conventions.md`); the cell's ptap1 ring therefore has one 0.6 um gap under the VCC rail.
