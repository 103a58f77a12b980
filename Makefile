# Embergap: netlists, the sequencer library, simulation and sign-off

SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all netlists cosim layout pex sim test plots clean

all: netlists cosim layout pex

# Schematic capture

XSCHEM ?= xschem
XSCHEM_RC := xschem/xschemrc
XSCHEM_HOME := build/xschem/home

# Leaf cells instantiate kit devices and kit logic cells only, so a netlist
# depends on its own schematic and nothing else in the project.
XSCHEM_SCHEMATICS := $(wildcard xschem/eg_*.sch)
XSCHEM_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(XSCHEM_SCHEMATICS))

netlists: $(XSCHEM_NETLISTS)

# schematic to netlist
# xschem stops when HOME is missing or unset, so it gets a private HOME
# inside build/. Undo stays in memory so that parallel runs share no folder.
# xschem exits 0 when a symbol is not found, so we look for its marker.
build/xschem/%.spice: xschem/%.sch $(XSCHEM_RC)
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) $(XSCHEM) -n -s -q -x \
	  --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@if grep 'IS MISSING' $@; then rm -f $@; exit 1; fi

# Layout
# Each drawn cell is one KLayout script run by the kit's Python, which has the
# klayout module. The PNGs in doc/ are made by the same scripts.

PYTHON_EXE ?= python3
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(wildcard layout/eg_*.py))
LAYOUT_GDS := $(patsubst %,build/gds/%.gds,$(LAYOUT_CELLS))

layout: $(LAYOUT_GDS)

# The kit's PCell library writes and deletes /tmp/NAME_pre.py for each of its
# modules, so two layout scripts at once under make -j can lose each other's
# files. Each script gets a temporary folder of its own.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(PYTHON_EXE) $< $@

# Extracted core for simulation: signoff's own extraction, with selft=0 put back
# on every npn13G2 unit, because Magic writes the emitter size alone. The dummies,
# whose terminals all sit on one net, carry no current and are dropped, because
# every device costs time in each Newton iteration of the long transients.
pex: build/pex/eg_core.spice

build/pex/eg_core.spice: build/gds/eg_core.gds build/xschem/eg_core.spice
	@mkdir -p build/pex
	signoff extract signoff/eg_core.toml eg_core -D extracted= --out build/pex/signoff --to build/pex/magic
	awk '/^X/ { last = 2; while (last < NF && $$(last + 1) !~ /=/) last++; \
	      same = 1; for (i = 3; i < last; i++) if ($$i != $$2) same = 0; \
	      if (same) next } { print }' build/pex/magic/eg_core.spice \
	  | sed -E 's/^(X[^ ]* .* npn13g2 .*)$$/\1 selft=0/I' > $@
	@echo "$$(grep -c '^X' build/pex/magic/eg_core.spice) devices extracted, $$(grep -c '^X' $@) kept"
	@units=$$(grep -ci ' npn13g2 ' $@); fixed=$$(grep -ci ' npn13g2 .*selft=0' $@); \
	  echo "$$fixed of $$units npn13G2 units carry selft=0"; test "$$units" -gt 0 -a "$$fixed" -eq "$$units"

.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds --png doc/$$cell.png || exit 1; \
	done

# Sequencer library for d_cosim

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/eg_seq_cosim.so
COSIM_SOURCES := rtl/eg_seq_cosim.sv rtl/eg_seq.sv
KIT_VERILOG   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS    := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v
COSIM_FLAGS   := --top-module eg_seq_cosim --timescale 1ns/1ps -Wno-fatal -Wno-SPECIFYIGN



cosim: $(COSIM_LIB)

# vlnggen names its library after the first argument ending in .v, and calls
# it plain ".so" when there is none. The kit models therefore go in through a
# command file, and the library is renamed afterwards.
$(COSIM_LIB): $(COSIM_SOURCES) $(KIT_MODELS)
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	printf '%s\n' $(KIT_MODELS) > $(COSIM_DIR)/work/kit.f
	cd $(COSIM_DIR)/work && ngspice vlnggen -- $(COSIM_FLAGS) \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) -f kit.f > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/work/.so || { tail -n 30 $(COSIM_DIR)/work/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/work/.so $@

clean-cosim:
	rm -rf $(COSIM_DIR)

# Simulation and tests

CONFIGS := $(filter-out %.limits.toml %.rows.toml,$(wildcard signoff/*.toml))

# Whole-circuit wake-up at typical: VREF, its settling time and READY's time.
sim: all
	signoff sim signoff/embergap.toml wake --corner tt --samples 0

# pytest, then a whole sign-off run of every configuration, then what is still open.
# The drawn cells' runs are short, so they share the machine with the macro's run,
# each report printed whole once all have ended.
test: all
	$(PYTHON) -m pytest -q tests
	mkdir -p build/test
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/test/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Datasheet curves, from the last whole sign-off run (needs matplotlib)
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/embergap/spec

clean:
	rm -rf build

# Sweeps too long for CI. Their results are recorded in doc/ with the command
# that made them.

.PHONY: crossings supervisor-grid sag mismatch-split supervisor-mismatch outliers seeds seeds-startup yield seven-clusters model-solver-check

CROSSINGS := slow_cold_high,fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives,fast_mos_slow_passives_cold,fast_cold,fast_cold_low,slow_hot

# each leaf's shortest bench, supply rejection and tc, the whole-circuit wake and start-up,
# the 1 ms ramp and fall, the low-supply plateaus and GOOD's window at the crossings, and a
# power cycle at four corners. A missed row is part of the record, so it does not stop the target.
crossings: all
	-signoff sim sweeps/crossings.toml dc supply tc trip slowramp wake startup ramp fall lowsupply window \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings
	-signoff sim sweeps/crossings.toml repower --corner tt,slow_cold,fast_hot,fast_cold_low \
	  --samples 0 --out build/crossings-repower

# GOOD's window and the low-supply plateaus at every MOS corner crossed with every
# resistor and bipolar corner, over temperature
GRID := $(foreach mos,tt ss ff,$(foreach res,typ bcs wcs,$(foreach hbt,typ bcs wcs,$(mos)_r$(res)_h$(hbt))))
empty :=
space := $(empty) $(empty)
comma := ,
GRID_CORNERS := $(subst $(space),$(comma),$(strip $(GRID)))

supervisor-grid: all
	-signoff sim sweeps/crossings.toml window --corner $(GRID_CORNERS) --at temp=-40,0,27,85 \
	  --samples 0 --out build/supervisor-grid/window
	-signoff sim sweeps/crossings.toml lowsupply --corner $(GRID_CORNERS) --at temp=-40,27,85 \
	  --samples 0 --out build/supervisor-grid/lowsupply

# A supply sag below the range with the clock running, checked once by hand at
# slow_cold. The run is about a quarter of an hour of clocked transient.
sag: all
	-signoff sim sweeps/crossings.toml sag --corner slow_cold --samples 0 --out build/sag
	cat build/sag/spec/sag/slow_cold/post.log

# VREF sigma with each device group's mismatch switched off in turn
MISMATCH_GROUPS := all npn sources pair load resistors
MISMATCH_SAMPLES := 500

mismatch-split: all
	for group in $(MISMATCH_GROUPS); do \
	  $(PYTHON) sweeps/mismatch_group.py $$group build/mismatch/$$group/netlists || exit 1; \
	  signoff sim sweeps/mismatch.toml dc -D group=$$group --corner tt \
	    --samples $(MISMATCH_SAMPLES) --out build/mismatch/runs/$$group || exit 1; \
	done
	$(PYTHON) sweeps/mismatch_table.py build/mismatch/runs $(MISMATCH_SAMPLES) default \
	  > build/mismatch/table.rst
	cat build/mismatch/table.rst

# GOOD's rising and falling thresholds on fixed mismatch seeds
SUPERVISOR_SAMPLES := 200
SUPERVISOR_CORNERS := tt,slow_cold,fast_mos_slow_passives_cold
SUPERVISOR_CORES := $(shell nproc)

supervisor-mismatch: all
	-signoff sim sweeps/window.toml window --corner $(SUPERVISOR_CORNERS) \
	  --samples $(SUPERVISOR_SAMPLES) -j $(SUPERVISOR_CORES) --out build/supervisor-mismatch
	$(PYTHON) sweeps/window_table.py build/supervisor-mismatch > build/supervisor-mismatch/table.rst
	cat build/supervisor-mismatch/table.rst

# The supervisor-mismatch samples that gave no clean window on its DC sweeps, through
# the 1 ms ramp, the 1 ms fall and a slow dip to 0.9 V and back, and the window bench again
OUTLIER_SAMPLES := tt:39 tt:91 tt:190 slow_cold:20 slow_cold:42 slow_cold:44 slow_cold:54 slow_cold:63 \
  slow_cold:75 slow_cold:76 slow_cold:95 slow_cold:97 slow_cold:110 slow_cold:193

outliers: all
	signoff sim sweeps/outliers.toml window ramp fall dip --corner tt,slow_cold --samples 0 \
	  --out build/outliers/nominal
	$(PYTHON) sweeps/outliers.py build/outliers/nominal build/outliers/seeds $(OUTLIER_SAMPLES) \
	  | tee build/outliers/table.txt

# wake-up on fixed mismatch seeds at the three corners, and start-up at tt and slow_cold
SEED_SAMPLES := 20

seeds: all
	-signoff sim sweeps/seeds.toml wake --corner tt,slow_cold,fast_hot \
	  --samples $(SEED_SAMPLES) --out build/seeds

seeds-startup: all
	-signoff sim sweeps/seeds.toml startup --corner tt,slow_cold \
	  --samples $(SEED_SAMPLES) --out build/seeds-startup

# Untrimmed VREF yield from the model's sigma at each corner, 2000 fixed-seed samples
YIELD_SAMPLES := 2000

# A missed row of the model bench is part of the record, so the samples are still drawn.
yield: all
	-signoff sim signoff/embergap.toml model --corner tt,slow_cold,fast_hot --samples 0 --out build/yield
	$(PYTHON) -m embergap.yield_run build/yield/spec $(YIELD_SAMPLES) doc/yield.png | tee build/yield/table.md

# The model bench's KLU decks against the same decks with Sparse, at the three corners
model-solver-check: all
	signoff sim signoff/embergap.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/solver_klu
	EMBERGAP_MODEL_SOLVER=sparse signoff sim signoff/embergap.toml model --corner tt,slow_cold,fast_hot \
	  --samples 0 -j 3 --out build/solver_sparse
	$(PYTHON) -m embergap.solver_check build/solver_klu/spec build/solver_sparse/spec | tee build/solver_sparse/table.md

# The seven_clusters fault in a copy of the project: the model bench and tc at
# typical, to show the model's VREF moving with the transistors'
seven-clusters: all
	rm -rf build/seven_clusters
	mkdir -p build/seven_clusters/project
	git ls-files | tar cf - -T - | tar xf - -C build/seven_clusters/project
	cd build/seven_clusters/project && patch -p1 < tests/faults/seven_clusters.patch \
	  && $(MAKE) netlists cosim layout pex
	-cd build/seven_clusters/project && signoff sim signoff/embergap.toml model tc --corner tt --samples 0 --out build/run
