# Logic: reset that never fired in a testbench

## What failed

In the first scratch Icarus run of cuylo_logic, lock and lol read unknown until the first start, while every reference-domain output was known.

## Cause

The testbench declared rst_n with an initial value of 0. A declaration's initial value makes no event, so the asynchronous resets in the feedback domain, which only react to a falling rst_n, never fired. fb was not toggling either, because en was low, so no synchroniser flop was ever loaded. The reference-domain outputs were known only because they are loaded from their own reset synchroniser on every ref_clk edge.

## Fix

The design is unchanged. The reset test (tests/reset) starts rst_n unknown and drives it to 0 one nanosecond later, so that every asynchronous reset sees a falling edge, and it runs both clocks through reset as the real system would after power-up. You must do the same in any bench that checks outputs before the first start.
