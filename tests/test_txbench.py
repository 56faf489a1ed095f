import numpy as np
import pytest

import benchkit
import lane
import lanemeas
import txbench
from behavioural import evaluate

VDD = 0.7
UI = txbench.UI
START = txbench.START
WORD = txbench.WORD
WORDS = lane.SETTLE_WORDS + lane.PIPELINE_WORDS + lane.COMPARED_WORDS + 1
SMALLEST_COMPARED = 254


def lane_streams(aggressor1, aggressor2):
    return lanemeas.prbs7(8 * WORDS, state=0x7F), aggressor1, aggressor2


def every_window_sees_all_polarities(victim, aggressor1, aggressor2):
    """Wherever the RX latency puts the lane's compared bits, all eight polarities must land on them."""
    last_first = 8 * (lane.SETTLE_WORDS + lane.PIPELINE_WORDS)
    for first in range(0, last_first + 1):
        if len(txbench.polarity_combinations(victim, aggressor1, aggressor2, first, SMALLEST_COMPARED)) != 8:
            return False
    return True


# aggressor data
def test_aggressor_bits_are_seeded_and_independent():
    first = txbench.aggressor_bits(400, txbench.AGGRESSOR_SEEDS[0])
    assert np.array_equal(first, txbench.aggressor_bits(400, txbench.AGGRESSOR_SEEDS[0]))
    second = txbench.aggressor_bits(400, txbench.AGGRESSOR_SEEDS[1])
    assert np.count_nonzero(first != second) > 150
    assert set(np.unique(first)) == {0, 1}
    assert 150 < first.sum() < 250
    with pytest.raises(benchkit.BenchError):
        txbench.aggressor_bits(0, 1)


def test_lane_aggressors_reach_all_eight_polarities_on_compared_bits():
    count = 8 * WORDS + 8
    streams = lane_streams(*(txbench.aggressor_bits(count, seed) for seed in txbench.AGGRESSOR_SEEDS))
    assert every_window_sees_all_polarities(*streams)


def test_old_prbs_seeds_never_reach_all_eight_polarities():
    # 0x35 ^ 0x4A is the victim's state, so victim ^ aggressor 1 ^ aggressor 2 is constant
    count = 8 * WORDS + 8
    streams = lane_streams(lanemeas.prbs7(count, state=0x35), lanemeas.prbs7(count, state=0x4A))
    assert not every_window_sees_all_polarities(*streams)
    found = txbench.polarity_combinations(*streams, 40, SMALLEST_COMPARED)
    assert len(found) == 4
    assert {v ^ a ^ b for v, a, b in found} == {0}


def test_polarity_combinations_known_answer_and_range():
    victim = np.array([0, 0, 1, 1, 0, 1])
    first = np.array([0, 1, 0, 1, 1, 1])
    second = np.array([1, 1, 0, 0, 0, 1])
    assert txbench.polarity_combinations(victim, first, second, 1, 4) == {(0, 1, 1), (1, 0, 0), (1, 1, 0), (0, 1, 0)}
    with pytest.raises(benchkit.BenchError):
        txbench.polarity_combinations(victim, first, second, 3, 4)
    with pytest.raises(benchkit.BenchError):
        txbench.polarity_combinations(victim, first, second, -1, 2)


# aggressor sources
def pulse_centres(text, source):
    line = next(row for row in text.splitlines() if row.startswith(source + " "))
    values = line[line.index("PWL(") + 4:line.rindex(")")].split()
    times = np.array([float(x) for x in values[0::2]])
    levels = np.array([1.0 if "{1.0*vdd}" == x else 0.0 for x in values[1::2]])
    wave_t = np.linspace(0, times[-1] + 1e-10, 200001)
    wave = np.interp(wave_t, times, levels)
    rising = lanemeas.crossings(wave_t, wave, 0.5, +1)
    falling = lanemeas.crossings(wave_t, wave, 0.5, -1)
    return 0.5 * (rising + falling)


def test_aggressor_pulses_sit_on_the_victim_slots():
    bits = [1, 0, 0, 1, 1]
    text = txbench.aggressor_sources("ag1", bits, 37e-12, 8)
    ones = pulse_centres(text, "Vag1_a")
    zeros = pulse_centres(text, "Vag1_b")
    slot = lambda k: START + (k + 8) * UI + 37e-12  # noqa: E731
    assert ones == pytest.approx([slot(0), slot(3), slot(4)], abs=0.01e-12)
    assert zeros == pytest.approx([slot(1), slot(2)], abs=0.01e-12)
    assert "{15*res_scale}" in text


def test_aggressor_sources_keep_the_old_call():
    text = txbench.aggressor_sources("ag2", [1, 0])
    assert pulse_centres(text, "Vag2_a") == pytest.approx([START + txbench.AGGRESSOR_PHASE], abs=0.01e-12)


def behavioural_points(text, source):
    line = next(row for row in text.splitlines() if row.startswith(source + " "))
    assert line.split()[1:3] == [source[1:] + "_src", "0"]
    words = [x.strip() for x in line[line.index("pwl(time,") + 9:line.rindex(")")].split(",")]
    times = [float(x) for x in words[0::2]]
    levels = [spice_level(x, 1.0) for x in words[1::2]]
    return np.array(times), np.array(levels)


def crossings_of(times, levels, sign):
    wave_t = np.linspace(0, times[-2] + 1e-10, 400001)
    return lanemeas.crossings(wave_t, np.interp(wave_t, times, levels), 0.5, sign)


def test_behavioural_aggressor_pulses_sit_on_the_victim_slots():
    bits = [1, 0, 0, 1, 1]
    text = txbench.aggressor_sources("ag1", bits, 37e-12, 8, behavioural=True)
    assert "PWL" not in text
    slot = lambda k: START + (k + 8) * UI + 37e-12  # noqa: E731
    for source, slots in (("Bag1_a", [0, 3, 4]), ("Bag1_b", [1, 2])):
        times, levels = behavioural_points(text, source)
        rising, falling = crossings_of(times, levels, +1), crossings_of(times, levels, -1)
        assert 0.5 * (rising + falling) == pytest.approx([slot(k) for k in slots], abs=0.01e-12)
        assert falling - rising == pytest.approx([txbench.AGGRESSOR_WIDTH] * len(slots), abs=0.01e-12)
    assert "{15*res_scale}" in text


@pytest.mark.parametrize("phase", [-1e-12, UI])
def test_aggressor_phase_outside_a_ui_fails(phase):
    with pytest.raises(benchkit.BenchError):
        txbench.aggressor_sources("ag1", [1], phase, 8)


# victim timing from the TX run
def timing_run(phase, latency, spread=(0.0, 1.5e-12, -1.5e-12, 0.8e-12), garbage=(1, 1, 0), stop=None, width=30e-12):
    stop = stop or START + 17 * UI
    t = np.arange(0, stop + 0.05e-12, 0.1e-12)
    slots = np.arange(-6, 18)
    centres = START + slots * UI + phase + np.array([spread[s % 4] for s in slots])
    corners_s = [(0.0, 0.0)]
    for centre in centres:
        half = width / 2
        corners_s += [(centre - half - 2e-12, 0.0), (centre - half + 2e-12, VDD), (centre + half - 2e-12, VDD),
                      (centre + half + 2e-12, 0.0)]
    sent = {slot: 0 for slot in slots}
    for index, bit in enumerate(txbench.TIMING_MARKER):
        sent[latency + index] = bit
    for index, bit in enumerate(garbage):
        sent[-6 + index] = bit
    corners_d = [(0.0, 0.0)]
    for slot, centre in zip(slots, centres):
        level = VDD * sent[slot]
        corners_d += [(centre - 45e-12, corners_d[-1][1]), (centre - 40e-12, level)]
    strobe = np.interp(t, *zip(*corners_s))
    data = np.interp(t, *zip(*corners_d))
    return {"time": t, "v(xtxd.strobe)": strobe, "v(xtxd.data)": data}, stop


@pytest.mark.parametrize("phase, latency, width", [(36e-12, 8, 30e-12), (71e-12, 9, 52e-12), (3e-12, 10, 21e-12)])
def test_strobe_timing_known_answer(phase, latency, width):
    wave, stop = timing_run(phase, latency, width=width)
    found_phase, found_latency = txbench.strobe_timing(wave, VDD, stop)
    assert found_phase == pytest.approx(phase + 0.2e-12, abs=0.05e-12)
    assert found_latency == latency


def test_strobe_timing_across_the_ui_boundary():
    # slots that straddle the boundary must not average to the middle of the UI
    wave, stop = timing_run(99.5e-12, 8, spread=(0.0, 1.5e-12, -1.5e-12, 1.0e-12))
    phase, latency = txbench.strobe_timing(wave, VDD, stop)
    assert phase == pytest.approx(99.75e-12, abs=0.05e-12)
    assert latency == 8


@pytest.mark.parametrize("garble", ["missing", "nan", "stopped", "no marker", "two markers", "no strobes"])
def test_strobe_timing_rejects_garbled_runs(garble):
    wave, stop = timing_run(36e-12, 8)
    if garble == "missing":
        del wave["v(xtxd.data)"]
    elif garble == "nan":
        wave["v(xtxd.data)"][2000] = np.nan
    elif garble == "stopped":
        keep = int(0.8 * wave["time"].size)
        wave = {name: values[:keep] for name, values in wave.items()}
    elif garble == "no marker":
        wave["v(xtxd.data)"] = np.zeros_like(wave["time"])
    elif garble == "two markers":
        wave, stop = timing_run(36e-12, 10, garbage=(0,) * 9 + (1, 1, 0, 1))
    else:
        wave["v(xtxd.strobe)"] = np.zeros_like(wave["time"])
    with pytest.raises(benchkit.BenchError):
        txbench.strobe_timing(wave, VDD, stop)


def timing_text(process):
    class Stub:
        header = "header.spice"
        netlist = "cells.spice"
        values = {"process": process}

    return txbench.timing_deck(Stub(), {"drive": txbench.LONG_DRIVE, "width": txbench.LONG_WIDTH})


def test_timing_deck_runs_the_victim_tx_long_enough():
    text, stop = timing_text("ff")
    assert stop >= START + (txbench.TIMING_LATENCY_MAX + len(txbench.TIMING_MARKER)) * UI + UI / 2
    assert "write timing.raw v(xtxd.strobe) v(xtxd.data)" in text
    assert " tx_lane" in text and "channel_long" in text
    assert ".tran 1.5p " in text


def strobe_and_current(delay, count=8, width=30e-12, step=0.5e-12):
    t = np.arange(0, txbench.START + (count + 2) * txbench.UI, step)
    strobe = np.zeros_like(t)
    current = np.zeros_like(t)
    for index in range(count):
        centre = txbench.START + (index + 0.4) * txbench.UI
        strobe[np.abs(t - centre) < width / 2] = 0.7
        sign = 1 if index % 2 else -1
        current += sign * 0.01 * np.exp(-0.5 * ((t - centre - delay) / 8e-12) ** 2)
    return {"time": t, "v(xtxd.strobe)": strobe, "i(vsense)": current}


def test_coil_delay_known_answer():
    wave = strobe_and_current(60e-12)
    stop = wave["time"][-1]
    assert txbench.coil_delay(wave, 0.7, stop) == pytest.approx(60e-12, abs=0.5e-12)
    wave = strobe_and_current(25e-12)
    assert txbench.coil_delay(wave, 0.7, stop) == pytest.approx(25e-12, abs=0.5e-12)


def test_coil_delay_needs_the_current():
    wave = strobe_and_current(60e-12)
    del wave["i(vsense)"]
    with pytest.raises(benchkit.BenchError):
        txbench.coil_delay(wave, 0.7, wave["time"][-1])


def test_coil_delay_rejects_a_garbled_current():
    wave = strobe_and_current(60e-12)
    wave["i(vsense)"][100] = np.nan
    with pytest.raises(benchkit.BenchError):
        txbench.coil_delay(wave, 0.7, wave["time"][-1])


# behavioural sources
def source_lines(text, prefix):
    return {line.split()[0][1:]: line for line in text.splitlines() if line.startswith(prefix)}


def spice_level(word, vdd=VDD):
    return eval(word.strip("{}"), {"vdd": vdd}) if "vdd" in word else float(word)


def pwl_wave(line, t):
    values = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return np.interp(t, [float(x) for x in values[0::2]], [spice_level(x) for x in values[1::2]])


def pulse_wave(line, t):
    low, high, delay, rise, fall, width, period = line[line.index("PULSE(") + 6:line.rindex(")")].split()
    low, high = spice_level(low), spice_level(high)
    delay, rise, fall, width, period = (float(x) for x in (delay, rise, fall, width, period))
    shape = np.interp(np.mod(t - delay, period), [0, rise, rise + width, rise + width + fall, period], [0, 1, 1, 0, 0])
    return np.where(t < delay, low, low + (high - low) * shape)


def test_behavioural_clocks_match_the_pulse_sources():
    t = np.linspace(0, 2e-9, 40001)
    plain = source_lines(txbench.clock_sources(), "V")
    behavioural = source_lines(txbench.clock_sources(behavioural=True), "B")
    assert sorted(plain) == sorted(behavioural) == ["ck", "ckb", "ph0", "ph1", "ph2", "ph3"]
    for name in plain:
        assert evaluate(behavioural[name], t, VDD) == pytest.approx(pulse_wave(plain[name], t), abs=1e-9), name


def test_behavioural_words_and_aggressors_match_the_pwl_sources():
    t = np.linspace(0, 8e-9, 80001)
    bits = lanemeas.prbs7(48, state=0x7F)
    for text, behavioural in ((txbench.word_sources("txd", bits), txbench.word_sources("txd", bits, behavioural=True)),
                              (txbench.aggressor_sources("ag1", bits[:20], 37e-12, 2),
                               txbench.aggressor_sources("ag1", bits[:20], 37e-12, 2, behavioural=True))):
        plain, smooth = source_lines(text, "V"), source_lines(behavioural, "B")
        assert sorted(plain) == sorted(smooth) and plain
        for name in plain:
            assert evaluate(smooth[name], t, VDD) == pytest.approx(pwl_wave(plain[name], t), abs=1e-9), name


def test_serialiser_state_holds_the_word_on_the_slave_latches():
    lines = txbench.serialiser_state("txd", [1, 0, 0, 0, 0, 0, 0, 1]).splitlines()
    assert lines[0] == ".ic v(xtxd.xser8.slave0)=0"
    assert lines[1] == ".ic v(xtxd.xser8.slave1)={vdd}"
    assert lines[7] == ".ic v(xtxd.xser8.slave7)=0"
    assert len(lines) == 8


@pytest.mark.parametrize("word", [[1] * 7, [1] * 9, [0, 1, 2, 0, 0, 0, 0, 0], []])
def test_serialiser_state_rejects_a_bad_word(word):
    with pytest.raises(benchkit.BenchError):
        txbench.serialiser_state("txd", word)


def test_serialiser_slave_nodes_exist():
    lines = benchkit.netcheck.logical_lines((benchkit.ROOT / "analog" / "ser8to4.sp").read_text())
    drains = {line.split()[1] for line in lines if line.split()[0].startswith("N")}
    assert {f"slave{lane}" for lane in range(8)} <= drains
    tx = benchkit.netcheck.logical_lines((benchkit.ROOT / "analog" / "levels" / "tx_lane.sp").read_text())
    assert any(line.split()[0] == "Xser8" for line in tx)


def test_timing_deck_starts_the_word_register_on_ones():
    text, _ = timing_text("ss")
    assert text.count(".ic v(xtxd.xser8.slave") == 8
    assert ".ic v(xtxd.xser8.slave3)=0" in text
    assert text.index(".ic v(xtxd.xser8.slave0)") < text.index(".tran ")


# 4:1 serialiser inputs
def test_serialiser_sources_hold_each_bit_across_the_edge_that_takes_it():
    bits = [1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0, 0, 0, 0, 1, 1]
    lines = source_lines(txbench.serialiser_sources(bits), "B")
    assert sorted(lines) == ["q0", "q1", "q2", "q3"]
    t = np.linspace(0, txbench.slot_start(len(bits)), 40001)
    for lane in range(4):
        level = evaluate(lines[f"q{lane}"], t, VDD)
        for group in range(len(bits) // 4):
            # q0 and q1 are taken on ph2 ahead of their group, q2 and q3 on ph0
            edge = txbench.slot_start(4 * group - 2 if lane < 2 else 4 * group)
            for when in (edge - txbench.UI, edge, edge + 0.9 * txbench.UI):
                if when >= 0:
                    assert np.interp(when, t, level) == pytest.approx(VDD * bits[4 * group + lane]), (lane, group)
    assert f"Rq3 q3_src q3 {txbench.SOURCE_OHMS}" in txbench.serialiser_sources(bits)


@pytest.mark.parametrize("bits", [[1, 0, 1], [1, 0, 1, 0, 1], [1, 0, 2, 0], []])
def test_serialiser_sources_take_whole_groups_of_bits(bits):
    with pytest.raises(benchkit.BenchError):
        txbench.serialiser_sources(bits)


def test_slot_start_is_the_phase_source_rise():
    assert txbench.slot_start(0) == txbench.PHASE0
    assert txbench.slot_start(6) == pytest.approx(txbench.PHASE0 + 6 * txbench.UI)
