import pytest

from benches import spice

NETLIST = """* two cells
.subckt keep a b
r1 a b 1k
.ends keep
.subckt drop a b
r1 a b 2k
.ends drop
"""


def test_drop_subcircuits():
    print("dropping one subcircuit keeps the other whole")
    text = spice.drop_subcircuits(NETLIST, ["drop"])
    assert ".subckt keep a b" in text and "r1 a b 1k" in text
    assert "drop" not in text and "2k" not in text


def test_drop_subcircuits_needs_ends():
    print("a subcircuit with no .ends is an error")
    with pytest.raises(spice.BenchError):
        spice.drop_subcircuits(".subckt drop a b\nr1 a b 1k\n", ["drop"])


def test_measured_reads_the_last_value():
    print("the last 'name = value' line wins, a missing name fails")
    log = "freq_hz = 1.0e9\nother = 2\nfreq_hz = 8.0e8\n"
    assert spice.measured(log, "freq_hz") == pytest.approx(8e8)
    with pytest.raises(spice.BenchError):
        spice.measured(log, "period")


def test_run_fails_on_ngspice_errors(tmp_path):
    print("a deck with an unknown subcircuit fails the run")
    deck = "* bad\nx1 a 0 missing_cell\nv1 a 0 1\n.op\n.end\n"
    with pytest.raises(spice.BenchError):
        spice.run(tmp_path, "bad", deck)


def test_run_fails_when_a_replacement_is_ignored(tmp_path):
    print("a second definition of a replaced subcircuit fails the run")
    deck = ("* twice\n.subckt cell a\nr1 a 0 1k\n.ends cell\n.subckt cell a\nr1 a 0 2k\n.ends cell\n"
            "x1 a cell\nv1 a 0 1\n.control\nop\nprint i(v1)\n.endc\n.end\n")
    text = spice.run(tmp_path, "twice", deck)
    assert "redefinition" in text
    with pytest.raises(spice.BenchError):
        spice.run(tmp_path, "twice", deck, replaced=["cell"])


def test_environment_needs_the_signoff_variables(monkeypatch):
    print("a bench started without the corner's files fails")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.BenchError):
        spice.environment()
