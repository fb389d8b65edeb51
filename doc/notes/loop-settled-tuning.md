# Tuning runs read from the settled oscillator

## What failed

The loop bench fits its behavioural oscillator to tuning runs of the transistor oscillator, and it sets the transistor run's vtune from them. Each tuning run read the frequency from 12.5 to 37.5 ns after the start with settle low. The oscillator's header gate (pfg, behind 1.5 MOhm) and cascode gate (vcasf, behind 1 MOhm) still carried the charge of the start then, so a reading could sit 0.2 to 1 % low or up to 5 % high against the settled oscillator.

## Cause

The transient starts from the operating point with en high, where both filtered nodes sit at their DC values because their filter resistors carry no DC current. The ring does not oscillate at that point, so its supply (vring) is preset to 0.72 VDD to start it. The supply then moves to its running level, and that move couples onto the cascode gate through the gate-drain capacitance of the eight cascode devices. With settle low, the offset stays for tens of microseconds.

Holding settle high alone does not remove it in a useful time. The bypass devices are minimum size, so the bypassed time constants are about 0.34 us on the header gate and 1.6 to 1.9 us on the cascode gate. Five of them would be about 9 us of ring transient, several minutes a reading. These figures come from a design run at tt on the schematic (23 December) that started both gates about 18 mV off their bypass sources with settle high and followed them for 400 ns. The same run gives the frequency's sensitivity to each offset: 0.68 % per mV on the header gate and 0.24 % per mV on the cascode gate.

A first version held settle high for 40 ns from a supply preset at 0.72 VDD. It was refused at ss in band 7 at 0.85 V, with 0.49 mV left on the cascode gate (0.151 % of frequency), and at tt in band 7 at 1.0 V (0.107 %).

## Fix

Every tuning run now holds settle high and reads with settle still high. The ring supply starts at its running level, so nothing is left for the bypass to remove:

1. A pilot run of 18 ns finds the running level of vring for the first reading (its mean from 8 to 18 ns).
2. Each reading presets vring at the level measured by the reading before it, holds for 20 ns and reads 20 clk_out cycles.
3. Over the same cycles the reading averages the offsets pfg - pfd and vcasf - vcas, and weights them by the sensitivities above. A reading worth more than 0.1 % of frequency is repeated once from its own measured level, and the bench fails when the second attempt is worth more as well.

The transistor run starts its ring supply at the level measured at the chosen tuning voltage too, because its settle is low and an offset there would stay for the whole run.

With the supply preset, the ss reading in band 7 at 0.85 V started with both offsets below 1 uV instead of 0.05 and 0.49 mV. Note that the reading still rose by 0.024 % over the next 120 ns (628.04 to 628.19 MHz, design run at ss on the schematic, 23 December), and a reading at tt rose by 0.07 % over 1 us. Neither filtered node moves in that time, and the cause has not been traced.

## Results

The readings below come from `signoff sim signoff/cuylo.toml loop --corner tt --schematic` and the same at ss (schematic oscillator, 23 December). The worst reading is the largest share of frequency that the filtered nodes were worth at an accepted reading. The first reading at a new tuning voltage starts from the level of another voltage, and at ss one such reading was repeated.

| corner | band | vtune (V) | ring supply (V) | worst reading (%) | readings repeated |
|---|---|---|---|---|---|
| tt | 7 | 0.8873 | 1.3236 | 0.066 | 0 |
| ss | 5 | 0.8961 | 1.2874 | 0.015 | 1 (0.128 % at 1.0 V, then 0.000 %) |

The tuning runs took about the same time as before, because the pilot run is made once and the readings are as long as the old ones.
