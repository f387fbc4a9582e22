SIGNOFF_CONFIG := signoff/gyrat.toml

.PHONY: all build dac test model-test signoff table plots plots-model crossings clean

all: build
	signoff sim $(SIGNOFF_CONFIG) system --corner tt --samples 0

include rtl/seq.mk
include layout/layout.mk
include flow/flow.mk

build: seq-synth seq-cosim current-window dac layout

# The committed DAC netlist is generated; signoff compares it with this fresh copy.
dac: build/dac/gyrat_dac.spice

build/dac/gyrat_dac.spice: tools/make_dac.py
	mkdir -p build/dac
	python3 tools/make_dac.py $@

test: build
	python3 -m pytest -q tests
	$(MAKE) seq-test
	$(MAKE) logic-test
	$(MAKE) model-test

# The real-number model must elaborate in Icarus on its own; tests/test_model_bench.py runs it.
model-test:
	mkdir -p build/model
	iverilog -g2012 -s gyrat_analog -o build/model/gyrat_analog.vvp model/gyrat_analog.sv

signoff: build
	signoff run $(SIGNOFF_CONFIG)

table:
	python3 tools/loop_table.py --notes doc/design_notes.md

# DATASHEET PLOTS
# Both need matplotlib. The first draws from the folders of a finished signoff run, the second
# from the sequencer RTL around the real-number model.
plots:
	python3 tools/plots.py --runs build/signoff/gyrat/spec

plots-model: benches/gradient_transfer.sv rtl/gyrat_seq.sv model/gyrat_analog.sv
	mkdir -p build/plots
	iverilog -g2012 -s gradient_transfer -o build/plots/gradient_transfer.vvp benches/gradient_transfer.sv \
	  rtl/gyrat_seq.sv model/gyrat_analog.sv
	vvp -n build/plots/gradient_transfer.vvp > build/plots/gradient_transfer.log
	grep -qx 'failures = 0' build/plots/gradient_transfer.log
	python3 tools/plots.py transfer --log build/plots/gradient_transfer.log

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# Two runs at a time, each in a folder of its own; every log is kept in build/crossings and a
# failed run fails the target.
CROSSING_CONFIG  := crossings/gyrat_crossings.toml
CROSSING_CORNERS := slow_cold_high fast_cold fast_hot_low slow_cold_fast_passives fast_hot_slow_passives \
                    slow_cold_shifter fast_hot_shifter
CROSSING_BENCHES := startup loop linearity supply comparator dac levels

crossings: build
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done \
	  | xargs -P 2 -L 1 sh -c 'signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1 \
	    || echo "crossings: $$0 at $$1 missed a row or failed"' | tee build/crossings/failed.txt
	grep -h "^row \|^[a-z]* [a-z_]*: " build/crossings/*.log | tee build/crossings/summary.txt
	test ! -s build/crossings/failed.txt

clean:
	rm -rf build
