# girquad: build, tests and benches
CONFIG  := signoff/girquad.toml
BUILD   := build
CORNER  ?= tt
JOBS    ?= $(shell nproc)
export GIRQUAD_BIN := $(CURDIR)/$(BUILD)/bin

.PHONY: all tools test signoff lock-tt lock-lag vco vco_lock quadrature pump divider pfd model loop gmid monitor startup logic \
        crossings behavioural plots pending clean layout extracted

all: tools

tools:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

test: tools
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

# whole sign-off on every configuration, as CI runs it
# The configurations run side by side, each into its own log, which is printed once it ends.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: tools extracted
	@runs=""; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) > $(BUILD)/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; for run in $$runs; do \
	  wait $${run%%:*} || status=1; echo "== signoff run signoff/$${run#*:}.toml"; cat $(BUILD)/signoff-$${run#*:}.log; \
	done; exit $$status

# the transistor loop at typical: signoff sim judges the loop bench's own rows at tt
lock-tt: tools extracted
	signoff sim $(CONFIG) loop --corner tt
	@echo "lock-tt judged the loop bench's rows at tt only (lock_tt, lock, lock_step, model_agreement, power)."
	@echo "Other corners, the block benches, the model bench and the logic are judged by make signoff."

# the transistor loop at tt with the reference lagging by 250 ps, outside CI
# signoff sim judges the loop rows as for a leading step, so lock_step always misses here.
# build/signoff/lock_lag.txt keeps step_mismatch_pct and the step for the record.
LAG := $(BUILD)/signoff/lock_lag
lock-lag: tools extracted
	mkdir -p $(BUILD)/signoff
	signoff sim $(CONFIG) loop --corner tt --at step_ps=-250 -j 1 --out $(LAG) > $(LAG).log 2>&1; status=$$?; \
	  cat $(LAG).log; \
	  find $(LAG) -name command.log -path "*loop*" -exec grep -h "^\(step_ps\|step_mismatch_pct\|compared_cycles\|hold_pp_ps\) = " {} + \
	    > $(LAG).txt; \
	  grep -q "^step_mismatch_pct = " $(LAG).txt || { echo "lock-lag: no step_mismatch_pct in $(LAG)"; exit 1; }; \
	  cat $(LAG).txt; exit $$status

# one bench at one corner, e.g. make vco CORNER=ss
vco vco_lock quadrature pump divider pfd model loop gmid monitor startup: tools extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# control logic: Icarus reset test and the cases around the loop model (no corners)
logic: tools extracted
	signoff sim $(CONFIG) logic

# control logic through the stock ORFS flow into build/flow, then the picture of the routed block
.PHONY: flow
flow:
	bash flow/run.sh
	$${PYTHON_EXE:-python3} tools/layout_png.py --routing --gds build/flow/orfs/results/sky130hd/ctrl/base/6_final.gds --out doc/ctrl_layout.png --height 520

# shortest block benches at the crossings, outside CI (slow-cold and fast-hot at 1.71 V)
crossings: tools extracted
	for bench in divider pfd pump vco_lock; do \
	  signoff sim $(CONFIG) $$bench --corner ss --at temp=-40 || exit 1; \
	  signoff sim $(CONFIG) $$bench --corner ff --at vdd=1.71 --at temp=125 || exit 1; \
	done

# loop on ideal blocks (development check of the loop's plan)
behavioural: tools
	mkdir -p $(BUILD)/behavioural
	cd $(BUILD)/behavioural && SPICE_USERINIT_DIR=$(CURDIR)/scripts/spiceinit ngspice -b $(CURDIR)/benches/dev/loop_behavioural.sp > run.log
	$(GIRQUAD_BIN)/girmeas phase $(BUILD)/behavioural/loop_behavioural.raw --ref ref --div div --level 0.9 --last 32

# committed PNGs, from the bench runs at tt that `make gmid vco loop` leave
SIM := $(BUILD)/signoff
plots:
	python3 scripts/plot_gmid.py $(SIM)/girquad.sim.gmid/spec/gmid/tt
	python3 scripts/plot_tuning.py $(SIM)/girquad.sim.vco/spec/vco/tt --run "signoff sim, vco bench at tt"
	python3 scripts/plot_lock.py $(SIM)/girquad.sim.loop/spec/loop/tt/phase.csv \
	  --model $(SIM)/girquad.sim.loop/spec/loop/tt/model_loop_step.csv

# quadgen layout: Magic draws polyphase, quad_bias, limiter and the top cell into build/gds/quadgen.gds
PDK_ROOT ?= /opt/pdk
layout:
	rm -f $(BUILD)/gds/quadgen.gds
	mkdir -p $(BUILD)/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/quadgen.tcl \
	  < /dev/null > $(BUILD)/gds/quadgen.log 2>&1 || { tail -20 $(BUILD)/gds/quadgen.log; exit 1; }
	@grep "^drc:" $(BUILD)/gds/quadgen.log
	test -s $(BUILD)/gds/quadgen.gds

# quadgen's netlist for the girquad benches: Magic's extraction with each device's fingers merged
# It needs only the generator, so a fault's copy that redraws the layout does not rebuild every tool.
extracted: layout $(GIRQUAD_BIN)/mergefingers
	signoff extract signoff/quadgen.toml -D merged= quadgen > $(BUILD)/extracted.log 2>&1 || { cat $(BUILD)/extracted.log; exit 1; }
	$(GIRQUAD_BIN)/mergefingers $(BUILD)/extracted/quadgen.spice $(BUILD)/extracted/quadgen_merged.spice

$(GIRQUAD_BIN)/mergefingers:
	$(MAKE) tools

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
