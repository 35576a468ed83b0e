"""Filter synthesis"""

import math

import numpy as np
import pytest

from foulex import synthesis


def test_prototype_matches_published_tables():
    # Doubly terminated third-order Chebyshev values at 0.5 dB and 1 dB ripple
    assert synthesis.chebyshev_prototype(3, 0.5) == pytest.approx([1.5963, 1.0967, 1.5963], abs=2e-4)
    assert synthesis.chebyshev_prototype(3, 1.0) == pytest.approx([2.0236, 0.9941, 2.0236], abs=2e-4)


def test_ideal_leapfrog():
    print("ideal complex leapfrog")
    result = synthesis.figures(synthesis.ideal_design(), ideal=True)
    assert result["gain_plus_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert result["image_db"] == pytest.approx(32.8, abs=0.1)
    assert result["ripple_db"] == pytest.approx(0.6, abs=0.01)
    assert result["edge_low"] == pytest.approx(4.7e6, rel=0.005)
    assert result["edge_high"] == pytest.approx(21.3e6, rel=0.005)


def test_negative_source_lands_in_the_image():
    design = synthesis.ideal_design()
    plus = abs(synthesis.response(design, [13e6], ideal=True, sign=+1)[0, 0])
    minus = abs(synthesis.response(design, [13e6], ideal=True, sign=-1)[0, 0])
    assert plus / minus > 40
    # The Q output carries the same magnitude as I
    both = synthesis.response(design, [13e6], ideal=True)[0]
    assert abs(both[1]) == pytest.approx(abs(both[0]), rel=1e-6)


def test_narrow_range_scales_by_four():
    result = synthesis.figures(synthesis.ideal_design(), ideal=True, narrow=True)
    assert result["edge_low"] == pytest.approx(1.175e6, rel=0.005)
    assert result["edge_high"] == pytest.approx(5.325e6, rel=0.005)


def test_branch_restores_the_response():
    print("compensating a one-pole amplifier")
    omega_t = 2 * math.pi * 350e6
    design = synthesis.ideal_design()
    error, _ = synthesis.compensate(design, omega_t, iterations=150)
    bare = synthesis.Design(g=design.g, c=design.c, r0=design.r0, c_bank=design.c_bank, omega_t=omega_t)
    assert error < 0.3
    assert synthesis.figures(design)["ripple_db"] < 1.0
    assert synthesis.figures(bare)["ripple_db"] > 3.0
    assert all(0 < ca < c for ca, c in zip(design.ca, design.c))


def test_switch_sizes_hold_their_limits():
    unit, fn = synthesis.switch_widths_per_pf()
    for name, width, spread, off in synthesis.switch_check(3e-12, unit, fn):
        print(f"{name}: {width:.1f} um, {spread * 1e3:.2f} mrad, {off * 100:.2f} %")
        assert spread <= synthesis.PHASE_SPREAD_LIMIT * 1.001
        assert off <= synthesis.OFF_CAP_LIMIT


def test_mim_side_counts_the_edge():
    side = synthesis.mim_side_um(100e-15)
    area = synthesis.MIM_AREA * side ** 2 + synthesis.MIM_EDGE * 4 * side
    assert area == pytest.approx(100e-15, rel=1e-9)
    assert np.isfinite(side) and 7 < side < 9
