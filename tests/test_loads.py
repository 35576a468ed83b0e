"""Switch-gate loads on the fx_ctrl outputs"""

import pytest

from foulex import loads

TOP = """* top
.subckt foulex VDD VSS EN RANGE CODE3 CODE2 CODE1 CODE0
xctrl VDD VSS EN RANGE CODE3 CODE2 CODE1 CODE0 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN fx_ctrl
xs1 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN
+ fx_slice c=1p
xs2 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN fx_slice c=3p
.ends foulex
"""

SLICE = """* slice
.subckt fx_slice TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN c=2p
xbanka TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN fx_capbank c={c}
xbankb TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN fx_capbank c={c}
.ends fx_slice
"""

BANK = """* bank
.subckt fx_capbank TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN c=3p
.param wbit={1e6*c}
.param wfn={10e6*c}
xmw0 A TW0 s0 VSS sg13_lv_nmos w={wbit} l=0.2u ng=1 ; note
xmw1 A TW1 s1 VSS sg13_lv_nmos w={2*wbit} l=0.2u ng=1
xmw2 A TW2 s2 VSS sg13_lv_nmos w={4*wbit} l=0.2u ng=2
xmw3 A TW3 s3 VSS sg13_lv_nmos w={8*wbit} l=0.2u ng=4
xmn0 A TN0 t0 VSS sg13_lv_nmos w={wbit} l=0.2u ng=1
xmn1 A TN1 t1 VSS sg13_lv_nmos w={2*wbit} l=0.2u ng=1
xmn2 A TN2 t2 VSS sg13_lv_nmos w={4*wbit} l=0.2u ng=2
xmn3 A TN3 t3 VSS sg13_lv_nmos w={8*wbit}
+ l=0.2u ng=4
xmfn A FN f VSS sg13_lv_nmos w={wfn} l=0.2u ng=16
xhold s0 VSS VSS rppd w=0.5u l=391u
.ends fx_capbank
"""


def write(folder, bank=BANK, top=TOP):
    paths = []
    for name, text in (("top.sp", top), ("slice.sp", SLICE), ("bank.sp", bank)):
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths


def test_known_widths_and_areas(tmp_path):
    found = loads.output_loads(write(tmp_path), gate_capacitance=10e-3)

    # two banks at 1 pF and two at 3 pF, so 8 um of bit 0 and 80 um on FN
    assert found["TW0"]["devices"] == 4
    assert found["TW0"]["width"] == pytest.approx(8e-6)
    assert found["TN3"]["width"] == pytest.approx(64e-6)
    assert found["FN"]["width"] == pytest.approx(80e-6)
    assert found["FN"]["area"] == pytest.approx(80e-6 * 0.2e-6)
    assert found["FN"]["gate"] == pytest.approx(10e-3 * 80e-6 * 0.2e-6)
    assert found["TW1"]["total"] == pytest.approx(10e-3 * 16e-6 * 0.2e-6 + found["TW1"]["wire"])


def test_bits_are_binary_on_the_project_netlists():
    # The drawn banks' switch widths are rounded to 10 nm, a few parts in ten thousand of each width
    found = loads.output_loads()
    for prefix in ("TW", "TN"):
        for k in range(1, 4):
            assert found[f"{prefix}{k}"]["gate"] == pytest.approx(2 * found[f"{prefix}{k - 1}"]["gate"], rel=1e-3)
    assert all(entry["devices"] == 12 for entry in found.values())
    assert max(found, key=lambda output: found[output]["total"]) == "FN"
    assert found["FN"]["width"] == pytest.approx(51.5 / 1.2 * found["TW0"]["width"], rel=1e-3)


def test_other_switch_length_fails(tmp_path):
    with pytest.raises(ValueError, match="lengths"):
        loads.output_loads(write(tmp_path, bank=BANK.replace("w={wfn} l=0.2u", "w={wfn} l=0.13u")),
                           gate_capacitance=10e-3)


def test_undriven_output_fails(tmp_path):
    bank = "\n".join(line for line in BANK.splitlines() if not line.startswith("xmfn"))
    with pytest.raises(ValueError, match="FN"):
        loads.output_loads(write(tmp_path, bank=bank), gate_capacitance=10e-3)


def test_missing_decoder_fails(tmp_path):
    top = "\n".join(line for line in TOP.splitlines() if not line.startswith("xctrl"))
    with pytest.raises(ValueError, match="fx_ctrl"):
        loads.output_loads(write(tmp_path, top=top), gate_capacitance=10e-3)


def test_garbled_width_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        loads.output_loads(write(tmp_path, bank=BANK.replace("w={wbit} l=0.2u ng=1 ; note", "w=wide l=0.2u")),
                           gate_capacitance=10e-3)


def test_missing_gate_capacitance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loads, "GATE_CAPACITANCE", None)
    with pytest.raises(ValueError, match="gate capacitance"):
        loads.output_loads(write(tmp_path))


def test_port_names():
    assert loads.sdc_port("TW3") == "TW[3]"
    assert loads.sdc_port("TN0") == "TN[0]"
    assert loads.sdc_port("FN") == "FN"


def test_sdc_lines_in_picofarads():
    found = {"TW0": dict(total=237.3e-15), "FN": dict(total=2.933e-12)}
    assert loads.sdc_text(found) == "set_load 0.23730 [get_ports {TW[0]}]\nset_load 2.93300 [get_ports {FN}]\n"
