import types

import numpy as np
import pytest

import benchkit
import lanemeas
import pulse
import txbench
from behavioural import evaluate

UI = pulse.UI
VDD = 0.7
STEP = 0.25e-12


def grid(stop):
    return np.arange(0.0, stop, STEP)


def bump(t, begin, width, height):
    """sin^2 bump: zero outside [begin, begin + width], half-height width width / 2, area height * width / 2."""
    phase = (t - begin) / width
    inside = (phase >= 0) & (phase <= 1)
    return np.where(inside, height * np.sin(np.pi * phase) ** 2, 0.0)


def trapezoid(t, rise, fall, edge=4e-12, high=VDD):
    """Logic pulse whose half-supply crossings are exactly at rise and fall."""
    up = np.clip((t - rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((fall - t) / edge + 0.5, 0.0, 1.0)
    return high * np.minimum(up, down)


def strobe_train(t, rises, widths):
    return np.sum([trapezoid(t, rise, rise + width) for rise, width in zip(rises, widths)], axis=0)


def steps(t, changes, first=0, edge=4e-12):
    """Logic level that toggles at each change time, crossing half supply exactly there."""
    level = np.full(t.size, float(first))
    for change in changes:
        ramp = np.clip((t - change) / edge + 0.5, 0.0, 1.0)
        level = np.abs(level - ramp)
    return VDD * level


# strobe centres
def test_strobe_centres_are_midpoints_and_ends_are_falls():
    t = grid(1000e-12)
    strobe = strobe_train(t, [100e-12, 200e-12, 300e-12], [30e-12, 40e-12, 50e-12])
    centres, ends = pulse.strobe_centres(t, strobe, VDD)
    assert centres == pytest.approx([115e-12, 220e-12, 325e-12], abs=0.2e-12)
    assert ends == pytest.approx([130e-12, 240e-12, 350e-12], abs=0.2e-12)


def test_strobe_centres_skip_a_pulse_longer_than_a_ui():
    t = grid(1000e-12)
    strobe = strobe_train(t, [100e-12, 400e-12], [30e-12, 150e-12])
    centres, _ = pulse.strobe_centres(t, strobe, VDD)
    assert centres == pytest.approx([115e-12], abs=0.2e-12)


# strobe pulses and widths
def test_strobe_pulses_give_each_width():
    t = grid(800e-12)
    rises = [100e-12, 200e-12, 300e-12, 400e-12]
    widths = [24e-12, 30e-12, 37e-12, 45e-12]
    pulses = pulse.strobe_pulses(t, strobe_train(t, rises, widths), VDD, 50e-12, 500e-12)
    assert pulses[:, 0] == pytest.approx(rises, abs=0.2e-12)
    assert pulses[:, 1] - pulses[:, 0] == pytest.approx(widths, abs=0.2e-12)


def test_strobe_pulse_without_fall_fails():
    t = grid(400e-12)
    strobe = strobe_train(t, [100e-12], [30e-12]) + trapezoid(t, 300e-12, 1e-9)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.strobe_pulses(t, strobe, VDD, 50e-12, 400e-12)


def test_strobe_pulses_fail_on_an_empty_window():
    t = grid(400e-12)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.strobe_pulses(t, np.zeros(t.size), VDD, 50e-12, 400e-12)


def test_strobe_pulses_fail_on_a_value_that_is_not_finite():
    t = grid(400e-12)
    strobe = strobe_train(t, [100e-12], [30e-12])
    strobe[500] = np.nan
    with pytest.raises(lanemeas.MeasurementError):
        pulse.strobe_pulses(t, strobe, VDD, 50e-12, 400e-12)


# hold and setup
def hold_case(holds, setups):
    """Strobes one a UI with the data changing setups[i] before rise i and holds[i] after fall i."""
    rises = [200e-12 + index * UI for index in range(len(holds))]
    width = 40e-12
    changes = []
    for rise, hold, setup in zip(rises, holds, setups):
        changes += [rise - setup, rise + width + hold]
    t = grid(rises[-1] + 2 * UI)
    return t, strobe_train(t, rises, [width] * len(rises)), steps(t, sorted(changes)), rises


@pytest.mark.parametrize("holds", [[12e-12, 20e-12, 7e-12], [7e-12, 20e-12, 12e-12]])
def test_strobe_timing_takes_the_smallest_hold_in_either_order(holds):
    setups = [30e-12, 25e-12, 28e-12]
    t, strobe, data, rises = hold_case(holds, setups)
    hold, setup = pulse.strobe_timing(t, strobe, data, VDD, 100e-12, rises[-1] + 1e-12)
    assert hold == pytest.approx(7e-12, abs=0.2e-12)
    assert setup == pytest.approx(25e-12, abs=0.2e-12)


@pytest.mark.parametrize("setups", [[30e-12, 9e-12, 20e-12], [20e-12, 30e-12, 9e-12]])
def test_strobe_timing_takes_the_smallest_setup_in_either_order(setups):
    holds = [15e-12, 16e-12, 17e-12]
    t, strobe, data, rises = hold_case(holds, setups)
    hold, setup = pulse.strobe_timing(t, strobe, data, VDD, 100e-12, rises[-1] + 1e-12)
    assert setup == pytest.approx(9e-12, abs=0.2e-12)
    assert hold == pytest.approx(15e-12, abs=0.2e-12)


def test_data_change_under_the_strobe_is_a_negative_hold():
    rise, width = 200e-12, 40e-12
    t = grid(500e-12)
    strobe = strobe_train(t, [rise], [width])
    data = steps(t, [rise - 30e-12, rise + 25e-12])
    hold, setup = pulse.strobe_timing(t, strobe, data, VDD, 100e-12, 300e-12)
    assert hold == pytest.approx(-15e-12, abs=0.2e-12)
    assert setup == pytest.approx(30e-12, abs=0.2e-12)


def test_strobe_timing_fails_when_the_data_never_changes_after():
    t = grid(500e-12)
    strobe = strobe_train(t, [200e-12], [40e-12])
    data = steps(t, [150e-12])
    with pytest.raises(lanemeas.MeasurementError):
        pulse.strobe_timing(t, strobe, data, VDD, 100e-12, 300e-12)


# coil-pulse timing
def test_pulse_centre_is_the_half_height_midpoint():
    t = grid(300e-12)
    current = bump(t, 100e-12, 60e-12, 9e-3)
    assert pulse.pulse_centre(t, current) == pytest.approx(130e-12, abs=0.2e-12)


def test_pulse_centre_fails_on_a_pulse_cut_by_the_window():
    t = grid(300e-12)
    current = bump(t, -20e-12, 60e-12, 9e-3)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.pulse_centre(t, current)


def test_phase_in_ui_wraps_across_the_boundary():
    times = np.array([3e-12, 97e-12 + UI, 1e-12 + 2 * UI, 99e-12 + 3 * UI])
    assert pulse.phase_in_ui(times) == pytest.approx(0.0, abs=1e-13) or \
        pulse.phase_in_ui(times) == pytest.approx(UI, abs=1e-13)
    assert pulse.phase_in_ui(np.array([30e-12, 34e-12 + UI])) == pytest.approx(32e-12, abs=1e-13)


def test_phase_in_ui_fails_without_times():
    with pytest.raises(lanemeas.MeasurementError):
        pulse.phase_in_ui([])


# trailing lobes
def test_trailing_lobes_peak_area_and_width():
    t = grid(600e-12)
    centres = [100e-12, 300e-12]
    bits = [1, 0]
    diff = bump(t, 120e-12, 40e-12, 10e-3) - bump(t, 320e-12, 40e-12, 6e-3)
    lobes = pulse.trailing_lobes(t, diff, centres, bits)
    assert lobes[:, 0] == pytest.approx([10e-3, 6e-3], rel=1e-3)
    assert lobes[:, 1] == pytest.approx([10e-3 * 20e-12, 6e-3 * 20e-12], rel=1e-3)
    assert lobes[:, 2] == pytest.approx([20e-12, 20e-12], abs=0.3e-12)


def test_trailing_lobe_of_the_wrong_sign_counts_negative():
    t = grid(400e-12)
    diff = np.full(t.size, -2e-3) - bump(t, 120e-12, 40e-12, 5e-3)
    lobes = pulse.trailing_lobes(t, diff, [100e-12], [1])
    assert lobes[0, 0] == pytest.approx(-2e-3, rel=1e-3)
    assert lobes[0, 1] == 0.0


def test_trailing_lobes_follow_the_polarity():
    t = grid(400e-12)
    diff = bump(t, 120e-12, 40e-12, 5e-3)
    assert pulse.trailing_lobes(t, diff, [100e-12], [0], polarity=-1)[0, 0] == pytest.approx(5e-3, rel=1e-3)
    assert pulse.trailing_lobes(t, diff, [100e-12], [0], polarity=+1)[0, 0] <= 0


def test_trailing_lobes_fail_past_the_trace():
    t = grid(200e-12)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.trailing_lobes(t, np.zeros(t.size), [300e-12], [1])


# aggressor combinations
def test_aggressor_combinations_count_the_distinct_triples():
    phase = 40e-12
    aggressors = [np.array([0, 0, 1, 1, 0, 0, 1, 1]), np.array([0, 1, 0, 1, 0, 1, 0, 1])]
    centres = txbench.START + phase + np.arange(8) * UI + 3e-12
    assert pulse.aggressor_combinations(centres, [0] * 4 + [1] * 4, aggressors, phase) == 8
    assert pulse.aggressor_combinations(centres, [0] * 8, aggressors, phase) == 4


def test_aggressor_combinations_fail_outside_the_streams():
    aggressors = [np.zeros(4, dtype=int), np.zeros(4, dtype=int)]
    centres = txbench.START + np.arange(6) * UI
    with pytest.raises(benchkit.BenchError):
        pulse.aggressor_combinations(centres, [1] * 6, aggressors, 0.0)


# usable width
def found(**change):
    base = {"correct": True, "current": 6e-3, "setup": 10e-12, "gap": 50e-12}
    base.update(change)
    return base


def test_usable_needs_half_the_settled_current():
    assert pulse.usable(found(current=5.1e-3), 10e-3)
    assert not pulse.usable(found(current=4.9e-3), 10e-3)


def test_usable_needs_setup_margin_and_every_bit():
    assert not pulse.usable(found(setup=4e-12), 10e-3)
    assert not pulse.usable(found(correct=False), 10e-3)
    assert not pulse.usable(found(gap=-1e-12), 10e-3)


# whole pulse measurement
def synthetic_run(peaks, delay=60e-12, phase=None, words=6, stop_short=False):
    """Waveforms of a pulse run with one strobe a UI, coil pulses delay later and known trailing lobes."""
    stop = (words + 1) * pulse.WORD + txbench.START
    t = grid(stop if not stop_short else stop / 2)
    bits = lanemeas.prbs7(8 * words, state=0x7F)
    first = txbench.START + 20e-12
    rises = first + np.arange(bits.size) * UI
    width = 36e-12
    strobe = strobe_train(t, rises, [width] * rises.size)
    centres = rises + width / 2 + delay
    coil = np.zeros(t.size)
    diff = np.zeros(t.size)
    for index, (centre, bit) in enumerate(zip(centres, bits)):
        sign = 2 * int(bit) - 1
        coil += sign * bump(t, centre - 25e-12, 50e-12, 0.3)
        diff += sign * bump(t, centre + 10e-12, 40e-12, peaks(index))
    changes = rises + UI - 30e-12
    held = steps(t, rises + UI - 60e-12)
    wave = {
        "time": t,
        "v(xtxd.strobe)": strobe,
        "v(xtxd.data)": steps(t, changes),
        "v(xtxd.xdriver.held)": held,
        "v(xdata_coils.tx_m)": coil,
        "v(dtx_b)": np.zeros(t.size),
        "v(sl_p)": diff / 2,
        "v(sl_n)": -diff / 2,
        "i(vtx)": -np.full(t.size, 1e-3),
    }
    if phase is None:
        phase = (first + width / 2 + delay - txbench.START) % UI
    return wave, bits, stop, delay, phase, words


@pytest.fixture
def all_combinations(monkeypatch):
    def streams(words):
        count = 8 * words + 8
        return [np.arange(count) // 2 % 2, np.arange(count) // 4 % 2]
    monkeypatch.setattr(pulse, "aggressor_streams", streams)


@pytest.mark.parametrize("small", [26, 33])
def test_measure_picks_the_smallest_peak_in_either_order(all_combinations, small):
    ctx = types.SimpleNamespace(vdd=VDD)
    wave, bits, stop, delay, phase, words = synthetic_run(lambda index: 4e-3 if index == small else 10e-3)
    figures = pulse.measure(wave, ctx, bits, stop, delay, phase, words)
    assert figures["peak_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["lobe_area_mv_ps"] == pytest.approx(4.0 * 20, rel=1e-3)
    assert figures["lobe_width_ps"] == pytest.approx(20.0, abs=0.3)
    assert figures["peak_median_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["aggressor_combinations"] == 8
    assert figures["hold_ps"] == pytest.approx(100 - 36 - 60, abs=0.3)
    assert figures["setup_ps"] == pytest.approx(60, abs=0.3)
    assert figures["hold_input_ps"] == pytest.approx(100 - 36 - 30, abs=0.3)
    assert figures["tx_energy_pj_per_bit"] == pytest.approx(VDD * 1e-3 * UI * 1e12, rel=1e-3)


def test_measure_rejects_a_run_cut_short(all_combinations):
    ctx = types.SimpleNamespace(vdd=VDD)
    wave, bits, stop, delay, phase, words = synthetic_run(lambda index: 10e-3, stop_short=True)
    with pytest.raises(benchkit.BenchError):
        pulse.measure(wave, ctx, bits, stop, delay, phase, words)


def test_measure_rejects_a_wrong_bit_on_the_coil(all_combinations):
    ctx = types.SimpleNamespace(vdd=VDD)
    wave, bits, stop, delay, phase, words = synthetic_run(lambda index: 10e-3)
    t = wave["time"]
    centre = txbench.START + 20e-12 + 30 * UI + 18e-12 + delay
    wave["v(xdata_coils.tx_m)"] = wave["v(xdata_coils.tx_m)"] - 2 * np.where(
        np.abs(t - centre) < 25e-12, wave["v(xdata_coils.tx_m)"], 0.0)
    with pytest.raises(benchkit.BenchError):
        pulse.measure(wave, ctx, bits, stop, delay, phase, words)


def test_measure_rejects_missing_combinations(monkeypatch):
    monkeypatch.setattr(pulse, "aggressor_streams", lambda words: [np.zeros(8 * words + 8, dtype=int)] * 2)
    ctx = types.SimpleNamespace(vdd=VDD)
    wave, bits, stop, delay, phase, words = synthetic_run(lambda index: 10e-3)
    with pytest.raises(benchkit.BenchError):
        pulse.measure(wave, ctx, bits, stop, delay, phase, words)


def test_measure_rejects_a_missing_waveform(all_combinations):
    ctx = types.SimpleNamespace(vdd=VDD)
    wave, bits, stop, delay, phase, words = synthetic_run(lambda index: 10e-3)
    del wave["v(xtxd.xdriver.held)"]
    with pytest.raises(benchkit.BenchError):
        pulse.measure(wave, ctx, bits, stop, delay, phase, words)


# width run
def width_wave(widths, peaks, delay=60e-12, flip=None):
    """1010 through the latch: strobes one a UI, held toggling 40 ps before each rise, coil pulses delay later."""
    rises = 500e-12 + np.arange(len(widths) + 1) * UI
    widths = list(widths) + [widths[-1]]
    t = grid(rises[-1] + 2 * UI)
    strobe = strobe_train(t, rises, widths)
    held = steps(t, rises - 40e-12)
    current = np.zeros(t.size)
    for index, (rise, width) in enumerate(zip(rises, widths)):
        sign = 1 if index % 2 == 0 else -1
        if flip == index:
            sign = -sign
        height = peaks[index] if index < len(peaks) else peaks[-1]
        current += sign * bump(t, rise + width / 2 + delay - 30e-12, 60e-12, height)
    wave = {"time": t, "v(strobe)": strobe, "v(xdriver.held)": held, pulse.COIL: current}
    wave.update({f"i({probe})": np.zeros(t.size) for probe in pulse.side_probes()})
    return wave, rises


@pytest.mark.parametrize("peaks", [[9e-3, 6e-3, 8e-3, 7e-3], [6.5e-3, 9e-3, 8e-3, 6e-3]])
def test_width_figures_take_the_mean_width_and_the_smallest_current(peaks):
    widths = [30e-12, 32e-12, 34e-12, 36e-12]
    wave, rises = width_wave(widths, peaks)
    found = pulse.width_figures(wave, VDD, rises[0] - 10e-12, rises[3] + 10e-12)
    assert found["width"] == pytest.approx(33e-12, abs=0.2e-12)
    assert found["width_spread"] == pytest.approx(6e-12, abs=0.3e-12)
    assert found["current"] == pytest.approx(6e-3, rel=1e-3)
    assert found["gap"] == pytest.approx(UI - 36e-12, abs=0.2e-12)
    assert found["setup"] == pytest.approx(40e-12, abs=0.2e-12)
    assert found["hold"] == pytest.approx(UI - 40e-12 - 36e-12, abs=0.2e-12)
    assert found["delay"] == pytest.approx(60e-12, abs=0.3e-12)
    assert found["correct"]


def test_width_figures_flag_a_coil_pulse_of_the_wrong_sign():
    wave, rises = width_wave([30e-12] * 4, [8e-3])
    assert pulse.width_figures(wave, VDD, rises[0] - 10e-12, rises[3] + 10e-12)["correct"]
    wave, rises = width_wave([30e-12] * 4, [8e-3], flip=2)
    found = pulse.width_figures(wave, VDD, rises[0] - 10e-12, rises[3] + 10e-12)
    assert not found["correct"]
    assert not pulse.usable(found, 10e-3)


def test_width_figures_need_the_coil_current():
    wave, rises = width_wave([30e-12] * 4, [8e-3])
    del wave[pulse.COIL]
    with pytest.raises(benchkit.BenchError):
        pulse.width_figures(wave, VDD, rises[0] - 10e-12, rises[3] + 10e-12)


def test_settled_current_must_settle():
    t = grid(pulse.BRIDGE_STOP + 1e-12)
    assert pulse.settled_current({"time": t, pulse.COIL: np.full(t.size, 9e-3)}) == pytest.approx(9e-3)
    ramp = {"time": t, pulse.COIL: np.linspace(0, 9e-3, t.size)}
    with pytest.raises(benchkit.BenchError):
        pulse.settled_current(ramp)


def test_shoot_through_is_the_current_both_devices_of_a_leg_carry():
    wave, rises = width_wave([30e-12] * 4, [8e-3])
    t = wave["time"]
    wave["i(@n.xdriver.nleg2bhi[ids])"] = -bump(t, 600e-12, 20e-12, 3e-3)
    wave["i(@n.xdriver.nleg2blo[ids])"] = bump(t, 600e-12, 20e-12, 1e-3)
    wave["i(@n.xdriver.nleg1alo[ids])"] = bump(t, 700e-12, 20e-12, 5e-3)
    assert pulse.shoot_through(wave, 400e-12, 900e-12) == pytest.approx(1e-3, rel=1e-3)
    assert pulse.width_figures(wave, VDD, rises[0] - 10e-12, rises[3] + 10e-12)["shoot_through"] == \
        pytest.approx(1e-3, rel=1e-3)


# slot run
def slot_wave(bits, delay=130e-12, offsets=None, height=8e-3, flip=None, scale=None, stop=None):
    """Coil current with bit n's pulse centred at slot_start(n) + delay + its phase's offset for its bit."""
    offsets = offsets or {0: [0.0] * 4, 1: [0.0] * 4}
    stop = stop or txbench.slot_start(len(bits)) + 3 * UI
    t = grid(stop)
    current = np.zeros(t.size)
    for slot, bit in enumerate(bits):
        sign = 2 * bit - 1
        if slot == flip:
            sign = -sign
        centre = txbench.slot_start(slot) + delay + offsets[bit][slot % 4]
        size = height * (scale if slot == (flip if scale else None) else 1.0)
        current += sign * bump(t, centre - 30e-12, 60e-12, size)
    return t, current


def test_slot_pulses_find_each_centre_and_height():
    bits = pulse.slot_bits()
    offsets = {0: [0.1e-12, 0.0, -0.3e-12, 0.2e-12], 1: [0.4e-12, -0.1e-12, 0.0, 0.3e-12]}
    t, current = slot_wave(bits, offsets=offsets)
    centres, heights = pulse.slot_pulses(t, current, bits, pulse.SLOT_SKIP, pulse.SLOT_COUNT)
    slots = np.arange(pulse.SLOT_SKIP, pulse.SLOT_SKIP + pulse.SLOT_COUNT)
    expected = [txbench.slot_start(n) + 130e-12 + offsets[bits[n]][n % 4] for n in slots]
    assert centres == pytest.approx(expected, abs=0.02e-12)
    assert heights == pytest.approx(8e-3, rel=1e-3)


@pytest.mark.parametrize("delay", [60e-12, 199e-12])
def test_slot_pulses_follow_the_delay_of_the_corner(delay):
    bits = pulse.slot_bits()
    t, current = slot_wave(bits, delay=delay)
    centres, _ = pulse.slot_pulses(t, current, bits, pulse.SLOT_SKIP, pulse.SLOT_COUNT)
    assert centres - txbench.slot_start(np.arange(pulse.SLOT_SKIP, pulse.SLOT_SKIP + pulse.SLOT_COUNT)) == \
        pytest.approx(delay, abs=0.02e-12)


@pytest.mark.parametrize("change", [{"flip": 13}, {"flip": 20, "scale": 0.3}])
def test_slot_pulses_reject_a_wrong_or_missing_pulse(change):
    bits = pulse.slot_bits()
    if "scale" in change:
        t, current = slot_wave(bits, flip=change["flip"], scale=change["scale"])
        current = np.where(np.abs(t - txbench.slot_start(20) - 130e-12) < 40e-12, -current, current)
    else:
        t, current = slot_wave(bits, flip=change["flip"])
    with pytest.raises(lanemeas.MeasurementError):
        pulse.slot_pulses(t, current, bits, pulse.SLOT_SKIP, pulse.SLOT_COUNT)


def test_slot_pulses_reject_a_small_pulse():
    bits = pulse.slot_bits()
    t, current = slot_wave(bits)
    around = np.abs(t - txbench.slot_start(17) - 130e-12) < 40e-12
    current = np.where(around, 0.3 * current, current)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.slot_pulses(t, current, bits, pulse.SLOT_SKIP, pulse.SLOT_COUNT)


def test_slot_pulses_reject_garbled_input():
    bits = pulse.slot_bits()
    t, current = slot_wave(bits)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.slot_pulses(t, current, [1] * len(bits), pulse.SLOT_SKIP, pulse.SLOT_COUNT)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.slot_pulses(t[: t.size // 2], current[: t.size // 2], bits, pulse.SLOT_SKIP, pulse.SLOT_COUNT)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.slot_pulses(t, current, bits, pulse.SLOT_SKIP, len(bits))
    garbled = current.copy()
    garbled[5000] = np.nan
    with pytest.raises(lanemeas.MeasurementError):
        pulse.slot_pulses(t, garbled, bits, pulse.SLOT_SKIP, pulse.SLOT_COUNT)


def test_slot_pattern_gives_every_phase_both_bits_in_every_position():
    bits = pulse.slot_bits()
    compared = range(pulse.SLOT_SKIP, pulse.SLOT_SKIP + pulse.SLOT_COUNT)
    for phase in range(4):
        positions = sorted((n % len(pulse.SLOT_PATTERN)) for n in compared if n % 4 == phase)
        assert positions == list(range(len(pulse.SLOT_PATTERN)))
        assert {bits[n] for n in compared if n % 4 == phase} == {0, 1}


@pytest.mark.parametrize("wider", [0, 1])
def test_phase_figures_take_the_larger_spread_of_the_two_polarities(wider):
    bits = pulse.slot_bits()
    first = pulse.SLOT_SKIP
    spreads = {wider: [0.0, 0.5e-12, -0.2e-12, 0.1e-12], 1 - wider: [0.0, 0.1e-12, 0.2e-12, 0.0]}
    slots = np.arange(first, first + pulse.SLOT_COUNT)
    centres = np.array([txbench.slot_start(n) + 150e-12 + spreads[bits[n]][n % 4] + (0.8e-12 if bits[n] else 0.0)
                        for n in slots])
    found = pulse.phase_figures(centres, bits, first)
    assert found["spread"] == pytest.approx(0.7e-12, abs=1e-16)
    assert found["one_zero_offset"] == pytest.approx(0.8e-12 + (np.mean(spreads[1]) - np.mean(spreads[0])), abs=1e-16)
    expected = 150e-12 + 0.4e-12 + 0.5 * (np.array(spreads[0]) + np.array(spreads[1]))
    assert found["centres"] == pytest.approx(expected, abs=1e-16)


def test_phase_figures_need_both_bits_on_every_phase():
    bits = [1, 0, 1, 0] * 5
    centres = txbench.slot_start(np.arange(20)) + 150e-12
    with pytest.raises(lanemeas.MeasurementError):
        pulse.phase_figures(centres, bits, 0)


# kick run
def kick_wave(dips, bits=(1, 0, 1, 0), onset=40e-12, blip=None, early=None):
    """Isolated pulses with a known dip against each pulse just ahead of its high side's onset."""
    rises = 400e-12 + np.arange(len(bits)) * pulse.KICK_SPACING
    t = grid(rises[-1] + 3 * UI)
    current, high_a, high_b = np.zeros(t.size), np.zeros(t.size), np.zeros(t.size)
    for index, (rise, bit) in enumerate(zip(rises, bits)):
        sign = 1 if bit else -1
        high = bump(t, rise + onset, 60e-12, 12e-3)
        if bit:
            high_a += high
        else:
            high_b += high
        current += sign * bump(t, rise + onset + 5e-12, 60e-12, 9e-3)
        current -= sign * bump(t, rise + onset - 30e-12, 25e-12, dips[index])
        if blip is not None and index == blip[0]:
            current += sign * bump(t, rise + onset - 30e-12, 25e-12, blip[1])
        if early is not None and index == early[0]:
            current -= sign * bump(t, rise + onset - 190e-12, 25e-12, early[1])
    return t, current, high_a, high_b, rises, list(bits)


def test_prepulse_reads_the_dip_ahead_of_each_pulse():
    dips = [0.3e-3, 0.05e-3, 0.12e-3, 0.08e-3]
    t, current, high_a, high_b, rises, bits = kick_wave(dips)
    assert pulse.prepulse(t, current, high_a, high_b, rises, bits) == pytest.approx(dips, rel=1e-3)


def test_prepulse_counts_a_current_of_the_pulse_sign_too():
    t, current, high_a, high_b, rises, bits = kick_wave([0.0] * 4, blip=(2, 0.2e-3))
    values = pulse.prepulse(t, current, high_a, high_b, rises, bits)
    assert values[2] == pytest.approx(0.2e-3, rel=1e-3)
    assert np.max(np.delete(values, 2)) < 1e-9


def test_prepulse_looks_one_ui_back_from_the_onset():
    t, current, high_a, high_b, rises, bits = kick_wave([0.0] * 4, early=(1, 0.5e-3))
    assert np.max(pulse.prepulse(t, current, high_a, high_b, rises, bits)) < 1e-9


def test_prepulse_takes_the_onset_of_the_side_that_fires():
    t, current, high_a, high_b, rises, bits = kick_wave([0.1e-3] * 4)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.prepulse(t, current, high_b, high_a, rises, bits)


@pytest.mark.parametrize("garble", ["bits", "close", "short", "quiet", "early", "nan"])
def test_prepulse_rejects_garbled_input(garble):
    t, current, high_a, high_b, rises, bits = kick_wave([0.1e-3] * 4)
    if garble == "bits":
        bits = bits[:3]
    elif garble == "close":
        rises = rises.copy()
        rises[2] = rises[1] + 2 * UI
    elif garble == "short":
        keep = t < rises[-1] + UI
        t, current, high_a, high_b = t[keep], current[keep], high_a[keep], high_b[keep]
    elif garble == "quiet":
        high_a = np.zeros(t.size)
    elif garble == "early":
        high_a = high_a + 1e-3
    else:
        current = current.copy()
        current[100] = np.nan
    with pytest.raises(lanemeas.MeasurementError):
        pulse.prepulse(t, current, high_a, high_b, rises, bits)


@pytest.mark.parametrize("first_code", [True, False])
def test_kick_figures_pick_the_largest_of_each_code_in_either_order(first_code):
    per_code = len(pulse.KICK_PATTERN)
    count = per_code * len(pulse.KICK_LONG_CODES)
    worst = 0 if first_code else count - 1
    long_values = np.full(count, 0.04e-3)
    long_values[worst] = 0.09e-3
    short_values = np.full(count, 0.05e-3)
    short_values[count - 1 - worst] = 0.07e-3
    figures = pulse.kick_figures(long_values, short_values)
    assert figures["prepulse_long_ma"] == pytest.approx(0.09 if first_code else 0.04)
    assert figures["prepulse_drive1_ma"] == pytest.approx(0.04 if first_code else 0.09)
    assert figures["prepulse_short_ma"] == pytest.approx(0.07)
    assert figures["prepulse_ma"] == pytest.approx(0.09 if first_code else 0.07)
    with pytest.raises(lanemeas.MeasurementError):
        pulse.kick_figures(long_values[:-1], short_values)


def test_kick_strobes_change_codes_between_pulses():
    rises, bits, boundaries = pulse.kick_strobes()
    assert len(rises) == len(bits) == len(pulse.KICK_WARMUP) + len(pulse.KICK_PATTERN) * len(pulse.KICK_LONG_CODES)
    assert np.diff(rises) == pytest.approx(pulse.KICK_SPACING)
    assert len(boundaries) == len(pulse.KICK_LONG_CODES) - 1
    first_of_second = len(pulse.KICK_WARMUP) + len(pulse.KICK_PATTERN)
    assert boundaries[0] == pytest.approx(rises[first_of_second] - pulse.KICK_SPACING / 2)


def test_kick_deck_sources_give_the_asked_width_and_change_data_between_strobes():
    stub = types.SimpleNamespace(header="corner.spice", netlist="cells.spice", values={"process": "tt"})
    text, stop = pulse.kick_deck(stub, 33e-12)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("B")}
    rises, bits, _ = pulse.kick_strobes()
    t = np.arange(0, stop, 0.1e-12)
    strobe = evaluate(lines["Bstrobe"], t, VDD)
    assert lanemeas.crossings(t, strobe, VDD / 2, +1) == pytest.approx(rises, abs=0.2e-12)
    assert lanemeas.crossings(t, strobe, VDD / 2, -1) == pytest.approx(rises + 33e-12, abs=0.2e-12)
    data = evaluate(lines["Bdata"], t, VDD)
    assert (np.interp(rises, t, data) > VDD / 2).astype(int).tolist() == bits
    assert (np.interp(rises + 33e-12, t, data) > VDD / 2).astype(int).tolist() == bits
    assert "method=gear" in text and f".tran {pulse.KICK_STEP} " in text


def test_high_side_current_adds_the_pmos_currents_of_one_side():
    wave = {f"i(@n.xlong.nleg{leg}{side}hi[ids])": np.full(3, -(leg + 1) * (1e-3 if side == "a" else 2e-3))
            for leg in range(4) for side in "ab"}
    assert pulse.high_side_current(wave, "xlong", "a") == pytest.approx(10e-3)
    assert pulse.high_side_current(wave, "xlong", "b") == pytest.approx(20e-3)


def test_stepped_level_changes_only_at_its_boundaries():
    text = pulse.stepped_level("il3", [1, 0, 0], [1e-9, 2e-9])
    assert text.splitlines()[1] == f"Ril3 il3_src il3 {txbench.SOURCE_OHMS}"
    words = text.splitlines()[0].split("PWL(")[1].rstrip(")").split()
    assert [float(word) for word in words[0::2]] == pytest.approx([0.0, 1e-9 - txbench.EDGE / 2, 1e-9 + txbench.EDGE / 2])
    assert words[1::2] == ["{1*vdd}", "{1*vdd}", "{0*vdd}"]
    with pytest.raises(benchkit.BenchError):
        pulse.stepped_level("il3", [1, 0], [1e-9, 2e-9])
