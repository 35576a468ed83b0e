"""Tests of the filter model"""

import importlib.util
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from foulex import measure, model, synthesis, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
AMP_LOG = CASES / "model_amp_tt.log"


def ideal_filter(amplifier=model.IDEAL):
    return model.from_design(synthesis.ideal_design(), amplifier)


def finite_gain(dc_gain_db):
    # infinite omega_t, so only the DC gain acts
    return model.Amplifier(dc_gain=10 ** (dc_gain_db / 20), omega_t=math.inf)


# Ideal amplifiers
def test_ideal_amplifiers_give_the_prototype():
    print("model: ideal amplifiers against scipy's complex Chebyshev")
    freq = np.linspace(1e6, 35e6, 681)
    out = model.response(ideal_filter(), freq)[0]
    numerator, denominator = signal.cheby1(3, 0.6, 2 * np.pi * 8.3e6, analog=True)
    _, reference = signal.freqs(numerator, denominator, 2 * np.pi * (freq - 13e6))
    expected = 20 * np.log10(2 * np.abs(reference))

    # The synthesis takes 17.37 for 40 / ln 10 in its element values, which leaves 0.5 mdB
    assert measure.gain_db(out[:, 0]) == pytest.approx(expected, abs=1e-3)
    assert measure.gain_db(out[:, 1]) == pytest.approx(expected, abs=1e-3)


def test_ideal_ripple_and_edges():
    rows = model.code_figures(ideal_filter(), "wide", [0])[0]
    print(f"model: ideal ripple {rows['ripple_db']:.4f} dB, edges {rows['edge_low_pct']:+.4f} % "
          f"{rows['edge_high_pct']:+.4f} %")
    assert rows["ripple_db"] == pytest.approx(0.6, abs=0.002)
    assert rows["edge_low_pct"] == pytest.approx(0.0, abs=0.02)
    assert rows["edge_high_pct"] == pytest.approx(0.0, abs=0.02)
    assert rows["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert rows["irr_db"] == pytest.approx(32.81, abs=0.01)


def test_narrow_range_scales_by_four():
    design = synthesis.ideal_design()
    filt = model.from_design(design, model.IDEAL)

    # the narrow range closes FN and every TN bit: put three times the bank in those segments
    c_segment = filt.c_segment.copy()
    c_segment[..., model.SEGMENTS.index("FN")] = 3 * filt.c_fixed
    filt = replace(filt, c_segment=c_segment, r_switch=np.full_like(c_segment, 1e-3))
    rows = model.code_figures(filt, "narrow", [0])[0]
    assert rows["edge_low_pct"] == pytest.approx(0.0, abs=0.05)
    assert rows["edge_high_pct"] == pytest.approx(0.0, abs=0.05)


# Finite DC gain narrows the band
@pytest.mark.parametrize("pair", [(60, 45), (45, 60)])
def test_lower_dc_gain_narrows_the_band(pair):
    figures = {gain: model.code_figures(ideal_filter(finite_gain(gain)), "wide", [0])[0] for gain in pair}
    high_gain, low_gain = figures[max(pair)], figures[min(pair)]
    print(f"model: {min(pair)} dB edges {low_gain['edge_low_pct']:+.2f} % {low_gain['edge_high_pct']:+.2f} %, "
          f"{max(pair)} dB {high_gain['edge_low_pct']:+.2f} % {high_gain['edge_high_pct']:+.2f} %")
    assert low_gain["edge_low_pct"] > high_gain["edge_low_pct"] + 0.5
    assert low_gain["edge_high_pct"] < high_gain["edge_high_pct"] - 0.2


# Transconductance amplifier
def light_transconductance(g_out, gm2=1e-2):
    # the nulling resistor at 1 / gm2 takes out the Miller zero, and every node capacitance is zero
    return model.Transconductance(gm1=1e-3, c_gd=0.0, g1=1e-5, c1=0.0, c_miller=1e-12, r_zero=1 / gm2, c_feed=0.0,
                                  gm2=gm2, g_out=g_out, c_out=0.0, c_in=0.0)


@pytest.mark.parametrize("g_out", [0.0, 1e-3])
def test_transconductance_is_a_one_pole_gain(g_out):
    amp = light_transconductance(g_out)
    load = 1e-4
    conductance = g_out + load
    a0 = amp.gm1 * amp.gm2 / (amp.g1 * conductance)
    pole = amp.g1 * conductance / (amp.c_miller * (amp.gm2 + amp.g1 + conductance + amp.g1 * conductance / amp.gm2))
    s = 2j * np.pi * np.array([1.0, 1e6, 13e6, 30e6])
    gain = amp.voltage_gain(s, load)
    print(f"model: g_out {g_out * 1e3:.0f} mS, DC gain {20 * math.log10(abs(gain[0])):.2f} dB, "
          f"omega_t {a0 * pole / 2e6 / math.pi:.1f} MHz")
    assert gain == pytest.approx(a0 / (1 + s / pole), rel=1e-9)


def test_transconductance_filter_matches_the_voltage_gain_model():
    print("model: a transconductance amplifier with a stiff output against the voltage-gain model")
    amp = light_transconductance(0.0, gm2=1e3)
    freq = np.linspace(2e6, 30e6, 57)
    nodal = model.response(ideal_filter(amp), freq)[0]

    # gm1 / C_c with a DC gain far beyond what the band sees
    voltage = model.response(ideal_filter(model.Amplifier(dc_gain=1e9, omega_t=amp.gm1 / amp.c_miller)), freq)[0]
    assert np.abs(nodal / voltage - 1).max() < 1e-4

    # the input noise reaches the output the same way through both
    noisy = replace(amp, noise=5e-9)
    reference = model.Amplifier(dc_gain=1e9, omega_t=amp.gm1 / amp.c_miller, noise=5e-9)
    assert model.noise_density(ideal_filter(noisy), 13e6) == pytest.approx(
        model.noise_density(ideal_filter(reference), 13e6), rel=1e-4)


# Swapped I and Q
def mismatched(stage, factor, channel):
    filt = ideal_filter(model.Amplifier(dc_gain=1000, omega_t=2 * math.pi * 300e6, omega_2=2 * math.pi * 2e9))
    c_fixed = filt.c_fixed.copy()
    c_fixed[channel, :, stage] *= factor
    return replace(filt, c_fixed=c_fixed)


@pytest.mark.parametrize("channel", [0, 1])
def test_swapped_i_and_q_flip_the_image_figure(channel):
    filt = mismatched(0, 1.01, channel)
    plain = float(model.image_db(filt)[0])
    swapped = float(model.image_db(filt, swapped=True)[0])
    print(f"model: image {plain:.4f} dB, swapped {swapped:.4f} dB")
    assert swapped == pytest.approx(-plain, abs=1e-9)
    assert plain > 20


def test_mismatch_moves_the_image_figure():
    nominal = float(model.image_db(mismatched(0, 1.0, 0))[0])
    assert abs(float(model.image_db(mismatched(0, 1.02, 0))[0]) - nominal) > 0.01


# Block-bench figures
def test_amplifier_figures_from_the_bench_log():
    figures = model.read_figures(AMP_LOG.read_text(), model.AMP_FIGURES)
    print(f"model: A0 {figures['a0_db']:.2f} dB, unity crossing {figures['ft_mhz']:.1f} MHz")
    assert figures["a0_db"] == pytest.approx(58.9701)
    assert figures["cin_ff"] == pytest.approx(956.555)
    assert figures["onoise_spectrum"] == pytest.approx(1.2055901875e-07)


@pytest.mark.parametrize("old, new", [
    ("gain20_db = 24.1135", "gain20_db = "),
    ("gain20_db = 24.1135", "gain20_db = 24.11.35"),
    ("cin_ff = 956.555", "cin_ff = nan"),
    ("a0_db = 58.9701", "a0_db = 58.9701\na0_db = 58.9701"),
    ("onoise_spectrum = 1.2055901875e-07", ""),
])
def test_garbled_block_figure_fails(old, new):
    text = AMP_LOG.read_text()
    assert old in text
    with pytest.raises(ValueError):
        model.read_figures(text.replace(old, new), model.AMP_FIGURES)


def test_truncated_block_log_fails():
    with pytest.raises(ValueError, match="gain20_db"):
        model.read_figures((CASES / "model_amp_cut.log").read_text(), model.AMP_FIGURES)


def test_block_load_matches_the_deck():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    deck = (ROOT / "benches/model_amp.sp").read_text()

    def value(name):
        found = re.search(rf"(?m)^{name} \S+ \S+ ([0-9.]+)([pk]?)", deck)
        return float(found.group(1)) * {"p": 1e-12, "k": 1e3, "": 1.0}[found.group(2)]

    load = bench.BLOCK_LOAD
    print(f"model: block load {load}")
    assert (value("cfa1"), value("rfa1"), value("rva1"), value("cva1")) == pytest.approx(
        (load["c_feedback"], load["r_feedback"], load["r_ground"], load["c_ground"]))
    assert (value("r0a1"), value("rxa1")) == pytest.approx(load["r_load"])
    assert (value("caa1"), value("cpa1")) == pytest.approx(load["c_load"])


# Netlist values
def test_missing_netlist_value_fails():
    values = {name: 1e-12 for name in model.netlist_queries()}
    values.pop(next(iter(values)))
    with pytest.raises(ValueError, match="missing"):
        model.from_netlist(values, model.IDEAL, 27)


def test_switch_and_rppd_capacitance_from_the_operating_point():
    # Operating-point values of one 26 um, 0.2 um sg13_lv_nmos at tt (source and drain at 0.4 V) and of a
    # 391 um by 0.5 um rppd, against the AC current at 13 MHz of the same devices: 82.29 fF closed (drain and
    # source driven together), 18.99 fF open (drain alone), 18.61 fF at one end of the rppd
    closed = dict(cdd=13.729e-15, css=13.729e-15, cgdol=12.6656e-15, cgsol=12.6656e-15, cjd=7.83404e-15,
                  cjs=7.83404e-15, cds=-6.91873e-15, csd=-6.91873e-15)
    opened = dict(cdd=5.95458e-25, cgdol=11.1603e-15, cjd=7.83404e-15, css=5.95458e-25, cgsol=11.1603e-15,
                  cjs=7.83404e-15)
    print(f"model: switch {model.closed_switch_capacitance(closed) * 1e15:.2f} fF closed, "
          f"{model.open_switch_capacitance(opened) * 1e15:.2f} fF open, rppd end "
          f"{model.rppd_end(9.7965e-11, 3.9236e-4) * 1e15:.2f} fF")
    assert model.closed_switch_capacitance(closed) == pytest.approx(82.29e-15, rel=1e-3)
    assert model.open_switch_capacitance(opened) == pytest.approx(18.99e-15, rel=1e-3)
    assert model.rppd_end(9.7965e-11, 3.9236e-4) == pytest.approx(18.61e-15, rel=2e-3)


def test_kit_mismatch_sigmas():
    # 1 % over the side in um for cap_cmim; rppd from its sheet, width and length terms
    assert model.cmim_sigma(1.5e-15 * 100 + 40e-18 * 40) == pytest.approx(0.001, rel=1e-6)
    assert model.rppd_sigma(38.63e-6, 1e-6) == pytest.approx(
        math.sqrt((0.015 / math.sqrt(38.63)) ** 2 + (0.01 / math.sqrt(38.63)) ** 2 + (0.01 / 38.63) ** 2))


def test_draws_repeat_with_the_seed():
    filt = ideal_filter()
    shape = filt.c_fixed.shape
    spread = model.Spread(**{name: np.full(shape, 0.01) for name in ("r_forward", "c_forward", "r_cross", "c_cross",
                                                                      "g_loss", "g_back", "c_fixed")},
                          c_segment=np.full(filt.c_segment.shape, 0.01))
    first = model.draw(filt, spread, 20, 5)
    second = model.draw(filt, spread, 20, 5)
    assert np.array_equal(first.c_fixed, second.c_fixed)
    assert first.c_fixed.shape == (20,) + shape
    assert np.std(first.c_fixed / filt.c_fixed) == pytest.approx(0.01, rel=0.2)
    rows = model.sample_figures(model.take(first, 0, 3))
    assert len(rows) == 3 and all(code in trim.CODES for code, *_ in rows)


# Dual receiver
def fast_transconductance():
    # a finite output conductance, so each path's output impedance loads the summer
    return replace(light_transconductance(1e-3), gm1=0.1)


def summer(r_p=2000.0, c_adc=1e-12):
    return model.Summer(g_path=np.full((2, 2, 2), 1 / r_p), c_path=np.full((2, 2, 2), 50e-15),
                        c_sum=np.full((2, 2), c_adc))


def channel_error(filt, channel, factor, stage=0):
    c_fixed = filt.c_fixed.copy()
    c_fixed[..., channel, :, stage] *= factor
    return replace(filt, c_fixed=c_fixed)


def mirrored(pair):
    """The same receiver seen through I and Q exchanged everywhere: path 2 becomes path 1 and back."""
    swap = [1, 0]
    mirror = model.Summer(g_path=pair.summer.g_path[..., ::-1, swap, :], c_path=pair.summer.c_path[..., ::-1, swap, :],
                          c_sum=pair.summer.c_sum[..., swap, :])
    return model.Dual(first=pair.second, second=pair.first, summer=mirror)


def test_matched_dual_puts_antenna_2_at_minus_13():
    filt = ideal_filter(fast_transconductance())
    alone = model.code_figures(filt, "wide", [0])[0]["gain_db"]
    figures = model.dual_figures(model.dual(filt, summer()))
    print(f"model: filter {alone:.4f} dB, antenna 1 {figures['gain1_db'][0]:.4f} dB, antenna 2 "
          f"{figures['gain2_db'][0]:.4f} dB, image {figures['image_db'][0]:.2f} dB")
    assert figures["gain2_db"][0] == pytest.approx(figures["gain1_db"][0], abs=1e-6)

    # The summer halves the filter's 6 dB and its R_P/2 pole takes about 0.03 dB at 13 MHz
    assert figures["gain1_db"][0] == pytest.approx(alone - 20 * math.log10(2) - 0.03, abs=0.02)
    assert abs(figures["gain1_db"][0]) < 0.1
    assert figures["image1_db"][0] == pytest.approx(figures["image2_db"][0], abs=1e-6)
    assert figures["image_db"][0] > 30
    assert figures["crosstalk_db"][0] < -200


def test_ideal_amplifiers_in_the_dual_receiver():
    figures = model.dual_figures(model.dual(ideal_filter(), summer()))
    assert figures["gain1_db"][0] == pytest.approx(figures["gain2_db"][0], abs=1e-9)
    assert figures["image_db"][0] == pytest.approx(32.81, abs=0.01)


def test_exchanging_the_antennas_exchanges_the_figures():
    filt = ideal_filter(fast_transconductance())
    g_path = np.full((2, 2, 2), 1 / 2000.0)
    g_path[0, 0, 0] *= 1.004
    g_path[1, 1, 1] /= 1.003
    pair = model.dual(channel_error(filt, 0, 1.01), replace(summer(), g_path=g_path),
                      channel_error(filt, 1, 0.98, stage=1))
    plain = model.dual_figures(pair)
    exchanged = model.dual_figures(mirrored(pair))
    print("model: " + ", ".join(f"{name} {plain[name][0]:.3f} / {exchanged[name][0]:.3f}"
                                for name in model.ANTENNA_FIGURES))
    for one, two in (("gain1_db", "gain2_db"), ("image1_db", "image2_db"), ("crosstalk1_db", "crosstalk2_db")):
        assert exchanged[one][0] == pytest.approx(plain[two][0], abs=1e-9)
        assert exchanged[two][0] == pytest.approx(plain[one][0], abs=1e-9)
    assert abs(plain["crosstalk1_db"][0] - plain["crosstalk2_db"][0]) > 1


def test_path_2_outputs_not_exchanged_back_put_antenna_2_at_plus_13():
    filt = ideal_filter(fast_transconductance())
    pair = model.dual(filt, summer(), channel_error(filt, 0, 1.01), outputs_exchanged=False)
    outputs = model.summed(pair, [13e6], drives=[(2, -1)])[0, 0, 0]
    plus, minus = (abs(part) for part in measure.complex_parts(outputs[0], outputs[1]))
    figures = model.dual_figures(pair)
    print(f"model: antenna 2 at +13 MHz {20 * math.log10(plus):.2f} dB, at -13 MHz {20 * math.log10(minus):.2f} dB, "
          f"image {figures['image2_db'][0]:.2f} dB")
    assert 20 * math.log10(plus) == pytest.approx(figures["gain1_db"][0], abs=0.1)
    assert figures["image2_db"][0] < 30
    assert figures["image_db"][0] < 30


@pytest.mark.parametrize("errors", [(1.005, 1.03), (1.03, 1.005)])
def test_unequal_iq_mismatch_gives_the_crosstalk_of_the_worse(errors):
    filt = ideal_filter(fast_transconductance())
    pair = model.dual(channel_error(filt, 0, errors[0]), summer(), channel_error(filt, 0, errors[1]))
    figures = model.dual_figures(pair)
    worse = "crosstalk1_db" if errors[0] > errors[1] else "crosstalk2_db"
    better = "crosstalk2_db" if worse == "crosstalk1_db" else "crosstalk1_db"
    print(f"model: I errors {errors}, crosstalk {figures['crosstalk1_db'][0]:.2f} and "
          f"{figures['crosstalk2_db'][0]:.2f} dB")
    assert figures["crosstalk_db"][0] == figures[worse][0]
    assert figures[worse][0] > figures[better][0] + 10

    # The same errors in the other order give the same receiver figure
    swapped = model.dual_figures(model.dual(channel_error(filt, 0, errors[1]), summer(),
                                            channel_error(filt, 0, errors[0])))
    assert swapped["crosstalk_db"][0] == pytest.approx(figures["crosstalk_db"][0], abs=1e-6)


def banked_filter():
    # a 16-code bank like fx_capbank's, 0.76 to 1.30 of the nominal capacitance
    filt = ideal_filter(fast_transconductance())
    c_segment = filt.c_segment.copy()
    for bit in range(4):
        c_segment[..., model.SEGMENTS.index(f"TW{bit}")] = 0.036 * 2 ** bit * filt.c_fixed
    return replace(filt, c_fixed=0.76 * filt.c_fixed, c_segment=c_segment, r_switch=np.full_like(c_segment, 1.0))


def test_dual_trim_takes_the_code_of_the_whole_search():
    filt = banked_filter()
    shape = filt.c_fixed.shape
    spread = model.Spread(**{name: np.full(shape, 0.02) for name in ("r_forward", "c_forward", "r_cross", "c_cross",
                                                                      "g_loss", "g_back", "c_fixed")},
                          c_segment=np.full(filt.c_segment.shape, 0.02))
    drawn = model.draw_dual(model.dual(filt, summer()), spread, np.full((2, 2, 2), 0.003), 4, 11)
    codes, figures, trimmed = model.dual_sample_figures(drawn)
    freq = np.linspace(*trim.sweep("wide"))
    every = model.summed(drawn, freq, 0, list(trim.CODES), [(1, +1)])[..., 0, :]
    for sample in range(4):
        results = {code: trim.figures("wide", freq, (every[sample, code, :, 0], every[sample, code, :, 1]))
                   for code in trim.CODES}
        assert codes[sample] == measure.choose_code(results)
        assert trimmed[sample] == results[codes[sample]]
    print(f"model: dual codes {list(codes)}, image {np.round(figures['image_db'], 2)}")
    assert np.all(np.isfinite(figures["crosstalk_db"]))


def test_dual_draws_repeat_and_path_1_is_the_filter_draw():
    filt = ideal_filter()
    shape = filt.c_fixed.shape
    spread = model.Spread(**{name: np.full(shape, 0.01) for name in ("r_forward", "c_forward", "r_cross", "c_cross",
                                                                      "g_loss", "g_back", "c_fixed")},
                          c_segment=np.full(filt.c_segment.shape, 0.01))
    sigma = np.full((2, 2, 2), 0.003)
    first = model.draw_dual(model.dual(filt, summer()), spread, sigma, 20, 5)
    second = model.draw_dual(model.dual(filt, summer()), spread, sigma, 20, 5)
    assert np.array_equal(first.summer.g_path, second.summer.g_path)
    assert np.array_equal(first.first.c_fixed, model.draw(filt, spread, 20, 5).c_fixed)
    assert not np.array_equal(first.first.c_fixed, first.second.c_fixed)
    assert np.std(first.summer.g_path * 2000) == pytest.approx(0.003, rel=0.3)


def summer_values():
    values = {}
    for name in model.summer_queries():
        key = name.rsplit(".", 1)[-1]
        values[name] = dict(r_dc=2000.0, l=15.2e-6, w=2e-6, a1=16e-12, p1=18e-6, cdd=1e-25, cgdol=31e-15,
                            cjd=15e-15).get(key, 52e-15)
    return values


def test_summer_from_its_netlist_values():
    found, sigma = model.summer_from_netlist(summer_values())
    print(f"model: R_P {1 / found.g_path[0, 0, 0]:.1f} ohm, sigma {100 * sigma[0, 0, 0]:.3f} %, summed pin "
          f"{found.c_sum[0, 0] * 1e15:.1f} fF, path 2 output {found.c_path[1, 0, 0] * 1e15:.1f} fF")
    assert found.g_path == pytest.approx(np.full((2, 2, 2), 1 / 2000.0))
    assert sigma[0, 0, 0] == pytest.approx(model.rppd_sigma(15.2e-6, 2e-6))
    end = model.rppd_end(16e-12, 18e-6)
    assert found.c_sum[1, 1] == pytest.approx(1e-12 + 52e-15 + 2 * end)
    assert found.c_path[0, 1, 0] == pytest.approx(52e-15 + end)
    assert found.c_path[1, 1, 0] == pytest.approx(52e-15 + end + 46e-15 + 1e-25)


@pytest.mark.parametrize("change", ["missing", "nan", "zero"])
def test_garbled_summer_values_fail(change):
    values = summer_values()
    name = "xsum.xrpbqn.r_dc"
    if change == "missing":
        del values[name]
    else:
        values[name] = dict(nan=math.nan, zero=0.0)[change]
    with pytest.raises(ValueError):
        model.summer_from_netlist(values)


@pytest.mark.parametrize("outputs", [np.full((4, 2), np.nan + 0j), np.ones((3, 2)), np.zeros((4, 2))])
def test_garbled_summed_outputs_fail(outputs):
    with pytest.raises(ValueError):
        model.antenna_figures(outputs)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("damage", ["nan", "word", "cut", "header"])
def test_garbled_dual_set_stops_the_report(tmp_path, damage):
    bench = load_bench()
    row = "0,6,-0.09,-0.09,31.4,31.4,-55.0,-56.0,0.66,1.1,2.8"
    lines = [",".join(model.DUAL_COLUMNS), row, row.replace("0,6", "1,6", 1)]
    if damage == "nan":
        lines[2] = lines[2].replace("-56.0", "nan")
    elif damage == "word":
        lines[2] = lines[2].replace("31.4", "high", 1)
    elif damage == "cut":
        lines[2] = lines[2].rsplit(",", 2)[0]
    else:
        lines[0] = lines[0].replace("crosstalk2_db", "crosstalk_db")
    (tmp_path / "dual_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        bench.dual_report(tmp_path, tmp_path / "dual.png")
    assert not (tmp_path / "dual.png").exists()


def test_dual_set_summary(tmp_path):
    bench = load_bench()
    rows = np.array([[-0.09, -0.09, 31.4, 31.2, -55.0, -38.0, 0.66, 1.1, 2.8],
                     [-0.08, -0.10, 29.0, 31.6, -60.0, -58.0, 0.70, 1.0, 2.9]])
    summary = bench.dual_summary(rows)
    assert summary["image_yield_pct"] == 50 and summary["image_worst_db"] == 29.0
    assert summary["image2_mean_db"] == pytest.approx(31.4)
    assert summary["crosstalk_yield_pct"] == 50 and summary["crosstalk_worst_db"] == -38.0
    assert summary["crosstalk1_yield_pct"] == 100
