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
