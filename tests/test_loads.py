"""Gate loads on the decoder outputs"""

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


CTRL = loads.DECODERS["fx_ctrl"]
SWITCH_TABLE = {("sg13_lv_nmos", 200, "vcm"): 10e-3}


def write(folder, bank=BANK, top=TOP):
    paths = []
    for name, text in (("top.sp", top), ("slice.sp", SLICE), ("bank.sp", bank)):
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths


def test_known_widths_and_areas(tmp_path):
    found = loads.output_loads(CTRL, write(tmp_path), SWITCH_TABLE)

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


def test_switch_without_a_gate_capacitance_fails(tmp_path):
    with pytest.raises(ValueError, match="FN: no gate capacitance for sg13_lv_nmos at L = 130 nm"):
        loads.output_loads(CTRL, write(tmp_path, bank=BANK.replace("w={wfn} l=0.2u", "w={wfn} l=0.13u")),
                           SWITCH_TABLE)


def test_undriven_output_fails(tmp_path):
    bank = "\n".join(line for line in BANK.splitlines() if not line.startswith("xmfn"))
    with pytest.raises(ValueError, match="FN"):
        loads.output_loads(CTRL, write(tmp_path, bank=bank), SWITCH_TABLE)


def test_missing_decoder_fails(tmp_path):
    top = "\n".join(line for line in TOP.splitlines() if not line.startswith("xctrl"))
    with pytest.raises(ValueError, match="fx_ctrl"):
        loads.output_loads(CTRL, write(tmp_path, top=top), SWITCH_TABLE)


def test_garbled_width_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        loads.output_loads(CTRL, write(tmp_path, bank=BANK.replace("w={wbit} l=0.2u ng=1 ; note", "w=wide l=0.2u")),
                           SWITCH_TABLE)


def test_missing_gate_capacitance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loads, "GATE_CAPACITANCE", None)
    with pytest.raises(ValueError, match="gate capacitance"):
        loads.output_loads(CTRL, write(tmp_path))


def test_port_names():
    assert loads.sdc_port("TW3", CTRL.buses) == "TW[3]"
    assert loads.sdc_port("TN0", CTRL.buses) == "TN[0]"
    assert loads.sdc_port("FN", CTRL.buses) == "FN"
    assert loads.sdc_port("EN1", loads.DECODERS["fx_pair"].buses) == "EN1"


def test_sdc_lines_in_picofarads():
    found = {"TW0": dict(total=237.3e-15), "FN": dict(total=2.933e-12)}
    assert loads.sdc_text(found, CTRL.buses) == ("set_load 0.23730 [get_ports {TW[0]}]\n"
                                                 "set_load 2.93300 [get_ports {FN}]\n")
    assert loads.sdc_text({"EN2": dict(total=231.0e-15)}, ()) == "set_load 0.23100 [get_ports {EN2}]\n"


# fx_pair: MOS gates of several kinds and standard-cell pins

DUAL = """* dual
.subckt foulex_dual VDD VSS EN DUAL
xpair VDD VSS EN DUAL EN1 EN2 HOLD fx_pair
xp1 VDD VSS EN1 VCM1 path
xp2 VDD VSS EN2 VCM2 path
xsum HOLD VCM1 VSS sum
.ends foulex_dual
"""

PATH = """* path
.subckt path VDD VSS EN VCM
xbias VDD VSS EN VCM bias
xctrl VDD VSS EN TW FN ctrl
.ends path
.subckt bias VDD VSS EN VCM
xmn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmu VCM EN VDD VDD sg13_lv_pmos w=0.5u l=1u m=2
.ends bias
.subckt ctrl VDD VSS EN TW FN
xg0 TW EN FN VDD VSS sg13g2_and2_1
xg1 FN EN TW VDD VSS sg13g2_and2_1
.ends ctrl
"""

SUM = """* sum
.subckt sum HOLD VCM VSS
xmh0 B0 HOLD VCM VSS sg13_lv_nmos w=80u l=0.13u ng=16
xmh1 B1 HOLD VCM VSS sg13_lv_nmos w=80u l=0.13u ng=16
.ends sum
"""

PAIR = loads.DECODERS["fx_pair"]
PAIR_TABLE = {("sg13_lv_nmos", 130, "vss"): 10e-3, ("sg13_lv_pmos", 130, "vdd"): 20e-3,
              ("sg13_lv_pmos", 1000, "vdd"): 30e-3, ("sg13_lv_nmos", 130, "vcm"): 40e-3}
PINS = {"sg13g2_and2_1": {"A": dict(direction="input", capacitance=2e-15),
                          "B": dict(direction="input", capacitance=3e-15),
                          "X": dict(direction="output")}}


def write_pair(folder, path=PATH, total=SUM):
    paths = []
    for name, text in (("dual.sp", DUAL), ("path.sp", path), ("sum.sp", total)):
        paths.append(folder / name)
        paths[-1].write_text(text)
    return paths


def test_known_pair_loads(tmp_path):
    found = loads.output_loads(PAIR, write_pair(tmp_path), PAIR_TABLE, PINS)

    # EN1 reaches one bias and one ctrl; the gate sources on the rails pick the rail entries
    gate = 10e-3 * 0.5e-6 * 0.13e-6 + 20e-3 * 1e-6 * 0.13e-6 + 30e-3 * 2 * 0.5e-6 * 1e-6
    assert found["EN1"]["devices"] == 4
    assert found["EN1"]["width"] == pytest.approx(2.5e-6)
    assert found["EN1"]["gate"] == pytest.approx(gate)
    assert found["EN1"]["pins"] == 2
    assert found["EN1"]["pin"] == pytest.approx(4e-15)
    assert found["EN1"]["wire"] == pytest.approx(1000 * 0.173e-15)
    assert found["EN1"]["total"] == pytest.approx(gate + 4e-15 + 1000 * 0.173e-15)
    assert found["EN2"]["total"] == pytest.approx(found["EN1"]["total"])

    # HOLD reaches the two holds, whose sources sit at VCM
    assert found["HOLD"]["devices"] == 2
    assert found["HOLD"]["gate"] == pytest.approx(40e-3 * 2 * 80e-6 * 0.13e-6)
    assert found["HOLD"]["pins"] == 0
    assert found["HOLD"]["wire"] == pytest.approx(400 * 0.173e-15)


def test_pair_loads_on_the_project_netlists():
    found = loads.output_loads(PAIR)
    # two 80 um switches across path 2's output pairs and four 1 um ties, all at L = 0.13 um
    assert found["HOLD"]["devices"] == 6
    assert found["HOLD"]["width"] == pytest.approx(164e-6)
    assert found["HOLD"]["gate"] == pytest.approx(loads.GATE_CAPACITANCE[("sg13_lv_nmos", 130, "vcm")] * 21.32e-12)
    assert found["EN1"]["total"] == pytest.approx(found["EN2"]["total"])

    # fx_bias has ten gates on EN and the gate netlist of fx_ctrl nine cell inputs
    assert found["EN1"]["devices"] == 10
    assert found["EN1"]["pins"] == 9


def test_resistor_on_an_output_fails(tmp_path):
    total = SUM.replace(".ends sum", "xr HOLD VSS VSS rppd w=1u l=10u\n.ends sum")
    with pytest.raises(ValueError, match="reaches rppd"):
        loads.output_loads(PAIR, write_pair(tmp_path, total=total), PAIR_TABLE, PINS)


def test_output_on_a_drain_fails(tmp_path):
    total = SUM.replace(".ends sum", "xmd HOLD VCM VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends sum")
    with pytest.raises(ValueError, match="other than the gate"):
        loads.output_loads(PAIR, write_pair(tmp_path, total=total), PAIR_TABLE, PINS)


def test_second_driver_on_an_output_fails(tmp_path):
    path = PATH.replace("xg1 FN EN TW", "xg1 EN FN TW")
    with pytest.raises(ValueError, match="pin X, which is not an input"):
        loads.output_loads(PAIR, write_pair(tmp_path, path=path), PAIR_TABLE, PINS)


def test_block_without_a_netlist_fails(tmp_path):
    path = PATH[:PATH.index(".subckt bias")] + PATH[PATH.index(".ends bias") + len(".ends bias\n"):]
    with pytest.raises(ValueError, match="reaches bias"):
        loads.output_loads(PAIR, write_pair(tmp_path, path=path), PAIR_TABLE, PINS)


def test_missing_netlist_file_fails(tmp_path):
    paths = write_pair(tmp_path)
    paths[2].unlink()
    with pytest.raises(ValueError, match="sum.sp is missing"):
        loads.output_loads(PAIR, paths, PAIR_TABLE, PINS)


def test_cell_missing_from_the_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="not in the Liberty file"):
        loads.output_loads(PAIR, write_pair(tmp_path), PAIR_TABLE, {})


# Liberty pins

LIBERTY = """library (small) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_and2_1) {
    area : 9.072;
    pin (X) {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
    }
  }
}
"""


def test_known_liberty_pins(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY)
    pins = loads.read_liberty_pins(path)
    assert pins["sg13g2_and2_1"]["A"] == dict(direction="input", capacitance=pytest.approx(2.5e-15))
    assert pins["sg13g2_and2_1"]["X"] == dict(direction="output")


def test_kit_liberty_pins():
    pins = loads.read_liberty_pins()
    assert pins["sg13g2_and2_1"]["A"]["capacitance"] == pytest.approx(2.54256e-15)
    assert pins["sg13g2_nand2_2"]["B"]["direction"] == "input"

    # A scan flop's test_cell repeats its pins without capacitances, which must not replace them
    assert pins["sg13g2_sdfbbp_1"]["D"]["capacitance"] > 0


def test_garbled_liberty_capacitance_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBERTY.replace("capacitance : 0.0025;", "capacitance : 0.00x5;"))
    with pytest.raises(ValueError, match="is not a number"):
        loads.read_liberty_pins(path)


def test_cut_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBERTY[:LIBERTY.index("    pin (A)")])
    with pytest.raises(ValueError, match="unbalanced"):
        loads.read_liberty_pins(path)


def test_liberty_without_a_unit_fails(tmp_path):
    path = tmp_path / "unitless.lib"
    path.write_text(LIBERTY.replace("  capacitive_load_unit (1,pf);\n", ""))
    with pytest.raises(ValueError, match="capacitive_load_unit"):
        loads.read_liberty_pins(path)
