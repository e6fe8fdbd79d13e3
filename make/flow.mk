# Wake sequencer through the stock OpenROAD flow, then to a SPICE subcircuit of the routed cells

FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
FLOW_JOBS ?= 3

FLOW_DIR = $(BUILD)/flow
FLOW_RESULTS = $(FLOW_DIR)/results
FLOW_REPORTS = $(FLOW_DIR)/reports
FLOW_LOGS = $(FLOW_DIR)/logs
FLOW_OBJECTS = $(FLOW_DIR)/objects
FLOW_INPUTS = flow/config.mk flow/constraint.sdc flow/post_cts.tcl rtl/wake_sequencer.sv
FLOW_DRC_DECK = $(FLOW_DIR)/sky130hd_one_thread.lydrc
FLOW_NETLIST = $(FLOW_RESULTS)/6_final.v
FLOW_FULL_NETLIST = $(FLOW_DIR)/wake_sequencer.v
FLOW_SPICE = $(FLOW_DIR)/wake_sequencer.spice

.PHONY: flow
flow: $(FLOW_SPICE)

# The platform's deck asks for four threads
$(FLOW_DRC_DECK): $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc
	@mkdir -p $(@D)
	sed 's/^threads([0-9]*)/threads(1)/' $< > $@
	grep -q '^threads(1)$$' $@

# Each run starts clean, because the stock flow keeps stale stages whose inputs it does not track.
$(FLOW_NETLIST): $(FLOW_INPUTS) $(FLOW_DRC_DECK)
	rm -rf $(FLOW_RESULTS) $(FLOW_REPORTS) $(FLOW_LOGS) $(FLOW_OBJECTS)
	@mkdir -p $(FLOW_LOGS)
	start=$$(date +%s) && \
	$(MAKE) -C $(FLOW_HOME) --no-print-directory DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(abspath $(FLOW_DIR)) RESULTS_DIR=$(abspath $(FLOW_RESULTS)) \
	  REPORTS_DIR=$(abspath $(FLOW_REPORTS)) LOG_DIR=$(abspath $(FLOW_LOGS)) \
	  OBJECTS_DIR=$(abspath $(FLOW_OBJECTS)) NUM_CORES=$(FLOW_JOBS) PDK_ROOT=$(PDK_ROOT) \
	  KLAYOUT_DRC_FILE=$(abspath $(FLOW_DRC_DECK)) finish drc > $(FLOW_DIR)/flow.log 2>&1 \
	  || { tail -30 $(FLOW_DIR)/flow.log; rm -f $@; exit 1; }; \
	echo "flow_seconds = $$(( $$(date +%s) - start ))" | tee $(FLOW_DIR)/flow_time.txt

$(FLOW_FULL_NETLIST): $(FLOW_NETLIST) flow/final_netlist.tcl
	rm -f $@
	RESULTS=$(FLOW_RESULTS) NETLIST=$@ $(OPENROAD) -exit -no_init flow/final_netlist.tcl \
	  > $(FLOW_DIR)/final_netlist.log 2>&1 || { cat $(FLOW_DIR)/final_netlist.log; rm -f $@; exit 1; }
	@grep '^clock gate:' $(FLOW_DIR)/final_netlist.log
	@test -s $@

# The routed netlist lists its ports by name, and the benches expect the RTL's order.
$(FLOW_SPICE): $(FLOW_FULL_NETLIST) scripts/verilog_to_spice.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/verilog_to_spice.py $< -o $@ --ports "clk pd row_rst gsel en rst clamp g4 g2 ready"
