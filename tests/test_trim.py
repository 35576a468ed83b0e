"""Tests of the trim search, its sweep and its session"""

from pathlib import Path

import numpy as np
import pytest

from foulex import measure, trim
from test_measure import HIGH, LOW, RIPPLE_DESIGN, chebyshev, trim_results

CASES = Path(__file__).parent / "cases"

# Sweeps of the first trim: edges on 781 points, ripple on 201
DENSE = {"wide": (1.0e6, 40.0e6), "narrow": (0.25e6, 10.0e6)}
NARROWING = {"wide": 1.0, "narrow": 4.0}


# Search against a sweep of all sixteen codes
def searched(results):
    seen = []

    def evaluate(code):
        seen.append(code)
        return results[code]

    code, found = trim.search_codes(evaluate)
    assert sorted(found) == sorted(set(seen)) and len(seen) == len(set(seen))
    return code, len(seen)


@pytest.mark.parametrize("extra_ripple", [0.0, 0.6])
def test_search_matches_full_sweep(extra_ripple):
    rng = np.random.default_rng(7)
    counts = []
    for rc_factor in np.linspace(0.72, 1.40, 35):
        results = trim_results(rc_factor)
        bumps = rng.uniform(0, extra_ripple, 16)
        results = {code: (low, high, ripple + bumps[code]) for code, (low, high, ripple) in results.items()}
        code, count = searched(results)
        assert code == measure.choose_code(results), f"RC factor {rc_factor:.3f}"
        counts.append(count)
    print(f"search: {np.mean(counts):.1f} codes evaluated on average, at most {max(counts)}")
    assert np.mean(counts) < 8


def test_search_takes_the_ss_hot_code():
    # Edges fall by about 4.5 % a code near CODE 1; CODE 2 has the ripple of the first sign-off run.
    results = {code: (5.17 - 4.5 * (code - 1), -0.12 - 4.3 * (code - 1), 0.86 + 1.0 * abs(code - 1))
               for code in range(16)}
    code, _ = searched(results)
    assert code == 1 == measure.choose_code(results)


# Trim sweep against the dense sweeps
def dense_figures(range_name, scale):
    low, high = trim.RANGES[range_name]["low"], trim.RANGES[range_name]["high"]
    freq = np.linspace(*DENSE[range_name], 781)
    window = np.linspace(low, high, 201)
    gain = measure.gain_db(chebyshev(freq * NARROWING[range_name], scale))
    edges = measure.band_edges(freq, gain, RIPPLE_DESIGN, low, high)
    return (*edges, measure.ripple_db(window, measure.gain_db(chebyshev(window * NARROWING[range_name], scale)),
                                      low, high))


@pytest.mark.parametrize("range_name", ["wide", "narrow"])
def test_trim_sweep_matches_dense(range_name):
    start, stop, points = trim.sweep(range_name)
    freq = np.linspace(start, stop, points)
    assert points < 200
    assert np.min(np.abs(freq - trim.RANGES[range_name]["low"])) < 1e-3
    assert np.min(np.abs(freq - trim.RANGES[range_name]["high"])) < 1e-3
    for scale in np.linspace(0.92, 1.08, 9):
        out = chebyshev(freq * NARROWING[range_name], scale)
        low, high, ripple = trim.figures(range_name, freq, (out, out))
        dense_low, dense_high, dense_ripple = dense_figures(range_name, scale)
        assert low == pytest.approx(dense_low, abs=0.02)
        assert high == pytest.approx(dense_high, abs=0.02)
        assert ripple == pytest.approx(dense_ripple, abs=0.01)
    assert trim.figures(range_name, freq, (chebyshev(freq * NARROWING[range_name], 1.04),) * 2)[0] == \
        pytest.approx(100 * (1 / 1.04 - 1), abs=0.02)


def test_trim_figures_take_the_worse_channel():
    # One channel is 0.3 MHz off centre, the other 3 % low, so each edge has its own worse channel.
    start, stop, points = trim.sweep("wide")
    freq = np.linspace(start, stop, points)
    window = np.linspace(LOW, HIGH, 2001)
    shifted, scaled = chebyshev(freq, center=13.3e6), chebyshev(freq, 1.03)
    ripple = max(measure.ripple_db(window, measure.gain_db(chebyshev(window, center=13.3e6))),
                 measure.ripple_db(window, measure.gain_db(chebyshev(window, 1.03))))
    for outputs in ((shifted, scaled), (scaled, shifted)):
        low, high, worst = trim.figures("wide", freq, outputs)
        assert low == pytest.approx(100 * (5.0 / 4.7 - 1), abs=0.02)
        assert high == pytest.approx(100 * (1 / 1.03 - 1), abs=0.02)
        assert worst == pytest.approx(ripple, abs=0.01)


@pytest.mark.parametrize("freq, gain", [
    (np.linspace(1, 10, 10), np.r_[np.ones(9), np.nan]),
    (np.linspace(1, 10, 3), np.ones(3)),
    (np.linspace(10, 1, 10), np.ones(10)),
    (np.linspace(1, 10, 10), np.ones(9)),
])
def test_refine_refuses_bad_sweeps(freq, gain):
    with pytest.raises(ValueError):
        measure.refine(freq, gain)


# Session log reading
def deck_without_control(tmp_path, name):
    deck = tmp_path / f"{name}.sp"
    deck.write_text((CASES / f"{name}.sp").read_text().split(".control")[0] + ".end\n")
    return deck


def test_session_refuses_a_transient_operating_point(tmp_path):
    run = trim.Session(deck_without_control(tmp_path, "op_fallback"), tmp_path, "wide at ss_cold sample 3")
    try:
        with pytest.raises(trim.OperatingPointError, match="wide at ss_cold sample 3: no operating point"):
            run.command("op")

        # with ngspice's own fallback allowed, the session still refuses it
        with pytest.raises(RuntimeError, match="wide at ss_cold sample 3: ngspice fell back"):
            run.command("optran 1 1 1 100n 10u 0\nop")
    finally:
        run.close()
    log = (tmp_path / "op_fallback.log").read_text()
    assert "Transient op started" in log


def test_session_passes_a_clean_operating_point(tmp_path):
    run = trim.Session(deck_without_control(tmp_path, "op_clean"), tmp_path, "supply at tt")
    try:
        run.command("op")
        assert run.value("v(x)") == pytest.approx(0.346, abs=0.001)
    finally:
        run.close()


class FailOnce(trim.SettledSession):
    """A settled session whose first analysis finds no operating point."""

    failed = False

    def command(self, text):
        if text.startswith("op") and not self.failed:
            self.failed = True
            raise trim.OperatingPointError(f"{self.run}: no operating point")
        return super().command(text)


def test_settled_session_settles_again(tmp_path):
    lines = (CASES / "settle_rc.sp").read_text().replace(".end", "").splitlines()
    messages = []
    run = FailOnce(tmp_path, "rc", lines, dict(unused=1), "rc at tt", report=messages.append)
    try:
        run.analysis("op")
        assert run.settles == 2
        assert run.nodeset == tmp_path / "rc_2_settle_nodeset.sp"
        assert run.value("v(mid)") == pytest.approx(0.6, abs=1e-6)
    finally:
        run.close()
    assert (tmp_path / "rc_2.sp").is_file() and (tmp_path / "rc_2_settle_nodeset.sp").is_file()
    assert any("settling again" in message for message in messages)


def test_settled_session_keeps_its_alters(tmp_path):
    """An analysis repeated after settling again sees the sources as they were altered before it."""
    lines = (CASES / "settle_rc.sp").read_text().replace(".end", "").splitlines()
    run = FailOnce(tmp_path, "rc", lines, dict(unused=1), "rc at tt", report=lambda message: None)
    try:
        run.command("alter vdd dc=1.0")
        run.analysis("op")
        assert run.settles == 2
        assert run.value("v(mid)") == pytest.approx(0.5, abs=1e-6)
    finally:
        run.close()


def test_seeded_session_starts_from_another_state(tmp_path):
    """A second session of the same circuit takes the first one's state and settles only when Newton fails."""
    lines = (CASES / "settle_rc.sp").read_text().replace(".end", "").splitlines()
    first = trim.SettledSession(tmp_path, "rc", lines, dict(unused=1), "rc at tt", report=lambda message: None)
    first.close()
    messages = []
    run = FailOnce(tmp_path, "rc_noise", lines, dict(unused=2), "rc at tt", report=messages.append,
                   nodeset=first.nodeset)
    try:
        assert run.settles == 0 and run.nodeset == first.nodeset
        assert f".include {first.nodeset}" in (tmp_path / "rc_noise.sp").read_text()
        run.analysis("op")
        assert run.settles == 1
        assert run.value("v(mid)") == pytest.approx(0.6, abs=1e-6)
    finally:
        run.close()
    assert any("starts from rc_settle_nodeset.sp" in message for message in messages)


def test_seed_takes_the_stepped_operating_point(tmp_path):
    deck = trim.write_deck(tmp_path / "rc_settle.sp", (CASES / "settle_rc.sp").read_text().replace(".end", "").splitlines())
    path, count, how = trim.seed(deck, tmp_path, "rc at tt", report=lambda message: None)
    assert how == "solved with gmin and source stepping"
    lines = dict(line.split("=") for line in path.read_text().splitlines())
    assert float(lines[".nodeset v(mid)"]) == pytest.approx(0.6, abs=1e-6)
    # the operating point charges the RC node fully, where the 10 us power-on run leaves it short of 1.2 V
    assert float(lines[".nodeset v(slow)"]) == pytest.approx(1.2, abs=1e-6)


def test_seed_settles_from_power_on_when_stepping_fails(tmp_path):
    """The coupling node of the fallback case has no DC path, so only the power-on run gives it a state."""
    text = (CASES / "op_fallback.sp").read_text()
    text = text[:text.index(".control")]
    deck = trim.write_deck(tmp_path / "coupling_settle.sp", text.splitlines())
    messages = []
    path, count, how = trim.seed(deck, tmp_path, "coupling at tt", report=messages.append)
    assert how == "settled from power-on"
    assert any("settling from power-on instead" in message for message in messages)
    lines = dict(line.split("=") for line in path.read_text().splitlines())
    # the capacitor starts uncharged, so x follows the 0.4 V input and then gains 1 nA into 1 pF for 10 us
    assert float(lines[".nodeset v(x)"]) == pytest.approx(0.41, abs=0.001)


def test_seed_of_a_mismatch_sample_settles_from_power_on(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    deck = trim.write_deck(tmp_path / "rc_settle.sp", (CASES / "settle_rc.sp").read_text().replace(".end", "").splitlines())
    path, count, how = trim.seed(deck, tmp_path, "rc at tt sample 3", report=lambda message: None)
    assert how == "settled from power-on"
    lines = dict(line.split("=") for line in path.read_text().splitlines())
    assert float(lines[".nodeset v(slow)"]) < 1.2 - 0.005
