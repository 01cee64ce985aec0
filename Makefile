# ============================================================================
# Makefile   lizard-tick build, tests and main record
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lizard-tick.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

# KLayout's Python module: the machine's own interpreter where PYTHON_EXE is
# set, else python3 with the packages of requirements.txt
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all test sine64 cdac layout layout-png clean

all: rtl cdac layout

include rtl/Makefile.inc

# ---------------------------------------------------------------------------
# Generated array netlist
# ---------------------------------------------------------------------------
# The committed lt_cdac.sp must equal what its script types out.
cdac: | build
	$(PYTHON) spice/lt_cdac_gen.py build/lt_cdac.sp
	cmp build/lt_cdac.sp spice/lt_cdac.sp

build:
	mkdir -p build

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
LAYOUT_GDS := build/gds/lt_comparator.gds build/gds/lt_valid.gds build/gds/lt_delay.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/lt_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/lt_core.py build/gds

# The committed plot is remade only on request.
layout-png: layout
	$(KLAYOUT_PYTHON) layout/lt_core_png.py doc/lt_core_layout.png $(LAYOUT_GDS)

# ---------------------------------------------------------------------------
# Tests: measurement and controller cases, then every sign-off configuration
# ---------------------------------------------------------------------------
# Every configuration runs even after one has failed, and the target fails
# if any did.
test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	@failed=""; \
	for config in $(CONFIGS); do \
	    echo "$(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

# ---------------------------------------------------------------------------
# Main record: the 64-sample sine at typical, with its spectrum
# ---------------------------------------------------------------------------
sine64: all
	$(SIGNOFF) sim $(CONFIG) sine64 --corner tt --out build/sine64
	cp build/sine64/spec/sine64/tt/sine64_spectrum.png doc/sine64_spectrum.png

clean:
	rm -rf build
