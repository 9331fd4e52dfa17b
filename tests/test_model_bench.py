"""Tests of the model bench's own path, with the block runs stood in by their figures."""

import numpy as np

from frolock import detector, model, search
from frolock.benches import model as bench
from frolock.benches import pn_inband, pn_vco
from frolock.design import F_TARGET

KVCO = 77e6


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    print("running the model bench on stand-in block figures")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    state = search.Frozen(8, 200, 4, KVCO, F_TARGET, vctrl=1.05, amplitude=0.578)
    monkeypatch.setattr(detector, "oscillator_state", lambda: state)
    monkeypatch.setattr(search, "vco_count", lambda name, vdd, band, vctrl: F_TARGET + KVCO * (vctrl - 1.05))
    monkeypatch.setattr(detector, "measure_detector", lambda folder, gsel, amplitude: {
        "kpd": 0.40, "delay": 3.6e-9, "common_mode": 1.1})
    monkeypatch.setattr(detector, "measure_gm", lambda folder, gsel, common_mode: 5.0e-6)
    monkeypatch.setattr(detector, "measure_gm_limit", lambda *args: (2.2e-6, -2.1e-6))
    monkeypatch.setattr(detector, "measure_load", lambda folder, *args: (20e3, 9.1e-12, 0.685e-12, 8.7e-8))
    monkeypatch.setattr(pn_inband, "inband_noise", lambda *args: {"l100k_dbc": -126.5})
    monkeypatch.setattr(pn_vco, "vco_noise", lambda folder, vdd, state=None: {"total": 10 ** -11.76, "amplitude": 0.588})
    monkeypatch.setattr(model, "JITTER_SEGMENTS", 3)
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert 0.05 < float(printed["jitter_ps"]) < 0.5
    assert float(printed["lock_fraction"]) == 1.0
    assert int(printed["sweep_requests"]) == 96
    assert float(printed["vco_dbc"]) == np.float64(-117.6)
    assert abs(float(printed["lock_vctrl_v"]) - 1.05) < 1e-6
