import numpy as np
import pytest

import clockrx as c
import lanemeas as m
import txbench

PS = 1e-12


def clock(highs, lows, first=120 * PS, edge=10 * PS, step=0.2 * PS, vdd=0.7, tail=300 * PS):
    """A clock whose k-th period is highs[k] high and lows[k] low, with linear edges."""
    times, levels = [0.0], [0.0]
    now = first
    for high, low in zip(highs, lows):
        times += [now - edge / 2, now + edge / 2]
        levels += [0.0, vdd]
        now += high
        times += [now - edge / 2, now + edge / 2]
        levels += [vdd, 0.0]
        now += low
    times.append(now + tail)
    levels.append(0.0)
    t = np.arange(0.0, times[-1], step)
    return t, np.interp(t, times, levels)


def steady(count, high=100, low=100):
    return [high * PS] * count, [low * PS] * count


# window
def test_window_starts_half_a_ui_before_the_first_rising_edge():
    rising = np.array([60, 260, 460]) * PS
    assert c.window_start(rising, 100 * PS) == pytest.approx(210 * PS)
    assert c.window_start(rising, 60 * PS) == pytest.approx(10 * PS)


def test_window_follows_rising_not_falling_edges():
    t, v = clock(*steady(10), first=150 * PS)
    result = c.far_end(t, v, 0.7, 100 * PS, 6)
    assert result["start"] == pytest.approx(100 * PS, abs=0.5 * PS)
    assert result["stop"] == pytest.approx(1300 * PS, abs=0.5 * PS)


def test_window_without_a_rising_edge_fails():
    with pytest.raises(m.MeasurementError):
        c.window_start(np.array([10 * PS]), 100 * PS)


# edge faults over the window
def test_clean_clock_has_no_faults():
    t, v = clock(*steady(10))
    assert c.far_end(t, v, 0.7, 50 * PS, 6)["faults"] == 0


def test_missing_pulse_counts_both_edges():
    highs, lows = steady(10)
    highs[3], lows[3] = 100 * PS, 300 * PS
    highs, lows = highs[:4] + highs[5:], lows[:4] + lows[5:]
    t, v = clock(highs, lows)
    assert c.far_end(t, v, 0.7, 50 * PS, 6)["faults"] == 2


def test_runt_pulse_counts_two_extra_edges():
    highs, lows = steady(10)
    highs[2:3], lows[2:3] = [50 * PS, 30 * PS], [20 * PS, 100 * PS]
    t, v = clock(highs, lows)
    assert c.far_end(t, v, 0.7, 50 * PS, 6)["faults"] == 2


def test_dead_clock_counts_every_edge():
    t = np.arange(0.0, 2e-9, 1 * PS)
    result = c.far_end(t, np.full_like(t, 0.7), 0.7, 100 * PS, 6)
    assert result["faults"] == 12
    assert np.isnan(result["dcd"])


def test_window_past_the_run_fails():
    t, v = clock(*steady(4))
    with pytest.raises(m.MeasurementError):
        c.far_end(t, v, 0.7, 50 * PS, 6)


# duty cycle
def test_duty_error_is_half_the_high_low_difference():
    t, v = clock(*steady(10, high=106, low=94))
    result = c.far_end(t, v, 0.7, 50 * PS, 6)
    assert result["dcd"] == pytest.approx(6 * PS, abs=0.1 * PS)
    assert result["dcd_period"] == pytest.approx(6 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("high, low", [(106, 94), (94, 106)])
def test_duty_error_has_no_sign(high, low):
    rising = np.arange(6) * 200 * PS
    falling = rising[:-1] + high * PS
    result = c.duty_error(rising, falling, -1 * PS, 1100 * PS)
    assert result["dcd"] == pytest.approx(abs(high - low) / 2 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_period_in_either_order(order):
    highs = np.array([98, 104, 100, 92, 100])[::order] * PS
    rising = np.arange(6) * 200 * PS
    falling = rising[:-1] + highs
    result = c.duty_error(rising, falling, 0.0, 1100 * PS)
    assert result["dcd_period"] == pytest.approx(8 * PS)
    assert result["dcd"] == pytest.approx(abs(np.mean(highs) - 100 * PS))


def test_alternating_periods_average_out():
    rising = np.cumsum([0, 196, 204, 196, 204]) * PS
    falling = rising[:-1] + np.array([101, 99, 101, 99]) * PS
    result = c.duty_error(rising, falling, 0.0, 1000 * PS)
    assert result["dcd"] == pytest.approx(0.0, abs=1e-15)
    assert result["dcd_period"] == pytest.approx(3 * PS)


def test_duty_error_rejects_garbled_edges():
    rising = np.arange(4) * 200 * PS
    with pytest.raises(m.MeasurementError):
        c.duty_error(rising, rising[:2] + 100 * PS, 0.0, 800 * PS)
    with pytest.raises(m.MeasurementError):
        c.duty_error(rising, np.sort(np.concatenate([rising + 50 * PS, rising + 100 * PS])), 0.0, 800 * PS)
    with pytest.raises(m.MeasurementError):
        c.duty_error(rising[:1], [], 0.0, 800 * PS)


# worst case over cases
@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_case_in_either_order(first, second):
    results = {"a": {"dcd": first * PS}, "b": {"dcd": second * PS}, "c": {"dcd": np.nan}}
    value, name = c.worst(results, "dcd")
    assert value == pytest.approx(3.0 * PS)
    assert name == ("b" if second > first else "a")


def test_worst_case_without_values_fails():
    with pytest.raises(m.MeasurementError):
        c.worst({"a": {"dcd": np.nan}}, "dcd")


# noise sizing
def pwl_spectrum(freq, sigma, step, gain):
    return gain * np.sqrt(2 * step * sigma ** 2 * np.sinc(freq * step) ** 4)


def test_noise_sigma_recovers_a_pwl_source():
    freq = np.logspace(7, 13, 4000)
    step, sigma, gain = 20 * PS, 1.3e-3, 4.0
    onoise = pwl_spectrum(freq, sigma, step, gain)
    found, output = c.noise_sigma(freq, onoise, onoise / gain, step)
    assert found == pytest.approx(sigma, rel=1e-3)
    assert output == pytest.approx(gain * sigma * np.sqrt(2 / 3), rel=1e-3)


def test_noise_sigma_follows_the_gain_shape():
    freq = np.logspace(8, 12, 2000)
    step = 10 * PS
    density = 3e-9
    gain = 4.0 / (1 + (freq / 20e9) ** 2)
    found, output = c.noise_sigma(freq, density * gain, np.full_like(freq, density), step)
    expected = np.sqrt(np.trapezoid((density * gain) ** 2, freq)
                       / np.trapezoid(2 * step * np.sinc(freq * step) ** 4 * gain ** 2, freq))
    assert found == pytest.approx(expected, rel=1e-9)
    assert output == pytest.approx(np.sqrt(np.trapezoid((density * gain) ** 2, freq)), rel=1e-9)


@pytest.mark.parametrize("case", ["short", "mismatch", "negative", "falling", "nan"])
def test_noise_sigma_rejects_garbled_spectra(case):
    freq = np.logspace(8, 11, 100)
    onoise = np.full_like(freq, 1e-8)
    inoise = np.full_like(freq, 2e-9)
    if case == "short":
        freq, onoise, inoise = freq[:5], onoise[:5], inoise[:5]
    elif case == "mismatch":
        inoise = inoise[:-1]
    elif case == "negative":
        inoise[3] = -1e-9
    elif case == "falling":
        freq = freq[::-1]
    else:
        onoise[7] = np.nan
    with pytest.raises(m.MeasurementError):
        c.noise_sigma(freq, onoise, inoise, 20 * PS)


# recorded drive
def drive_wave(t):
    return 0.1 + 0.3 * np.cos(2 * np.pi * t / c.PATTERN + 0.4) + 0.05 * np.sin(2 * np.pi * 3 * t / c.PATTERN)


def test_fourier_series_of_a_known_wave():
    t = np.arange(0.0, 2e-9, 0.25 * PS)
    amplitude, phase = c.fourier_series(t, drive_wave(t), 1.3e-9, c.PATTERN, 8)
    assert amplitude[0] == pytest.approx(0.1, abs=1e-4)
    assert amplitude[1] == pytest.approx(0.3, rel=1e-3)
    assert amplitude[3] == pytest.approx(0.05, rel=1e-3)
    assert amplitude[2] == pytest.approx(0.0, abs=1e-4)
    later = np.linspace(1.5e-9, 1.9e-9, 50)
    assert np.allclose(c.series_value(later, amplitude, phase, c.PATTERN), drive_wave(later), atol=1e-3)


def test_fourier_series_rejects_a_drive_that_has_not_settled():
    t = np.arange(0.0, 2e-9, 0.25 * PS)
    growing = drive_wave(t) * (1 + t / 1e-9)
    with pytest.raises(m.MeasurementError):
        c.fourier_series(t, growing, 1.3e-9, c.PATTERN, 8)


def test_fourier_series_needs_two_periods():
    t = np.arange(0.0, 0.6e-9, 0.25 * PS)
    with pytest.raises(m.MeasurementError):
        c.fourier_series(t, drive_wave(t), 0.3e-9, c.PATTERN, 8)


# device shifts
def test_alter_lines_name_each_device_of_each_stack():
    lines = c.alter_lines(["l", "s"], ["xlimiter.nn1p", "xpreamp.np_p"], [0.012, -0.003])
    assert lines == [
        "alter @n.xlclk.xlimiter.nn1p[delvtrand]=1.200000e-02",
        "alter @n.xlclk.xpreamp.np_p[delvtrand]=-3.000000e-03",
        "alter @n.xsclk.xlimiter.nn1p[delvtrand]=1.200000e-02",
        "alter @n.xsclk.xpreamp.np_p[delvtrand]=-3.000000e-03",
    ]


def test_alter_lines_reach_the_idle_receiver():
    lines = c.alter_lines(["l"], ["xlimiter.nn1p", "xbuffer.npap"], [0.012, -0.003], idle=True)
    assert lines[2:] == ["alter @n.xilimiter.nn1p[delvtrand]=1.200000e-02",
                         "alter @n.xibuffer.npap[delvtrand]=-3.000000e-03"]


def test_limiter_alters_take_the_limiter_devices_only():
    lines = c.limiter_alters(["ta", "tb"], ["xpreamp.np_p", "xlimiter.nna1p", "xbuffer.npap"], [0.1, 0.012, 0.2])
    assert lines == ["alter @n.xtalim.nna1p[delvtrand]=1.200000e-02", "alter @n.xtblim.nna1p[delvtrand]=1.200000e-02"]
    with pytest.raises(c.benchkit.BenchError):
        c.limiter_alters(["ta"], ["xpreamp.np_p"], [0.1])


# replay shift
def test_advanced_series_gives_the_later_value():
    amplitude = np.array([0.1, 0.3, 0.0, 0.05])
    phase = np.array([0.0, 0.4, 0.0, 1.1])
    t = np.linspace(0.0, c.PATTERN, 40)
    shift = 37 * PS
    moved = c.advanced(phase, shift, c.PATTERN)
    assert np.allclose(c.series_value(t, amplitude, moved, c.PATTERN),
                       c.series_value(t + shift, amplitude, phase, c.PATTERN), atol=1e-12)


def test_quarter_period_advance_turns_a_cosine_into_minus_sine():
    moved = c.advanced(np.zeros(2), c.PATTERN / 4, c.PATTERN)
    assert moved[0] == pytest.approx(0.0)
    assert moved[1] == pytest.approx(np.pi / 2)


@pytest.mark.parametrize("first, expected", [(330, 80), (230, 180), (250, 0)])
def test_replay_shift_moves_the_edge_forward_or_back(first, expected):
    shift = c.replay_shift(first * PS, 250 * PS, 200 * PS)
    assert shift == pytest.approx(expected * PS, abs=1e-3 * PS)


def test_replay_shift_puts_a_real_edge_on_the_target():
    first, edge = 887 * PS, c.REPLAY_EDGE
    shift = c.replay_shift(first, edge, c.PERIOD)
    assert np.mod(first - shift - edge + c.PERIOD / 2, c.PERIOD) == pytest.approx(c.PERIOD / 2)


def test_replay_shift_rejects_a_missing_edge():
    with pytest.raises(m.MeasurementError):
        c.replay_shift(np.nan, 250 * PS, 200 * PS)


# operating point
def test_nodesets_take_the_nodes_of_each_stack():
    values = {"v(xlclk.xlimiter.x1p)": np.array([0.334]), "xsclk.pre_p": np.array([0.351]),
              "v(lr4)": np.array([0.1]), "xlclk.xpreamp.vx#branch": np.array([1e-6]),
              "l.xlcoils.ltx#branch": np.array([2e-6]), "v(vdd_crx)": np.array([0.7]),
              "v(xlcoils.tx_m)": np.array([0.02]), "v(sr4)": np.array([0.3])}
    assert c.nodesets(values, ["l", "s"]) == [".nodeset v(xlclk.xlimiter.x1p)=3.340000e-01",
                                              ".nodeset v(xsclk.pre_p)=3.510000e-01",
                                              ".nodeset v(lr4)=1.000000e-01",
                                              ".nodeset v(xlcoils.tx_m)=2.000000e-02",
                                              ".nodeset v(sr4)=3.000000e-01"]
    assert c.nodesets(values, ["s"]) == [".nodeset v(xsclk.pre_p)=3.510000e-01", ".nodeset v(sr4)=3.000000e-01"]


def test_nodesets_hold_the_divider_nodes():
    values = {"v(xlclk.xdivide4.n1)": np.array([0.2]), "v(xlclk.xlimiter.x1p)": np.array([0.3])}
    assert c.nodesets(values, ["l"]) == [".ic v(xlclk.xdivide4.n1)=2.000000e-01",
                                         ".nodeset v(xlclk.xlimiter.x1p)=3.000000e-01"]


def test_nodesets_take_the_first_point():
    assert c.nodesets({"v(xsclk.ck)": np.array([0.2, 0.4])}, ["s"]) == [".nodeset v(xsclk.ck)=2.000000e-01"]


@pytest.mark.parametrize("values", [{"v(vdd_crx)": np.array([0.7])}, {"v(xlclk.ck)": np.array([np.nan, 0.1])},
                                    {"v(xlclk.ck)": np.array([])}])
def test_nodesets_reject_a_missing_or_garbled_point(values):
    with pytest.raises(m.MeasurementError):
        c.nodesets(values, ["l", "s"])


# preamp output
@pytest.mark.parametrize("sign", [1, -1])
def test_preamp_peak_takes_either_sign(sign):
    t = np.arange(0.0, 1e-9, 0.5 * PS)
    v = 0.03 * np.sin(2 * np.pi * t / c.PATTERN) + sign * 0.09 * np.exp(-((t - 0.6e-9) / 5e-12) ** 2)
    assert c.preamp_peak(t, v, 0.5e-9) == pytest.approx(0.09, rel=1e-3)


def test_preamp_peak_ignores_what_lies_outside_the_pattern():
    t = np.arange(0.0, 1e-9, 0.5 * PS)
    v = np.where(t < 0.4e-9, 0.5, 0.02)
    assert c.preamp_peak(t, v, 0.5e-9) == pytest.approx(0.02)


def test_preamp_peak_rejects_a_short_record():
    t = np.arange(0.0, 1e-9, 100 * PS)
    with pytest.raises(m.MeasurementError):
        c.preamp_peak(t, np.zeros_like(t), 0.5e-9)


# noise source
def test_noise_points_are_time_value_pairs_from_zero():
    words = c.noise_points(np.random.default_rng(3), 1e-3, 100 * PS).split(",")
    times = np.array(words[0::2], dtype=float)
    values = np.array(words[1::2], dtype=float)
    assert times[0] == 0.0 and values[0] == 0.0
    assert np.allclose(np.diff(times), c.NOISE_STEP)
    assert times[-1] >= 100 * PS


def test_fixed_window_counts_a_missing_first_edge():
    highs, lows = steady(10)
    t, v = clock(highs, lows, first=120 * PS)
    assert c.far_end(t, v, 0.7, 50 * PS, 6, start=70 * PS)["faults"] == 0
    v[(t > 100 * PS) & (t < 330 * PS)] = 0.0
    assert c.far_end(t, v, 0.7, 50 * PS, 6, start=70 * PS)["faults"] == 2
    assert c.far_end(t, v, 0.7, 50 * PS, 6)["faults"] == 0


# distance-mode codes
def test_each_stack_runs_on_its_distance_mode_codes():
    assert c.CODES["short"] == {"drive": txbench.SHORT_DRIVE, "width": txbench.SHORT_WIDTH}
    assert c.CODES["long"] == {"drive": txbench.LONG_DRIVE, "width": txbench.LONG_WIDTH}


@pytest.mark.parametrize("stack", c.STACKS)
def test_codes_fit_their_fields(stack):
    assert 1 <= c.CODES[stack]["drive"] <= 15
    assert 0 <= c.CODES[stack]["width"] <= 3


# neighbours
def test_aggressor_streams_are_independent_of_each_other_and_of_the_seed():
    first, second = c.aggressor_streams(3)
    assert len(first) == len(second) == c.AGGRESSOR_BITS
    assert list(first) != list(second)
    assert list(first) != list(c.aggressor_streams(4)[0])
    assert list(first) == list(c.aggressor_streams(3)[0])


def test_neighbours_drive_both_coils_or_terminate_them():
    driven = "\n".join(c.neighbours("l", c.aggressor_streams(1), 20 * PS))
    assert "Blag1_a lag1_a_src" in driven and "Rlag2_b lag2_b_src lag2_b" in driven
    quiet = c.neighbours("l", None, 0.0)
    assert quiet == [f"Rl{port} l{port} 0 {{15*res_scale}}" for port in ("ag1_a", "ag1_b", "ag2_a", "ag2_b")]


def current_pulses(centres, width=30 * PS, step=0.2 * PS, stop=1.2e-9):
    t = np.arange(0.0, stop, step)
    current = np.zeros_like(t)
    for index, centre in enumerate(centres):
        current += (-1) ** index * 8e-3 * np.clip(1 - np.abs(t - centre) / width, 0, None)
    return t, current


def test_pulse_centres_of_either_sign():
    t, current = current_pulses([200 * PS, 300 * PS, 400 * PS, 500 * PS])
    assert c.pulse_centres(t, current, 150 * PS, 560 * PS) == pytest.approx(np.array([200, 300, 400, 500]) * PS,
                                                                         abs=0.3 * PS)


def test_pulse_centres_skip_a_cut_pulse_and_need_two():
    t, current = current_pulses([200 * PS, 300 * PS, 400 * PS])
    assert len(c.pulse_centres(t, current, 190 * PS, 450 * PS)) == 1 + 1
    with pytest.raises(m.MeasurementError):
        c.pulse_centres(t, current, 250 * PS, 350 * PS)
    with pytest.raises(m.MeasurementError):
        c.pulse_centres(t, np.zeros_like(t), 0.0, 1e-9)


@pytest.mark.parametrize("times, expected", [([105, 205, 305], 5), ([98, 199, 297, 396], 97.5), ([2, 98, 101], 0.33)])
def test_circular_phase_across_the_boundary(times, expected):
    phase, spread = c.circular_phase(np.array(times) * PS, 100 * PS)
    assert phase == pytest.approx(expected * PS, abs=0.1 * PS)
    assert spread < 5 * PS


def test_circular_phase_reports_its_spread():
    _, spread = c.circular_phase(np.array([10, 130]) * PS, 100 * PS)
    assert spread == pytest.approx(10 * PS, abs=0.1 * PS)


# lobe margin
def clock_input(lobes, step=0.25 * PS):
    """A limiter input of triangular lobes (centre, height, half width) and its ck switching 20 ps after each named lobe."""
    t = np.arange(0.0, 1.2e-9, step)
    v = np.zeros_like(t)
    for centre, height, half in lobes:
        v += height * np.clip(1 - np.abs(t - centre) / half, 0, None)
    return t, v


def test_lobe_margins_take_each_edge_from_its_own_lobe():
    t, v = clock_input([(300 * PS, 0.04, 20 * PS), (400 * PS, -0.03, 20 * PS)])
    ck = np.where((t > 320 * PS) & (t < 420 * PS), 0.7, 0.0)
    found = c.lobe_margins(t, v, ck, 0.7, 0.0, {+1: 0.01, -1: -0.012}, 100 * PS)
    assert [direction for _, direction, _ in found] == [+1, -1]
    assert found[0][2] == pytest.approx(0.03, abs=1e-4)
    assert found[1][2] == pytest.approx(0.018, abs=1e-4)


def test_lobe_margins_lose_height_through_the_band():
    t, v = clock_input([(300 * PS, 0.04, 10 * PS)])
    ck = np.where(t > 320 * PS, 0.7, 0.0)
    sharp = c.lobe_margins(t, v, ck, 0.7, 0.0, {+1: 0.0, -1: 0.0}, 100 * PS)[0][2]
    banded = c.lobe_margins(t, v, ck, 0.7, 8 * PS, {+1: 0.0, -1: 0.0}, 100 * PS)[0][2]
    assert sharp == pytest.approx(0.04, rel=1e-2)
    assert 0.01 < banded < 0.03


def test_lobe_margins_ignore_the_next_lobe_of_the_same_sign():
    t, v = clock_input([(300 * PS, 0.02, 20 * PS), (380 * PS, 0.05, 20 * PS)])
    ck = np.where(t > 320 * PS, 0.7, 0.0)
    assert c.lobe_margins(t, v, ck, 0.7, 0.0, {+1: 0.0, -1: 0.0}, 100 * PS)[0][2] == pytest.approx(0.02, abs=1e-4)


def test_lobe_margins_need_an_edge():
    t, v = clock_input([(300 * PS, 0.04, 20 * PS)])
    with pytest.raises(m.MeasurementError):
        c.lobe_margins(t, v, np.zeros_like(t), 0.7, 0.0, {+1: 0.0, -1: 0.0}, 100 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_lobe_margin_is_the_smallest_in_either_order(order):
    peaks = [(1e-10, +1, 0.030), (2e-10, -1, 0.025)][::order]
    assert c.lobe_margin(peaks, {+1: 0.012, -1: -0.016}) == pytest.approx(0.009)
    with pytest.raises(m.MeasurementError):
        c.lobe_margin([], {+1: 0.012, -1: -0.016})


# thresholds of a seed
NOMINAL = {+1: 0.015, -1: -0.015}
LAGS = {+1: 50 * PS, -1: 50 * PS}


def test_schedule_waits_after_each_expected_edge():
    starts, end, stop = c.threshold_schedule(NOMINAL, LAGS)
    switch = 0.015 / c.THRESHOLD_SLOPE + 50 * PS
    assert starts[0] == pytest.approx(c.PRESET_EDGE + 100 * PS)
    assert starts[1] == pytest.approx(starts[0] + switch + 3e-9)
    assert starts[2] == pytest.approx(starts[1] + switch + 100e-9)
    assert end == pytest.approx(c.THRESHOLD_REACH * (0.015 + c.THRESHOLD_SLOPE * 50 * PS))
    assert stop > starts[2] + end / c.THRESHOLD_SLOPE


def test_schedule_refuses_a_missing_threshold():
    with pytest.raises(m.MeasurementError):
        c.threshold_schedule({+1: np.nan, -1: -0.015}, LAGS)


def test_ramp_points_alternate_from_the_first_direction():
    starts, end, _ = c.threshold_schedule(NOMINAL, LAGS)
    points = np.array(c.ramp_points(-1, starts, end))
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[:, 1].max() == pytest.approx(c.characterise.PRESET_MV * 1e-3)
    for start, sign in zip(starts, (-1, 1, -1)):
        top = start + end / c.THRESHOLD_SLOPE
        assert np.interp(top, points[:, 0], points[:, 1]) == pytest.approx(sign * end)
        assert np.interp(start, points[:, 0], points[:, 1]) == 0.0


def limiter_run(thresholds, first, starts, end, lag=50 * PS, step=1 * PS):
    """A limiter that switches lag after its input crosses each signed threshold in turn."""
    points = np.array(c.ramp_points(first, starts, end))
    t = np.arange(0.0, starts[-1] + 800 * PS, step)
    v = np.interp(t, points[:, 0], points[:, 1])
    ck = np.full_like(t, 0.0 if first > 0 else 0.7)
    for start, level in zip(starts, thresholds):
        after = t > start
        crossing = t[after][np.argmax(np.sign(level) * v[after] >= abs(level))]
        ck[t >= crossing + lag] = 0.7 if level > 0 else 0.0
    return t, v, ck


def test_seed_thresholds_recover_each_level_less_the_lag():
    starts, end, _ = c.threshold_schedule(NOMINAL, LAGS)
    levels = [0.013, -0.016, 0.0145]
    t, v, ck = limiter_run(levels, +1, starts, end)
    found = c.seed_thresholds(t, v, ck, 0.7, +1, starts, LAGS)
    assert found == pytest.approx(levels, abs=0.1e-3)


def test_seed_thresholds_refuse_a_limiter_that_does_not_switch():
    starts, end, _ = c.threshold_schedule(NOMINAL, LAGS)
    t, v, ck = limiter_run([0.013, -0.016, 0.0145], +1, starts, end)
    ck[t > starts[1]] = 0.7
    with pytest.raises(m.MeasurementError):
        c.seed_thresholds(t, v, ck, 0.7, +1, starts, LAGS)


def test_by_wait_pairs_the_two_limiters_per_wait():
    table = c.by_wait({"ta": [0.013, -0.016, 0.0145], "tb": [-0.017, 0.012, -0.018]})
    assert table["100ps"] == {+1: 0.013, -1: -0.017}
    assert table["3ns"] == {+1: 0.012, -1: -0.016}
    assert table["100ns"] == {+1: 0.0145, -1: -0.018}
    with pytest.raises(m.MeasurementError):
        c.by_wait({"ta": [0.013, -0.016], "tb": [-0.017, 0.012, -0.018]})


def test_toggles_count_both_ways_after_the_start():
    t = np.arange(0.0, 1e-9, 1 * PS)
    v = np.where((t > 100 * PS) & (t < 200 * PS), 0.7, 0.0) + np.where(t > 600 * PS, 0.7, 0.0)
    assert c.toggles(t, v, 0.7, 50 * PS) == 3
    assert c.toggles(t, v, 0.7, 300 * PS) == 1
    assert c.toggles(t, np.zeros_like(t), 0.7, 0.0) == 0


# noise at the hysteretic stage
def test_noise_rms_of_a_flat_density():
    freq = np.linspace(1e9, 11e9, 101)
    assert c.noise_rms(freq, np.full_like(freq, 1e-8)) == pytest.approx(1e-8 * np.sqrt(1e10))
    with pytest.raises(m.MeasurementError):
        c.noise_rms(freq[::-1], np.full_like(freq, 1e-8))


def test_printed_value_reads_ngspice_print_forms(tmp_path):
    table = tmp_path / "gain.txt"
    table.write_text("Index   frequency       gain\n----\n0\t1.000000e+09\t6.134748e+00\n")
    assert c.printed_value(table, "gain") == pytest.approx(6.134748)
    single = tmp_path / "single.txt"
    single.write_text("gain = 7.5e+00\n")
    assert c.printed_value(single, "gain") == pytest.approx(7.5)


@pytest.mark.parametrize("text", ["", "gain = nan\n", "gain = -2\n", "0 1e9 garbled\n"])
def test_printed_value_refuses_a_missing_or_garbled_value(tmp_path, text):
    path = tmp_path / "gain.txt"
    path.write_text(text)
    with pytest.raises(c.benchkit.BenchError):
        c.printed_value(path, "gain")
    with pytest.raises(c.benchkit.BenchError):
        c.printed_value(tmp_path / "none.txt", "gain")
