import numpy as np
import pytest

import benchkit
import drift
import lanemeas

VDD = 0.7
PS = 1e-12


def lobe(t, centre, sigma, height):
    return height * np.exp(-0.5 * ((t - centre) / sigma) ** 2)


def step(t, when, direction, rise=8 * PS):
    level = 0.5 * (1 + np.tanh((t - when) / rise))
    return VDD * (level if direction > 0 else 1 - level)


def path_waves(delay, sigma=8 * PS, sign=drift.TIMED_SIGN, direction=+1):
    """Two lobes of opposite sign and an output that follows each by the given delay."""
    first, second = 5 * PS + 3 * sigma, 105 * PS + 3 * sigma
    t = np.arange(0, second + delay + 60 * PS, 0.25 * PS)
    half = sigma * np.sqrt(2 * np.log(2))
    diff = lobe(t, first, sigma, -sign * 0.03) + lobe(t, second, sigma, sign * 0.03)
    out = step(t, first - half + delay, -direction) + step(t, second - half + delay, direction)
    out -= 0.0 if direction > 0 else VDD
    return t, diff, out, delay


@pytest.mark.parametrize("delay", [150 * PS, 250 * PS, 330 * PS])
def test_path_delay_known_answer(delay):
    t, diff, out, expected = path_waves(delay)
    assert drift.path_delay(t, diff, out, VDD, 105 * PS) == pytest.approx(expected, abs=0.05 * PS)


def test_path_delay_tells_a_factor_of_two():
    short = drift.path_delay(*path_waves(120 * PS)[:3], VDD, 105 * PS)
    long = drift.path_delay(*path_waves(240 * PS)[:3], VDD, 105 * PS)
    assert short == pytest.approx(120 * PS, abs=0.05 * PS)
    assert long - short == pytest.approx(120 * PS, abs=0.05 * PS)


def test_falling_output_edge_fails():
    t, diff, out, _ = path_waves(200 * PS, direction=-1)
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t, diff, out, VDD, 105 * PS)


def test_lobe_of_the_wrong_sign_fails():
    t, diff, out, _ = path_waves(200 * PS, sign=-drift.TIMED_SIGN)
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t, diff, out, VDD, 105 * PS)


def test_output_before_its_input_fails():
    t, diff, _, _ = path_waves(200 * PS)
    out = VDD - step(t, 3 * PS, +1) + step(t, 60 * PS, +1)
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t, diff, out, VDD, 105 * PS)


def test_extra_output_edge_fails():
    t, diff, out, _ = path_waves(200 * PS)
    out = out + step(t, 250 * PS, +1) - step(t, 270 * PS, +1)
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t, diff, out, VDD, 105 * PS)


def test_missing_first_edge_fails():
    t, diff, _, _ = path_waves(200 * PS)
    out = step(t, 300 * PS, +1)
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t, diff, out, VDD, 105 * PS)


def test_run_cut_short_fails():
    t, diff, out, _ = path_waves(200 * PS)
    keep = t < 250 * PS
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t[keep], diff[keep], out[keep], VDD, 105 * PS)


def test_flat_output_fails():
    t, diff, _, _ = path_waves(200 * PS)
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t, diff, np.zeros_like(t), VDD, 105 * PS)


def test_garbled_trace_fails():
    t, diff, out, _ = path_waves(200 * PS)
    out[500] = np.nan
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t, diff, out, VDD, 105 * PS)
    with pytest.raises(lanemeas.MeasurementError):
        drift.path_delay(t[:-1], diff, out, VDD, 105 * PS)


def ring_wave(frequency, periods=4, first_late=30 * PS):
    """Square wave with 10 ps edges whose second rising edge comes late, as at a ring's start."""
    period = 1 / frequency
    t = np.arange(0, periods * period, 0.5 * PS)
    phase = (t / period) % 1.0
    wave = np.where(phase < 0.5, VDD, 0.0)
    wave[t < 0.1 * period] = 0.0
    wave[(t >= period) & (t < period + first_late)] = 0.0
    kernel = np.ones(20) / 20
    return t, np.convolve(wave, kernel, mode="same")


@pytest.mark.parametrize("frequency", [0.6e9, 0.9e9, 1.25e9, 5e9])
def test_ring_frequency_known_answer(frequency):
    t, wave = ring_wave(frequency)
    assert drift.ring_frequency(t, wave, VDD, after=1.2 / frequency) == pytest.approx(frequency, rel=1e-3)


def test_ring_frequency_catches_a_factor_of_two():
    t, wave = ring_wave(0.5e9, periods=6)
    found = drift.ring_frequency(t, wave, VDD, after=2.4e-9)
    assert found == pytest.approx(0.5e9, rel=1e-3)
    assert abs(found / 1e9 - 1) > 0.4


def test_one_whole_period_is_enough():
    t, wave = ring_wave(1e9, periods=3)
    assert drift.ring_frequency(t, wave, VDD, after=1.2e-9) == pytest.approx(1e9, rel=1e-3)


def test_ring_frequency_needs_a_whole_period():
    t, wave = ring_wave(1e9, periods=2)
    with pytest.raises(lanemeas.MeasurementError):
        drift.ring_frequency(t, wave, VDD, after=1.2e-9)


def test_unsteady_ring_fails():
    t, wave = ring_wave(1e9, periods=4)
    with pytest.raises(lanemeas.MeasurementError):
        drift.ring_frequency(t, wave, VDD, after=0.0)


def test_stopped_ring_fails():
    t = np.linspace(0, 2e-9, 400)
    with pytest.raises(lanemeas.MeasurementError):
        drift.ring_frequency(t, np.full_like(t, VDD), VDD)


def test_interpolation_is_exact_at_measured_codes_and_on_a_parabola():
    paths = {code: 200e-12 + 0.6e-12 * code + 1e-15 * code ** 2 for code in (0, 64, 127)}
    assert drift.interpolate(paths, 64) == paths[64]
    for code in (5, 50, 82, 120):
        assert drift.interpolate(paths, code) == pytest.approx(200e-12 + 0.6e-12 * code + 1e-15 * code ** 2)


@pytest.mark.parametrize("paths, code", [
    ({0: 1.0, 64: 2.0, 127: 3.0}, 128),
    ({0: 1.0, 64: 2.0, 127: 3.0}, -1),
    ({0: 1.0, 127: 3.0}, 64),
])
def test_interpolation_outside_or_short_fails(paths, code):
    with pytest.raises(benchkit.BenchError):
        drift.interpolate(paths, code)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert drift.worst({"a": 3.0, "b": -5.0}) == ("b", -5.0)
    assert drift.worst({"b": -5.0, "a": 3.0}) == ("b", -5.0)
    assert drift.worst({"a": 5.5, "b": -5.0}) == ("a", 5.5)
    assert drift.worst({"b": -5.0, "a": 5.5}) == ("a", 5.5)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": float("nan")}, {"a": None}])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(benchkit.BenchError):
        drift.worst(values)


def source_points(side):
    points = drift.lobe_source(side).split()
    times = [float(text) for text in points[0::2]]
    values = [float(text.strip("{}").replace("vdd/2+", "")) for text in points[1::2]]
    return times, values


def test_lobe_source_times_the_second_lobe_with_its_sign():
    times, values = source_points(+1)
    assert times == sorted(times)
    timed = drift.TIMED_SIGN * drift.LOBE_MV / 2e3
    assert values[times.index(drift.TIMED_START + drift.LOBE_RISE)] == pytest.approx(timed)
    assert values[times.index(drift.LOBE_START + drift.LOBE_RISE)] == pytest.approx(-timed)
    assert source_points(-1) == (times, [-value for value in values])


def test_supply_header_keeps_devices_and_temperature():
    text = "* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n"
    moved = drift.supply_header(text, 0.735)
    assert ".param vdd=0.735\n" in moved and ".temp 125" in moved and "res_scale=1.2" in moved
    assert "0.665" not in moved
    with pytest.raises(benchkit.BenchError):
        drift.supply_header(text.replace(".param vdd=0.665\n", ""), 0.735)
    with pytest.raises(benchkit.BenchError):
        drift.supply_header(text + ".param vdd=0.7\n", 0.735)
