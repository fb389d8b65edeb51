# Ring oscillator: cascode bias

## Start-up deadlock

The first cascode bias (xncb) was a copy of the DAC diode's current. The reference loop needs vcas to carry any current through xprc, and vcas needs the reference's current, so the DC solution came up with every branch off (g1 at 1 mV, vcas at 1.76 V). xncb now copies ib_vco, which the bias block starts on its own.

## Supply pushing through the cascode

With the ring cascode at L = 0.35 um, the ring still moved 1.7 % per 100 mV at ss, -40 C. A higher supply raises the cascode's source-drain voltage, drain-induced barrier lowering cuts its source-gate voltage, and the header gains drain voltage. The cascodes are now 1 um long, which brought ss, -40 C to 0.7 % per 100 mV (scratch transient, band 3, vtune 0.95 V).

## Bias level

Only about 0.3 V is left between vdd and vring at 1.71 V and -40 C at the slow corner, where the ring needs 1.4 V at 850 MHz. vcas must leave the header saturated (0.1 to 0.17 V) and the cascode just out of triode. xpcb at 1 / 2 um put the cascode into triode at 125 C, 10 / 1 um put the header at 17 mV, and 2 / 1 um holds both at every temperature in the scratch runs.
