# GOTAB build and test
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
export PYTHON_EXE ?= /opt/eda/bin/python3
CELLS := gotab_bias gotab_driver gotab_boost gotab_power gotab_powerdown gotab_match_in gotab_match_inter gotab_match_out
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := gotab_power gotab_boost gotab_driver gotab_bias gotab_powerdown gotab_core
LAYOUTS := $(DRAWN:%=build/layout/%.mag)
FOLDED := gotab_boost gotab_bias gotab_driver gotab_core
FOLDS := $(FOLDED:%=build/folded/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all netlists layouts folds lef pictures rf check test signoff pending overdrive window crossings corners touchstone clean states characteristics currents \
  sweeps sweep-tt sweep-slow_cold sweep-slow_hot sweep-fast_cold drive-sweep plots vswr

all: rf

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory when many runs start at once
build/netlist/%.spice: xschem/%.sch xschem/gotab_ind.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set bus_replacement_char {_x}; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(<F) > /dev/null
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Each script writes its kit parts with layout/parts.py, then the cell, into build/layout
layouts: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/parts.py
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "no $@, see $(@D)/$*.log:"; grep -v "^Scaled\|read from" $(@D)/$*.log | tail -n 15; exit 1; }

# The core places the leaves' own .mag files
build/layout/gotab_core.mag: $(filter-out build/layout/gotab_core.mag,$(LAYOUTS))

# Magic's netlist of a PMOS array has a device a finger, so the arrays are folded for simulation,
# and shorted dummies are dropped
folds: $(FOLDS)

build/folded/%.spice: build/layout/%.mag gotab/fold.py
	@rm -f $@ build/magic/$*.spice
	signoff extract -D folded= signoff/$*.toml $* --to build/magic --out build/signoff/extract_$*
	python3 -m gotab.fold build/magic/$*.spice $@

# The core's LEF abstract, left to the build: pins on their metal, the rest obstructed
lef: build/lef/gotab_core.lef

build/lef/gotab_core.lef: build/layout/gotab_core.mag layout/gotab_core_lef.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gotab_core_lef.tcl < /dev/null > $(CURDIR)/build/lef/gotab_core.log 2>&1
	@test -s $@ || { echo "no $@, see build/lef/gotab_core.log:"; tail -n 15 build/lef/gotab_core.log; exit 1; }

# PNGs of the drawn cells in doc/, from the GDS that signoff extract writes
pictures: layouts
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml || exit 1; \
	  $(PYTHON_EXE) layout/picture.py build/extracted/$$cell.gds doc/$$cell.png || exit 1; done

rf: netlists
	signoff sim signoff/gotab.toml rf_hi --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff: netlists layouts folds lef
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: netlists layouts folds lef test signoff pending

# Low-range overdrive at fast_cold, outside CI; its result is recorded in doc/
overdrive: netlists
	signoff sim signoff/gotab.toml overdrive_lo --corner fast_cold

# The 3:1 load at tt, outside CI; recorded in doc/records.rst and the datasheet
vswr: netlists layouts folds
	signoff sim signoff/gotab.toml vswr --corner tt --out build/vswr

# The datasheet's table of electrical characteristics, from the last signoff run of signoff/gotab.toml
characteristics:
	python3 -m gotab.characteristics build/signoff/gotab doc/characteristics.rst

# Both range pins equal, outside CI; recorded in doc/records.rst and the datasheet
states: netlists layouts folds
	signoff sim signoff/gotab.toml states --corner tt --out build/states

# DC currents of the drawn cells at the top of the drive sweep, outside CI; recorded in doc/records.rst
currents: netlists layouts folds
	signoff sim signoff/gotab.toml currents --corner tt,slow_cold,slow_hot,fast_cold --out build/currents

# Drive window edges, outside CI: slow_hot's 11 dBm and fast_cold's 2.2 V of peak Vce
window: netlists layouts folds
	signoff sim signoff/gotab.toml rf_window --corner slow_hot --at drive_dbm=-14.25,-13.75 --out build/window/slow_hot
	signoff sim signoff/gotab.toml rf_window --corner fast_cold --at drive_dbm=-10,-9.5 --out build/window/fast_cold
	signoff sim signoff/gotab.toml rf_window --corner tt --at drive_dbm=-10,-9.5 --out build/window/tt

# Crossings of the ranges, outside CI: slow_cold from the main configuration, the rest from bench/crossings.toml
CROSSING_BENCHES := idle sparam rf_hi headroom
crossings: netlists layouts folds
	signoff sim signoff/gotab.toml $(CROSSING_BENCHES) --corner slow_cold --out build/crossings/slow_cold
	@for corner in fast_low_hot fast_high_hot ss_passives_bcs ff_passives_wcs; do \
	  signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner || exit 1; done

# One bench at every corner, for the results table
corners: netlists
	@for corner in tt slow_cold slow_hot fast_cold; do signoff sim signoff/gotab.toml $(BENCH) --corner $$corner; done

# Touchstone files of both ranges at every corner, committed in touchstone/
touchstone: netlists layouts folds
	@for corner in tt slow_cold slow_hot fast_cold; do \
	  signoff sim signoff/gotab.toml sparam --corner $$corner --out build/touchstone/$$corner || exit 1; \
	  python3 -m gotab.touchstone build/touchstone/$$corner/spec/sparam/$$corner touchstone $$corner || exit 1; done

clean:
	rm -rf build spec

# Model sweeps at every corner, outside CI. Each run keeps four ngspice runs busy, and make -j2 sweeps runs two corners at once.
SWEEP_CORNERS := tt slow_cold slow_hot fast_cold
SWEEP_RUNS := $(SWEEP_CORNERS:%=sweep-%)

sweeps: $(SWEEP_RUNS)
	python3 -m gotab.sweeps build/sweeps

$(SWEEP_RUNS): sweep-%: netlists layouts folds
	signoff sim signoff/gotab.toml model --corner $* --out build/sweeps/$*

# Transistors against the model over the drive, outside CI. The model comes from make sweeps at tt.
DRIVE_SWEEP := -30,-26,-22,-19,-17,-15,-14,-13,-12,-11,-10,-8,-6,-4

drive-sweep: netlists layouts folds
	signoff sim signoff/gotab.toml rf_window --corner tt --at drive_dbm=$(DRIVE_SWEEP) -j 4 --out build/drive_sweep
	python3 -m gotab.sweeps compare --drives=$(DRIVE_SWEEP) build/drive_sweep build/sweeps/tt/spec/model/tt/model.json

# PNGs in doc/ from the model run of make sweeps at tt and a fresh sparam run
plots: netlists layouts folds
	signoff sim signoff/gotab.toml sparam --corner tt --out build/plots/sparam
	python3 -m gotab.plots build/sweeps/tt/spec/model/tt/model.json build/plots/sparam/spec/sparam/tt doc
