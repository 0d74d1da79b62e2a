# ----------------------------------------------------------------------------
# Makefile    knitphase build, lane runs and tests
# ----------------------------------------------------------------------------

CORNER   ?= tt
OFFSET   ?= 3
WIRE     ?= 1
CONFIG   := signoff/knitphase.toml
CELLS    := $(wildcard cells/*.sch)
NETLIST  := $(patsubst cells/%.sch,build/cells/%.spice,$(CELLS))
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
TOOLS    := ngspice xschem signoff
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp/knitphase-home)

.DELETE_ON_ERROR:
.PHONY: all help build cells channel deps tools lane blocks test plots clean tables logic_sim logic train eye datasheet mux_reset mux_moves mux_wrap search duty_parked trim_offset trim clk_rx_seeds duty_det_seeds sampler_offset rtl reset

all: build

help:
	@echo "make lane CORNER=tt     build, then run the transistor lane at one corner (tt ss ss_cold ff ff_hot)"
	@echo "make blocks CORNER=ss   build, then run the block bench alone"
	@echo "make test               build, lint and synthesise the RTL, then run the tests"
	@echo "make rtl                Verilator lint and Yosys synthesis of the logic, with its cell and flop counts"
	@echo "make reset              Icarus reset test of the logic"
	@echo "make build              Python environment, cell netlists and the channel"
	@echo "make mux_reset CORNER= [CODE=]  tap_mux reset released at 20 phases of a period"
	@echo "make mux_moves CORNER=  tap_mux one-step moves, both wraps, clkdiv attached"
	@echo "make mux_wrap CORNER=   tap_mux forward wraps in 1 ps steps around the capturing edge"
	@echo "make search CORNER=     transistor trim searches beside the clock-path model's pick"
	@echo "make duty_parked CORNER=         the searches with the data polarity select parked at position 12"
	@echo "make trim_offset CORNER= OFFSET= the searches with the duty code forced OFFSET codes off its search"
	@echo "make trim CORNER= WIRE=1|2       delay line at all 64 trim codes with the lane's tap loads"
	@echo "make clk_rx_seeds CORNER=ss|ff   clk_rx duty trim code over 40 mismatch seeds"
	@echo "make duty_det_seeds CORNER= SPEED=full|half   duty_det flips in both chop phases, seeds 1 to 40"
	@echo "make sampler_offset CORNER=  sampler offset over seeds 1 to 40, and with the input pair alone"
	@echo "make tables CORNER=     the lane model's tables from the block decks at one corner"
	@echo "make plots              channel loss plot"
	@echo "make logic              the logic bench: the RTL under Verilator against the lane model, every case"
	@echo "make train CORNER=ss    one cold training on that corner's model tables, and doc/training_trace.png"
	@echo "make eye, datasheet     not built yet (signoff/pending)"

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

# Debian's own Python refuses a bare pip install, so the packages live in a venv
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "$$tool is not on PATH: knitphase needs ngspice 45, xschem and signoff"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: deps tools cells channel logic_sim

cells: $(NETLIST)

# xschem wants a writable ~/.xschem, even in a netlist-only run
build/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/sym/*.sym)
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' \
	    -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit $* (see build/cells/$*.log)"; exit 1; }

channel: deps
	$(PYTHON) -m knitphase.channel write

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

tables: build
	$(PYTHON) -m knitphase.lanemodel tables --corner $(CORNER)

blocks: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

plots: build
	$(PYTHON) -m knitphase.channel plot

# tap_mux transistor runs outside sign-off, results recorded in the README. The reset deck steps mux 15
# from 0 to 15 after each release, a backward wrap that an untrimmed line widens, so it runs at MOVE_CODE.
mux_reset: build
	$(if $(MOVE_CODE),,$(error no delay code for $(CORNER): give the line's T/2 code there as CODE=))
	$(PYTHON) -m knitphase.spice benches/dev/tap_mux_reset.sp --corner $(CORNER) --param code=$(MOVE_CODE)

# Positions move only after the trims have converged, so the moves run at the delay code that the
# clock-path model picked in the blocks bench at each corner.
MOVE_CODE_tt      := 36
MOVE_CODE_ss      := 18
MOVE_CODE_ss_cold := 25
MOVE_CODE_ff      := 49
MOVE_CODE_ff_hot  := 41

# A crossed corner has no entry, so its code comes from make trim there (CODE=, rounded)
MOVE_CODE = $(or $(CODE),$(MOVE_CODE_$(CORNER)))

mux_moves: build
	$(if $(MOVE_CODE),,$(error no delay code for $(CORNER): give the line's T/2 code there as CODE=))
	$(PYTHON) -m knitphase.spice benches/dev/tap_mux_moves.sp --corner $(CORNER) --param code=$(MOVE_CODE)

mux_wrap: build
	$(if $(MOVE_CODE),,$(error no delay code for $(CORNER): give the line's T/2 code there as CODE=))
	$(PYTHON) -m knitphase.muxwrap --corner $(CORNER) --code $(MOVE_CODE)

# transistor trim searches beside the model's pick, outside sign-off, results recorded in the README
search: build
	$(PYTHON) -m knitphase.clockmodel search --corner $(CORNER)

duty_parked: build
	$(PYTHON) -m knitphase.clockmodel search --corner $(CORNER) --param park=12

trim_offset: build
	$(PYTHON) -m knitphase.clockmodel search --corner $(CORNER) --param duty_offset=$(OFFSET)

# delay line trim outside sign-off, at wire_clk 1x or 2x; the deck works out every figure itself
WIRE_CLK_1 := 0.15f
WIRE_CLK_2 := 0.3f
TRIM_DIR   := build/dev/dl_trim.$(CORNER).wire$(WIRE)

trim: build
	$(if $(WIRE_CLK_$(WIRE)),,$(error WIRE must be 1 or 2))
	@mkdir -p $(TRIM_DIR)
	@echo "dl_trim at $(CORNER), wire_clk $(WIRE_CLK_$(WIRE))"
	@$(PYTHON) -m knitphase.spice benches/dev/dl_trim.sp --corner $(CORNER) --dir $(TRIM_DIR) \
	    --param wire_clk=$(WIRE_CLK_$(WIRE)) >$(TRIM_DIR)/figures.txt; status=$$?; \
	grep -E '^(trim_|failed)' $(TRIM_DIR)/figures.txt; echo "cpu_seconds = $$(cat $(TRIM_DIR)/dl_trim.cpu)"; exit $$status

# clk_rx over 40 mismatch seeds behind the clock lane, outside sign-off. Each seed is trimmed to the
# duty error that the nominal clk_rx shows at the nominal lane's duty code, which carries the
# systematic error: the model's flip code of t4 (model_flip_code_duty) from
# python -m knitphase.clockmodel characterise at the corner.
SEED_CODE_ss := 23.5
SEED_CODE_ff := 42.6
SEED_JOBS    ?= 2

clk_rx_seeds: build
	$(if $(SEED_CODE_$(CORNER)),,$(error CORNER must be ss or ff))
	$(PYTHON) -m knitphase.rxseeds --corner $(CORNER) --lane-code $(SEED_CODE_$(CORNER)) --jobs $(SEED_JOBS)

# duty_det over mismatch seeds 1 to 40 in both chop phases, outside sign-off, results recorded in the README
SPEED ?= full

duty_det_seeds: build
	$(PYTHON) -m knitphase.dutyseeds --corner $(CORNER) --speed $(SPEED) --jobs 3

# sampler offset over mismatch seeds 1 to 40 at one corner, the same runs as the blocks bench's
sampler_offset: build
	$(PYTHON) -m knitphase.samplerseeds offset --corner $(CORNER) --jobs 2

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

RTL      := $(sort $(wildcard rtl/*.sv))
RTL_TOP  := knitphase_top
RTL_DIR  := build/rtl

# Yosys maps a latch to a $_DLATCH_ cell, so any such cell after synth fails the run
rtl:
	@for tool in verilator yosys; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; done
	@mkdir -p $(RTL_DIR)
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL)
	yosys -q -l $(RTL_DIR)/yosys.txt -p "read_slang $(RTL) --top $(RTL_TOP); synth -top $(RTL_TOP); \
	    check -assert; select -assert-none t:\$$_DLATCH*; tee -o $(RTL_DIR)/stat.txt stat"
	@awk '/ cells$$/ {cells = $$1} /_DFF/ {flops += $$1} END {print "cells =", cells; print "flops =", flops}' $(RTL_DIR)/stat.txt

reset: build
	$(PYTHON) -m knitphase.resettest

# ----------------------------------------------------------------------------
# Logic under Verilator
# ----------------------------------------------------------------------------

LOGIC_SIM := build/logic/knitphase_top

logic_sim: $(LOGIC_SIM)

$(LOGIC_SIM): $(wildcard rtl/*.sv) knitphase/logic.py $(VENV)/installed
	$(PYTHON) -m knitphase.logic build

logic: logic_sim
	signoff sim $(CONFIG) logic

train: logic_sim
	$(PYTHON) -m knitphase.logicbench train --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Not built yet
# ----------------------------------------------------------------------------

eye datasheet:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1
