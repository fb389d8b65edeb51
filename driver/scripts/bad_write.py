"""Refused writes while locked"""

from driver import host

RESERVED_ADDRESS = 0x0A
BAD_WRITES = (
    (RESERVED_ADDRESS, 0x1234, "reserved address"),
    (host.DIV_INT, 19, "N above 18"),
    (host.DIV_INT, 11, "N below 12"),
)


def registers(bench):
    return {address: bench.read(address) for address in range(host.CODES + 1)}


def run(bench):
    if not bench.first_lock(bench.config(16.0), "N = 16 for 800 MHz"):
        return
    bench.wait(1e-6)
    before = registers(bench)
    t_first = bench.board.now

    # Write each bad value and expect the refusal code
    refused = 0
    for address, value, what in BAD_WRITES:
        bench.say(f"try {what}")
        code = bench.write(address, value)
        if bench.check(f"refused_{what.replace(' ', '_')}", code == host.ERR_REFUSED, bench.error_name(code)):
            refused += 1
    bench.figure("refused_writes", refused)

    after = registers(bench)
    changed = [f"0x{address:02x}: 0x{before[address]:04x} to 0x{after[address]:04x}" for address in before if after[address] != before[address]]
    bench.figure("changed_registers", len(changed))
    bench.check("nothing_changed", not changed, "; ".join(changed))
    bench.check("refused_flag_cleared", not after[host.STATUS] & host.WRITE_REFUSED, f"STATUS 0x{after[host.STATUS]:04x}")

    samples = bench.samples_between(t_first, bench.board.now)
    drops = sum(1 for values in samples if not values["lock"])
    bench.figure("unlocked_samples", drops)
    bench.check("lock_held", drops == 0)

    # A legal write is still taken
    code = bench.write(host.WD_BOUND, before[host.WD_BOUND])
    bench.check("legal_write_taken", code == host.OK, bench.error_name(code))
