"""Tests of the wiring that the impedance deck takes from the top cell and the oscillator."""

from pathlib import Path

import pytest

from frolock import detector, spice

CELLS = Path(__file__).resolve().parent.parent / "cells"


def cell_texts():
    return (CELLS / "frolock.spice").read_text(), (CELLS / "vco.spice").read_text()


def test_load_lines_are_the_devices_on_the_nets_from_gm_to_the_varactor():
    print("lines of the top cell and the oscillator that touch icp, vctrl and tap")
    names = [line.split()[0].lower() for line in detector.load_lines(*cell_texts())]
    assert names == ["xgm", "xfilter", "xpreset", "cw_icp", "cw_vctrl", "cw_tap", "xvaractor", "cwire_vctrl"]


def test_subckt_lines_join_continuations_and_skip_the_header():
    text = "* top\n.subckt top a b\n+ c d\nx1 a b\n+ c sub $ note\nc1 a 0 1f\n.ends top\n"
    assert spice.subckt_lines(text, "top") == ["x1 a b c sub", "c1 a 0 1f"]
    with pytest.raises(spice.SimulationError):
        spice.subckt_lines(text, "other")
    with pytest.raises(spice.SimulationError):
        spice.subckt_lines(".subckt top a\nc1 a 0 1f\n.ends\n.subckt next a\n* c\n+ a\n.ends\n", "next")


def test_a_device_on_vctrl_with_an_undriven_net_fails():
    print("a buffer added on vctrl with a net the deck has no source for must stop the deck")
    top, vco = cell_texts()
    changed = top.replace(".ends frolock", "xbuf vctrl vbuf vdd vss buffer\n.ends frolock")
    with pytest.raises(spice.SimulationError, match="vbuf"):
        detector.load_lines(changed, vco)


def test_the_varactor_must_reach_vctrl():
    top, vco = cell_texts()
    changed = vco.replace("Xvaractor p n vctrl vdd vss varactor", "Xvaractor p n vtune vdd vss varactor")
    with pytest.raises(spice.SimulationError):
        detector.load_lines(top, changed)
    with pytest.raises(spice.SimulationError):
        detector.load_lines(top.replace("xgm held_n held_p icp", "xgm held_n held_p ignd"), vco)
