# ============================================================================
# Makefile.inc   controller build: d_cosim model, flow, timing
# ============================================================================
# Included by the top Makefile and runnable alone from the project root:
#   make -f rtl/Makefile.inc rtl

RTL_OUT     := build/rtl
RTL_SOURCES := rtl/lt_sar.sv
RTL_CORNERS := 0 1 2 3

RTL_COSIM   := $(RTL_OUT)/lt_sar_cosim.so
RTL_TIMING  := $(RTL_OUT)/lt_sar_timing.sp
RTL_OUTPUTS := $(RTL_COSIM) $(RTL_TIMING)

.PHONY: rtl rtl-clean
rtl: $(RTL_OUTPUTS) flow

include flow/flow.mk

# ----------------------------------------------------------------------------
# d_cosim model
# ----------------------------------------------------------------------------
# vlnggen takes only *.v names and names the library after the first one.
# It refuses to run beside an inputs.h, so the old object folder is removed.
$(RTL_COSIM): rtl/lt_sar_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(RTL_OUT)
	rm -rf $@ $(RTL_OUT)/lt_sar_cosim_obj_dir $(RTL_OUT)/inputs.h
	ln -sf ../../rtl/lt_sar_cosim.sv $(RTL_OUT)/lt_sar_cosim.v
	ln -sf ../../rtl/lt_sar.sv $(RTL_OUT)/lt_sar.v
	cd $(RTL_OUT) && ngspice -b vlnggen lt_sar_cosim.v lt_sar.v > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 $(RTL_OUT)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# ----------------------------------------------------------------------------
# Timing of the routed block at the four Liberty corners
# ----------------------------------------------------------------------------
$(RTL_OUT)/sta_%.param: $(FLOW_DONE) rtl/lt_sar_sta.tcl
	@mkdir -p $(RTL_OUT)
	rm -f $@ $(RTL_OUT)/sta_$*.rpt
	SAR_CORNER=$* sta -no_splash -exit rtl/lt_sar_sta.tcl > $(RTL_OUT)/sta_$*.log 2>&1 \
	    || { tail -20 $(RTL_OUT)/sta_$*.log; exit 1; }
	@if grep -q -E '^(Error|Warning)' $(RTL_OUT)/sta_$*.log; then \
	    cat $(RTL_OUT)/sta_$*.log; rm -f $@; exit 1; fi
	@test -s $@ && test -s $(RTL_OUT)/sta_$*.rpt || { echo "OpenSTA made no $@"; exit 1; }

$(RTL_TIMING): $(foreach corner,$(RTL_CORNERS),$(RTL_OUT)/sta_$(corner).param) rtl/lt_sar_timing.tcl
	rm -f $@
	tclsh rtl/lt_sar_timing.tcl

rtl-clean:
	rm -rf $(RTL_OUT)
