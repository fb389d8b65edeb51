"""Static phase error, current mismatch and pump currents from the pump bench log"""

import math
import os
import pathlib
import sys

CODES = tuple(range(8))
VOLTAGES = (0.50, 0.85, 1.20)
STEP = 200e-12
FAILED = 1e29
# Values on a point line by run kind: a corner run reads the charges, currents
# and dump level, and a mismatch sample the charges alone
VALUES = {"corner": 6, "sample": 3}


class PumpLogError(ValueError):
    pass


def run_kind(text):
    """The kind that the deck's one pump_run line names."""
    kinds = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "pump_run":
            continue
        if len(words) != 2 or words[1] not in VALUES:
            raise PumpLogError(f"line {number}: expected pump_run corner or pump_run sample")
        kinds.append(words[1])
    if len(kinds) != 1:
        raise PumpLogError(f"expected one pump_run line, found {len(kinds)}")
    return kinds[0]


def parse_points(text):
    """Read the run kind and every pump_point line into {(code, vctrl): values}.

    A corner run's values are (q0, qminus, qplus, iup, idn_signed, dump), a sample's (q0, qminus, qplus).
    """
    kind = run_kind(text)
    fields = 3 + VALUES[kind]
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "pump_point":
            continue
        if len(words) != fields:
            raise PumpLogError(f"line {number}: expected {fields} fields in a {kind} run, got {len(words)}")
        try:
            code = int(words[1])
            vctrl = round(float(words[2]), 3)
            values = tuple(float(word) for word in words[3:])
        except ValueError as error:
            raise PumpLogError(f"line {number}: {error}") from error
        if any(not math.isfinite(value) or abs(value) >= FAILED for value in values):
            raise PumpLogError(f"line {number}: a measurement failed")
        if (code, vctrl) in points:
            raise PumpLogError(f"line {number}: code {code} at {vctrl} V seen twice")
        points[(code, vctrl)] = values
    wanted = {(code, vctrl) for code in CODES for vctrl in VOLTAGES}
    missing = sorted(wanted - set(points))
    if missing:
        raise PumpLogError(f"missing points: {missing}")
    return kind, points


def zero_crossing(q_minus, q_zero, q_plus, step=STEP):
    """Feedback offset where the net charge crosses zero, from charges at -step, 0 and +step."""
    if not q_minus < q_plus:
        raise PumpLogError("charge does not rise with the feedback delay")
    if q_zero >= 0:
        low, high, t_low = q_minus, q_zero, -step
    else:
        low, high, t_low = q_zero, q_plus, 0.0
    if not low < high:
        raise PumpLogError("charge does not rise with the feedback delay")
    return t_low - low * step / (high - low)


def figures(kind, points):
    """Worst static phase error, and in a corner run the worst mismatch, the code 0 and 7 currents at 0.85 V and the dump offset."""
    spe = {key: zero_crossing(values[1], values[0], values[2]) for key, values in points.items()}
    worst_spe = max(spe, key=lambda key: abs(spe[key]))
    results = {"spe_max_ps": abs(spe[worst_spe]) * 1e12}
    if kind == "sample":
        return results, spe, worst_spe

    mismatch = {}
    for key, (_, _, _, i_up, i_down_signed, _) in points.items():
        i_down = -i_down_signed
        if i_up <= 0 or i_down <= 0:
            raise PumpLogError(f"code {key[0]} at {key[1]} V: a pump current has the wrong sign")
        mismatch[key] = 200.0 * (i_up - i_down) / (i_up + i_down)
    worst_mismatch = max(mismatch, key=lambda key: abs(mismatch[key]))

    def current(code):
        i_up, i_down_signed = points[(code, 0.85)][3:5]
        return 0.5 * (i_up - i_down_signed)

    results.update({
        "mismatch_max_pct": abs(mismatch[worst_mismatch]),
        "icp_min_ua": current(0) * 1e6,
        "icp_max_ua": current(7) * 1e6,
        "dump_offset_mv": (points[(0, 0.85)][5] - 0.85) * 1e3,
    })
    return results, spe, worst_spe


def main(argv):
    if len(argv) > 1:
        log = pathlib.Path(argv[1])
    else:
        if not os.environ.get("SIGNOFF_DIR"):
            raise PumpLogError("SIGNOFF_DIR is not set")
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"reading {log}", file=sys.stderr)
    kind, points = parse_points(log.read_text())
    print(f"{kind} run", file=sys.stderr)
    results, spe, worst = figures(kind, points)
    for (code, vctrl), value in sorted(spe.items()):
        print(f"code {code} at {vctrl:.2f} V: {value * 1e12:+.1f} ps", file=sys.stderr)
    print(f"worst at code {worst[0]}, {worst[1]:.2f} V", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PumpLogError, OSError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
