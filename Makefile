# regal-echo build, benches and tests

CONFIG  := signoff/regal_echo.toml
BUILD   := build
PYTHON  ?= python3
PYTHON_EXE ?= python3
CORNER  ?= tt
BENCH   ?= detect

VVP     := $(BUILD)/detect_top.vvp $(BUILD)/gain_change_top.vvp \
           $(BUILD)/powerup_top.vvp
RTL     := rtl/detect_top.sv rtl/sequencer.sv

.PHONY: all detect bench test signoff plots clean yield crossings layout layout-plot model-records blanking-off

all: $(VVP) layout

# gain request from code 6 to 7 after the 16th gate of a quiet first cycle,
# echoes in the second
$(BUILD)/gain_change_top.vvp: WRAPPER_PARAMS := -Pdetect_top.GAIN=6 -Pdetect_top.NEXT_GAIN=7 -Pdetect_top.GAIN_STEP_GATE=16 -Pdetect_top.ECHO_FIRST_GATE=32

# reset held through the 10 us supply ramp, a quiet first cycle, echoes in the second
$(BUILD)/powerup_top.vvp: WRAPPER_PARAMS := -Pdetect_top.RESET_LENGTH=10500000 -Pdetect_top.ECHO_FIRST_GATE=32

$(VVP): $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall $(WRAPPER_PARAMS) -o $@ $(RTL)

# detection at typical: verdict and margins
detect: $(VVP) layout
	signoff sim $(CONFIG) detect --corner tt --samples 0

# one bench at one corner, e.g. make bench BENCH=vga_gain CORNER=ss_hot
bench: $(VVP) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: $(VVP)
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) layout
	for config in signoff/regal_echo.toml signoff/crossings.toml signoff/int_core.toml; do signoff run $$config || exit 1; done

# detection yield on another mismatch draw at the slow corners
YIELD_SAMPLES ?= 30
YIELD_SEED    ?= 7
YIELD_JOBS    ?= 8
yield: $(VVP) layout
	signoff sim $(CONFIG) detect --corner ss_hot,ss_cold --samples $(YIELD_SAMPLES) \
		--seed $(YIELD_SEED) -j $(YIELD_JOBS) --out $(BUILD)/yield | tee $(BUILD)/yield.log

clean:
	rm -rf $(BUILD)

# the blanking bench with the plate switch held open, for the record of what
# the leakage does without blanking
blanking-off: $(VVP) layout
	signoff sim $(CONFIG) blanking --corner tt,ss_hot --samples 0 --at blank_on=0 \
		-j 2 --out $(BUILD)/blanking-off | tee $(BUILD)/blanking-off.log

# records on the real-number model: detection against echo amplitude with the
# sign-off's spreads, and the output against the number of windows, from the
# parameters and values.csv of the last sign-off run
RECORD_SPEC    ?= build/signoff/regal_echo/spec
RECORD_CORNERS ?= tt ss_hot
RECORD_SAMPLES ?= 20
model-records:
	@for corner in $(RECORD_CORNERS); do \
	  $(PYTHON) tools/model_records.py $(RECORD_SPEC) $$corner build/records $(RECORD_SAMPLES) $(JOBS) || exit 1; \
	done

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py build/signoff/regal_echo/spec doc/img build/records

# every bench once at each crossed corner, then the residual offset with
# 30 samples at the two slow crossings; tables in build/crossings/*/spec/table.md
CROSSINGS        := ff_cold ff_lowv ss_lowrc ff_highrc ss_highv sf_hot fs_hot
CROSSING_BENCHES := detect vga_gain vga_bw windows noise supply cmfb_loop \
                    servo_loop gmr_loop icm_loop vcmi_out startup comparator \
                    tie_release
JOBS             ?= 8

crossings: $(VVP) layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim signoff/sweep/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --samples 0 -j $(JOBS) --out build/crossings/$$corner > build/crossings-$$corner.log 2>&1; \
	  echo "== $$corner"; grep -E '^row ' build/crossings-$$corner.log; \
	done
	signoff sim signoff/sweep/crossings.toml offset --corner ss_lowrc,ff_lowv \
	  --samples 30 -j $(JOBS) --out build/crossings/offset | grep -E '^row '

# drawn core: the kit's device cells, then gm_int, cmfb, az_servo and int_core
GDS := $(BUILD)/gds/int_core.gds

layout: $(GDS)

$(GDS): layout/devices.tcl layout/int_core.py
	rm -rf $(BUILD)/gds/devices
	@mkdir -p $(BUILD)/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl > $(BUILD)/gds/devices.log 2>&1
	$(PYTHON_EXE) layout/int_core.py

# datasheet picture of the drawn core
layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/img/int_core.png
