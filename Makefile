# pelbuck build and checks

ROOT := $(abspath .)
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl heavy measures settled-levels check clean

all: rtl

# sequencer compiled for d_cosim
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(BUILD)/rtl
	@echo "compiling the sequencer for d_cosim"
	iverilog -g2012 -o $@ $<

# main job: heavy bench at typical
heavy: rtl
	signoff sim signoff/pelbuck.toml heavy --corner typical --samples 0

# start levels of the steady-state benches, after a design change
settled-levels: rtl
	python3 benches/settle.py

# measurement files against known answers
measures:
	python3 tests/run_measures.py

# measurement tests, then the whole sign-off on every configuration
check: rtl measures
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
