# Model bench: jitter estimate on the extracted oscillator

## What failed

Once every bench simulated the drawn oscillator's extraction, `signoff sim signoff/cuylo.toml model --corner tt` stopped after the reference spur with "netlist has no subcircuit vco_stage". The bench exits with 1, so none of its rows gets a figure: the bandwidth, margin and spur figures it had already printed are dropped with the jitter, cold start, relock and unlock rows. The sign-off run of the continuous integration on 22 December stopped the same way at tt, ss and ff.

## Cause

The jitter estimate (benches/noise.py) finds the ring's nodes and its supply through the vco_stage instances inside the vco subcircuit. Magic's extraction is flat, so the extracted vco holds transistors and no vco_stage.

A second fault was met beside it. benches/spice.py decided whether a netlist's vco was extracted from the one comment line right above its .subckt, and signoff puts its own title line there, so the model bench printed "schematic oscillator's gain" for the extracted oscillator.

## Fix

The comment check now reads every comment line above the .subckt and looks for "vco, extracted by", and tests/test_spice.py holds signoff's layout of those lines. The jitter estimate is not mended yet. It needs the ring's nodes and supply found in the flat extraction (for example by the labels that layout/vco.py places on the ring's outputs and supply), or the estimate must say plainly that it is taken on the schematic ring.
