"""Restart calibration when lock does not return"""

from driver import host

GAP_S = 20e-6
LOL_WAIT_S = 10e-6

# The oscillator comes back this much fast, beyond what the kept band can pull
OFFSET = 0.20


def run(bench):
    if not bench.first_lock(bench.config(16.0), "N = 16 for 800 MHz"):
        return
    bench.wait(3e-6)
    before = bench.read(host.CODES)
    bench.say(f"CODES 0x{before:04x}")

    # Stop the reference and move the oscillator while it is away
    t_last, t_return = bench.stop_reference(GAP_S)
    bench.board.loop.frequency_offset = OFFSET
    bench.say(f"oscillator moved {OFFSET * 100:+.0f} % in the model")
    code, lol_s = bench.wait_loss(LOL_WAIT_S)
    if not bench.check("lol_seen", code == host.OK, bench.error_name(code)):
        return
    bench.figure("unlock_flag_us", (lol_s - t_last) * 1e6)

    code, recovery = bench.recover()
    if not bench.check("recovered", code == host.OK, bench.error_name(code)):
        return
    bench.check("restarted", recovery.restarted == 1)
    bench.figure("restart_lock_us", (recovery.lock_ns - bench.device.contents.start_ns) * 1e-3)
    after = bench.read(host.CODES)
    bench.say(f"CODES 0x{after:04x}")
    bench.check("new_band", (after & 0xF) != (before & 0xF), f"band {before & 0xF} before, {after & 0xF} after")
    error = bench.frequency_error(16.0)
    bench.check("frequency_800", abs(error) < 1e-3, f"{error * 100:+.4f} % from 800 MHz")
