"""Tests of the junction count in the fx_bias layout script"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import fx_bias  # noqa: E402


def unit(columns, gates, width=2.68, height=4.8):
    return SimpleNamespace(device="xm", columns=columns, gates=gates, activ=(0.0, 0.0, width, height), height=height)


def test_single_finger_matches_magic():
    # Magic extracts 1.632p and 10.28u on each side of a 4.8u/2u finger drawn by the kit's PCell
    found = fx_bias.junctions(unit(["S", "D"], [(0.34, -0.18, 2.34, 4.98)]), "D", "S")
    assert found["as"] == pytest.approx(1.632)
    assert found["ad"] == pytest.approx(1.632)
    assert found["ps"] == pytest.approx(10.28)
    assert found["pd"] == pytest.approx(10.28)


def test_mirrored_unit_swaps_the_outer_strips():
    gates = [(0.34, 0, 0.74, 8), (1.12, 0, 1.52, 8)]
    found = fx_bias.junctions(unit(["D", "S", "D"], gates, width=1.86, height=8.0), "D", "S")
    assert found["ad"] == pytest.approx(2 * 0.34 * 8.0)
    assert found["as"] == pytest.approx(0.38 * 8.0)


def test_columns_that_miss_a_gate_fail():
    with pytest.raises(SystemExit):
        fx_bias.junctions(unit(["S", "D", "S"], [(0.34, 0, 2.34, 4.8)]), "D", "S")
