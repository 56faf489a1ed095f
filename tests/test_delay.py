import numpy as np
import pytest

import benchkit
import delay
import delaymeas
import lanemeas

VDD = 0.7
STEP = 0.05e-12


def clock(t, period, edge, first):
    """Square wave with linear edges whose mid-supply crossings rise at first + n * period."""
    phase = np.mod(t - first + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * np.where(phase < period / 2, rising, 1 - falling)


def delayed(t, wave, shift, invert=False):
    out = np.interp(t - shift, t, wave, left=wave[0])
    return VDD - out if invert else out


def crossings(t, v):
    return lanemeas.crossings(t, v, VDD / 2, +1), lanemeas.crossings(t, v, VDD / 2, -1)


# one edge along a path
def test_follow_returns_known_delays_of_a_synthetic_chain():
    t = np.arange(0, 1e-9, STEP)
    source = clock(t, 200e-12, 15e-12, 100e-12)
    first = delayed(t, source, 12e-12, invert=True)
    second = delayed(t, first, 30e-12, invert=True)
    up, down = crossings(t, source)
    hops = [crossings(t, first)[1], crossings(t, second)[0]]
    times = delaymeas.follow(up[1], hops, 90e-12)
    assert (times - up[1]) * 1e12 == pytest.approx([12, 42], abs=0.01)


def test_first_either_reports_the_direction_of_an_inverted_output():
    t = np.arange(0, 1e-9, STEP)
    source = clock(t, 200e-12, 15e-12, 100e-12)
    inverted = delayed(t, source, 25e-12, invert=True)
    up, _ = crossings(t, source)
    time, direction = delaymeas.first_either(up[1], *crossings(t, inverted), 90e-12)
    assert direction == -1
    assert (time - up[1]) * 1e12 == pytest.approx(25, abs=0.01)


def test_follow_fails_on_a_missing_edge():
    hops = [np.array([110e-12, 310e-12]), np.array([130e-12])]
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.follow(300e-12, hops, 90e-12)


def test_follow_fails_when_the_next_crossing_is_a_period_late():
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.follow(100e-12, [np.array([300e-12])], 90e-12)


def test_first_either_fails_without_crossings():
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.first_either(0.0, np.array([]), np.array([]), 90e-12)


def test_edge_count_catches_a_glitch():
    followed = np.array([1e-10, 2e-10, 3e-10])
    delaymeas.check_edge_count(followed, followed, 0.5e-10, 3.5e-10, "x1")
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.check_edge_count(followed, np.array([1e-10, 1.5e-10, 2e-10, 3e-10]), 0.5e-10, 3.5e-10, "x1")


# delay and skew figures
def test_sweep_figures_take_steps_in_picoseconds():
    even = np.arange(128) * 1.0e-12 + 200e-12
    odd = np.arange(128) * 0.9e-12 + 210e-12
    figures, _ = delaymeas.sweep_figures({"even": even, "odd": odd})
    assert figures["step_max_ps"] == pytest.approx(1.0)
    assert figures["step_min_ps"] == pytest.approx(0.9)
    assert figures["range_ps"] == pytest.approx(127 * 0.9)


@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_sweep_figures_pick_the_worst_curve_in_either_order(order):
    good = np.arange(128) * 1e-12
    bad = good.copy()
    bad[40:] -= 0.5e-12
    bad[90:] += 3.0e-12
    curves = {"even": good, "odd": bad} if order == "even_first" else {"odd": bad, "even": good}
    figures, worst = delaymeas.sweep_figures(curves)
    assert figures["step_min_ps"] == pytest.approx(0.5)
    assert figures["step_max_ps"] == pytest.approx(4.0)
    assert worst["min"] == ("odd", 39)
    assert worst["max"] == ("odd", 89)


def test_a_negative_step_is_reported_negative():
    curve = np.arange(128) * 1e-12
    curve[10] = curve[9] - 0.2e-12
    figures, _ = delaymeas.sweep_figures({"even": curve, "odd": np.arange(128) * 1e-12})
    assert figures["step_min_ps"] == pytest.approx(-0.2)


@pytest.mark.parametrize("curve", [np.array([1e-12]), np.array([1e-12, np.nan, 3e-12]), np.zeros((2, 2))])
def test_garbled_delay_curves_fail(curve):
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.steps(curve)


def test_curves_of_different_length_fail():
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.sweep_figures({"even": np.arange(128) * 1e-12, "odd": np.arange(127) * 1e-12})


def test_skew_figures_of_a_linear_trim():
    values = list(range(-8, 8))
    delays = 300e-12 + np.array(values) * 1.8e-12
    figures = delaymeas.skew_figures(values, delays)
    assert figures["skew_range_ps"] == pytest.approx(7 * 1.8)
    assert figures["skew_low_ps"] == pytest.approx(-8 * 1.8)
    assert figures["skew_step_max_ps"] == pytest.approx(1.8)
    assert figures["skew_step_min_ps"] == pytest.approx(1.8)


def test_skew_range_is_the_smaller_side():
    values = list(range(-8, 8))
    delays = 300e-12 + np.array(values) * 1.0e-12
    delays[:8] -= 5e-12
    figures = delaymeas.skew_figures(values, delays)
    assert figures["skew_range_ps"] == pytest.approx(7.0)
    assert figures["skew_step_max_ps"] == pytest.approx(6.0)


@pytest.mark.parametrize("values, delays", [
    (list(range(-8, 8)), np.full(15, 1e-12)),
    (list(range(0, 16)), np.full(16, 1e-12)),
    (list(range(-8, 8)), np.r_[np.full(15, 1e-12), np.nan]),
])
def test_garbled_skew_sweeps_fail(values, delays):
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.skew_figures(values, delays)


def test_transition_max_of_known_edges():
    t = np.arange(0, 1e-9, STEP)
    wave = clock(t, 200e-12, 20e-12, 100e-12)
    value = delaymeas.transition_max(t, wave, 0.2 * VDD, 0.8 * VDD, 150e-12, 900e-12)
    assert value * 1e12 == pytest.approx(0.6 * 20, abs=0.1)


def test_transition_max_fails_on_a_flat_node():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.transition_max(t, np.zeros_like(t), 0.14, 0.56, 0, 1e-9)


def test_quiet_margin_needs_edges():
    assert delaymeas.quiet_margin(50e-12, np.array([10e-12, 120e-12])) == pytest.approx(40e-12)
    with pytest.raises(lanemeas.MeasurementError):
        delaymeas.quiet_margin(0.0, np.array([]))


# bench schedule
def fake_calibration(per_stage, per_load):
    """Tap delays that grow by per_stage a stage and per_load an enabled load upstream."""
    taps, skew_nodes = {}, {}
    for code in (0, delay.LOADS):
        rows = np.array([stage * per_stage + delay.loads_before(code, stage) * per_load
                         for stage in range(1, delay.STAGES + 1)])
        taps[code] = {"rise": rows, "fall": rows + 1e-12}
        last = rows[-1]
        skew_nodes[code] = {"rise": np.array([last + 20e-12, last + 40e-12]),
                            "fall": np.array([last + 20e-12, last + 40e-12])}
    return taps, skew_nodes


def test_every_enable_switches_once_between_the_edges_at_its_stage():
    per_stage, per_load = 12e-12, 1e-12
    taps, skew_nodes = fake_calibration(per_stage, per_load)
    slots = delay.schedule()
    enables, _, checks = delay.switching(slots, taps, skew_nodes)
    for load in range(1, delay.LOADS + 1):
        events = enables[f"eb{load}"]
        assert [level for _, level in events] == [1, 0]
        instant = events[1][0]
        index = next(i for i, slot in enumerate(slots) if slot["code"] >= load)
        stage = delay.stage_of(load)
        code = slots[index - 1]["code"]
        upstream = delay.loads_before(code, stage) * per_load
        fall_here = delay.input_edges(index - 1)[1] + stage * per_stage + upstream + 1e-12
        rise_here = delay.input_edges(index)[0] + stage * per_stage + upstream
        assert fall_here + 30e-12 < instant < rise_here - 30e-12
    assert len([check for check in checks if check[0].startswith("eb")]) == delay.LOADS


def test_schedule_covers_every_code_and_skew_code_once():
    slots = delay.schedule()
    roles = [slot["role"] for slot in slots if slot["role"]]
    assert sorted(value for kind, value in roles if kind == "code") == list(range(128))
    assert [value for kind, value in roles if kind == "skew"] == list(range(-8, 8))
    assert all(slot["code"] == delay.SKEW_CODE for slot in slots if slot["role"] and slot["role"][0] == "skew")


def test_skew_bits_change_after_the_odd_edge_and_follow_twos_complement():
    taps, skew_nodes = fake_calibration(12e-12, 1e-12)
    slots = delay.schedule()
    _, skew, _ = delay.switching(slots, taps, skew_nodes)

    def at_code(node):
        zero, full = skew_nodes[0]["rise"][node], skew_nodes[delay.LOADS]["rise"][node]
        return zero + (full - zero) * delay.SKEW_CODE / delay.LOADS

    first_skew = next(i for i, slot in enumerate(slots) if slot["role"] == ("skew", -8))
    for index in range(first_skew, first_skew + 17):
        odd_at_q = delay.input_edges(index)[0] + at_code(0)
        levels = [[level for time, level in skew[f"k{bit}"] if time <= odd_at_q][-1] for bit in range(4)]
        assert levels == benchkit.skew_bits(slots[index]["skew"])
    for events in skew.values():
        for time, _ in events[1:]:
            slot = int((time - delay.FIRST - at_code(1)) // delay.PERIOD)
            left = delay.input_edges(slot)[0] + at_code(1)
            right = delay.input_edges(slot + 1)[0] + at_code(0)
            assert time - left >= 40e-12
            assert right - time >= 100e-12


def level(expression, time):
    return eval(expression, {"min": min, "max": max, "time": time})


def test_ramps_switch_at_the_given_instants():
    text = delay.ramps([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], VDD)
    assert text.count("time") == 2
    assert level(text, 0.5e-9) == 0
    assert level(text, 1e-9) == pytest.approx(VDD / 2)
    assert level(text, 1e-9 + delay.RAMP / 2) == pytest.approx(VDD)
    assert level(text, 2.5e-9) == pytest.approx(VDD)
    assert level(text, 3e-9 - delay.RAMP / 4) == pytest.approx(0.75 * VDD)
    assert level(text, 4e-9) == pytest.approx(0)


def test_ramps_start_high():
    text = delay.ramps([(0.0, 1), (1e-9, 0)], VDD)
    assert level(text, 0.0) == pytest.approx(VDD)
    assert level(text, 2e-9) == pytest.approx(0)


def test_clock_crosses_mid_supply_on_the_schedule_with_the_ramp_rate():
    condition, wave = delay.clock().split(" ? 0 : ")
    start = float(condition.split("<")[1])
    wave = wave.replace("{vdd}", str(VDD)).replace("sin(", "np.sin(")

    def at(time):
        return 0.0 if time < start else eval(wave, {"min": min, "max": max, "np": np, "time": time})

    assert at(0.0) == 0 and at(start + 1e-15) == pytest.approx(0, abs=1e-12)
    for slot in (0, 5):
        rise, fall = delay.input_edges(slot)
        assert at(rise) == pytest.approx(VDD / 2)
        assert at(fall) == pytest.approx(VDD / 2)
        assert at(rise + delay.EDGE / 4) - at(rise - delay.EDGE / 4) == pytest.approx(VDD / 2, rel=0.01)
        assert at(rise + delay.EDGE) == VDD and at(fall + delay.EDGE) == 0


def test_no_parameter_name_past_the_hundredth_node_of_the_line_instance():
    text = delay.deck(type("Ctx", (), {"header": "h", "netlist": "n", "values": {"process": "tt"}})(), "x", "t", "", "",
                      1e-9)
    joined = text.replace("\n+ ", " ")
    words = next(line for line in joined.splitlines() if line.startswith("Xdl ")).split()
    assert len(words) > 100
    assert not {"vdd", "res_scale", "cap_scale", "cwire", "wire_scale"} & set(words[100:])


def test_deck_shunts_every_node_with_100_megohm():
    text = delay.deck(type("Ctx", (), {"header": "h", "netlist": "n", "values": {"process": "tt"}})(), "x", "t", "", "",
                      1e-9)
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert len(options) == 1 and "rshunt=1e8" in options[0].split()


@pytest.mark.parametrize("process, step", [("tt", "2.5p"), ("ss", "2.5p"), ("ff", "2p")])
def test_deck_step_by_process(process, step):
    ctx = type("Ctx", (), {"header": "h", "netlist": "n", "values": {"process": process}})()
    tran = [line for line in delay.deck(ctx, "x", "t", "", "", 1e-9).splitlines() if line.startswith(".tran")]
    assert tran == [f".tran {step} 1.00000e-09"]
