"""Tests of band_select in the ngspice run through d_cosim."""

import numpy as np
import pytest

from frolock import cosim, measure, spice
from frolock.design import T_REF

VDD = 1.8
REQUEST_EDGE = 34.112e-9


def manual_run(band=7, preset=157, gsel=3, alt_up=True, request_edge=REQUEST_EDGE):
    return cosim.plan(band, preset, gsel, alt_up, request_edge)


def test_reset_levels_carry_the_codes_most_significant_bit_first():
    levels = cosim.reset_levels(manual_run())
    # band 7 = 0111, preset 157 = 10011101, gsel 3 = 0011
    assert [levels[f"b{i}"] for i in (3, 2, 1, 0)] == [0, 1, 1, 1]
    assert [levels[f"p{i}"] for i in (7, 6, 5, 4, 3, 2, 1, 0)] == [1, 0, 0, 1, 1, 1, 0, 1]
    assert [levels[f"g{i}"] for i in (3, 2, 1, 0)] == [0, 0, 1, 1]
    assert (levels["preset_on"], levels["div_en"], levels["done"]) == (1, 0, 0)
    assert cosim.polarity(manual_run()) == int("0111" "10011101" "0011" "100", 2)
    swapped = cosim.reset_levels(manual_run(band=8, gsel=12))
    assert [swapped[f"b{i}"] for i in (3, 0)] == [1, 0]
    assert [swapped[f"g{i}"] for i in (3, 0)] == [1, 0]


@pytest.mark.parametrize("codes", [(16, 157, 3), (7, 256, 3), (7, -1, 3), (7, 157, "3"), (7, 157.0, 3)])
def test_plan_rejects_codes_that_do_not_fit(codes):
    with pytest.raises(cosim.LogicError):
        cosim.plan(*codes, True, REQUEST_EDGE)


def test_plan_needs_room_for_the_reset_before_the_release():
    run = manual_run()
    assert run.first_edge == pytest.approx(REQUEST_EDGE - T_REF)
    assert run.reset_release == pytest.approx(REQUEST_EDGE - 1.25 * T_REF)
    with pytest.raises(cosim.LogicError):
        manual_run(request_edge=1.2 * T_REF)


def test_deck_inverts_exactly_the_outputs_that_start_high():
    run = manual_run()
    lines = cosim.deck_lines(run, VDD)
    inverted = {line.split()[0][len("ainvert_"):] for line in lines if line.startswith("ainvert_")}
    assert inverted == {name for name, level in cosim.reset_levels(run).items() if level}
    # one input and one output vector, the bridges' delays set, preset_on alone through 50 ohm
    logic = next(line for line in lines if line.startswith("alogic"))
    assert logic.count("logic_in_") == len(cosim.INPUTS) == 23
    assert logic.count("logic_") - logic.count("logic_in_") == len(cosim.OUTPUTS) == 19
    text = "\n".join(lines)
    for setting in ("delay=5e-10", "rise_delay=1e-12", "fall_delay=1e-12", "t_rise=2e-10", "t_fall=2e-10"):
        assert setting in text
    assert [line for line in lines if line.startswith("r")] == ["rdrive_preset_on preset_on_drive preset_on 50"]
    assert f"{run.reset_release:.6e} 0 {run.reset_release + cosim.DRIVE_EDGE:.6e} {VDD}" in text
    assert f"vhost_alt_up host_alt_up 0 {VDD}" in text
    assert "vhost_alt_up host_alt_up 0 0" in "\n".join(cosim.deck_lines(manual_run(alt_up=False), VDD))


def test_compile_fails_without_a_source_or_the_compiler(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "RTL", tmp_path / "absent.sv")
    with pytest.raises(cosim.LogicError):
        cosim.compile_logic(tmp_path, manual_run())
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.LogicError):
        cosim.compile_logic(tmp_path, manual_run())


def test_log_with_a_dead_logic_block_fails():
    cosim.check_log("Override trtol to 7 for xspice 'A' devices\n")
    with pytest.raises(cosim.LogicError):
        cosim.check_log("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 23/0.\n")


def pin_values(run, dip=None):
    values = {}
    for name, level in cosim.reset_levels(run).items():
        values[f"{name}_lowest"] = values[f"{name}_highest"] = VDD * level
    if dip:
        values[dip] = 0.5 * VDD
    return values


def test_pins_must_hold_their_codes():
    run = manual_run()
    cosim.check_pins(pin_values(run), run, VDD)
    for dip in ("b2_lowest", "b3_highest", "p0_lowest", "g2_highest"):
        with pytest.raises(cosim.LogicError):
            cosim.check_pins(pin_values(run, dip), run, VDD)
    values = pin_values(run)
    del values["p6_highest"]
    with pytest.raises(cosim.LogicError):
        cosim.check_pins(values, run, VDD)


def step(time, at, high_first=False):
    rising = np.clip((time - at) / 200e-12 + 0.5, 0.0, 1.0)
    return VDD * (1.0 - rising if high_first else rising)


def waveforms(request_after=0.6e-9, released_after=25.3e-9, done_after=50.6e-9, div_en_pulse=False):
    """Logic pins of a run with REF edges at the planned request edge and every period around it."""
    time = np.arange(0.0, 120e-9, 5e-12)
    phase = ((time - (REQUEST_EDGE - 100e-12)) % T_REF) / 200e-12
    ref = VDD * np.clip(np.minimum(phase, (T_REF / 2 - (time - REQUEST_EDGE) % T_REF) / 200e-12), 0.0, 1.0)
    ref[time < REQUEST_EDGE - T_REF - 100e-12] = 0.0
    data = {"x": time, "ref": ref,
            "preset_on": step(time, REQUEST_EDGE + request_after, high_first=True),
            "div_en": step(time, 70e-9) - step(time, 71e-9) if div_en_pulse else np.zeros_like(time),
            "released": step(time, REQUEST_EDGE + released_after),
            "done": step(time, REQUEST_EDGE + done_after)}
    return time, data


def test_evidence_of_the_request_release_and_done():
    time, data = waveforms()
    acted = cosim.evidence(time, data, VDD, manual_run())
    figures = acted.figures()
    assert figures["request_edge_ns"] == pytest.approx(REQUEST_EDGE * 1e9, abs=0.01)
    assert figures["request_after_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["request_to_done_edges"] == 2
    assert acted.released == pytest.approx(REQUEST_EDGE + 25.3e-9, abs=10e-12)
    later = cosim.evidence(*waveforms(released_after=50.3e-9, done_after=75.6e-9), VDD, manual_run())
    assert later.figures()["request_to_done_edges"] == 3


@pytest.mark.parametrize("fault", [
    {"request_after": 25.6e-9},                        # request one REF edge late
    {"request_after": -24.4e-9},                       # request one REF edge early
    {"div_en_pulse": True},                            # divider raised in manual mode
    {"released_after": 60e-9},                         # done before released
    {"released_after": 50.4e-9, "done_after": 50.6e-9},  # done at the edge that released follows
])
def test_evidence_fails_on_a_wrong_sequence(fault):
    with pytest.raises(measure.MeasurementError):
        cosim.evidence(*waveforms(**fault), VDD, manual_run())


def test_evidence_fails_on_missing_or_garbled_waveforms():
    time, data = waveforms()
    never = dict(data, preset_on=np.full_like(time, VDD))
    silent = dict(data, released=np.zeros_like(time))
    for broken in (never, silent, {k: v for k, v in data.items() if k != "done"},
                   dict(data, ref=data["ref"][:-3])):
        with pytest.raises(measure.MeasurementError):
            cosim.evidence(time, broken, VDD, manual_run())


def test_logic_in_ngspice_holds_the_codes_from_the_operating_point(tmp_path):
    print("compiling band_select with its wrapper")
    run = manual_run()
    cosim.compile_logic(tmp_path, run)
    ref_start = (REQUEST_EDGE - 100e-12) % T_REF
    released = REQUEST_EDGE + T_REF + 300e-12
    probes = ["b3", "b2", "b0", "p7", "p6", "p0", "g1", "preset_on", "div_en", "done"]
    deck = ["* band_select on its pins",
            f"vref ref_source 0 pulse(0 {VDD} {ref_start:.6e} 200p 200p {T_REF / 2 - 200e-12:.6e} {T_REF:.6e})",
            "rref ref_source ref 50", "vdiv div_out 0 0",
            f"vreleased released 0 pwl(0 0 {released:.6e} 0 {released + 200e-12:.6e} {VDD})",
            *cosim.deck_lines(run, VDD), "cpreset preset_on 0 10f",
            ".control", "set num_threads=1", *cosim.control_lines(), "tran 15p 100n 0 15p",
            *cosim.pin_lines(), "wrdata logic.txt " + " ".join(f"v({name})" for name in cosim.SAVE),
            *(f"let start_{name} = v({name})[0]" for name in probes),
            "print " + " ".join(f"start_{name}" for name in probes), ".endc", ".end", ""]
    print("running the logic through d_cosim for 100 ns")
    log = spice.run("\n".join(deck), tmp_path, "logic")
    cosim.check_log((tmp_path / "logic.log").read_text())
    values = spice.prints(log)

    # codes and preset_on already in place at the operating point
    levels = cosim.reset_levels(run)
    for name in probes:
        assert values[f"start_{name}"] == pytest.approx(VDD * levels[name], abs=1e-6), name
    cosim.check_pins(values, run, VDD)

    print("checking the request, the release and done")
    data = spice.read_wrdata(tmp_path / "logic.txt", list(cosim.SAVE))
    acted = cosim.evidence(data["x"], data, VDD, run)
    figures = acted.figures()
    assert figures["request_edge_ns"] == pytest.approx(REQUEST_EDGE * 1e9, abs=0.02)
    assert 0.5 < figures["request_after_ns"] < 0.7
    assert figures["request_to_done_edges"] == 2
