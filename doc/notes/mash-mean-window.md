# MASH mean over a 2^16-cycle window

## What failed

The sum of the modulator's first 65,536 offsets after reset should equal the fraction exactly. It does for every even fraction, but for every odd fraction the sum is the fraction plus one (frac 0x0001 sums to 2, frac 0x3039 to 12,346). The RTL bench shows this at 0x0001, 0xFFFF, 0x3039, 0x5555 and 0xA001, and the Python reference shows the same +1 for all 32,768 odd fractions.

## Cause

The design is correct, and no reset value can remove the miss. The sum over a window equals the fraction times the window length over 2^16, minus the second difference of the third accumulator at the window's end divided by 2^16. Starting from a cleared state, the third accumulator holds frac x C(n+3, 3) mod 2^16, which repeats every 2^17 cycles when the fraction is odd. At cycle 2^16 its last three values are 0, 2^15 and 0, so the second difference is -2^16 and the sum gains exactly one count. Working the same sum with arbitrary reset values of the three accumulators shows that they move the miss but cannot cancel it for every odd fraction.

## Fix

The design is not changed. The exact-mean check runs over 2^17 cycles, one full period of the sequence, and passes for every fraction tested. The 2^16-cycle check stays in the bench as an expected failure for the odd fractions. The one count in 2^16 is a transient at the window's edge and does not accumulate, so the loop sees no frequency error from it.
