# Divider: dynamic nodes leak during the realign park

## What failed

At the fast and hot crossing (ff, 125 C, 1.71 V) the realign bench read a realign error of 2501 ps against 30 ps. Seven of its eight events restarted 80 to 82 ps after N clock periods, but the fourth event at N = 22 restarted 2420 ps early, which is two clock periods (2 x 1250 ps) less the usual 80 ps. That event's cycle end came 9.79 ns after realign rose, just after the falling reference edge that arms the park, so the divider stayed parked for about 30 ns, the longest park the realign timing allows.

## Cause

The 2/3 cells and the ratio registers are TSPC logic, so a stopped clock leaves some of their nodes held by charge alone. A probe of every internal node through that event (the bench's N = 22 deck, rerun with the cells' nodes saved) showed the parked divider in the intended state, with mod0 and fb high and the gated clock low, and no race with the ratio capture. The ratio was fixed and register A had sampled it a cycle earlier. During the park, though, every node floating low crept up at 13 to 29 mV/ns, most likely through the leakage of the off pfets.

| node | held by | at park (V) | at E3, 30 ns later (V) |
|---|---|---|---|
| cell 1, a2 (clock high) | charge | -0.35 | 0.52 |
| cell 1, b2 | charge, discharged through the evaluate nfet as a2 rose | 1.74 | 0.95 |
| cell 0, qb1 and qb3 (clock low) | charge | -0.07 | 0.34 and 0.50 |
| cell 2, qb2 (clock low) | charge | -0.06 | 0.42 |
| register B, pb0 (clock low) | charge | -0.05 | 0.42 |

Once b2 of cell 1 fell, its swallow flip-flop lost its state, so the first cycle after the restart missed the swallow of cell 1 (p1 = 1 at N = 22) and came two clocks short. The other nodes in the table were drifting towards their switching points as well. Nodes held high moved by less than 0.1 V. The N = 12 event at the same phase passed, with its cells parked in other states.

## Fix

Every node that can float low while the clock is stopped now has a weak nfet keeper (w=0.42, l=2).

| node | keeper gate | active |
|---|---|---|
| qb1, qb2, qb3 of each cell | fo, a new inverter of qb2, modout | always |
| output of each ratio register | a new inverter of the output | always |
| a1, a2, a3 of each cell | b of the same stage, through one foot on clk and one on parked that the three stages share | only while parked with the cell's clock high |

The a-node keepers are gated by the divider's park state (enlb, the latched clock gate, on the new parked port of div23). Three versions were simulated.

| version | change | result |
|---|---|---|
| 1 | a-node keepers through a foot on clk alone | held every node through the park (error 1.05 ps at the fast and hot crossing), but miscounted 18 of 28 periods in the top-rate run at ss (1600 MHz); the same deck without the a-node keepers counted all 30 periods right, which points to the keeper pulling a down at each rising clock edge while b is still discharging |
| 2 | the feet gated by parked as well, shared by the three stages of a cell | kept, results below |
| 3 | as 2, with separate feet for each stage | error 1.07 ps at the fast and hot crossing, but 9 of 28 periods wrong in the top-rate run at ss, so it was dropped; each stage's own foot nodes float while running, and the charge they take from a at each rising edge is the likely cause |

Version 2 joins the three stages' a nodes through their keepers while clk is low, because b is then high in every stage. Each path runs through two keepers of l=2, and version 3, which removes it, lowered the testbench's supply power at ss only from 0.392 to 0.378 mW.

## Results

Schematic with estimated wire loads, version 2, from `signoff sim signoff/cuylo.toml realign --corner X` and `divider --corner X`, the crossings with `--at` as in the crossings note.

| run | realign_error_ps | realign_delay_ps | ratio_errors | fmax_ok_mhz | power_mw |
|---|---|---|---|---|---|
| tt | 1.14 | 157.9 | 0 | 1900 | 0.444 |
| ss | 1.62 | 321.8 | 0 | 1600 | 0.392 |
| ff | 1.23 | 47.7 | 0 | 2300 | 0.529 |
| ff, 125 C, 1.71 V | 1.05 | 119.3 | not run | not run | not run |
| ss, -40 C, 1.89 V | 1.44 | 194.3 | not run | not run | not run |

The two crossings were rerun on 23 December 2026 with the divider as committed, `signoff sim signoff/cuylo.toml realign --corner ff --at temp=125 --at vdd=1.71 -j 1 --schematic` and `--corner ss --at temp=-40 --at vdd=1.89`. The realign error and delay read 1.05 and 119.3 ps at the first and 1.44 and 194.3 ps at the second, as in the table. The passive crossings and the divider testbench at the crossings were not rerun with the keepers. The restart delay grew by 40 to 60 ps, because the keepers load the clock-to-fb path. The testbench's supply power at 800 MHz and N = 16 reads 0.39 to 0.53 mW, against 0.31 to 0.36 mW for the divider before the keepers (the divider design note, a separate deck), and where the increase comes from has not been measured. The keepers also add about 50 % to the simulation time of the divider's decks. On 23 December, with the machine loaded to about 13 runs on 8 cores, the divider testbench at tt ran past the 30 minute time-out of its bench during its third deck (the 800 MHz walk), after 7 minutes for the top-rate deck and 11 minutes for the 600 MHz deck, so it printed no figure. You should expect the same in a loaded CI run until the testbench is made shorter. A second run at ss, with the bench's time-out raised in a configuration kept outside signoff/, took 27 minutes and met all three rows: 0 wrong of 27 periods at 1600 MHz (the rate where the first keepers failed), 0 of 9 at 600 MHz and 0 of 16 in the walk, fmax_ok_mhz 1600 and 0.392 mW. The loop, model and drift benches use the divider, so their figures must be rerun with this divider.
