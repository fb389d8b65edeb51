# Cuylo

CORNER ?= tt
CONFIG := signoff/cuylo.toml
PYTHON ?= python3

.PHONY: all setup loop model bench test lint signoff pending stand-in-loop clean \
	layout layout-gds layout-extract layout-check layout-runs layout-vco-schematic layout-vco-extracted layout-loop \
	bringup bringup-library flow startup noise \
	datasheet plots plot-tuning plot-lock plot-noise plot-layout noise-spectra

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

vco pump pfd bias lpf divider realign window vcobuf vmon drift logic noise:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The model bench runs the oscillator's start-up simulations and prints the start-up rows
startup:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Every bench that holds the oscillator simulates its extraction, so a clean
# checkout draws and extracts it first
EXTRACTED_VCO := build/extracted/vco_merged.spice

$(EXTRACTED_VCO): layout/*.py circuits/vco.spice
	$(MAKE) layout-extract

loop model bench vco vcobuf drift startup noise: | $(EXTRACTED_VCO)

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

# Oscillator layout: draw, check, extract, then rerun the oscillator and the
# loop at tt on the extracted oscillator
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VCO_CONFIG := signoff/cuylo_vco.toml
LAYOUT_RUNS := build/layout/runs

layout: layout-check
	$(MAKE) -j3 layout-runs
	$(PYTHON) benches/extraction_ratio.py $(LAYOUT_RUNS)/vco_schematic/spec/vco/tt/run.log \
	    $(LAYOUT_RUNS)/vco_extracted/spec/vco/tt/run.log
	@grep -h "^figures:" $(LAYOUT_RUNS)/check.log

layout-gds:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/vco.py build/layout/vco.gds
	$(LAYOUT_PYTHON) doc/plots/vco_layout.py build/layout/vco.gds

# Magic's extraction, then its parallel fingers merged for simulation
layout-extract: layout-gds
	signoff extract $(VCO_CONFIG) vco -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/vco.spice build/extracted/vco_merged.spice

layout-check: layout-extract
	mkdir -p $(LAYOUT_RUNS)
	signoff run $(VCO_CONFIG) --only drc,lvs,pex > $(LAYOUT_RUNS)/check.log; \
	    status=$$?; cat $(LAYOUT_RUNS)/check.log; exit $$status

layout-runs: layout-vco-schematic layout-vco-extracted layout-loop

# The whole tuning sweep is the main configuration's vco bench, since the drawn
# oscillator's own reads only the band ends
layout-vco-schematic:
	signoff sim $(CONFIG) vco --corner tt --schematic --out $(LAYOUT_RUNS)/vco_schematic > $(LAYOUT_RUNS)/vco_schematic.log

layout-vco-extracted:
	signoff sim $(CONFIG) vco --corner tt --out $(LAYOUT_RUNS)/vco_extracted > $(LAYOUT_RUNS)/vco_extracted.log

layout-loop:
	signoff sim $(CONFIG) loop --corner tt --out $(LAYOUT_RUNS)/loop > $(LAYOUT_RUNS)/loop.log

clean:
	rm -rf build

# Bring-up driver on the Verilated logic and the loop model
SCRIPT ?= all
DRIVER_BUILD := build/driver
DRIVER_VERILATED := $(DRIVER_BUILD)/verilated
DRIVER_LIBRARY := $(DRIVER_BUILD)/libcuylo_bringup.so
DRIVER_CXXFLAGS := -O2 -fPIC -std=c++17 -Wall -Wextra

bringup: $(DRIVER_LIBRARY)
	$(PYTHON) -m driver.bringup $(SCRIPT) --library $(DRIVER_LIBRARY)

bringup-library: $(DRIVER_LIBRARY)

# Verilate the logic and report the build time
$(DRIVER_VERILATED)/Vcuylo_logic__ALL.a: $(RTL_FILES) rtl/files.f
	rm -rf $(DRIVER_VERILATED)
	mkdir -p $(DRIVER_VERILATED)
	@start=$$(date +%s.%N); \
	verilator --cc --top-module cuylo_logic --Mdir $(DRIVER_VERILATED) -CFLAGS "-fPIC -O2" $(RTL_FILES) \
	    && $(MAKE) -s -C $(DRIVER_VERILATED) -j 2 -f Vcuylo_logic.mk libVcuylo_logic; \
	status=$$?; \
	seconds=$$(awk "BEGIN { printf \"%.1f\", $$(date +%s.%N) - $$start }"); \
	echo "verilator build took $$seconds s (status $$status)" | tee $(DRIVER_BUILD)/verilator_build.log; \
	exit $$status

$(DRIVER_LIBRARY): $(DRIVER_VERILATED)/Vcuylo_logic__ALL.a driver/board.cpp driver/board.h driver/cuylo.c driver/cuylo.h
	g++ $(DRIVER_CXXFLAGS) -shared -o $@ -Idriver -isystem $(DRIVER_VERILATED) \
	    -isystem $$(verilator --getenv VERILATOR_ROOT)/include \
	    driver/cuylo.c driver/board.cpp \
	    $(DRIVER_VERILATED)/Vcuylo_logic__ALL.a $(DRIVER_VERILATED)/libverilated.a -pthread

# Logic through the stock OpenROAD flow on sky130hd, then its own corner reports
FLOW_WORK ?= build/flow
FLOW_CORES ?= 2
FLOW_RESULTS = $(abspath $(FLOW_WORK))/results/sky130hd/cuylo_logic/base
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Report one corner from its own Liberty: $(call flow_report,CORNER,LIBERTY)
flow_report = FLOW_CORNER=$(1) FLOW_LIBERTY=$(LIBERTY_DIR)/sky130_fd_sc_hd__$(2).lib \
	FLOW_RESULTS=$(FLOW_RESULTS) FLOW_SDC=$(abspath flow/cuylo_logic.sdc) \
	openroad -no_init -exit -threads $(FLOW_CORES) flow/reports.tcl > $(FLOW_WORK)/corner_$(1).rpt

flow:
	rm -rf $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
	    WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) finish
	$(call flow_report,slow,ss_100C_1v60)
	$(call flow_report,fast,ff_n40C_1v95)
	$(call flow_report,typical,tt_025C_1v80)
	$(PYTHON) flow/reports.py $(FLOW_WORK)

# Datasheet and plots from the last sign-off run, by default this checkout's own;
# for example make datasheet plots SIGNOFF_BUILD=../other-clone/build/signoff
SIGNOFF_BUILD ?= build/signoff
DATASHEET_OPTIONS ?=
TUNING_LOG ?= $(SIGNOFF_BUILD)/cuylo/spec/vco/tt/run.log
TRAJECTORIES ?= $(SIGNOFF_BUILD)/cuylo/spec/loop/tt/trajectories.npz
MODEL_PARAMS ?= $(SIGNOFF_BUILD)/cuylo/spec/model/tt/params.json
SPECTRA ?= $(SIGNOFF_BUILD)/cuylo/spec/noise/tt/spectra.npz
COLDSTART_DIR := build/plots/logic

datasheet:
	$(PYTHON) doc/datasheet.py --run signoff/cuylo.toml=$(SIGNOFF_BUILD)/cuylo/spec/values.csv \
	    --run signoff/cuylo_vco.toml=$(SIGNOFF_BUILD)/cuylo_vco/spec/values.csv $(DATASHEET_OPTIONS)

plots: plot-tuning plot-lock plot-noise plot-layout

plot-tuning:
	$(PYTHON) doc/plots/tuning_curves.py $(TUNING_LOG)

# Cold start of the logic on the model with the sign-off run's typical parameters
plot-lock:
	$(PYTHON) doc/plots/coldstart_run.py --params $(MODEL_PARAMS) --dir $(COLDSTART_DIR)
	$(PYTHON) doc/plots/lock_transient.py $(COLDSTART_DIR)/results/coldstart_800.csv $(TRAJECTORIES)

plot-noise:
	$(PYTHON) doc/plots/phase_noise.py $(SPECTRA)

# Noise bench at tt, by default on the schematic oscillator, for
# make plot-noise SPECTRA=build/noise/spec/noise/tt/spectra.npz
NOISE_OPTIONS ?= --schematic
noise-spectra:
	signoff sim $(CONFIG) noise --corner tt $(NOISE_OPTIONS) --out build/noise

plot-layout: layout-gds
