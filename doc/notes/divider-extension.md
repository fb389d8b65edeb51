# Divider: range extension at the 3-cell and 4-cell boundary

## What failed
A cycle model of the chain (four 2/3 cells, the range extended to 8 by forcing modin of cell 2 high when n4 is low) counted every fixed ratio from 8 to 31 right. When the ratio changed every cycle between 9 to 15 and 16 to 22, the period at each change between the two ranges was off by 4 to 8 clocks (for example 16 after 12 came out as 20, and 12 after 16 as 8).

## Cause
Two effects add up. In 3-cell mode cell 3 still receives one clock per cycle from fo of cell 2, and its own cycle is two clocks long, so it alternates phase from one cycle to the next. On the first 4-cell cycle it fires modout one fo2 period early half of the time. Also, cell 2 samples its modin switch near the end of the cycle before the one whose ratio it sets, one cycle earlier than the p bits are read.

## Fix
In 3-cell mode cell 3 gets a second clock pulse per cycle from mod0 (clk3 = fo2 or mod0 and not n4), so it is back in the same state at every cycle boundary, and p3 is forced low there. The modin switch of cell 2 takes n4 from a register one load later than the cells (regc4). The cycle model then counted 8 to 31 in random order without error, and the divider testbench counts all 24 ratios in shuffled order, changing every cycle, at the top clock rate.
