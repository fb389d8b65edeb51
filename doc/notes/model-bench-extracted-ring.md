# Model bench: jitter estimate on the extracted oscillator

## What failed

Once every bench simulated the drawn oscillator's extraction, the model bench stopped after the reference spur with "netlist has no subcircuit vco_stage", at tt, ss and ff, in the sign-off run of the continuous integration on 22 December. The bench exits with 1, so none of its rows got a figure: the bandwidth, margin and spur figures that it had already printed were dropped together with the jitter, cold start, relock and unlock rows. A fault aimed at a model row could not be counted either, because no model row passed on the clean design.

## Cause

The jitter estimate (benches/noise.py) found the ring through the vco_stage instances inside the vco subcircuit: the six ring nodes, the node that takes the charge kicks and its complement, the ring supply, and the instances whose noise counts as the ring's. Magic's extraction is flat, so the extracted vco holds transistors and capacitors and no vco_stage.

A second fault was met beside it. benches/spice.py decided whether a netlist's vco was extracted from the one comment line right above its .subckt, and signoff puts its own title line there, so the model bench printed "schematic oscillator's gain" for the extracted oscillator.

## Fix

When the vco has no vco_stage, the noise bench traces the ring from outp and outn through the transistors that drive them, with a rail on the other side, until it holds exactly six nodes. Each node's complement is the node that it is latched with, and the node kicked is the inner stage output driven from outn, as in the schematic. The ring's noise sources are those transistors, the MIM units on the ring nodes and the switches under them. A ring that does not close on six latched nodes, or stages on two supplies, stops the bench. tests/test_noise.py checks this on a hand-written flat ring (tests/cases/vco_flat_ring.spice), in both stage orders and with a latch device or a supply broken. On the extraction it finds the same nodes, kicked node and supply as on the schematic.

The comment check now reads every comment line above the .subckt and looks for "vco, extracted by", and tests/test_spice.py holds signoff's layout of those lines.

`signoff sim signoff/cuylo.toml model --corner tt` on 22 December then ran to the end on the extraction in 16 minutes: bandwidth 1.080 to 1.103 MHz, margin 61.3 deg, spur -105.2 dBc, jitter 8.48 ps rms (oscillator 8.03 ps, of which the header path 7.24 ps and the ring 3.48 ps), fractional 11.7 ps.

## Kicks settling slower at ss

With the ring traced, the release sign-off run of 22 December stopped the model bench at ss: "phase still moving 3 cycles after a kick: 59.1 fs against shifts up to 932 fs", against the bench's own bound of 5 % of the largest shift. The extracted ring at ss, 861 MHz in band 2, carries its wiring capacitance on every node, so the amplitude disturbance of a kick decays over more cycles than on the schematic. The bench now reads the phase from 5 cycles after each kick, with 9 cycles between kicks, and the 5 % bound is kept. `signoff sim signoff/cuylo.toml model --corner ss` then ran to the end: jitter 10.14 ps rms, bandwidth 0.954 to 1.061 MHz, margin 59.9 deg, spur -114.1 dBc.
