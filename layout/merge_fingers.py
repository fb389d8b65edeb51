"""Parallel fingers of an extracted netlist merged into one transistor each"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAM = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_mos(line, number):
    """Drain, gate, source, body, model and sizes of one transistor line."""
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"line {number}: too few fields for a transistor: {line}")
    name, drain, gate, source, body, model = words[:6]
    sizes = {}
    for word in words[6:]:
        found = PARAM.match(word)
        if not found:
            raise MergeError(f"line {number}: unparsed parameter {word!r}: {line}")
        suffix = (found.group(3) or "").lower()
        sizes[found.group(1)] = float(found.group(2)) * SCALE.get(suffix, 1.0)
    missing = [key for key in ("w", "l") if key not in sizes]
    if missing:
        raise MergeError(f"line {number}: transistor without {', '.join(missing)}: {line}")
    if "nf" in sizes or "m" in sizes:
        raise MergeError(f"line {number}: already merged: {line}")
    return name, drain, gate, source, body, model, sizes


def merge(text):
    """The netlist with every group of parallel fingers of one model, length and
    finger width written as one transistor of nf fingers."""
    groups = {}
    order = []
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and MOS.match(words[5])):
            out.append(line)
            continue
        name, drain, gate, source, body, model, sizes = parse_mos(line, number)

        # source and drain are interchangeable, so a finger is keyed on the pair in order
        first, second = sorted((drain, source))
        swapped = first != drain
        key = (first, gate, second, body, model, sizes["l"], sizes["w"])
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["nf"] += 1
        for d, s in (("ad", "as"), ("pd", "ps")):
            group[d] += sizes.get(s if swapped else d, 0.0)
            group[s] += sizes.get(d if swapped else s, 0.0)

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        first, gate, second, body, model, length, width = item
        group = groups[item]
        nf = group["nf"]
        lines.append(f"{group['name']} {first} {gate} {second} {body} {model} w={width * nf:.6g} l={length:.6g} "
                     f"nf={nf} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return "\n".join(lines) + "\n", len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            text = source.read()
        before = sum(1 for line in text.splitlines()
                     if line.split()[:1] and line.split()[0][0] in "Xx" and len(line.split()) > 5
                     and MOS.match(line.split()[5]))
        merged, after = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: no transistor in {argv[1]}", file=sys.stderr)
        return 1
    header = f"* fingers merged by layout/merge_fingers.py from {argv[1]}: {before} transistors into {after}\n"
    with open(argv[2], "w") as target:
        target.write(header + merged)
    print(header.strip("* \n"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
