# Cuylo

CORNER ?= tt
CONFIG := signoff/cuylo.toml
PYTHON ?= python3

.PHONY: all setup loop model bench test lint signoff pending stand-in-loop clean

all: test

# Python packages of the benches, model and tests
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Transistor loop at one corner, N = 16, integer mode
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Phase-domain model at one corner, from that corner's block benches
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Any one bench at one corner, for example make bench BENCH=vco CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

vco pump pfd bias lpf divider realign window vcobuf vmon drift logic:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Unit tests, the modulator bench and the RTL lint
test: lint
	$(PYTHON) -m pytest -q tests

# RTL lint and synthesis check
RTL_TOP ?= cuylo_logic
RTL_FILES = $(shell cat rtl/files.f)

lint:
	yosys -q -p "read_slang $(RTL_FILES); synth -top $(RTL_TOP); check -assert"
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_FILES)

# Whole sign-off run and the open items
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Closed loop on behavioural stand-ins (design runs only, never signed off)
stand-in-loop:
	signoff sim benches/stand_ins/stand_in.toml loop_stand_in --corner $(CORNER)

clean:
	rm -rf build
