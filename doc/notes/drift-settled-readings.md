# Drift bench: settled readings

Every frequency that the drift bench reads comes from its own transient, which starts at the operating point. Until this change the bench held settle low and read six periods from the fifth rising edge, a few nanoseconds after t = 0. Such early readings can carry the start-up charge of the oscillator's filtered gates (design review R28), so the bench now reads with settle held high and checks the filtered gates at every reading.

## What failed

These attempts were made on the schematic oscillator with the first bypass switches (0.42 um wide), the first two in small decks of their own on the bench's circuit and the last two in the bench's own runs (23 December 2026):

| attempt | corner and point | result |
|---|---|---|
| hold settle for five bypassed time constants before each reading | tt, 27 C, 1.8 V, band 5, a 2 mV and a 10 mV step in series with each bypass switch | the header gate settles with about 300 ns and the cascode gate with about 600 ns, so five time constants are 1.5 to 3 us of ring transient, several minutes of one thread for every reading |
| one hold, then vtune stepped from 0.6 to 0.85 and 1.1 V in the same transient | tt, 27 C, 1.8 V, band 5 | 20 ns after each step the header gate sat 0.12 mV and 0.46 mV from its source, which is 0.09 % and 0.33 % of frequency |
| settle high from the operating point, read 20 ns after t = 0, initial vring at 0.72 of the deck's vdd | ff, 27 C, 1.71 V, band 8, in the bench's first run | the header gate sat 0.15 mV from its source, over the first bound of 0.14 mV (0.1 %) |
| the same without the initial vring | tt and ff, -40 C, 1.71 V, band 7 (tt) and 8 (ff), vtune 1.15 V, in the bench's second runs | the header gate sat 0.23 mV (tt) and 0.20 mV (ff) from its source, again over 0.14 mV |

## Cause

With settle high, the operating point puts both filtered gates exactly at their sources' voltages, because the filter resistors and the bypass switches carry no DC current. Only a move of the header's drain disturbs them afterwards, through the gate-drain capacitance of the 4320 um header. A vtune step moves that drain. So did the bench's initial condition on vring, which used the deck's vdd and not the point's supply. At ff and 1.71 V it started vring at 1.36 V, 0.13 V above 0.72 of the point's supply.

## Fix

The bench holds settle high from the operating point through the read and leaves vring to the operating point, with only two ring nodes set to start the ring. It reads six periods from 20 ns after t = 0, one reading a transient. The bench averages each gate's offset from its source over the read. A reading whose header gate lies more than 0.3 mV or whose cascode gate lies more than 24 mV from its source is taken again from 300 ns, and refused if it is still off. These are the offsets worth 0.2 % of frequency at tt, 27 C, band 5, where 1 mV in series with the header gate's bypass moved the frequency by 0.72 % and 5 mV on the cascode gate's by 0.04 %.

The offset overstates the error. At tt, -40 C, 1.71 V, band 7 and vtune 1.15 V the header gate's offset fell from 0.229 mV at 20 ns to 0.140 mV at 300 ns, and the frequency fell from 888.06 to 887.84 MHz (0.025 %), where the series offset's sensitivity predicts 0.065 %. At ff, 27 C, 1.71 V, band 8 and vtune 0.798 V the frequency stays between 891.78 and 891.85 MHz from 8 ns to 88 ns. Both runs are decks of their own on the bench's circuit (23 December 2026, schematic).

With the 2 um bypass switches now in the oscillator, the largest header gate offsets over the bench's runs at tt and ff were 0.19 and 0.15 mV, and no reading was taken again from 300 ns.

## Band bank creep

The bottom plates of the switched-off band capacitors are a slow node that settle does not bypass. At tt, -40 C, 1.8 V, band 4 and vtune 0.85 V, with settle high, they rose from about 0.12 V to 0.20 V between 50 and 300 ns, and the frequency rose from 1097.3 MHz at 8 ns to 1098.1 MHz at 100 ns and 1099.0 MHz at 400 ns (0.15 %) and was still rising. The filtered gates stayed within 0.1 mV of their sources over that run. A reading at cold can therefore sit 0.15 % or more below the long-run frequency. No long run was made to find where the creep ends.
