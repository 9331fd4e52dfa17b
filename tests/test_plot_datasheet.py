"""Readers and noise terms of the datasheet plots."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from frolock import model, plot_datasheet
from frolock.design import F_REF, F_TARGET

CASES = Path(__file__).parent / "cases"
LOG = CASES / "vco_band_known.log"


def known_frequency(code, end):
    """Frequencies of the known log's window ends, in GHz."""
    return round(2.70 - 0.035 * code + 0.06 * end, 4)


def write_changed(tmp_path, old, new):
    text = LOG.read_text()
    assert old in text
    path = tmp_path / "command.log"
    path.write_text(text.replace(old, new, 1))
    return path


def test_known_log_gives_its_points():
    print("reading the known vco_band log")
    tuning = plot_datasheet.read_tuning(LOG)
    assert (tuning.low, tuning.high, tuning.step_ps, tuning.half_step_ps) == (0.270, 1.062, 15.0, 7.5)
    assert tuning.searched == 7
    ends = [(p.code, p.vctrl, p.f_ghz, p.amp_mv) for p in tuning.drawn() if p.session == "ends"]
    assert ends == [(code, vctrl, known_frequency(code, end), 700 - 10 * code + 20 * end)
                    for code in range(16) for end, vctrl in ((0, 0.270), (1, 1.062))]
    inner = [(p.code, p.vctrl, p.f_ghz) for p in tuning.drawn() if p.session == "inner"]
    assert inner == [(7, 0.468, 2.47), (7, 0.666, 2.485), (7, 0.864, 2.5), (8, 0.468, 2.435),
                     (8, 0.666, 2.45), (8, 0.864, 2.465), (7, 1.012, 2.51)]
    half = [(p.code, p.vctrl, p.f_ghz) for p in tuning.points if p.session == "half_step"]
    assert half == [(0, 1.062, 2.769), (15, 0.270, 2.183)]
    assert len(tuning.drawn()) == 39


@pytest.mark.parametrize("old, new", [
    ("code  3 vctrl 0.270 V: 2.5950 GHz, 670 mV\ncode  3 vctrl 1.062 V: 2.6550 GHz, 690 mV",
     "code  3 vctrl 1.062 V: 2.6550 GHz, 690 mV\ncode  3 vctrl 0.270 V: 2.5950 GHz, 670 mV"),
    ("code  3 vctrl 0.270 V: 2.5950 GHz, 670 mV", "code  4 vctrl 0.270 V: 2.5950 GHz, 670 mV"),
    ("code  3 vctrl 0.270 V: 2.5950 GHz, 670 mV\n", ""),
])
def test_swapped_or_missing_end_fails(tmp_path, old, new):
    print("reading a log with an end swapped, renamed or left out")
    with pytest.raises(plot_datasheet.PlotError, match="window ends"):
        plot_datasheet.read_tuning(write_changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("code  5 vctrl 0.270 V: 2.5250 GHz", "code  5 vctrl 0.270 V: 2.52x0 GHz", "unparsed"),
    ("code  5 vctrl 0.270 V: 2.5250 GHz", "code 16 vctrl 0.270 V: 2.5250 GHz", "not a bank code"),
    ("ngspice sweep.sp", "ngspice sweep_extra.sp", "unknown session"),
    ("code  7 vctrl 0.666 V: 2.4850", "code  7 vctrl 0.468 V: 2.4850", "twice"),
    ("code  8 vctrl 0.666 V", "code  8 vctrl 1.162 V", "not inside the window"),
    ("fmin_ghz = 2.18567\n", "", "did not finish"),
    ("searched code 7\n", "", "no searched code"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    with pytest.raises(plot_datasheet.PlotError, match=message):
        plot_datasheet.read_tuning(write_changed(tmp_path, old, new))


def test_missing_log_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.read_tuning(tmp_path / "command.log")


def test_kvco_is_the_segment_at_the_lock_point():
    points = np.array([[0.60, 2.390e9], [0.65, 2.394e9], [0.70, 2.400e9], [0.75, 2.405e9]])
    assert plot_datasheet.kvco_at(points, 0.68) == pytest.approx(120e6)
    assert plot_datasheet.kvco_at(points, 0.72) == pytest.approx(100e6)
    assert plot_datasheet.kvco_at(points, 0.80) == pytest.approx(100e6)


def test_figure_of_another_run_fails():
    plot_datasheet.same_figure(0.195579, 0.195579, "model at tt")
    with pytest.raises(plot_datasheet.PlotError, match="not this run's"):
        plot_datasheet.same_figure(0.195579, 0.256456, "model at tt")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.same_figure(0.195579, None, "model at tt")


def test_open_loop_densities_are_the_model_sources():
    print("checking the open-loop densities against their dBc/Hz")
    inband_dbc, vco_dbc = -125.0, -115.0
    printed = {"sigma_inband_rad": math.sqrt(10 ** (inband_dbc / 10) * F_REF),
               "sigma_vco_rad": math.sqrt((2 * math.pi * 1e6) ** 2 / F_REF * 10 ** (vco_dbc / 10))}
    parameters = {"kpd": 0.40, "gm": 4e-6, "r": 20e3, "c1": 9.1e-12, "c2": 0.285e-12, "delay": 3.6e-9,
                  "preset": 0.70}
    points = np.array([[0.65, F_TARGET - 4e6], [0.75, F_TARGET + 4e6]])
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    terms = plot_datasheet.noise_terms(parameters, points, printed, frequency)
    assert plot_datasheet.dbc(terms["inband_open"]) == pytest.approx([inband_dbc] * 4, abs=0.01)
    assert plot_datasheet.dbc(terms["vco_open"])[2] == pytest.approx(vco_dbc, abs=0.02)
    assert plot_datasheet.dbc(terms["vco_open"])[1] == pytest.approx(vco_dbc + 20, abs=0.02)

    # Far inside the loop the detector's noise passes and the VCO's is cut
    assert plot_datasheet.dbc(terms["inband"])[0] == pytest.approx(inband_dbc, abs=0.1)
    assert plot_datasheet.dbc(terms["vco"])[0] < plot_datasheet.dbc(terms["vco_open"])[0] - 30
    assert plot_datasheet.dbc(terms["inband"])[3] < inband_dbc - 5


def test_shaped_densities_give_the_model_jitter(tmp_path, monkeypatch):
    print("running a shortened locked model run with noise")
    monkeypatch.setattr(model, "JITTER_SEGMENTS", 3)
    figures = model.Figures(kpd=0.40, delay=3.6e-9, gm=4e-6, current_limit=2e-6, r=20e3, c1=9.1e-12,
                            c2=0.285e-12, vctrl_points=np.array([0.60, 0.70, 0.80]),
                            f_points=F_TARGET + 80e6 * np.array([-0.1, 0.0, 0.1]), threshold=0.1565,
                            inband_dbc=-122.0, vco_dbc=-114.0)
    expected = model.jitter(figures, tmp_path, "jitter")
    noise = plot_datasheet.phase_noise(tmp_path)
    assert noise["jitter"] == pytest.approx(expected, rel=1e-9)
    assert noise["shaped_jitter"] == pytest.approx(expected, rel=0.05)


def test_missing_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "JITTER_SEGMENTS", 3)
    (tmp_path / "jitter.log").write_text("release_edge = 0\nedges = 36865\nmodel_done = 1\n"
                                         "sigma_inband_rad = 1e-3\nsigma_vco_rad = 1e-3\n")
    with pytest.raises(plot_datasheet.PlotError, match="missing model trace"):
        plot_datasheet.phase_noise(tmp_path)


def test_tuning_plot_draws_the_corners_that_have_figures(tmp_path):
    print("drawing the tuning of a run with figures at tt alone")
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    values = run / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith("bank_")]
    values.write_text("\n".join(kept + ["bank_low,tt,2.18567,GHz,schematic",
                                        "bank_high,tt,2.772,GHz,schematic"]) + "\n")
    shutil.copy(LOG, run / "spec" / "vco_band" / "tt" / "command.log")
    picture = tmp_path / "tuning.png"
    plot_datasheet.draw_tuning(plot_datasheet.Run(run, "known run", CASES / "datasheet.toml"), picture)
    assert picture.stat().st_size > 10000

    # A bank figure that the folder's log does not print belongs to another run
    values.write_text(values.read_text().replace("bank_high,tt,2.772", "bank_high,tt,2.758"))
    with pytest.raises(plot_datasheet.PlotError, match="not this run's"):
        plot_datasheet.draw_tuning(plot_datasheet.Run(run, "known run", CASES / "datasheet.toml"), picture)
