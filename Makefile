# regal-echo build, benches and tests

CONFIG  := signoff/regal_echo.toml
BUILD   := build
PYTHON  ?= python3
CORNER  ?= tt
BENCH   ?= detect

VVP     := $(BUILD)/detect_top.vvp
RTL     := rtl/detect_top.sv rtl/sequencer.sv

.PHONY: all detect bench test signoff plots clean

all: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL)

# detection at typical: verdict and margins
detect: $(VVP)
	signoff sim $(CONFIG) detect --corner tt --samples 0

# one bench at one corner, e.g. make bench BENCH=vga_gain CORNER=ss_hot
bench: $(VVP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: $(VVP)
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

signoff: $(VVP)
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py build/signoff/regal_echo/spec doc/img
