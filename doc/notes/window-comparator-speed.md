# Window comparator: slow first cut

The first comparator was a five-transistor OTA (nfet pair, pfet_01v8 mirror load) followed by a pfet common-source stage. In a tt scratch deck with a stand-in bias source it fired 1.3 ns after the ramp crossed the threshold, a quarter of the default bound, and that delay does not scale with R C.

## Cause

The mirror output sat at the rail while the ramp was far above the threshold, so it had to slew about 0.8 V before the second stage moved. The regular pfet_01v8 also needs a large gate drive in this kit (about 1.0 V of Vsg for 10 uA at W=4, L=0.25), which made the swing larger still. A cross-coupled pair added to the diode loads gave about 60 mV of hysteresis and did not help.

## Fix

The first stage now has diode loads of pfet_01v8_lvt (W=2, L=0.35), which limit its swing, and each load carries a 5 uA keep-alive current from the constant-gm bias, so the off side never starts from cut-off. A second stage of two lvt pfets into an nfet mirror converts to single-ended. In the same scratch deck the delay from the threshold crossing to the set input fell to about 0.6 ns. Part of what remains is a voltage overshoot, which scales with the ramp slope and so tracks R C.
