"""Retune from 800 to 900 MHz while locked"""

from driver import host


def run(bench):
    if not bench.first_lock(bench.config(16.0), "N = 16 for 800 MHz"):
        return
    bench.wait(2e-6)
    before = bench.read(host.CODES)
    bench.say(f"CODES 0x{before:04x} at 800 MHz")

    # Write the new word and start while locked
    t_retune = bench.board.now
    bench.say("program N = 18 for 900 MHz and start while locked")
    code, lock_s = bench.program(bench.config(18.0))
    if not bench.check("relocks_at_900", code == host.OK, bench.error_name(code)):
        return
    bench.figure("retune_us", lock_s * 1e6)
    after = bench.read(host.CODES)
    bench.say(f"CODES 0x{after:04x} at 900 MHz")

    # Start must drop lock before any code moves
    samples = bench.samples_between(t_retune, bench.board.now)
    first_move = next((k for k, values in enumerate(samples) if values["band"] != samples[0]["band"] or values["cp_code"] != samples[0]["cp_code"]), None)
    dropped = first_move is not None and not samples[first_move]["lock"]
    bench.check("lock_low_before_codes_move", dropped, f"first code move at sample {first_move}")
    bench.check("no_lol_on_retune", not any(values["lol"] for values in samples))
    error = bench.frequency_error(18.0)
    bench.check("frequency_900", abs(error) < 1e-3, f"{error * 100:+.4f} % from 900 MHz")
