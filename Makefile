CORNER ?= tt
CONFIG := signoff/nelta.toml
BENCHES := th comparator clkgen trim startup ladder ramp sine
PYTHON ?= python3

.PHONY: all setup test rtl core check-core convert signoff late-slice $(addprefix bench-,$(BENCHES))

all: rtl core

# SET-UP
setup:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

# LOGIC
rtl: build/rtl/nelta_encoder.vvp

build/rtl/nelta_encoder.vvp: rtl/nelta_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s nelta_encoder $<

# NETLISTS
core: spice/nelta_core.spice

spice/nelta_core.spice: scripts/make_core.py
	$(PYTHON) scripts/make_core.py $@

check-core:
	mkdir -p build
	$(PYTHON) scripts/make_core.py build/nelta_core.spice
	cmp build/nelta_core.spice spice/nelta_core.spice

# TESTS
test: setup rtl check-core
	$(PYTHON) -m pytest -q tests

# BENCHES, ONE CORNER
$(addprefix bench-,$(BENCHES)): bench-%: setup rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

convert: setup rtl
	signoff sim $(CONFIG) sine --corner tt
	cat build/signoff/nelta.sim.sine/spec/sine/tt/codes.txt

# SIGN-OFF
signoff: setup rtl
	signoff run $(CONFIG)

# ENCODER CHECKS
build/rtl/encoder_late_slice.vvp: rtl/nelta_encoder.sv benches/encoder_late_slice_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s encoder_late_slice_tb $^

late-slice: build/rtl/encoder_late_slice.vvp
	vvp -n $<
