# aboard-notch build and checks

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
export PDK := ihp-sg13g2

BUILD    := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := ota cmfb bias clkgen sw_vg tg_out carray1 carray2
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIG   := signoff/notch.toml

.PHONY: all netlists synth typ test check-generated clean

all: netlists synth

netlists: $(NETLISTS)

# netlist one leaf schematic as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

# whole filter at typical: fp, fz, Qp, Hp and the rest of the filter bench
typ: all
	signoff sim $(CONFIG) filter --corner tt --samples 0

# product-code tests, the logic smoke bench and the generated schematics
test: all
	tclsh tests/all.tcl
	$(MAKE) logic-smoke
	$(MAKE) check-generated

# the capacitor arrays must be what their generator writes from the table
check-generated:
	@mkdir -p $(BUILD)/generated
	tclsh scripts/carray.tcl 1 $(BUILD)/generated/carray1.sch
	tclsh scripts/carray.tcl 2 $(BUILD)/generated/carray2.sch
	cmp xschem/carray1.sch $(BUILD)/generated/carray1.sch
	cmp xschem/carray2.sch $(BUILD)/generated/carray2.sch

clean:
	rm -rf $(BUILD)

# control logic
SYNTH_DIR := $(BUILD)/synth
SMOKE_DIR := $(BUILD)/logic-smoke

.PHONY: logic-smoke

synth: $(SYNTH_DIR)/notch_ctrl.spice

# synthesise the control logic onto the kit's cells
$(SYNTH_DIR)/notch_ctrl.v: rtl/notch_ctrl.sv scripts/synth.tcl
	@mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/yosys.log -c scripts/synth.tcl

# turn the gate netlist into a subcircuit on the kit's transistor netlists
$(SYNTH_DIR)/notch_ctrl.spice: $(SYNTH_DIR)/notch_ctrl.v scripts/v2spice.tcl
	tclsh scripts/v2spice.tcl $< $@

# run the RTL testbench
logic-smoke: rtl/notch_ctrl.sv tests/notch_ctrl_tb.sv
	@mkdir -p $(SMOKE_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(SMOKE_DIR)/notch_ctrl_tb.vvp rtl/notch_ctrl.sv tests/notch_ctrl_tb.sv
	vvp -n $(SMOKE_DIR)/notch_ctrl_tb.vvp

# layout, crossings and rule checks
include $(wildcard mk/*.mk)
