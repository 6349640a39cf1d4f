PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
SCHEMATICS := $(wildcard design/xschem/*.sch)
NETLISTS := $(patsubst design/xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist count test pytest signoff cost plots clean layout layout-png timestep target settling crossings flow whole-loop-full whole-loop-trial count-rate \
  schematic-extraction

all: count

netlist: $(NETLISTS)

# xschem wants a .xschem folder in HOME and writes the top level with its
# .subckt lines commented out
$(BUILD)/xschem/%.spice: design/xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(BUILD)/xschem $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# main job: the count bench at typical and a plot of its sense node and OUT
count: layout
	signoff sim signoff/snipad.toml count --corner tt | tee $(BUILD)/count_tt.txt
	grep -q '^count tt: .*count_errors=0' $(BUILD)/count_tt.txt
	$(PYTHON) benches/plot_count.py $(BUILD)/signoff/snipad.sim.count/spec/count/tt/train.txt $(BUILD)/count_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1; status=$$?; \
	  tail -n 60 $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@$(MAKE) --no-print-directory cost

# ngspice's own count of its work in the last whole run, bench by bench
cost:
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "cost of signoff run $$config"; \
	  $(PYTHON) benches/cost.py $(BUILD)/signoff/$$name/spec || exit 1; \
	done

# datasheet plots from the count bench, the last whole run and the last `make count-rate`,
# committed under doc/ with this target as their generator
plots: count
	cp $(BUILD)/count_tt.png doc/count_tt.png
	$(PYTHON) benches/plot_dead_time.py $(BUILD)/signoff/snipad/spec doc/dead_time_code.png
	$(PYTHON) benches/plot_count_rate.py $(BUILD)/count_rate/spec/count_rate/tt doc/count_rate.png

# the drawn core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: netlist
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/*.mag $(BUILD)/layout/core.gds
	NETLIST_DIR=$(BUILD)/xschem CORE_NETLIST=design/core.spice LAYOUT_DIR=$(BUILD)/layout \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@grep '^core.tcl:' $(BUILD)/layout/magic.log
	@test -s $(BUILD)/layout/core.gds || { echo "no core.gds, see $(BUILD)/layout/magic.log"; exit 1; }

# datasheet picture of the drawn core, committed under doc/ with this target as its generator
layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=$(BUILD)/layout/core.gds -rd png=doc/core_layout.png

clean:
	rm -rf $(BUILD)

# step checks: each timing bench at tt at its largest step and at half of it, and
# the trim sweep where its steps are largest (ff_hot, and the mismatch samples at
# tt up to the worst one); the figures are recorded in doc/notes/timestep.md
TIMESTEP_RUNS := reset:20p:10p quench:20p:10p ramp_start:20p:10p count:200p:100p \
  hazards:200p:100p trim_sweep:200p:100p trim:200p:100p

timestep: layout
	@mkdir -p $(BUILD)/timestep
	@for run in $(TIMESTEP_RUNS); do \
	  bench=$${run%%:*}; steps=$${run#*:}; \
	  for step in $${steps%%:*} $${steps#*:}; do \
	    echo "$$bench at $$step"; \
	    signoff sim signoff/snipad.toml $$bench --corner tt --samples 0 --at tstep=$$step \
	      --out $(BUILD)/timestep/$$bench.$$step > $(BUILD)/timestep/$$bench.$$step.txt 2>&1 || exit 1; \
	    grep -v '^row\|^Not a sign-off' $(BUILD)/timestep/$$bench.$$step.txt; \
	  done; \
	done
	@for step in 200p 100p; do \
	  echo "trim_sweep at ff_hot at $$step"; \
	  signoff sim signoff/snipad.toml trim_sweep --corner ff_hot --samples 0 --at tstep=$$step \
	    --out $(BUILD)/timestep/trim_sweep_ff_hot.$$step > $(BUILD)/timestep/trim_sweep_ff_hot.$$step.txt 2>&1 || exit 1; \
	  echo "trim_sweep at tt, samples 1 to 4, at $$step"; \
	  signoff sim signoff/snipad.toml trim_sweep --corner tt --samples 4 --at tstep=$$step \
	    --out $(BUILD)/timestep/trim_sweep_samples.$$step > $(BUILD)/timestep/trim_sweep_samples.$$step.txt 2>&1 || exit 1; \
	done
	@grep -H 'step_max_pct\|step_min_pct' $(BUILD)/timestep/trim_sweep_*/spec/trim_sweep/*/command.log

# the search target: free-run offset of the untrimmed code at tt (the other corners for the record)
target: layout
	signoff sim benches/target.toml offset --corner tt,ss_cold,ff_hot --samples 0 --out $(BUILD)/target | tee $(BUILD)/target.txt
	@grep '^offset tt:' $(BUILD)/target.txt

# the trim bench's trial period against the settled free run, at the codes that the
# search found at 27 C and 1.8 V on ss_cold and ff_hot (doc/notes/trial-settling.md)
settling: layout
	signoff sim benches/settling.toml settling --corner ss_cold --samples 0 --at code=26 \
	  --out $(BUILD)/settling/ss_cold | tee $(BUILD)/settling_ss_cold.txt
	signoff sim benches/settling.toml settling --corner ff_hot --samples 0 --at code=9 \
	  --out $(BUILD)/settling/ff_hot | tee $(BUILD)/settling_ff_hot.txt

# each block's shortest bench at the crossings of benches/crossings.toml, and the
# trim over supply and temperature with the passives against the transistors; the
# figures are recorded in doc/notes/crossings.md
CROSSING_CORNERS := ss_hot ss_cold_high ff_cold_low ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := bias quench reset ramp_start startup startup_fast hazards

CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(bench).$(corner))) \
  trim.ss_passives_low trim.ff_passives_high

crossings: layout
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P 6 -I RUN sh -c 'run=RUN; \
	  signoff sim benches/crossings.toml $${run%%.*} --corner $${run#*.} --samples 0 \
	    --out $(BUILD)/crossings/$$run > $(BUILD)/crossings/$$run.txt 2>&1'
	@cat $(BUILD)/crossings/*.txt | grep '^row'

# the trim logic through the stock OpenROAD flow (build/flow/orfs)
flow:
	flow/run_flow.sh

# the whole loop with the production prescaler (256 loop cycles a count) at the three
# process corners; its found codes are held against the trim bench's
whole-loop-full: layout
	signoff sim benches/whole_loop_full.toml whole_loop --corner tt,ss_cold,ff_hot --at prescale_bits=8 \
	  --out $(BUILD)/whole_loop_full -j 3 | tee $(BUILD)/whole_loop_full.txt

# the first trial of that search alone (code 16, 256 loop cycles settled and 256 counted)
# at the three process corners, its count held against the trim bench's count for code 16
# (doc/notes/whole-loop.md)
whole-loop-trial: layout
	signoff sim benches/whole_loop_full.toml whole_loop --corner tt,ss_cold,ff_hot --at prescale_bits=8 \
	  --at trials=1 --out $(BUILD)/whole_loop_trial -j 3 | tee $(BUILD)/whole_loop_trial.txt

# count loss and supply current against photon rate at tt: block figures, transistor
# photon trains against the event model, and the model's long records; the figures
# are recorded in doc/notes/count-rate.md
count-rate: layout
	signoff sim benches/count_rate.toml count_rate --corner tt --samples 0 --out $(BUILD)/count_rate | tee $(BUILD)/count_rate.txt
	grep -q '^count_disagreements = 0$$' $(BUILD)/count_rate/spec/count_rate/tt/command.log

# the single-photon dead time at the untrimmed code on the schematic and on the extracted
# core, side by side at the three process corners (doc/notes/schematic-extraction.md);
# signoff sim fails where the schematic misses the core row, so its status is not used,
# and the comparison fails instead on any figure that either run left out
COMPARISON := $(BUILD)/schematic-extraction

schematic-extraction: layout
	@rm -rf $(COMPARISON) $(COMPARISON).txt && mkdir -p $(COMPARISON)
	-signoff sim signoff/core.toml core_dead_time --corner tt,ss_cold,ff_hot --schematic -j 2 \
	  --out $(COMPARISON)/schematic
	-signoff sim signoff/core.toml core_dead_time --corner tt,ss_cold,ff_hot -j 2 \
	  --out $(COMPARISON)/extracted
	$(PYTHON) benches/schematic_extraction.py $(COMPARISON)/schematic/spec/values.csv \
	  $(COMPARISON)/extracted/spec/values.csv > $(COMPARISON).txt
	@cat $(COMPARISON).txt
