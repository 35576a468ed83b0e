"""Tests of the bank extraction's reduction"""

from pathlib import Path

import pytest

from foulex import chains, fingers

CASES = Path(__file__).parent / "cases"


def reduced(text):
    lines, found = chains.reduce_lines(text.splitlines(keepends=True))
    return "".join(lines), found


def capacitance(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "C":
            key = tuple(sorted(words[1:3]))
            found[key] = found.get(key, 0.0) + float(words[3])
    return found


def test_chain_becomes_one_resistor():
    text, found = reduced((CASES / "chains_bank.spice").read_text())
    print("chains: three segments of 10, 20 and 10 um between s and VCM")
    assert len(found) == 1 and len(found[0]) == 3
    resistors = [line for line in text.splitlines() if " rppd " in line]
    assert len(resistors) == 1
    words = resistors[0].split()
    assert set(words[1:3]) == {"s", "VCM"}
    assert "l=40u" in words and "w=0.5u" in words


def test_inner_capacitance_moves_to_the_ends_by_place():
    text, _ = reduced((CASES / "chains_bank.spice").read_text())
    found = capacitance(text)

    # n1 sits a quarter along from s, n2 three quarters
    assert found[("VSS", "s")] == pytest.approx(1e-15 + 0.75 * 4e-15 + 0.25 * 8e-15)
    assert found[("VCM", "VSS")] == pytest.approx(0.25 * 4e-15 + 0.75 * 8e-15)
    assert found[("f1", "s")] == pytest.approx(0.75e-15)
    assert found[("A", "B")] == pytest.approx(2e-15)
    assert sum(found.values()) == pytest.approx(16e-15)


def test_shorted_mim_left_out_and_fingers_merged():
    text, _ = reduced((CASES / "chains_bank.spice").read_text())
    mims = [line for line in text.splitlines() if " cap_cmim " in line]
    assert mims == ["X2 s B cap_cmim l=8u w=8u"]
    assert fingers.device_count(text.splitlines()) == 2
    assert sum(1 for line in text.splitlines() if fingers.parse_mos(line)) == 1
    assert "Rfloat0 f1 0 1e15" in text


def test_ports_end_a_chain():
    source = (CASES / "chains_bank.spice").read_text().replace(".subckt bank A B T VCM VSS",
                                                                 ".subckt bank A B T VCM VSS n1")
    text, found = reduced(source)
    assert sorted(len(chain) for chain in found) == [1, 2]


def test_resistor_on_an_inner_net_fails():
    source = (CASES / "chains_bank.spice").read_text().replace("Rfloat0 f1 0 1e15", "Rfloat0 n1 0 1e15")
    with pytest.raises(fingers.NetlistError, match="inner"):
        reduced(source)


def test_garbled_capacitor_fails():
    source = (CASES / "chains_bank.spice").read_text().replace("C1 n2 VSS 8e-15", "C1 n2 VSS eight")
    with pytest.raises(fingers.NetlistError, match="number"):
        reduced(source)


def test_two_subcircuits_fail():
    source = (CASES / "chains_bank.spice").read_text()
    with pytest.raises(fingers.NetlistError, match="exactly one"):
        reduced(source + source)
