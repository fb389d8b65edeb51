# Oscillator drifting through the transistor run

## What failed

The first loop bench run with the oscillator's fine code wired in (`signoff sim signoff/cuylo.toml loop --corner tt,ss,ff -j 3`, 22 December) failed at tt and ff with a correction of the wrong sign. vctrl rose by 21 mV at tt and 12.6 mV at ff after a step that made fb lead, and fb had already drifted 336 ps (tt) and 224 ps (ff) off the reference by the step, so the tt run was refused for not starting in lock.

## Cause

The oscillator slowed down through the run at a nearly constant vctrl: 795 MHz at 50 ns, 789 MHz at 150 ns and 786 MHz at 300 ns at tt. The run starts from the operating point of a ring that does not oscillate, with the ring supply node (vring) near 1.67 V instead of its running level of about 1.3 V. The header's gate sits behind a filter of about 600 kOhm and 45 pF, so after the ring starts it takes microseconds to reach its running value, and the frequency drifts with it. The tuning runs start the same way and read their frequency from 12.5 to 37.5 ns, so the tuning voltage for 800 MHz was off as well.

## Fix

The tuning runs and the transistor run now start the ring as the oscillator's own testbench does: a kick on two ring nodes and vring preset to 0.72 VDD as initial conditions for the operating point. The settling run is not affected, because its oscillator is the fitted model.
