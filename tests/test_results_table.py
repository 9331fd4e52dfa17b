"""Results tables from a run's table of figures."""

import shutil
from pathlib import Path

import pytest

from frolock import results_table

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
CONFIG = CASES / "datasheet.toml"


def rows_by_name(run=RUN):
    corners, groups = results_table.table_rows(run, CONFIG)
    return corners, {row["name"]: row for _, printed, _ in groups for row in printed}, groups


def copy_run(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return target


def test_known_values_give_their_cells():
    print("reading the small known run")
    corners, rows, _ = rows_by_name()
    assert corners == ["tt", "ss_hot", "ff_cold"]
    assert rows["bank_low"]["cells"] == ["2.147", "2.037", "-"]
    assert rows["inband_pn"]["cells"] == ["-125.4", "-120.8", "-128"]
    assert rows["gm_r_unit"]["cells"] == ["0.01989", "0.01839", "0.02087"]
    assert rows["jitter"]["cells"] == ["0.1956", "0.2565", "0.1553"]


def test_limits_and_units_come_from_the_configuration():
    _, rows, _ = rows_by_name()
    assert rows["bank_low"]["limit"] == "<= 2.28 GHz"
    assert rows["bank_low"]["bare_limit"] == "<= 2.28"
    assert rows["inband_pn"]["limit"] == ">= -200 and <= -112 dBc/Hz"
    assert rows["inband_pn_stretch"]["limit"] == ">= -200 and <= -120 dBc/Hz (stretch)"
    assert rows["stability"]["limit"] == ">= 45 deg"
    assert rows["gm_r_unit"]["limit"] == ">= 0.018 and <= 0.022"


def test_sources_follow_each_folder_cells():
    _, rows, _ = rows_by_name()
    assert rows["bank_low"]["source"] == "extracted core (tt), schematic (ss_hot)"
    assert rows["inband_pn"]["source"] == "extracted core"
    assert rows["gm_r_unit"]["source"] == "extracted gm"
    assert rows["jitter"]["source"] == "model, figures from extracted core"


def test_handover_rows_say_the_loop_is_open(tmp_path):
    run = tmp_path / "run"
    folder = run / "spec" / "handover" / "tt_sample_2"
    folder.mkdir(parents=True)
    shutil.copy(RUN / "spec" / "pn_inband" / "tt" / "cells.spice", folder)
    row = results_table.Row("handover_pm_20mhz_mismatch", "handover.ho_pm20_dbc", "dBc")
    figure = results_table.Figure(row.name, "tt", 2, -60.0, "dBc")
    assert results_table.source(row, [figure], run) == "extracted core, loop open (vctrl held)"
    loop = results_table.Row("inband_pn", "pn_inband.l100k_dbc", "dBc/Hz")
    assert results_table.source(loop, [results_table.Figure(loop.name, "tt", None, -125.0, "dBc/Hz")],
                                RUN) == "extracted core"


def test_samples_give_their_range_in_either_order(tmp_path):
    print("reading the mismatch samples in both orders")
    _, rows, _ = rows_by_name()
    assert rows["stability"]["cells"] == ["49.76 to 51.39", "-", "-"]
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    samples = [line for line in lines if line.startswith("stability,")]
    others = [line for line in lines if not line.startswith("stability,")]
    values.write_text("\n".join(others + samples[::-1]) + "\n")
    _, rows, _ = rows_by_name(run)
    assert rows["stability"]["cells"] == ["49.76 to 51.39", "-", "-"]


def test_reference_contribution_has_its_own_row():
    _, rows, groups = rows_by_name()
    reference = rows[results_table.REFERENCE_ROW]
    assert reference["cells"] == ["-114.4", "-114.4", "-114.4"]
    assert "-150 dBc/Hz" in reference["source"]
    noise = dict((title, [row["name"] for row in printed]) for title, printed, _ in groups)["VCO and noise"]
    assert noise.index(results_table.REFERENCE_ROW) == noise.index("inband_pn_stretch") + 1


def test_rows_without_a_figure_are_left_out():
    _, rows, groups = rows_by_name()
    assert "fsm_bench" not in rows
    assert dict((title, absent) for title, _, absent in groups)["Logic"] == ["fsm_bench"]


def test_missing_corner_prints_a_dash(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("jitter,ss_hot")))
    _, rows, _ = rows_by_name(run)
    assert rows["jitter"]["cells"] == ["0.1956", "-", "0.1553"]


def test_missing_values_fail(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(results_table.TableError, match="missing"):
        results_table.table_rows(run, CONFIG)


@pytest.mark.parametrize("old, new, message", [
    ("bank_low,tt,2.14681,GHz", "bank_low,tt,2.1x681,GHz", "not a number"),
    ("bank_low,tt,2.14681,GHz", "bank_low,fs_hot,2.14681,GHz", "names no corner"),
    ("bank_low,tt,2.14681,GHz", "bank_low,tt,2.14681,MHz", "configuration gives"),
    ("bank_low,tt,2.14681,GHz", "bank_lowest,tt,2.14681,GHz", "not in the configuration"),
    ("bank_low,tt,2.14681,GHz,schematic", "bank_low,tt", "every column"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "no column"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new, 1))
    with pytest.raises(results_table.TableError, match=message):
        results_table.table_rows(run, CONFIG)


def test_missing_cells_fail(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "gm_block" / "ss_hot" / "cells.spice").unlink()
    with pytest.raises(results_table.TableError, match="cells.spice"):
        results_table.table_rows(run, CONFIG)


def test_missing_reference_line_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "pn_inband" / "ff_cold" / "command.log"
    log.write_text(log.read_text().replace("ref_dbc = -114.44\n", ""))
    with pytest.raises(results_table.TableError, match="reference contribution"):
        results_table.table_rows(run, CONFIG)


def test_row_in_no_group_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text() + '\n[[spec]]\nname = "new_row"\nfigure = "loop.new"\nmax = 1\n')
    with pytest.raises(results_table.TableError, match="new_row"):
        results_table.table_rows(RUN, config)


def test_documents_name_the_script_and_run():
    print("writing both tables")
    text = results_table.rst(RUN, "2026-12-21 16:34, commit e5b8544", CONFIG)
    assert text.startswith(".. Generated by python3 -m frolock.results_table from the whole sign-off "
                           "run 2026-12-21 16:34, commit e5b8544")
    assert "     - 49.76 to 51.39" in text
    table = results_table.markdown(RUN, "2026-12-21 16:34, commit e5b8544", CONFIG)
    assert "| bank_low | vco_band.fmin_ghz | <= 2.28 GHz | extracted core (tt), schematic (ss_hot) | " \
           "2.147 | 2.037 | - |" in table
    assert "The run made no figure for fsm_bench." in table


def write_logs(root, loop_lines, fsm_lines="band_select_ms = 4.5386\n"):
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        folder = root / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(loop_lines[corner])
        (folder / "cells.spice").write_text("* vco_pair, extracted by magic\n* cap_bank, extracted by magic\n"
                                            "* msspd, extracted by magic\n* gm, extracted by magic\n")
    folder = root / "spec" / "fsm_bench" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(fsm_lines)


def test_timing_rows_read_each_corner_in_its_place(tmp_path):
    lines = {corner: f"waited_cycles = {index}\nlock_cycles = {20 + index}\nmodel_lock_cycles = {30 + index}\n"
             f"request_to_done_edges = 2\n" for index, corner in enumerate(("tt", "ss_hot", "ss_cold", "ff_cold"))}
    lines["ss_cold"] = "waited_cycles = 2\nmodel_lock_cycles = 37\nrequest_to_done_edges = 2\n"
    write_logs(tmp_path, lines)
    rows = {row["figure"]: row for row in results_table.timing_rows(tmp_path, ["tt", "ss_hot", "ss_cold", "ff_cold"])}
    assert rows["loop.lock_cycles"]["cells"] == ["20", "21", "-", "23"]
    assert rows["loop.model_lock_cycles"]["cells"] == ["30", "31", "37", "33"]
    assert rows["fsm_bench.band_select_ms"]["cells"] == ["4.539"]
    assert rows["loop.lock_cycles"]["source"] == "extracted core"


def test_timing_rows_missing_log_or_figure_fail(tmp_path):
    lines = {corner: "waited_cycles = 0\nlock_cycles = 20\nmodel_lock_cycles = 30\nrequest_to_done_edges = 2\n"
             for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")}
    write_logs(tmp_path, lines, fsm_lines="failures = 0\n")
    with pytest.raises(results_table.TableError, match="band_select_ms"):
        results_table.timing_rows(tmp_path, ["tt", "ss_hot", "ss_cold", "ff_cold"])
    (tmp_path / "spec" / "fsm_bench" / "tt" / "command.log").write_text("band_select_ms = 4.5\n")
    (tmp_path / "spec" / "loop" / "ss_hot" / "command.log").unlink()
    with pytest.raises(results_table.TableError, match="missing"):
        results_table.timing_rows(tmp_path, ["tt", "ss_hot", "ss_cold", "ff_cold"])


def test_a_bench_schematic_netlist_names_its_view(tmp_path):
    print("labelling a folder whose bench simulated its own schematic netlist")
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "cells.spice").write_text("* cap_bank, extracted by the project\n"
                                        "* vco_pair, extracted by the project\n")
    (folder / "schematic.spice").write_text("* vco_pair, schematic with estimated wire loads\n"
                                            "* coil, schematic\n"
                                            "* cap_bank, schematic with estimated wire loads\n")
    assert results_table.netlist_label(folder) == \
        "schematic, estimated wire loads in vco_pair, cap_bank"
    (folder / "schematic.spice").write_text("* vco_pair, schematic\n* cap_bank, schematic\n")
    assert results_table.netlist_label(folder) == "schematic"
    (folder / "schematic.spice").unlink()
    assert results_table.netlist_label(folder) == "extracted vco_pair, cap_bank"
