# Control logic benches outside signoff

LOGIC_DIR := $(BUILD)/logic
FLOW_DIR  := $(BUILD)/flow

.PHONY: logic-smoke flow

# run the testbench and the reset test on the RTL and the netlist
logic-smoke: $(SYNTH_DIR)/notch_ctrl.v
	@rm -rf $(LOGIC_DIR) && mkdir -p $(LOGIC_DIR)
	SIGNOFF_DIR=$(CURDIR)/$(LOGIC_DIR) tclsh benches/logic.tcl

# place, route and time notch_ctrl in the stock OpenROAD flow
flow:
	@rm -rf $(FLOW_DIR) && mkdir -p $(FLOW_DIR)
	SIGNOFF_DIR=$(CURDIR)/$(FLOW_DIR) tclsh benches/flow.tcl
