"""Tests of the ngspice runner and its readers."""

from pathlib import Path

import pytest

from frolock import spice

CASES = Path(__file__).parent / "cases"


def test_prints_reads_last_value_of_each_name():
    log = "vmax = 1.5\nnoise line\nfreq = 2.4e9\nvmax = -0.25\nbad = 1.0.0\n"
    values = spice.prints(log)
    assert values == {"vmax": -0.25, "freq": 2.4e9}


def test_read_wrdata_columns():
    data = spice.read_wrdata(CASES / "wrdata_two_vectors.txt", ["a", "b"])
    assert list(data["a"]) == [1.0, 1.5, 1.25]
    assert list(data["b"]) == [2.0, 2.5, 2.25]
    assert data["x"][1] == 1e-12


def test_read_wrdata_wrong_names_or_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "wrdata_two_vectors.txt", ["a"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_run_returns_printed_values(tmp_path):
    deck = "* divider check\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "divider")
    assert spice.prints(log)["vb"] == pytest.approx(1.2)


def test_run_fails_on_simulator_error(tmp_path):
    deck = "* broken deck\nv1 a 0 1.8\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.header_includes()


class FakeResult:
    def __init__(self, stdout, stderr, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def test_run_parses_stdout_apart_from_notes_on_stderr(monkeypatch, tmp_path):
    result = FakeResult("inoise_total = 1.25e-9\n", "Note: Starting dynamic gmin stepping\n")
    monkeypatch.setattr(spice.subprocess, "run", lambda *arguments, **options: result)
    log = spice.run("* deck\n.end\n", tmp_path, "deck")
    assert spice.prints(log) == {"inoise_total": 1.25e-9}
    assert "gmin" in (tmp_path / "deck.log").read_text()


def test_run_fails_on_an_error_in_either_stream(monkeypatch, tmp_path):
    for stdout, stderr in (("x = 1\n", "Error: unknown subckt\n"), ("Error: no such vector\n", "")):
        monkeypatch.setattr(spice.subprocess, "run",
                            lambda *arguments, **options: FakeResult(stdout, stderr))
        with pytest.raises(spice.SimulationError):
            spice.run("* deck\n.end\n", tmp_path, "deck")


def test_run_fails_on_a_non_zero_exit(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.subprocess, "run", lambda *arguments, **options: FakeResult("", "", 1))
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n.end\n", tmp_path, "deck")
