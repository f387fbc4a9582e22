# SEQUENCER THROUGH THE STOCK FLOW
FLOW_WORK    := $(abspath build/flow)
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/gyrat_seq/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/gyrat_seq/base
FLOW_CORES   ?= 2
FLOW_MAKE    := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
                  WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow-run

# The stock flow only follows its own files, so every run starts afresh to avoid results
# left over from an older SDC or configuration.
flow-run:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(FLOW_MAKE) finish > $(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; exit 1; }

flow: flow-run
	python3 tools/flow_figures.py --results $(FLOW_RESULTS) --reports $(FLOW_REPORTS) --cores $(FLOW_CORES)

# ROUTED NETLIST AS SPICE
# Written beside the synthesised netlist with the same subcircuit pins, for a bench that
# simulates the routed sequencer. Fill and decap cells carry no logic and are removed; the
# hold buffers and clock tree stay.
FLOW_ROUTED_V  := $(SEQ_BUILD)/gyrat_seq_routed.v
FLOW_ROUTED_SP := $(SEQ_BUILD)/gyrat_seq_routed.spice

FLOW_ROUTED_SCRIPT := \
  read_verilog -lib $(SEQ_STUBS_V); \
  read_verilog $(SEQ_BUILD)/gyrat_seq_routed_ordered.v; \
  hierarchy -top gyrat_seq; \
  delete t:sg13g2_fill_* t:sg13g2_decap_*; \
  rename -hide w:* i:* o:* %d; \
  rename -hide c:*; \
  rename -enumerate; \
  check -assert; \
  rename gyrat_seq gyrat_seq_routed; \
  setattr -mod -unset top gyrat_seq_routed; \
  write_verilog -noattr -noexpr $(FLOW_ROUTED_V); \
  write_spice -big_endian -neg VSS -pos VDD $(SEQ_BUILD)/gyrat_seq_routed_raw.spice

.PHONY: flow-netlist

flow-netlist: $(FLOW_ROUTED_SP)

$(FLOW_ROUTED_SP): $(FLOW_RESULTS)/6_final.v $(SEQ_GATES_V) $(SEQ_STUBS_V) tools/routed_netlist.py tools/spice_supply_pins.py
	python3 tools/routed_netlist.py $(FLOW_RESULTS)/6_final.v --like $(SEQ_GATES_V) --stubs $(SEQ_STUBS_V) \
	  $(SEQ_BUILD)/gyrat_seq_routed_ordered.v
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/routed.log -p '$(FLOW_ROUTED_SCRIPT)'
	python3 tools/spice_supply_pins.py --subckt gyrat_seq_routed --verilog $(FLOW_ROUTED_V) \
	  --cells $(SEQ_CELLS_SP) $(SEQ_BUILD)/gyrat_seq_routed_raw.spice $@
