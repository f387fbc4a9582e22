SIGNOFF_CONFIG := signoff/gyrat.toml

.PHONY: all build test signoff table clean

all: build
	signoff sim $(SIGNOFF_CONFIG) system --corner tt

include rtl/seq.mk

build: seq-synth seq-cosim

test: build
	python3 -m pytest -q tests
	$(MAKE) seq-test

signoff: build
	signoff run $(SIGNOFF_CONFIG)

table:
	python3 tools/loop_table.py

clean:
	rm -rf build
