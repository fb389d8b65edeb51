"""Tests of the oscillator decks' agreement."""

import pathlib
import re

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
WHOLE = BENCHES / "vco.sp"
SHORT = {"vco_ends.sp": "0.50 1.20", "vco_slope.sp": "0.50 0.55 0.64 0.745 0.85 0.955 1.06 1.15"}
RULES = ("let tstop = ", "let tmax = ", "tran ", "meas tran ", "let tstop_long = ", "let freq = ",
         "set f_", "let f_", "echo \"point ")


def circuit(text):
    """Deck lines between the title and the control block."""
    lines = text.splitlines()
    return lines[1:lines.index(".control")]


def sweep(text):
    """Lines of the tuning sweep, from the band loop to its end."""
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15")
    depth, end = 0, start
    for end in range(start, len(lines)):
        if lines[end].startswith(("foreach ", "if ")):
            depth += 1
        elif lines[end] == "end":
            depth -= 1
            if depth == 0:
                break
    return lines[start:end + 1]


def rules(lines):
    return [line for line in lines if line.startswith(RULES)]


@pytest.mark.parametrize("name", sorted(SHORT))
def test_short_deck_holds_the_same_circuit(name):
    print(f"checking that {name} simulates the tuning bench's circuit")
    assert circuit((BENCHES / name).read_text()) == circuit(WHOLE.read_text())


@pytest.mark.parametrize("name", sorted(SHORT))
def test_short_deck_keeps_the_step_and_stop_rules(name):
    print(f"checking that {name} reads each point as the tuning bench does")
    whole = sweep(WHOLE.read_text())
    short = sweep((BENCHES / name).read_text())
    assert rules(short) == rules(whole)
    assert f"foreach tune {SHORT[name]}" in short


@pytest.mark.parametrize("name", sorted(SHORT))
def test_short_deck_points_are_in_the_whole_sweep(name):
    whole = re.search(r"foreach tune ([0-9. ]+)", WHOLE.read_text()).group(1).split()
    assert set(SHORT[name].split()) <= set(whole)
    assert SHORT[name].split()[0] == whole[0]


def test_changed_rule_is_caught():
    print("checking that a changed stop is seen")
    text = WHOLE.read_text()
    changed = text.replace("let tstop = 12 / $f_stop", "let tstop = 6 / $f_stop", 1)
    assert changed != text
    assert rules(sweep(changed)) != rules(sweep(text))
