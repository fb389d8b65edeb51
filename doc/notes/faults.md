# Faults

signoff/cuylo.toml carries three [[fault]] entries. Each one names a patch in tests/cases that plants a slip a designer could make, and the row of the specification that must fail under it. signoff applies the patch to a copy of the project and its build, reruns that row alone at every corner on the copy, and counts the fault as caught when the row fails there and passes on the clean design. Both circuit slips fail their rows at every corner, so each circuit fault names a twin of its row that holds tt alone (drift_bw_temperature_low_typical and window_bound_default_min_typical, in signoff/cuylo.toml beside the faults), as lock_typical twins lock. The twins read the same figures from the same tt runs, so the clean run simulates nothing more, and the faults check reruns one corner of each bench instead of three. A crash is no catch, so the bench must run through and print a figure that misses its limit. The oscillator's layout fault (a band switch's gate left off its band line, which must fail LVS) is in signoff/cuylo_vco.toml.

## Entries

| name | patch | slip | row that must fail |
|---|---|---|---|
| fault_circuit_model | lpf_r1_half_units.patch | the three units of R1 drawn 9.2 um long instead of 18.4 um, so R1 is about half its size | drift_bw_temperature_low_typical (0.75 MHz at least at tt), the linear model's lowest bandwidth at N = 16 after a temperature move, on the drift bench's measurements |
| fault_circuit | window_mirror_diode_unit.patch | the window reference's mirror diode built from one unit instead of two, so the ramp current doubles | window_bound_default_min_typical (3.7 ns at least at tt) |
| fault_logic | rtl_spread_on_fraction.patch | the spread subtracted from the fraction alone, so the divide word wraps near an integer N | logic_bench (0 failures) |

No build entry is needed. The circuit patches change SPICE that every bench reads as it is, and the logic bench compiles the RTL in its own run folder.

The model's fault was first aimed at bandwidth_min, which the model bench prints. With the oscillator's start-up runs and the relock over six gap positions added, the model bench takes about 35 minutes of one thread a corner, so rerunning it at three corners for the fault put the faults check past 30 minutes of CI. The drift bench measures the pump, filter and oscillator at each calibration and moved point and runs the same linear model on them, so the same slip moves its bandwidth row in half the time. The design runs on bandwidth_min below still show the slip moving the model bench's rows.

## Results

Every faulted figure comes from `signoff sim` of the named bench on a copy of the project with the patch applied, run outside CI on 22 December. The clean figures come from the continuous-integration sign-off run of the same day (`.ci/run` on a clean clone, oscillator extracted), except where the table names a design run.

| fault | corner | clean | under the fault | source |
|---|---|---|---|---|
| fault_circuit_model | ss | bw_min 0.954 MHz, R1 fitted 32.0 kOhm | bw_min 0.517 MHz | model on schematic blocks and the extracted oscillator; both runs stopped later in the jitter estimate (see below) |
| fault_circuit_model | ss | bw_min 0.895 MHz, pm_min 60.2 deg | bw_min 0.492 MHz, pm_min 56.3 deg, R1 fitted 16.9 kOhm | model on schematic blocks, both `signoff sim signoff/cuylo.toml model --corner ss --schematic`; the clean run met every model row |
| fault_circuit_model | tt | bw_min 1.08 MHz (continuous integration, extracted oscillator) | bw_min 0.529 MHz, pm_min 52.2 deg | model on schematic blocks, `signoff sim ... model --corner tt --schematic` |
| fault_circuit_model | ff | bw_min 0.928 MHz (continuous integration, extracted oscillator) | bw_min 0.595 MHz, pm_min 48.0 deg | model on schematic blocks, `signoff sim ... model --corner ff --schematic` |
| fault_circuit_model | tt | drift_bw_temperature_low 0.934 MHz (design run of the drift bench on the schematic) | drift_bw_temperature_low 0.537 MHz, drift_pm_moved 53.0 deg | drift bench on schematic blocks, `signoff sim signoff/cuylo.toml drift --corner tt --schematic` on a patched copy, 23 December |
| fault_circuit | tt | bound1 4.98 ns | bound1 2.56 ns | schematic |
| fault_circuit | ss | bound1 6.21 ns | bound1 3.20 ns | schematic |
| fault_circuit | ff | bound1 3.99 ns | bound1 2.51 ns, at the floor of the bisection | schematic |
| fault_logic | tt | 0 failures | 14 failures | logic on the model with model/params/tt.json |

Under the model fault at ss on the schematic, every other model row stayed met: cold start 22.7 us, relock 2.96 us, no false unlock and jitter 15.5 ps rms. At tt and ff phase_margin failed as well, and every other model row was met. The row fails through the bandwidth alone, because the gain trim sets the pump code from the counted oscillator gain and the nominal R1, so it cannot make up for a wrong resistor.

Under the window fault, bound0 reads 1.32 ns at tt against 2.56 ns clean. At ff the true default bound lies below 2.5 ns, the floor of the bench's bisection, so the bench prints the floor and counts those runs in failed_runs, missed and false_sets. The row fails at every corner either way.

Under the logic fault, spread_16p04 reads 8 lock drops, lol and a 6.1 % swing of the divide ratio, spread_17p000 one lock drop, and spread_on_off, reference_lost_spread, drift_slower and drift_faster lose lock as well. Every other case passes.

## Choosing the circuit slips

The model's slip was chosen with the linear model (model/linear.py) on the filter and pump of model/params/tt.json before any simulation. Halving R1 cuts the crossover in half and moves the zero up by two, so the bandwidth falls to about 0.55 of its value at every corner. The clean bandwidth lies between 0.89 and 1.11 MHz at every corner in the runs above, so the faulted figure stays well under 0.75 MHz. C3 drawn ten times too large was rejected, because it takes the fitted C3 to the fit's bound of 3 pF at ss, where the fit would stop the bench instead of printing a figure.

The window's slip halves the bound at every code and corner, while the clean default bound lies 0.28 ns or more above 3.7 ns. Halving only the MIM part of the ramp capacitor was rejected, because it moves the bound by about a quarter and would fail at ff only.

## Run time

Each fault runs its row's bench at every corner that the row holds, in parallel up to the run's cores (-j, 8 by default). The times below are from when the circuit faults named rows that hold every corner; with the twins each circuit fault runs the tt line alone.

| fault | bench | time a corner | run |
|---|---|---|---|
| fault_circuit_model | model | 7.1 min at ss alone, 6.8 min at tt and 12.5 min at ff side by side, on the schematic with the jitter estimate included (the bench's own limit allows 40 minutes) | `signoff sim ... model --corner X --schematic` on the copy |
| fault_circuit | window | 3.2 min at tt, 2.9 min at ss, 2.8 min at ff | `signoff sim ... window --corner X` on the copy, one corner after another, load average 9 to 10 on 8 cores |
| fault_logic | logic | 3.2 min (no corners) | `signoff sim ... logic --corner tt` on the copy |

## How the faults check runs

When the spec check runs in the same run, as in a whole `signoff run`, the faults check takes the clean figures from it and reruns only the faulted rows on the copy. `signoff run CONFIG --only faults` has no spec check to compare with, so after the faulted rows it reruns the whole specification on the clean project (every bench at every corner) in a folder named faults/clean-spec. This was seen in two small runs. On the whole configuration, `--only faults` with the logic fault alone started the clean run of the oscillator, model and loop benches at all three corners once the faulted logic bench had finished, and that run was stopped. On a test configuration with the logic bench alone, `--only spec,faults` ran the spec check, then the faulted logic bench, and no clean run (faults passed, 178 s). A second test configuration with the bias and window blocks, the window bench and fault_circuit, run with `--only spec,faults -j 3`, also passed the faults check (167 s). Its spec check failed only on the two logic rows, whose bench that configuration left out. To check the faults while you work, run each faulted bench with `signoff sim` on a patched copy, or give `--only spec,faults`.

## In the sign-off run

The first whole run with the three entries, the release run on 22 December, could not count fault_circuit_model: the model bench then stopped at ss in its jitter estimate on the extracted oscillator, so bandwidth_min had no figure at ss on the clean design (the note on the model bench and the extracted oscillator). The other two faults were caught. After that stop was mended, the sign-off run of the continuous integration the same evening (`.ci/run` on a clean clone of d34dc93) ended with the faults check at 3 of 3 items passed in 1615 s, so each fault turned its row from met to failed there. The table above keeps the design runs' faulted figures; the sign-off run's faulted figures are in its build/signoff/cuylo/faults folder and are not copied here.
