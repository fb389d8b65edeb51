# Pump code currents and matching

## Code leg widths

The code legs were first sized in proportion to their current (0.4 um per uA at L = 2 um, against a 4 um reference diode). At tt code 0 gave 6.10 uA and code 7 gave 27.95 uA against 6.5 and 26.0 uA, because the kit's width bins and narrow-width shift make current per micron rise with width. The leg widths were then corrected twice from simulated currents at tt, and every code is now within 0.2 % of 6.5 x 4^(k/7) uA at tt with a 10 uA reference.

## Up and down matching

With 16 by 0.5 um pfet and 8 by 0.5 um nfet current sources, one of ten mismatch samples at tt showed 9.6 % up and down mismatch, close to the 10 % limit, and 77 ps of static phase error. The down current passes through three mirrors (pfet master to pfet copy to nfet master to nfet output) and the up current through one, so the source devices dominate. The sources are now 32 by 1 um (pfet) and 16 by 1 um (nfet), which keeps the current density, and so the headroom, and quarters the mismatch variance.
