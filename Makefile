.DELETE_ON_ERROR:

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq layout tables check test signoff crossings mismatch spectra

all: seq layout
	signoff sim signoff/sha.toml sfdr --corner tt --samples 0

seq: build/seq.spice

# the stock flow, routed in build/flow (python3 syn/flow.py also checks and times it)
ROUTED := build/flow/results/ihp-sg13g2/seq/base/6_final.v

$(ROUTED): rtl/seq.sv syn/config.mk syn/seq.sdc syn/flow.py
	python3 syn/flow.py build/flow --route

# write_cdl maps pins by name onto the kit's cdl masters, whose order matches its spice cells
build/seq.spice: $(ROUTED) syn/seq_cdl.tcl
	openroad -no_init -no_splash -exit syn/seq_cdl.tcl > build/seq_cdl.log

DRAWN := sha_core ota cmfb

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/merged/%.spice)

build/gds/%.gds: layout/%.py layout/draw.py spice/%.spice
	python3 layout/$*.py

# magic's netlist of a drawn block with each device's parallel fingers joined, for the whole-circuit benches
build/merged/%.spice: build/gds/%.gds layout/merge.py
	signoff extract signoff/$*.toml $*
	python3 layout/merge.py build/extracted/$*.spice $@

tables:
	python3 design/gmid.py
	python3 design/delay.py

test:
	python3 -m pytest -q tests

# the configurations run side by side, each into its own log, which is printed whole once both have ended
signoff: seq layout
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f build/$$name.signoff.code; \
	    (signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.code) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/$$name.signoff.log; \
	    [ "$$(cat build/$$name.signoff.code 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# outside CI: the crossings of the specification's ranges, and a longer mismatch run
crossings: seq layout
	python3 tools/crossings.py

mismatch: seq layout
	python3 tools/mismatch.py

# outside CI: model spectra from the parameters of a model bench run (RUN=folder), or from a new fit at tt
spectra: seq layout
	python3 model/spectra.py $(RUN)
