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


def schematic_case(tmp_path, wires_text):
    """A two-cell netlist as signoff gives it, the schematics, and one cell's wire loads."""
    cells = tmp_path / "cells"
    wires = cells / "wires"
    wires.mkdir(parents=True)
    (cells / "bank.spice").write_text(
        "* bank\n.subckt bank p n b vss\n* one unit cell\nXC p m sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n"
        "XM m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends bank\n")
    (cells / "coil.spice").write_text("* coil\n.subckt coil p n\nL1 p n 2n\n.ends coil\n")
    given = tmp_path / "given.spice"
    given.write_text("* bank, extracted by the project\n.subckt bank p n b vss\nC1 p n 1f\n"
                     ".ends bank\n* coil\n.subckt coil p n\nL1 p n 2n\n.ends coil\n")
    if wires_text is not None:
        (wires / "bank.spice").write_text(wires_text)
    return cells, wires, given


def test_schematic_netlist_puts_wire_loads_inside_the_drawn_cell(tmp_path, monkeypatch):
    print("building a schematic netlist with one drawn cell's wire loads")
    cells, wires, given = schematic_case(tmp_path, "* loads\nCw_pn p n 43f $ spines\nCw_m m 0 2.5f\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    netlist, wired = spice.schematic_netlist(tmp_path / "run", cells, wires)
    text = netlist.read_text()
    assert wired == ["bank"]
    bank = text[text.index(".subckt bank"):text.index(".ends bank")]
    assert "Cw_pn p n 43f $ spines" in bank and "Cw_m m 0 2.5f" in bank
    assert "XM m b vss vss" in bank and "C1 p n 1f" not in text
    assert "* coil, schematic\n" in text and "L1 p n 2n" in text


@pytest.mark.parametrize("line, message", [("Cw_x p nn 5f", "nn is no net"),
                                           ("Cw_x p unit 5f", "unit is no net"),
                                           ("Cw_x p n 5p", "not a capacitor"),
                                           ("Rw_x p n 5f", "not a capacitor"),
                                           ("Cw_x p n", "not a capacitor"),
                                           ("Cw_x p n five", "not a capacitor")])
def test_schematic_netlist_refuses_a_misspelt_or_garbled_wire_load(tmp_path, monkeypatch, line,
                                                                    message):
    print(f"checking that '{line}' fails")
    cells, wires, given = schematic_case(tmp_path, line + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    with pytest.raises(spice.SimulationError, match=message):
        spice.schematic_netlist(tmp_path / "run", cells, wires)


def test_schematic_netlist_fails_without_a_schematic_or_a_netlist(tmp_path, monkeypatch):
    print("checking that a missing schematic, an empty wire file or a missing netlist fails")
    cells, wires, given = schematic_case(tmp_path, "* nothing but a comment\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    with pytest.raises(spice.SimulationError, match="no wire load"):
        spice.schematic_netlist(tmp_path / "run", cells, wires)
    (wires / "bank.spice").unlink()
    (cells / "coil.spice").unlink()
    with pytest.raises(spice.SimulationError, match="no schematic"):
        spice.schematic_netlist(tmp_path / "run", cells, wires)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.schematic_netlist(tmp_path / "run", cells, wires)


def test_the_drawn_cells_wire_loads_name_their_own_nets(tmp_path, monkeypatch):
    print("reading the project's wire-load files against the project's schematics")
    given = tmp_path / "given.spice"
    given.write_text(".subckt vco_pair p n tail\n.ends\n.subckt cap_bank p n\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    netlist, wired = spice.schematic_netlist(tmp_path / "run")
    assert wired == ["vco_pair", "cap_bank"]
    assert netlist.read_text().count("Cw_pn p n") == 2
