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


def test_environment_defaults_the_process_to_the_corner(monkeypatch, tmp_path):
    print("a corner without SIGNOFF_PROCESS takes its own name as the process")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    settings = spice.environment()
    assert settings["process"] == "ss" and settings["vdd"] == pytest.approx(1.71)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert spice.environment()["process"] == "ff"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(spice.BenchError):
        spice.environment()


def test_run_writes_data_files(tmp_path):
    print("a data file handed to run is there for the deck to read")
    deck = "* reads a file\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell cat numbers.txt\n.endc\n.end\n"
    text = spice.run(tmp_path, "reader", deck, files={"numbers.txt": "marker 42\n"})
    assert "marker 42" in text


def test_run_log_reads_the_named_folder(tmp_path, monkeypatch):
    print("run.log comes from the folder on the command line, else SIGNOFF_DIR; a missing one fails")
    (tmp_path / "run.log").write_text("point 1 2\n")
    log, text = spice.run_log(["post", str(tmp_path)])
    assert log == tmp_path / "run.log" and text == "point 1 2\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice.run_log(["post"])[1] == "point 1 2\n"
    with pytest.raises(spice.BenchError):
        spice.run_log(["post", str(tmp_path / "empty")])


def test_tagged_lines_need_their_word_count():
    print("tagged lines come back split; a short or failed one is an error")
    text = "chatter\npoint 0 0.5 1e9\nnot a point\npoint 1 0.6 2e9\n"
    found = spice.tagged_lines(text, "point", 4)
    assert found == [(2, ["point", "0", "0.5", "1e9"]), (4, ["point", "1", "0.6", "2e9"])]
    with pytest.raises(spice.BenchError):
        spice.tagged_lines(text + "point 2 failed\n", "point", 4)


def test_cell_source_reads_the_extraction_comment():
    extracted = "* The cells\n* vco, extracted by Magic\n.subckt vco a b\nX0 a b r\n.ends\n"
    schematic = "* The cells\n.subckt vco a b\nR0 a b 1k\n.ends\n"
    assert spice.cell_source(extracted, "vco") == "extracted"
    assert spice.cell_source(schematic, "vco") == "schematic"
    assert spice.cell_source(extracted.replace("Magic", "the project"), "vco") == "extracted"
    assert spice.cell_source(schematic + extracted.replace("vco", "bias"), "vco") == "schematic"
    assert spice.cell_source(extracted.replace("Magic\n", "the project\n* vco\n"), "vco") == "extracted"
    assert spice.cell_source("* bias, extracted by Magic\n* vco\n.subckt vco a b\n.ends\n", "vco") == "schematic"


def test_cell_source_missing_cell_fails():
    with pytest.raises(spice.BenchError):
        spice.cell_source("* nothing\n.subckt bias a\n.ends\n", "vco")


RETRY_DECK = """* retried measure
v1 a 0 pulse(0 1 1n 0.1n 0.1n 0.9n 2n)
r1 a 0 1k
.control
tran 10p 5n
let t_late = -1
meas tran t_late when v(a)=0.5 rise=10
tran 10p 30n
let t_late = -1
meas tran t_late when v(a)=0.5 rise=10
echo "late $&t_late"
.endc
.end
"""


def test_run_lets_a_retried_measure_miss_once(tmp_path):
    print("a retried measure's first miss is not an error, other misses are")
    text = spice.run(tmp_path, "retry", RETRY_DECK, retried=("t_late",))
    assert "out of interval" in text
    assert float(text.split("late ")[-1].split()[0]) == pytest.approx(19.05e-9, abs=0.02e-9)
    with pytest.raises(spice.BenchError):
        spice.run(tmp_path, "retry", RETRY_DECK)
    with pytest.raises(spice.BenchError):
        spice.run(tmp_path, "retry", RETRY_DECK, retried=("t_other",))


def test_spiceinit_written_whole_and_kept(tmp_path):
    print("the folder's .spiceinit holds the settings, and a second write leaves it in place")
    spice.write_spiceinit(tmp_path)
    target = tmp_path / ".spiceinit"
    assert target.read_text() == spice.SPICEINIT and "ngbehavior=hsa" in target.read_text()
    stamp = target.stat().st_mtime_ns
    spice.write_spiceinit(tmp_path)
    assert target.stat().st_mtime_ns == stamp
    target.write_text("set num_threads=1\n")
    spice.write_spiceinit(tmp_path)
    assert target.read_text() == spice.SPICEINIT
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_measured_takes_meas_words_and_refuses_garbled_values():
    print("a meas line's from= and to= words are read past; a cut or trailing value fails")
    assert spice.measured("ring_level = 1.35 from= 1e-08 to= 1.8e-08\n", "ring_level") == pytest.approx(1.35)
    assert spice.measured("wup = 2.5e-10 targ= 3.1e-09 trig= 2.85e-09\n", "wup") == pytest.approx(2.5e-10)
    for garbled in ("power_uw = 1.5e\n", "power_uw = 1.5 mW\n", "power_uw =\n", "power_uw = nan\n",
                    "power_uw = 1.5 from=\n", "power_uw = 1.5 width= 2\n"):
        with pytest.raises(spice.BenchError):
            spice.measured(garbled, "power_uw")


def test_run_records_each_decks_time(tmp_path):
    print("every run appends its name, run time and processor time to times.tsv")
    deck = "* op\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint i(v1)\n.endc\n.end\n"
    spice.run(tmp_path, "first", deck)
    spice.run(tmp_path, "second", deck)
    rows = [line.split("\t") for line in (tmp_path / "times.tsv").read_text().splitlines()]
    assert [row[0] for row in rows] == ["first", "second"]
    assert all(len(row) == 3 and float(row[1]) >= 0 and float(row[2]) >= 0 for row in rows)
