# Divider: realign needs a full divider cycle of notice

## What failed
The first realign scheme, worked out on paper before any simulation, restarted the divider on the first reference edge while realign is high (E2, with realign raised just after E1 and dropped just after E2). The 2/3 cell has no reset port, so the only way to restart the chain is to stop its clock at the end of a cycle, where the state is known, and let it go on the reference edge. With fb near 50 MHz the cycle end can fall anywhere in the 20 ns before E2. When it falls in the last 1 to 2 ns before E2, or just before realign rises, the divider cannot park in time and restarts a reference period late or not at all.

## Cause
One reference period of notice is shorter than one divider cycle plus the arming and parking latency whenever fb runs near or below the reference rate.

## Fix
The divider samples realign on the falling reference edge after E1 and again on E2. It parks at its next cycle end, with mod0 and fb high and the clock of cell 0 gated low, and restarts on E3, the rising edge after E2. The next fb rise comes N clock periods plus realign_delay_ps after E3. Parking must be done before E3, so one divider cycle (N clock periods) must be shorter than 1.5 reference periods less about 1 ns, which is about 29 ns. That covers N T near 20 ns in lock and the short cycles of calibration at N = 8.

Your reference-domain logic must raise realign for exactly one reference period, launched on E1, and count the restarted divider from E3. The testbench launches realign 0.3 ns after E1 and E2.

| condition | requirement |
|---|---|
| realign rises | after E1, before the falling ref edge that follows E1 |
| realign stays high | through E2 |
| realign falls | after E2, before E3 |
| restart | first fb rise after E3 is N clk periods plus realign_delay_ps later |
| divider cycle | N clk periods below about 29 ns |

The release of the clock gate is asynchronous to clk, so the restart lands on the first clk edge that comes later than the release latency after E3. That latency is below 0.6 ns at tt, ss and ff, because an earlier run of the realign testbench, with clk rising 0.61 ns after ref, restarted on that edge at all three corners. In the testbench the clk phase to ref is fixed and realign_delay_ps is a constant. In the loop the phase is arbitrary and the restart edge moves by up to one clk period, which the relock must absorb like any phase error. When the release or the park request changes within a few picoseconds of a clk edge, the gate latch can go metastable and shorten one gated pulse. No simulated run met this case.

Band search restarts the divider at N = 8 with the fastest bands. A separate run at ff with a 2.3 GHz clock, three events each at N = 8 and N = 31, restarted on E3 every time, each restart delay within 2.6 ps of their median of 526 ps.

The park can last up to 30 ns, when a cycle end falls just after the arming edge. The cells and ratio registers hold their state through it only because of their low-side keepers, as the note on leakage during the park describes.
