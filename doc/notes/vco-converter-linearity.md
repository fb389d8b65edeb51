# Ring oscillator: linearity of the voltage-to-current converter

The tuning current is (vtune - Vgs) / R from an nfet_01v8_lvt (xnt) with res_high_po degeneration (xrt), added to a fixed branch (xnf, xrf) driven from 0.6 vdd.

## What failed

- A p-channel source follower in front of the n-channel converter (to shift vtune up by about 0.5 V) had no headroom: its source reached 1.68 V at vtune = 1.2 V, its current source left saturation, and the converter gain fell to 0.65 with compression at the top of the window.
- Driving xnt straight from vtune with W = 4 um, L = 1 um left it in weak inversion below about 0.65 V at the fast, cold corner. The slope between 0.5 and 0.64 V was half the tap slope, so the middle of the window read 7 % (typical) and 9 % (fast) above the slope between the 0.55 V and 1.15 V taps.

## Fix

xnt is 16 um wide at L = 1 um, so it conducts well inside the window at every corner, and xrt was lengthened to 17 um to keep the span near 18 %. The worst linearity is now 3.3 % (tt), 3.2 % (ss) and 4.2 % (fast) on the schematic. The input capacitance at vtune is 31 fF at the typical corner (AC at the operating point, vtune = 0.85 V).

## Resistor values

Note that res_high_po here measures about 0.33 kOhm per square plus two heads: w = 0.35 um gives about 1.0 kOhm per um of length plus 0.7 kOhm, and w = 0.69 um gives about 0.5 kOhm per um. Size resistors from a simulation, not from a round sheet value.
