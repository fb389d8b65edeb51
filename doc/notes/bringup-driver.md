# Bring-up driver

The bring-up driver (driver/cuylo.c) is the C code that software runs to bring the clock generator up. It sees only what a processor would see: the registers through the APB port, a delay, a timer and the lol pin. For bring-up it is built with g++ into a shared library (build/driver/libcuylo_bringup.so) together with the logic, Verilated from rtl/files.f with cuylo_logic at the top, and a small board that turns the driver's register accesses into APB transfers on the logic's pins.

Python loads the library through ctypes and closes the logic around the event-driven loop model (model/events.py), stepping it once per reference period exactly as the logic bench does. It drives ref_clk, fb, late, vlow and vhigh at the times the model computes and reads the logic outputs after each reference edge. Whenever the driver waits, for a delay or for a bus transfer, the board calls the host's advance callback, which runs whole reference periods of the loop. The model's parameters come from model/params/tt.json, or from tests/cases/logic_params.json while that file is absent.

## Bringing the part up

To bring the part up from reset, follow these steps:

1. Fill a `cuylo_config` with the divide word, the spread depth and the lock windows. `cuylo_default_config` gives N = 16, no spread, the reset lock windows and tracking on.
2. Call `cuylo_program`, which writes DIV_INT, DIV_FRAC, SPREAD and LOCK_CFG, writes CTRL with start set, and polls STATUS until lock.
3. Watch the lol pin, and call `cuylo_recover` when it rises.

Every write is followed by a read of STATUS. A refused write returns `CUYLO_ERR_REFUSED` after the driver has cleared STATUS.write_refused through CTRL[4], so the next write starts clean. CTRL is written whole, so the driver keeps spread_en and track_en from the configuration and writes them back with every start, lol_clr and refusal clear.

To retune, call `cuylo_program` again with the new divide word while locked. Start drops lock before any code moves and reruns the band search and the gain trim.

When the reference stops, the bus stops with it, so the driver waits for lol on the pin (`cuylo_wait_loss`). `cuylo_recover` then reads STATUS. That read is held on the bus until the reference returns, and its word is dropped because the flag synchroniser was not clocked during the gap (see the note on the stale status after a reference loss). The driver waits `flag_delay_ns` (100 ns) and polls for lock for up to `relock_limit_ns` (6 us). If lock does not return in that time, it writes start and waits up to `lock_limit_ns` (60 us) for a full calibration. In either case it clears lol through CTRL[2] and checks that STATUS shows it cleared.

Every wait in the driver is a bounded number of polls, spaced by `poll_ns` (20 ns).

## Driver calls

| call | what it does |
|---|---|
| `cuylo_init(device, port)` | binds the platform's port and sets the default limits |
| `cuylo_default_config(config)` | N = 16, no spread, LOCK_CFG 0x2420, tracking on |
| `cuylo_read(device, address, value)` | one register read |
| `cuylo_write(device, address, value)` | one register write, checked against STATUS.write_refused |
| `cuylo_status(device, status)` | reads STATUS |
| `cuylo_codes(device, band, cp_code, fine)` | reads CODES and splits it |
| `cuylo_configure(device, config)` | writes DIV_INT, DIV_FRAC, SPREAD and LOCK_CFG and keeps spread_en and track_en for the start |
| `cuylo_start(device)` | writes CTRL with start set and notes the time |
| `cuylo_wait_lock(device, limit_ns, lock_ns)` | polls STATUS until lock, band_fail or gain_fail |
| `cuylo_program(device, config, lock_ns)` | configure, start and wait for lock within `lock_limit_ns` |
| `cuylo_wait_loss(device, limit_ns, lol_ns)` | polls the lol pin |
| `cuylo_recover(device, recovery)` | waits for the bus, for relock or a recalibration, then clears lol |
| `cuylo_clear_lol(device)` | writes CTRL[2] and waits for lol to clear in STATUS |
| `cuylo_error_name(code)` | text of an error code |

The port (`cuylo_port`) gives the driver `read`, `write`, `delay_ns`, `now_ns`, `lol_pin` and `log`. On the bring-up board a transfer takes three reference periods, and one that gets no reference edge for 5000 periods (100 us) returns `CUYLO_ERR_BUS`.

## Error codes

| code | name | meaning |
|---|---|---|
| 0 | CUYLO_OK | done |
| -1 | CUYLO_ERR_REFUSED | the logic refused the write, and write_refused has been cleared |
| -2 | CUYLO_ERR_BUS | a transfer did not complete, because the reference is missing |
| -3 | CUYLO_ERR_LOCK_TIMEOUT | no lock within the limit |
| -4 | CUYLO_ERR_BAND_FAIL | STATUS.band_fail is set |
| -5 | CUYLO_ERR_GAIN_FAIL | STATUS.gain_fail is set |
| -6 | CUYLO_ERR_NO_LOL | the lol pin stayed low for the whole wait |
| -7 | CUYLO_ERR_LOL_STUCK | lol is still set after CTRL[2] |
| -8 | CUYLO_ERR_ARGUMENT | a lock window field does not fit LOCK_CFG |

The driver does not check the divide word or the spread depth against the logic's ranges. It writes them and reports the logic's refusal, so the register block stays the one place that holds the rules.

## Running the scripts

    make bringup SCRIPT=relock_after_ref_loss

builds the library when the RTL or the driver has changed, then runs one script. Without SCRIPT every script runs. `make bringup-library` only builds, and prints the Verilator build time, which is also kept in build/driver/verilator_build.log. It took 4.8 to 7.2 s on this machine beside a continuous integration run, and the driver and board compile and link in about 1.3 s more. Each script prints every driver step with its time (`t=  0.160 us  write DIV_INT 16`), its checks and its figures, and the command exits non-zero when a check fails or the library cannot be loaded.

| script | what it runs |
|---|---|
| cold_start | reset, then N = 12, 16 and 18 (600, 800 and 900 MHz), each on a fresh board, with the frequency checked within 0.1 % after lock |
| retune | locked at 800 MHz, then N = 18 and start, with lock low before any code moves and no lol |
| bad_write | locked at 800 MHz, then a write to 0x0A and DIV_INT writes of 19 and 11, with every register, the codes and lock unchanged |
| relock_after_ref_loss | locked at N = 16.04 (802 MHz) with 0.5 % spread, then 20 us without reference, with lol, relock, codes kept and lock held over a spread period |
| relock_restart | as above at N = 16 without spread, with the model's oscillator moved 20 % fast during the gap, so lock cannot return on the kept band and the driver restarts calibration |

`python3 -m pytest -q tests/test_bringup.py` builds the library, runs every script and holds its times to the cold_start, relock and unlock_flag rows of signoff/cuylo.limits.toml. Retune and the recalibration are held to the cold start limit. It also runs relock_after_ref_loss inside pytest and checks that the driver saw lock and lol no earlier than the pins and no more than 0.2 us after them. The test also loads a missing, truncated, foreign and garbled library, each of which must stop with a clear error.

## Results

The figures come from `make bringup` on the logic and model as committed with this note, at 03:40 UTC on 23 December 2026, with model/params/tt.json (the model bench's parameters from the schematic blocks at tt, which give the oscillator no start-up time). The second column comes from `python3 -m driver.bringup all --params tests/cases/logic_params.json` in the same tree, whose test inputs give the oscillator 1.2 us of start-up after en and 0.4 us for the fine step with settle high. They are model figures with the Verilated logic, measured as the driver saw them, so each time includes up to three reference periods of polling and bus latency.

| figure | model/params/tt.json | tests/cases/logic_params.json | limit |
|---|---|---|---|
| cold start at 600, 800 and 900 MHz, from the start write | 20.26, 22.10 and 20.26 us | 20.26, 20.26 and 21.54 us | 30 us |
| retune from 800 to 900 MHz, from the start write | 20.26 us | 21.54 us | 30 us |
| refused writes, registers changed, periods without lock | 3, 0 and 0 | 3, 0 and 0 | 3, 0 and 0 |
| lol seen after the last reference edge, 802 MHz with spread | 0.24 us | 0.24 us | 3 us |
| relock after the first returning edge, 802 MHz with spread | 3.00 us | 3.02 us | 6 us |
| recalibration after no relock within 6 us, from the start write | 20.90 us | 22.10 us | 30 us |

Every script passed in both runs, in 0.6 to 2.3 s of host time each. The retune and the recalibration take 0.72 us longer than before because a rerun now waits the full 100 reference cycles of the start-up wait, not 64.

The logic bench reads 22.0 us for the cold start at 800 MHz, and 0.28 and 2.96 us for lol and relock at 802 MHz, from the pins. The gap of the bring-up script starts at a different point of the lock windows, which is why lol is seen earlier here.

## Limits

The scripts run at tt with one parameter file. The model has no noise and its drift monitor no hysteresis. The driver's timer and delays are whole reference periods of the model (20 ns).
