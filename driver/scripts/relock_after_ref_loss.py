"""Relock after 20 us without reference, spread on"""

from driver import host

N_VALUE = 16.04
SPREAD_DEPTH = 327
GAP_S = 20e-6
LOL_WAIT_S = 10e-6
SPREAD_PERIOD_S = 1 / 32e3


def run(bench):
    config = bench.config(N_VALUE, spread=SPREAD_DEPTH, spread_enable=True)
    if not bench.first_lock(config, f"N = {N_VALUE} with 0.5 % spread"):
        return
    bench.wait(3e-6)
    codes = bench.read(host.CODES)
    bench.say(f"CODES 0x{codes:04x}")
    locked = bench.board.samples[-1][2]

    # Stop the reference and wait for the pin
    t_last, t_return = bench.stop_reference(GAP_S)
    code, lol_s = bench.wait_loss(LOL_WAIT_S)
    if not bench.check("lol_seen", code == host.OK, bench.error_name(code)):
        return
    bench.figure("unlock_flag_us", (lol_s - t_last) * 1e6)

    # Let the driver wait for the bus and the relock
    code, recovery = bench.recover()
    if not bench.check("recovered", code == host.OK, bench.error_name(code)):
        return
    bench.check("relocked_without_restart", not recovery.restarted)
    bench.figure("relock_us", (recovery.lock_ns * 1e-9 - t_return) * 1e6)

    gap = bench.samples_between(t_last + bench.board.period, t_return)
    moved = [name for name in host.CODE_NAMES if any(values[name] != locked[name] for values in gap)]
    bench.check("codes_kept_in_gap", not moved, f"moved {moved}")
    bench.check("hold_in_gap", gap[-1]["hold"] and not gap[-1]["lock"], "hold high and lock low at the end of the gap")
    after = bench.read(host.CODES)
    bench.check("codes_kept_after", after == codes, f"CODES 0x{codes:04x} before, 0x{after:04x} after")

    # Hold lock over a whole spread period
    t_relock = bench.board.now
    bench.wait(SPREAD_PERIOD_S)
    held = bench.samples_between(t_relock, bench.board.now)
    bench.check("lock_held_with_spread", all(values["lock"] and not values["lol"] for values in held))
    status = bench.read(host.STATUS)
    bench.say(f"STATUS 0x{status:04x}")
