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

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE     := ilft_pair ilft_osc ilft_bank ilft_buf
CORE_LVS := $(addprefix build/lvs/,$(addsuffix .spice,$(CORE)))

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlist layout picture plots tt test check signoff bands halfstep mismatch crossed \
        records record-runs sensitivity locktime ripple clean

all: netlist

# ---------------------------------------------------------------- build

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# the drawn core and the leaves that LVS compares it with, whose estimated
# wire loads (lvs_ignore) the layout replaces
layout: build/layout/ilft_core.gds $(CORE_LVS)

build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# the kit PyCell's npn13G2 of every Nx, which the core reads
build/layout/npn13G2.gds: layout/npn_cells.py
	@mkdir -p $(@D)
	$(PYTHON) layout/npn_cells.py $@

# Magic exits 0 after a Tcl error, so the log is searched for one.
build/layout/ilft_core.gds: layout/ilft_core.tcl layout/extblock.py build/layout/npn13G2.gds
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@! grep -i '^error' $(@D)/magic.log && test -s $@ || { tail -5 $(@D)/magic.log; rm -f $@; exit 1; }
	$(PYTHON) layout/extblock.py $@

picture: doc/ilft_core.png

doc/ilft_core.png: build/layout/ilft_core.gds doc/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r doc/layout_png.py

# ---------------------------------------------------------------- runs

# whole macro at typical, locked at 77.1 GHz
tt: netlist layout
	signoff sim signoff/ilft.toml function --corner tt --samples 0
	signoff sim signoff/ilft.toml lock --corner tt

# measurement code, the model and the macro symbol, which reads the leaf netlists
test: netlist
	$(PYTHON) -m unittest discover -s tests

# the sign-off of every configuration
# Both configurations run at once, because the core's DRC runs on one thread
# for about ten minutes while the macro's benches share the other cores.
signoff: netlist layout
	@mkdir -p build && rm -f build/signoff_*.rc build/signoff_*.log
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.rc ) & \
	done; wait
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    echo "== $$config"; cat build/signoff_$$name.log; \
	    [ "$$(cat build/signoff_$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

check: test signoff

# band code a corner, found with the input applied
# two corners at a time, each with up to four runs at once
bands: netlist layout
	@printf '%s\n' $(CORNERS) | xargs -P 2 -I{} sh -c \
	    'signoff sim signoff/ilft.toml bands --corner {} --out build/signoff/bands_{} \
	        > build/bands_{}.log 2>&1; echo $$? > build/bands_{}.rc'
	@for corner in $(CORNERS); do \
	    cat build/bands_$$corner.log; [ "$$(cat build/bands_$$corner.rc)" = 0 ] || exit 1; \
	done
	$(PYTHON) benches/bands_table.py $(addprefix build/bands_,$(addsuffix .log,$(CORNERS))) \
	    > benches/band_codes.txt
	@{ printf '%s\n' "# $(RULE)" '# bands.txt   figures of the last band search' "# $(RULE)" \
	    '# Written by make bands from build/bands_CORNER.log, one line a corner.'; \
	    grep -h '^bands ' $(addprefix build/bands_,$(addsuffix .log,$(CORNERS))); } > doc/records/bands.txt

halfstep: netlist layout
	@for corner in $(CORNERS); do \
	    signoff sim signoff/ilft.toml halfstep --corner $$corner > build/halfstep_$$corner.log \
	        || { cat build/halfstep_$$corner.log; exit 1; }; cat build/halfstep_$$corner.log; \
	done

# function bench's nominal run and 8 mismatch samples at tt and the worst corner
WORST    ?= slow_hot
JOBS     ?= 2
SAMPLES  := 8
RECORD   := doc/records/mismatch.txt
FIGURES  := locked phase_pp_deg h2_dbc fund_dbc pout_dbm lock_time_ns
RULE     := ---------------------------------------------------------------------------

# One row a run from its command.log. A figure the bench held back, or a run
# that printed nothing, shows as a dash.
define TABLE
FNR == 1 { run = FILENAME; sub(/\/command\.log$$/, "", run); sub(/.*\//, "", run); runs[++n] = run }
/^[a-z0-9_]+ = / { split($$0, pair, " = "); value[run, pair[1]] = pair[2] }
END {
    count = split(figures, name, " ")
    for (i = 1; i <= n; i++) {
        line = sprintf("%-16s", runs[i])
        for (j = 1; j <= count; j++) {
            shown = ((runs[i], name[j]) in value) ? value[runs[i], name[j]] : "-"
            line = line sprintf(" %14s", shown)
        }
        print line
    }
}
endef
export TABLE

mismatch: netlist layout
	@printf '%s\n' "# $(RULE)" '# $(notdir $(RECORD))   mismatch samples of the function bench' "# $(RULE)" \
	    '# Written by make mismatch from the command.log of every run. A dash is' \
	    '# a figure that the bench held back from an unlocked run, or never printed.' \
	    "$$(printf '%-16s' '# run'; for figure in $(FIGURES); do printf ' %14s' $$figure; done)" \
	    > build/mismatch.txt
	@for corner in tt $(filter-out tt,$(WORST)); do \
	    folder=build/signoff/mismatch_$$corner; \
	    signoff sim signoff/ilft.toml function --corner $$corner --samples $(SAMPLES) -j $(JOBS) \
	        --out $$folder > build/mismatch_$$corner.log 2>&1; \
	    cat build/mismatch_$$corner.log; \
	    logs=$$(ls $$folder/spec/function/*/command.log 2>/dev/null); \
	    [ $$(echo "$$logs" | grep -c .) -eq $$(($(SAMPLES) + 1)) ] \
	        || { echo "mismatch: the nominal run and $(SAMPLES) samples expected at $$corner," \
	                  "see build/mismatch_$$corner.log"; exit 1; }; \
	    awk -v figures="$(FIGURES)" "$$TABLE" $$logs >> build/mismatch.txt || exit 1; \
	done
	@mkdir -p $(dir $(RECORD)) && cp build/mismatch.txt $(RECORD) && cat $(RECORD)

# block benches and the band search at the crossed corners of
# benches/crossed/crossed.toml; two band searches at a time, four runs each
CROSSED := fast_hot_low slow_fastpassive fast_slowpassive slow_cold_high sf_hot fs_cold

crossed: netlist layout
	@mkdir -p build/crossed && rm -f build/crossed.log
	@for corner in $(CROSSED); do \
	    for bench in freerun pair ldo_pm; do \
	        at=$$([ $$bench = ldo_pm ] && echo "--at iload=1m,60m"); \
	        signoff sim benches/crossed/crossed.toml $$bench --corner $$corner $$at \
	            --out build/crossed/$${bench}_$$corner > build/crossed/$${bench}_$$corner.log 2>&1 \
	            || { cat build/crossed/$${bench}_$$corner.log; exit 1; }; \
	        cat build/crossed/$${bench}_$$corner.log | tee -a build/crossed.log; \
	    done; \
	done
	@printf '%s\n' $(CROSSED) | xargs -P 2 -I{} sh -c \
	    'signoff sim benches/crossed/crossed.toml bands --corner {} --out build/crossed/bands_{} \
	        > build/crossed/bands_{}.log 2>&1 || { cat build/crossed/bands_{}.log; exit 1; }'
	@for corner in $(CROSSED); do cat build/crossed/bands_$$corner.log | tee -a build/crossed.log; done

# Model sweeps too long for CI, each with a transistor point beside it. The
# runs behind them go side by side: the model bench at tt, the model's
# parameters at the worst corner, and the function and neighbour benches at tt.
RECORD_RUNS := model:tt params:$(WORST) function:tt neighbour:tt
MODEL_RUN   := --run build/signoff/records_model:model:tt

records: sensitivity locktime ripple

record-runs: netlist layout
	@mkdir -p build/records doc/records && rm -f build/records_*.rc
	@for run in $(RECORD_RUNS); do \
	    bench=$${run%%:*}; corner=$${run##*:}; \
	    samples=$$([ $$bench = function ] && echo "--samples 0"); \
	    ( signoff sim signoff/ilft.toml $$bench --corner $$corner $$samples \
	        --out build/signoff/records_$$bench > build/records_$$bench.log 2>&1; \
	      echo $$? > build/records_$$bench.rc ) & \
	done; wait
	@# signoff sim exits 1 for a missed row as well as for a failed run, so
	@# records.py judges each run by the figures that it needs
	@for run in $(RECORD_RUNS); do \
	    bench=$${run%%:*}; cat build/records_$$bench.log; \
	    echo "records: signoff sim $$bench exited $$(cat build/records_$$bench.rc)"; \
	done

# lock range against input power at tt and the worst corner
sensitivity: record-runs
	$(PYTHON) benches/records.py sensitivity $(MODEL_RUN) \
	    --run build/signoff/records_params:params:$(WORST) \
	    --out doc/records/sensitivity.txt --png doc/sensitivity.png

# lock time against detuning at tt
locktime: record-runs
	$(PYTHON) benches/records.py locktime $(MODEL_RUN) \
	    --run build/signoff/records_function:function:tt \
	    --out doc/records/locktime.txt --png doc/records/locktime.png

# output phase against VCORE ripple from 1 to 500 MHz at tt
ripple: record-runs
	$(PYTHON) benches/records.py ripple $(MODEL_RUN) \
	    --run build/signoff/records_neighbour:neighbour:tt \
	    --out doc/records/ripple.txt --png doc/records/ripple.png

# datasheet plots from the sign-off run's folders
plots:
	$(PYTHON) doc/plots.py build/signoff/ilft

clean:
	rm -rf build
