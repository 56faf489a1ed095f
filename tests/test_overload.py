import numpy as np
import pytest

import lanemeas
import overload

PS = 1e-12
UI = overload.UI


def doublets(bits, first, delay, step=0.2e-12, polarity=1):
    """Slicer input with one doublet a bit: a leading lobe at the strobe centre and a trailing
    lobe of the bit's sign delay after it."""
    t = np.arange(0, first + (len(bits) + 1) * UI, step)
    v = np.zeros_like(t)
    for index, bit in enumerate(bits):
        sign = polarity * (2 * bit - 1)
        centre = first + index * UI
        v -= sign * 0.1 * np.exp(-((t - centre + 5 * PS) / (6 * PS)) ** 2)
        v += sign * 0.2 * np.exp(-((t - centre - delay) / (8 * PS)) ** 2)
    return t, v


# lobe phase
@pytest.mark.parametrize("delay", [18 * PS, 36 * PS])
def test_lobe_phase_finds_the_trailing_peak(delay):
    bits = lanemeas.prbs7(10)
    first = 200 * PS
    t, v = doublets(bits, first, delay)
    centres = first + UI * np.arange(bits.size)
    assert overload.lobe_phase(t, v, centres, bits) == pytest.approx(delay, abs=0.3 * PS)


def test_lobe_phase_needs_the_right_polarity():
    bits = np.array([1, 0, 1, 1, 0])
    first = 200 * PS
    t, v = doublets(bits, first, 20 * PS, polarity=-1)
    centres = first + UI * np.arange(bits.size)
    assert overload.lobe_phase(t, v, centres, bits, polarity=-1) == pytest.approx(20 * PS, abs=0.3 * PS)
    assert abs(overload.lobe_phase(t, v, centres, bits, polarity=+1) - 20 * PS) > 10 * PS


@pytest.mark.parametrize("centres, bits", [([], []), ([200e-12, 300e-12], [1]), ([5e-9], [1])])
def test_lobe_phase_rejects_missing_input(centres, bits):
    t, v = doublets([1, 0, 1], 200 * PS, 20 * PS)
    with pytest.raises(lanemeas.MeasurementError):
        overload.lobe_phase(t, v, np.array(centres), np.array(bits))


def test_lobe_phase_fails_without_a_lobe():
    t = np.linspace(0, 1e-9, 5001)
    with pytest.raises(lanemeas.MeasurementError):
        overload.lobe_phase(t, np.zeros_like(t), np.array([300 * PS]), np.array([1]))


# words from the demuxes
def demux_outputs(even_words, odd_words, ck4_first, stop, step=1e-12, high=0.7):
    t = np.arange(0, stop, step)
    ck4 = np.where(np.mod(t - ck4_first, overload.WORD) < overload.WORD / 2, high, 0.0)
    ck4[t < ck4_first] = 0.0
    index = np.clip(np.floor((t - ck4_first - 100 * PS) / overload.WORD).astype(int), 0, len(even_words) - 1)
    even = [np.array([even_words[i][k] for i in index], dtype=float) * high for k in range(4)]
    odd = [np.array([odd_words[i][k] for i in index], dtype=float) * high for k in range(4)]
    return t, ck4, even, odd


def test_word_streams_interleave_both_orders():
    pattern = lanemeas.prbs7(80)
    words = pattern.reshape(-1, 8)
    even = [w[0::2] for w in words]
    odd = [w[1::2] for w in words]
    t, ck4, even_v, odd_v = demux_outputs(even, odd, 300 * PS, 300 * PS + 10 * overload.WORD)
    streams = overload.word_streams(t, ck4, even_v, odd_v, 0.35, 0.0, t[-1])
    assert set(streams) == {"even first", "odd first"}
    first = streams["even first"]
    assert first.size % 8 == 0 and first.size >= 64
    assert lanemeas.compare_bits(lanemeas.prbs7(127), first)[0] == 0
    assert lanemeas.compare_bits(lanemeas.prbs7(127), streams["odd first"])[0] > 10


@pytest.mark.parametrize("order", [["even first", "odd first"], ["odd first", "even first"]])
def test_best_order_in_either_order(order):
    pattern = lanemeas.prbs7(127)
    good = pattern[(5 + np.arange(256)) % 127]
    bad = good.copy()
    bad[::3] ^= 1
    streams = {order[0]: bad, order[1]: good}
    name, errors, bits = overload.best_order(pattern, streams)
    assert (name, errors, bits) == (order[1], 0, 256)


def test_word_streams_reject_missing_outputs():
    t, ck4, even_v, odd_v = demux_outputs([[0, 1, 0, 1]] * 4, [[1, 0, 1, 0]] * 4, 300 * PS, 3.5e-9)
    with pytest.raises(lanemeas.MeasurementError):
        overload.word_streams(t, ck4, even_v[:3], odd_v, 0.35, 0.0, t[-1])
    with pytest.raises(lanemeas.MeasurementError):
        overload.word_streams(t, np.zeros_like(t), even_v, odd_v, 0.35, 0.0, t[-1])
    with pytest.raises(lanemeas.MeasurementError):
        overload.best_order(lanemeas.prbs7(127), {})


# coil bits
def coil_pulses(bits, first, delay, tail=0.3, step=0.5e-12):
    """Coil drop with one pulse of the bit's sign delay after each strobe centre and a tail of the
    other sign that runs into the next strobe."""
    t = np.arange(0, first + (len(bits) + 1) * UI, step)
    v = np.zeros_like(t)
    for index, bit in enumerate(bits):
        sign = 2 * bit - 1
        centre = first + index * UI + delay
        v += sign * 0.4 * np.exp(-((t - centre) / (12 * PS)) ** 2)
        v -= sign * tail * 0.4 * np.exp(-((t - centre - 45 * PS) / (15 * PS)) ** 2)
    return t, v


@pytest.mark.parametrize("delay", [35 * PS, 70 * PS])
def test_coil_bits_follow_the_pulse_not_the_tail(delay):
    bits = [1, 0, 0, 1, 0, 1, 1, 1, 0]
    t, v = coil_pulses(bits, 200 * PS, delay)
    strobes = 200 * PS + UI * np.arange(len(bits))
    assert overload.coil_bits(t, v, strobes).tolist() == bits
    assert overload.coil_bits(t, -v, strobes).tolist() == [1 - bit for bit in bits]


@pytest.mark.parametrize("strobes", [[], [1e-9]])
def test_coil_bits_reject_missing_strobes_or_samples(strobes):
    t, v = coil_pulses([1, 0], 200 * PS, 50 * PS)
    with pytest.raises(lanemeas.MeasurementError):
        overload.coil_bits(t, v, strobes)
