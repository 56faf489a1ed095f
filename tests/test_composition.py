import numpy as np
import pytest

import benchkit
import composition

PS = 1e-12


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_lobe_takes_the_positive_one_in_its_window(first, second):
    t = np.arange(400) * PS
    v = np.zeros(400)
    v[120], v[200], v[300] = first, second, 0.9
    value, time = composition.lobe(t, v, 100 * PS, 250 * PS)
    assert value == pytest.approx(0.2)
    assert time == pytest.approx((200 if first < 0 else 120) * PS)


def test_lobe_refuses_an_empty_or_negative_window():
    t = np.arange(400) * PS
    with pytest.raises(benchkit.BenchError):
        composition.lobe(t, np.ones(400), 500 * PS, 600 * PS)
    with pytest.raises(benchkit.BenchError):
        composition.lobe(t, -np.ones(400), 100 * PS, 200 * PS)


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3)])
def test_lobe_of_a_zero_takes_the_negative_one(first, second):
    t = np.arange(400) * PS
    v = np.zeros(400)
    v[120], v[200], v[300] = first, second, -0.9
    value, time = composition.lobe(t, v, 100 * PS, 250 * PS, sign=-1)
    assert value == pytest.approx(0.2)
    assert time == pytest.approx((200 if first > 0 else 120) * PS)
    with pytest.raises(benchkit.BenchError):
        composition.lobe(t, np.ones(400), 100 * PS, 200 * PS, sign=-1)
