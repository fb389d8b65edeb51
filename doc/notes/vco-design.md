# Ring oscillator and output buffer

The oscillator (`vco`) is a three-stage pseudo-differential ring. Each stage is two inverters, one per rail, with a cross-coupled pair at a quarter of their size that keeps the rails complementary. The ring runs from its own supply node (vring), fed by a p-channel mirror (the header), so the frequency follows the ring current. The header copies 14 times the sum of two converter currents: a tuning part, (vtune - Vgs) / R from an lvt n-channel device with res_high_po degeneration, and a fixed part from a second lvt device driven at 0.6 vdd from a resistor divider. Across the control window the tuning part moves the ring current by about 30 %, which gives each band a span of about 18 %. A 1 pF MIM capacitor holds vring over a cycle.

Every one of the six ring nodes carries the same 4-bit binary MIM bank. The top plate sits on the ring node and the bottom plate on an n-channel switch to vss, so an open switch leaves only the MIM in series with its bottom plate and the switch junction. band 0 (all switches open) is the fastest band and band 15 the slowest. The bank ratio covers the spread between the slow and the fast corner, which is about 1.5 to 1 at a fixed code.

When en is low the header gate is pulled to vdd, the converter and the divider are opened, and the ring stops with about 16 nA of leakage at tt. The ib_vco input is only terminated in a diode-connected n-channel device, because the converter needs no constant-gm current. The ring starts from en rising without an initial condition.

The buffer (`vcobuf`) couples outp and outn through 20 fF MIM capacitors into two inverters that are self-biased at their threshold by 30 kOhm feedback resistors, so the duty cycle does not depend on the ring's swing or common mode. A weak cross-coupled pair aligns the two phases. The outp side drives clk_out through a taper of three inverters (up to 9/18 um), and the outn side drives clk_div through two.

## Ports

| vco port | direction | meaning |
|---|---|---|
| vtune | in | control voltage, 0.50 to 1.20 V, gate load only |
| ib_vco | in | 10 uA from the bias block into a diode-connected nfet |
| en | in | high runs the oscillator |
| band0 to band3 | in | band code, band0 is the LSB, band 0 fastest |
| outp, outn | out | ring outputs, swing from vss to vring |
| vdd, vss | supply | |

| vcobuf port | direction | meaning |
|---|---|---|
| inp, inn | in | from outp and outn |
| clk_div | out | divider clock |
| clk_out | out | output clock into 200 fF |
| vdd, vss | supply | |

## Device sizes

| devices | type | W / L (um) |
|---|---|---|
| ring inverters | pfet_01v8, nfet_01v8_lvt | 12 / 0.15, 6 / 0.3 |
| ring cross-coupled pairs | pfet_01v8, nfet_01v8_lvt | 3 / 0.15, 1.5 / 0.3 |
| header diode and mirror | pfet_01v8_lvt | 30 / 0.5 and 420 / 0.5 (28 fingers) |
| tuning and fixed converters | nfet_01v8_lvt | 16 / 1 and 8 / 1 |
| converter resistors | res_high_po, w = 0.35 | l = 17 (tuning) and 3.8 (fixed) |
| band MIM, per node | cap_mim_m3_1 | 2.6 x 2.6 unit (about 15 fF), binary to 8 units |
| band switches | nfet_01v8 | 0.5 / 0.15 per unit |
| buffer input inverters | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.5 / 0.15 |

## Results

Every figure below comes from the schematic with estimated wire loads, from the `vco` and `vcobuf` benches run with `signoff sim` one corner at a time.

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz | 393 | 299 | 544 |
| fmax_mhz (f_fast_1p2_mhz) | 1480 | 1210 | 1850 |
| overlap_min_pct | 12.2 | 9.6 | 11.3 |
| span_min_pct | 19.0 | 18.4 | 18.0 |
| kvco_lin_pct | 3.3 | 3.2 | 4.2 |
| band and vtune for 800 MHz | 5 at 0.82 V | 3 at 0.95 V | 9 at 0.80 V |
| kvco_800_mhz_per_v | 247 | 238 | 237 |
| ring power at 800 MHz (mW) | 2.05 | 1.71 | 2.69 |
| clk_out duty, 600 to 1000 MHz (%) | 49.9 to 50.1 | 50.2 to 50.5 | 49.4 to 50.1 |
| buffer power at 800 MHz (mW) | 0.96 | 0.86 | 1.06 |

The input capacitance at vtune is 31 fF (AC at the operating point, tt, vtune = 0.85 V). A `vco` run takes 2.5 to 4 minutes a corner on one thread and a `vcobuf` run about 1 minute. The corner crossings are covered in the note on crossings, where two rows miss.

Tuning at tt, frequency in MHz:

| band | 0.50 V | 0.85 V | 1.20 V |
|---|---|---|---|
| 0 | 1223 | 1348 | 1480 |
| 1 | 1086 | 1201 | 1323 |
| 2 | 967 | 1070 | 1181 |
| 3 | 875 | 971 | 1073 |
| 4 | 792 | 878 | 971 |
| 5 | 728 | 808 | 894 |
| 6 | 671 | 745 | 824 |
| 7 | 624 | 693 | 767 |
| 8 | 578 | 642 | 711 |
| 9 | 543 | 603 | 668 |
| 10 | 510 | 567 | 628 |
| 11 | 482 | 536 | 594 |
| 12 | 455 | 506 | 561 |
| 13 | 433 | 481 | 533 |
| 14 | 412 | 458 | 507 |
| 15 | 393 | 437 | 485 |

## Benches

The `vco` bench sweeps all 16 bands at nine vtune points (0.50, 0.55, 0.64, 0.745, 0.85, 0.955, 1.06, 1.15 and 1.20 V) with the ring loaded by vcobuf, clk_div loaded by an inverter gate and 5 fF, and clk_out by 200 fF. vtune is driven through 20 kOhm and 0.3 pF, as from the filter. Each point measures eight periods at clk_out after four settling periods, with trap integration and at least 50 steps a cycle. The post script reports the lowest and highest frequency, the smallest overlap of the adjacent pairs that meet between 600 and 900 MHz, the narrowest span, the worst local slope in the middle 60 % of the window against the slope between the 0.55 V and 1.15 V taps, and Kvco and ring power at 800 MHz in the band that reaches it nearest mid-window. The `vcobuf` bench sweeps every band at 0.50, 0.85 and 1.20 V and judges the duty cycle of the points between 600 and 1000 MHz.

Note that both benches feed ib_vco from a kit p-channel mirror rather than the bias block, since the oscillator only terminates that current. To run one corner, use `signoff sim CONFIG vco --corner ss` with a configuration that includes signoff/cuylo.toml and signoff/parts/vco.toml.
