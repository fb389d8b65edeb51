# Loop filter: res_high_po sheet resistance

## What failed
The first resistor lengths were worked out from a sheet resistance of about 1.2 kOhm/sq. A w=1.41 l=10 resistor then measured 2.58 kOhm at tt instead of the 8.5 kOhm expected.

## Cause
The kit's body sheet resistance is 325 Ohm/sq at tt (rising 14 % at the high corner and falling 15 % at the low one, with a +0.05 %/K temperature coefficient), plus a head resistance of about 346 Ohm um divided by the width. The figure of about 1.1 kOhm per micrometre of length holds only for the w=0.35 device.

## Fix
Every resistor was sized from a measured device. The shared unit is w=0.69 l=18 (9.0 kOhm at tt), used three times for R1 and ten times for the pump reference resistor, so that Icp R1 is exactly 0.15 VDD whatever the sheet resistance. Note also that the `mult` parameter of res_high_po and cap_mim_m3_1 enters only their mismatch terms and does not multiply the value, so C1 is four repeated instances.
