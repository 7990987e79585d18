PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists test signoff loop loop-whole swap plots clean
.DELETE_ON_ERROR:

all: netlists

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and several
# started in one second need the memory undo store.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# TESTS AND SIGN-OFF
test: netlists
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"; cat signoff/pending

# TYPICAL CLOSED LOOP
loop: netlists
	signoff sim signoff/txpll.toml loop --corner tt

# WHOLE TRANSISTOR LOOP FOR 2.5 US (about 30 CPU minutes a corner)
CORNER ?= tt
loop-whole: netlists
	signoff sim signoff/txpll.toml loop_whole --corner $(CORNER)

# BLOCKS SWAPPED INTO A BEHAVIOURAL LOOP
swap: netlists
	signoff sim signoff/txpll.toml swap --corner tt

clean:
	rm -rf build

# PLOTS
# From the last whole signoff run; matplotlib is needed here only.
plots:
	$(PYTHON) doc/plots/plots.py
