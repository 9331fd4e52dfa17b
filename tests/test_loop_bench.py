"""Tests of the loop bench's VCO table for the model."""

import numpy as np
import pytest

from frolock import cosim, measure, search
from frolock.benches import loop


def frozen_with(counts, preset=140, band=7):
    return search.Frozen(band=band, preset=preset, gsel=4, kvco=80e6, f_search=2.4e9, counts=counts)


def test_table_moves_the_counts_onto_the_frozen_run():
    counts = [("band", 8, 255, 2.39e9), ("band", 7, 255, 2.41e9), ("preset", 7, 0, 2.37e9),
              ("preset", 7, 140, 2.4001e9), ("kvco", 7, 124, 2.3985e9)]
    vdd = 1.8
    frozen = frozen_with(counts)
    vctrl_frozen = search.preset_volts(140, vdd) + 0.002
    vctrl, f = loop.vco_table(frozen, vdd, vctrl_frozen, 2.4003e9)
    # band 8's count stays out; each point moves by 2 mV and 0.2 MHz
    assert vctrl.size == 4
    assert vctrl == pytest.approx([search.preset_volts(code, vdd) + 0.002 for code in (0, 124, 140, 255)])
    assert f == pytest.approx([2.3702e9, 2.3987e9, 2.4003e9, 2.4102e9])


def test_table_needs_the_frozen_preset_and_a_rising_tank():
    vdd = 1.8
    with pytest.raises(measure.MeasurementError):
        loop.vco_table(frozen_with([("preset", 7, 0, 2.37e9), ("preset", 7, 10, 2.38e9)]), vdd, 0.9, 2.4e9)
    falling = [("preset", 7, 0, 2.42e9), ("preset", 7, 140, 2.40e9)]
    with pytest.raises(measure.MeasurementError):
        loop.vco_table(frozen_with(falling), vdd, 0.9, 2.4e9)


def deck_environment(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))


def test_lock_run_takes_band_select_pins_from_the_logic(tmp_path, monkeypatch):
    print("top decks with static band-select sources and with the logic")
    deck_environment(tmp_path, monkeypatch)
    logic = cosim.plan(7, 157, 3, True, 34.112e-9)
    with_logic = search.top_deck("loop", 1.8, 7, 157, 3, div_en=False, tstop=1e-6, logic=logic,
                                 save=("outp", "outn", "vctrl")).splitlines()
    static = search.top_deck("aim_1", 1.8, 7, 157, 3, div_en=False, tstop=40e-9).splitlines()

    # the planning runs hold the divider off from t = 0 and drive every pin from a source
    assert "vdiv div_en 0 0" in static and "rpreset preset_source preset_on 50" in static
    assert not any(line.startswith(("xflop", "alogic", "set xtrtol")) for line in static)

    # the lock run has no static source on a band-select pin, and keeps the planning runs' step control
    assert not any(line.startswith(("vb", "vp", "vg", "vdiv", "vpreset", "xflop")) for line in with_logic)
    assert sum(line.startswith("alogic") for line in with_logic) == 1
    assert with_logic.index("set xtrtol=7") < next(i for i, line in enumerate(with_logic) if line.startswith("tran"))
    assert "wrdata loop.txt v(outp) v(outn) v(vctrl)" in with_logic
    assert "wrdata loop_logic.txt v(ref) v(preset_on) v(div_en) v(released) v(done)" in with_logic
    saved = next(line for line in with_logic if line.startswith("save")).split()[1:]
    assert {"outp", "vctrl", "done", "b3", "p0", "g0"} <= set(saved)

    # the deck's codes must be the logic's, with the divider off
    with pytest.raises(cosim.LogicError):
        search.top_deck("loop", 1.8, 7, 156, 3, div_en=False, tstop=1e-6, logic=logic)
    with pytest.raises(cosim.LogicError):
        search.top_deck("loop", 1.8, 7, 157, 3, tstop=1e-6, logic=logic)
