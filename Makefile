# RIMOS flow on sky130A

BLOCK := ring3_sky130
DESIGN := designs/$(BLOCK)
BUILD := build/$(BLOCK)
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/$(BLOCK).toml

SCHEMATICS := $(DESIGN)/xschem/ring3_stage.sch $(DESIGN)/xschem/ring3_iface.sch \
	$(DESIGN)/xschem/ring3_bias.sch $(DESIGN)/xschem/$(BLOCK).sch
LAYOUT_SOURCES := $(wildcard $(DESIGN)/layout/*.tcl)

.PHONY: all views schematic netlist layout lef saturation tripwindow ifpush pushbudget summary own tables pairsweep test pytest signoff clean

all: views saturation summary

views: schematic netlist layout lef

# Schematics from the sizing file
schematic: $(SCHEMATICS)

$(SCHEMATICS) &: $(DESIGN)/sizing.json rimos/schematic.py rimos/templates/cell.sch.j2 rimos/templates/cell.sym.j2
	$(PYTHON) -m rimos schematic $(DESIGN)/sizing.json

# LVS netlist from the schematics
netlist: $(BUILD)/$(BLOCK).spice

$(BUILD)/$(BLOCK).spice: $(SCHEMATICS)
	mkdir -p $(@D) $$HOME/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(DESIGN)/xschem' \
	  -o $(@D) -N $(@F) $(DESIGN)/xschem/$(BLOCK).sch
	test -s $@

# Layout and abstract from the Magic script
layout: $(BUILD)/$(BLOCK).gds
lef: $(BUILD)/$(BLOCK).lef

$(BUILD)/sizing.tcl: $(DESIGN)/sizing.json rimos/layout.py
	$(PYTHON) -m rimos layout-params $< $@

# Keep Magic's output in layout.log for the loop-wire test. Magic exits 0 even when the
# script fails, so the old views are removed first and test -s catches a failed run.
$(BUILD)/$(BLOCK).gds $(BUILD)/$(BLOCK).lef $(BUILD)/layout.log &: $(BUILD)/sizing.tcl $(LAYOUT_SOURCES)
	rm -f $(BUILD)/$(BLOCK).gds $(BUILD)/$(BLOCK).lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $(DESIGN)/layout/$(BLOCK).tcl < /dev/null > $(BUILD)/layout.log 2>&1; \
	  status=$$?; cat $(BUILD)/layout.log; exit $$status
	test -s $(BUILD)/$(BLOCK).gds && test -s $(BUILD)/$(BLOCK).lef

# Saturation table at the two headroom corners
saturation: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.saturation $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice

# Interface trip window at every corner and both supply limits
tripwindow: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.tripwindow $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice

# Figures of the schematic at the typical corner
summary: $(BUILD)/$(BLOCK).spice
	signoff sim $(CONFIG) tran --schematic --corner tt
	signoff sim $(CONFIG) push --schematic --corner tt
	signoff sim $(CONFIG) startup --schematic --corner tt --samples 0

# Own start-up and tuning checks (slow; not part of CI)
own: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.startcheck $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.tuning $(BUILD)/$(BLOCK).spice

# Interface pushing with an ideal stage current at every corner (slow; not part of CI)
ifpush: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.ifpush $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice --csv build/ifpush.csv

# Pushing budget at every corner, from the sign-off run's values and the table of make ifpush
pushbudget: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.pushbudget $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice \
	  --values build/signoff/$(BLOCK)/spec/values.csv --interface build/ifpush.csv

# Device tables of both kits, rewritten from ngspice sweeps
tables:
	$(PYTHON) -m rimos.devices --all

# Pair cell size sweep and random sample, each sizing built and judged by signoff drc,lvs in
# a scratch copy under build/pairsweep (about ten minutes each on four cores; not part of CI)
pairsweep:
	$(PYTHON) designs/ring3_sky130/layout/sweep_pair.py --out doc/pair_sweep.csv
	$(PYTHON) designs/ring3_sky130/layout/sweep_pair.py --sample 40 --seed 19 --out doc/pair_sample.csv

# Tests, then sign-off of what was just built
test: pytest signoff

pytest: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

clean:
	rm -rf build
