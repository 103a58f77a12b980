# Embergap: netlists, the sequencer library, simulation and sign-off

SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all netlists cosim sim test plots clean

all: netlists cosim

# Schematic capture

XSCHEM ?= xschem
XSCHEM_RC := xschem/xschemrc
XSCHEM_HOME := build/xschem/home

# Leaf cells instantiate kit devices and kit logic cells only, so a netlist
# depends on its own schematic and nothing else in the project.
XSCHEM_LISTS := $(wildcard xschem/*.txt)
XSCHEM_NETLISTS := $(patsubst xschem/%.txt,build/xschem/%.spice,$(XSCHEM_LISTS))

.PHONY: schematics
schematics: $(XSCHEM_LISTS:.txt=.sch)
netlists: $(XSCHEM_NETLISTS)

# list to schematic and symbol
xschem/%.sch xschem/%.sym: xschem/%.txt xschem/place.py
	$(PYTHON) xschem/place.py $< xschem

# schematic to netlist
# xschem stops when HOME is missing or unset, so it gets a private HOME
# inside build/. Undo stays in memory so that parallel runs share no folder.
# xschem exits 0 when a symbol is not found, so we look for its marker.
build/xschem/%.spice: xschem/%.sch $(XSCHEM_RC)
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) $(XSCHEM) -n -s -q -x \
	  --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem $<
	@if grep 'IS MISSING' $@; then rm -f $@; exit 1; fi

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

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Whole-circuit wake-up at typical: VREF, its settling time and READY's time.
sim: all
	signoff sim signoff/embergap.toml wake --corner tt --samples 0

# pytest, then a whole sign-off run of every configuration, then what is still open.
test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Datasheet curves, from the last whole sign-off run (needs matplotlib)
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/embergap/spec

clean:
	rm -rf build
