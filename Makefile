CORNER ?= tt
CONFIG := signoff/nelta.toml
BENCHES := th comparator clkgen trim trim_diagnostics startup ladder ramp sine
PYTHON ?= python3

.PHONY: all setup test rtl core check-core convert signoff late-slice encoder-reset encoder-bubble encoder-checks encoder-flow encoder-png $(addprefix bench-,$(BENCHES))

all: rtl core

# SET-UP
setup:
	$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest matplotlib

# LOGIC
rtl: build/rtl/nelta_encoder.vvp

build/rtl/nelta_encoder.vvp: rtl/nelta_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s nelta_encoder $<

# NETLISTS
core: spice/nelta_core.spice benches/th_load.inc benches/ramp.sp

spice/nelta_core.spice: scripts/make_core.py
	$(PYTHON) scripts/make_core.py $@

benches/th_load.inc: scripts/make_th_load.py spice/nelta_slice_p.spice spice/nelta_slice_n.spice
	$(PYTHON) scripts/make_th_load.py $@

benches/ramp.sp: scripts/make_ramp.py nelta/stimulus.py
	$(PYTHON) scripts/make_ramp.py $@

check-core:
	mkdir -p build
	$(PYTHON) scripts/make_core.py build/nelta_core.spice
	cmp build/nelta_core.spice spice/nelta_core.spice
	$(PYTHON) scripts/make_th_load.py build/th_load.inc
	cmp build/th_load.inc benches/th_load.inc
	$(PYTHON) scripts/make_ramp.py build/ramp.sp
	cmp build/ramp.sp benches/ramp.sp

# TESTS
test: setup rtl check-core
	$(PYTHON) -m pytest -q tests

# BENCHES, ONE CORNER
$(addprefix bench-,$(BENCHES)): bench-%: setup rtl layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

convert: setup rtl layout
	signoff sim $(CONFIG) sine --corner tt
	cat build/signoff/nelta.sim.sine/spec/sine/tt/codes.txt

# TRIM WIRING
.PHONY: wiring

wiring: setup rtl layout
	signoff sim $(CONFIG) wiring --corner tt

# SIGN-OFF
signoff: setup rtl layout
	signoff run $(CONFIG)

# DATASHEET PLOTS
# From a finished sign-off's run folders, e.g. make plots OUT=build/signoff/nelta PNG=doc
OUT ?= build/signoff/nelta
PNG ?= build/plots
.PHONY: plots datasheet linearity-sweep

plots: setup
	$(PYTHON) scripts/datasheet_plots.py $(OUT) $(PNG)

# The datasheet's plots and table of rows from a CI run's outputs, e.g.
# make datasheet OUT=/path/to/clone/build/signoff/nelta RUN=abc1234
datasheet: setup
	test -n "$(RUN)" || { echo "give RUN, the commit of the CI run"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py $(OUT) doc
	$(PYTHON) scripts/datasheet_rows.py $(RUN) $(OUT)/spec/values.csv doc/datasheet.md

# LONG SWEEPS
# All 40 mismatch samples of a corner through the linearity bench and the model, 200 to 300
# core-minutes, too long for CI: make linearity-sweep CORNER=tt
CORNER ?= tt
linearity-sweep: setup rtl layout
	signoff sim $(CONFIG) linearity --corner $(CORNER) --samples 40 --out build/signoff/sweep_$(CORNER)

# ENCODER CHECKS
build/rtl/encoder_late_slice.vvp: rtl/nelta_encoder.sv benches/encoder_late_slice_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s encoder_late_slice_tb $^

late-slice: build/rtl/encoder_late_slice.vvp
	vvp -n $<

build/rtl/encoder_reset.vvp: rtl/nelta_encoder.sv benches/encoder_reset_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s encoder_reset_tb $^

encoder-reset: build/rtl/encoder_reset.vvp
	vvp -n $<

build/rtl/encoder_bubble.vvp: rtl/nelta_encoder.sv model/nelta_model.sv benches/encoder_bubble_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s encoder_bubble_tb $^

encoder-bubble: build/rtl/encoder_bubble.vvp benches/encoder_bubble.par
	vvp -n $< +parameters=benches/encoder_bubble.par

encoder-checks: encoder-reset encoder-bubble

# ENCODER FLOW
encoder-flow:
	$(PYTHON) scripts/encoder_flow.py

# Generates doc/encoder_layout.png from the routed encoder that encoder-flow leaves in build/flow.
encoder-png:
	$(PYTHON_EXE) layout/render.py build/flow/results/sky130hd/nelta_encoder/base/6_final.gds doc/encoder_layout.png --width 600 --no-labels

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	$(MAGIC) layout/nelta_slices.tcl </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	grep "^nelta_slice\|^warning" build/layout/magic.log

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/nelta_slice_p.gds doc/nelta_slice_p.png --width 260
	$(PYTHON_EXE) layout/render.py build/layout/nelta_slice_n.gds doc/nelta_slice_n.png --width 260
	$(PYTHON_EXE) layout/render.py build/layout/nelta_slice_array.gds doc/nelta_slice_array.png --width 1600 --no-labels
