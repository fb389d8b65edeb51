"""Tests of the finger merge of the extracted oscillator."""

import importlib.util
import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = "* vco, extracted by Magic\n.subckt vco a b g vss\n"
NFET = "sky130_fd_pr__nfet_01v8"


def transistors(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(words):
    return dict((key, float(value)) for key, value in (word.split("=") for word in words[6:]))


def test_swapped_finger_adds_its_areas_to_the_right_side():
    text = HEAD + (f"X1 a g b vss {NFET} ad=1 pd=3 as=2 ps=4 w=1 l=2\n"
                   f"X2 b g a vss {NFET} ad=10 pd=30 as=20 ps=40 w=1 l=2\n"
                   "C1 a vss 1f\n.ends\n")
    merged, count = merge_fingers.merge(text)
    assert count == 1
    (words,) = transistors(merged)
    assert words[1:5] == ["a", "g", "b", "vss"]
    got = sizes(words)
    assert got["w"] == 2 and got["nf"] == 2 and got["l"] == 2
    assert got["ad"] == 21 and got["as"] == 12
    assert got["pd"] == 43 and got["ps"] == 34
    assert "C1 a vss 1f" in merged


def test_other_length_gate_or_width_stays_apart():
    text = HEAD + (f"X1 a g b vss {NFET} w=1 l=2\n"
                   f"X2 a g b vss {NFET} w=1 l=1\n"
                   f"X3 a vss b vss {NFET} w=1 l=2\n"
                   f"X4 a g b vss {NFET} w=2 l=2\n"
                   f"X5 a g b vss {NFET} w=1 l=2\n.ends\n")
    merged, count = merge_fingers.merge(text)
    assert count == 4
    widths = sorted((sizes(words)["w"], sizes(words)["l"], words[2]) for words in transistors(merged))
    assert widths == [(1, 1, "g"), (1, 2, "vss"), (2, 2, "g"), (2, 2, "g")]


def test_suffixes_are_scaled():
    text = HEAD + f"X1 a g b vss {NFET} ad=1.5k as=2m w=1 l=2\n.ends\n"
    (words,) = transistors(merge_fingers.merge(text)[0])
    assert sizes(words)["ad"] == 1500 and sizes(words)["as"] == 0.002


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    result = run(tmp_path, HEAD + f"X1 a g b vss {NFET} w=1 l=2\nX2 a g b vss {NFET} w=1 l=2\n.ends\n")
    assert result.returncode == 0, result.stderr
    out = (tmp_path / "out.spice").read_text()
    assert "2 transistors into 1" in out
    assert ".subckt vco a b g vss" in out


def test_garbled_parameter_fails(tmp_path):
    assert run(tmp_path, HEAD + f"X1 a g b vss {NFET} w=1x l=2\n.ends\n").returncode != 0


def test_missing_width_fails(tmp_path):
    assert run(tmp_path, HEAD + f"X1 a g b vss {NFET} l=2\n.ends\n").returncode != 0


def test_missing_or_empty_input_fails(tmp_path):
    assert run(tmp_path, None).returncode != 0
    assert run(tmp_path, HEAD + ".ends\n").returncode != 0
