# Registers

The logic is programmed through an APB port clocked by ref_clk. Every access completes in one cycle with pready high, and no access raises an error on the bus. Addresses are word addresses on paddr[5:0] and every register is 16 bits wide.

The register table is in the README. Addresses 0x08 to 0x3F read 0.

## Programming sequence

Write DIV_INT, DIV_FRAC, SPREAD and LOCK_CFG, then write CTRL with start set. Start copies all four registers into the running logic together, so you can write them in any order and at any time without disturbing a running loop. The written values read back at once, but they take effect only at the next start.

Start drops lock at once, before any code changes, and does not set lol. On the next reference edge the sequencer turns on the bias and oscillator (en), raises settle and sets fine to its middle code (64). It then waits 2.0 us (100 reference cycles) before the band search begins, lowers settle as the search begins, runs the gain trim, closes the loop and waits for lock. STATUS.busy is high from the start write until lock is first asserted or a calibration fails. When STATUS.lock rises, spread starts if CTRL.spread_en is set, and drift tracking starts if CTRL.track_en is set.

To retune to a new frequency, write the new divide word and spread depth and set start again. The band search and gain trim rerun with the bias kept on, after the same wait.

## Start-up wait and settle

The settle pin drives the oscillator's filter bypass. While settle is high, a new fine code reaches the oscillator through the bypass, not through the 35 us time constant of the 1.5 MOhm filter. settle is low after reset, rises on every start, and falls on the edge on which the band search begins.

The wait from start to band search is the oscillator's start-up time at its slowest corner plus 25 %. It is counted from the later of en rising and settle rising, and every start restarts it. A second start during the wait therefore never shortens it, even though en and settle are already high. The wait is the parameter START_WAIT_CYCLES of the sequencer, in reference cycles.

When STATUS.track_limit is set, fine has reached code 0 or 127 and drift tracking has stopped. Set start again: fine returns to 64 under settle, so the oscillator has settled at the middle code before the band search counts it.

## Status bits

| bit | name | set by | cleared by |
|---|---|---|---|
| 0 | lock | both lock conditions met in every window of the lock timer | a failing window in every window of the unlock timer, the reference watchdog, or start |
| 1 | lol | lock dropping on failing windows, or the reference watchdog | a write of 1 to CTRL[2] |
| 2 | busy | start | lock, or a failed calibration |
| 3 | band_fail | no band reaches the target between the low and high taps | start |
| 4 | gain_fail | no pump code brings the loop gain within half a trim step of nominal | start |
| 5 | track_limit | fine reaching code 0 or 127, which also stops drift tracking | start |
| 6 | write_refused | a refused write | a write of 1 to CTRL[4] |

lock and lol come from the feedback-clock domain through a two-flop synchroniser, so STATUS shows them two reference cycles late. While the reference is missing the bus does not run, and you see the loss on the lol pin.

After band_fail or gain_fail the loop stays open with hold asserted, and CODES keeps the last band and pump code. Lock is never asserted until a later start succeeds.

## Refused writes

A write is refused when its address is unused (0x08 to 0x3F) or read-only (STATUS, CODES), or when its value is out of range:

| register | refused when |
|---|---|
| CTRL | any of bits [15:5] set |
| DIV_INT | value below 12 or above 18 |
| SPREAD | value above 327 |
| LOCK_CFG | window length below 8, or a zero timer |
| WD_BOUND | any of bits [15:2] set |

A refused write sets STATUS.write_refused and changes nothing else. DIV_FRAC accepts every value.
