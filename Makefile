# Ulvex: one Makefile for the whole library.
#   make                 rebuild, check, extract and characterise every cell, write reports and views
#   make test            the proof (what CI runs)
#   make CELL=<c> gds|drc|lvs|pex|sim|all
#   make drc-batch       kit DRC of every cell in one run, a verdict per cell (build/drc_batch/<c>/drc.json)
#   make block           place and route every cell in one block, kit DRC + LVS, STA (block/)
#   make windows         the level plan: every cell's input windows and output levels (bench/levels.tcl)
#                        -> reports/levels.csv, reports/levels.md; make CELL=<c> window: one cell's
#   make levels          the level check: every connection of the block's and the divider chain's
#                        netlists inside its load's window (flow/levels_check.tcl; NETLISTS= others)
#   make unmet           the list of unmet figures (flow/targets.tcl against the results) -> reports/unmet.md
#   make release VERSION=vN.N   tags a release; refuses while reports/unmet.md holds a row
SHELL       := /bin/bash
ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
ULX_KIT     ?= $(HOME)/.cache/ulvex/sg13g2-magic
export ULX_KIT
PYTHON_EXE  ?= /opt/eda/bin/python
export PYTHON_EXE
JOBS        ?= $(shell nproc)
# A twin (damaged copy) is built by pointing CELLS_DIR and BUILD elsewhere.
CELLS_DIR   ?= $(ROOT)/cells
BUILD       ?= $(ROOT)/build
export CELLS_DIR
CELLS       := $(sort $(notdir $(wildcard $(CELLS_DIR)/ulx_*)))
# Trees (params.tcl: cell_kind tree) place slices by abutment (docs/conventions.md "Trees"): layout,
# kit DRC and LVS, extraction, slice rules, abutment and kit XOR as any cell; their simulation and
# views are not built yet, each a row of reports/unmet.md (flow/unmet.tcl). SLICES: the others.
TREES       := $(sort $(foreach c,$(CELLS),$(if $(shell grep -ls '^set cell_kind *tree' $(CELLS_DIR)/$(c)/params.tcl),$(c))))
SLICES      := $(filter-out $(TREES),$(CELLS))
IS_TREE      = $(filter $(CELL),$(TREES))
B            = $(BUILD)/$(CELL)
MAGIC        = magic -dnull -noconsole -rcfile $(ULX_KIT)/ihp-sg13g2.magicrc
KIT_STAMP   := $(ULX_KIT)/.ulx_overlay_stamp

# ---------------------------------------------------------------- one run per cell at a time
# Every per-cell goal runs under a lock on $(B)/.lock (flock): a second make on the same cell and
# BUILD waits for the first, then finds its outputs up to date. Two runs at once used to rebuild
# the GDS, the kit runs and the bench in the same folders and one gave a false FAIL.
# Here this make only takes the lock and runs itself again inside it. A make started under a held
# lock (ULX_LOCK_HELD, inherited) does not lock again: it is part of that run, and a second lock
# taken while one is held could deadlock with another run. Locks are per BUILD and cell, so the
# sizing loop's candidates (a BUILD each) never wait for each other.
LOCKED_GOALS := default all gds drc lvs pex sim sim-keep lef char verilog datasheet views window window-verify
GOALS        := $(or $(MAKECMDGOALS),default)
ifneq ($(CELL),)
ifeq ($(ULX_LOCK_HELD),)
ifneq ($(filter $(LOCKED_GOALS),$(GOALS)),)
ULX_TAKE_LOCK := 1
endif
endif
endif

ifeq ($(ULX_TAKE_LOCK),1)
.PHONY: $(GOALS) ulx-lock
$(GOALS): ulx-lock ; @:
# $(call IN_LOCK,<flock options>): this make's goals again, inside the cell's lock
IN_LOCK = ULX_LOCK_HELD=$(B)/.lock flock $(1) $(B)/.lock $(MAKE) -f $(abspath $(firstword $(MAKEFILE_LIST))) --no-print-directory $(GOALS)
# The cell is checked first, so a bad CELL makes no folder. The lock is tried at once (-n; exit 75
# when another run holds it) and only then waited for, so only a make that waits says so.
ulx-lock:
	@tclsh $(ROOT)/flow/check_cell.tcl "$(CELL)" "$(CELLS_DIR)"
	@mkdir -p $(B)
	+@$(call IN_LOCK,-n -E 75); rc=$$?; \
	if [ $$rc = 75 ]; then echo "make: waiting for another run on $(CELL) to finish (lock $(B)/.lock)"; $(call IN_LOCK,); rc=$$?; fi; exit $$rc
else

.PHONY: window window-verify windows levels chain unmet release default all test kit gds drc drc-batch lvs pex sim sim-keep size check-cell clean cells-all kit-cmos block abut kitxor FORCE
.DELETE_ON_ERROR:

ifeq ($(CELL),)
default: cells-all
cells-all: kit
	@for c in $(CELLS); do $(MAKE) --no-print-directory CELL=$$c all || exit 1; done
	tclsh $(ROOT)/flow/report_index.tcl $(SLICES)
	$(MAKE) --no-print-directory chain
	$(MAKE) --no-print-directory lef lib verilog
	$(MAKE) --no-print-directory windows
	$(MAKE) --no-print-directory datasheet
	$(MAKE) --no-print-directory unmet
else
default: all
ifeq ($(IS_TREE),)
all: sim
else
# a tree: layout, kit DRC and LVS, extraction; no bench yet (reports/unmet.md)
all: drc lvs pex
	@echo "$(CELL): a tree: DRC, LVS and extraction done; its simulation is not built yet (reports/unmet.md)"
endif
endif

# The patched Magic tech lives outside the repository. flow/kit_overlay.tcl runs before every use
# (FORCE): it stops with "nokit" when the kit is not usable, and rebuilds the overlay when it was
# made from another kit or by another version of the script; when the overlay is current it
# touches nothing, so nothing that depends on the stamp is rebuilt. flock: never two rebuilds at once.
FORCE:
kit: $(KIT_STAMP)
$(KIT_STAMP): FORCE
	@mkdir -p $(dir $(ULX_KIT)) && flock $(ULX_KIT).lock tclsh $(ROOT)/flow/kit_overlay.tcl

check-cell:
	@tclsh $(ROOT)/flow/check_cell.tcl "$(CELL)" "$(CELLS_DIR)"

# a tree's layout is its own .mag and its slices' (flow/magic_load.tcl reads them together)
SRC_MAG = $(wildcard $(CELLS_DIR)/$(CELL)/*.mag) $(if $(IS_TREE),$(wildcard $(CELLS_DIR)/ulx_*/*.mag))
SRC_CDL = $(CELLS_DIR)/$(CELL)/$(CELL).cdl $(if $(IS_TREE),$(wildcard $(CELLS_DIR)/ulx_*/*.cdl) $(ROOT)/flow/cdl_tree.tcl)

gds: check-cell $(B)/$(CELL).gds
# Magic writes $@.part, moved into place only when Magic read every .mag whole (flow/magic_log.tcl:
# it goes on after a read error and writes what it read) and wrote the file.
$(B)/$(CELL).gds: $(SRC_MAG) $(KIT_STAMP) $(ROOT)/flow/gds.tcl $(ROOT)/flow/magic_load.tcl $(ROOT)/flow/magic_log.tcl
	@mkdir -p $(B)
	@rm -f $@.part
	cd $(B) && CELL=$(CELL) ULX_ROOT=$(ROOT) GDS_OUT=$@.part $(MAGIC) $(ROOT)/flow/gds.tcl > $(B)/gds.log 2>&1 || { tail -20 $(B)/gds.log; exit 1; }
	@tclsh $(ROOT)/flow/magic_log.tcl gds $(B)/gds.log
	@test -s $@.part || { echo "gds: $@.part not written, see $(B)/gds.log"; exit 1; }
	@mv -f $@.part $@

drc: check-cell $(B)/drc.json
	@tclsh $(ROOT)/flow/verdict.tcl drc $(B)/drc.json
$(B)/drc.json: $(B)/$(CELL).gds $(ROOT)/flow/drc.tcl
	tclsh $(ROOT)/flow/drc.tcl -gds $< -top $(CELL) -out $@

lvs: check-cell $(B)/lvs.json
	@tclsh $(ROOT)/flow/verdict.tcl lvs $(B)/lvs.json
$(B)/lvs.json: $(B)/$(CELL).gds $(SRC_CDL) $(ROOT)/flow/lvs.tcl
	tclsh $(ROOT)/flow/lvs.tcl -gds $< -top $(CELL) -cdl $(CELLS_DIR)/$(CELL)/$(CELL).cdl -out $@

pex: check-cell $(B)/$(CELL).pex.spice
# Magic writes $@.part; it is cleaned and checked there and moved into place only when complete.
$(B)/$(CELL).pex.spice: $(SRC_MAG) $(KIT_STAMP) $(ROOT)/flow/magic_load.tcl $(ROOT)/flow/pex.tcl $(ROOT)/flow/pex_terminals.tcl $(ROOT)/flow/pex_clean.tcl $(ROOT)/flow/pex_check.tcl $(ROOT)/flow/npn_nx.tcl $(ROOT)/flow/magic_log.tcl
	@mkdir -p $(B)/pex
	@rm -f $@.part $@.part.added
	cd $(B)/pex && CELL=$(CELL) ULX_ROOT=$(ROOT) $(MAGIC) $(ROOT)/flow/pex.tcl > $(B)/pex.log 2>&1 || { tail -20 $(B)/pex.log; exit 1; }
	@tclsh $(ROOT)/flow/magic_log.tcl pex $(B)/pex.log
	@grep -q '^pex: .* npn13G2 devices attached' $(B)/pex.log || { grep -i 'error' $(B)/pex.log | head; echo "pex: extraction did not finish, see $(B)/pex.log"; exit 1; }
	@test -s $@.part || { echo "pex: $@.part not written, see $(B)/pex.log"; exit 1; }
	tclsh $(ROOT)/flow/pex_clean.tcl $@.part $(CELLS_DIR)/$(CELL)/$(CELL).mag
	tclsh $(ROOT)/flow/pex_check.tcl $@.part $(CELL) $(CELLS_DIR)/$(CELL)/$(CELL).mag
	@mv -f $@.part $@ && rm -f $@.part.added

# The post-layout bench, shared by `sim` and the sizing loop's evaluations (loop/size.tcl).
# LOADS: the loads the rates are measured at, the first the headline (bench/run_cell.tcl -loads)
LOADS   ?= fo1 2f
# RATES=reports/rates.csv: re-prove the committed rates (two probes per search, the ends of each
# bracket; bench/run_cell.tcl -verify) instead of searching; `make test` does. Empty: full search.
RATES   ?=
RUN_CELL = tclsh $(ROOT)/bench/run_cell.tcl -cell $(CELL) -netlist $(B)/$(CELL).pex.spice -jobs $(JOBS) -loads "$(LOADS)" $(if $(RATES),-verify $(abspath $(RATES))) -params $(CELLS_DIR)/$(CELL)/params.tcl -area $$(tclsh $(ROOT)/flow/cell_area.tcl $(CELLS_DIR)/$(CELL)/$(CELL).mag)

ifeq ($(IS_TREE),)
sim: check-cell drc lvs $(B)/results.json
	@tclsh $(ROOT)/flow/verdict.tcl sim $(B)/results.json
else
sim: check-cell
	@echo "sim: $(CELL) is a tree: its post-layout bench is not built yet (a row of reports/unmet.md)" >&2; exit 1
endif
# every params.tcl: a cell's params may source another's (the divider takes the latch's).
# A buffer's fan-out-of-one load is another library cell (params.tcl fo1_load): its extraction is
# brought up to date first (under that cell's own lock) and is a prerequisite once it exists.
FO1_LOAD = $(if $(wildcard $(CELLS_DIR)/$(CELL)/params.tcl),$(let out,$(shell tclsh $(ROOT)/flow/fo1_load.tcl $(CELLS_DIR)/$(CELL)/params.tcl 2>&1; echo fo1_rc=$$?),$(if $(filter fo1_rc=0,$(lastword $(out))),$(filter-out fo1_rc=0,$(out)),$(if $@,$(error $(CELL): $(filter-out fo1_rc=%,$(out)))))))
$(B)/results.json: $(B)/$(CELL).pex.spice $(wildcard $(ROOT)/bench/*) $(wildcard $(CELLS_DIR)/*/params.tcl) $(if $(FO1_LOAD),$(wildcard $(BUILD)/$(FO1_LOAD)/$(FO1_LOAD).pex.spice))
	$(if $(FO1_LOAD),ULX_LOCK_HELD= $(MAKE) --no-print-directory CELL=$(FO1_LOAD) pex >/dev/null &&) $(RUN_CELL) -out $@
	tclsh $(ROOT)/flow/report_cell.tcl $(CELL) $(B) $(B)/report_cell

# The kit's own CMOS cells (sg13g2_dfrbp_1 divider, sg13g2_dlhq_1 latch) at 1.2 V, for comparison.
kit-cmos: kit
	tclsh $(ROOT)/bench/kit_cmos.tcl -jobs $(JOBS) -out $(BUILD)/kit_cmos/results.json -report $(if $(filter $(ROOT)/build,$(BUILD)),$(ROOT)/reports,$(BUILD)/kit_cmos)/kit_cmos.md

# Sizing loop: make size CELL=<c> [BUDGET=10] [SEED=1] [JOBS=2] (JOBS = candidates evaluated at once,
# one ngspice process each). The table reports/<c>_sizing.csv is its memory: a rerun resumes from it.
BUDGET ?= 10
SEED   ?= 1
# sim-keep: the bench on a candidate; unlike results.json (a make target, deleted when the bench
# fails), sim.json is kept for a failing candidate so the loop can record why it failed.
sim-keep: check-cell $(KIT_STAMP)
	$(RUN_CELL) -out $(B)/sim.json

size: check-cell kit
	tclsh $(ROOT)/loop/size.tcl -cell $(CELL) -budget $(BUDGET) -seed $(SEED) -jobs $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)

# The block: every cell with a layout, placed, routed, merged with the cells' GDS, checked.
# (a tree is not in the block yet: its views are not built, a row of reports/unmet.md)
LAYOUT_CELLS = $(filter-out $(TREES),$(sort $(notdir $(patsubst %/,%,$(dir $(wildcard $(CELLS_DIR)/ulx_*/ulx_*.mag))))))
block: kit
	@for c in $(LAYOUT_CELLS); do [ -f $(CELLS_DIR)/$$c/$$c.mag ] || continue; $(MAKE) --no-print-directory CELL=$$c gds || exit 1; done
	JOBS=$(JOBS) tclsh $(ROOT)/block/run.tcl -cells $(CELLS_DIR) -build $(BUILD) -report $(if $(filter $(ROOT)/build,$(BUILD)),$(ROOT)/reports,$(BUILD)/block)

# Abutment array of every cell with every other (flow/abut.tcl), kit DRC and LVS on it.
abut: kit
	tclsh $(ROOT)/flow/abut.tcl -out $(BUILD)/abut
	tclsh $(ROOT)/flow/drc.tcl -gds $(BUILD)/abut/ulx_abut.gds -top ulx_abut -out $(BUILD)/abut/drc.json
	tclsh $(ROOT)/flow/lvs.tcl -gds $(BUILD)/abut/ulx_abut.gds -top ulx_abut -cdl $(BUILD)/abut/ulx_abut.cdl -out $(BUILD)/abut/lvs.json

# No cell equal to a kit cell: XOR of Activ, GatPoly, Metal1 against libs.ref/*/gds (flow/kitxor.py).
kitxor: kit
	@for c in $(CELLS); do $(MAKE) --no-print-directory CELL=$$c gds || exit 1; done
	$(PYTHON_EXE) $(ROOT)/flow/kitxor.py --out $(BUILD)/kitxor.json $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)

# Every cell's kit DRC in ONE run_drc.py run (flow/drc_batch.tcl; a run costs ~100 s on 2 cores
# whatever the cell's size): verdicts in $(BUILD)/drc_batch/<c>/drc.json. A clean cell's verdict is
# also its $(B)/drc.json (same deck, options and GDS as `make CELL=<c> drc`), so a later
# `make CELL=<c> sim` does not run the deck again; a failing cell's is not.
drc-batch: kit
	@rm -rf $(BUILD)/drc_batch
	@for c in $(CELLS); do $(MAKE) --no-print-directory CELL=$$c gds || exit 1; done
	@tclsh $(ROOT)/flow/drc_batch.tcl -out $(BUILD)/drc_batch -gds "$(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)"; rc=$$?; \
	for c in $(CELLS); do \
	    tclsh $(ROOT)/flow/verdict.tcl drc $(BUILD)/drc_batch/$$c/drc.json >/dev/null 2>&1 && cp $(BUILD)/drc_batch/$$c/drc.json $(BUILD)/$$c/drc.json; \
	done; exit $$rc

# The divider chain of library cells (bench/chain.tcl): ÷2 -> level shift -> ÷2 -> level shift -> ÷2,
# every cell its extraction. CHAIN_RATES=reports/chain.csv re-proves the committed brackets (make test);
# empty: the full search, which writes reports/chain.csv and reports/chain.md.
CHAIN_CELLS  = ulx_ecl_div2 ulx_ecl_lshift_1
CHAIN_RATES ?=
chain: kit
	@for c in $(CHAIN_CELLS); do $(MAKE) --no-print-directory CELL=$$c pex || exit 1; done
	tclsh $(ROOT)/bench/chain.tcl -build $(BUILD) -jobs $(JOBS) -out $(BUILD)/chain/results.json $(if $(CHAIN_RATES),-verify $(abspath $(CHAIN_RATES)),$(if $(filter $(ROOT)/build,$(BUILD)),-csv $(ROOT)/reports/chain.csv -md $(ROOT)/reports/chain.md))

# The level plan (bench/levels.tcl): each input pair's common-mode window and smallest swing and
# each output's levels, post-layout at hbt_typ/hbt_wcs and -40/27/125 C, judged by the cell's Verilog
# model (bench/model_check.tcl -judge function). make windows: every cell's, then the table
# reports/levels.csv / levels.md (flow/levels_report.tcl). LEVELS=reports/levels.csv re-proves the
# committed window edges at their binding points instead of searching (make test does).
LEVELS ?=
window: check-cell $(if $(LEVELS),window-verify,$(B)/levels.tcl)
window-verify: check-cell $(B)/$(CELL).pex.spice
	tclsh $(ROOT)/bench/levels.tcl -cell $(CELL) -netlist $(B)/$(CELL).pex.spice -jobs $(JOBS) -verify $(abspath $(LEVELS)) -out $(B)/levels_verify.tcl
$(B)/levels.tcl: $(B)/$(CELL).pex.spice $(CELLS_DIR)/$(CELL)/params.tcl $(ROOT)/verilog/$(CELL).v $(ROOT)/bench/levels.tcl $(ROOT)/bench/model_check.tcl $(ROOT)/bench/views_lib.tcl $(ROOT)/bench/lib.tcl $(ROOT)/flow/levels_lib.tcl
	tclsh $(ROOT)/bench/levels.tcl -cell $(CELL) -netlist $(B)/$(CELL).pex.spice -jobs $(JOBS) -out $@
windows: kit
	@for c in $(SLICES); do $(MAKE) --no-print-directory CELL=$$c window || exit 1; done
	$(if $(LEVELS),,tclsh $(ROOT)/flow/levels_report.tcl -build $(BUILD) -cells "$(SLICES)" -csv $(if $(filter $(ROOT)/build,$(BUILD)),$(ROOT)/reports,$(BUILD))/levels.csv -md $(if $(filter $(ROOT)/build,$(BUILD)),$(ROOT)/reports,$(BUILD))/levels.md)
# The level check of netlists of library cells against the committed plan (reports/levels.csv): the
# block's (block/gen_netlist.tcl) and the divider chain's (bench/chain.tcl -netlist) by default.
NETLISTS ?= $(BUILD)/levels/ulx_block.v $(BUILD)/levels/ulx_chain.cdl $(foreach t,$(TREES),$(CELLS_DIR)/$(t)/$(t).cdl)
levels:
	@mkdir -p $(BUILD)/levels
	@tclsh $(ROOT)/block/gen_netlist.tcl -cells $(CELLS_DIR) -out $(BUILD)/levels >/dev/null
	@tclsh $(ROOT)/bench/chain.tcl -out $(BUILD)/levels/chain.json -netlist $(BUILD)/levels/ulx_chain.cdl >/dev/null
	@rc=0; for n in $(NETLISTS); do tclsh $(ROOT)/flow/levels_check.tcl -netlist $$n -levels $(ROOT)/reports/levels.csv || rc=1; done; exit $$rc

# The one list of unmet figures, from the results of the cells simulated in this build.
unmet:
	@tclsh $(ROOT)/flow/unmet.tcl -build $(BUILD) -cells $(CELLS_DIR) -out $(if $(filter $(ROOT)/build,$(BUILD)),$(ROOT)/reports,$(BUILD))/unmet.md

UNMET   ?= $(ROOT)/reports/unmet.md
VERSION ?=
release:
	@tclsh $(ROOT)/flow/release.tcl -unmet $(UNMET) -version "$(VERSION)" -dryrun $(if $(RELEASE_DRYRUN),1,0)

test: kit
	bash $(ROOT)/tests/run_tests.sh

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- views (LEF, Liberty, Verilog, datasheet)
#   make views | make CELL=<c> views      every view of every cell / of one cell (the Liberty files
#                                         hold every cell, so they are rewritten from all cells' runs)
#   make lef | lib | verilog | datasheet  one kind of view; make CELL=<c> lef|char|verilog|datasheet
# LEF_DIR/LIB_DIR/VLOG_DIR move the outputs (the tests regenerate into build/ and compare).
LEF_DIR     ?= $(ROOT)/lef
LIB_DIR     ?= $(ROOT)/lib
VLOG_DIR    ?= $(ROOT)/verilog
override LEF_DIR  := $(abspath $(LEF_DIR))
override LIB_DIR  := $(abspath $(LIB_DIR))
override VLOG_DIR := $(abspath $(VLOG_DIR))
# CHAR_HINTS: a library whose setup/hold values the characterisation probes first (two runs prove a
# value that still holds; one that does not is bisected in full, bench/char_cell.tcl); the committed
# lib/ by default, none with CHAR_HINTS= . The hints change no result, so they are no prerequisite.
CHAR_HINTS  ?= $(ROOT)/lib
VIEW_BENCH  := $(ROOT)/bench/char_cell.tcl $(ROOT)/bench/views_lib.tcl $(ROOT)/bench/lib.tcl $(ROOT)/bench/cdl2spice.tcl
VIEW_VARS    = LEF_DIR=$(LEF_DIR) LIB_DIR=$(LIB_DIR) VLOG_DIR=$(VLOG_DIR)
.PHONY: views lef char lib verilog datasheet

lib: kit
	@for c in $(SLICES); do $(MAKE) --no-print-directory CELL=$$c char || exit 1; done
	tclsh $(ROOT)/flow/liberty.tcl -outdir $(LIB_DIR) -build $(BUILD) -cellsdir $(CELLS_DIR) -cells "$(SLICES)"

ifeq ($(CELL),)
views: kit
	@for c in $(SLICES); do $(MAKE) --no-print-directory CELL=$$c $(VIEW_VARS) lef char || exit 1; done
	$(MAKE) --no-print-directory $(VIEW_VARS) lib
	@for c in $(SLICES); do $(MAKE) --no-print-directory CELL=$$c $(VIEW_VARS) verilog datasheet || exit 1; done
lef verilog datasheet: kit
	@for c in $(SLICES); do $(MAKE) --no-print-directory CELL=$$c $(VIEW_VARS) $@ || exit 1; done
else
views: check-cell lef char
	$(MAKE) --no-print-directory CELL= $(VIEW_VARS) lib
	$(MAKE) --no-print-directory $(VIEW_VARS) verilog datasheet

lef: check-cell $(LEF_DIR)/$(CELL).lef
	@tclsh $(ROOT)/flow/lef_check.tcl $(CELLS_DIR)/$(CELL)/$(CELL).mag $(LEF_DIR)/$(CELL).lef
# Magic writes $@.part (flow/lef.tcl), moved into place once Magic read the layout whole.
$(LEF_DIR)/$(CELL).lef: $(SRC_MAG) $(KIT_STAMP) $(ROOT)/flow/lef.tcl $(ROOT)/flow/slice.tcl $(ROOT)/flow/magic_log.tcl
	@mkdir -p $(B)/lef $(LEF_DIR)
	@rm -f $@.part
	cd $(B)/lef && CELL=$(CELL) ULX_ROOT=$(ROOT) LEF_OUT=$(LEF_DIR) $(MAGIC) $(ROOT)/flow/lef.tcl > $(B)/lef.log 2>&1 || { tail -20 $(B)/lef.log; exit 1; }
	@tclsh $(ROOT)/flow/magic_log.tcl lef $(B)/lef.log
	@test -s $@.part || { echo "lef: $@.part not written, see $(B)/lef.log"; exit 1; }
	@mv -f $@.part $@

char: check-cell $(B)/char.tcl
$(B)/char.tcl: $(B)/$(CELL).pex.spice $(CELLS_DIR)/$(CELL)/params.tcl $(VIEW_BENCH)
	tclsh $(ROOT)/bench/char_cell.tcl -cell $(CELL) -netlist $< -params $(CELLS_DIR)/$(CELL)/params.tcl -out $@ -jobs $(JOBS) $(if $(CHAR_HINTS),-hints $(abspath $(CHAR_HINTS)))

verilog: check-cell
	tclsh $(ROOT)/flow/verilog.tcl -cell $(CELL) -libdir $(LIB_DIR) -out $(VLOG_DIR)/$(CELL).v

datasheet: check-cell sim $(B)/$(CELL).gds
	tclsh $(ROOT)/flow/datasheet.tcl -cell $(CELL) -build $(B) -libdir $(LIB_DIR) -lefdir $(LEF_DIR) -cellsdir $(CELLS_DIR) -out $(if $(filter $(ROOT)/build,$(BUILD)),$(ROOT)/reports,$(B))/$(CELL).md
endif

# end of: ifeq ($(ULX_TAKE_LOCK),1) ... else (the rules)
endif
