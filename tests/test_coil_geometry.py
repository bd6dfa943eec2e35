"""rf/coil_geometry.py against textbook values and against Mohan et al.'s current-sheet expression."""

import math

import pytest

from rf import coil_geometry as cg


@pytest.mark.parametrize("l, w", [(50e-6, 8e-6), (100e-6, 5e-6), (300e-6, 10e-6)])
def test_straight_bar_matches_the_textbook_partial_inductance(l, w):
    got = cg.inductance([cg.segment((0, 0, 0), (l, 0, 0), w)])
    want = cg.bar_inductance(l, w, cg.TOPMETAL2_T)
    assert got == pytest.approx(want, rel=2e-3)


def test_circular_loop_matches_the_textbook_loop():
    # a 256-gon of round wire: section radius a, its geometric mean distance a e^(-1/4)
    radius, a, n = 100e-6, 2e-6, 256
    side = a * math.exp(-0.25) / cg.GMD_RECT / 2          # w = t, so that gmd = a e^(-1/4)
    pts = [(radius * math.cos(2 * math.pi * k / n), radius * math.sin(2 * math.pi * k / n), 0.0)
           for k in range(n + 1)]
    segs = [cg.segment(pts[k], pts[k + 1], side, side) for k in range(n)]
    assert cg.inductance(segs) == pytest.approx(cg.loop_inductance(radius, a), rel=1e-3)


@pytest.mark.parametrize("turns, d, w", [(1, 40e-6, 5e-6), (1, 120e-6, 10e-6), (2, 200e-6, 10e-6)])
def test_thin_octagon_agrees_with_the_current_sheet_expression(turns, d, w):
    # Mohan et al. hold a thin sheet (no thickness), within a few percent
    spacing = 2e-6
    got = cg.inductance(cg.octagon(d, w, turns, spacing, t=0.1e-6))
    want = cg.mohan_octagon(turns, d, d - 2 * turns * w - 2 * (turns - 1) * spacing)
    assert got == pytest.approx(want, rel=0.05)


def test_thickness_lowers_the_inductance():
    thin = cg.inductance(cg.octagon(120e-6, 10e-6, t=0.1e-6))
    drawn = cg.inductance(cg.octagon(120e-6, 10e-6))
    assert drawn < thin


def test_mutual_is_symmetric_and_falls_with_distance():
    a = cg.octagon(100e-6, 8e-6)
    near = cg.octagon(100e-6, 8e-6, centre=(120e-6, 0, 0))
    far = cg.octagon(100e-6, 8e-6, centre=(360e-6, 0, 0))
    m_near, m_far = cg.mutual_between(a, near), cg.mutual_between(a, far)
    assert cg.mutual_between(near, a) == pytest.approx(m_near, rel=1e-9)
    # side by side in one plane, same winding: the coupling is negative and falls off
    assert m_near < 0 and abs(m_far) < abs(m_near) / 5
