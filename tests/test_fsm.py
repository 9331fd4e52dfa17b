"""Band-select benches: parsers, tables and the reset test's catch."""

from pathlib import Path

import pytest

from frolock import fsm_cases
from frolock.benches import fsm_bench, fsm_reset

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_bench_output_parsed():
    result = fsm_bench.parse_output((CASES / "fsm_bench_output.txt").read_text())
    assert (result["band"], result["preset"], result["gsel"]) == (7, 137, 3)
    assert result["time_ms"] == pytest.approx(4.5328)
    assert result["start_error_hz"] == pytest.approx(-123751.4)
    assert result["fails"] == ["preset 137 is not the nearer of its neighbours"]
    assert result["moved"] == (137, 136, 255, -412.5)
    assert result["gm_kvco_error_pct"] == pytest.approx(-8.7)


def test_bench_output_cut_short_fails():
    text = (CASES / "fsm_bench_output.txt").read_text()
    with pytest.raises(fsm_bench.BenchError, match="stopped before the end"):
        fsm_bench.parse_output(text.replace("end of case\n", ""))


def test_bench_output_garbled_fails():
    text = (CASES / "fsm_bench_output.txt").read_text()
    with pytest.raises(fsm_bench.BenchError, match="unparsed"):
        fsm_bench.parse_output(text.replace("time_ms 4.5328", "time_ms four"))


def test_bench_output_count_must_match_its_lines():
    text = (CASES / "fsm_bench_output.txt").read_text()
    with pytest.raises(fsm_bench.BenchError, match="counts 0 failures"):
        fsm_bench.parse_output(text.replace("failures 1", "failures 0"))


def test_bank_step_between_the_codes_that_bracket_the_target():
    points = [(code, 1.0, 2.70e9 - 40e6 * code) for code in range(16)] + \
             [(code, 0.2, 2.60e9 - 40e6 * code) for code in range(16)]
    # code 7 tops at 2.42 GHz and code 8 at 2.38 GHz
    assert fsm_bench.bank_step(points) == pytest.approx(40e6)
    with pytest.raises(fsm_bench.BenchError):
        fsm_bench.bank_step([(code, 1.0, 2.0e9 + code) for code in range(16)])


def test_table_garbled_line_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("vdd 1.8\npoint 0 0.27\n")
    with pytest.raises(fsm_bench.BenchError, match="unparsed"):
        fsm_bench.read_table(table)


def test_vco_points_take_only_the_fixed_step_runs():
    points = fsm_cases.vco_points(CASES / "vco_band_log.txt")
    assert len(points) == 34
    by_key = {(code, vctrl): f for code, vctrl, f in points}
    assert by_key[0, 0.270] == pytest.approx(2.68e9)
    assert by_key[15, 1.062] == pytest.approx(2.14e9)
    assert by_key[7, 0.468] == pytest.approx(2.41e9)


def test_vco_points_missing_code_fails(tmp_path):
    log = tmp_path / "command.log"
    text = (CASES / "vco_band_log.txt").read_text()
    log.write_text("\n".join(line for line in text.splitlines() if not line.startswith("code 15")) + "\n")
    with pytest.raises(fsm_cases.CaseError, match="not all 16"):
        fsm_cases.vco_points(log)


def test_vco_points_garbled_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text((CASES / "vco_band_log.txt").read_text().replace("2.6800 GHz", "2.68O0 GHz"))
    with pytest.raises(fsm_cases.CaseError, match="unparsed"):
        fsm_cases.vco_points(log)


def test_shaped_table_scales_the_searched_code_to_each_code_ends():
    table = fsm_cases.shaped_table(fsm_cases.vco_points(CASES / "vco_band_log.txt"))
    code0 = [(v, f) for code, v, f in table if code == 0]
    assert [v for v, _ in code0] == [0.270, 0.468, 0.666, 1.062]
    # code 7 rises 10 of its 60 MHz by 0.468 V, so code 0 rises 10 of its 60 MHz too
    assert code0[1][1] == pytest.approx(2.68e9 + 10e6)
    assert code0[-1][1] == pytest.approx(2.74e9)


def test_divider_shift_from_the_frozen_count(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("  preset_157: band 7 preset 157 -> 2.40013 GHz, master b tracking\n"
                   "  preset_156: band 7 preset 156 -> 2.39982 GHz, master b tracking\n"
                   "frozen: band 7 preset 157 kvco 99.0 MHz/V gsel 3\n"
                   "start_error_mhz = -0.0015\n")
    assert fsm_cases.divider_shift(log) == pytest.approx(-131.5e3)
    log.write_text(log.read_text().replace("frozen: band 7 preset 157", "frozen: band 7 preset 158"))
    with pytest.raises(fsm_cases.CaseError):
        fsm_cases.divider_shift(log)


def test_model_figures_missing_threshold_fails(tmp_path):
    parameters = tmp_path / "jitter.parameters"
    parameters.write_text("kpd = 0.4\ndelay = 3.6e-09\n")
    with pytest.raises(fsm_cases.CaseError, match="threshold"):
        fsm_cases.model_figures(parameters)
    parameters.write_text("kpd = 0.4\ndelay = 3.6e-09\nthreshold = 0.1565\n")
    assert fsm_cases.model_figures(parameters) == (0.4, pytest.approx(3.6), 0.1565)


def test_reset_output_parsed():
    unknown, checks, details = fsm_reset.parse_output((CASES / "fsm_reset_output.txt").read_text())
    assert (unknown, checks, len(details)) == (9, 84, 2)


def test_reset_output_without_totals_fails():
    text = (CASES / "fsm_reset_output.txt").read_text()
    with pytest.raises(fsm_reset.ResetError, match="no totals"):
        fsm_reset.parse_output(text.replace("unknown 9\n", ""))
    with pytest.raises(fsm_reset.ResetError, match="disagrees"):
        fsm_reset.parse_output(text.replace("unknown 9\n", "unknown 0\n"))


def test_reset_test_catches_a_register_left_out_of_reset(tmp_path):
    source = (ROOT / "rtl" / "band_select.sv").read_text()
    assert "      preset_code <= PRESET_TOP;\n" in source
    broken = tmp_path / "band_select.sv"
    broken.write_text(source.replace("      preset_code <= PRESET_TOP;\n", "", 1))
    unknown, checks, details = fsm_reset.run([broken, ROOT / "benches" / "fsm_reset.sv"], tmp_path)
    assert unknown > 0 and details
    unknown, checks, details = fsm_reset.run(fsm_reset.SOURCES, tmp_path)
    assert unknown == 0 and checks > 0
