"""Datasheet picks from a whole run"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import datasheet  # noqa: E402


@pytest.mark.parametrize("found", [[0.2, -0.9, 0.5], [0.5, -0.9, 0.2]])
def test_worst_of_a_max_row_is_the_largest_magnitude(found):
    assert datasheet.worst({"max": 1.0}, found) == -0.9


@pytest.mark.parametrize("found", [[91.1, 103.0, 100.8], [100.8, 103.0, 91.1]])
def test_worst_of_a_min_row_is_the_smallest(found):
    assert datasheet.worst({"min": 66.0}, found) == 91.1


def test_values_keep_every_sample_under_its_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "offset_trimmed,tt sample 1,0.2,mV,schematic\n"
        "offset_trimmed,tt sample 2,0.3,mV,schematic\n"
        "noise,fast_hot temp=85,118.1,uV,schematic\n")
    table = datasheet.values(tmp_path)
    assert table == {"offset_trimmed": {"tt": [0.2, 0.3]}, "noise": {"fast_hot": [118.1]}}


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_report(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_commit(tmp_path / "halsh")


def test_a_run_on_a_dirty_tree_is_refused(tmp_path):
    run = tmp_path / "halsh"
    (tmp_path / "halsh.commit").write_text("ea894e8607cc-dirty\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_commit(run)
