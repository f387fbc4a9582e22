SIGNOFF_CONFIG := signoff/gyrat.toml

.PHONY: all build dac test signoff table clean

all: build
	signoff sim $(SIGNOFF_CONFIG) system --corner tt --samples 0

include rtl/seq.mk
include layout/layout.mk

build: seq-synth seq-cosim dac layout

# The committed DAC netlist is generated; signoff compares it with this fresh copy.
dac: build/dac/gyrat_dac.spice

build/dac/gyrat_dac.spice: tools/make_dac.py
	mkdir -p build/dac
	python3 tools/make_dac.py $@

test: build
	python3 -m pytest -q tests
	$(MAKE) seq-test

signoff: build
	signoff run $(SIGNOFF_CONFIG)

table:
	python3 tools/loop_table.py --notes doc/design_notes.md

clean:
	rm -rf build
