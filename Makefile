# pelbuck build and checks

ROOT := $(abspath .)
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl heavy measures settled-levels spread crossed check clean layout layout-picture layout-merged

all: rtl

# sequencer compiled for d_cosim
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(BUILD)/rtl
	@echo "compiling the sequencer for d_cosim"
	iverilog -g2012 -o $@ $<

# power stage layout, drawn by Magic with the kit's generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/gds/powerstage.gds

$(BUILD)/gds/powerstage.gds: layout/powerstage.tcl
	@mkdir -p $(BUILD)/gds
	@echo "drawing the power stage"
	rm -f $@
	$(MAGIC) layout/powerstage.tcl </dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# picture of the power stage for the documents
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/powerstage.gds doc/powerstage.png

# extracted power stage with each switch's parallel fingers merged
layout-merged: $(BUILD)/extracted/powerstage_merged.spice

$(BUILD)/extracted/powerstage_merged.spice: $(BUILD)/gds/powerstage.gds layout/merged.tcl layout/junctions.py cells/powerstage.spice
	@mkdir -p $(BUILD)/extracted/merged
	@echo "extracting the power stage with merged fingers"
	rm -f $(BUILD)/extracted/merged/powerstage_raw.spice $@
	$(MAGIC) layout/merged.tcl </dev/null
	python3 layout/junctions.py $(BUILD)/extracted/merged/powerstage_raw.spice cells/powerstage.spice $@

# main job: heavy bench at typical
heavy: rtl layout-merged
	signoff sim signoff/pelbuck.toml heavy --corner typical --samples 0

# start levels of the steady-state benches, after a design change
settled-levels: rtl layout-merged
	python3 benches/settle.py

# spread of the full-loop figures under small changes of the netlist and step, outside CI
spread: rtl layout-merged
	python3 benches/spread.py

# block benches at the crossed corners, outside the sign-off
JOBS ?= 4
CROSSED := bias erramp ramp rampstability pwmcomp pwmcycle levelshift deadtime sequencing powerdown

crossed: rtl layout-merged
	@echo "crossed corners: $(CROSSED)"
	signoff sim benches/crossed.toml $(CROSSED) --samples 0 --out $(BUILD)/crossed -j $(JOBS) \
	  --corner fast_cold,fast_low_supply,slow_rc_low,fast_rc_high

# measurement files and scripts against known answers
measures:
	python3 tests/run_measures.py
	python3 tests/run_scripts.py

# measurement tests, then the whole sign-off on every configuration
check: rtl measures layout-merged
	@status=0; \
	for config in $(CONFIGURATIONS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
