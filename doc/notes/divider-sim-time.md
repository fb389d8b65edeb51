# Divider: testbench run time

## What failed
The first divider deck used static master-slave flip-flops for every ratio and realign register and a maximum time step of 5 ps. It ran at 2.3 s of CPU per ns of simulated time at tt, so counting all 24 ratios at 600 MHz would have taken hours.

## Cause
Every device is evaluated at every time step, and 14 static flip-flops of 20 devices each doubled the device count. The 5 ps cap on the step was far below what the clock edges need.

## Fix
The ratio registers are TSPC flip-flops (9 devices each), which is safe because they are clocked every divider cycle. Only the three realign registers, clocked by ref, stay static so that a lost reference cannot leak them into a park. The maximum step is a thirtieth of the clock period. With the machine shared by other runs, the divider testbench then took 9.1 min at ss and 11.6 min at ff, and the realign testbench about 4.5 min a corner.
