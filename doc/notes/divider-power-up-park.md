# Divider: parked at power-up while ref is held

## What failed
The first quick deck held ref at 0 V and ran 240 ns at 800 MHz, N = 16. fb never toggled after its first rise.

## Cause
The realign registers (ra, rg, rr) are clocked by ref. They powered up with ra or rg set and rr clear, so the clock gate parked the divider at its first cycle end and waited for a reference edge that never came.

## Fix
Every testbench toggles ref from the start (first falling edge at 1 ns), which clears the registers within one reference period, so the divider starts counting within 30 ns. In the chip the divider can sit parked after power-up until the reference arrives, and it counts normally once ref runs. A loss of reference while running does not park it, because the registers then hold zeros. The testbenches judge no period that starts before the warm-up periods have passed.
