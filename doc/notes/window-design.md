# Window detector

The window detector tells the lock detector whether the PFD pulses stay inside a time bound. It sets `late` when exactly one of `up` and `dn` has been high for longer than the bound, and holds it until `late_clr`. The overlap of both outputs during the PFD's reset delay does not count.

## How it works

A static XNOR of `up` and `dn` steers a ramp current. While exactly one input is high, the current discharges the ramp node from VDD. Otherwise a pfet holds the ramp at VDD and the current is dumped into VDD, so the mirror node stays put between pulses. A comparator biased from `ib_wd` fires when the ramp falls below 0.6 VDD, taken from a res_high_po divider. The fire signal sets a set-dominant latch whose output is `late`. Because `late` is set-only, a pulse is caught whichever edge leads, and a `late_clr` that arrives while a pulse is still over the bound does not clear it.

The ramp current is a mirror of `iwd_ref`, which is k VDD / R from the bias generator, and the ramp swing is 0.4 VDD, so VDD cancels and the bound goes as R times the ramp capacitance. The ramp capacitance is a MIM capacitor beside an nfet gate-oxide capacitor of about the same size, because R times the MIM alone spreads wider over the corners than the bound's limits allow (see the note on the R C spread).

## Ports

| port | direction | meaning |
|---|---|---|
| up, dn | in | PFD outputs |
| late_clr | in | clears late, active high, from the feedback-clock domain |
| wd0, wd1 | in | bound code, wd0 is the LSB |
| iwd_ref | in | 10 uA V/R current, sourced into a diode nfet in the block |
| ib_wd | in | 10 uA constant-gm current for the comparator, sourced into a diode nfet |
| late | out | rail-to-rail flag, drives a two-flop synchroniser |
| vdd, vss | supply | |

## Bound codes

The code changes the ramp current in units of 5 uA, with the capacitance fixed, so every code spreads the same way over the corners.

| code | ramp current | nominal bound |
|---|---|---|
| 0 | 60 uA | 2.5 ns |
| 1 (default) | 30 uA | 5 ns |
| 2 | 20 uA | 7.5 ns |
| 3 | 15 uA | 10 ns |

## Testbench

The `window` bench drives `up` and `dn` from pulse sources with 80 ps edges through 2 kOhm, as the PFD would: one output alone for a width T, then both for 300 ps, then both low. The bias comes from the real bias generator, and `late` is loaded by the D inverter of a sky130_fd_sc_hd__dfrtp_1 built from kit devices plus 4 fF of wire. `late_clr` is raised 20 ns after the pulse for 20 ns.

For each code and each sign, the bench finds the bound by bisection on T (nine steps between 0.5 and 1.8 times nominal), with `late` sampled just before `late_clr`, 20 ns after the pulse. The printed bound is the mean of the two signs, and `bound_skew_ps` is the largest difference between the signs over the codes.

It then tries T at 0.9 and 1.1 times the bound of that corner, for both signs and every code. `missed` counts 1.1 times cases where `late` was not held high from 2.5 ns after the pulse until `late_clr`, and `false_sets` counts 0.9 times cases that set it. `clear_failures` counts 1.1 times cases where `late` was still high after `late_clr`. The measured bound is what the rows judge, because the nominal bound is allowed to move by the corner within 3.7 to 6.7 ns. The 1.1 times check against the nominal 2.5, 5, 7.5 and 10 ns is printed as `missed_nominal` for information. It is expected to be nonzero at ss and gates nothing. The 0.9 times trials against the nominal bound were dropped, because no row read them (doc/notes/ci-time-cuts.md). A run that fails, or a bound that lands at the edge of the search, is printed as `failed_runs` and added to both `missed` and `false_sets`.

`power_uw` is the block's own supply power averaged over the code 1 run at 1.1 times the bound. The currents into `iwd_ref` and `ib_wd` are drawn by the bias generator and are not included.

## Results

Schematic with estimated wire loads, from `signoff sim` of the `window` bench at each corner.

| figure | tt | ss | ff |
|---|---|---|---|
| bound0_ns | 2.56 | 3.20 | 2.05 |
| bound1_ns (3.7 to 6.7) | 4.98 | 6.21 | 3.99 |
| bound2_ns | 7.35 | 9.19 | 5.88 |
| bound3_ns | 9.71 | 12.14 | 7.78 |
| bound_skew_ps | 63 | 76 | 57 |
| missed | 0 | 0 | 0 |
| false_sets | 0 | 0 | 0 |
| clear_failures | 0 | 0 | 0 |
| missed_nominal | 0 | 8 | 0 |
| power_uw | 254 | 231 | 293 |

The default bound reads 4.31 ns at the fast, hot, low-supply crossing and 5.74 ns at the slow, cold, high-supply crossing (see the crossings note). Over the three corners and the two crossings it spans 3.99 to 6.21 ns, inside the specification's 3.7 to 6.7 ns with about 7 % to spare at each end.

At tt code 0 reads 2 % above its nominal value and codes 2 and 3 read 2 to 3 % below, because the detect path adds a fixed delay of about 0.2 ns to a bound that otherwise goes as one over the ramp current. At ss and ff every code moves by the same factor as the default.

The block draws about 140 uA from its own supply at tt (254 uW). Most of it goes to the ramp current, which is dumped into VDD between pulses (30 uA at code 1), and to the comparator's two stages. The threshold divider takes 7 uA.

## Limits of this design

- `late` is unknown at power-up until the first `late_clr`.
- The bound follows `iwd_ref` directly, so any error of the bias generator's V/R current appears one for one in the bound.
- The ramp current and the comparator draw current all the time, also while the lock detector ignores `late`.
