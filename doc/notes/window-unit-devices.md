# Window ramp mirror: code ratios off

The ramp current sets the bound codes (12, 6, 4 and 3 units of 5 uA for codes 0 to 3). The first cut used one device per segment with the width scaled (W=2, 4, 6 and 12 at L=2). In a tt scratch run of the bench with a stand-in bias source the bounds came out 2.33, 4.67, 6.85 and 8.75 ns, so code 3 was 6 % short of four times code 0.

## Cause

The kit's nfet_01v8 subcircuit scales its threshold shift with 1/W and passes mult only to the mismatch terms, never to the current. Devices of different widths therefore do not mirror in the ratio of their widths, and the error changes with the corner.

## Fix

Every mirror device, the diode included, is the same W=2, L=2 unit, repeated as separate instances. With unit devices (and the final ramp capacitor) the bench reads 2.56, 4.98, 7.35 and 9.71 ns at tt through signoff. The remaining step from exact multiples is a fixed delay of about 0.2 ns in the detect path.
