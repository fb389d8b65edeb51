# Model bench: drift monitor thresholds from a DC sweep

## What failed

The first drift monitor measurement swept vctrl up and down in 1 mV DC steps. At tt, vlow switched 11 times on the way up instead of once, with single points flipping at 0.629, 0.825 and 1.246 V, far from either threshold. In the pump and filter deck the same sweeps also ran for over ten minutes.

## Cause

Dynamic gmin stepping ran at nearly every point (559 times) and twice failed. A point solved from gmin stepping does not start from the previous point's state, so the comparators' hysteresis was lost and some outputs landed on the wrong side. Every point of the sweep also solved the pump, filter and oscillator that shared the deck.

## Fix

The drift monitor has its own deck with Gear integration, in the way of its own bench: vctrl is driven through C2 and 2 kOhm and crosses each threshold at 2 mV/us, up and then down. Each output must switch exactly once each way, and the threshold is the mean of the two trip points. At tt it reads 0.6503 and 1.0498 V in 9 s.
