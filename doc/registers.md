# Registers

The logic is programmed through an APB port clocked by ref_clk. Every access completes in one cycle with pready high, and no access raises an error on the bus. Addresses are word addresses on paddr[5:0] and every register is 16 bits wide.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x0008 | [0] start (write 1, reads 0), [1] spread_en, [2] lol_clr (write 1, reads 0), [3] track_en, [4] clears write_refused (write 1, reads 0) |
| 0x01 | DIV_INT | RW, applied at start | 16 | [4:0] integer part of N, 12 to 18 |
| 0x02 | DIV_FRAC | RW, applied at start | 0 | [15:0] fraction of N in units of 2^-16 |
| 0x03 | SPREAD | RW, applied at start | 0 | [8:0] down-spread depth as a share of the divide word in units of 2^-16, 0 to 327 (0.5 %) |
| 0x04 | LOCK_CFG | RW, applied at start | 0x2420 | [7:0] window length in fb cycles, 8 to 255; [11:8] lock timer in windows, 1 to 15; [15:12] unlock timer in windows, 1 to 15 |
| 0x05 | WD_BOUND | RW | 1 | [1:0] window bound code (0 to 3 for 2.5, 5, 7.5 and 10 ns) |
| 0x06 | STATUS | RO | 0 | [0] lock, [1] lol, [2] busy, [3] band_fail, [4] gain_fail, [5] track_limit, [6] write_refused |
| 0x07 | CODES | RO | 0x2008 | [3:0] band, [6:4] cp_code, [13:7] fine |

Addresses 0x08 to 0x3F read 0.

## Programming sequence

Write DIV_INT, DIV_FRAC, SPREAD and LOCK_CFG, then write CTRL with start set. Start copies all four registers into the running logic together, so you can write them in any order and at any time without disturbing a running loop. The written values read back at once, but they take effect only at the next start.

Start drops lock at once, before any code changes, and does not set lol. The sequencer then turns on the bias and oscillator (en), waits for the bias, runs the band search and the gain trim, closes the loop and waits for lock. STATUS.busy is high from the start write until lock is first asserted or a calibration fails. When STATUS.lock rises, spread starts if CTRL.spread_en is set, and drift tracking starts if CTRL.track_en is set.

To retune to a new frequency, write the new divide word and spread depth and set start again. The band search and gain trim rerun with the bias kept on.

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
