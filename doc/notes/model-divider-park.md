# Model bench: divider delay missing at ff

## What failed

The first three-corner run stopped at ff with "too few divider output edges". In 40 ns at a 1.25 ns clock the divider gave one fb edge, at 36.4 ns, where tt gave four. The deck's operating point also failed every stepping method at ff.

## Cause

The deck held ref at 0 V. The divider's realign registers are clocked by ref and can power up in a state that parks the divider until a reference edge arrives, as the divider's own note on its power-up park describes. At tt the registers happened to start clear.

## Fix

The divider deck now toggles ref at 50 MHz from a falling edge at 1 ns, runs 30 ns of warm-up and four fb periods after it, and takes the delay only from fb edges after the warm-up. At ff it reads 321 ps from both clock periods (1.25 and 1.75 ns), with an fb edge every 10 ns from 11.4 ns on.
