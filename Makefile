# RIMOS flow on sky130A

BLOCK := ring3_sky130
KIT := sky130A
DESIGN := designs/$(BLOCK)
BUILD := build/$(BLOCK)
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/$(BLOCK).toml
BIAS := ring3_bias

SCHEMATICS := $(DESIGN)/xschem/ring3_stage.sch $(DESIGN)/xschem/ring3_iface.sch \
	$(DESIGN)/xschem/ring3_bias.sch $(DESIGN)/xschem/$(BLOCK).sch
LAYOUT_SOURCES := $(wildcard $(DESIGN)/layout/*.tcl)

.PHONY: all size predict views schematic netlist layout lef check-layout saturation tripwindow ifpush pushbudget summary own cyclemc tables pairsweep test pytest signoff clean

all: size views check-layout summary predict

# Sizing from the models, which must equal the committed sizing file
SIZING_INPUTS := rimos/sizing.py rimos/models.py rimos/wire.py rimos/source.py rimos/poles.py rimos/devices.py rimos/kits.py rimos/saturation.py $(DESIGN)/trim.json $(DESIGN)/layout/pair_wiring.csv \
	signoff/$(BLOCK).limits.toml $(wildcard rimos/tables/sizing/*.csv)

size: $(BUILD)/sizing.json
	@cmp -s $< $(DESIGN)/sizing.json || { diff $(DESIGN)/sizing.json $<; \
	  echo "sizing: FAIL, $(DESIGN)/sizing.json is not what rimos size --kit $(KIT) writes"; exit 1; }
	@echo "sizing: $(DESIGN)/sizing.json equals the one rimos size just wrote"

$(BUILD)/sizing.json: $(SIZING_INPUTS)
	$(PYTHON) -m rimos size --kit $(KIT) --out $@ --saturation $(BUILD)/saturation.txt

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

# Guard ring round the bias, read from the GDS
check-layout: $(BUILD)/$(BLOCK).gds
	$(PYTHON) -m rimos.checks.guardring $< --cell $(BLOCK) --bias $(BIAS)

# Saturation table at the two headroom corners
saturation: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.saturation $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice

# Interface trip window at every corner and both supply limits
tripwindow: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.tripwindow $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice

# Figures at the typical corner, schematic beside extracted. signoff sim extracts the
# layout itself. A missed row is printed, and only a run that cannot be read fails.
summary: views
	$(PYTHON) -m rimos.summary $(CONFIG)

# The sizing's predictions against the kick, settled and tran runs of the block
predict: views
	$(PYTHON) -m rimos.prediction $(CONFIG) --csv build/prediction.csv

# Own start-up and tuning checks (slow; not part of CI)
own: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.startcheck $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.tuning $(BUILD)/$(BLOCK).spice

# Start-up after a short power-down in 20 mismatch samples at ss_cold, 1.62 V (slow; not part of CI)
cyclemc: views
	signoff sim signoff/$(BLOCK)_cycle.toml startup_cycle --corner ss_cold

# Interface pushing with an ideal stage current at every corner (slow; not part of CI)
ifpush: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.ifpush $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice --csv build/ifpush.csv

# Pushing budget at every corner, from the sign-off run's values and the table of make ifpush
pushbudget: $(BUILD)/$(BLOCK).spice
	$(PYTHON) -m rimos.pushbudget $(DESIGN)/sizing.json $(BUILD)/$(BLOCK).spice \
	  --values build/signoff/$(BLOCK)/spec/values.csv --interface build/ifpush.csv

# Device tables of both kits and the sizing's tables at each corner, rewritten from ngspice sweeps
tables:
	$(PYTHON) -m rimos.devices --all
	$(PYTHON) -m rimos.devices --sizing

# Pair cell size sweep, random sample and the sizings of tests/test_pair_rules.py drawn just
# inside the limits, each built and judged by signoff drc,lvs in a scratch copy under build/
# (about 25 minutes in all on four cores; not part of CI)
PAIR_EDGES := \
	--variant MPS.w=0.42,MPS.l=0.3,MPC.w=0.42,MPC.l=0.3,MD.fingers=4,MD.w=0.42,MD.l=0.15,MCL.w=0.42,MCL.l=0.15,MRN.fingers=1,MRN.w=0.42,MRN.l=0.15,MRC.w=0.42,MRC.l=0.15,MRP.w=0.42,MRP.l=0.75,MON.w=0.42,MON.l=0.15,MOP.w=0.42,MOP.l=0.15 \
	--variant MPS.w=4,MPS.l=4,MPC.w=4,MPC.l=2,MD.fingers=8,MD.w=4,MD.l=2,MCL.w=4,MCL.l=2,MRN.fingers=8,MRN.w=4,MRN.l=2,MRC.w=4,MRC.l=1.6,MRP.w=4,MRP.l=4,MON.w=4,MON.l=2,MOP.w=4,MOP.l=2 \
	--variant MD.fingers=3,MD.l=0.33,MPC.l=0.41,MPS.l=0.3,MOP.l=1.07 \
	--variant MD.fingers=3,MD.l=0.19,MPS.l=1.06 \
	--variant MD.fingers=2,MD.l=0.19

pairsweep:
	$(PYTHON) designs/ring3_sky130/layout/sweep_pair.py --out doc/pair_sweep.csv
	$(PYTHON) designs/ring3_sky130/layout/sweep_pair.py --sample 40 --seed 19 --out doc/pair_sample.csv
	$(PYTHON) designs/ring3_sky130/layout/sweep_pair.py $(PAIR_EDGES) --scratch build/pairedges --out doc/pair_edges.csv

# Tests, then sign-off of what was just built
test: pytest signoff

pytest: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

clean:
	rm -rf build
