# Window detector at the crossings

The `window` bench was run once at each crossing that the specification's ranges allow, outside signoff, as plain ngspice decks. Each deck is the bench deck with the bias generator and the window detector included and a model header made from the corner headers by changing the temperature and the supply. The schematic has estimated wire loads.

| crossing | process | temp | vdd | res, cap |
|---|---|---|---|---|
| fast, hot, low supply | ff | 125 C | 1.71 V | low |
| slow, cold, high supply | ss | -40 C | 1.89 V | high |

| figure | fast, hot, low supply | slow, cold, high supply |
|---|---|---|
| bound0_ns | 2.22 | 2.96 |
| bound1_ns (3.7 to 6.7) | 4.31 | 5.74 |
| bound2_ns | 6.37 | 8.48 |
| bound3_ns | 8.42 | 11.20 |
| bound_skew_ps | 76 | 76 |
| missed | 0 | 0 |
| false_sets | 0 | 0 |
| clear_failures | 0 | 0 |
| missed_nominal | 0 | 8 |
| power_uw | 368 | 197 |

The default bound stays inside the specification's window at both crossings, and no case was missed, falsely set or left uncleared. The crossings are not rows in signoff, so they are not rerun when the block changes. Rerun them after any change to the ramp, the threshold or the bias generator.
