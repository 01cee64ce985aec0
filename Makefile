# ============================================================================
# Makefile   lizard-tick build, tests and main record
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lizard-tick.toml

.PHONY: all test sine64 cdac clean

all: rtl cdac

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
# Tests: measurement and controller cases, then the sign-off
# ---------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(SIGNOFF) run $(CONFIG)

# ---------------------------------------------------------------------------
# Main record: the 64-sample sine at typical, with its spectrum
# ---------------------------------------------------------------------------
sine64: all
	$(SIGNOFF) sim $(CONFIG) sine64 --corner tt --out build/sine64
	cp build/sine64/spec/sine64/tt/sine64_spectrum.png doc/sine64_spectrum.png

clean:
	rm -rf build
