# Closing the loop on stand-ins first

The loop bench was first run with every block replaced by a behavioural stand-in from benches/stand_ins (XSPICE flip-flops for the detector, B-source currents for the pump, ideal R and C for the filter, a phase integrator for the oscillator and a fixed divide-by-16). This checked the bench itself before any transistor block existed: the tuning search, the reference with its 2 ns phase step, the hold and realign release, the edge pairing and the lock decision.

Two faults in the bench showed up on that run:

- The stand-in blocks left their bias-current ports floating, so the operating point failed with a singular matrix at ib_vco. Each stand-in now ends its current inputs in a resistor, as the real blocks end them in a diode-connected nfet.
- The tuning search stepped by the sign of the frequency error, which is zero when the first point already sits on 800 MHz, and the secant step then divided by zero. The search now always steps to a second point and refuses a band that does not tune upwards.

With both fixed, the stand-in loop at tt (design run `make stand-in-loop`, 6 us) locked and settled inside 300 ps in 1.7 us. The stand-ins never enter a sign-off run: they live outside signoff/ and are reached only through benches/stand_ins/stand_in.toml.
