# Wake sequencer: RTL to gate-level netlist to SPICE subcircuit

PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys

SEQUENCER_DIR = $(BUILD)/sequencer
SEQUENCER_RTL = rtl/wake_sequencer.sv
SEQUENCER_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_NETLIST = $(SEQUENCER_DIR)/wake_sequencer.v
SEQUENCER_SPICE = $(SEQUENCER_DIR)/wake_sequencer.spice

.PHONY: sequencer
sequencer: $(SEQUENCER_SPICE)

# abc can hang when TMPDIR is long, so it is set to /tmp for yosys.
$(SEQUENCER_NETLIST): $(SEQUENCER_RTL) scripts/synth_sequencer.tcl $(SEQUENCER_LIBERTY)
	@mkdir -p $(@D)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) SEQUENCER_RTL=$(SEQUENCER_RTL) \
	SEQUENCER_LIBERTY=$(SEQUENCER_LIBERTY) SEQUENCER_NETLIST=$@ \
	$(YOSYS) -q -l $(SEQUENCER_DIR)/synth.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_SPICE): $(SEQUENCER_NETLIST) scripts/verilog_to_spice.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/verilog_to_spice.py $< -o $@
