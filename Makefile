# Recording and stimulation channel: build, main simulation and checks

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl rtl-test setup sim plots check unit signoff layout wake-long crossings clean

all: rtl

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/seq_tb.vvp: rtl/seq.sv tests/rtl/seq_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# sequencer testbench in Icarus, and a lint in Verilator
rtl-test: $(BUILD)/rtl/seq_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/seq_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/seq_tb.log
	verilator --lint-only -Wall rtl/seq.sv

# seq testbench at typical, and its plot
sim: setup rtl layout
	signoff sim signoff/channel.toml seq --corner tt --samples 0
	$(PYTHON) doc/plot_seq.py $(BUILD)/signoff/channel.sim.seq/spec/seq/tt/wave.txt doc/plots/seq_tt.png

# datasheet curves at tt, one run folder per testbench (about 12 minutes)
CURVES := ac noise psrr wake recovery
plots: setup rtl layout
	for bench in $(CURVES); do signoff sim signoff/channel.toml $$bench --corner tt --samples 0 -j 1 --out $(BUILD)/plots/$$bench; done
	$(PYTHON) doc/plot_curves.py $(BUILD)/plots doc/plots

# wake-up with vx at the VDD rail and 20 ms in OFF, at each corner (about 3 minutes each)
wake-long: setup rtl layout
	for corner in tt slow fast; do signoff sim benches/long.toml wake_long --corner $$corner --samples 0 --out $(BUILD)/long/$$corner; done

# each block's shortest testbench at the crossings of the ranges that the corners leave out, all in one
# call so that signoff spreads the runs over the cores
CROSSINGS := ss_hot,ff_cold_low,ff_wcs,ss_bcs,ss_shift
CROSSING_BENCHES := ac noise psrr stab stim startup supply wake recovery clock_stop
crossings: setup rtl layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings

# preamplifier core layout, with its picture for the docs
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/preamp.py

unit: setup rtl-test
	$(PYTHON) -m unittest discover -s tests -v

signoff: setup rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: unit signoff

clean:
	rm -rf $(BUILD)
