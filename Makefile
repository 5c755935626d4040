# ---------------------------------------------------------------------------
# Makefile   build, benches and tests of suklocktripler
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CORNERS  := tt slow_hot slow_cold fast_cold

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlist tt test check signoff bands halfstep clean

all: netlist

# ---------------------------------------------------------------- build

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- runs

# whole macro at typical, locked at 77.1 GHz
tt: netlist
	signoff sim signoff/ilft.toml function --corner tt
	signoff sim signoff/ilft.toml lock --corner tt

# measurement code
test:
	$(PYTHON) -m unittest discover -s tests

# the sign-off of every configuration
signoff: netlist
	@for config in $(CONFIGS); do \
	    [ "$$config" = signoff/ilft.limits.toml ] && continue; \
	    echo "== $$config"; signoff run $$config || exit 1; \
	done

check: test signoff

# band code a corner, found with the input applied
bands: netlist
	@for corner in $(CORNERS); do \
	    signoff sim signoff/ilft.toml bands --corner $$corner > build/bands_$$corner.log \
	        || { cat build/bands_$$corner.log; exit 1; }; cat build/bands_$$corner.log; \
	done
	$(PYTHON) benches/bands_table.py $(addprefix build/bands_,$(addsuffix .log,$(CORNERS))) \
	    > benches/band_codes.txt

# one free-running frequency a corner rechecked at 0.1 ps
halfstep: netlist
	@for corner in $(CORNERS); do \
	    signoff sim signoff/ilft.toml halfstep --corner $$corner > build/halfstep_$$corner.log \
	        || { cat build/halfstep_$$corner.log; exit 1; }; cat build/halfstep_$$corner.log; \
	done

clean:
	rm -rf build
