# Parameters of the logic bench

logic_params.json holds the loop model's parameters at the typical corner for the logic bench. It is typed in from the schematic figures at tt in the README and doc/notes, and it is used only until the model bench commits its own generated model/params/tt.json, which the logic bench then reads in its place. No figure in it was measured for this file.

| key | value | source |
|---|---|---|
| vdd, ref_hz | 1.8 V, 50 MHz | the specification |
| vco.vtune, vco.bands | 0.50, 0.85 and 1.20 V, 16 bands | the tuning table at tt in the oscillator note (fine at its middle code) |
| vco.fine_codes, vco.fine_scale | 0.875, 1.0 and 1.123 at codes 0, 64 and 127 | the plan's fine reach of 1.25 D on each side of code 64 with D = 10 %, because the oscillator with the fine DAC had not been measured |
| vco.kvco_hz_per_v | 247 MHz/V | README, linear estimate of the loop bench at tt |
| icp | 6.6 uA at code 0 to 26.5 uA at code 7, geometric between | README, pump figures at tt |
| icp_mismatch | +1 % at every code | README, the worst up and down mismatch at tt (the sign is assumed) |
| leakage_a | 6 pA | the loop filter's switch leakage note, tt |
| filter | R1 27 kOhm, C1 53 pF, C2 1.5 pF, R3 20 kOhm, C3 0.29 pF | README (C3 0.26 pF) plus the oscillator's 31 fF input from the oscillator note |
| taps | 0.55, 0.85 and 1.15 V | the loop filter's tap rows at 1.8 V |
| force_tau_s | 0.21 us | the force settling time of 0.97 us to 1 % at tt, divided by ln 100 |
| pfd_reset_delay_s | 320 ps | README, detector reset delay at tt |
| window_bound_s | 2.56, 4.98, 7.35 and 9.71 ns | the window detector note, tt |
| vmon | 0.65 and 1.05 V | the plan's thresholds at 1.8 V, because the drift monitor had not been measured |
| divider_delay_s | 429 ps | the divider note, clk rising to fb rising at tt |
| bias_settle_s | 0.94 us | README, bias settling at tt |
| oscillator_start_s | 1.2 us | test input, below the start-up runs' row of 1.6 us, because the oscillator's start-up had not been measured |
| oscillator_fine_settle_s | 0.4 us | test input, the time for the step from fine 127 to 64 to come within 0.5 % with settle high, not measured |
| oscillator_release_step | -0.08 % | test input, the frequency step when settle falls, not measured |
| oscillator_filter_tau_s | 35 us | the 1.5 MOhm filter of the fixed share from the oscillator note, which a fine step follows while settle is low |

The four oscillator keys are test inputs for the model's start-up and fine settling. The model bench writes the first three into model/params/*.json from the start-up runs, and the model takes 35 us for the filter when a file gives no filter key.
