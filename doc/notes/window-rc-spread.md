# Window bound: R C alone spreads too far

The window detector's bound was first planned as a V/R current charging a MIM capacitor against a fraction of VDD, so that it goes as R C alone. With the kit's corner models, R C alone cannot meet the specification's 3.7 to 6.7 ns window for the default code, whatever the nominal value.

## What was measured

A res_high_po resistor (w=0.69, l=20) and a 10 x 10 um cap_mim_m3_1 were simulated at each corner and crossing (scratch decks, schematic). The product is relative to tt.

| case | R | MIM C | R C |
|---|---|---|---|
| tt, 27 C | 9.95 kOhm | 206 fF | 1.00 |
| ss, 125 C, res and cap high | x 1.186 | x 1.136 | 1.348 |
| ff, -40 C, res and cap low | x 0.843 | x 0.873 | 0.737 |
| ff, 125 C, 1.71 V, res and cap low | x 0.918 | x 0.873 | 0.802 |
| ss, -40 C, 1.89 V, res and cap high | x 1.090 | x 1.136 | 1.238 |

The ss to ff ratio is 1.83, wider than the 1.81 that the window allows, before any comparator delay or mirror error is added. The resistor's own temperature coefficient (about +0.5e-3 per K) makes it worse, because the slow corner is hot.

## Fix

Part of the ramp capacitance is the gate oxide of an nfet_01v8 (W=4, L=3.45) held in inversion over the whole ramp, beside a 5.8 x 5.8 um MIM. The oxide capacitance moves by only -0.9 % at ss and +0.7 % at ff in the same decks, against +13.6 % and -12.7 % for the MIM. With about half the ramp capacitance in oxide, the measured default bound spans 4.0 to 6.3 ns over the corners (see the window design note).

Note that the sheet resistance of res_high_po in these models is about 340 Ohm/sq including the head, so a 50 kOhm unit at w=0.35 is about 50 um long.
