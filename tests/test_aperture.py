import numpy as np
import pytest

import aperture


def test_flip_offset_known_answer():
    offsets = np.arange(-10, 11, 2) * 1e-12
    before = (offsets < 3e-12).astype(int)
    assert aperture.flip_offset(offsets, before) == pytest.approx(3e-12)


def test_flip_offset_ignores_input_order():
    offsets = np.arange(-10, 11, 2) * 1e-12
    before = (offsets < -5e-12).astype(int)
    order = np.random.default_rng(3).permutation(offsets.size)
    assert aperture.flip_offset(offsets[order], before[order]) == pytest.approx(-5e-12)


def test_flip_offset_sign_is_not_swapped():
    offsets = np.arange(-10, 11, 2) * 1e-12
    with pytest.raises(Exception):
        aperture.flip_offset(offsets, (offsets > 3e-12).astype(int))


@pytest.mark.parametrize("before", [np.ones(11), np.zeros(11), np.array([1, 0] * 5 + [1])])
def test_flip_offset_rejects_scans_that_do_not_flip_once(before):
    offsets = np.arange(-10, 11, 2) * 1e-12
    with pytest.raises(Exception):
        aperture.flip_offset(offsets, before.astype(int))


def test_flip_offset_rejects_garbled_input():
    with pytest.raises(Exception):
        aperture.flip_offset([0, 1e-12], [1])
    with pytest.raises(Exception):
        aperture.flip_offset(np.arange(6) * 1e-12, np.array([1, 1, 2, 0, 0, 0]))
