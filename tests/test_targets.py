import math

import pytest

from rimec.targets import band_spans, curvature_code, target_codes


def test_spans_follow_the_search():
    spans = band_spans([0.70e-9, 0.80e-9, 1.00e-9, 1.30e-9], 0.8e9, 1.2e9)
    # bands 0 and 1 reach T at Vmid only above the range
    assert spans[0] is None and spans[1] is None
    assert spans[2] == pytest.approx((1.0e9, 1.2e9))
    assert spans[3] == pytest.approx((0.8e9, 1.0e9))


def test_spans_need_rising_delays():
    with pytest.raises(ValueError):
        band_spans([1.0e-9, 0.9e-9], 0.8e9, 1.2e9)
    with pytest.raises(ValueError):
        band_spans([1.0e-9], 0.8e9, 1.2e9)


def test_targets_at_the_middle_of_each_span():
    spans = [None, (1.0e9, 1.2e9), (0.8e9, 1.0e9), None]
    codes = target_codes(spans, 0.8e9, 1.2e9)
    middle = math.sqrt(1.0e9 * 1.2e9)
    assert codes[1] == round(256 * (1 - math.exp(-2 * math.pi * 50e6 / middle)))
    # the fast band outside the range takes fmax's target, the slow one fmin's
    assert codes[0] == round(256 * (1 - math.exp(-2 * math.pi * 50e6 / 1.2e9)))
    assert codes[3] == round(256 * (1 - math.exp(-2 * math.pi * 50e6 / 0.8e9)))
    assert codes[0] < codes[1] < codes[2] < codes[3]


def test_curvature_moves_the_gains_onto_the_targets():
    assert curvature_code(127, [0.25, 0.25], [0.23, 0.23]) == round(127 * 0.92)
    assert curvature_code(127, [0.20, 0.30], [0.30, 0.20]) == round(127 * (1.5 + 2 / 3) / 2)
    with pytest.raises(ValueError):
        curvature_code(127, [0.2], [0.2, 0.3])
    with pytest.raises(ValueError):
        curvature_code(127, [0.0], [0.2])
