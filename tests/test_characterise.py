import numpy as np
import pytest

import benchkit
import characterise
import delay
import lanemeas

PS = 1e-12
UI = 100e-12


def params_example():
    params = {}
    for name, count in characterise.FIXED_COUNTS.items():
        params[name] = np.arange(count, dtype=float) + 1.5 if count > 1 else 1.5
    for name in characterise.TABLES:
        params[name] = np.linspace(-1.0, 1.0, 7)
    return params


# params file

def test_params_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    params = params_example()
    params["k_long"] = 0.0385744
    characterise.write_params(path, params, "ss", ["one note"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and "ss" in lines[0] and "generated" in lines[0]
    back = characterise.read_params(path)
    assert back["k_long"] == pytest.approx(0.0385744)
    assert back["trim_mv"].size == 63 and back["trim_mv"][62] == pytest.approx(63.5)
    assert back["frontend_mv_per_mv"].size == 7 and back["frontend_mv_per_mv"][0] == pytest.approx(-1.0)
    assert set(back) == set(characterise.ORDER)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(benchkit.BenchError):
        characterise.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("k_long 1 1.5", "k_long 1 one"),
    lambda text: text.replace("k_long 1 1.5", "k_long 2 1.5"),
    lambda text: text.replace("trim_mv 63 ", "trim_mv 62 ").replace(" 63.5\n", "\n"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ring_mhz ")) + "\n",
    lambda text: text + "ring_mhz 1 1.5\n",
    lambda text: text.replace("vdd_v 1", "vdd_v"),
    lambda text: text.split("\n", 1)[1],
])
def test_read_params_refuses_a_bad_file(tmp_path, edit):
    path = tmp_path / "model_params.txt"
    characterise.write_params(path, params_example())
    path.write_text(edit(path.read_text()))
    with pytest.raises(benchkit.BenchError):
        characterise.read_params(path)


def test_write_params_refuses_a_wrong_count(tmp_path):
    params = params_example()
    params["delay_ps"] = np.zeros(127)
    with pytest.raises(benchkit.BenchError):
        characterise.write_params(tmp_path / "p.txt", params)


def test_scale_wires():
    text = "* deck\n.param wire_scale=1\n.param cwire={0.15f*cap_scale*wire_scale}\n"
    assert ".param wire_scale=2\n" in characterise.scale_wires(text, 2)
    with pytest.raises(benchkit.BenchError):
        characterise.scale_wires("* deck\n", 2)
    with pytest.raises(benchkit.BenchError):
        characterise.scale_wires(text + text, 2)


# driver current

def pulses(t, centres, signs, height=9.0, sigma=10 * PS):
    return sum(sign * height * np.exp(-0.5 * ((t - centre) / sigma) ** 2) for centre, sign in zip(centres, signs))


def test_slot_pulse_keeps_one_bit():
    t = np.arange(0, 1000e-12, 0.5e-12)
    start = 300e-12
    current = pulses(t, [start + 45e-12, start + 145e-12, start + 245e-12, start + 345e-12], [-1, +1, -1, +1])
    table, centre = characterise.slot_pulse(t, current, start, +1)
    assert centre == pytest.approx(145e-12, abs=0.3e-12)
    assert table.max() == pytest.approx(9.0, rel=0.01)
    assert table.min() > -1e-6
    assert np.all(table[:95] == 0) and np.all(table[196:] == 0) and table[144] > 8
    negative, centre = characterise.slot_pulse(t, current, start + 100e-12, -1)
    assert centre == pytest.approx(145e-12, abs=0.3e-12)
    assert negative.min() == pytest.approx(-9.0, rel=0.01)


def test_slot_pulse_skips_the_tail_two_slots_before():
    t = np.arange(0, 1200e-12, 0.5e-12)
    start = 400e-12
    # pulse centres 190 ps after their slot starts, as at ss; the slot two before has the same sign
    current = pulses(t, [start - 10e-12, start + 90e-12, start + 190e-12, start + 290e-12], [+1, -1, +1, -1],
                     height=9.0)
    current += pulses(t, [start - 10e-12], [+1], height=0.5)
    table, centre = characterise.slot_pulse(t, current, start, +1)
    assert centre == pytest.approx(190e-12, abs=0.3e-12)
    assert table[190] == pytest.approx(9.0, rel=0.01) and np.all(table[:139] == 0)


def test_slot_pulse_refuses_a_missing_or_overlapping_pulse():
    t = np.arange(0, 1000e-12, 0.5e-12)
    current = pulses(t, [445e-12], [-1])
    with pytest.raises(lanemeas.MeasurementError):
        characterise.slot_pulse(t, current, 300e-12, +1)
    wide = pulses(t, [445e-12, 520e-12], [+1, +1], sigma=30 * PS)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.slot_pulse(t, wide, 300e-12, +1)
    early = pulses(t, [330e-12], [+1])
    with pytest.raises(lanemeas.MeasurementError):
        characterise.slot_pulse(t, early, 300e-12, +1)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.slot_pulse(t[:100], current[:100], 300e-12, +1)


# front end

def test_impulse_response_of_a_delayed_difference():
    points = 256
    freq = np.arange(1, points // 2 + 1) / (points * PS)
    delay_samples = 12
    response = np.exp(-2j * np.pi * freq * delay_samples * PS) * (1 - np.exp(-2j * np.pi * freq * PS))
    h = characterise.impulse_response(freq, response, points=points, keep=64)
    expected = np.zeros(64)
    expected[12], expected[13] = 1.0, -1.0
    assert np.allclose(h, expected, atol=1e-9)


def test_impulse_response_refuses_another_grid():
    freq = np.arange(1, 129) / (256 * PS)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.impulse_response(freq * 2, np.ones(128), points=256, keep=64)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.impulse_response(freq, np.full(128, np.nan), points=256, keep=64)


def test_emf_and_convolution():
    current = np.concatenate([np.zeros(10), np.linspace(0, 10, 11), np.full(10, 10.0)])
    emf = characterise.emf_samples(current, 28e-12)
    assert emf[15] == pytest.approx(28e-12 * 1.0 / PS)
    assert emf[0] == 0
    h = np.zeros(8)
    h[3] = 2.0
    v = characterise.convolved(h, emf)
    assert v.size == emf.size and v[18] == pytest.approx(2 * emf[15])
    with pytest.raises(lanemeas.MeasurementError):
        characterise.emf_samples(current, 0)


def test_signed_peak_takes_the_larger_lobe_either_order():
    t = np.arange(100) * PS
    v = np.zeros(100)
    v[20], v[40] = -0.3, 0.2
    assert characterise.signed_peak(t, v) == (pytest.approx(-0.3), pytest.approx(20 * PS))
    v[20], v[40] = 0.2, -0.3
    assert characterise.signed_peak(t, v) == (pytest.approx(-0.3), pytest.approx(40 * PS))


def test_saturation_recovers_its_level():
    sat = 0.3
    assert characterise.saturation(0.6, sat * np.tanh(2.0)) == pytest.approx(sat, rel=1e-6)
    assert characterise.saturation(-0.6, -sat * np.tanh(2.0)) == pytest.approx(sat, rel=1e-6)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.saturation(0.6, 0.6)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.saturation(0.6, -0.4)


def test_low_corner_of_a_high_pass():
    freq = np.logspace(6, 11, 201)
    corner = 160e6
    gain = (freq / corner) / np.sqrt(1 + (freq / corner) ** 2)
    assert characterise.low_corner(freq, gain, 5e9) == pytest.approx(corner, rel=0.02)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.low_corner(freq[100:], gain[100:], 5e9)


# trim and delay tables

def trim_points(lsb=2.9e-3, bend=0.0, side=+1):
    found = {}
    for code in (-31, -24, -16, -8, -4, -1, 1, 4, 8, 16, 24, 31):
        found[code] = code * lsb + (bend if np.sign(code) == side and abs(code) == 16 else 0.0)
    found["+0"], found["-0"] = 0.1e-3, -0.1e-3
    return found


def test_trim_table_is_linear_between_measured_codes():
    table, worst = characterise.trim_table(trim_points())
    assert table.size == 63
    assert table[31] == pytest.approx(0.1e-3)
    assert table[62] == pytest.approx(31 * 2.9e-3)
    assert table[31 + 12] == pytest.approx(12 * 2.9e-3, rel=1e-6)
    assert table[31 - 2] == pytest.approx(-2 * 2.9e-3, rel=1e-6)
    assert 0 < worst < 0.1e-3


def test_trim_table_takes_each_half_from_its_own_zero():
    found = trim_points()
    found["+0"], found["-0"] = 0.7e-3, -0.7e-3
    table, worst = characterise.trim_table(found)
    assert table[31] == pytest.approx(0.7e-3)
    assert table[30] == pytest.approx(-2.9e-3)
    assert table[33] == pytest.approx(2.9e-3 + (4 * 2.9e-3 - 2.9e-3) / 3)
    assert worst > 0


def test_trim_table_follows_a_gentle_bend():
    found = {code: value + 0.3e-3 * np.sign(code) * (abs(code) / 31) ** 2 if code != "+0" and code != "-0" else value
             for code, value in trim_points().items()}
    table, worst = characterise.trim_table(found)
    assert worst < 0.5e-3
    assert table[31 + 16] == pytest.approx(found[16])


@pytest.mark.parametrize("side", [+1, -1])
def test_trim_table_refuses_a_bend_on_either_side(side):
    with pytest.raises(lanemeas.MeasurementError):
        characterise.trim_table(trim_points(bend=side * 3.0e-3, side=side))


def test_trim_table_refuses_missing_ends_or_a_fall():
    found = trim_points()
    del found[-31]
    with pytest.raises(lanemeas.MeasurementError):
        characterise.trim_table(found)
    found = trim_points()
    del found["-0"]
    with pytest.raises(lanemeas.MeasurementError):
        characterise.trim_table(found)
    found = trim_points()
    found[8], found[16] = found[16], found[8]
    with pytest.raises(lanemeas.MeasurementError):
        characterise.trim_table(found)


def test_interpolated_delays():
    measured = {code: 50e-12 + code * 1e-12 for code in range(0, 128, 8)}
    measured[127] = 177e-12
    table = characterise.interpolated_delays(measured)
    assert table.size == 128 and table[12] == pytest.approx(62e-12) and table[127] == pytest.approx(177e-12)
    del measured[127]
    with pytest.raises(lanemeas.MeasurementError):
        characterise.interpolated_delays(measured)


def test_skew_table_takes_the_offset_at_the_slot_code():
    slots = characterise.delay_schedule()
    roles = [slot["role"] for slot in slots if slot["role"] is not None]
    even = [40e-12 + code * 1e-12 for code, _ in roles]
    # odd clock 3 ps late at code 0 and 5 ps at 127, and 1.5 ps a skew step
    odd = [e + (3e-12 + 2e-12 * code / 127) + 1.5e-12 * skew for e, (code, skew) in zip(even, roles)]
    delays, skew, offsets = characterise.skew_table(slots, even, odd)
    assert sorted(delays) == list(range(0, 128, 8)) + [127]
    assert skew == pytest.approx(1.5e-12 * np.arange(-8, 8), abs=1e-16)
    assert offsets[127] == pytest.approx(5e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.skew_table(slots, even[:-1], odd[:-1])


def test_schedule_covers_every_skew_once():
    roles = [slot["role"] for slot in characterise.delay_schedule() if slot["role"] is not None]
    assert sorted(skew for _, skew in roles if skew) == [s for s in delay.SKEW_VALUES if s]
    assert {code for code, _ in roles} == set(range(0, 128, 8)) | {127}


# limiter and clock

def ramp_run(threshold, lag, slope, direction, vdd=0.7):
    t = np.arange(0, 400e-12, 0.25e-12)
    diff = direction * slope * np.clip(t - 100e-12, 0, None)
    switch = 100e-12 + threshold / slope + lag
    return t, diff, vdd / (1 + np.exp(-direction * (t - switch) / 2e-12))


@pytest.mark.parametrize("direction", [+1, -1])
def test_ramps_extrapolate_to_the_threshold(direction):
    found = []
    slopes = (2e8, 4e8)
    for slope in slopes:
        t, diff, out = ramp_run(0.011, 40e-12, slope, direction)
        level, _ = characterise.ramp_threshold(t, diff, out, 0.7, direction, 100e-12)
        found.append(level)
    level, lag = characterise.zero_slope(found, [direction * s for s in slopes])
    assert level == pytest.approx(direction * 0.011, abs=0.2e-3)
    assert lag == pytest.approx(40e-12, rel=0.05)


def test_ramps_refuse_a_wrong_order():
    with pytest.raises(lanemeas.MeasurementError):
        characterise.zero_slope([0.03, 0.02], [2e8, 4e8])
    t, diff, out = ramp_run(0.011, 40e-12, 2e8, +1)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.ramp_threshold(t, diff, out, 0.7, -1, 100e-12)


def clock_wave(rise, fall, period=200e-12, count=6, vdd=0.7):
    t = np.arange(0, count * period, 0.25e-12)
    phase = (t - rise) % period
    high = phase < (fall - rise)
    return t, np.where(high, vdd, 0.0)


def test_slot_edges_give_rise_and_fall():
    t, v = clock_wave(110e-12, 212e-12)
    rising, falling = characterise.slot_edges(t, v, 0.7, 300e-12, 2)
    assert rising[0] % 200e-12 == pytest.approx(110e-12, abs=0.3e-12)
    assert np.mean(falling - rising) == pytest.approx(102e-12, abs=0.5e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.slot_edges(t, v, 0.7, 1100e-12, 2)


def test_threshold_crossing():
    t = np.arange(0, 200e-12, 1e-12)
    diff = -1e8 * t
    assert characterise.threshold_crossing(t, diff, -0.01, -1, 0, 200e-12) == pytest.approx(100e-12, abs=1e-13)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.threshold_crossing(t, diff, -0.01, +1, 0, 200e-12)


def test_single_pole_settles_with_its_time_constant():
    dt = 0.1e-12
    step = np.ones(2000)
    step[0] = 0.0
    out = characterise.single_pole(step, dt, 20e-12)
    assert out[200] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert out[-1] == pytest.approx(1.0, abs=1e-3)
    assert np.array_equal(characterise.single_pole(step, dt, 0.0), step)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.single_pole(np.array([0.0, np.nan]), dt, 20e-12)


@pytest.mark.parametrize("direction", [+1, -1])
def test_pole_for_peak_finds_the_constant_of_a_known_pulse(direction):
    dt = 0.1e-12
    # A 20 ps rectangle of 2 through two 10 ps poles: at its end the first pole holds a = 1 - e^-2
    # and the second b = 1 - 3 e^-2 of it, and the second peaks s = 10 ps (1 - b / a) later at
    # a e^(-s / 10 ps).
    pulse = np.zeros(3000)
    pulse[100:300] = 2.0 * direction
    first, second = 1 - np.exp(-2.0), 1 - 3 * np.exp(-2.0)
    level = direction * 2 * first * np.exp(-(1 - second / first))
    assert characterise.pole_for_peak(pulse, dt, level, direction) == pytest.approx(10e-12, rel=0.01)
    # a threshold the raw pulse never reaches has no constant
    with pytest.raises(lanemeas.MeasurementError):
        characterise.pole_for_peak(pulse, dt, direction * 2.5, direction)


def test_held_response_is_the_difference_per_sample():
    t = np.arange(0, 1200e-12, 1e-12)
    without = 0.01 * np.sin(t / 50e-12)
    response = np.where(t >= 100e-12, np.exp(-(t - 100e-12) / 30e-12), 0.0) * 0.002
    h = characterise.held_response(t, without, without + response, 4.0, 100e-12, length=500)
    assert h[0] == pytest.approx(0.5, rel=1e-6)
    assert h[30] == pytest.approx(0.5 * np.exp(-1), rel=1e-3)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.held_response(t, without, without + response, 4.0, 100e-12, length=1200)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.held_response(t, without, without[:10], 4.0, 100e-12, length=500)


def clock_lane_run(delay_up, delay_down, path, thresholds=(0.016, -0.018), vdd=0.7):
    """A triangle input of 200 ps period, the limiter edges after its threshold crossings and the far end later."""
    t = np.arange(0, 1400e-12, 0.25e-12)
    phase = (t % 200e-12) / 200e-12
    limiter_in = 0.1 * (1 - 4 * np.abs(phase - 0.5))
    up = 200e-12 * (thresholds[0] / 0.1 + 1) / 4 + np.arange(7) * 200e-12 + delay_up
    down = 100e-12 + 200e-12 * (1 - thresholds[1] / 0.1) / 4 + np.arange(7) * 200e-12 + delay_down
    limiter_out = np.zeros_like(t)
    for rise, fall in zip(up, down):
        limiter_out[(t >= rise) & (t < fall)] = vdd
    far_end = np.interp(t - path, t, limiter_out, left=0.0)
    return t, limiter_in, limiter_out, far_end, {+1: thresholds[0], -1: thresholds[1]}


def test_clock_timing_takes_each_edge_from_its_own_threshold():
    t, limiter_in, limiter_out, far_end, thresholds = clock_lane_run(26e-12, 30e-12, 17.5e-12)
    delay, path = characterise.clock_timing(t, limiter_in, limiter_out, far_end, 0.7, thresholds, settle=300e-12)
    assert delay == pytest.approx(28e-12, abs=0.3e-12)
    assert path == pytest.approx(17.5e-12, abs=0.3e-12)
    # the other order of the two delays gives the same mean
    t, limiter_in, limiter_out, far_end, thresholds = clock_lane_run(30e-12, 26e-12, 17.5e-12)
    delay, _ = characterise.clock_timing(t, limiter_in, limiter_out, far_end, 0.7, thresholds, settle=300e-12)
    assert delay == pytest.approx(28e-12, abs=0.3e-12)


def test_clock_timing_counts_the_pole_from_its_crossing():
    t, limiter_in, limiter_out, far_end, thresholds = clock_lane_run(26e-12, 30e-12, 17.5e-12)
    # through two poles the input crosses later by about both constants on a slow ramp, so less is left
    delay, path = characterise.clock_timing(t, limiter_in, limiter_out, far_end, 0.7, thresholds, tau=5e-12,
                                            settle=300e-12)
    assert delay == pytest.approx(18e-12, abs=0.5e-12)
    assert path == pytest.approx(17.5e-12, abs=0.3e-12)


def test_clock_timing_refuses_a_dead_limiter_or_far_end():
    t, limiter_in, limiter_out, far_end, thresholds = clock_lane_run(26e-12, 30e-12, 17.5e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clock_timing(t, limiter_in, np.zeros_like(t), far_end, 0.7, thresholds, settle=300e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clock_timing(t, limiter_in, limiter_out, np.zeros_like(t), 0.7, thresholds, settle=300e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clock_timing(t, np.zeros_like(t), limiter_out, far_end, 0.7, thresholds, settle=300e-12)


def test_clock_arrivals_give_each_edge_its_own_slot():
    start = characterise.slot_start
    rising = start(np.arange(0, 20, 2)) + 208e-12
    falling = start(np.arange(1, 20, 2)) + 211e-12
    arrival, duty = characterise.clock_arrivals(rising, falling, (145e-12, 148e-12))
    assert arrival == pytest.approx([208e-12, 211e-12], abs=1e-15)
    assert duty == pytest.approx(3e-12, abs=1e-15)
    # an edge 100 ps later than a one's pulse centre belongs to that one, not to the one before
    arrival, _ = characterise.clock_arrivals(rising - 100e-12, falling - 100e-12, (145e-12, 148e-12))
    assert arrival == pytest.approx([108e-12 + 200e-12, 111e-12 + 200e-12], abs=1e-15)


def test_clock_arrivals_refuse_too_few_or_wandering_edges():
    start = characterise.slot_start
    rising = start(np.arange(0, 20, 2)) + 208e-12
    falling = start(np.arange(1, 20, 2)) + 211e-12
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clock_arrivals(rising[:3], falling[:3], (145e-12, 148e-12))
    wobbly = rising + np.where(np.arange(rising.size) % 2, 15e-12, 0)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clock_arrivals(wobbly, falling, (145e-12, 148e-12))


def test_stream_current_places_each_bit_at_its_slot():
    params = params_example()
    one = np.zeros(300)
    one[150] = 2.0
    params["driver_long_one_ma"] = one
    params["driver_long_zero_ma"] = -one
    current = characterise.stream_current(params, "long", [1, 0, 1], 600)
    assert current[150] == 2.0 and current[250] == -2.0 and current[350] == 2.0
    assert np.count_nonzero(current) == 3


def test_model_slicer_is_the_emf_through_the_front_end():
    params = params_example()
    one = np.zeros(300)
    one[150:] = 1.0
    params["driver_long_one_ma"] = one
    params["driver_long_zero_ma"] = np.zeros(300)
    params["k_long"], params["coil_l_nh"] = 0.05, 0.8
    response = np.zeros(64)
    response[10] = -2.0
    params["frontend_mv_per_mv"] = response
    v = characterise.model_slicer(params, "long", [1], 400)
    emf = 0.05 * 0.8e-9 * 1.0 / (2 * PS)
    assert v[159] == pytest.approx(-2 * emf) and v[160] == pytest.approx(-2 * emf)
    assert v[158] == 0 and v[161] == 0


def test_scaled_context_sets_the_wire_scale_of_every_deck():
    class Recorder:
        vdd = 0.7

        def __init__(self):
            self.texts = []

        def run_deck(self, name, text, folder=None):
            self.texts.append(text)
            return {}

    inner = Recorder()
    ctx = characterise.ScaledContext(inner, 2)
    ctx.run_deck("deck", "* deck\n.param wire_scale=1\n")
    assert inner.texts == ["* deck\n.param wire_scale=2\n"]
    assert ctx.vdd == 0.7
    with pytest.raises(benchkit.BenchError):
        ctx.run_deck("deck", "* deck without wires\n")


def test_coarser_step_keeps_ff_at_its_own():
    text = "* deck\n.tran 2.5p 6.5e-10\n"
    assert ".tran 3p 6.5e-10" in characterise.coarser_step(text, "2.5p", {"process": "ss"})
    assert characterise.coarser_step(text, "2.5p", {"process": "ff"}) == text
    with pytest.raises(benchkit.BenchError):
        characterise.coarser_step("* deck\n.tran 2p 1n\n", "2.5p", {"process": "tt"})
