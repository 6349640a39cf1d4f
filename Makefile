PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
SCHEMATICS := $(wildcard design/xschem/*.sch)
NETLISTS := $(patsubst design/xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist count test pytest signoff plots clean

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
count: netlist
	signoff sim signoff/snipad.toml count --corner tt | tee $(BUILD)/count_tt.txt
	grep -q '^count tt: .*count_errors=0' $(BUILD)/count_tt.txt
	$(PYTHON) model/plot_count.py $(BUILD)/signoff/snipad.sim.count/spec/count/tt/train.txt $(BUILD)/count_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1; status=$$?; \
	  tail -n 60 $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# datasheet plots, committed under doc/ with this target as their generator
plots: count
	cp $(BUILD)/count_tt.png doc/count_tt.png

clean:
	rm -rf $(BUILD)
