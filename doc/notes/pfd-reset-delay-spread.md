# Detector: reset delay at the slow cold corner

## What failed

The reset delay read 405 ps at ss, -40 C and 1.71 V, against 250 to 400 ps, while ff at -40 C and 1.89 V read 258 ps. The spread over process, supply and temperature was 147 ps, so no resistor length could centre the delay with any margin.

## Cause

A probe of the reset loop at those two points (time from the rising clock to each node at half supply) gave these shares of the delay.

| stage | ss, -40 C, 1.71 V (ps) | ff, -40 C, 1.89 V (ps) |
|---|---|---|
| NOR of ybup and ybdn, two pfets in series | 92 | 49 |
| RC to rst | 139 | 125 |
| xn1 pulls x low | 72 | 34 |
| xp4 pulls yb high | 119 | 79 |
| output fall less output rise | -19 | -31 |

The gates spread by 1.5 to 2.1 between the two points and the RC by only 1.1, because the pfet capacitance on rst leaves inversion earlier when the pfet threshold is high or the supply is low. Most of the delay sat in the gates.

## Fix

The NOR pfets (w=3 to w=5), the reset pull-up xp4 (w=2.5 to w=5) and the reset pull-down xn1 (w=1.5 to w=3) are wider, and the reset capacitance is twice as large (w=4 l=1), so a larger share of the delay comes from the RC. With res_high_po the larger RC made the hot slow corner the longest (410 ps at ss, 125 C, 1.71 V), because the pfet capacitance stays in inversion longer when hot and res_high_po rises with temperature. The resistor is now a res_xhigh_po of w=0.35 l=0.96 (about 7 kOhm), whose body falls by 0.15 %/K and offsets the capacitance. The delay now lies between 253 ps (ff, -40 C, 1.89 V) and 395 ps (ss, 125 C, 1.71 V), and the four temperature and supply points are rows on every corner.

Attempts that did not help, each run at ss -40 C 1.71 V, ss 125 C 1.71 V and ff -40 C 1.89 V with plain ngspice decks on the pfd bench:

| change | ss cold (ps) | ss hot (ps) | ff cold (ps) | spread (ps) |
|---|---|---|---|---|
| first detector | 405 | 395 | 258 | 147 |
| two inverters after the RC, so rst switches at half supply | 492 | | 300 | 192 |
| lvt xn1 | 382 | | 234 | 148 |
| MIM reset capacitor in place of the pfet | 485 | 476 | 262 | 222 |
| wide gates, res_high_po l=10.7 | 385 | 410 | 264 | 146 |
| wide gates, res_xhigh_po l=0.95 | 380 | 392 | 252 | 140 |

The margin left is about 5 ps at each end. If you change the output drivers, the loads on up and dn or the reset loop, rerun the pfd bench at ss and ff with its crossing rows before anything else.
