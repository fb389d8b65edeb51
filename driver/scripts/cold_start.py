"""Cold start at 600, 800 and 900 MHz"""

from driver import host

TARGETS_MHZ = (600, 800, 900)


def run(bench):
    times = []
    for target in TARGETS_MHZ:
        n_value = target * 1e6 / bench.params["ref_hz"]
        bench.power_up()
        bench.say(f"program N = {n_value:g} for {target} MHz and start")
        code, lock_s = bench.program(bench.config(n_value))
        if not bench.check(f"locks_{target}", code == host.OK, bench.error_name(code)):
            times.append(None)
            continue
        times.append(lock_s * 1e6)
        bench.figure(f"cold_start_{target}_us", lock_s * 1e6)

        # Check the frequency over the microsecond after lock
        error = bench.frequency_error(n_value)
        bench.check(f"frequency_{target}", abs(error) < 1e-3, f"{error * 100:+.4f} % from {target} MHz")

    if None not in times:
        bench.figure("cold_start_us", host.worst(times))
