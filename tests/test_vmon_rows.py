"""Monitor crossing rows"""

import itertools
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
PART = ROOT / "signoff" / "parts" / "vmon.toml"
LIMITS = ROOT / "signoff" / "cuylo.limits.toml"
TEMPERATURES = (-40, 125)
SUPPLIES = (1.71, 1.89)


def corners():
    return {corner["name"]: (corner["temp"], corner["vdd"])
            for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def rows():
    return tomllib.loads(PART.read_text())["spec"]


def bounds(row):
    return row.get("min"), row.get("max"), row.get("unit")


def points(row, names):
    """(corner, temperature, supply) of every run that the row asks for."""
    at = row.get("at", {})
    return {(corner, temp, vdd)
            for corner in row.get("corners", names)
            for temp in at.get("temp", [names[corner][0]])
            for vdd in at.get("vdd", [names[corner][1]])}


def judged(text=None):
    """For each figure, the limits of every row that judges it at each point, and the rows' own faults."""
    names = corners()
    specs = tomllib.loads(text)["spec"] if text else rows()
    found, faults = {}, []
    for row in specs:
        if "samples" in row:
            continue
        if "corners" in row and not row.get("reason"):
            faults.append(f"{row['name']} names its corners without a reason")
        for point in points(row, names):
            found.setdefault(row["figure"], {}).setdefault(point, []).append(bounds(row))
    return found, faults


def test_every_point_judged_once_with_the_plain_limits():
    names = corners()
    found, faults = judged()
    assert not faults
    wanted = {(corner, temp, vdd) for corner in names
              for temp, vdd in itertools.product(TEMPERATURES, SUPPLIES)} | {
        (corner, temp, vdd) for corner, (temp, vdd) in names.items()}
    print(f"checking {len(found)} figures at {len(wanted)} points each")
    assert len(found) == 8
    for figure, by_point in found.items():
        assert set(by_point) == wanted, figure
        plain = {bounds(row) for row in rows() if row["figure"] == figure and "at" not in row and "samples" not in row}
        assert len(plain) == 1, figure
        for point, limits in by_point.items():
            assert limits == list(plain), f"{figure} at {point}: {limits}"


def test_the_old_rows_judge_the_plain_corners_twice():
    old = """
[[spec]]
name = "plain"
figure = "vmon.kick_fc"
max = 1
unit = "fC"

[[spec]]
name = "crossings"
figure = "vmon.kick_fc"
max = 1
unit = "fC"
at = {temp = [-40, 125], vdd = [1.71, 1.89]}
"""
    found, faults = judged(old)
    twice = sorted(point for point, limits in found["vmon.kick_fc"].items() if len(limits) > 1)
    print(f"points judged twice by the old rows: {twice}")
    assert twice == [("ff", -40, 1.89), ("ss", 125, 1.71)]
    assert not faults


def test_restricted_row_needs_a_reason():
    text = """
[[spec]]
name = "hot_low"
figure = "vmon.kick_fc"
max = 1
unit = "fC"
corners = ["tt", "ff"]
at = {temp = [125], vdd = [1.71]}
"""
    print("checking that a row restricted to some corners is refused without a reason")
    _, faults = judged(text)
    assert faults == ["hot_low names its corners without a reason"]
