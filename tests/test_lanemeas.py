import numpy as np
import pytest

import lanemeas as m


def square(period, duty, rise, stop, step=0.1e-12, low=0.0, high=0.7):
    t = np.arange(0, stop, step)
    phase = np.mod(t, period)
    v = np.where(phase < duty * period, high, low).astype(float)
    if rise:
        kernel = np.ones(int(rise / step)) / int(rise / step)
        v = np.convolve(v, kernel, mode="same")
    return t, v


# PRBS7
def test_prbs7_recurrence_and_period():
    bits = m.prbs7(400)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[7:], bits[6:-1] ^ bits[:-7])


def test_prbs7_rejects_zero_state():
    with pytest.raises(m.MeasurementError):
        m.prbs7(10, state=0)


# bit comparison
def test_compare_finds_lag_and_counts_errors():
    pattern = m.prbs7(127)
    received = pattern[(40 + np.arange(300)) % 127].copy()
    received[[5, 77, 200]] ^= 1
    errors, bits, lag = m.compare_bits(pattern, received)
    assert (errors, bits, lag) == (3, 300, 40)


def test_compare_inverted_stream_is_all_wrong():
    pattern = m.prbs7(127)
    received = 1 - pattern[(3 + np.arange(254)) % 127]
    errors, bits, _ = m.compare_bits(pattern, received)
    assert errors > bits / 3


@pytest.mark.parametrize("received", [[], [0, 1, 2], [0.5, 1]])
def test_compare_rejects_garbled_streams(received):
    with pytest.raises(m.MeasurementError):
        m.compare_bits(m.prbs7(127), np.array(received))


# edges
def test_edges_of_clean_clock():
    t, v = square(200e-12, 0.5, 10e-12, 2e-9)
    rising, falling = m.edges(t, v, 0.2, 0.5)
    assert len(rising) == 9 and len(falling) == 10
    assert np.allclose(np.diff(rising), 200e-12, atol=0.5e-12)
    assert np.all(falling - 100e-12 == pytest.approx(np.round((falling - 100e-12) / 200e-12) * 200e-12, abs=1e-12))


def test_edge_faults_count_missing_and_extra_without_cancelling():
    rising = np.array([10, 210, 410, 450, 810]) * 1e-12
    falling = np.array([110, 310, 430, 510, 710, 910]) * 1e-12
    faults, periods = m.edge_faults(rising, falling, 200e-12, 0.0, 1000e-12)
    # period 3 has two rises and two falls, period 4 has no rise
    assert periods == 5
    assert faults == 1 + 1 + 1
    clean, _ = m.edge_faults(rising[[0, 1, 2, 4]], falling[[0, 1, 3, 4, 5]], 200e-12, 0.0, 1000e-12)
    assert clean == 1


def test_edge_faults_count_whole_periods_despite_rounding():
    rising = 4.05e-9 + np.arange(50) * 200e-12
    falling = rising + 100e-12
    start = 4.05e-9 - 50e-12
    faults, periods = m.edge_faults(rising, falling, 200e-12, start, start + 47 * 200e-12)
    assert (faults, periods) == (0, 47)


def test_edge_faults_reject_short_window():
    with pytest.raises(m.MeasurementError):
        m.edge_faults([], [], 200e-12, 0.0, 100e-12)


def test_rise_time_of_a_known_ramp():
    t = np.linspace(0, 100e-12, 10001)
    v = np.clip((t - 20e-12) / 50e-12, 0, 1) * 0.7
    times = m.transition_times(t, v, 0.2 * 0.7, 0.8 * 0.7, 0, 100e-12)
    assert times[0] == pytest.approx(30e-12, rel=1e-3)


# energy
def test_energy_of_a_constant_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, 1e-3)
    energy = m.energy_pj_per_bit(t, current, 0.7, 0, 10e-9, 100)
    assert energy == pytest.approx(0.07, rel=1e-6)


def test_energy_window_counts_only_its_part():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where(t < 5e-9, 2e-3, 0.0)
    first = m.energy_pj_per_bit(t, current, 0.7, 0.5e-9, 4.5e-9, 40)
    assert first == pytest.approx(0.7 * 2e-3 * 4e-9 / 40 * 1e12, rel=1e-3)
    later = m.energy_pj_per_bit(t, current + 1e-6, 0.7, 5.5e-9, 9.5e-9, 40)
    assert later == pytest.approx(0.7 * 1e-6 * 4e-9 / 40 * 1e12, rel=1e-3)


def test_energy_rejects_wrong_sign_and_missing_window():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(m.MeasurementError):
        m.energy_pj_per_bit(t, -np.ones_like(t) * 1e-3, 0.7, 0, 10e-9, 100)
    with pytest.raises(m.MeasurementError):
        m.energy_pj_per_bit(t, np.ones_like(t) * 1e-3, 0.7, 0, 20e-9, 100)


# margin
def test_margin_picks_the_smallest_in_either_order():
    t = np.linspace(0, 1e-9, 1001)
    v = np.zeros_like(t)
    times = np.array([200e-12, 600e-12])
    bits = np.array([1, 0])
    v[200], v[600] = 0.030, -0.012
    assert m.margin(t, v, times, bits) == pytest.approx(0.012)
    v[200], v[600] = 0.012, -0.030
    assert m.margin(t, v, times, bits) == pytest.approx(0.012)


def test_margin_sign_follows_data_and_polarity():
    t = np.linspace(0, 1e-9, 1001)
    v = np.full_like(t, 0.02)
    assert m.margin(t, v, [500e-12], [0]) == pytest.approx(-0.02)
    assert m.margin(t, v, [500e-12], [0], polarity=-1) == pytest.approx(0.02)


def test_margin_rejects_mismatched_inputs():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(m.MeasurementError):
        m.margin(t, np.zeros_like(t), [1e-10, 2e-10], [1])
    with pytest.raises(m.MeasurementError):
        m.margin(t, np.zeros_like(t), [2e-9], [1])
    with pytest.raises(m.MeasurementError):
        m.margin(t, np.full_like(t, np.nan), [1e-10], [1])


# lobes
def test_lobe_of_a_gaussian():
    t = np.linspace(0, 400e-12, 40001)
    sigma = 22e-12 / 2.3548
    v = 0.034 * np.exp(-0.5 * ((t - 200e-12) / sigma) ** 2) - 0.001
    peak, area, width, when = m.lobe(t, v + 0.001 - 0.0001, 205e-12, +1)
    assert peak == pytest.approx(0.0339, rel=1e-3)
    assert width == pytest.approx(22e-12, rel=0.01)
    assert area == pytest.approx(0.034 * sigma * np.sqrt(2 * np.pi), rel=0.02)
    assert when == pytest.approx(200e-12, abs=0.1e-12)
    negative = m.lobe(t, -(v + 0.0009), 200e-12, -1)
    assert negative[0] == pytest.approx(peak, rel=1e-6)


def test_lobe_rejects_wrong_sign():
    t = np.linspace(0, 400e-12, 401)
    v = 0.03 * np.sin(2 * np.pi * t / 400e-12)
    with pytest.raises(m.MeasurementError):
        m.lobe(t, v, 100e-12, -1)


# sampling instants against their lobes
def lobe_train(peaks, bits, step=2e-12, width=9e-12):
    """Doublets: a data-signed Gaussian trailing lobe with a leading lobe of the other sign 30 ps before
    it, sampled every step, and each trailing lobe's rising zero crossing found on a 0.001 ps grid."""
    def wave(t):
        v = np.zeros_like(t)
        for peak, bit in zip(peaks, bits):
            sign = 2 * bit - 1
            v += sign * 0.05 * np.exp(-0.5 * ((t - peak) / width) ** 2)
            v -= sign * 0.04 * np.exp(-0.5 * ((t - peak + 30e-12) / width) ** 2)
        return v

    crossings = []
    for peak, bit in zip(peaks, bits):
        fine = peak + np.arange(-30e-12, 0, 1e-15)
        signed = (2 * bit - 1) * wave(fine)
        crossings.append(fine[np.nonzero(signed <= 0)[0][-1]])
    t = np.arange(0, 1.2e-9, step)
    return t, wave(t), np.array(crossings)


def test_lobe_offsets_known_answer_off_the_grid():
    peaks = np.array([201.3, 300.7, 400.0, 499.1, 601.9]) * 1e-12
    bits = np.array([1, 0, 0, 1, 1])
    moves = np.array([2.3, -1.7, 0.4, 4.0, -3.1]) * 1e-12
    t, v, crossings = lobe_train(peaks, bits)
    offsets = m.lobe_offsets(t, v, peaks + moves, bits)
    assert offsets == pytest.approx(peaks + moves - crossings, abs=0.1e-12)
    # the crossing sits 15 ps ahead of these lobes' peaks, so a factor of two or a swapped sign shows
    assert offsets - moves == pytest.approx(np.full(5, 15.0e-12), abs=1.0e-12)


def test_lobe_offsets_follow_the_instant_either_way():
    peaks = np.array([300e-12, 700e-12])
    bits = np.array([1, 0])
    t, v, crossings = lobe_train(peaks, bits)
    early = m.lobe_offsets(t, v, peaks - 3e-12, bits)
    late = m.lobe_offsets(t, v, peaks + 3e-12, bits)
    assert late - early == pytest.approx([6e-12, 6e-12], abs=1e-18)
    assert early == pytest.approx(peaks - 3e-12 - crossings, abs=0.1e-12)
    # the polarity turns every lobe over
    assert m.lobe_offsets(t, -v, peaks + 3e-12, bits, polarity=-1) == pytest.approx(late, abs=1e-18)


def test_lobe_offsets_reject_garbled_input():
    peaks = np.array([300e-12, 700e-12])
    bits = np.array([1, 0])
    t, v, _ = lobe_train(peaks, bits)
    with pytest.raises(m.MeasurementError):
        m.lobe_offsets(t, v, peaks, 1 - bits)
    with pytest.raises(m.MeasurementError):
        m.lobe_offsets(t, v, [2e-9], [1])
    with pytest.raises(m.MeasurementError):
        m.lobe_offsets(t, np.where(t > 500e-12, np.nan, v), peaks, bits)
    with pytest.raises(m.MeasurementError):
        m.lobe_offsets(t, v, peaks, bits[:1])
    # a level that never falls to zero has no crossing within reach
    with pytest.raises(m.MeasurementError):
        m.lobe_offsets(t, 0.01 + 1e8 * t, [300e-12], [1])
