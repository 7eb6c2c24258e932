# The library's targets: the figures the issues set. flow/unmet.tcl measures each one against the
# post-layout results (build/<cell>/results.json) and lists every target not met in
# reports/unmet.md; `make test` prints that list at its end and `make release` refuses while it
# holds a row. A target is met only by a measured figure: a cell or tree not yet built is a row.
#
#   rate  <cell> <corner> <temp_c> <load> <min> <unit> <why it falls short>
#         the cell's rate (divider: toggle GHz, demux2/tree: data rate Gb/s) at that load
#   ratio <cellA> <cellB> <corner> <temp_c> <load> <min> <why>
#         rate of cellA / rate of cellB at least min
#   citime <cores> <max_s> <why>
#         the latest make test measured on that many cores (reports/ci_time.csv) within max_s
#   chain <corner> <temp_c> first|chain <min> <why>
#         the divider chain of library cells (bench/chain.tcl): its first stage's toggle rate, or the
#         input clock at which every stage divides, GHz
#   noexception <cell> <device-pattern> <what> <why>
#         no device whose name matches the pattern is covered by the cell's stated BVCEO exception
#         (params.tcl bvceo_exception_re): it must stay inside BVCEO by design

# Issue 15 (fan-out of one, driven by a library cell)
rate  ulx_ecl_div2   hbt_typ 27  fo1 120 GHz  "the follower output drives the next divider's clock pair (~50 fF) through one Vbe of shift; single-cut vias in the emitter paths; no output buffer yet"
rate  ulx_ecl_div2   hbt_wcs 125 fo1 90  GHz  "as at hbt_typ 27 C"
rate  ulx_cml_div2   hbt_typ 27  fo1 90  GHz  "150 ohm collector load drives the next divider's clock pair (~50 fF) directly"
rate  ulx_cml_div2   hbt_wcs 125 fo1 65  GHz  "as at hbt_typ 27 C"
rate  ulx_ecl_demux2 hbt_typ 27  fo1 120 Gb/s "each output drives the next demux2's data pair; swing margin at speed"
rate  ulx_ecl_demux2 hbt_wcs 125 fo1 90  Gb/s "as at hbt_typ 27 C"
rate  ulx_cml_demux2 hbt_typ 27  fo1 80  Gb/s "each output drives the next demux2's data pair from the collector load"
rate  ulx_cml_demux2 hbt_wcs 125 fo1 60  Gb/s "as at hbt_typ 27 C"
ratio ulx_ecl_div2 ulx_cml_div2 hbt_typ 27 fo1 1.2 "both dividers drive the next clock pair unbuffered; the ECL tail loses 12 % of its current to the emitter wiring (docs/extraction.md)"
noexception ulx_ecl_demux2 {Q[MS]?C[12]} "clock pairs inside BVCEO without the stated exception" "Vce 1.408 V on the first edge after the clock stood still (issue 3)"

# Issue 14: a chain ÷2 -> ÷2 -> ÷2 of library cells (with its level shifters) divides at hbt_wcs 125 C
# at 60 GHz or more; the goal beyond that, 100 GHz at hbt_typ 27 C
chain hbt_wcs 125 chain 60  "the first divider's fan-out-of-one toggle rate (its follower output into the level shifter and the next clock pair) bounds the chain"
chain hbt_typ 27  chain 100 "as at hbt_wcs 125 C"
# the level shifters pass the clock their tree load needs: ulx_ecl_lshift_1 the chain's first divider
# output (half the chain's input clock: 50 GHz goal at hbt_typ 27 C, 30 GHz at hbt_wcs 125 C);
# ulx_ecl_lshift_2 the second stage clock of the 1:4 tree (a quarter of its data-rate target, issue 16)
rate  ulx_ecl_lshift_1 hbt_typ 27  fo1 50 GHz "its fan-out of one is an ulx_ecl_div2 clock pair: the load's clock-track RC, not the follower, sets the edge"
rate  ulx_ecl_lshift_1 hbt_wcs 125 fo1 30 GHz "as at hbt_typ 27 C"
rate  ulx_ecl_lshift_2 hbt_typ 27  fo1 25 GHz "it drives the clock pairs of two ulx_ecl_demux2 (2 x ~60 fF behind the demux2's clock-track resistance); the swing falls below 250 mV with frequency"
rate  ulx_ecl_lshift_2 hbt_wcs 125 fo1 20 GHz "as at hbt_typ 27 C"
# ulx_ecl_lshift_4 the third stage clock of the 1:8 tree (an eighth of its data-rate target, issue 18)
rate  ulx_ecl_lshift_4 hbt_typ 27  fo1 12.5 GHz "it drives the clock pairs of four ulx_ecl_demux2"
rate  ulx_ecl_lshift_4 hbt_wcs 125 fo1 10 GHz "as at hbt_typ 27 C"

# Issues 16 and 18: the trees (post-layout, driven and loaded by library cells). ulx_demux4 has its
# layout, kit DRC and LVS, extraction and level check (the 1:4 tree, part 1); its bench is part 2,
# its rate, power, area and views part 3
rate  ulx_demux4 hbt_typ 27  fo1 100 Gb/s "the tree's bench (the stimulus for depth N, the Icarus reference) is not built yet"
rate  ulx_demux4 hbt_wcs 125 fo1 80  Gb/s "as at hbt_typ 27 C"
notbuilt "ulx_demux4: ngspice on the whole extraction matches its Icarus reference cycle by cycle at the stated swing, hbt_typ 27 C and hbt_wcs 125 C (make test), -40..125 C both corners (make)" "pass" "build/ulx_demux4/ulx_demux4.pex.spice (built); no bench" "the stimulus for depth N, verilog/ulx_demux4.v and the tree's bench are the 1:4 tree's part 2"
notbuilt "ulx_demux4: a slice with one latch's clock phase inverted fails the tree's simulation" "caught" "no bench" "needs the tree's bench (part 2)"
notbuilt "ulx_demux4: power and area beside a kit-CMOS 1:4" "stated and compared" "cells/ulx_demux4 (33391 um2 drawn)" "the 1:4 tree's part 3"
notbuilt "ulx_demux4: views (LEF, Liberty, Verilog model, datasheet)" "regenerated and equal to the committed" "lef/ lib/ verilog/ reports/" "the 1:4 tree's part 3"
notbuilt "ulx_demux4 in the block (block/)" "placed and routed; merged GDS passes kit DRC and LVS" "make block" "the 1:4 tree's part 3: the block places cells by their LEF, which the tree does not have yet"
rate  ulx_demux8 hbt_typ 27  fo1 100 Gb/s "not built yet (issue 18)"
rate  ulx_demux8 hbt_wcs 125 fo1 80  Gb/s "not built yet (issue 18)"

# Found with the tree's extraction (docs/extraction.md "Label points"): inside a cell, ext2spice
# merges a net's labels that lie apart (an output pin with its resistor's terminal label), so the pin
# comes out nearer its device than its wire; the tree keeps its own wires between slices apart
known "extraction: every label of a net a point of its own inside the slices (pin to device wire in series)" "every cell extracted and characterised that way" "kept merged inside cells: ulx_ecl_lshift_2 QN -> QF2 emitter 3.3 ohm where the wire is 37.6; ulx_ecl_demux2 Q0 -> L3_QF1 emitter 25.4 where 85.4" "flow/pex_terminals.tcl keep_points_apart; docs/extraction.md" "with them apart ulx_ecl_lshift_2 keeps its stated swing at fan-out of one at no clock from the bench's 10 GHz floor up, at 5 of its 6 checked corners and temperatures: the level shifters must be redrawn for their load before every cell is re-characterised"

# The request: CI ends within 60 minutes on 2 cores
citime 2 3600 "4fbe2b8, beside a 6-core CI run on the other cores: 40_sim 2602 s (every cell re-proved post-layout, ulx_ecl_lshift_4 with four demux2 loads), the Liberty rebuild 4923 s in the background (70_views waits for it), 15_bench 666 s (1036 s at d71e4cc before the demux2 load-clock fix), the level plan 250 s"
