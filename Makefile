# Cuylo

CORNER ?= tt
CONFIG := signoff/cuylo.toml
PYTHON ?= python3

.PHONY: all setup loop bench test lint signoff pending stand-in-loop clean

all: test

# Python packages of the benches, model and tests
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Transistor loop at one corner, N = 16, integer mode
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Any one bench at one corner, for example make bench BENCH=vco CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

vco pump pfd bias lpf divider realign window vcobuf:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Unit tests, the modulator bench and the RTL lint
test: lint
	$(PYTHON) -m pytest -q tests

lint:
	yosys -q -p "read_slang rtl/mash111.sv; synth -top mash111; check -assert"
	verilator --lint-only -Wall rtl/mash111.sv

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
