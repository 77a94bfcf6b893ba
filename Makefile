# ==============================================================================
# Makefile -- build, main run and tests of the Nevtal oscillator
# ==============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/nevtal_cal.sv
LAYOUTS  := xo_core idac clkbuf
KLAYOUT  := env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
comma    := ,
space    := $(empty) $(empty)
export PYTHONPATH := $(CURDIR)

.PHONY: all rtl layout sim mismatch-corners crossings plots layout-plots test pytest \
        rtl-test signoff clean

all: rtl layout

# ------------------------------------------------------------------------------
# Logic for d_cosim and its Icarus testbench
# ------------------------------------------------------------------------------
rtl: build/rtl/nevtal_cal.vvp build/rtl/tb_nevtal_cal.vvp

build/rtl/nevtal_cal.vvp: rtl/nevtal_cal_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/tb_nevtal_cal.vvp: rtl/tb_nevtal_cal.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

rtl-test: build/rtl/tb_nevtal_cal.vvp
	vvp -n $<

# ------------------------------------------------------------------------------
# Drawn blocks, one KLayout script each
# ------------------------------------------------------------------------------
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p $(@D)
	$(KLAYOUT) -r $<

# ------------------------------------------------------------------------------
# Main job: the whole circuit and the search at the typical corner
# ------------------------------------------------------------------------------
sim: rtl
	signoff sim signoff/nevtal.toml system --corner tt --out build/sim/system
	signoff sim signoff/nevtal.toml calibrated --corner tt --samples 0 \
	  --out build/sim/calibrated

# ------------------------------------------------------------------------------
# Recorded runs, too long for CI
# ------------------------------------------------------------------------------
JOBS             ?= 4
MISMATCH_CORNERS := ss_cold ff_cold
CROSSINGS        := ss_cold ff_hot_low ss_bcs_hot ff_wcs_cold
SHORT_BENCHES    := negres detector bufloop startup duty calibrated

# Every run goes ahead after a miss, and the target fails at the end.
mismatch-corners: rtl layout
	@status=0; for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/nevtal.toml calibrated -j $(JOBS) --corner $$corner --samples 8 \
	    --out build/mismatch/calibrated_$$corner || status=1; \
	  signoff sim signoff/nevtal.toml duty -j $(JOBS) --corner $$corner --samples 10 \
	    --at xout_pp=0.5 --out build/mismatch/duty_$$corner || status=1; \
	done; exit $$status

crossings: rtl layout
	@status=0; for bench in $(SHORT_BENCHES); do \
	  signoff sim bench/crossings.toml $$bench -j $(JOBS) --samples 0 \
	    --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    --out build/crossings/$$bench || status=1; \
	done; exit $$status

# Datasheet curves (needs matplotlib), from the run folders of sim
plots: sim
	$(PYTHON) doc/plots.py build/sim/system/spec/system/tt \
	  build/sim/calibrated/spec/calibrated/tt

# Datasheet pictures of the drawn blocks, with KLayout's Python module
layout-plots: layout
	$(PYTHON) doc/layout_plots.py $(LAYOUTS:%=build/layout/%.gds)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
