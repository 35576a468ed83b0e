"""Tests of the helpers inside the bench scripts"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def filter_bench():
    spec = importlib.util.spec_from_file_location("filter_bench", ROOT / "benches/filter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PRINTED = """onoise_spectrum = 1.0e-08
onoise_n.xdut.xs1.xr0ip.nr1 = 2.0e-09
onoise_n.xdut.xs1.xr0ip.nr1_thermal = 2.0e-09
onoise_n.xdut.xs1.xampi.x3.nsg13_lv_nmos = 3.0e-09
onoise_n.xdut.xs1.xampi.x3.nsg13_lv_nmos_id = 2.5e-09
onoise_n.xdut.xs1.xampi.x3.nsg13_lv_nmos_1overf = 1.0e-09
onoise_n.xdut.xs1.xbankip.xcn3_5 = 4.0e-10
"""


def test_noise_contributions_keep_whole_devices(filter_bench):
    found = filter_bench.noise_contributions(PRINTED)
    assert found == {
        "spectrum": 1.0e-08,
        "n.xdut.xs1.xr0ip.nr1": 2.0e-09,
        "n.xdut.xs1.xampi.x3.nsg13_lv_nmos": 3.0e-09,
        # an underscore inside a device's own name does not make it a part
        "n.xdut.xs1.xbankip.xcn3_5": 4.0e-10,
    }


def test_noise_contributions_match_the_pairwise_rule(filter_bench):
    """The prefix lookup keeps exactly the names that no other printed name prefixes up to an underscore."""
    lines = ["onoise_spectrum = 1e-8"]
    for device in range(40):
        lines.append(f"onoise_n.x{device}_a.m = 1e-9")
        lines += [f"onoise_n.x{device}_a.m_{part} = 1e-10" for part in ("id", "1overf", "rg")]
    text = "\n".join(lines)
    found = {name: float(value) for name, value in (line[len("onoise_"):].split(" = ") for line in lines)}
    pairwise = {name for name in found if not any(name.startswith(other + "_") for other in found if other != name)}
    assert set(filter_bench.noise_contributions(text)) == pairwise


def test_noise_contributions_need_the_total(filter_bench):
    with pytest.raises(RuntimeError, match="onoise_spectrum"):
        filter_bench.noise_contributions("onoise_n.x1.r1 = 1e-9\n")


@pytest.fixture(scope="module")
def dual_bench():
    spec = importlib.util.spec_from_file_location("dual_bench", ROOT / "benches/dual.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,extracted\n" for row, where, value in rows)
    (folder / "spec/values.csv").write_text(text)


def test_dual_corners_report_lists_every_row(dual_bench, tmp_path):
    rows = [(row, corner, value) for row, value in (("dual_gain", 0.2), ("dual_im3", -55), ("dual_supply", 21),
                                                    ("dual_modes", 0.5))
            for corner in dual_bench.OTHER_CORNERS]
    write_values(tmp_path / "run", rows)
    (tmp_path / "run.log").write_text("all ran\n")
    assert dual_bench.corners_report(tmp_path / "run", tmp_path / "run.log", tmp_path / "dual.md")
    text = (tmp_path / "dual.md").read_text()
    print(text)
    assert "| dual_gain | at least -0.5, at most 0.5 | dB | 0.2 | 0.2 | 0.2 | 0.2 |" in text
    assert "Every row is met" in text


def test_dual_corners_report_keeps_misses_and_failed_runs(dual_bench, tmp_path):
    rows = [(row, corner, value) for row, value in (("dual_gain", 0.2), ("dual_im3", -55), ("dual_supply", 21))
            for corner in dual_bench.OTHER_CORNERS if (row, corner) != ("dual_gain", "ss_hot")]
    rows.append(("dual_gain", "ss_hot", 0.62))
    write_values(tmp_path / "run", rows)
    (tmp_path / "run.log").write_text("dual_modes ss_cold: the run failed\n")
    assert not dual_bench.corners_report(tmp_path / "run", tmp_path / "run.log", tmp_path / "dual.md")
    text = (tmp_path / "dual.md").read_text()
    assert "0.62 (missed)" in text and "dual_gain is missed at ss_hot (0.62)." in text
    assert text.count("| no figure") == 4 and "dual_modes ss_cold: the run failed" in text


def test_dual_corners_report_needs_its_values(dual_bench, tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(FileNotFoundError):
        dual_bench.corners_report(tmp_path / "run", tmp_path / "run.log", tmp_path / "dual.md")
