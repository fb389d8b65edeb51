# Logic design

The logic (rtl/cuylo_logic.sv and the modules listed in rtl/files.f) runs in two clock domains. The reference domain (ref_clk, 50 MHz) holds the register block, the sequencer with both calibrations and the drift tracking, the spread generator and the MASH. The feedback domain (fb) holds the lock detector and the reference watchdog, so lock, lol and hold keep working when the reference stops.

## Clocks, resets and crossings

rst_n is asserted asynchronously everywhere and released through a two-flop synchroniser in each domain. Two more synchronised resets are made in the feedback domain. The detector reset is asserted while the sequencer's detect_en is low, which clears lock and both timers within gate delays of the start write. The lol reset is asserted for one reference cycle by a write of 1 to CTRL[2].

| crossing | from | to | method |
|---|---|---|---|
| reference edge count, 10 bits | ref_clk | fb | Gray counter, two-flop synchroniser |
| feedback edge count, 12 bits | fb | ref_clk | Gray counter, two-flop synchroniser |
| late, resume | analog, ref_clk | fb | two-flop synchroniser |
| lock, lol, hold, track tick | fb | ref_clk | two-flop synchroniser, the tick as a toggle |
| vlow, vhigh | analog | ref_clk | two-flop synchroniser |
| window length, lock and unlock timers | ref_clk | fb | static while the detector is in reset, since they change only at start |
| detect_en, lol_clr | ref_clk | fb | asynchronous reset, released through two flops |

Both Gray counters change by one bit per edge, so a sample is always the count just before or just after an edge even when the source clock is faster than the sampling one. This holds for the feedback count at 210 MHz during the band search.

For timing, treat ref_clk and fb as asynchronous clock groups. Time fb at 210 MHz, the rate it reaches in the band search at N = 8 in the fastest band. One flop is clocked on the falling edge of ref_clk (hold_loop in the top), so ref_clk has a half-cycle path into it.

## Sequence

| step | reference cycles | outputs |
|---|---|---|
| start write | 1 | detect_en falls, lock clears, no code moves |
| start-up wait | 100 (START_WAIT_CYCLES), on every start | en and settle high, force middle tap, band 8, fine 64, n 8, hold |
| band search | 4 or 5 gates of 38 | settle low, band under test |
| gain trim | 2 x (32 settle + 199 gate) | force low tap, then high tap |
| gain code | 47 | cp_code |
| move | 65 | force at the predicted tap, n at the operating ratio |
| close | 3 | realign, force released on the restart edge, hold released half a cycle later |
| lock timer | one priming window plus the lock timer | lock |

A cold start at 800 MHz took 20.2 us from the start write to lock in a scratch Icarus run with an ideal loop (the oscillator placed at the target frequency as soon as force and hold drop), so acquisition comes on top of this figure.

## Start-up wait and settle

The output settle bypasses the oscillator's filtered bias nodes. It is low after reset, rises with en on the edge after every start, and falls on the edge on which the band search opens its first gate. fine is set to its middle code 64 on the same edge as settle rises, so the restart after track_limit (fine at 0 or 127) moves the oscillator by up to 9 % while the bypass is on, so the move can settle before any count.

The wait before the band search must cover the oscillator's start-up time at its slowest corner plus 25 %, counted from the later of en rising and settle rising. The sequencer loads its timer with START_WAIT_CYCLES in the state after every start, whether en is already high or not, so the wait is the same for a cold start and a rerun, and a second start during the wait restarts it. The parameter sits on the sequencer and is 100 reference cycles (2.0 us), the plan's budget, because the start-up bench has not yet given a figure at every corner. The timer is as wide as the parameter needs, 8 bits at least. The rerun's wait was 64 cycles before, which let two starts 40 ns apart from reset begin the band search 1.36 us after the second start.

| port | direction | domain | reset | meaning |
|---|---|---|---|---|
| settle | out | ref_clk | 0 | bypass the oscillator's bias filters, high from each start until the band search begins |

A reference loss during the calibration returns the sequence to the state after start once the reference is back, so settle rises again and the wait restarts.

## Counting gates

The sequencer raises realign on edge E1 for one cycle, and the divider restarts on E3. The gate's count is the difference of the synchronised feedback count sampled on E3 and on E3 + 32 (or 192), which is the number of fb rising edges in between. The count is low by less than one, so the band search and gain trim add half a count before they compare. The band search accepts a trial band (keeps its bit set) when its count reaches 4 N_centre, and then keeps whichever of the two bracketing bands counts nearer the target. When both were already counted during the search, no fifth gate is run.

The gain trim predicts the tuning voltage as a straight line through the two counts. band_fail is set when the target count lies outside the two trim counts, which means the target needs a tuning voltage outside 0.55 to 1.15 V. The pump code is the nearest k on a log scale to 6.5988 N_centre / d, with d the difference of the counts. gain_fail is set when that k lies below -0.5 or above 7.5, or when d is not positive.

## Lock detector and watchdog

A window ends every LOCK_CFG[7:0] fb cycles. The reference count taken at each window end is compared with the one taken at the previous end, and the window passes when the difference lies within one count of the window length and late was never seen in it. The first window after the detector reset only primes the comparison. The verdict passes four registers on its way to the timers, so lock and lol move four fb cycles after the window ends.

The watchdog counts fb cycles since the synchronised reference count last changed. With the loop closed, hold is asserted after 3 such cycles and lol after 8. With the loop open, both limits are 8. In fractional lock at a ratio of 9 the count reaches 2 at most (one fb period of 15 ns without a reference edge, and one more when the synchroniser resolves late).

hold stays set until the reference domain has seen it and raised resume. When the reference returns to a closed loop, the sequencer clears the modulator for a cycle, raises realign two cycles after enabling it again, and raises resume on the restart edge. The feedback domain then clears hold and starts a fresh lock window about six fb cycles later, once the reference count pipeline holds only samples taken after the restart, so the first window counts. The sequencer releases hold on the next falling reference edge after hold clears, and the codes are kept throughout. When the loss happened during calibration the sequence reruns from the band search, and in IDLE or after a failed calibration it stays where it was.
