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

.PHONY: all rtl model flow layout sim mismatch-corners crossings model-records startup-noise sim-model sim-duty plots \
        layout-plots test pytest rtl-test signoff clean

all: rtl model layout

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
# Verilog-A models, and the logic as a Verilator library for the model bench
# ------------------------------------------------------------------------------
MODELS := xo_core_model amp_window_model

model: $(MODELS:%=build/model/%.osdi) build/model/nevtal_cal_cosim.so

build/model/%.osdi: model/%.va
	mkdir -p $(@D)
	openvaf -o $@ $<

# vlnggen takes only files named .v, so the sources are copied under that name.
build/model/nevtal_cal_cosim.so: rtl/nevtal_cal_cosim.sv $(RTL)
	rm -rf build/model/vlnggen && mkdir -p build/model/vlnggen
	cp rtl/nevtal_cal_cosim.sv build/model/vlnggen/nevtal_cal_cosim.v
	cp $(RTL) build/model/vlnggen/nevtal_cal.v
	cd build/model/vlnggen && ngspice vlnggen nevtal_cal_cosim.v nevtal_cal.v
	test -f build/model/vlnggen/nevtal_cal_cosim.so
	cp build/model/vlnggen/nevtal_cal_cosim.so $@

# ------------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, with a picture of the routed block
# ------------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run.py
	$(PYTHON) doc/layout_plots.py --metals \
	  build/flow/results/ihp-sg13g2/nevtal_cal/base/6_final.gds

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
sim: rtl layout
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

MODEL_RECORDS := model_esr15 model_esr25 model_reset_held
MODEL_CORNERS := tt ss_cold

model-records: rtl model layout
	@status=0; for bench in $(MODEL_RECORDS); do \
	  signoff sim bench/records.toml $$bench -j $(JOBS) --samples 0 \
	    --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --out build/records/$$bench || status=1; \
	done; exit $$status

# Start-up from circuit noise on transistors at the typical corner, about two
# hours of one core
startup-noise: rtl layout
	signoff sim bench/records.toml startup_noise --corner tt \
	  --out build/startup_noise/run

# Datasheet curves (needs matplotlib), from sim, the model at tt and a duty
# sweep
PLOT_AMPLITUDES := 0.4,0.5,0.6,0.7,0.8,0.9,1.0

sim-model: rtl model layout
	signoff sim signoff/nevtal.toml model --corner tt --samples 0 \
	  --out build/sim/model

sim-duty: layout
	signoff sim signoff/nevtal.toml duty --corner tt --samples 0 \
	  --at xout_pp=$(PLOT_AMPLITUDES) --out build/plots/duty -j 2

plots: sim sim-model sim-duty
	$(PYTHON) doc/plots.py build/sim/system/spec/system/tt \
	  build/sim/calibrated/spec/calibrated/tt \
	  build/sim/model/spec/model/tt build/plots/duty

# Datasheet pictures of the drawn blocks, with KLayout's Python module
layout-plots: layout
	$(PYTHON) doc/layout_plots.py $(LAYOUTS:%=build/layout/%.gds)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl model layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
