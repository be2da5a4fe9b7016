import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_plots
from datasheet_plots import PlotError, by_corner, read_table


def test_missing_file_names_its_target(tmp_path):
    with pytest.raises(PlotError, match="make crystal-table"):
        read_table(tmp_path / "c0_sweep.csv", ["corner", "c0_pf"], "crystal-table")


def test_garbled_number_fails(cases):
    with pytest.raises(PlotError, match=":3: rneg_with_crystal_kohm is 'abc'"):
        read_table(cases / "c0_sweep_garbled.csv", ["corner", "c0_pf", "rneg_with_crystal_kohm"], "crystal-table")


def test_missing_column_fails(cases):
    with pytest.raises(PlotError, match="no column rneg_with_crystal_kohm"):
        read_table(cases / "c0_sweep_no_column.csv", ["corner", "c0_pf", "rneg_with_crystal_kohm"], "crystal-table")


def test_curves_are_sorted_and_need_every_corner():
    rows = [{"corner": corner, "x": x, "y": 10 * x} for corner in ("ff_70C", "tt", "ss_0C") for x in (2.0, 1.0)]

    curves = by_corner(rows, "x", "y")

    assert curves["tt"] == [(1.0, 10.0), (2.0, 20.0)]
    with pytest.raises(PlotError, match="no rows at ss_0C"):
        by_corner([row for row in rows if row["corner"] != "ss_0C"], "x", "y")


def test_startup_plot_without_the_model_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_plots, "BUILD", cases / "plot_build")
    monkeypatch.setattr(datasheet_plots, "DOC", tmp_path)

    with pytest.raises(PlotError, match="model/tt/envelope.csv is missing; `make startup-model`"):
        datasheet_plots.startup_plot()
    assert not (tmp_path / "startup_envelope.png").exists()
