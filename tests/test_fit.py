"""Straight-line fits and the trim search."""

import numpy as np
import pytest

from fdsm import fit, trim


def test_inl_of_a_known_bow():
    x = np.linspace(0.3, 0.9, 11)
    y = 1.5 + 0.5 * (x - 0.6) + 0.01 * ((x - 0.6) / 0.3) ** 2
    # least-squares line of a parabola over an even grid leaves its ends and centre as the extremes
    residual = 0.01 * ((x - 0.6) / 0.3) ** 2
    residual -= np.polyval(np.polyfit(x, residual, 1), x)
    expected = 100 * np.max(np.abs(residual)) / (0.5 * 0.6)
    assert fit.inl_pct(x, y) == pytest.approx(expected, rel=1e-9)


def test_inl_picks_the_worst_point_in_either_order():
    x = np.linspace(0, 1, 5)
    up = np.array([0, 0.25, 0.5, 0.80, 1.0])
    down = np.array([0, 0.20, 0.5, 0.75, 1.0])
    assert fit.inl_pct(x, up) == pytest.approx(fit.inl_pct(x, down), rel=1e-9)
    assert fit.inl_pct(x[::-1], up[::-1]) == pytest.approx(fit.inl_pct(x, up), rel=1e-9)


def test_straight_line_has_no_inl():
    x = np.linspace(0.3, 0.9, 11)
    assert fit.inl_pct(x, 2 - 0.4 * x) < 1e-9


def test_fit_needs_points():
    with pytest.raises(ValueError):
        fit.inl_pct([1, 2], [1, 2])


@pytest.mark.parametrize("answer", [0, 1, 21, 33, 62, 63])
def test_trim_finds_the_last_code_below_target(answer):
    def ring(code):
        return 1.5 - 0.0039 + 0.0078 * (code - answer)

    code, seen = trim.search(ring, report=lambda line: None)
    assert code == answer
    assert len(seen) == 6


def test_trim_on_a_falling_curve_ends_at_zero():
    code, _ = trim.search(lambda code: 1.8 - 0.001 * code, report=lambda line: None)
    assert code == 0
