import numpy as np
import pytest

import benchkit
import lanecodes
import lanemeas

UI = lanemeas.UI


def lobes(bits, peak_at, step=0.25e-12):
    """Slicer input: one Gaussian lobe a bit, signed by the bit, peaking at peak_at + n UI."""
    t = np.arange(0, (bits.size + 2) * UI, step)
    v = np.zeros_like(t)
    for index, bit in enumerate(bits):
        v += (2 * bit - 1) * 0.05 * np.exp(-0.5 * ((t - peak_at - index * UI) / 8e-12) ** 2)
    return t, v


def instants(count, first, early_even, early_odd):
    even = first + 2 * UI * np.arange(count // 2) - early_even
    odd = first + UI + 2 * UI * np.arange(count // 2) - early_odd
    return even, odd


def test_shift_and_odd_shift_known_answer():
    pattern = lanemeas.prbs7(127)
    bits = lanemeas.prbs7(60, state=0x7F)
    t, v = lobes(bits, 40e-12)
    even, odd = instants(56, 40e-12 + 2 * UI, 6e-12, 14e-12)
    shift, extra, smallest = lanecodes.best_offsets(t, v, even, odd, pattern)
    assert shift == pytest.approx(6e-12, abs=1e-12)
    assert extra == pytest.approx(8e-12, abs=1e-12)
    assert smallest > 0.045


def test_late_odd_slicer_gives_a_negative_odd_shift():
    pattern = lanemeas.prbs7(127)
    bits = lanemeas.prbs7(60, state=0x7F)
    t, v = lobes(bits, 40e-12)
    even, odd = instants(56, 40e-12 + 2 * UI, 0.0, -10e-12)
    shift, extra, _ = lanecodes.best_offsets(t, v, even, odd, pattern)
    assert extra == pytest.approx(-10e-12 - shift, abs=1.5e-12)


def test_codes_move_with_the_shift_and_saturate():
    codes = {"delay": 60, "skew": 0}
    assert lanecodes.codes_for(codes, 10e-12, -4e-12, 1e-12, 2e-12) == (70, -2)
    assert lanecodes.codes_for(codes, -10e-12, 4e-12, 1e-12, 2e-12) == (50, 2)
    assert lanecodes.codes_for(codes, 100e-12, 40e-12, 1e-12, 2e-12) == (127, 7)
    with pytest.raises(benchkit.BenchError):
        lanecodes.codes_for(codes, 1e-12, 0, 0.0, 2e-12)


def test_too_few_instants_fail():
    t, v = lobes(lanemeas.prbs7(20), 40e-12)
    with pytest.raises(benchkit.BenchError):
        lanecodes.best_offsets(t, v, np.array([2e-10]), np.array([3e-10]), lanemeas.prbs7(127))
