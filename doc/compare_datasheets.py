#!/usr/bin/env python3
# Datasheet figures before and after
import argparse
import pathlib
import sys

HEADING = "## Results by corner"
CORNERS = ("tt", "ss", "ff")


class CompareError(Exception):
    pass


def corner_figures(text, label):
    """{row: (tt, ss, ff)} from the results table of a datasheet written by doc/datasheet.py."""
    lines = text.splitlines()
    try:
        start = lines.index(HEADING)
    except ValueError:
        raise CompareError(f"{label}: no '{HEADING}' section") from None

    # Find the table's header, then read rows up to the first line that is not a table line
    rows = {}
    header = None
    for line in lines[start + 1:]:
        if header is None:
            if line.startswith("| Row |"):
                header = [cell.strip() for cell in line.strip("|").split("|")]
            continue
        if not line.startswith("|"):
            break
        if set(line) <= set("|- "):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CompareError(f"{label}: unparsed row: {line}")
        row = dict(zip(header, cells))
        name = row["Row"].strip("`")
        # A row of a second configuration carries its name in the run cell, as in "vco (cuylo_vco)"
        if row["Run"].endswith(")") and "(" in row["Run"]:
            name += " " + row["Run"][row["Run"].rindex("("):]
        if name in rows:
            raise CompareError(f"{label}: row {name} twice")
        rows[name] = tuple(row[corner] for corner in CORNERS)
    if not rows:
        raise CompareError(f"{label}: the results table has no rows")
    return rows


def table(before, after):
    """Markdown lines: every row of either datasheet, its figures before and after, and whether they moved."""
    lines = ["| row | tt before | tt after | ss before | ss after | ff before | ff after | moved |",
             "|---|---|---|---|---|---|---|---|"]
    for name in list(before) + [name for name in after if name not in before]:
        old = before.get(name)
        new = after.get(name)
        if old is None:
            moved = "new row"
        elif new is None:
            moved = "row split or removed"
        else:
            moved = "yes" if old != new else ""
        old = old or ("",) * 3
        new = new or ("",) * 3
        cells = [cell for pair in zip(old, new) for cell in pair]
        lines.append(f"| `{name}` | " + " | ".join(cells) + f" | {moved} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the corner figures of two datasheets")
    parser.add_argument("before")
    parser.add_argument("after")
    args = parser.parse_args(argv)
    try:
        before = corner_figures(pathlib.Path(args.before).read_text(), args.before)
        after = corner_figures(pathlib.Path(args.after).read_text(), args.after)
    except (OSError, CompareError) as error:
        print(f"compare_datasheets: {error}", file=sys.stderr)
        return 1
    print(f"compare_datasheets: {len(before)} rows before, {len(after)} after", file=sys.stderr)
    print("\n".join(table(before, after)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
