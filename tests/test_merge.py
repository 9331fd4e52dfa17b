"""Finger merge of extracted netlists."""

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).parent
SPEC = importlib.util.spec_from_file_location("merge", HERE.parent / "layout" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)


def devices(lines):
    known = merge.KNOWN | {"nf"}
    return {line.split()[0]: merge.parse_device(line, known) for line in lines
            if merge.TRANSISTOR.search(line)}


def test_fingers_of_each_transistor_join():
    lines = (HERE / "cases" / "extracted_fingers.spice").read_text().splitlines()
    merged = devices(merge.merge(lines))

    # gate p: X0, X1, X3, X4 (drain n); gate n: X2, X5, X6 (drain p); X7 is narrower
    assert sorted(merged) == ["X0", "X2", "X7", "X8"]
    _, first, gate, second, body, _, values = merged["X0"]
    assert (first, gate, second, body) == ("n", "p", "tail", "tail")
    assert values["w"] == pytest.approx(16)
    assert values["ad"] == pytest.approx(4 * 0.66)
    assert values["as"] == pytest.approx(1.24 + 3 * 0.66)
    assert values["ps"] == pytest.approx(8.62 + 3 * 4.33)
    _, first, gate, second, _, _, values = merged["X2"]
    assert (first, gate, second) == ("p", "n", "tail")
    assert values["w"] == pytest.approx(12)
    assert merged["X7"][6]["w"] == pytest.approx(2)


def test_finger_count_is_written():
    lines = (HERE / "cases" / "extracted_fingers.spice").read_text().splitlines()
    text = "\n".join(merge.merge(lines))
    assert "w=16 l=0.15 nf=4" in text
    assert "w=12 l=0.15 nf=3" in text


def test_shorted_device_splits_its_area():
    lines = (HERE / "cases" / "extracted_fingers.spice").read_text().splitlines()
    dummy = devices(merge.merge(lines))["X8"][6]
    assert dummy["ad"] == pytest.approx(2.0)
    assert dummy["as"] == pytest.approx(2.0)
    assert dummy["pd"] == pytest.approx(8.0)


def test_capacitors_and_subcircuit_lines_are_kept():
    lines = (HERE / "cases" / "extracted_fingers.spice").read_text().splitlines()
    merged = merge.merge(lines)
    assert "Cw0 n p 2.8e-14" in merged
    assert "X9 p mid sky130_fd_pr__cap_mim_m3_1 l=8.53 w=8.53" in merged
    assert "X10 mid tail tail sky130_fd_pr__res_high_po_0p35 l=100" in merged
    assert merged[1] == ".subckt pair p n tail"
    assert merged[-1] == ".ends pair"


def test_garbled_transistor_fails():
    with pytest.raises(ValueError):
        merge.merge(["X0 n p tail sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15"])
    with pytest.raises(ValueError):
        merge.merge(["X0 n p tail tail sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15 m=2"])


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(OSError):
        merge.main(str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        merge.main(str(empty), str(tmp_path / "out.spice"))
