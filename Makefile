# jurat-lock build and check jobs

SHELL := /bin/bash
# The project's Python packages live in build/venv, made from requirements.txt
# by the first job that needs them; every job runs with that venv first on PATH.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/pll.toml

LEAF_CELLS := dco_cell band_bank phase_buffer dac_unary dac_binary bias_gen sa_flop tspc_div2 out_buffer ring_regulator
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all venv netlists rtl rtl-test measure-test test signoff loop loop-full stand-in-loop bench block-bench divider-sweep clean

all: venv netlists rtl

# Python packages (numpy, matplotlib, pytest) into build/venv
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Leaf netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# Controller compiled for Icarus
rtl: build/rtl/pll_ctrl.vvp

build/rtl/pll_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# Tests
rtl-test: venv rtl
	$(PYTHON) -m pytest -q tests/test_rtl.py

measure-test: venv
	$(PYTHON) -m pytest -q tests/test_measure.py

test: venv netlists rtl
	$(PYTHON) -m pytest -v tests
	signoff run $(CONFIG)

signoff: venv netlists rtl
	signoff run $(CONFIG)

# One sign-off bench at one corner (BENCH=loop CORNER=tt)
bench: venv netlists rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One block bench, a deck or a script, at one corner (BENCH=stage_delay CORNER=ss_hot)
block-bench: venv netlists rtl
	$(PYTHON) benches/run_block.py $(firstword $(wildcard benches/$(BENCH).sp benches/$(BENCH).py) benches/$(BENCH).sp) --corner $(CORNER)

# Closed loop at typical, with the lock-transient plot
loop: venv netlists rtl
	signoff sim $(CONFIG) loop --corner tt
	@mkdir -p doc/plots
	$(PYTHON) -m measure.plot build/signoff/pll.sim.loop/spec/loop/tt/settle/settle_errors.csv --out doc/plots/lock_transient_tt.png

# Loop on behavioural stand-ins, the first closure of the controller
stand-in-loop: venv rtl
	@mkdir -p build/stand_in
	iverilog -g2012 -o build/stand_in/behavioural -s behavioural_top $(RTL) \
	    $(addprefix benches/loop/,behavioural_top.sv sampler_stand_in.sv stand_in_core.sv settle_top.sv register_writer.sv dco_stand_in.sv reference_log.sv)
	cd build/stand_in && ngspice -b ../../benches/loop/stand_in_loop.sp > stand_in.log
	$(PYTHON) -m measure.loop build/stand_in/stand_in.dat --ref 'v(ref)' --dco 'v(phase2)' --vdd 1.8

# Whole transistor settling run (long; doc/notes/loop-run-time.md records how far it has been run)
loop-full: venv netlists rtl
	LOOP_FULL=1 $(PYTHON) benches/run_block.py benches/loop.py --corner $(CORNER)

# Counter clock sweep at one corner, up to 3 GHz (doc/notes/dividers.md has the results)
divider-sweep: venv netlists
	DIVIDER_SWEEP=1 $(PYTHON) benches/run_block.py benches/divider.py --corner $(CORNER)

clean:
	rm -rf build
