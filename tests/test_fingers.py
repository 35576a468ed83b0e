"""Merging an extraction's identical parallel fingers (foulex/fingers.py)"""

from pathlib import Path

import pytest

from foulex import fingers

CASE = Path(__file__).parent / "cases/fingers_extracted.spice"


def devices(lines):
    return [fingers.parse_mos(line) for line in lines if fingers.parse_mos(line)]


def test_identical_fingers_become_one_device():
    lines = CASE.read_text().splitlines(keepends=True)
    merged = fingers.merge_lines(lines)
    found = {device[0]: dict(device[3]) for device in devices(merged)}
    # X0 and X1 are one finger with drain and source exchanged; X2 and X3 have other areas
    assert found["X0"]["m"] == "2" and found["X2"]["m"] == "2"
    assert "X1" not in found and "X3" not in found
    # X4 already held two devices, and X6 has another length
    assert found["X4"]["m"] == "3" and "m" not in found["X6"]
    assert fingers.device_count(lines) == fingers.device_count(merged) == 8


def test_other_lines_are_kept_as_they_stand():
    lines = CASE.read_text().splitlines(keepends=True)
    merged = fingers.merge_lines(lines)
    for line in lines:
        if not fingers.parse_mos(line):
            assert line in merged
    assert merged[-1].startswith(".ends")


def test_each_finger_keeps_its_own_areas():
    merged = fingers.merge_lines(CASE.read_text().splitlines(keepends=True))
    first = next(device for device in devices(merged) if device[0] == "X0")
    assert first[1] == ["VDD", "INP", "t", "VDD"]
    assert dict(first[3])["ad"] == "1.52p" and dict(first[3])["as"] == "2.72p"


@pytest.mark.parametrize("bad", [
    "X9 OUT t VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.18u m=1.5\n",
    "X9 OUT t VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u\n",
    "X9 OUT t VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.18u l=0.2u\n",
    "X9 OUT t VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w= l=0.18u\n",
])
def test_an_unreadable_device_line_fails(bad):
    lines = CASE.read_text().splitlines(keepends=True)
    lines.insert(2, bad)
    with pytest.raises(fingers.NetlistError):
        fingers.merge_lines(lines)


def test_a_continued_card_fails():
    lines = CASE.read_text().splitlines(keepends=True)
    lines.insert(3, "+ nf=1\n")
    with pytest.raises(fingers.NetlistError):
        fingers.merge_lines(lines)


def test_a_netlist_cut_inside_its_subcircuit_fails():
    lines = CASE.read_text().splitlines(keepends=True)[:-1]
    with pytest.raises(fingers.NetlistError):
        fingers.merge_lines(lines)
