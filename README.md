# Cuylo

Cuylo is an 800 MHz spread-spectrum fractional-N clock generator for the SKY130 process (sky130A, 1.8 V +-5 %, -40 to 125 C). It multiplies a 50 MHz reference to 600 to 900 MHz with a type-II charge-pump loop of about 1 MHz bandwidth, and carries a frequency-count lock detector that software can trust while spread is on. Every analog block is a hand-written SPICE subcircuit on the kit's own devices, the logic is SystemVerilog, and the model and benches are Python.

```
           +-----+ up/dn +------------+      +---------------+ vctrl +---------------------+    +--------+
ref_clk -->| PFD |------>| charge pump|----->| loop filter   |------>| ring VCO + band bank|--->| buffer |--> clk_out
           +-----+       | 3-bit trim |      | R1 C1 C2 R3 C3|       +---------------------+    +--------+
            ^  |         +------------+      | force switches|            ^ band[3:0]              |
            |  +--> window detector -late-+  +---------------+            |                        v
            |                             |          ^ force, hold,       |                   +---------+
            +-------------- fb ---------- | -------- | ------------------ | ----------------- | divider |<-- n[4:0]
                                          v          |                    |                   | 8 to 31 |
                              +-----------------------------------------------+               +---------+
                              | logic: registers, sequencer, band search, gain |                    ^
                              | trim, MASH 1-1-1, spread, lock detector        |--------------------+
                              +-----------------------------------------------+
```

## Results

Every figure below is from the schematic with estimated wire loads; nothing is drawn or extracted yet, and the phase-domain model is not built yet. "Run" names the bench as `signoff sim signoff/cuylo.toml BENCH --corner X` runs it, each at tt, ss and ff. The loop figures come from the loop bench in its two-run form (see below): the settling run has the oscillator, buffer and divider as behavioural models fitted at the corner, the transistor run has every block on transistors.

| row of the specification | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| lock_typical, lock (locked) | 1 | 1 | 1 | none | loop, both runs | met at tt and ss on the schematic; pending at ff, where the transistor run finds no operating point (doc/notes/loop-ff-operating-point.md) |
| static_phase (spe_ps) | 150 ps | 23.0 | 22.6 | none | loop, settling run | met at tt and ss on the schematic; pending at ff with lock |
| power (power_mw, analog) | 16 mW | 3.96 | | | loop, transistor run at 800 MHz | met on the schematic; the logic's share is pending |
| static_phase_codes (pump spe_max_ps) | 150 ps | 39.2 | 58.3 | 33.9 | pump | met on the schematic |
| static_phase_mismatch, 10 samples at tt | 150 ps | 30.1 to 63.4 | | | pump | met on the schematic |
| range_low (vco fmin_mhz) | 600 MHz at most | 393 | 299 | 544 | vco | met on the schematic; the row asks for the extracted oscillator |
| range_high (vco fmax_mhz) | 900 MHz at least | 1480 | 1210 | 1850 | vco | met on the schematic; the row asks for the extracted oscillator |
| band_overlap (vco overlap_min_pct) | 5 % at least | 12.2 | 9.6 | 11.3 | vco | met on the schematic; the row asks for the extracted oscillator |
| bandwidth, phase margin, cold start, relock, false unlock, unlock flag, jitter, reference spur, model agreement | | | | | model | pending: the phase-domain model is not built |
| logic bench, reset test, flow slack, routing, logic power | | | | | logic, flow | pending: only the MASH 1-1-1 is written |

The loop bench also prints a linear estimate of the loop from the drawn filter's AC transimpedance, the measured pump current and the fitted oscillator gain at N = 16 and 800 MHz after the gain trim's choice of pump code. It is not the model row, which must cover 600, 800 and 900 MHz.

| linear estimate (loop bench) | tt | ss | ff |
|---|---|---|---|
| pump code, Icp | 2, 9.63 uA | 2, 7.74 uA | 2, 11.97 uA |
| Kvco at 800 MHz | 247 MHz/V | 236 MHz/V | 237 MHz/V |
| closed-loop bandwidth | 0.936 MHz | 0.862 MHz | 0.936 MHz |
| phase margin | 66.0 deg | 65.4 deg | 65.6 deg |

The whole transistor loop takes about 74 minutes a corner for 5 us on one thread (a 200 ns slice at tt took 177 s), over the 30 minutes the specification allows for one run, so the loop bench uses the specification's two-run form. The settling run steps the reference by 2 ns and runs 5 us; lock means every reference-to-feedback offset in the last microsecond lies within 300 ps and fb is within 0.1 % of 50 MHz. The transistor run realigns the divider, runs ten reference cycles with a 1 ns step that makes fb lead, and checks that every feedback period holds exactly 16 oscillator cycles and that vctrl falls and the feedback period lengthens. locked is 1 only when both runs pass.

## Quick start

On a fresh machine with the tools listed below, run the transistor loop at the typical corner:

    make setup loop CORNER=tt

and set up and pass the tests:

    make setup test

`make loop` finds the band that reaches 800 MHz at the corner, presets vctrl at the tuning voltage for 800 MHz, steps the reference phase by 2 ns and runs the loop in integer mode at N = 16 in the two-run form described above, then prints lock, static phase error and power. It takes about ten minutes a corner on one core.

## Tools

The project needs these tools on the path: ngspice 45, Yosys with read_slang, Verilator, Icarus Verilog, GNU make and patch, Python 3.11 with the packages in requirements.txt (numpy, scipy, control, matplotlib, pytest, cocotb), and the sky130A PDK under `$PDK_ROOT`.

It also needs `signoff`, the sign-off command installed on the project's machines (`signoff help`). `signoff run signoff/cuylo.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/cuylo.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN failed only on items listed in signoff/pending, which holds every row not met yet and every part of the specification not built yet, each with its reason. `make pending` prints it.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the analog top cuylo_analog.spice |
| benches | ngspice decks and Python command benches, one or two a block, and the loop bench |
| benches/stand_ins | behavioural stand-ins used to close the loop before the transistor blocks existed; never in a sign-off run |
| rtl | the logic in SystemVerilog |
| model | the phase-domain model of the loop |
| signoff | the sign-off configuration, the locked limits and the open items |
| tests | unit tests of the measurement code, the modulator's cocotb bench, test inputs in tests/cases |
| doc | the design review table and the notes on design failures met on the way |

## Blocks

| block | file | contents | figures at tt, ss, ff (schematic) |
|---|---|---|---|
| bias | circuits/bias.spice | beta-multiplier with start-up, V/R pump and window references from an OTA and res_high_po | constant-gm 10.0, 10.6, 9.8 uA; V/R 10.0, 8.0, 12.4 uA; settles in 0.94, 1.22, 0.68 us |
| pfd | circuits/pfd.spice | tri-state detector of two dynamic edge catchers and a delayed reset | reset delay 320, 395, 258 ps |
| cp | circuits/cp.spice | cascoded current-steering pump, 3-bit trim of 6.5 uA x 4^(k/7), dump node held by a unity-gain buffer, hold | code 0 6.6, 5.4, 8.1 uA; code 7 26.5, 21.5, 32.4 uA; up/down mismatch 1.0, 0.6, 1.0 % |
| lpf | circuits/lpf.spice | R1 27 kOhm, C1 53 pF, C2 1.5 pF, R3 20 kOhm, C3 0.26 pF, force switches on vctrl and C1 to a three-tap ladder | zero 111, 84, 148 kHz; force settles in 0.97, 1.25, 0.67 us |
| vco | circuits/vco.spice | three pseudo-differential stages, lightly starved, 4-bit MIM band bank on all six nodes | 16 bands from 393 to 1480 MHz at tt; fastest band 1210 MHz at ss, 1.2 V; narrowest band 19.0, 18.4, 18.0 %; ring 2.05 mW at 800 MHz, tt |
| vcobuf | circuits/vcobuf.spice | AC-coupled differential-to-single-ended stage and inverter chain into 200 fF | duty 49.9 to 50.5 % from 600 to 1000 MHz; 0.96 mW at tt |
| div23 | circuits/div23.spice | TSPC 2/3 cell with mod in and out | counts at 3 GHz at ss in a scratch run |
| divider | circuits/divider.spice | four 2/3 cells with extension, 8 to 31, ratio captured on the falling fb edge and loaded after cell 0 reads it, realign | no wrong period at 1900, 1600, 2300 MHz; 0.33, 0.31, 0.36 mW at 800 MHz; realign within 1.5 ps |
| window | circuits/window.spice | late set when exactly one of up and dn is high past the bound, V/R current into a ramp capacitor against 0.6 VDD, held until late_clr | default bound 4.98, 6.21, 3.99 ns; no missed or false case at 1.1 and 0.9 times each bound |

The block figures come from each block's own bench through signoff sim at each corner, as listed in doc/notes. The analog top, circuits/cuylo_analog.spice, joins the blocks and adds estimated wire loads between them.

## Fractional modulator

The divide ratio is dithered by a 16-bit MASH 1-1-1 in rtl/mash111.sv. It runs on the reference clock and adds an offset of -3 to +4 to the integer ratio. The output is registered and lags the fraction input by three reference edges. When en is low, the offset is held at zero and every accumulator is cleared, so raising en starts the same sequence as a reset. The mean offset equals frac / 2^16 exactly over 2^17 cycles. Over the first 2^16 cycles after reset an odd fraction reads one count high, and the bench keeps that case as an expected failure (doc/notes/mash-mean-window.md). To run the testbench, use `python3 -m pytest tests/mash -q` from the project root. It builds into build/mash, takes about four minutes on one core, and checks the range, the exact mean, a 60 dB/decade spectral slope and a sample-by-sample match against a Python reference. It also confirms that it fails on the deliberate bugs in tests/cases/mash_*.patch.

## Tests

`make test` lints and synthesises the RTL with Yosys and Verilator and runs every pytest test: the known-answer tests of the measurement code (edge timing, lock decision, loop bandwidth and margin, and each bench's post-processing) and the modulator's bench. `.ci/run` installs the packages, runs `make test`, runs `signoff run signoff/cuylo.toml` whole and prints signoff/pending.
