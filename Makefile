# Andolin make targets

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh

.PHONY: all sim test check signoff pending lock clean mismatch-blocks layout

all: check

# Run the oscillator at typical and print its frequency
sim:
	signoff sim signoff/andolin.toml osc --corner typical

# Run the script tests
test:
	$(TCLSH) tests/run.tcl

# Run the tests, draw and check the comparator, then the whole sign-off of every configuration
check: test layout signoff

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# Draw mismatch in one block at a time at typical, outside CI
mismatch-blocks:
	$(TCLSH) benches/mismatch_blocks.tcl 10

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
