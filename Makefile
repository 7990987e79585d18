PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
DRAWN := build/layout/vco.spice build/layout/c2c.spice

.PHONY: all netlists venv layout layout-netlist layout-png test pytest sim signoff loop loop-whole swap vctrl curves crossings pfdcp-window plots datasheet cpu-time flow clean
.DELETE_ON_ERROR:

all: netlists $(DRAWN)

# PYTHON ENVIRONMENT
# The machine's python3 has neither SciPy nor pytest. The command benches call
# python3, so the environment goes first on PATH for everything make starts.
export PATH := $(abspath $(VENV))/bin:$(PATH)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and several
# started in one second need the memory undo store.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# DRAWN RING
# Magic draws dcell, rbias and the top cell vco into build/layout. It can exit
# with 0 after a script error, so the GDS must exist as well. Magic leaves
# EXTBlock out around rppd, which fix_gds.py adds.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
layout: build/layout/vco.gds build/layout/c2c.gds

build/layout/vco.gds: layout/vco.tcl layout/fix_gds.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $@

# c2c, drawn alone by layout/c2c.tcl. vco.tcl clears build/layout, so c2c is
# drawn again after it.
build/layout/c2c.gds: layout/c2c.tcl layout/fix_gds.py build/layout/vco.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/c2c.tcl < /dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $@

# The extraction has a device for every finger, five times the schematic's
# PSP instances. Identical fingers become one instance with m, which the
# configurations sign off on; signoff holds it to its own extraction.
layout-netlist: $(DRAWN)

build/layout/vco.spice: build/layout/vco.gds cells/vco.spice layout/fingers.py $(NETLISTS)
	signoff extract signoff/vco.toml vco -D merged=""
	python3 layout/fingers.py build/extracted/vco.spice $@

build/layout/c2c.spice: build/layout/c2c.gds layout/fingers.py build/netlist/c2c.spice
	signoff extract signoff/vco.toml c2c -D c2c_merged=""
	python3 layout/fingers.py build/extracted/c2c.spice $@

# Picture of the drawn vco for the README (committed with this target).
layout-png: build/layout/vco.gds
	$(PYTHON_EXE) doc/plots/layout.py build/layout/vco.gds doc/plots/vco_layout.png

# TESTS AND SIGN-OFF
# signoff counts a command bench as one core, so each bench runs one ngspice
# job at a time (BENCH_WORKERS) and signoff gets every core. The vco
# configuration has three bench runs in all, so there each takes two cores.
CORES := $(shell nproc)
HALF_CORES := $(shell echo $$(( $(CORES) > 3 ? $(CORES) / 2 : 1 )))

test: pytest
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    workers=1; jobs=$(CORES); \
	    case $$config in signoff/vco.toml) workers=2; jobs=$(HALF_CORES);; esac; \
	    BENCH_WORKERS=$$workers signoff run -j $$jobs $$config || exit 1; \
	done
	@echo "signoff/pending:"; cat signoff/pending

pytest: netlists venv $(DRAWN)
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
# make sim BENCH=ring CORNER=tt, or CONFIG=signoff/crossings/txpll.toml with a
# crossing as CORNER.
BENCH ?= model
CONFIG ?= signoff/txpll.toml
sim: netlists venv $(DRAWN)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LOGIC THROUGH THE STOCK FLOW
# ORFS from synthesis to the GDS and its DRC, in build/flow.
flow:
	flow/run.sh build/flow

# CLOSED LOOP
# The loop bench in the two-run form, and the whole transistor loop until it
# has settled, which takes over 30 CPU minutes a corner.
CORNER ?= tt
loop: netlists venv $(DRAWN)
	signoff sim signoff/txpll.toml loop --corner $(CORNER)

loop-whole: netlists venv $(DRAWN)
	signoff sim signoff/txpll.toml loop_whole --corner $(CORNER)

# BLOCKS SWAPPED INTO A BEHAVIOURAL LOOP
swap: netlists venv $(DRAWN)
	signoff sim signoff/txpll.toml swap --corner tt

# RING RESPONSE TO VCTRL
# The vctrl bench at tt, ss and ff, one corner after another, and its figures
# in doc/vctrl_response.rst. No row reads it, so signoff run leaves it out.
VCTRL_RUNS := build/signoff/txpll.sim.vctrl/spec/vctrl
vctrl: netlists venv $(DRAWN)
	for corner in tt ss ff; do \
	    BENCH_WORKERS=1 signoff sim signoff/txpll.toml vctrl --corner $$corner || exit 1; \
	    mkdir -p build/vctrl/$$corner && cp $(VCTRL_RUNS)/$$corner/command.log build/vctrl/$$corner/; \
	done
	$(PYTHON) doc/vctrl_response.py build/vctrl doc/vctrl_response.rst --label "make vctrl"

# RING CURVES FOR THE LOGIC BENCH
# The logic bench runs at no corner, so it reads each corner's curves from
# tests/cases; this target makes them anew from the ring bench.
RING_RUNS := build/signoff/vco.sim.ring/spec/ring
curves: netlists venv $(DRAWN)
	signoff sim signoff/vco.toml ring --corner tt,ss,ff
	for corner in tt ss ff; do \
	    $(PYTHON) -m model.curves $(RING_RUNS)/$$corner/ring_curves.csv \
	        tests/cases/ring_curves_$$corner.csv $$corner || exit 1; \
	done

# CORNER CROSSINGS
# Each block's shortest bench and the model at the crossings of the ranges
# (signoff/crossings/txpll.toml). A bench whose rows fail is recorded, not stopped
# on. make -j2 crossings runs two benches side by side.
CROSSINGS := ss_cold,ff_hot_low,ff_hot_high,ss_bcs,ff_wcs
CROSSING_BENCHES := pump filter pfd div div4 c2c cgate pfdcp bias ring model
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	$(PYTHON) -m benches.crossings build/crossings doc/crossings.rst $(CROSSING_BENCHES)

build/crossings/%.log: netlists venv $(DRAWN)
	@mkdir -p $(@D)
	-signoff sim signoff/crossings/txpll.toml $* --corner $(CROSSINGS) > $@ 2>&1

# PFD AND PUMP ACROSS THE CONTROL WINDOW
# The pfdcp bench's sweep at both ends of the window, for doc/pfdcp_window.rst;
# no row reads it, so CI leaves it out. WINDOW_JOBS=1 runs the corners in turn.
WINDOW_JOBS ?= 3
WINDOW_RUNS := build/signoff/txpll.sim.pfdcp_window/spec/pfdcp_window
pfdcp-window: netlists venv
	signoff sim -j $(WINDOW_JOBS) signoff/txpll.toml pfdcp_window --corner tt,ss,ff
	$(PYTHON) -m benches.pfdcp_window $(WINDOW_RUNS) doc/pfdcp_window.rst \
	    "signoff sim signoff/txpll.toml pfdcp_window --corner tt,ss,ff on commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build

# DATASHEET
# Plots and result tables from a whole signoff run of both configurations, as
# make test leaves in build/signoff. RUN_LABEL names that run in every file.
RUN_DIR ?= build/signoff
RUN_LABEL ?= signoff run in $(RUN_DIR)
plots: venv
	$(PYTHON) doc/plots/plots.py $(RUN_DIR) --label "$(RUN_LABEL)"

datasheet: plots
	$(PYTHON) doc/datasheet.py $(RUN_DIR) --label "$(RUN_LABEL)"

# The bench CPU and wall times of the same run (doc/cpu_time.rst); TIME_LOG is
# /usr/bin/time -v output of the whole .ci/run, where it was taken.
TIME_LOG ?=
cpu-time: venv
	$(PYTHON) doc/cpu_time.py $(RUN_DIR) --label "$(RUN_LABEL)" $(if $(TIME_LOG),--time-log $(TIME_LOG))
