# SEQUENCER BUILD
SEQ_BUILD     := build/seq
SEQ_CELLS     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY   := $(firstword $(wildcard $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib) \
                   $(wildcard $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_*.lib))
SEQ_CELLS_V   := $(SEQ_CELLS)/verilog/sg13g2_stdcell.v
SEQ_UDP_V     := $(SEQ_CELLS)/verilog/sg13g2_udp.v
SEQ_GATES_V   := $(SEQ_BUILD)/gyrat_seq_gates.v
SEQ_GATES_SP  := $(SEQ_BUILD)/gyrat_seq_gates.spice
SEQ_CELLS_SP  := $(SEQ_CELLS)/spice/sg13g2_stdcell.spice
SEQ_ICARUS_V  := $(SEQ_BUILD)/sg13g2_stdcell_icarus.v
SEQ_STUBS_V   := $(SEQ_BUILD)/sg13g2_stdcell_blackbox.v
SEQ_COSIM_SO  := $(SEQ_BUILD)/gyrat_seq_cosim.so
SEQ_VLNGGEN   := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

# The subcircuit gyrat_seq_gates keeps the port order of rtl/gyrat_seq.sv, buses MSB first
# (dac.8 ... dac.0), and ends in VDD VSS.
# Cells are declared from stubs of the kit's Verilog models, not from the Liberty file, because
# write_spice lists pins in the order of the declaration and the Liberty order (CLK D Q RESET_B)
# is not the order of the SPICE subcircuits (Q CLK D RESET_B).
SEQ_SYNTH_SCRIPT := \
  read_verilog -lib $(SEQ_STUBS_V); \
  read_slang rtl/gyrat_seq.sv; \
  synth -top gyrat_seq -flatten; \
  dfflegalize -cell $$_DFF_PN0_ 01; \
  dfflibmap -liberty $(SEQ_LIBERTY); \
  abc -liberty $(SEQ_LIBERTY); \
  opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  insbuf -buf sg13g2_buf_1 A X; \
  opt_clean -purge; \
  check -assert; \
  tee -o $(SEQ_BUILD)/synth_stat.txt stat -liberty $(SEQ_LIBERTY); \
  rename gyrat_seq gyrat_seq_gates; \
  setattr -mod -unset top gyrat_seq_gates; \
  rename -enumerate; \
  write_verilog -noattr -noexpr $(SEQ_GATES_V); \
  write_spice -big_endian -neg VSS -pos VDD $(SEQ_BUILD)/gyrat_seq_gates_raw.spice

.PHONY: seq-synth seq-cosim current-window seq-test

seq-synth: $(SEQ_GATES_V) $(SEQ_GATES_SP)

$(SEQ_STUBS_V): $(SEQ_CELLS_V)
	mkdir -p $(SEQ_BUILD)
	awk '/^module /{keep=1} keep && (/^module /||/^[ \t]*(input|output|inout)[ \t]/){print} \
	  /^endmodule/{if(keep)print; keep=0}' $< > $@

$(SEQ_GATES_V): rtl/gyrat_seq.sv rtl/seq.mk $(SEQ_STUBS_V)
	@test -n "$(SEQ_LIBERTY)" || { echo "no typical sg13g2_stdcell liberty under $(SEQ_CELLS)"; exit 1; }
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -p '$(SEQ_SYNTH_SCRIPT)'

$(SEQ_GATES_SP): $(SEQ_GATES_V) tools/spice_supply_pins.py
	python3 tools/spice_supply_pins.py --subckt gyrat_seq_gates --verilog $(SEQ_GATES_V) \
	  --cells $(SEQ_CELLS_SP) $(SEQ_BUILD)/gyrat_seq_gates_raw.spice $@

# Icarus stops on the kit's "ifnone" edge-sensitive specify paths, so they are removed in a copy.
# The paths carry zero delays, so the cell functions are unchanged.
$(SEQ_ICARUS_V): $(SEQ_CELLS_V)
	mkdir -p $(SEQ_BUILD)
	sed -e '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d}' $< > $@

# COSIMULATION
# libvvp cannot be started twice in one process, so Icarus serves one analysis only. The system
# testbench runs a second transient after reset and loads this Verilator build instead.
seq-cosim: $(SEQ_COSIM_SO)

# Verilator ignores specify blocks, so the delayed_* nets of the timing checks would stay
# undriven and no flip-flop would clock. They are tied to their pins in a copy of the cells.
# The library is installed by a rename, so that a running simulation keeps the one it mapped.
# ngspice passes options on to vlnggen only after "--", and vlnggen names the library after
# the first .v file, hence the copy of the wrapper.
$(SEQ_COSIM_SO): benches/gyrat_seq_cosim.sv $(SEQ_GATES_V) $(SEQ_ICARUS_V)
	@test -n "$(SEQ_VLNGGEN)" || { echo "ngspice's vlnggen script not found"; exit 1; }
	rm -rf $(SEQ_BUILD)/verilator
	mkdir -p $(SEQ_BUILD)/verilator
	sed 's/delayed_//g' $(SEQ_ICARUS_V) > $(SEQ_BUILD)/verilator/cells.v
	cp benches/gyrat_seq_cosim.sv $(SEQ_BUILD)/verilator/gyrat_seq_cosim.v
	printf '`verilator_config\nlint_off\nlint_off -rule SPECIFYIGN\n' > $(SEQ_BUILD)/verilator/waivers.vlt
	cd $(SEQ_BUILD)/verilator && ngspice -- $(SEQ_VLNGGEN) --timing waivers.vlt gyrat_seq_cosim.v \
	  $(abspath $(SEQ_GATES_V)) cells.v $(SEQ_UDP_V) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f $(SEQ_BUILD)/verilator/gyrat_seq_cosim.so || { tail -20 $(SEQ_BUILD)/verilator/vlnggen.log; exit 1; }
	cp $(SEQ_BUILD)/verilator/gyrat_seq_cosim.so $@.new && mv $@.new $@

# CURRENT BENCH STATE CAPTURE
# The current bench runs this Icarus build of the gate netlist with the decisions of its analog
# run, for the logic run's start state and the conversion's activity.
CURRENT_VVP := $(SEQ_BUILD)/current_window.vvp

current-window: $(CURRENT_VVP)

$(SEQ_BUILD)/seq_flops.svh: $(SEQ_GATES_V) $(SEQ_GATES_SP) tools/seq_state.py
	python3 tools/seq_state.py --verilog $(SEQ_GATES_V) --spice $(SEQ_GATES_SP) $@

$(SEQ_BUILD)/seq_nets.svh: $(SEQ_GATES_V) $(SEQ_GATES_SP) tools/seq_state.py
	python3 tools/seq_state.py --nets --verilog $(SEQ_GATES_V) --spice $(SEQ_GATES_SP) $@

$(CURRENT_VVP): benches/current_window.sv $(SEQ_BUILD)/seq_flops.svh $(SEQ_BUILD)/seq_nets.svh $(SEQ_ICARUS_V)
	iverilog -g2012 -I $(SEQ_BUILD) -s current_window -o $@ \
	  benches/current_window.sv $(SEQ_GATES_V) -l $(SEQ_ICARUS_V) -l $(SEQ_UDP_V)

# MODE TEST
# The same testbench runs on the RTL and on the synthesised netlist.
seq-test: $(SEQ_GATES_V) $(SEQ_ICARUS_V)
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -s seq_modes -o $(SEQ_BUILD)/seq_modes.vvp tests/seq_modes.sv rtl/gyrat_seq.sv
	vvp -n $(SEQ_BUILD)/seq_modes.vvp | tee $(SEQ_BUILD)/seq_modes.log
	grep -qx 'failures = 0' $(SEQ_BUILD)/seq_modes.log
	iverilog -g2012 -DGATES -s seq_modes -o $(SEQ_BUILD)/seq_modes_gates.vvp tests/seq_modes.sv \
	  $(SEQ_GATES_V) -l $(SEQ_ICARUS_V) -l $(SEQ_UDP_V)
	vvp -n $(SEQ_BUILD)/seq_modes_gates.vvp | tee $(SEQ_BUILD)/seq_modes_gates.log
	grep -qx 'failures = 0' $(SEQ_BUILD)/seq_modes_gates.log

# LOGIC BENCH AND RESET TEST
# Both run on the RTL and on the synthesised netlist. A run that does not compile, stops early or
# prints no figure fails the target; the figures themselves are judged by the sign-off.
LOGIC_BUILD := build/logic
LOGIC_MODEL ?= model/gyrat_analog.sv
LOGIC_GATES := $(SEQ_GATES_V) -l $(SEQ_ICARUS_V) -l $(SEQ_UDP_V)
LOGIC_RUNS  := bench_rtl bench_gates reset_rtl reset_gates

.PHONY: logic logic-test

logic: tests/logic_bench.sv tests/logic_reset.sv rtl/gyrat_seq.sv $(SEQ_GATES_V) $(SEQ_ICARUS_V)
	rm -rf $(LOGIC_BUILD)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s logic_bench -o $(LOGIC_BUILD)/bench_rtl.vvp tests/logic_bench.sv \
	  rtl/gyrat_seq.sv $(LOGIC_MODEL)
	iverilog -g2012 -DGATES -s logic_bench -o $(LOGIC_BUILD)/bench_gates.vvp tests/logic_bench.sv \
	  $(LOGIC_MODEL) $(LOGIC_GATES)
	iverilog -g2012 -s logic_reset -o $(LOGIC_BUILD)/reset_rtl.vvp tests/logic_reset.sv rtl/gyrat_seq.sv
	iverilog -g2012 -DGATES -s logic_reset -o $(LOGIC_BUILD)/reset_gates.vvp tests/logic_reset.sv \
	  $(LOGIC_GATES)
	for run in $(LOGIC_RUNS); do \
	  vvp -n $(LOGIC_BUILD)/$$run.vvp > $(LOGIC_BUILD)/$$run.log 2>&1 \
	    || { tail -5 $(LOGIC_BUILD)/$$run.log; echo "logic: $$run stopped"; exit 1; }; \
	done
	grep -h '^FAIL' $(addprefix $(LOGIC_BUILD)/,$(addsuffix .log,$(LOGIC_RUNS))) | head -40 || true
	for run in bench_rtl bench_gates; do grep -qx 'failures = [0-9][0-9]*' $(LOGIC_BUILD)/$$run.log \
	  || { echo "logic: $$run printed no failures"; exit 1; }; done
	for run in reset_rtl reset_gates; do grep -qx 'unknown_outputs = [0-9][0-9]*' $(LOGIC_BUILD)/$$run.log \
	  || { echo "logic: $$run printed no unknown_outputs"; exit 1; }; done
	for run in $(LOGIC_RUNS); do sed -n "s/^\([a-z_]*\) = \([0-9]*\)$$/\1_$${run#*_} = \2/p" \
	  $(LOGIC_BUILD)/$$run.log; done > $(LOGIC_BUILD)/figures.txt
	cat $(addprefix $(LOGIC_BUILD)/,$(addsuffix .log,$(LOGIC_RUNS))) | awk '/^failures = [0-9]+$$/ { failures += $$3 } \
	  /^unknown_outputs = [0-9]+$$/ { unknown += $$3 } \
	  END { print "failures = " failures; print "unknown_outputs = " unknown }' >> $(LOGIC_BUILD)/figures.txt
	cat $(LOGIC_BUILD)/figures.txt

# Fails unless every figure of the logic bench and the reset test is 0.
logic-test: logic
	grep -qx 'failures = 0' $(LOGIC_BUILD)/figures.txt
	grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/figures.txt
