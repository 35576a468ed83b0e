"""Sizing-table helpers"""

import pytest

from foulex import tables


def test_wrdata_pairs_keep_values_and_drop_sweep(tmp_path):
    path = tmp_path / "mos.txt"
    path.write_text(" 0.1 1e-6 0.1 2e-5\n 0.2 3e-6 0.2 4e-5\n")
    rows = tables.parse_wrdata(path, 2)
    assert rows == [(0.1, [1e-6, 2e-5]), (0.2, [3e-6, 4e-5])]


def test_wrdata_truncated_row_fails(tmp_path):
    path = tmp_path / "mos.txt"
    path.write_text(" 0.1 1e-6 0.1 2e-5\n 0.2 3e-6 0.2\n")
    with pytest.raises(ValueError):
        tables.parse_wrdata(path, 2)


def test_wrdata_empty_fails(tmp_path):
    path = tmp_path / "mos.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        tables.parse_wrdata(path, 1)
