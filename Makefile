# Andolin make targets

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh

.PHONY: all sim test check signoff pending lock clean mismatch-blocks crossings layout logic model model-cards

all: check

# Run the oscillator at typical and print its frequency
sim:
	@echo "sim: whole oscillator at typical, code 64, 1.4 us from EN on one core"
	@echo "sim: ngspice logs to build/signoff/andolin.sim.osc/spec/osc/typical/run.log"
	signoff sim signoff/andolin.toml osc --corner typical
	@echo "sim: done"

# Run the script tests
test:
	$(TCLSH) tests/run.tcl

# Run the trim search around the clock model, its reset test, the synthesis check,
# and the search in d_cosim around the Verilog-A model, which needs model/cards
logic:
	$(TCLSH) benches/trimclock.tcl
	$(TCLSH) benches/trimreset.tcl
	$(TCLSH) benches/trimsynth.tcl
	$(TCLSH) benches/trimsearch.tcl

# Run the tests, draw and check the comparator, then the whole sign-off of every configuration
check: test layout signoff

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# Draw mismatch in one block at a time at typical, outside CI, in two runs at once
mismatch-blocks:
	mkdir -p build/mismatch_blocks
	$(TCLSH) benches/mismatch_blocks.tcl 10 fgcomp ramp vtoi > build/mismatch_blocks/first.log 2>&1 & \
	$(TCLSH) benches/mismatch_blocks.tcl 10 trimdrv latch > build/mismatch_blocks/second.log 2>&1; \
	status=$$?; wait $$! || status=1; cat build/mismatch_blocks/first.log build/mismatch_blocks/second.log; exit $$status

# Run every block's own benches at the crossed corners, outside CI
CROSSINGS := cross_slow_cold_high,cross_fast_hot_low,cross_ss_bcs,cross_ff_wcs
CROSSING_BENCHES := vtoi_loop vtoi_start resistor rampleak fgtrip fgcomp_delay latch drvsettle fghalf
crossings:
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 \
	        --out build/crossings/$$bench || status=1; \
	done; exit $$status

# Compile the Verilog-A model and check it against its law, outside CI
model:
	$(TCLSH) benches/modelcheck.tcl

# Copy the model bench's fitted cards from a sign-off run into model/cards
# signoff sim empties its folder on every run, so run this after each corner's
# run with that corner, for example make model-cards MODEL_CORNERS=slow_cold.
MODEL_RUN ?= build/signoff/andolin.sim.model
MODEL_CORNERS ?=
model-cards:
	$(TCLSH) scripts/modelcards.tcl -run $(MODEL_RUN) $(MODEL_CORNERS)

# Print the open items
pending:
	@cat signoff/pending

lock:
	signoff lock

# Draw fgcomp and check it: GDS, DRC, LVS and extraction under build/layout
layout:
	$(MAKE) -f layout/Makefile layout

layout-%:
	$(MAKE) -f layout/Makefile layout-$*

clean:
	rm -rf build
