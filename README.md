# Cuylo

Cuylo is an 800 MHz spread-spectrum fractional-N clock generator for the SKY130 process (sky130A, 1.8 V +-5 %, -40 to 125 C). It multiplies a 50 MHz reference to 600 to 900 MHz with a type-II charge-pump loop of about 1 MHz bandwidth, and carries a frequency-count lock detector that software can trust while spread is on. Every analog block is a hand-written SPICE subcircuit on the kit's own devices, the logic is SystemVerilog, and the model and benches are Python.

The loop calibrates itself. After a start write the logic searches the oscillator's 16 bands, trims the pump current against the measured oscillator gain, closes the loop from the force tap nearest the predicted tuning voltage, and then keeps vctrl near the middle of its window with a 7-bit fine-tune DAC while temperature and supply move. Lock needs both the reference and feedback counts to agree and the window detector to see no long detector pulse, over every window of the lock timer.

```
           +-----+ up/dn +------------+      +---------------+ vctrl +---------------------+    +--------+
ref_clk -->| PFD |------>| charge pump|----->| loop filter   |------>| ring VCO + band bank|--->| buffer |--> clk_out
           +-----+       | 3-bit trim |      | R1 C1 C2 R3 C3|       | + fine-tune DAC     |    +--------+
            ^  |         +------------+      | force switches|       +---------------------+         |
            |  +--> window detector -late-+  +---------------+--> vmon     ^ band[3:0], fine[6:0]   v
            |                             |          ^ force, hold,  | vlow,  |                   +---------+
            +-------------- fb ---------- | -------- | ------------- | vhigh  | ----------------- | divider |<-- n[4:0]
                                          v          |               v        |                   | 8 to 31 |
                              +-----------------------------------------------+               +---------+
                              | logic: registers, sequencer, band search, gain |                    ^
                              | trim, drift tracking, MASH 1-1-1, spread,      |--------------------+
                              | lock detector, reference watchdog              |
                              +-----------------------------------------------+
```

## Results

Each figure below names its source: the extracted oscillator, the schematic with estimated wire loads, or the model on block measurements. The oscillator is drawn and extracted (see Oscillator layout below), so every bench that holds it simulates its extraction, and the other blocks are still schematics with estimated wire loads. Unless a row says otherwise, the figures come from the sign-off runs of the continuous integration, `signoff run signoff/cuylo.toml` and `signoff run signoff/cuylo_vco.toml`, whose benches run each figure at tt (27 C, 1.8 V), ss (125 C, 1.71 V) and ff (-40 C, 1.89 V). You can rerun one of them with `signoff sim signoff/cuylo.toml BENCH --corner X`.

The table gives the rows of the specification and the project's own rows for drift and the oscillator's new ranges, copied from the sign-off runs of the continuous integration on 24 December 2026 (`.ci/run` on a clean clone of 9aab5c4 with an empty HOME, `signoff run signoff/cuylo.toml` ending SIGNOFF OPEN on the one listed row and `signoff run signoff/cuylo_vco.toml` ending SIGNOFF PASS). That run came after the cuts of processor time in doc/notes/ci-time-cuts.md. Against the CI run of 13a711a before them, every row reads the same to the three digits of the datasheet, except the flow's rows, because the logic is now placed at a density of 0.50 (setup slack 0.318 against 0.253 ns, hold slack 0.0994 against 0.150 ns, logic power 6.28 against 6.25 mW), and the drift monitor's leakage and kick, which moved in their third digit with its 40 ns step. "Run" names the bench. A blank cell is a corner that the row does not ask for. The stretch rows are relock_fast and jitter_fractional. Every block's own rows are in build/signoff/cuylo/spec/table.md after a sign-off run, and doc/datasheet.md gives every row.

| row | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| range_low (MHz) | 600 MHz at most | 331.8 | 267.0 | 419.9 | vco | extracted oscillator |
| range_high (MHz) | 900 MHz at least | 1325 | 1117 | 1553 | vco | extracted oscillator |
| band_overlap (%) | 5 % at least | 15.5 | 10.7 | 18.5 | vco | extracted oscillator |
| bandwidth_min (MHz) | 0.75 MHz at least | 1.01 | 0.951 | 0.899 | model | model on block measurements, extracted oscillator |
| bandwidth_max (MHz) | 1.35 MHz at most | 1.05 | 1.17 | 1.11 | model | model on block measurements, extracted oscillator |
| phase_margin (deg) | 55 deg at least | 61.6 | 58.5 | 61.7 | model | model on block measurements, extracted oscillator |
| cold_start (us) | 30 us at most | 22.0 | 21.9 | 20.6 | model | model with the logic |
| relock (us) | 6 us at most | 3.60 | 3.60 | 3.60 | model | model with the logic |
| relock_fast (us) | 3 us at most (stretch) | 3.60 | 3.60 | 3.60 | model | model with the logic |
| false_unlock | 0 | 0 | 0 | 0 | model | model with the logic |
| unlock_flag (us) | 3 us at most | 0.30 | 0.30 | 0.30 | model | model with the logic |
| jitter (ps rms) | 18 ps rms at most | 8.80 | 10.5 | 8.56 | noise | estimate from the extracted oscillator's and the schematics' noise |
| jitter_fractional (ps rms) | 50 ps rms at most (stretch) | 10.4 | 11.1 | 10.8 | noise | estimate from the extracted oscillator's and the schematics' noise |
| ref_spur (dBc) | -30 dBc at most, at ss |  | -100 |  | model | model with the extracted oscillator's gain |
| static_phase (ps) | 150 ps at most | 43.7 | 50.6 | 32.4 | loop, settling run | schematic blocks, extracted oscillator |
| static_phase_codes (ps) | 150 ps at most | 36.7 | 60.9 | 29.2 | pump | schematic |
| static_phase_mismatch (ps) | 150 ps at most, 10 samples at tt | 32.9 to 89.4 |  |  | pump | schematic |
| power (mW) | 16 mW at most, at tt | 4.48 |  |  | loop, transistor run | schematic blocks, extracted oscillator, analog only |
| logic_power (mW) | 16 mW at most, at tt | 6.28 |  |  | flow | routed logic, typical Liberty, input activity 0.1 |
| total_power_mw (goal) | 16 mW at most | 10.8 |  |  | loop and flow | power plus logic_power |
| lock_typical | 1 | 1 |  |  | loop, both runs | schematic blocks, extracted oscillator |
| lock | 1 | 1 | 1 | 1 | loop, both runs | schematic blocks, extracted oscillator |
| model_agreement (%) | 20 % at most | 10.2 | 6.78 | 11.9 | loop | model against schematic blocks and extracted oscillator |
| logic_bench | 0 failures | 0 |  |  | logic | logic on the model |
| logic_reset | 0 unknown outputs | 0 |  |  | logic (reset test) | logic |
| flow_setup (ns) | 0 ns at least, slow and fast corners, 5 % derate | 0.318 |  |  | flow | routed logic, extracted by OpenRCX |
| flow_hold (ns) | 0 ns at least, slow and fast corners, 5 % derate | 0.0994 |  |  | flow | routed logic, extracted by OpenRCX |
| flow_route | 0 | 0 |  |  | flow | routed logic |
| drift_vctrl_low (V) | 0.60 V at least | 0.691 | 0.836 | 0.780 | drift | schematic blocks, extracted oscillator |
| drift_vctrl_high (V) | 1.10 V at most | 0.989 | 0.890 | 0.882 | drift | schematic blocks, extracted oscillator |
| drift_bw_temperature_low (MHz) | 0.75 MHz at least | 0.767 | 0.950 | 0.880 | drift | model on schematic measurements, extracted oscillator |
| drift_bw_temperature_high (MHz) | 1.35 MHz at most | 1.02 | 1.03 | 1.28 | drift | model on schematic measurements, extracted oscillator |
| drift_pm_moved (deg) | 55 deg at least | 59.4 | 57.2 | 60.7 | drift | model on schematic measurements, extracted oscillator |
| vco_drift (%) | 10 % at most | 1.15 | 1.98 | 4.41 | vco | extracted oscillator |
| vco_pushing (% per 100 mV) | 1 % per 100 mV at most | 0.502 | 0.684 | 0.331 | vco | extracted oscillator |
| vco_fine_reach_down | 1.25 at least | 7.47 | 4.42 | 1.86 | vco | extracted oscillator |
| vco_fine_reach_up | 1.25 at least | 6.91 | 4.06 | 1.73 | vco | extracted oscillator |
| vco_span_min_hot_low (%) | 16 % at least, ff 125 C 1.71 V |  |  | 17.2 | vco_ends | extracted oscillator |
| vco_kvco_linearity_cold_high (%) | 6 % at most, ss -40 C 1.89 V |  | 8.32 |  | vco_slope | extracted oscillator |

vco_kvco_linearity_cold_high misses (8.32 % at ss, -40 C, 1.89 V) and signoff/pending lists it with its reason and its three attempts. The stretch row relock_fast misses at 3.60 us, because relock is now judged with spread on (design review R32). The model's figures at 600, 800 and 900 MHz take the pump code that the trim picks from its own counts at each corner. The reference spur uses the extracted oscillator's gain.

The loop bench uses the specification's two-run form, because the whole loop on transistors takes about 74 minutes a corner for 5 us. The settling run keeps the detector, pump, filter, bias, window detector and drift monitor on transistors, with the oscillator, buffer and divider as behavioural models fitted to tuning runs of the transistor oscillator at the same corner. Each tuning run holds settle high from the operating point, so the oscillator's filtered gates sit at their settled level, and the behavioural oscillator loads vtune with the transistor oscillator's input capacitance, measured by an AC run at the corner. It steps the reference by 2 ns and runs in chunks until the edge offset moves by less than 10 ps over the last microsecond. The transistor run has every block on transistors. It starts with the divider discharged (its power-up state) and realigned, with the reference shifted so that the loop starts in lock, then steps the reference by 1 ns and runs ten reference cycles. It runs with settle low, as in operation, and checks that every feedback period holds exactly 16 oscillator cycles and that the correction has the right sign and at least a quarter of the size that the linear model predicts (doc/notes/loop-start-in-lock.md). locked is 1 only when both runs pass. model_error_pct compares the linear phase-domain model with both runs, each trajectory with its own settled level removed, as the RMS of the difference over the RMS of the transistor trajectory (doc/notes/loop-model-agreement.md).

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench (`make noise CORNER=ss`) measures the trimmed loop at the corner, takes the oscillator's impulse sensitivity function from charge kicks in one transient and its noise currents from .noise at frozen points of the cycle, and adds the pump, filter, detector, divider and buffer through the loop's transfer of each (doc/notes/noise-estimate.md). Each pfet's noise current flows from the ring supply into the ring node, so its sensitivity comes from kicks between those two nodes, and every run keeps the oscillator's filters in circuit (settle low) with the filtered gates started at their running level.

## Quick start

On a fresh machine with the tools listed below, run the transistor loop at the typical corner:

    make setup loop CORNER=tt

and set up and pass the tests:

    make setup test

`make loop` finds the band that reaches 800 MHz at the corner, presets vctrl at the tuning voltage for 800 MHz and runs the loop bench in integer mode at N = 16, then prints lock, static phase error, power and the model agreement. It took 11 minutes at tt on 23 December, beside two other benches, with its settling run and its transistor runs side by side on two cores. On a clean checkout it first draws and extracts the oscillator (`make layout-extract`, a few minutes), because every bench that holds the oscillator simulates its extraction. `make model CORNER=ss` measures every block at the corner, times the oscillator's start-up after en and after a fine step and prints the start-up rows, and runs the phase-domain model on the measurements (6 minutes at tt on 23 December, on up to four cores). `make startup CORNER=ss` runs the same model bench, and `make noise CORNER=ss` runs the jitter estimate. `make drift CORNER=ss` runs the drift bench and `make logic` the logic bench. `make flow` takes the logic through the stock OpenROAD flow (about 10 minutes on two threads), `make bringup SCRIPT=relock_after_ref_loss` runs one bring-up script of the driver, and `make datasheet` writes doc/datasheet.md from the last sign-off run.

## Registers

The logic is programmed through an APB port clocked by ref_clk. Every access completes in one cycle with pready high. Addresses are word addresses on paddr[5:0] and every register is 16 bits wide. Addresses 0x08 to 0x3F read 0.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x0008 | [0] start (write 1, reads 0), [1] spread_en, [2] lol_clr (write 1, reads 0), [3] track_en, [4] clears write_refused (write 1, reads 0) |
| 0x01 | DIV_INT | RW, applied at start | 16 | [4:0] integer part of N, 12 to 18 |
| 0x02 | DIV_FRAC | RW, applied at start | 0 | [15:0] fraction of N in units of 2^-16 |
| 0x03 | SPREAD | RW, applied at start | 0 | [8:0] down-spread depth as a share of the divide word in units of 2^-16, 0 to 327 (0.5 %) |
| 0x04 | LOCK_CFG | RW, applied at start | 0x2420 | [7:0] window length in fb cycles, 8 to 255; [11:8] lock timer in windows, 1 to 15; [15:12] unlock timer in windows, 1 to 15 |
| 0x05 | WD_BOUND | RW | 1 | [1:0] window bound code (0 to 3 for 2.5, 5, 7.5 and 10 ns) |
| 0x06 | STATUS | RO | 0 | [0] lock, [1] lol, [2] busy, [3] band_fail, [4] gain_fail, [5] track_limit, [6] write_refused |
| 0x07 | CODES | RO | 0x2008 | [3:0] band, [6:4] cp_code, [13:7] fine |

Write DIV_INT, DIV_FRAC, SPREAD and LOCK_CFG, then write CTRL with start set. Start applies all four together, so you can write them in any order without disturbing a running loop. Start drops lock before any code changes and does not set lol. The sequencer then enables the bias and oscillator, raises settle (which bypasses the oscillator's bias filters) and sets fine to 64, waits 2.0 us, the oscillator's start-up at its slowest corner plus margin, and then drops settle and runs the band search and the gain trim, closes the loop and waits for lock. A second start during the wait restarts the whole wait. Spread and drift tracking start once lock is asserted. To retune, write the new divide word and set start again. A write to an unused or read-only address, or with a value out of range, is refused: it sets STATUS.write_refused and changes nothing else. While the reference is missing the bus does not run, and you see the loss of lock on the lol pin. doc/registers.md gives every status bit and refusal rule.

The pump current follows VDD while the oscillator's gain does not, so the loop gain moves when the supply moves after a calibration. The drift bench measures the loop at N = 16 after each move from its calibration point, with the pump code kept from the trim (linear model on the pump, filter and oscillator measured at both points, schematic). In the sign-off run of the drift bench (the same figures as its design runs with `signoff sim signoff/cuylo.toml drift --corner X`), a move across the whole temperature range at a fixed supply kept the bandwidth between 0.78 and 1.35 MHz at tt, ss and ff: the highest, 1.346 MHz, is at ff calibrated at 125 C and run at -40 C, just inside the 1.35 MHz limit. A 10 % supply move together with the temperature move reached 1.44 MHz. The margin stayed above 59 deg in every case. Set start again after the supply moves by more than 5 % from its value at the last calibration.

## Tools

The project needs these tools on the path: ngspice 45, Yosys with read_slang, Verilator, Icarus Verilog, Magic, Netgen, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, g++, GNU make and patch, Python 3.11 with the packages in requirements.txt (numpy, scipy, control, matplotlib, pytest, cocotb), a Python with KLayout's module (`$PYTHON_EXE`, or /opt/eda/bin/python3) for the layout script, and the sky130A PDK under `$PDK_ROOT`.

It also needs `signoff`, the sign-off command installed on the project's machines (`signoff help`). `signoff run signoff/cuylo.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/cuylo.limits.toml. `signoff run signoff/cuylo_vco.toml` checks the drawn oscillator (DRC, LVS, extraction, its layout fault) and holds its range rows on the extraction to signoff/cuylo_vco.limits.toml, from a deck that reads the two ends of each band's control window. Both need the extracted oscillator, which `make layout-extract` writes first. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN failed only on items listed in signoff/pending, which holds every row not met yet and every part of the specification not built yet, each with its reason. `make pending` prints it.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the analog top cuylo_analog.spice |
| driver | the bring-up driver in C, its board around the Verilated logic, the Python host and its scripts |
| flow | the logic's settings, constraints and report scripts for the stock OpenROAD flow, and the flow bench |
| layout | the oscillator's layout script (vco.py), its four sub-cells, the drawing primitives and the finger merge of its extraction |
| benches | ngspice decks and Python command benches: one or two a block, the loop, model, drift, noise and logic benches |
| benches/stand_ins | behavioural stand-ins used to close the loop before the transistor blocks existed; never in a sign-off run |
| rtl | the logic in SystemVerilog, listed in compile order in rtl/files.f |
| model | the phase-domain model: linear part, event-driven loop, trim, spur, noise, step response and agreement; model/params/tt.json is generated by the model bench |
| signoff | the sign-off configuration with one part file a bench group, the locked limits and the open items |
| tests | unit tests of the measurement code, the modulator's and the logic's cocotb benches, the reset test, test inputs in tests/cases |
| doc | the design review table, the register table, notes on the design and its failures, and plots with their scripts |

## Blocks

| block | file | contents |
|---|---|---|
| bias | circuits/bias.spice | beta-multiplier with start-up, V/R pump and window references from an OTA and res_high_po |
| pfd | circuits/pfd.spice | tri-state detector of two dynamic edge catchers and a delayed reset |
| cp | circuits/cp.spice | cascoded current-steering pump, 3-bit trim of 6.5 uA x 4^(k/7), dump node held by a unity-gain buffer, hold |
| lpf | circuits/lpf.spice | R1 27.6 kOhm, C1 53 pF, C2 1.5 pF, R3 20 kOhm, C3 0.26 pF drawn (about 0.7 pF with the oscillator's input), force switches on vctrl and C1 to a three-tap ladder |
| vco | circuits/vco.spice | three pseudo-differential stages fed through a cascoded header, a fixed share from a vgs/R reference through a 7-bit fine-tune DAC and a 2.4 kHz filter, a tuning share from an lvt converter, 4-bit MIM band bank on all six nodes, both filtered gates bypassed for 1.4 us after en and while settle is high |
| vcobuf | circuits/vcobuf.spice | AC-coupled differential-to-single-ended stage and inverter chain into 200 fF |
| div23 | circuits/div23.spice | TSPC 2/3 cell with mod in and out |
| divider | circuits/divider.spice | four 2/3 cells with extension, 8 to 31, ratio captured on the falling fb edge, realign |
| window | circuits/window.spice | late set when exactly one of up and dn is high past the bound, V/R current into a ramp capacitor against 0.6 VDD, held until late_clr |
| vmon | circuits/vmon.spice | two comparators on vctrl against 0.65 and 1.05 V (fractions of VDD) with VDD/180 of hysteresis, own 0.5 uA bias |

Each block's own rows are in its part file under signoff/parts, and its design and figures are in doc/notes (for example vco-design.md, vco-drift.md, vmon-design.md, crossings.md). The analog top, circuits/cuylo_analog.spice, joins the blocks and adds estimated wire loads between them.

## Oscillator layout

The oscillator is the one block drawn so far. layout/vco.py draws it with klayout.db from four sub-cells (the ring core with its band banks, the pfet headers and cascodes, the control cell with the resistors, and the fine DAC) and five MIM capacitors, wired on met3 and met4 with vss and vdd on met5. It is 288.6 x 259.4 um (74,863 um2, the area that signoff's LVS reports).

    make layout

draws build/layout/vco.gds and doc/plots/vco_layout.png, runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen) and the extraction through `signoff run signoff/cuylo_vco.toml --only drc,lvs,pex`, merges the extraction's parallel fingers (layout/merge_fingers.py), then reruns the oscillator bench on the schematic and on the extraction and the loop bench on the extraction at tt, and prints the extraction ratio and the area. It took 32 minutes on three cores on 22 December, beside a sign-off run. `make layout-extract` stops after the merge. The extracted ring runs at 0.52 to 0.87 of its schematic, depending on the band (doc/notes/vco-layout.md).

## Logic

The logic (rtl/cuylo_logic.sv) runs in two clock domains. The reference domain holds the register block, the sequencer with both calibrations and the drift tracking, the spread generator and the MASH 1-1-1. The feedback domain holds the lock detector and the reference watchdog, so lock, lol and hold keep working when the reference stops. doc/notes/logic-design.md gives the sequence, the crossings and the timing.

The logic bench (tests/logic, run by `make logic` or `python3 -m pytest tests/logic`) closes the logic's loops around the event-driven loop model (model/events.py) in Icarus through cocotb, with the parameters that the model bench measured at tt (model/params/tt.json). Its cases and results are in doc/notes/logic-bench-guide.md. The reset test (tests/reset) checks in Icarus that every output is known after reset.

The logic goes through the kit's stock OpenROAD flow on sky130hd (flow/, `make flow`). ref_clk is constrained at 50 MHz and fb at 210 MHz, the rate that band search at N = 8 reaches at ff. Each crossing between the two domains is bounded on the first stage of its synchroniser, and the routed logic is timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The flow bench prints the worst setup and hold slack, the violations left after routing and the power that the flow reports at tt (doc/notes/logic-flow.md).

## Bring-up driver

The bring-up driver (driver/cuylo.c) is the C code that software uses to bring the part up. It programs N, the fraction, the spread depth and the lock windows, writes start, polls STATUS, returns an error code for a refused write, and on loss of lock waits for lol, reports it and writes start again when lock does not return within the relock limit. It is built with g++ into build/driver/libcuylo_bringup.so together with the Verilated logic, and runs through ctypes against the loop model (driver/host.py).

    make bringup SCRIPT=relock_after_ref_loss

runs one script, and `make bringup` runs them all: cold_start, retune, bad_write, relock_after_ref_loss and relock_restart. Each prints its steps and times as it runs. doc/notes/bringup-driver.md gives the calls, the error codes and the times.

## Datasheet

doc/datasheet.md gives every row at tt, ss and ff with its run and source, the pins, the registers and the conditions for rerunning calibration. `make datasheet` writes it from the last sign-off runs (build/signoff/cuylo and build/signoff/cuylo_vco), and `make plots` redraws the plots in doc/plots from the same runs.

The spread generator subtracts a triangular offset at 32 kHz from the whole divide word before it is split into n and the MASH input. The MASH's output is registered and lags the fraction input by three reference edges. The mean offset equals frac / 2^16 exactly over 2^17 cycles. Over the first 2^16 cycles after reset an odd fraction reads one count high, and the modulator's bench keeps that case as an expected failure (doc/notes/mash-mean-window.md).

## Tests

`make test` lints and synthesises the RTL with Yosys and Verilator and runs every pytest test: the known-answer tests of the measurement and model code (edge timing, lock decision, loop bandwidth and margin, trim, spur, noise integration, model agreement, and each bench's post-processing), the modulator's and the logic's cocotb benches, the reset test, the flow's report reader, the datasheet generator, and every bring-up script on the driver library, which it builds with Verilator and g++. Each test that checks a bench against a deliberate test bug applies the patch in tests/cases to a copy. signoff/cuylo.toml lists three faults of its own, each a patch in tests/cases that signoff applies to a copy: the zero resistor's units drawn at half length must fail the drift bench's drift_bw_temperature_low_typical (the bandwidth of the linear model after trim), the window reference's mirror short of one diode unit must fail window_bound_default_min_typical, and the spread taken from the fraction alone must fail logic_bench (doc/notes/faults.md). Both circuit slips fail at every corner, so their rows are twins of drift_bw_temperature_low and window_bound_default_min held at tt alone, and a fault reruns one corner. signoff/cuylo_vco.toml lists the layout fault, a band switch's gate left off its band line, which must fail LVS. `.ci/run` installs the packages, runs `make test`, draws and extracts the oscillator (`make layout-extract`), runs `signoff run signoff/cuylo.toml` on eight cores and `signoff run signoff/cuylo_vco.toml` on one, side by side with the tests, writes the datasheet from their figures (`make datasheet`, which fails on a row with no figure that signoff/pending does not list), prints signoff/pending, and prints the processor time (user plus system, with every child) of the layout step, each sign-off run and the tests, and their total.
