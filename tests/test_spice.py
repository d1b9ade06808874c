"""Tests of the ngspice runner and readers."""

import numpy as np
import pytest

from hilpll import spice

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_final_state_takes_the_last_point():
    print("reading the last point of an ASCII raw file")
    state = spice.read_final_state(CASES / "final_state_ascii.txt")
    assert state == {"vref": pytest.approx(1.005), "xbias.nbias": pytest.approx(0.76)}


def test_final_state_refuses_a_cut_file(tmp_path):
    text = (CASES / "final_state_ascii.txt").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_final_state(cut)


def test_final_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_final_state(tmp_path / "none.raw")


def test_wrdata_drops_repeated_times(tmp_path):
    path = tmp_path / "data.txt"
    rows = [(0.0, 0.0), (1.0, 1.0), (1.0, 2.0), (2.0, 3.0)]
    path.write_text("".join(f"{t} {v} {t} {-v}\n" for t, v in rows))
    time, data = spice.read_wrdata(path, ["a", "b"])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(data["a"]) == [0.0, 2.0, 3.0]
    assert list(data["b"]) == [0.0, -2.0, -3.0]


def test_wrdata_refuses_two_sweeps_and_wrong_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 0 1\n1 1 2\n0 0 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a", "b"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nx1 a 0 nothere\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_run_lets_the_varactor_cosh_message_through(tmp_path):
    assert spice.BENIGN.search("Error: -736.77 out of range for cosh")
    assert not spice.BENIGN.search("Error: unknown subckt: x1 a 0 nothere")



def test_run_stops_on_the_resistor_power_message():
    # printed by the kit's poly resistor body in the pump's old DC sweep; it is not let through
    assert not spice.BENIGN.search("Error: 1.72449e+280, 2 out of range for ^")

def test_run_returns_the_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "divider")
    assert spice.measures(log, ["v(b)"])["v(b)"] == pytest.approx(0.75)
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["v(c)"])
    assert np.isfinite(spice.measures(log, ["v(b)"])["v(b)"])


def test_startup_file_is_written_once_and_whole(tmp_path):
    print("ngspice start-up file in a shared run folder")
    spice.write_startup(tmp_path)
    path = tmp_path / ".spiceinit"
    first = path.stat()
    assert "set ngbehavior=hsa" in path.read_text()
    spice.write_startup(tmp_path)
    assert path.stat().st_ino == first.st_ino
    path.write_text("")
    spice.write_startup(tmp_path)
    assert "set ngbehavior=hsa" in path.read_text()
    assert [entry.name for entry in tmp_path.iterdir()] == [".spiceinit"]

