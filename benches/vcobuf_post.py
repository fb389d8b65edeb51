"""Buffer duty cycle and power from the vcobuf bench log"""

import os
import pathlib
import sys

JUDGED_HZ = (600e6, 1000e6)
TARGET_HZ = 800e6
MIN_POINTS = 4


class PostError(RuntimeError):
    pass


def parse_points(text):
    """(frequency, duty, buffer watts) from 'duty BAND VTUNE FREQ DUTY BUF_W' lines."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "duty":
            continue
        if len(words) != 6:
            raise PostError(f"line {number}: unparsed or failed point: {line.strip()}")
        try:
            freq, duty, buf_w = (float(word) for word in words[3:])
        except ValueError as error:
            raise PostError(f"line {number}: unparsed point: {line.strip()}") from error
        if freq <= 0 or not 0 < duty < 1 or buf_w <= 0:
            raise PostError(f"line {number}: non-physical point: {line.strip()}")
        points.append((freq, duty, buf_w))
    if not points:
        raise PostError("no duty points in the log")
    return points


def figures(points):
    judged = [point for point in points if JUDGED_HZ[0] <= point[0] <= JUDGED_HZ[1]]
    if len(judged) < MIN_POINTS:
        raise PostError(f"only {len(judged)} points between 600 and 1000 MHz")
    duties = [point[1] * 100 for point in judged]
    ordered = sorted(points)
    power = None
    for (f_low, _, p_low), (f_high, _, p_high) in zip(ordered, ordered[1:]):
        if f_low <= TARGET_HZ <= f_high and f_high > f_low:
            power = p_low + (TARGET_HZ - f_low) / (f_high - f_low) * (p_high - p_low)
            break
    if power is None:
        raise PostError("no points on both sides of 800 MHz")
    return {
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "duty_error_pct": max(abs(duty - 50) for duty in duties),
        "power_mw": power * 1e3,
        "points_judged": len(judged),
    }


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise PostError(f"missing {log}")
    points = parse_points(log.read_text(errors="replace"))
    print(f"duty points from {log}")
    for freq, duty, buf_w in sorted(points):
        print(f"  {freq / 1e6:7.1f} MHz  duty {duty * 100:5.2f} %  buffer {buf_w * 1e3:5.3f} mW")
    for name, value in figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"vcobuf_post: {error}", file=sys.stderr)
        sys.exit(1)
