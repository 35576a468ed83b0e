"""Tests of the filter measurements"""

from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from foulex import kit, measure, spicedata
from foulex.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

RIPPLE_DESIGN = 0.6
CENTER = 13e6
BANDWIDTH = 8.3e6
LOW, HIGH = 4.7e6, 21.3e6
PEAK_DB = 6.0


def chebyshev(freq, scale=1.0, center=CENTER, ripple=RIPPLE_DESIGN):
    """Ideal complex Chebyshev band-pass, its capacitance multiplied by scale."""
    numerator, denominator = signal.cheby1(3, ripple, 2 * np.pi * BANDWIDTH, analog=True)
    shifted = 2 * np.pi * (np.asarray(freq) * scale - center)
    _, response = signal.freqs(numerator, denominator, shifted)
    return 10 ** (PEAK_DB / 20) * response


def chebyshev_db(freq, scale=1.0, center=CENTER, ripple=RIPPLE_DESIGN):
    return measure.gain_db(chebyshev(freq, scale, center, ripple))


def prototype_loss_db(x, ripple_design=RIPPLE_DESIGN):
    epsilon_squared = 10 ** (ripple_design / 10) - 1
    return 10 * np.log10(1 + epsilon_squared * (4 * x**3 - 3 * x) ** 2)


def run_case(name, folder, replace=()):
    deck = (CASES / name).read_text()
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    kit.run(deck, Path(folder).resolve())
    return Path(folder)


WINDOW = np.linspace(LOW, HIGH, 201)
SWEEP = np.linspace(0.5e6, 60e6, 11901)


# Gain
def test_gain_db():
    assert measure.gain_db(np.array([2.0, -1j])) == pytest.approx([6.0206, 0.0], abs=1e-4)
    with pytest.raises(ValueError):
        measure.gain_db(np.array([1.0, 0.0]))


# Ripple and edges on an ideal Chebyshev
def test_ripple_of_nominal_chebyshev():
    assert measure.ripple_db(WINDOW, chebyshev_db(WINDOW)) == pytest.approx(RIPPLE_DESIGN, abs=1e-6)


def test_ripple_of_shifted_chebyshev():
    center = 13.5e6
    expected = prototype_loss_db((LOW - center) / BANDWIDTH)
    assert expected > 1.0
    measured = measure.ripple_db(WINDOW, chebyshev_db(WINDOW, center=center))
    assert measured == pytest.approx(expected, abs=1e-3)


def test_ripple_needs_the_whole_window():
    freq = np.linspace(5e6, HIGH, 201)
    with pytest.raises(ValueError):
        measure.ripple_db(freq, chebyshev_db(freq))


def test_edges_of_nominal_chebyshev():
    low, high = measure.band_edges(SWEEP, chebyshev_db(SWEEP), RIPPLE_DESIGN, LOW, HIGH)
    assert low == pytest.approx(0.0, abs=0.02)
    assert high == pytest.approx(0.0, abs=0.02)


def test_edges_of_off_centre_chebyshev():
    low, high = measure.band_edges(SWEEP, chebyshev_db(SWEEP, center=13.5e6), RIPPLE_DESIGN, LOW, HIGH)
    assert low == pytest.approx(100 * (5.2 / 4.7 - 1), abs=0.02)
    assert high == pytest.approx(100 * (21.8 / 21.3 - 1), abs=0.02)


def test_edges_of_scaled_chebyshev():
    low, high = measure.band_edges(SWEEP, chebyshev_db(SWEEP, scale=1.04), RIPPLE_DESIGN, LOW, HIGH)
    assert low == pytest.approx(100 * (1 / 1.04 - 1), abs=0.02)
    assert high == pytest.approx(100 * (1 / 1.04 - 1), abs=0.02)


def test_edges_need_a_stopband():
    with pytest.raises(ValueError):
        measure.band_edges(WINDOW[10:-10], chebyshev_db(WINDOW[10:-10]), RIPPLE_DESIGN, LOW, HIGH)
    with pytest.raises(ValueError):
        measure.band_edges(SWEEP, np.full(SWEEP.size, 6.0), RIPPLE_DESIGN, LOW, HIGH)


# Trim rule
def trim_results(rc_factor, ripple_design=RIPPLE_DESIGN):
    results = {}
    for code in range(16):
        scale = rc_factor * (0.76 + 0.036 * code)
        gain = chebyshev_db(SWEEP, scale, ripple=ripple_design)
        low, high = measure.band_edges(SWEEP, gain, ripple_design, LOW, HIGH)
        results[code] = (low, high, measure.ripple_db(WINDOW, chebyshev_db(WINDOW, scale, ripple=ripple_design)))
    return results


def both_orders(results):
    return [dict(results), dict(reversed(list(results.items())))]


def test_trim_score():
    assert measure.trim_score(5.17, -0.12, 0.86) == pytest.approx(5.17 / 8)
    assert measure.trim_score(-0.12, 5.17, 0.86) == pytest.approx(5.17 / 8)
    assert measure.trim_score(-6.0, 1.0, 0.3) == pytest.approx(0.75)
    assert measure.trim_score(1.0, 2.0, 1.8) == pytest.approx(1.2)


def test_trim_prefers_least_ripple():
    # CODE 6 puts the band 1.5 % low and CODE 5 2.3 % high. The upper edge
    # costs more ripple, so CODE 5 must win although CODE 6 is nearer nominal.
    results = trim_results(1.040)
    assert results[5][0] == pytest.approx(100 * (1 / (1.040 * 0.94) - 1), abs=0.05)
    assert results[6][1] == pytest.approx(100 * (1 / (1.040 * 0.976) - 1), abs=0.05)
    least_edge = min(results, key=lambda code: max(abs(results[code][0]), abs(results[code][1])))
    assert least_edge == 6
    assert results[5][2] < results[6][2]
    for ordered in both_orders(results):
        assert measure.choose_code(ordered) == 5


@pytest.mark.parametrize("code_2_low", np.linspace(-8.0, 8.0, 33))
def test_trim_takes_the_ss_hot_code(code_2_low):
    # First sign-off run at ss_hot: CODE 1 meets both rows with its lower edge
    # 5.17 % high, and CODE 2 has 1.86 dB of ripple. CODE 2's lower edge was
    # not recorded, so every lower edge inside the limits is tried.
    results = {1: (5.17, -0.12, 0.86), 2: (code_2_low, -4.40, 1.86)}
    for ordered in both_orders(results):
        assert measure.choose_code(ordered) == 1


def r1_case():
    """Scaled ideal 0.75 dB codes, one of which puts 21.3 MHz at prototype frequency 1.046."""
    scale = (CENTER + 1.046 * BANDWIDTH) / HIGH
    rc_factor = scale / (0.76 + 0.036 * 2)
    return trim_results(rc_factor, ripple_design=0.75)


def test_trim_refuses_the_r1_code():
    results = r1_case()
    assert prototype_loss_db(1.046, ripple_design=0.75) == pytest.approx(1.43, abs=0.005)
    assert results[2][2] == pytest.approx(1.43, abs=0.01)
    assert results[2][1] == pytest.approx(100 * (HIGH / (CENTER + 1.046 * BANDWIDTH) - 1), abs=0.02)
    assert results[1][0] > 0 and results[1][2] < 1.0
    for ordered in both_orders(results):
        assert measure.choose_code(ordered) == 1
    for ordered in both_orders({1: results[1], 2: results[2]}):
        assert measure.choose_code(ordered) == 1


def test_trim_far_off():
    assert measure.choose_code(trim_results(1.6)) == 0
    assert measure.choose_code(trim_results(0.7)) == 15


def test_trim_both_orders():
    first = {3: (1.0, -2.0, 0.9), 4: (-2.0, 1.5, 0.7), 9: (6.0, 1.0, 0.1)}
    second = {3: (1.0, -2.0, 0.7), 4: (-2.0, 1.5, 0.9), 9: (6.0, 1.0, 0.1)}
    for ordered in both_orders(first):
        assert measure.choose_code(ordered) == 4
    for ordered in both_orders(second):
        assert measure.choose_code(ordered) == 3
    for ordered in both_orders({0: (6.0, 9.0, 0.1), 1: (-7.0, -5.5, 0.2)}):
        assert measure.choose_code(ordered) == 1
    for ordered in both_orders({0: (6.0, 5.5, 0.1), 1: (-7.0, -9.0, 0.2)}):
        assert measure.choose_code(ordered) == 0


@pytest.mark.parametrize("results", [
    {},
    {3: (1.0, -2.0)},
    {3: (1.0, -2.0, float("nan"))},
    {3: (1.0, -2.0, -0.1)},
    {3: (1.0, None, 0.5)},
])
def test_trim_refuses_bad_figures(results):
    with pytest.raises((ValueError, TypeError)):
        measure.choose_code(results)


# Image rejection
def image_case():
    ideal = 10 ** (-32.8 / 20)
    mismatch = 10 ** (-31.1 / 20) - ideal
    gain_i_pos = 2.0 * np.exp(0.3j)
    gain_q_pos = 2.0 * np.exp(-1.2j)
    gain_i_neg = 2.0 * (ideal + mismatch) * np.exp(2.0j)
    gain_q_neg = 2.0 * (ideal - mismatch) * np.exp(0.4j)
    return gain_i_pos, gain_i_neg, gain_q_pos, gain_q_neg


def test_image_nearer_zero():
    i_pos, i_neg, q_pos, q_neg = image_case()
    assert 20 * np.log10(abs(q_pos / q_neg)) == pytest.approx(34.9, abs=0.1)
    assert measure.image_rejection_db(i_pos, i_neg, q_pos, q_neg) == pytest.approx(31.1, abs=1e-9)
    assert measure.image_rejection_db(q_pos, q_neg, i_pos, i_neg) == pytest.approx(31.1, abs=1e-9)


def test_image_swapped_i_and_q():
    i_pos, i_neg, q_pos, q_neg = image_case()
    straight = measure.image_rejection_db(i_pos, i_neg, q_pos, q_neg)
    assert measure.image_rejection_db(i_neg, i_pos, q_neg, q_pos) == -straight
    assert measure.image_rejection_db(q_neg, q_pos, i_neg, i_pos) == -straight


# Noise referral on a complex test network
def test_noise_per_channel(tmp_path):
    folder = run_case("noise_complex.sp", tmp_path)
    freq, (gain,) = read_wrdata(folder / "gain.txt", complex_values=True, rows=3)
    noise_freq, (density,) = read_wrdata(folder / "noise.txt", rows=3)
    assert freq[1] == noise_freq[1] == 13e6
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert measure.noise_per_channel(density[1], gain[1]) == pytest.approx(expected, rel=0.02)


def test_noise_of_one_channel(tmp_path):
    # A resistor at one input only reads 1/sqrt(2) of its density: the I output
    # then carries half the noise power, while the quadrature gain still counts
    # the signal of both channels.
    folder = run_case("noise_complex.sp", tmp_path, [("rq sq xq 1k", "rq sq xq 1k noisy=0")])
    _, (gain,) = read_wrdata(folder / "gain.txt", complex_values=True, rows=3)
    _, (density,) = read_wrdata(folder / "noise.txt", rows=3)
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3) / np.sqrt(2)
    assert measure.noise_per_channel(density[1], gain[1]) == pytest.approx(expected, rel=0.02)


# Tian loop gain
def ideal_loop(freq, gain=1000.0):
    s = 2j * np.pi * freq
    load = 1 / (1 / 1e3 + s * 636.62e-12)
    return gain / (1 + s * 1e3 * 159.155e-9) * load / (1e3 + load)


def ideal_margin():
    crossing = optimize.brentq(lambda f: abs(ideal_loop(f)) - 1, 1e3, 1e8, xtol=1e-3)
    return 180 + np.degrees(np.angle(ideal_loop(crossing)))


def probe_loop(folder, gain):
    folder = run_case("tian_loop.sp", folder, [(".param gain=1000", f".param gain={gain}")])
    freq, (a, b) = read_wrdata(folder / "voltage_run.txt", vectors=2, complex_values=True)
    current_freq, (c, d) = read_wrdata(folder / "current_run.txt", vectors=2, complex_values=True,
                                       rows=freq.size)
    assert np.array_equal(freq, current_freq)
    return freq, measure.tian_loop_gain(a, b, c, d)


def test_tian_on_ideal_loop(tmp_path):
    freq, loop_gain = probe_loop(tmp_path, 1000)
    assert np.allclose(loop_gain, ideal_loop(freq), rtol=1e-4)
    expected = ideal_margin()
    assert 45 < expected < 60
    assert measure.phase_margin_deg(freq, loop_gain) == pytest.approx(expected, abs=1.0)


def test_tian_without_unity_crossing(tmp_path):
    freq, loop_gain = probe_loop(tmp_path, 1)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freq, loop_gain)


def loop_with_three_crossings(first_phase, middle_phase):
    exponent = np.linspace(3, 9, 601)
    level = np.interp(exponent, [3, 4, 5, 6, 7, 9], [2, 0.5, -0.3, 0.3, -0.5, -2])
    phase = np.full(exponent.size, -100.0)
    phase[(exponent > 4.6) & (exponent < 5.0)] = first_phase
    phase[(exponent > 5.3) & (exponent < 5.7)] = middle_phase
    return 10**exponent, 10**level * np.exp(1j * np.radians(phase))


def test_phase_margin_worst_crossing():
    assert measure.phase_margin_deg(*loop_with_three_crossings(-140, -120)) == pytest.approx(40, abs=1e-6)
    assert measure.phase_margin_deg(*loop_with_three_crossings(-120, -140)) == pytest.approx(40, abs=1e-6)
    assert measure.phase_margin_deg(*loop_with_three_crossings(-100, -100)) == pytest.approx(80, abs=1e-6)


def test_crossover_margin_takes_last_crossing():
    freq, loop_gain = loop_with_three_crossings(-140, -120)
    assert measure.crossover_margin_deg(freq, loop_gain) == pytest.approx(80, abs=1e-6)
    freq, loop_gain = loop_with_three_crossings(-120, -140)
    assert measure.crossover_margin_deg(freq, loop_gain) == pytest.approx(80, abs=1e-6)

    # make the last crossing the worst one
    exponent = np.log10(freq)
    phase = np.degrees(np.angle(loop_gain))
    phase[(exponent > 6.2) & (exponent < 6.6)] = -130
    worse = np.abs(loop_gain) * np.exp(1j * np.radians(phase))
    assert measure.crossover_margin_deg(freq, worse) == pytest.approx(50, abs=1e-6)
    crossings = measure.unity_crossings(freq, worse)
    assert len(crossings) == 3
    assert crossings[-1][0] == pytest.approx(10**6.375, rel=1e-3)


def test_smallest_margin_both_orders():
    assert measure.smallest_margin({"differential": 62.0, "common": 57.0}) == ("common", 57.0)
    assert measure.smallest_margin({"differential": 57.0, "common": 62.0}) == ("differential", 57.0)
    assert measure.smallest_margin([70.0, 55.5, 61.0]) == (1, 55.5)
    with pytest.raises(ValueError):
        measure.smallest_margin({"differential": 62.0, "common": None})
    with pytest.raises(ValueError):
        measure.smallest_margin({})


# Tone amplitude and IM3
def two_tone(tones=(0.2, 0.19), products=(2e-3, 6e-4), seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-9, 0.8e-9, size=4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 1.7e-6]
    value = 0.4 + sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                      for amplitude, frequency, phase in zip(tones + products, (12e6, 14e6, 10e6, 16e6),
                                                             (0.3, 1.1, -0.7, 2.0)))
    return time, value


def test_tone_amplitude():
    time, value = two_tone()
    assert measure.tone_amplitude(time, value, 12e6, 0.6e-6, 1.6e-6) == pytest.approx(0.2, rel=2e-3)
    assert measure.tone_amplitude(time, value, 16e6, 0.6e-6, 1.6e-6) == pytest.approx(6e-4, rel=2e-2)


def test_tone_window_checks():
    time, value = two_tone()
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, value, 12.5e6, 0.6e-6, 1.65e-6)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, value, 12e6, 0.6e-6, 1.8e-6)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time[:-5], value, 12e6, 0.6e-6, 1.6e-6)


def test_im3_both_orders():
    expected = 20 * np.log10(2e-3 / 0.19)
    for tones in ((0.2, 0.19), (0.19, 0.2)):
        for products in ((2e-3, 6e-4), (6e-4, 2e-3)):
            time, value = two_tone(tones, products)
            assert measure.im3_dbc(time, value) == pytest.approx(expected, abs=0.05)


# Start-up settling
EDGE = 2e-6
VCM = 0.4
ENABLED_CURRENT = 9.6e-3


def startup(common=None, differential=None, current=None):
    time = np.linspace(0, 8e-6, 1601)
    after = np.clip(time - EDGE, 0, None)
    if common is None:
        common = np.where(time < EDGE, 0.0, VCM + 0.3 * np.exp(-after / 0.4e-6))
    if differential is None:
        differential = np.where(time < EDGE, 0.0, 0.05 * np.exp(-after / 0.2e-6))
    if current is None:
        current = np.where(time < EDGE, 1e-6, ENABLED_CURRENT)
    return time, [common, common + 0.001], [differential], current


def test_settling_of_exponential():
    time, common, differential, current = startup()
    figure = measure.settling_time(time, common, differential, current, EDGE, VCM, ENABLED_CURRENT,
                                   end_time=8e-6)
    assert figure == pytest.approx(0.4e-6 * np.log(0.3 / 0.020), rel=0.01)


def test_settling_on_slowest_output():
    time = np.linspace(0, 8e-6, 1601)
    after = np.clip(time - EDGE, 0, None)
    slow = np.where(time < EDGE, 0.0, VCM - 0.3 * np.exp(-after / 0.8e-6))
    fast = np.where(time < EDGE, 0.0, VCM - 0.3 * np.exp(-after / 0.4e-6))
    current = np.where(time < EDGE, 1e-6, ENABLED_CURRENT)
    for common in ([slow, fast], [fast, slow]):
        figure = measure.settling_time(time, common, [np.zeros(time.size)], current, EDGE, VCM, ENABLED_CURRENT)
        assert figure == pytest.approx(0.8e-6 * np.log(0.3 / 0.020), rel=0.01)


def test_settling_never():
    time = np.linspace(0, 8e-6, 1601)
    ringing = VCM + 0.05 * np.sin(2 * np.pi * 3e6 * time)
    _, _, differential, current = startup()
    assert measure.settling_time(time, [ringing], differential, current, EDGE, VCM, ENABLED_CURRENT) is None


def test_settling_stuck_at_supply():
    time = np.linspace(0, 8e-6, 1601)
    stuck = np.where(time < EDGE, 0.0, 1.2)
    _, _, differential, current = startup()
    assert measure.settling_time(time, [stuck], differential, current, EDGE, VCM, ENABLED_CURRENT) is None


def test_settling_never_started():
    time, common, differential, _ = startup()
    idle = np.full(time.size, 1e-6)
    assert measure.settling_time(time, common, differential, idle, EDGE, VCM, ENABLED_CURRENT) is None


def test_settling_truncated():
    time, common, differential, current = startup()
    with pytest.raises(ValueError):
        measure.settling_time(time, [row[:-100] for row in common], differential, current,
                              EDGE, VCM, ENABLED_CURRENT)
    cut = time <= 5e-6
    with pytest.raises(ValueError):
        measure.settling_time(time[cut], [row[cut] for row in common], [differential[0][cut]], current[cut],
                              EDGE, VCM, ENABLED_CURRENT, end_time=8e-6)
    with pytest.raises(ValueError):
        measure.settling_time(time[time < 2.5e-6], [row[time < 2.5e-6] for row in common],
                              [differential[0][time < 2.5e-6]], current[time < 2.5e-6],
                              EDGE, VCM, ENABLED_CURRENT)


# Preset start
def test_preset_start_at_vdd():
    time = np.linspace(0, 8e-6, 101)
    falling = [1.08 * np.exp(-time / 0.5e-6) + 0.36 * (1 - np.exp(-time / 0.5e-6)) + offset
               for offset in (0.0, -0.04, 0.03, 0.0)]
    assert measure.preset_misses(falling, 1.08) == {}


def test_preset_start_away_from_vdd():
    # The first sign-off run's ss_cold case began with every output at 0.363 V.
    settled = [np.full(50, 0.363) for _ in range(4)]
    assert measure.preset_misses(settled, 1.08) == {index: pytest.approx(0.363) for index in range(4)}
    one_low = [np.full(50, 1.08), np.full(50, 1.08 - 0.06), np.full(50, 1.08), np.full(50, 1.12)]
    assert measure.preset_misses(one_low, 1.08) == {1: pytest.approx(1.02)}
    assert measure.preset_misses(one_low[::-1], 1.08) == {2: pytest.approx(1.02)}


@pytest.mark.parametrize("outputs", [[], [np.array([])], [np.array([np.nan, 1.08])]])
def test_preset_start_refuses_bad_records(outputs):
    with pytest.raises(ValueError):
        measure.preset_misses(outputs, 1.08)


def test_tone_and_im3_from_a_coarse_uneven_step():
    """A transient at up to 1 ns steps, uneven and with a repeated breakpoint, resamples cleanly."""
    steps = np.resize([1.0e-9, 0.7e-9, 0.4e-9], 2400)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.insert(time, 500, time[500])
    value = 0.2 * np.sin(2 * np.pi * 12e6 * time) + 0.2 * np.sin(2 * np.pi * 14e6 * time + 1.0)
    assert measure.tone_amplitude(time, value, 12e6, 0.6e-6, 1.6e-6) == pytest.approx(0.2, rel=1e-5)
    assert measure.im3_dbc(time, value, 12e6, 14e6, 0.6e-6, 1.6e-6) < -100


# Window mean
def test_window_mean_of_exponential():
    time = np.concatenate((np.linspace(0, 1e-6, 37), np.linspace(1e-6, 4e-6, 1201)[1:]))
    value = 2.0 + np.exp(-time / 0.5e-6)
    start, stop = 0.3e-6, 2.7e-6
    expected = 2.0 + 0.5e-6 * (np.exp(-start / 0.5e-6) - np.exp(-stop / 0.5e-6)) / (stop - start)
    assert measure.window_mean(time, value, start, stop) == pytest.approx(expected, rel=1e-4)


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1e-9, 2e-9, 10e-9])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.window_mean(time, value, 0.0, 10e-9) == pytest.approx(0.85, rel=1e-9)


def test_window_mean_truncated():
    time = np.linspace(0, 5e-6, 501)
    value = np.ones(time.size)
    with pytest.raises(ValueError):
        measure.window_mean(time, value, 4.5e-6, 5.5e-6)
    with pytest.raises(ValueError):
        measure.window_mean(time[100:], value[100:], 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError):
        measure.window_mean(time, value[:-1], 1e-6, 2e-6)


# Tone settling after a mode step: 5 MHz, step at 2 us, final window the last 1 us of 8 us
TONE = 5e6
TONE_EDGE = 2e-6
TONE_END = 8e-6
TONE_TIME = np.linspace(0, TONE_END, 40001)
TONE_PERIOD = 1 / TONE


def stepped_tone(amplitude_tau=None, phase_tau=None, amplitude_kick=0.5, phase_kick_deg=10.0, time=TONE_TIME):
    after = time >= TONE_EDGE
    envelope = np.ones_like(time)
    phase = np.zeros_like(time)
    if amplitude_tau:
        envelope[after] -= amplitude_kick * np.exp(-(time[after] - TONE_EDGE) / amplitude_tau)
    if phase_tau:
        phase[after] = np.radians(phase_kick_deg) * np.exp(-(time[after] - TONE_EDGE) / phase_tau)
    return 0.1 * envelope * np.sin(2 * np.pi * TONE * time + phase)


def test_tone_settling_of_exponential_envelope():
    tau = 0.5e-6
    print("tone settling: amplitude kick of 50 % decaying with 0.5 us")
    settle = measure.tone_settling_time(TONE_TIME, [stepped_tone(amplitude_tau=tau)], TONE, TONE_EDGE, TONE_END, 1e-6)
    assert tau * np.log(50) <= settle <= tau * np.log(50) + TONE_PERIOD


def test_tone_settling_of_phase():
    tau = 0.4e-6
    print("tone settling: phase kick of 10 degrees decaying with 0.4 us")
    settle = measure.tone_settling_time(TONE_TIME, [stepped_tone(phase_tau=tau)], TONE, TONE_EDGE, TONE_END, 1e-6)
    assert tau * np.log(10) <= settle <= tau * np.log(10) + TONE_PERIOD


def test_tone_settling_ignores_an_image():
    image = 0.03 * 0.1 * np.sin(-2 * np.pi * TONE * TONE_TIME + 0.3)
    settle = measure.tone_settling_time(TONE_TIME, [stepped_tone() + image], TONE, TONE_EDGE, TONE_END, 1e-6)
    assert settle == 0.0


def test_tone_settling_unequal_i_and_q_both_orders():
    fast, slow = stepped_tone(amplitude_tau=0.2e-6), stepped_tone(amplitude_tau=0.6e-6)
    one = measure.tone_settling_time(TONE_TIME, [fast, slow], TONE, TONE_EDGE, TONE_END, 1e-6)
    other = measure.tone_settling_time(TONE_TIME, [slow, fast], TONE, TONE_EDGE, TONE_END, 1e-6)
    alone = measure.tone_settling_time(TONE_TIME, [slow], TONE, TONE_EDGE, TONE_END, 1e-6)
    assert one == other == alone
    assert one >= 0.6e-6 * np.log(50)


def test_tone_settling_never():
    drifting = 0.1 * (1 + 0.3 * TONE_TIME / TONE_END) * np.sin(2 * np.pi * TONE * TONE_TIME)
    assert measure.tone_settling_time(TONE_TIME, [drifting], TONE, TONE_EDGE, TONE_END, 1e-6) is None


def test_tone_settling_record_cut_short():
    cut = TONE_TIME < 6e-6
    with pytest.raises(ValueError, match="before"):
        measure.tone_settling_time(TONE_TIME[cut], [stepped_tone()[cut]], TONE, TONE_EDGE, TONE_END, 1e-6)


def test_tone_settling_refuses_bad_records():
    with pytest.raises(ValueError, match="no tone"):
        measure.tone_settling_time(TONE_TIME, [np.zeros_like(TONE_TIME)], TONE, TONE_EDGE, TONE_END, 1e-6)
    garbled = stepped_tone()
    garbled[1000] = np.nan
    with pytest.raises(ValueError, match="nan"):
        measure.tone_settling_time(TONE_TIME, [garbled], TONE, TONE_EDGE, TONE_END, 1e-6)
    with pytest.raises(ValueError, match="periods"):
        measure.tone_settling_time(TONE_TIME, [stepped_tone()], TONE, TONE_EDGE, TONE_END, 1.01e-6)


# Complex parts and tones of the dual receiver
def quadrature(positive, negative):
    """I and Q phasors of z = positive exp(jwt) + negative exp(-jwt)."""
    positive, negative = np.asarray(positive, dtype=complex), np.asarray(negative, dtype=complex)
    return positive + np.conj(negative), -1j * (positive - np.conj(negative))


def test_complex_parts_of_known_tones():
    wanted = 0.7 * np.exp(0.4j)
    assert measure.complex_parts(*quadrature(wanted, 0)) == (pytest.approx(wanted), pytest.approx(0))
    assert measure.complex_parts(*quadrature(0, wanted)) == (pytest.approx(0), pytest.approx(wanted))

    # a tone at +f has Q lagging I, one at -f has Q leading I
    assert measure.complex_parts(1.0, -1j) == (pytest.approx(1), pytest.approx(0))
    assert measure.complex_parts(1.0, 1j) == (pytest.approx(0), pytest.approx(1))

    positive = np.array([0.3 * np.exp(1.1j), 2.0, -0.5j])
    negative = np.array([0.02 * np.exp(-2.0j), 1e-3, 0.4])
    found = measure.complex_parts(*quadrature(positive, negative))
    assert np.allclose(found[0], positive, rtol=1e-12, atol=0)
    assert np.allclose(found[1], negative, rtol=1e-12, atol=0)


@pytest.mark.parametrize("out_i, out_q", [
    (np.array([1.0, np.nan]), np.array([1j, 1j])),
    (np.array([1.0, 2.0]), np.array([1j])),
    (np.array([]), np.array([])),
    (1.0, complex(np.inf, 0)),
])
def test_complex_parts_refuses_bad_phasors(out_i, out_q):
    with pytest.raises(ValueError):
        measure.complex_parts(out_i, out_q)


def complex_record(tones, offset=0.4, seed=2):
    """Uneven transient of z = sum of A exp(j(2 pi f t + phi)) over (A, f, phi), as time, i and q."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2e-9, 0.8e-9, size=4000))))
    time = time[time <= 1.7e-6]
    z = sum(amplitude * np.exp(1j * (2 * np.pi * frequency * time + phase)) for amplitude, frequency, phase in tones)
    return time, offset + z.real, offset + z.imag


def test_complex_tone_separates_both_signs():
    time, out_i, out_q = complex_record([(0.3, 13e6, 0.4), (0.12, -13e6, -1.1), (0.05, 5e6, 2.0)])
    for amplitude, frequency, phase in [(0.3, 13e6, 0.4), (0.12, -13e6, -1.1)]:
        found = measure.complex_tone(time, out_i, out_q, frequency, 0.6e-6, 1.6e-6)
        assert abs(found) == pytest.approx(amplitude, rel=1e-3)
        assert np.angle(found) == pytest.approx(phase, abs=1e-3)


def test_complex_tone_agrees_with_parts():
    positive, negative = 0.2 * np.exp(-0.7j), 0.03 * np.exp(2.5j)
    out_i, out_q = quadrature(positive, negative)
    time = np.linspace(0, 1.7e-6, 3401)
    wave_i = np.real(out_i * np.exp(2j * np.pi * 13e6 * time))
    wave_q = np.real(out_q * np.exp(2j * np.pi * 13e6 * time))
    assert measure.complex_tone(time, wave_i, wave_q, 13e6, 0.6e-6, 1.6e-6) == pytest.approx(positive, rel=1e-4)
    assert measure.complex_tone(time, wave_i, wave_q, -13e6, 0.6e-6, 1.6e-6) == pytest.approx(negative, rel=1e-4)


def garbled_records():
    time, out_i, out_q = complex_record([(0.3, 13e6, 0.4), (0.12, -13e6, -1.1)])
    holed = out_q.copy()
    holed[1200] = np.nan
    return [
        ("short time vector", (time[:-20], out_i, out_q, 13e6, 0.6e-6, 1.6e-6)),
        ("short Q record", (time, out_i, out_q[:-20], 13e6, 0.6e-6, 1.6e-6)),
        ("nan in Q", (time, out_i, holed, 13e6, 0.6e-6, 1.6e-6)),
        ("window beyond the record", (time, out_i, out_q, -13e6, 0.8e-6, 1.8e-6)),
        ("record cut before the window ends", (time[time < 1.5e-6], out_i[time < 1.5e-6], out_q[time < 1.5e-6],
                                               13e6, 0.6e-6, 1.6e-6)),
        ("not whole periods", (time, out_i, out_q, -13e6, 0.6e-6, 1.65e-6)),
        ("no frequency", (time, out_i, out_q, 0.0, 0.6e-6, 1.6e-6)),
        ("nan frequency", (time, out_i, out_q, float("nan"), 0.6e-6, 1.6e-6)),
    ]


@pytest.mark.parametrize("case", range(len(garbled_records())))
def test_complex_tone_refuses_bad_records(case):
    _, arguments = garbled_records()[case]
    with pytest.raises(ValueError):
        measure.complex_tone(*arguments)


# Image and crosstalk of the dual receiver
def path(in_i, in_q, scale=1.0, gain_i=1.0, phase_i=0.0, gain_q=1.0, phase_q=0.0):
    """One foulex as ideal Chebyshev phasors at 13 MHz, its capacitance scaled, with an I/Q error at its outputs."""
    positive, negative = measure.complex_parts(in_i, in_q)
    ahead, mirror = (complex(chebyshev(frequency, scale)[0]) for frequency in (13e6, -13e6))
    out_i, out_q = quadrature(ahead * positive, mirror * negative)
    return out_i * gain_i * np.exp(1j * phase_i), out_q * gain_q * np.exp(1j * phase_q)


def dual(antenna, side, path1=None, path2=None):
    """Summed I and Q phasors with one antenna driven by a quadrature source at side times 13 MHz."""
    in_i, in_q = 1.0, -1j * side
    if antenna == 1:
        out_i, out_q = path(in_i, in_q, **(path1 or {}))
    else:
        # path 2 takes I and Q exchanged and gives them back exchanged
        out_q, out_i = path(in_q, in_i, **(path2 or {}))
    return out_i / 2, out_q / 2


def figures(path1=None, path2=None):
    """Image and crosstalk of antenna 1 and antenna 2."""
    image1 = measure.antenna_image_db(*dual(1, 1, path1, path2), *dual(1, -1, path1, path2), 1)
    image2 = measure.antenna_image_db(*dual(2, -1, path1, path2), *dual(2, 1, path1, path2), -1)
    crosstalk1 = measure.crosstalk_db(*dual(1, 1, path1, path2), 1)
    crosstalk2 = measure.crosstalk_db(*dual(2, -1, path1, path2), -1)
    return image1, image2, crosstalk1, crosstalk2


PATH1 = dict(gain_i=1.02, phase_q=np.radians(0.5))
PATH2 = dict(scale=1.015, gain_q=0.995, phase_i=np.radians(-1.5))


def test_dual_image_of_matched_paths():
    expected = 20 * np.log10(abs(chebyshev(13e6) / chebyshev(-13e6)))
    assert expected == pytest.approx(32.8, abs=0.1)
    wanted, image = dual(1, 1), dual(1, -1)
    assert measure.antenna_image_db(*wanted, *image, 1) == pytest.approx(expected, abs=1e-9)
    assert measure.antenna_image_db(*dual(2, -1), *dual(2, 1), -1) == pytest.approx(expected, abs=1e-9)
    assert measure.complex_parts(*wanted)[0] == pytest.approx(chebyshev(13e6)[0] / 2)

    # read on the wrong side, each run's part at its own frequency is missing
    with pytest.raises(ValueError, match="zero gain"):
        measure.antenna_image_db(*wanted, *image, -1)

    # matched I and Q leave nothing at the other sign, so no crosstalk figure
    with pytest.raises(ValueError, match="exactly zero"):
        measure.crosstalk_db(*wanted, 1)


def test_dual_antennas_exchanged():
    image1, image2, crosstalk1, crosstalk2 = figures(PATH1, PATH2)
    assert abs(image1 - image2) > 0.05 and abs(crosstalk1 - crosstalk2) > 1.0

    # I and Q exchanged turn each antenna's records into the other antenna's
    wanted_i, wanted_q = dual(1, 1, PATH1, PATH2)
    image_i, image_q = dual(1, -1, PATH1, PATH2)
    assert measure.antenna_image_db(wanted_q, wanted_i, image_q, image_i, -1) == pytest.approx(image1, abs=1e-9)
    assert measure.crosstalk_db(wanted_q, wanted_i, -1) == pytest.approx(crosstalk1, abs=1e-9)
    wanted_i, wanted_q = dual(2, -1, PATH1, PATH2)
    image_i, image_q = dual(2, 1, PATH1, PATH2)
    assert measure.antenna_image_db(wanted_q, wanted_i, image_q, image_i, 1) == pytest.approx(image2, abs=1e-9)
    assert measure.crosstalk_db(wanted_q, wanted_i, 1) == pytest.approx(crosstalk2, abs=1e-9)

    # the two paths exchanged exchange the antennas' figures
    assert figures(PATH2, PATH1) == pytest.approx((image2, image1, crosstalk2, crosstalk1), abs=1e-9)


def crosstalk_theory_db(gain, phase):
    """Image term of an I/Q amplitude ratio and phase error, in dB."""
    return 10 * np.log10((1 - 2 * gain * np.cos(phase) + gain**2) / (1 + 2 * gain * np.cos(phase) + gain**2))


@pytest.mark.parametrize("gain, phase_deg", [(1.02, 0.0), (1.0, 1.0), (0.99, -2.0)])
def test_crosstalk_of_unequal_i_and_q(gain, phase_deg):
    expected = crosstalk_theory_db(gain, np.radians(phase_deg))
    on_i = dict(gain_i=gain, phase_i=np.radians(phase_deg))
    on_q = dict(gain_q=gain, phase_q=np.radians(phase_deg))
    for errors in (on_i, on_q):
        assert measure.crosstalk_db(*dual(1, 1, path1=errors), 1) == pytest.approx(expected, abs=1e-9)
        assert measure.crosstalk_db(*dual(2, -1, path2=errors), -1) == pytest.approx(expected, abs=1e-9)
    assert -60 < expected < -30


@pytest.mark.parametrize("arguments", [
    (np.array([1.0, 2.0]), np.array([-1j, -2j]), 0),
    (np.array([1.0, 2.0]), np.array([-1j, -2j]), 2),
    (np.array([1.0, 2.0]), np.array([-1j, -2j]), True),
    (np.array([1.0, np.nan]), np.array([-1j, -2j]), 1),
    (np.array([1.0, 2.0]), np.array([-1j]), 1),
    (np.array([1.0, 1.0]), np.array([1j, -1j]), 1),
    (np.array([1.0, 1.0]), np.array([1j, -1j]), -1),
    (np.array([0.0, 0.0]), np.array([0.0, 0.0]), 1),
])
def test_crosstalk_refuses_bad_phasors(arguments):
    with pytest.raises(ValueError):
        measure.crosstalk_db(*arguments)


def test_dual_image_refuses_bad_phasors():
    wanted, image = dual(1, 1, PATH1), dual(1, -1, PATH1)
    with pytest.raises(ValueError):
        measure.antenna_image_db(*wanted, *image, 0)
    with pytest.raises(ValueError):
        measure.antenna_image_db(*wanted, 0.0, 0.0, 1)
    with pytest.raises(ValueError):
        measure.antenna_image_db(0.0, 0.0, *image, 1)
    with pytest.raises(ValueError):
        measure.antenna_image_db(*wanted, image[0], np.nan, 1)
    with pytest.raises(ValueError):
        measure.antenna_image_db(np.array([1.0, 1.0]), np.array([-1j, -1j]), 1.0, 1j, 1)


# Noise through the quadrature combiner
def test_combined_noise():
    assert measure.combined_noise(2e-9, np.sqrt(2) * np.exp(-0.8j)) == pytest.approx(2e-9, rel=1e-12)
    assert measure.combined_noise(np.array([1e-9, 3e-9]), np.array([2.0, 1.0])) == pytest.approx(
        [np.sqrt(2) * 0.5e-9, np.sqrt(2) * 3e-9], rel=1e-12)
    for density, gain in [(1e-9, 0.0), (np.nan, 1.0), (-1e-9, 1.0), (1e-9, np.inf)]:
        with pytest.raises(ValueError):
            measure.combined_noise(density, gain)


def combiner_case(folder, pole):
    combiner = Path(__file__).parent.parent / "benches" / "combiner.sp"
    folder = run_case("noise_combined.sp", folder, [("../../benches/combiner.sp", str(combiner)),
                                                    (".param pole=1 ", f".param pole={pole} ")])
    spicedata.check_log((folder / "run.log").read_text(), f"noise_combined.sp, pole={pole}")
    freq, (out_i, out_q, combined, ahead, mirror) = read_wrdata(folder / "gain.txt", vectors=5,
                                                                complex_values=True, rows=3)
    noise_freq, (density_i,) = read_wrdata(folder / "noise_i.txt", rows=3)
    combined_freq, (density_combined,) = read_wrdata(folder / "noise_combined.txt", rows=3)
    assert freq[1] == noise_freq[1] == combined_freq[1] == 13e6
    return dict(out_i=out_i[1], out_q=out_q[1], combined=combined[1], ahead=ahead, mirror=mirror,
                density_i=density_i[1], density_combined=density_combined[1])


def test_combiner_on_quadrature_tones(tmp_path):
    # sources fed straight to two more combiners, at +13 MHz and at -13 MHz
    case = combiner_case(tmp_path, 1)
    assert abs(case["ahead"][1]) == pytest.approx(np.sqrt(2), rel=1e-6)
    assert abs(case["mirror"][1]) < 1e-6
    assert abs(case["mirror"][0]) > 0.05 and abs(case["mirror"][2]) > 0.05


def test_combiner_reads_the_resistor(tmp_path):
    case = combiner_case(tmp_path, 1)
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    per_channel = measure.noise_per_channel(case["density_i"], abs(case["out_i"]))
    combined = measure.combined_noise(case["density_combined"], case["combined"])
    print(f"combiner, pole at +13 MHz: noise_per_channel {1e9 * per_channel:.4f}, "
          f"combined_noise {1e9 * combined:.4f}, 4kTR {1e9 * expected:.4f} nV/rtHz")
    assert per_channel == pytest.approx(expected, rel=0.02)
    assert combined == pytest.approx(expected, rel=0.02)
    assert combined == pytest.approx(per_channel, rel=0.02)


def test_combiner_refuses_noise_at_minus_13(tmp_path):
    ahead = combiner_case(tmp_path / "ahead", 1)
    mirrored = combiner_case(tmp_path / "mirrored", -1)
    positive, _ = measure.complex_parts(mirrored["out_i"], mirrored["out_q"])
    own, _ = measure.complex_parts(ahead["out_i"], ahead["out_q"])
    ratio = mirrored["density_combined"] / mirrored["density_i"]
    print(f"combiner, pole at -13 MHz: I pin {1e9 * mirrored['density_i']:.4f}, "
          f"combiner {1e9 * mirrored['density_combined']:.4f} nV/rtHz, {20 * np.log10(ratio):.1f} dB")

    # the I pin reads the same noise whichever sign it lies at, the combiner only that at +13 MHz
    assert mirrored["density_i"] == pytest.approx(ahead["density_i"], rel=1e-3)
    # by symmetry the mirrored network's gain at -13 MHz is the other's at +13 MHz
    assert abs(positive) == pytest.approx(0.01, rel=0.01)
    assert ratio == pytest.approx(np.sqrt(2) * abs(positive) / np.hypot(abs(positive), abs(own)), rel=0.02)
    assert ratio < 0.03
