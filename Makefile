# ==============================================================================
# Makefile -- build, main run and tests of the Nevtal oscillator
# ==============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/nevtal_cal.sv
export PYTHONPATH := $(CURDIR)

.PHONY: all rtl sim plots test pytest rtl-test signoff clean

all: rtl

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
# Main job: the whole circuit and the search at the typical corner
# ------------------------------------------------------------------------------
sim: rtl
	signoff sim signoff/nevtal.toml system --corner tt --out build/sim/system
	signoff sim signoff/nevtal.toml calibrated --corner tt --samples 0 \
	  --out build/sim/calibrated

# Datasheet curves (needs matplotlib), from the run folders of sim
plots: sim
	$(PYTHON) doc/plots.py build/sim/system/spec/system/tt \
	  build/sim/calibrated/spec/calibrated/tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
