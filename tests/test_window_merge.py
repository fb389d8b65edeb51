"""Window bench: the two code ranges set in the deck and merged into the bench's figures"""

import pathlib

import pytest

from benches import window
from benches.spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def printed(**changes):
    figures = {"bound0_ns": 0.0, "bound1_ns": 0.0, "bound2_ns": 0.0, "bound3_ns": 0.0, "bound_skew_ps": 10.0,
               "missed": 0, "false_sets": 0, "clear_failures": 0, "missed_nominal": 0,
               "failed_runs": 0, "power_uw": -1}
    figures.update(changes)
    return figures


def test_merge_known_answer():
    print("each bound from the run that bisected it, counts added, the larger skew, power from code 1")
    low = printed(bound0_ns=2.6, bound1_ns=5.1, bound_skew_ps=120.0, missed=1, false_sets=2, power_uw=31.0)
    high = printed(bound2_ns=7.4, bound3_ns=9.9, bound_skew_ps=80.0, missed=2, clear_failures=1, failed_runs=1)
    merged = window.merge([(0, 2, low), (2, 4, high)])
    assert [merged[f"bound{code}_ns"] for code in range(4)] == [2.6, 5.1, 7.4, 9.9]
    assert merged["bound_skew_ps"] == 120.0
    assert merged["missed"] == 3 and merged["false_sets"] == 2 and merged["clear_failures"] == 1
    assert merged["failed_runs"] == 1
    assert merged["power_uw"] == 31.0


def test_merge_takes_the_larger_skew_in_both_orders():
    first = printed(bound_skew_ps=50.0, power_uw=30.0)
    second = printed(bound_skew_ps=300.0)
    assert window.merge([(0, 2, first), (2, 4, second)])["bound_skew_ps"] == 300.0
    assert window.merge([(2, 4, second), (0, 2, first)])["bound_skew_ps"] == 300.0
    first["bound_skew_ps"], second["bound_skew_ps"] = 300.0, 50.0
    assert window.merge([(0, 2, first), (2, 4, second)])["bound_skew_ps"] == 300.0


def test_merge_refuses_a_code_left_out_or_run_twice():
    with pytest.raises(BenchError):
        window.merge([(0, 2, printed())])
    with pytest.raises(BenchError):
        window.merge([(0, 3, printed()), (2, 4, printed())])


def test_parse_needs_every_figure_and_a_number():
    text = "\n".join(f"{name} = 1.5" for name in window.PRINTED)
    assert window.parse_figures(text)["bound1_ns"] == 1.5
    with pytest.raises(BenchError):
        window.parse_figures(text.replace("bound2_ns = 1.5", ""))
    with pytest.raises(BenchError):
        window.parse_figures(text.replace("missed = 1.5", "missed = nan"))
    with pytest.raises(BenchError):
        window.parse_figures(text.replace("power_uw = 1.5", "power_uw = 1.5e"))
    with pytest.raises(BenchError):
        window.parse_figures("")


def test_deck_range_is_set_once_in_the_real_deck():
    text = (ROOT / "benches" / "window.sp").read_text()
    ranged = window.deck_for(text, 2, 4)
    assert "let code_first = 2\n" in ranged and "let code_end = 4\n" in ranged
    assert ranged.count("let code_first") == 1
    with pytest.raises(BenchError):
        window.deck_for(text.replace("let code_end = 4", ""), 0, 2)


def test_circuit_goes_after_the_title():
    deck = window.with_circuit("* title\nbody\n", "h.spice", "n.spice")
    assert deck.splitlines()[:4] == ["* title", ".include h.spice", ".include n.spice", "body"]
