# Harnix deskew DLL: netlists, logic model, benches and sign-off.
# `make test` is the project's test command (what CI runs).

SHELL   := /bin/bash
CORNER  ?= tt
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
SCH     := $(wildcard xschem/*.sch)
NETS    := $(patsubst xschem/%.sch,build/sch/%.spice,$(SCH))

.PHONY: all netlist test clean pydeps
all: netlist

# Python packages that the plots, the model and the table generator import
# (PyPI): a fresh machine has NumPy only (design review RV16).
pydeps:
	@python3 -c 'import numpy, scipy, matplotlib' 2>/dev/null || \
	    python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib

# Leaf schematics to SPICE (one .subckt each, children included).
netlist: $(NETS)
# Every schematic is a prerequisite of every netlist: a netlist holds its
# children (fine_line holds fine_line_stage), and a planted fault that patches
# a child must rebuild its parent (the CI run of 2026-12-20 15:59 missed it).
build/sch/%.spice: xschem/%.sch $(SCH) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/sch $(HOME)/.xschem
	@$(XSCHEM) -o build/sch -N $*.spice $< > build/sch/$*.xschem.log 2>&1 || { cat build/sch/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt $* in $@"; exit 1; }
	@# The kit's res_high_po symbols write m=1 on the instance, which in ngspice
	@# replaces the m=0.5 of the two end capacitors inside the kit's subcircuit
	@# and doubles the resistor's parasitic capacitance (doc/notes/dac8.md).
	@# mult= stays: it is the subcircuit's own parameter.
	@sed -i '/sky130_fd_pr__res_[a-z]*high_po/ s/ m=1$$//' $@

clean:
	rm -rf build

# The drawn detector core (Magic, the kit's device generators).
.PHONY: layout
layout: build/layout/detector_core.gds
build/layout/detector_core.gds: layout/detector_core.tcl
	@mkdir -p build/layout
	@# Magic exits 0 on a Tcl error in the script: a GDS left from before
	@# would pass for the new one
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/detector_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

# Its extracted netlist (capacitance only), for design-time runs; sign-off
# extracts its own.
.PHONY: extract
extract: build/extracted/detector_core.spice
build/extracted/detector_core.spice: build/layout/detector_core.gds build/sch/detector_core.spice
	signoff extract signoff/detector_core.toml detector_core

include rtl/logic.mk
include flow/flow.mk

# ---- benches while designing: one bench at one corner (CORNER=tt|ss|ff) ----
.PHONY: line lock lock500 signoff table doc-plots
line: netlist
	tclsh benches/line.tcl -corner $(CORNER)

# The typical lock transient at 800 MHz and its plot, both under build/.
lock: netlist extract logic-model pydeps
	tclsh benches/lock.tcl -corner $(CORNER) -fref 800
	@mkdir -p build/plots
	python3 tools/plot_lock.py build/lock/$(CORNER)_800 build/plots/lock_$(CORNER)_800.png

# Rewrite the committed lock plot from a finished run folder (LOCK_RUN=...)
LOCK_RUN ?= build/lock/tt_800
doc-plots: pydeps
	@test -s $(LOCK_RUN)/lock_log.csv || { echo "doc-plots: no lock_log.csv in $(LOCK_RUN)"; exit 1; }
	python3 tools/plot_lock.py $(LOCK_RUN) doc/plots/lock_tt_800.png

lock500: netlist extract logic-model
	tclsh benches/lock.tcl -corner $(CORNER) -fref 500

# ---- sign-off: every bench at every corner; only a last line of
# SIGNOFF PASS is signed off. The pending list is printed after it.
signoff: netlist layout logic-model
	signoff run signoff/harnix.toml

# README's results table, from the last sign-off run's table (generated; the
# generator is tools/results_table.py).
table:
	python3 tools/results_table.py build/signoff/harnix/spec/table.md README.md

# The benches' own measurements on synthetic runs and known waveforms, in
# seconds, no simulator and no build (doc/notes/benches.md, "Bench tests").
.PHONY: benchtests
benchtests: pydeps
	tclsh tests/run.tcl

# The project's test command (CI): the bench tests, netlists, the drawn
# detector core, the logic model, sign-off of the core alone and of the whole
# DLL, and the list of what is not met. The bench tests come first, so a
# broken measurement stops the run before an hour of sign-off.
# -j 8: one simulation a core. signoff starts its runs in the order of the
# rows, the line bench's three first (each one ngspice run at a time), so the
# sixth lock run starts when the first line run ends.
test: benchtests netlist layout logic-model pydeps
	signoff run signoff/detector_core.toml
	signoff run -j 8 signoff/harnix.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending
