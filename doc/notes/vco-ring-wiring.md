# Ring oscillator: a latched ring from straight stage wiring

The first ring did not oscillate. After start-up every stage sat at a static state with outp low and outn high.

## Cause

Each pseudo-differential stage drives outn from inp and outp from inn, so every stage already crosses the two rails. Three stages wired straight (stage 3 outputs back to stage 1 inputs, p to p) form one loop of six inverters through both rails. An even loop latches, and the cross-coupled pairs hold the latch.

## Fix

The return from stage 3 to stage 1 is crossed (`xst1 b3 a3 outp outn ...`). Each rail is then a loop of three inverters, and the cross-coupled pairs only keep the two rails complementary. The ring starts from en rising without an initial condition (checked once at tt, 1.35 GHz in band 0).
