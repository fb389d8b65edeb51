# Ring oscillator: linearity of the voltage-to-current converter

The tuning current is (vtune - Vgs) / R from an nfet_01v8_lvt (xnt) with res_high_po degeneration (xrt), added to a fixed branch (xnf, xrf) driven from 0.6 vdd.

## What failed

- A p-channel source follower in front of the n-channel converter (to shift vtune up by about 0.5 V) had no headroom: its source reached 1.68 V at vtune = 1.2 V, its current source left saturation, and the converter gain fell to 0.65 with compression at the top of the window.
- Driving xnt straight from vtune with W = 4 um, L = 1 um left it in weak inversion below about 0.65 V at the fast, cold corner. The slope between 0.5 and 0.64 V was half the tap slope, so the middle of the window read 7 % (typical) and 9 % (fast) above the slope between the 0.55 V and 1.15 V taps.

## Fix

xnt is 16 um wide at L = 1 um, so it conducts well inside the window at every corner, and xrt was lengthened to 17 um to keep the span near 18 %. The worst linearity is now 3.3 % (tt), 3.2 % (ss) and 4.2 % (fast) on the schematic. The input capacitance at vtune is 31 fF at the typical corner (AC at the operating point, vtune = 0.85 V).

## Resistor values

Note that res_high_po here measures about 0.33 kOhm per square plus two heads: w = 0.35 um gives about 1.0 kOhm per um of length plus 0.7 kOhm, and w = 0.69 um gives about 0.5 kOhm per um. Size resistors from a simulation, not from a round sheet value.

## After the header rework

With the headers cascoded and matched, the header no longer compressed the top of the tuning curve, and the converter's own bend showed. At tt the worst linearity rose to 8.2 % with xnt at 16 um, and to 6.4 % at 32 um (scratch sweeps of band 5). Three fixes were tried in scratch sweeps of one band:

| change | tt, band 5 | ss, -40 C, 1.89 V, band 3 | ff, 125 C, 1.71 V, band 0 |
|---|---|---|---|
| 5 uA sink on the converter's source, 32 um | 4.1 % | 9.8 % | 9.5 %, span 16.4 % |
| nfet_03v3_nvt native converter, 16 / 0.9 um | 7.0 %, the top compressed | | |
| lvt converter at 128 um | 4.9 % | 9.8 % | 8.7 %, span 16.7 % |
| lvt converter at 256 um (kept) | | 9.2 % | |

The sink left the converter's source too low for itself to saturate at the bottom of the window. The native device's gate-source voltage of about 0.2 V left it only 0.15 V of drain-source voltage at vtune 1.2 V and 1.71 V. The 256 um lvt device holds the oscillator bench's linearity at 5.08, 3.41 and 5.77 % at tt, ss and ff.
