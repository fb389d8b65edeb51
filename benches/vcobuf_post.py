"""Buffer duty cycle and power from the vcobuf bench log"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from benches.spice import BenchError  # noqa: E402

JUDGED_HZ = (600e6, 1000e6)
TARGET_HZ = 800e6
MIN_POINTS = 4


def parse_points(text):
    """(frequency, duty, buffer watts) from 'duty BAND VTUNE FREQ DUTY BUF_W' lines."""
    points = []
    for number, words in spice.tagged_lines(text, "duty", 6):
        try:
            freq, duty, buf_w = (float(word) for word in words[3:])
        except ValueError as error:
            raise BenchError(f"line {number}: unparsed point: {' '.join(words)}") from error
        if freq <= 0 or not 0 < duty < 1 or buf_w <= 0:
            raise BenchError(f"line {number}: non-physical point: {' '.join(words)}")
        points.append((freq, duty, buf_w))
    if not points:
        raise BenchError("no duty points in the log")
    return points


def figures(points):
    judged = [point for point in points if JUDGED_HZ[0] <= point[0] <= JUDGED_HZ[1]]
    if len(judged) < MIN_POINTS:
        raise BenchError(f"only {len(judged)} points between 600 and 1000 MHz")
    duties = [point[1] * 100 for point in judged]
    ordered = sorted(judged)
    power = None
    for (f_low, _, p_low), (f_high, _, p_high) in zip(ordered, ordered[1:]):
        if f_low <= TARGET_HZ <= f_high and f_high > f_low:
            power = p_low + (TARGET_HZ - f_low) / (f_high - f_low) * (p_high - p_low)
            break
    if power is None:
        raise BenchError("no points between 600 and 1000 MHz on both sides of 800 MHz")
    return {
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "duty_error_pct": max(abs(duty - 50) for duty in duties),
        "power_mw": power * 1e3,
        "points_judged": len(judged),
    }


def main(argv):
    log, text = spice.run_log(argv)
    points = parse_points(text)
    print(f"duty points from {log}")
    for freq, duty, buf_w in sorted(points):
        print(f"  {freq / 1e6:7.1f} MHz  duty {duty * 100:5.2f} %  buffer {buf_w * 1e3:5.3f} mW")
    for name, value in figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"vcobuf_post: {error}", file=sys.stderr)
        sys.exit(1)
