# Detector reset delay

## What failed

The first detector used two static flip-flops of six NAND gates each, with D tied high, and a reset through a NAND, a res_high_po and nfet gate RC, a NAND with hold and an inverter. At tt the up and down pulses with ref and fb together were 780 ps wide, about twice the 250 to 400 ps window. Shrinking the resistor barely helped, because about 500 ps came from the gates: the clear reached the output only through two latch gates, each driving the reset logic and the output buffers, and the RC edge reached the clear inputs with a slow slope.

## Cause

Seven gate stages sat in the reset loop, most of them heavily loaded. Gate delay spreads by about 1.5 between the ss and ff corners, so a loop made mostly of gates cannot be centred in a window whose ends are only 1.6 apart unless the loop is short.

## Fix

Each side is now a dynamic edge catcher with weak keepers. The clock discharges the output node through two nfets in series, and the reset pulls the precharge node low, which pulls the output high again. The reset is a NOR of the two output nodes, followed by a res_high_po of 6 um into a pfet gate capacitance. The loop holds three gates and the RC. A fourfold change of the resistor moves the delay by about 120 ps, so most of the delay is still gate delay, and the RC does not flatten the corner spread as was hoped.

The overlap of up and down at half supply, from the pfd testbench, was then 320 ps at tt, 395 ps at ss and 258 ps at ff, with only 5 ps to spare at ss and 8 ps at ff, and 405 ps at ss, -40 C and 1.71 V. The reset loop was later widened and its resistor changed to res_xhigh_po, as the note on the reset delay at the slow cold corner describes, and it now reads 322 ps at tt, 395 ps at ss and 253 ps at ff.
