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


def test_parity_delays_follow_each_parity_on_its_own():
    # light odd loads of 0.6 ps and heavy even loads of 1.4 ps, a little heavier up the line
    truth = np.concatenate([[0.0], np.cumsum([(0.6 if code % 2 else 1.4) * (1 + code / 1270) for code in range(1, 128)])])
    measured = {code: 50e-12 + truth[code] * 1e-12 for code in characterise.DELAY_CODES}
    table = characterise.parity_delays(measured)
    assert table.size == 128
    assert np.abs(table - (50e-12 + truth * 1e-12)).max() < 0.03e-12
    # across eight codes without the parities the odd codes would miss by about 0.4 ps
    every_eighth = {code: 50e-12 + truth[code] * 1e-12 for code in range(0, 128, 8)}
    assert abs(np.interp(67, list(every_eighth), list(every_eighth.values())) - table[67]) > 0.3e-12
    # a straight line between the same codes would bow by about 0.1 ps in the middle of a gap
    assert abs(np.interp(79, [65, 97], [measured[65], measured[97]]) - table[79]) > 0.05e-12


def test_parity_delays_refuse_a_missing_end_or_a_fall():
    measured = {code: 50e-12 + code * 1e-12 for code in characterise.DELAY_CODES}
    for missing in (0, 1, 126, 127):
        short = dict(measured)
        del short[missing]
        with pytest.raises(lanemeas.MeasurementError):
            characterise.parity_delays(short)
    fallen = dict(measured)
    fallen[33], fallen[65] = fallen[65], fallen[33]
    with pytest.raises(lanemeas.MeasurementError):
        characterise.parity_delays(fallen)
    crossed = dict(measured)
    crossed.update({code: value + 3e-12 for code, value in measured.items() if code % 2})
    with pytest.raises(lanemeas.MeasurementError):
        characterise.parity_delays(crossed)


def sweep_run(phase_late=0.28e-12, skew_step=1.5e-12):
    """Delays of every slot: 1 ps a code, the odd clock 3 ps later, one divider state in four late on the even clock."""
    slots = characterise.delay_schedule()
    even, odd = [], []
    for index, slot in enumerate(slots):
        base = 200e-12 + slot["code"] * 1e-12
        even.append(base + (phase_late if index % characterise.PHASES == 3 else 0.0))
        odd.append(base + 3e-12 + skew_step * slot["skew"])
    return slots, even, odd


def test_sweep_tables_take_the_divider_cycles_mean_and_each_skew_at_its_code():
    slots, even, odd = sweep_run()
    even_table, odd_table, skew, phases = characterise.sweep_tables(slots, even, odd)
    codes = np.arange(128)
    assert even_table == pytest.approx(200e-12 + codes * 1e-12 + 0.07e-12, abs=1e-16)
    assert odd_table == pytest.approx(203e-12 + codes * 1e-12, abs=1e-16)
    assert skew == pytest.approx(1.5e-12 * np.arange(-8, 8), abs=1e-16)
    # the odd clock at the skew slots' code gives every skew its zero
    slots, even, odd = sweep_run(skew_step=1.8e-12)
    odd = [value + (0.4e-12 if slot["code"] == delay.SKEW_CODE else 0.0) for slot, value in zip(slots, odd)]
    assert characterise.sweep_tables(slots, even, odd)[2] == pytest.approx(1.8e-12 * np.arange(-8, 8), abs=1e-16)
    assert phases == pytest.approx([-0.07e-12, -0.07e-12, -0.07e-12, 0.21e-12], abs=1e-16)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.sweep_tables(slots, even[:-1], odd[:-1])


def test_schedule_holds_a_divider_cycle_then_every_code_and_skew_once():
    slots = characterise.delay_schedule()
    roles = [slot["role"] for slot in slots if slot["role"] is not None]
    cycle = [index for index, slot in enumerate(slots) if slot["role"] and slot["role"][0] == "phase"]
    assert sorted(index % characterise.PHASES for index in cycle) == list(range(characterise.PHASES))
    assert {value for kind, value in roles if kind == "code"} | {0} == set(characterise.DELAY_CODES)
    assert sorted(value for kind, value in roles if kind == "skew") == sorted(characterise.SKEW_CODES)
    assert {-8, 7} <= set(characterise.SKEW_CODES)
    assert {0, 1, 126, 127} <= set(characterise.DELAY_CODES)
    # every skew change flips one trim bit, and a changed code or skew is never measured at skew 0 right after a skew
    for before, after in zip(slots, slots[1:]):
        # every code and skew is measured only in its second slot, after a slot with the same loads and trim
        if after["role"] and after["role"][0] in ("code", "skew"):
            assert (before["code"], before["skew"], before["role"]) == (after["code"], after["skew"], None)
    assert all(slot["skew"] == 0 for slot in slots if slot["role"] and slot["role"][0] != "skew")
    skews = [slot for slot in slots if slot["role"] and slot["role"][0] == "skew"]
    assert {slot["code"] for slot in skews} == {delay.SKEW_CODE}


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
    timing = characterise.clock_timing(t, limiter_in, limiter_out, far_end, 0.7, thresholds, settle=300e-12)
    assert timing[+1] == pytest.approx((26e-12, 17.5e-12), abs=0.3e-12)
    assert timing[-1] == pytest.approx((30e-12, 17.5e-12), abs=0.3e-12)
    # the other order of the two delays
    t, limiter_in, limiter_out, far_end, thresholds = clock_lane_run(30e-12, 26e-12, 17.5e-12)
    timing = characterise.clock_timing(t, limiter_in, limiter_out, far_end, 0.7, thresholds, settle=300e-12)
    assert timing[+1][0] == pytest.approx(30e-12, abs=0.3e-12)
    assert timing[-1][0] == pytest.approx(26e-12, abs=0.3e-12)


def test_clock_timing_counts_the_pole_from_its_crossing():
    t, limiter_in, limiter_out, far_end, thresholds = clock_lane_run(26e-12, 30e-12, 17.5e-12)
    # through two poles the input crosses later by about both constants on a slow ramp, so less is left
    timing = characterise.clock_timing(t, limiter_in, limiter_out, far_end, 0.7, thresholds, tau=5e-12,
                                       settle=300e-12)
    assert timing[+1][0] == pytest.approx(16e-12, abs=0.5e-12)
    assert timing[-1][0] == pytest.approx(20e-12, abs=0.5e-12)
    assert timing[+1][1] == pytest.approx(17.5e-12, abs=0.3e-12)



def line_run(even, odd, start=610e-12, periods=4, vdd=0.7):
    """A far-end clock rising at start every period, and a lane's ck and ckb rising even after each of its
    falls and odd after each of its rises."""
    t = np.arange(0, start + (periods + 3) * 200e-12, 0.25e-12)
    rises = start + np.arange(-3, periods) * 200e-12
    falls = rises + 100e-12

    def square(up, down):
        corners = [(0.0, 0.0)]
        for edge, level in sorted([(edge, vdd) for edge in up] + [(edge, 0.0) for edge in down]):
            corners += [(edge - 5e-12, vdd - level), (edge + 5e-12, level)]
        times, values = zip(*corners)
        return np.interp(t, times, values)

    return t, square(rises, falls), square(falls + even, falls + even + 100e-12), square(rises + odd, rises + odd + 100e-12)


def test_line_delays_take_each_clock_from_its_own_input_edge():
    t, far, ck, ckb = line_run(262.3e-12, 265.1e-12)
    even, odd = characterise.line_delays(t, far, ck, ckb, 0.7, (262e-12, 266e-12), settle=600e-12)
    assert even == pytest.approx(262.3e-12, abs=0.05e-12)
    assert odd == pytest.approx(265.1e-12, abs=0.05e-12)
    # the other way round: the odd clock ahead of the even one
    t, far, ck, ckb = line_run(265.1e-12, 262.3e-12)
    even, odd = characterise.line_delays(t, far, ck, ckb, 0.7, (266e-12, 262e-12), settle=600e-12)
    assert (even, odd) == pytest.approx((265.1e-12, 262.3e-12), abs=0.05e-12)


def test_line_delays_refuse_a_dead_or_lost_clock():
    t, far, ck, ckb = line_run(262.3e-12, 265.1e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.line_delays(t, far, np.zeros_like(t), ckb, 0.7, (262e-12, 266e-12), settle=600e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.line_delays(t, far, ck, ckb, 0.7, (362e-12, 266e-12), settle=600e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.line_delays(t, far, ck, ckb, 0.7, (262e-12, 266e-12), settle=t[-1] - 100e-12)


def test_at_supply_is_linear_between_the_drift_supplies():
    def path(scale):
        taps = {"rise": scale * np.array([10e-12, 20e-12]), "fall": scale * np.array([11e-12, 22e-12])}
        nodes = {"rise": scale * np.array([1e-12, 2e-12]), "fall": scale * np.array([3e-12, 4e-12])}
        return {"paths": [scale * 300e-12, scale * 360e-12, scale * 420e-12], "ring": 900e6 / scale,
                "calibration": {0: (taps, nodes), 127: (taps, nodes)}}

    low, high = path(1.1), path(1.0)
    middle = characterise.at_supply(low, high, 0.70)
    assert middle["paths"] == pytest.approx([315e-12, 378e-12, 441e-12])
    assert middle["ring"] == pytest.approx(0.5 * (900e6 / 1.1 + 900e6))
    assert middle["calibration"][127][0]["fall"] == pytest.approx([11.55e-12, 23.1e-12])
    assert characterise.at_supply(low, high, 0.665)["paths"] == pytest.approx(low["paths"])
    assert characterise.at_supply(low, high, 0.735)["calibration"][0][1]["rise"] == pytest.approx([1e-12, 2e-12])
    with pytest.raises(benchkit.BenchError):
        characterise.at_supply(low, high, 0.75)


def test_tx_shifts_are_each_centre_against_its_polaritys_table():
    centres = {(1, phase): 115e-12 + phase * 1e-12 for phase in range(4)}
    centres.update({(0, phase): 116e-12 + phase * 0.5e-12 for phase in range(4)})
    shifts = characterise.tx_shifts(centres)
    assert shifts == pytest.approx([0.0, 1.0, 2.0, 3.0, -0.5, 0.0, 0.5, 1.0])
    missing = dict(centres)
    del missing[(0, 3)]
    with pytest.raises(lanemeas.MeasurementError):
        characterise.tx_shifts(missing)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.tx_shifts(centres | {(1, 2): float("nan")})
    with pytest.raises(lanemeas.MeasurementError):
        characterise.tx_shifts(centres | {(0, 2): 150e-12})


def test_tx_slots_put_a_pulse_of_the_other_sign_either_side_of_each_measured_one():
    assert set(characterise.TX_SLOTS) == {(bit, phase) for bit in (0, 1) for phase in range(4)}
    assert set(characterise.SHORT_SLOTS) == {(1, 0), (0, 1)}
    for bits, slots in characterise.TX_PATTERNS.values():
        for (bit, phase), slot in slots.items():
            assert slot % 4 == phase and slot >= 4
            assert bits[slot] == bit
            assert bits[slot - 1] == bits[slot + 1] == 1 - bit
            # both sides of the bridge fire before the first measured pulse
            assert {0, 1} <= set(bits[:slot - 1])
        assert len(bits) % 4 == 0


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


def test_stream_current_places_each_bit_at_its_slot_and_phase():
    params = params_example()
    one = np.zeros(300)
    one[150] = 2.0
    params["driver_long_one_ma"] = one
    params["driver_long_zero_ma"] = -one
    params["tx_shift_long_ps"] = np.zeros(8)
    current = characterise.stream_current(params, "long", [1, 0, 1], 600)
    assert current[150] == 2.0 and current[250] == -2.0 and current[350] == 2.0
    assert np.count_nonzero(current) == 3
    # a one on ph2 two ps late, a zero on ph1 half a ps early
    params["tx_shift_long_ps"] = np.array([0.0, 0.0, 2.0, 0.0, 0.0, -0.5, 0.0, 0.0])
    current = characterise.stream_current(params, "long", [1, 0, 1], 600)
    assert current[150] == 2.0 and current[352] == 2.0 and current[350] == 0.0
    assert current[249] == pytest.approx(-1.0) and current[250] == pytest.approx(-1.0)


def test_model_slicer_is_the_emf_through_the_front_end():
    params = params_example()
    one = np.zeros(300)
    one[150:] = 1.0
    params["driver_long_one_ma"] = one
    params["driver_long_zero_ma"] = np.zeros(300)
    params["k_long"], params["coil_l_nh"] = 0.05, 0.8
    params["tx_shift_long_ps"] = np.zeros(8)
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


def clock_params():
    """A clock lane whose one is a 40 ps current pulse and whose front end passes the EMF as it is."""
    params = params_example()
    one = np.zeros(300)
    one[120:160] = 8.0
    params["driver_long_one_ma"], params["driver_long_zero_ma"] = one, -one
    params["tx_shift_long_ps"] = np.zeros(8)
    params["k_long"], params["coil_l_nh"] = 0.04, 0.7
    response = np.zeros(64)
    response[0] = -1.0
    params["clock_frontend_mv_per_mv"] = response
    params["limiter_tau_long_ps"], params["preamp_sat_mv"] = 1e-3, 1e6
    params["limiter_offset_long_mv"], params["limiter_hyst_long_mv"] = 0.0, 20.0
    return params


def test_model_clock_crossings_switch_on_each_trailing_lobe():
    # a one's current falls at 160 ps, where -M dI/dt (28 pH at 4 mA a ps on the centred samples 159 and
    # 160, 112 mV) rises through the upper threshold of 20 mV from sample 158
    params = clock_params()
    rise, fall = characterise.model_clock_crossings(params, (140e-12, 140e-12))
    assert rise == pytest.approx((158 + 20 / 112) * 1e-12, abs=0.05e-12)
    assert fall == pytest.approx((158 + 20 / 112) * 1e-12, abs=0.05e-12)
    # the zeros on ph1 and ph3 two picoseconds late move only the falling decisions
    params["tx_shift_long_ps"] = np.array([0, 0, 0, 0, 0, 2.0, 0, 2.0])
    rise, fall = characterise.model_clock_crossings(params, (140e-12, 140e-12))
    assert rise == pytest.approx((158 + 20 / 112) * 1e-12, abs=0.05e-12)
    assert fall == pytest.approx((160 + 20 / 112) * 1e-12, abs=0.05e-12)


def test_model_clock_crossings_need_a_switching_limiter():
    params = clock_params()
    params["limiter_hyst_long_mv"] = 1e6
    with pytest.raises(lanemeas.MeasurementError):
        characterise.model_clock_crossings(params, (140e-12, 140e-12))


def test_clock_paths_take_the_rest_of_each_arrival():
    timing = {+1: (10e-12, 18e-12), -1: (8e-12, 17e-12)}
    delay, paths = characterise.clock_paths(timing, [210e-12, 212e-12], [182e-12, 186e-12])
    assert delay == pytest.approx(9e-12)
    assert paths == pytest.approx([19e-12, 17e-12])
    delay, paths = characterise.clock_paths({+1: timing[-1], -1: timing[+1]}, [212e-12, 210e-12], [186e-12, 182e-12])
    assert paths == pytest.approx([17e-12, 19e-12])
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clock_paths(timing, [210e-12, 212e-12], [172e-12, 186e-12])


def doublet(t, centre):
    """A one at the slicer: a negative leading lobe, the positive trailing lobe at centre and the ring after it."""
    def lobe(height, at):
        return height * np.exp(-0.5 * ((t - at) / 8e-12) ** 2)

    return lobe(0.1, centre) + lobe(-0.08, centre - 28e-12) + lobe(-0.03, centre + 28e-12)


@pytest.mark.parametrize("shift", [0.6e-12, -0.4e-12])
def test_clocked_delay_is_the_lobes_shift_either_way(shift):
    t = np.arange(0, 400e-12, 1e-12)
    held, clocked = doublet(t, 200e-12), doublet(t, 200e-12 + shift)
    assert characterise.clocked_delay(t, held, clocked) == pytest.approx(shift, abs=0.02e-12)


def test_clocked_delay_refuses_a_lost_lobe_or_a_large_shift():
    t = np.arange(0, 400e-12, 1e-12)
    held = doublet(t, 200e-12)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clocked_delay(t, held, -np.abs(held))
    with pytest.raises(lanemeas.MeasurementError):
        characterise.clocked_delay(t, held, doublet(t, 205e-12))


def test_delayed_moves_a_response_later_by_a_fraction_of_a_sample():
    response = np.zeros(20)
    response[5] = 1.0
    moved = characterise.delayed(response, 0.25e-12)
    assert moved[5] == pytest.approx(0.75) and moved[6] == pytest.approx(0.25) and moved.sum() == pytest.approx(1.0)
    assert characterise.delayed(response, -1e-12)[4] == pytest.approx(1.0)


def test_skew_table_follows_a_bending_trim_through_its_measured_codes():
    # a trim whose step falls from 2.1 to 1.7 ps across its range, as the pmos half's does at ss
    truth = np.concatenate([[0.0], np.cumsum(2.1e-12 - 0.4e-12 * np.arange(15) / 14)])
    truth -= truth[8]
    measured = {code: truth[code + 8] for code in characterise.SKEW_CODES + [0]}
    table = characterise.skew_table(measured)
    assert table == pytest.approx(truth, abs=0.01e-12)
    assert table[8] == 0.0


def test_skew_table_refuses_missing_ends_or_a_fall():
    measured = {-8: -15e-12, -4: -7e-12, 0: 0.0, 4: 7e-12, 7: 12e-12}
    for missing in (-8, 0, 7):
        short = dict(measured)
        del short[missing]
        with pytest.raises(lanemeas.MeasurementError):
            characterise.skew_table(short)
    with pytest.raises(lanemeas.MeasurementError):
        characterise.skew_table(measured | {4: -1e-12})
    with pytest.raises(lanemeas.MeasurementError):
        characterise.skew_table(measured | {0: 1e-12})

