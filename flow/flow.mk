# ============================================================================
# flow.mk   lt_sar through the stock ORFS flow on sky130hd
# ============================================================================
# Included by rtl/Makefile.inc. The flow runs once per change of its
# sources, and the flow bench and the timing figures reuse its results.

FLOW_OUT     := build/flow
FLOW_WORK    := $(FLOW_OUT)/work
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/lt_sar/base
FLOW_CORES   ?= 1
FLOW_SOURCES := rtl/lt_sar.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl

FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
FLOW_SPEF    := $(FLOW_RESULTS)/6_final.spef
FLOW_DONE    := $(FLOW_OUT)/lt_sar.done
FLOW_SLACK   := $(FLOW_OUT)/lt_sar_slack.txt

.PHONY: flow flow-figures flow-png flow-clean
flow: $(FLOW_SLACK)

# The old work folder goes first, so no stale stage survives a change. One
# thread gave the same routed block as two for 60 % of the CPU time.
$(FLOW_DONE): $(FLOW_SOURCES)
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME holds no ORFS"; exit 1; }
	rm -rf $(FLOW_WORK) $@
	@mkdir -p $(FLOW_WORK)
	( ulimit -t 1800; $(MAKE) -C $(FLOW_HOME) --no-print-directory \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk LT_ROOT=$(CURDIR) \
	    WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish ) \
	    > $(FLOW_OUT)/flow.log 2>&1 || { tail -40 $(FLOW_OUT)/flow.log; exit 1; }
	@test -s $(FLOW_NETLIST) && test -s $(FLOW_SPEF) || { echo "the flow made no routed netlist or SPEF"; exit 1; }
	touch $@

$(FLOW_SLACK): $(FLOW_DONE) flow/lt_sar_slack.tcl
	rm -f $@
	sta -no_splash -exit flow/lt_sar_slack.tcl > $(FLOW_OUT)/lt_sar_slack.log 2>&1 \
	    || { tail -20 $(FLOW_OUT)/lt_sar_slack.log; exit 1; }
	@test -s $@ || { echo "OpenSTA made no $@"; exit 1; }

# Figures of the flow bench
flow-figures: $(FLOW_SLACK)
	@python3 flow/flow_figures.py

flow-clean:
	rm -rf $(FLOW_OUT)

# The committed plot is remade only on request
flow-png: $(FLOW_DONE)
	$(if $(PYTHON_EXE),$(PYTHON_EXE),python3) flow/lt_sar_png.py doc/lt_sar_routed.png $(FLOW_RESULTS)/6_final.gds
