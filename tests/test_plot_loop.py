"""Label of the lock plot."""

import pytest

from frolock import plot_loop


def test_label_names_the_netlists_simulated(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench loop\n* msspd, extracted by the project\n")
    assert plot_loop.netlist_source(tmp_path) == "core extracted, other blocks schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench loop\n* msspd\n")
    assert plot_loop.netlist_source(tmp_path) == "schematic"


def test_label_needs_the_cells(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_loop.netlist_source(tmp_path)
