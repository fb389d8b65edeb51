# Oscillator start-up runs

The start-up runs (benches/startup.py) time how long the oscillator takes to reach its settled frequency after en rises and after a restart steps the fine code, and how far the frequency moves when settle falls. Their figures set the sequencer's wait before band search. The model bench makes the runs at its corner, prints their figures for the start-up rows (model.startup_en_us, model.startup_fine_us, model.startup_release_pct and, at tt, model.startup_node_share) and takes them into cold start and restart. Until 23 December a startup bench of its own made the same two runs again at every corner, which cost about 15 minutes of one core in each CI run. `make startup CORNER=ss` runs the model bench.

## Testbench

The bias block and the oscillator are simulated on transistors at the corner, the extraction of the oscillator where the configuration has one. en, settle, the band bits and the fine bits come from sources with 100 ps edges behind 2 kOhm, as logic outputs arrive. vtune is held at 0.85 V behind 20 kOhm and 0.3 pF, the middle tap that band search forces, and the band is 8, where band search starts. outp and outn are loaded by a copy of the buffer's input stage (the 20 fF coupling capacitors, the self-biased inverters, the cross-coupled pair and the first inverter of the chain). The bias block's other outputs have the diode loads of the oscillator bench.

Two transients run side by side with a 30 ps largest step, about 35 steps a cycle at the fastest corner:

| run | sequence |
|---|---|
| startup_en | en low, settle high, fine 64. en rises at 0.1 us. settle falls at 1.6 us and the run ends at 2.1 us. |
| startup_fine | en and settle high from the operating point, fine 127, ring kicked as in the oscillator bench. settle falls at 0.7 us, then rises together with fine 64 at 1.2 us, and the run ends at 2.2 us. |

At tt the en run goes on for 2 us after settle falls and then puts a charge of 0.05 pC onto the header gate (pfg) and, 0.55 us later, onto the cascode gate (vcasf), for the check described below. The charge moves each gate by 1 to 2 mV only, because 1 mV on pfg already moves the frequency by about 0.7 %.

## Measurement

The frequency of every cycle is taken from the rising zero crossings of outp minus outn, interpolated between time points. The settled frequency is the mean over the 0.4 us before the end of the settle-high phase (cycles over time), and both halves of that window must agree within 0.05 %, or the run is reported as not settled. A settling time runs from the control edge (en rising, or settle rising with the fine step) to the end of the last cycle outside 0.5 % of the settled frequency, so every later cycle up to the end of the phase lies inside. At least 0.4 us of cycles inside the band must follow it, or the time is reported as undecided and the bench fails.

The release step is the mean frequency over 0.1 to 0.4 us after settle falls against the settled frequency before it. It is measured at fine 64 (en run) and fine 127 (fine run), and the larger in magnitude is kept.

| figure | meaning |
|---|---|
| en_us | from en rising to within 0.5 % for good, settle high, fine 64 |
| fine_us | from settle rising with fine 127 to 64, to within 0.5 % of the settled frequency at 64 for good |
| release_pct | magnitude of the release step, the larger of the two runs |
| release_signed_pct | the same step with its sign (negative when the frequency falls) |
| f_en_mhz, f_fine_mhz | settled frequencies of the two runs |
| pfg_excursion_mv, vcasf_excursion_mv | tt only, largest distance of each gate from its level before release, over 2 us after release |
| pfg_budget_mv, vcasf_budget_mv | tt only, the voltage on each gate that moves the frequency by 0.1 % |
| node_share | tt only, the larger excursion over its budget |

`startup.measure(settings)` returns these figures (release_pct signed) for the model bench. The fine run's figures are printed first, so they are kept when the en run is undecided. The waveform functions (cycle_frequencies, settled_frequency, settling_time, release_step, node_check) only compute, and tests/test_startup.py checks them on synthetic rings with known answers.

## Settled readings check

Settle held high ties pfg to pfd and vcasf to vcas through the bypass switches, while the filter resistors carry no DC current, so the bypassed nodes should sit at the voltage that they settle to with settle low. The check at tt tests that claim. Each node's sensitivity is measured from a charge kick with settle low (fractional frequency change over the node's voltage change, each averaged over 0.3 us either side of the kick). The voltage worth 0.1 % of frequency is 0.001 over the magnitude of that sensitivity. The node's largest excursion from its level before release, over the 2 us after release, must stay below that voltage (node_share at most 1, row startup_release_nodes). The kicks are stimuli of the check and are not placed in the runs that give the other figures.

## Rows

| row | figure | limit | corners |
|---|---|---|---|
| startup_en | en_us | 1.6 us at most | every |
| startup_fine | fine_us | 1.6 us at most | every |
| startup_release | release_pct | 0.1 % at most | every |
| startup_release_nodes | node_share | 1 at most | tt |

The sequencer waits for the slowest corner's start-up plus 25 % before band search, and the plan's budget for that wait is 2 us, which sets the 1.6 us rows. A release step of 0.1 % is about half of one fine step (0.14 to 0.20 %) and lies well inside the control window that band search leaves, so the loop pulls it in with no cycle slip.

## Running it

    signoff sim signoff/cuylo.toml startup --corner tt --schematic --out build/runs/startup_tt

Use `--schematic` until the drawn oscillator has the settle port. The bench runs two simulations at once. On a loaded machine each microsecond of ring transient took 6 to 8 minutes, so a corner takes about 30 minutes, and longer at tt with the release check.

## Figures

The figures below come from the schematic (bias block and oscillator, commit 08801ff's decks). The signoff run at tt (`signoff sim signoff/cuylo.toml startup --corner tt --schematic --out build/runs/st_tt1`, 23 December 2026, first plan with 4.2 and 7.2 us runs) was stopped by signoff's 30-minute time-out under a load average of 12 to 17 on 8 cores and printed no figure. The same decks of the present plan were then written by `startup.startup_deck` with signoff's header and netlist of each corner and run with `ngspice -b` one at a time, and the figures were read with the bench's own functions. The bench itself has not yet finished under signoff at any corner.

| figure | tt | ss | ff |
|---|---|---|---|
| en_us | not settled by 2.4 us | not run | not run |
| fine_us | 0.968 | 1.092 | 0.773 |
| release step at fine 127 (%) | -0.003 | +0.001 | -0.006 |
| settled at fine 127, band 8, 0.85 V (MHz) | 777.34 | 618.12 | 992.20 |
| settled at fine 64 after the step (MHz) | 717.50 | 574.57 | 911.35 |

The fine runs at ss and ff ran side by side on 23 December 2026 in about 30 minutes each. The en runs at ss and ff were started and then stopped to make room for them, because the tt run had shown that 2.4 us is too short for the present oscillator, so no en figure exists at ss or ff. The release step at fine 64 was not measured at any corner, because it is read only once the en run has settled.

At tt, side by side under a load average of 13 to 17 on 8 cores, the en run (3 us) took 24 minutes and the fine run (4.1 us) 28 minutes.

The release check was run once at tt (23 December 2026) in a deck of the same form, written by `startup.startup_deck` and run with `ngspice -b` on the schematic: en and settle high from the operating point at fine 64, settle falling at 0.8 us, 2 us of watch, then the two kicks. It has not yet run inside the bench's en run, which needs the en start-up to settle first.

| figure (tt, schematic) | pfg | vcasf |
|---|---|---|
| sensitivity (% per mV) | -0.725 | -0.034 |
| voltage worth 0.1 % (mV) | 0.138 | 2.94 |
| excursion over 2 us after release (mV) | 0.011 | 0.115 |
| share of the budget | 0.081 | 0.039 |

node_share is 0.081, so both gates stay well inside the voltage worth 0.1 %, and the release step at fine 64 was +0.0004 % (settled at 717.37 MHz). Note that the frequency kept creeping up by about 0.015 % a microsecond before and after release (717.16 MHz over the first 0.2 us, 717.45 MHz at 2.6 us) while neither gate moved enough to explain it, so a slower node outside the two bypassed gates still settles. The 0.05 % agreement that the settled frequency needs over its 0.4 us window does not catch a creep that slow.

## Failures met

### The oscillator has not settled 2.4 us after en

At tt the frequency was 637 MHz over 2.1 to 2.3 us after the start of the run and 836 MHz over 2.3 to 2.5 us, still rising by about 30 % in 0.4 us when settle fell, so en_us is undecided and the bench fails at tt. The header gate pfg stays near 1.78 V until about 1.4 us after en, while the bias block and the reference loop start, and then falls to 1.19 V over the next 0.8 us. The cascode gate vcasf falls from 1.79 V almost linearly at about 0.25 V/us, a slew and not an exponential, and is still falling at 0.14 V/us when settle drops. The cascode bias diode (xpcb) carries only the 5 uA of xncb, and it must pull the 5 pF of xccas and the cascode gates down through the minimum-size bypass switch xcbypass. The fix belongs to the oscillator: a larger bypass switch and a faster pull on vcasf. The bench is left as it is, so it reports the start-up of the oscillator that it holds.

### The ring runs on leakage with en low

Before en rises, the outputs already cross each other at about 888 MHz with a differential swing of about 50 mV around 0.22 V. The headers are off, and the leakage of their wide lvt devices keeps vring near 0.2 V, where the ring still oscillates. The bench counts these crossings as cycles outside the band, so they do not shorten en_us. The leakage itself is left to the oscillator's design.

### Bypassed time constant against the oscillator bench

With settle high, the fine step settled with a time constant of about 0.33 us (0.968 us to 0.5 % of a 7.7 % step). Holding settle for five such time constants before every reading of the oscillator bench would add about 1.7 us of ring transient to each of its 158 points, so the settled readings in that bench wait for the resized bypass switches (see the oscillator bench's start-up note).

## Shorter runs for the resized bypass

With the 2 um bypass switches and the 40 uA cascode bias the oscillator settles within 0.9 us of en and 0.3 us of a fine step, so the runs were cut to 2.1 and 2.2 us (the check run at tt keeps its 2 us after release and the kicks) and the largest step raised to 30 ps, to keep the bench and the model bench, which imports the same measurement, inside CI's time. On the extraction at ss with a 20 ps step (`signoff sim signoff/cuylo.toml startup --corner ss`, 23 December) the bench read en_us 0.879, fine_us 0.247 and a release step of -0.037 %. With the 30 ps step at ff (`signoff sim signoff/cuylo.toml startup --corner ff`, extracted oscillator, 23 December) it read en_us 0.657, fine_us 0.195 and a release step of -0.059 %, each inside its row, in about 9 minutes on a loaded machine.
