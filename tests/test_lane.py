from types import SimpleNamespace

import numpy as np
import pytest

import benchkit
import lane
import lanemeas
import plots
import txbench

VDD = 0.7
CTX = SimpleNamespace(vdd=VDD)
UI = lane.UI
WORD = lane.WORD
COMPARED = 12
WORDS = lane.SETTLE_WORDS + lane.PIPELINE_WORDS + COMPARED + 1
STOP = WORDS * WORD + txbench.START
STEP = 0.5e-12
PATTERN = lanemeas.prbs7(127)

# synthetic lane
CK_FIRST = 20e-12
CKB_SKEW = 3e-12
EVEN_DELAY = 6e-12
ODD_DELAY = 4e-12
PEAK_AFTER = 2e-12
LOBE_WIDTH = 20e-12
AMPLITUDE = 0.040
VICTIM_PHASE = 30e-12
VICTIM_LATENCY = 8
FIRST_BIT = -14
CK4_FIRST = 70e-12
FAR_FIRST = 60e-12
CURRENTS = {"i(vtx)": 1e-3, "i(vrx)": 2e-3, "i(vctx)": 4e-3, "i(vcrx)": 8e-3}


def ramp_wave(t, rises, falls, edge):
    """A logic signal from VDD/2 crossings, with linear edges of the given 0-100 % time."""
    corners = [(0.0, 0.0)]
    events = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    for when, level in events:
        corners.append((when - edge / 2, VDD * (1 - level)))
        corners.append((when + edge / 2, VDD * level))
    times, values = zip(*corners)
    return np.interp(t, times, values)


def lobe_shape(x):
    """Raised cosine, zero outside +-LOBE_WIDTH, LOBE_WIDTH wide at half height, area LOBE_WIDTH."""
    inside = np.abs(x) < LOBE_WIDTH
    return np.where(inside, np.cos(np.pi * x / (2 * LOBE_WIDTH)) ** 2, 0.0)


def instants_of(t_stop=STOP, even_delay=EVEN_DELAY, odd_delay=ODD_DELAY):
    periods = np.arange(int(t_stop / (2 * UI)) + 1)
    even = CK_FIRST + periods * 2 * UI
    odd = even + UI + CKB_SKEW
    return even, odd, np.sort(np.concatenate([even + even_delay, odd + odd_delay]))


def synthetic(order="even first", weak=None, weak_amplitude=0.025, far_duty=0.0, far_jitter=0.0, flip=None,
              valid=None, odd_peak_after=PEAK_AFTER):
    t = np.arange(0, STOP + STEP / 2, STEP)
    even, odd, instants = instants_of()
    odd_instants = set(np.round((odd + ODD_DELAY) * 1e15).astype(int))
    wave = {"time": t}
    wave["v(xrx.ck)"] = ramp_wave(t, even, even + UI, 10e-12)
    wave["v(xrx.ckb)"] = ramp_wave(t, odd, odd + UI, 10e-12)

    # doublets: leading lobe of the other sign, trailing lobe peaking just after the sampling instant
    diff = np.zeros_like(t)
    for index, when in enumerate(instants):
        bit = PATTERN[(index + FIRST_BIT) % 127]
        sign = 2 * bit - 1
        amplitude = weak_amplitude if index == weak else AMPLITUDE
        centre = when + (odd_peak_after if int(round(when * 1e15)) in odd_instants else PEAK_AFTER)
        near = np.abs(t - centre) < 3 * LOBE_WIDTH
        diff[near] += sign * amplitude * (lobe_shape(t[near] - centre) - lobe_shape(t[near] - centre + 2 * LOBE_WIDTH))
    wave["v(xrx.sl_p)"] = 0.45 + diff / 2
    wave["v(xrx.sl_n)"] = 0.45 - diff / 2

    # demux words, changing 100 ps after each ck4 rising edge
    ck4 = CK4_FIRST + np.arange(int(STOP / WORD) + 1) * WORD
    wave["v(xrx.ck4)"] = ramp_wave(t, ck4, ck4 + WORD / 2, 10e-12)
    outputs = {f"v({side}{k})": np.zeros_like(t) for side in ("even", "odd") for k in range(4)}
    first, second = ("even", "odd") if order == "even first" else ("odd", "even")
    for word, edge in enumerate(ck4):
        bits = PATTERN[(8 * word + np.arange(8)) % 127].copy()
        if flip is not None and word == flip[0]:
            bits[flip[1]] ^= 1
        held = (t >= edge + 100e-12) & (t < edge + WORD + 100e-12)
        for k in range(4):
            outputs[f"v({first}{k})"][held] = VDD * bits[2 * k]
            outputs[f"v({second}{k})"][held] = VDD * bits[2 * k + 1]
        if valid is not None:
            wrong = held & ~((t >= edge + valid[0]) & (t < edge + valid[1]))
            for name in outputs:
                outputs[name][wrong] = VDD - outputs[name][wrong]
    wave.update(outputs)

    # supplies draw constant currents, so ngspice reports them negative
    for name, current in CURRENTS.items():
        wave[name] = np.full_like(t, -current)

    # far-end clock
    rng = np.random.default_rng(5)
    rises = FAR_FIRST + np.arange(int(STOP / (2 * UI)) + 1) * 2 * UI
    falls = rises + UI + far_duty + rng.uniform(-far_jitter, far_jitter, rises.size)
    wave["v(r4)"] = ramp_wave(t, rises, falls, 8e-12)
    return wave


def run_measure(wave, delay=(EVEN_DELAY, ODD_DELAY), aggressors=None):
    data_bits = lanemeas.prbs7(8 * WORDS)
    return lane.measure(wave, CTX, data_bits, STOP, delay, COMPARED, aggressors)


def window_instants():
    _, _, instants = instants_of()
    start = txbench.START + lane.SETTLE_WORDS * WORD
    return np.nonzero(instants >= start)[0]


@pytest.fixture(scope="module")
def clean():
    return synthetic()


# demux stream
@pytest.mark.parametrize("order", ["even first", "odd first"])
def test_demux_stream_known_words_in_both_orders(order):
    wave = synthetic(order=order)
    streams = lane.demux_stream(wave, VDD, 1.5e-9, 3)
    first_edge = CK4_FIRST + 2 * WORD
    assert first_edge >= 1.5e-9
    assert streams[order].size == 24
    expected = PATTERN[(8 * 2 + np.arange(streams[order].size)) % 127]
    assert np.array_equal(streams[order], expected)
    other = "odd first" if order == "even first" else "even first"
    assert np.count_nonzero(streams[other] != expected) > 10


def test_demux_stream_samples_half_a_word_after_ck4():
    # Each word is right only from 300 to 500 ps after its ck4 edge and inverted elsewhere.
    wave = synthetic(valid=(300e-12, 500e-12))
    stream = lane.demux_stream(wave, VDD, 1.5e-9, 2)["even first"]
    assert stream.size == 16
    assert np.array_equal(stream, PATTERN[16:32])


@pytest.mark.parametrize("garble", ["missing", "nan", "backwards", "empty"])
def test_demux_stream_rejects_garbled_runs(clean, garble):
    wave = dict(clean)
    start, words = 1.5e-9, 3
    if garble == "missing":
        del wave["v(odd3)"]
    elif garble == "nan":
        wave["v(even1)"] = wave["v(even1)"].copy()
        wave["v(even1)"][3000] = np.nan
    elif garble == "backwards":
        wave["time"] = wave["time"].copy()
        wave["time"][[100, 101]] = wave["time"][[101, 100]]
    else:
        start = clean["time"][-1]
    with pytest.raises(benchkit.BenchError):
        lane.demux_stream(wave, VDD, start, words)


def test_demux_stream_counts_words_from_the_first_edge_after_the_start(clean):
    # The window starts just past an edge, so the last word's edge lies nearly a word past
    # start + words - 1 words; every word must still be kept.
    start = CK4_FIRST + 2 * WORD + 1e-12
    words = int((clean["time"][-1] - start) / WORD) - 1
    stream = lane.demux_stream(clean, VDD, start, words)["even first"]
    assert stream.size == 8 * words
    assert np.array_equal(stream, PATTERN[(8 * 3 + np.arange(8 * words)) % 127])
    with pytest.raises(benchkit.BenchError):
        lane.demux_stream(clean, VDD, start, words + 2)


# sampling instants
def test_sampling_instants_use_each_slicer_edge_and_aperture(clean):
    times = lane.sampling_instants(clean, VDD, 1e-9, 2e-9, (EVEN_DELAY, ODD_DELAY))
    even = CK_FIRST + np.arange(20) * 2 * UI + EVEN_DELAY
    odd = CK_FIRST + np.arange(20) * 2 * UI + UI + CKB_SKEW + ODD_DELAY
    expected = np.sort(np.concatenate([even, odd]))
    expected = expected[(expected >= 1e-9) & (expected < 2e-9)]
    assert times == pytest.approx(expected, abs=0.01e-12)
    swapped = lane.sampling_instants(clean, VDD, 1e-9, 2e-9, (ODD_DELAY, EVEN_DELAY))
    assert np.abs(swapped - expected).max() == pytest.approx(2e-12, abs=0.01e-12)


def test_sampling_instants_scalar_delay_moves_both(clean):
    times = lane.sampling_instants(clean, VDD, 1e-9, 2e-9, 5e-12)
    assert times[0] == pytest.approx(CK_FIRST + 5 * 2 * UI + 5e-12, abs=0.01e-12)
    assert times[1] - times[0] == pytest.approx(UI + CKB_SKEW, abs=0.01e-12)


@pytest.mark.parametrize("garble", ["missing", "nan", "empty"])
def test_sampling_instants_reject_garbled_runs(clean, garble):
    wave = dict(clean)
    start, stop = 1e-9, 2e-9
    if garble == "missing":
        del wave["v(xrx.ckb)"]
    elif garble == "nan":
        wave["v(xrx.ck)"] = np.full_like(wave["time"], np.nan)
    else:
        start, stop = STOP + 1e-9, STOP + 2e-9
    with pytest.raises(benchkit.BenchError):
        lane.sampling_instants(wave, VDD, start, stop, 0.0)


# far-end clock
@pytest.mark.parametrize("duty", [-4e-12, 0.0, 4e-12])
def test_far_clock_duty_shift_is_no_fault(duty):
    wave = synthetic(far_duty=duty, far_jitter=1.5e-12)
    start = txbench.START + lane.SETTLE_WORDS * WORD
    faults, periods, rise = lane.far_clock(wave["time"], wave["v(r4)"], VDD, start, 96)
    assert (faults, periods) == (0, 47)
    assert rise.max() == pytest.approx(0.6 * 8e-12, rel=0.02)


def test_far_clock_window_starts_half_a_ui_before_the_rising_edge():
    # A window that starts a UI before the rising edge puts its ends on the 50 % falling edges,
    # where a picosecond of jitter moves an edge between periods.
    wave = synthetic(far_jitter=1.5e-12)
    t, far = wave["time"], wave["v(r4)"]
    rising, falling = lanemeas.edges(t, far, 0.3 * VDD, 0.7 * VDD)
    first = rising[rising >= txbench.START + lane.SETTLE_WORDS * WORD][0]
    on_the_falls, _ = lanemeas.edge_faults(rising, falling, 2 * UI, first - UI, first - UI + 47 * 2 * UI)
    assert on_the_falls > 0
    faults, _, _ = lane.far_clock(t, far, VDD, txbench.START + lane.SETTLE_WORDS * WORD, 96)
    assert faults == 0


def test_far_clock_counts_a_missing_edge():
    wave = synthetic()
    t = wave["time"]
    far = wave["v(r4)"].copy()
    gap = (t > FAR_FIRST + 20 * 2 * UI - 20e-12) & (t < FAR_FIRST + 20 * 2 * UI + 2 * UI - 20e-12)
    far[gap] = 0.0
    faults, _, _ = lane.far_clock(t, far, VDD, txbench.START + lane.SETTLE_WORDS * WORD, 96)
    assert faults == 2


# victim bits behind the instants
def test_victim_bits_follow_the_comparison_lag():
    _, _, instants = instants_of()
    chosen = window_instants()[:40]
    lag = (chosen[0] + FIRST_BIT) % 127
    indices = lane.victim_bits(instants[chosen], lag, VICTIM_PHASE, VICTIM_LATENCY)
    assert np.array_equal(indices, chosen + FIRST_BIT)
    later = lane.victim_bits(instants[chosen] + 127 * UI, lag, VICTIM_PHASE, VICTIM_LATENCY)
    assert np.array_equal(later, chosen + FIRST_BIT + 127)


# whole measurement
def expected_sample(amplitude, move=0.0):
    return amplitude * np.cos(np.pi * (PEAK_AFTER - move) / (2 * LOBE_WIDTH)) ** 2 * 1e3


@pytest.mark.parametrize("order", ["even first", "odd first"])
def test_measure_known_answer(order):
    weak = int(window_instants()[10])
    wave = synthetic(order=order, weak=weak)
    figures, picked = run_measure(wave)
    assert picked == order
    assert figures["errors"] == 0
    assert figures["bits"] == 8 * COMPARED
    assert figures["sampled_bits"] == 8 * COMPARED
    assert figures["margin_mv"] == pytest.approx(expected_sample(0.025), abs=0.05)
    assert figures["margin_early_mv"] == pytest.approx(expected_sample(0.025, -1e-12), abs=0.05)
    assert figures["margin_late_mv"] == pytest.approx(expected_sample(0.025, 1e-12), abs=0.05)
    assert figures["lobe_area_mv_ps"] == pytest.approx(AMPLITUDE * LOBE_WIDTH * 1e15, rel=0.01)
    assert figures["lobe_area_min_mv_ps"] == pytest.approx(0.025 * LOBE_WIDTH * 1e15, rel=0.01)
    assert figures["lobe_width_ps"] == pytest.approx(LOBE_WIDTH * 1e12, rel=0.01)
    assert figures["aperture_ps"] == pytest.approx(6.0)
    assert figures["aperture_odd_ps"] == pytest.approx(4.0)
    data = VDD * (CURRENTS["i(vtx)"] + CURRENTS["i(vrx)"]) * UI * 1e12
    clock = VDD * (CURRENTS["i(vctx)"] + CURRENTS["i(vcrx)"]) * UI * 1e12
    assert figures["data_lane_pj_per_bit"] == pytest.approx(data, rel=1e-3)
    assert figures["clock_lane_pj_per_bit"] == pytest.approx(clock, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(data + clock / 8, rel=1e-3)
    assert figures["far_clock_edge_faults"] == 0
    assert figures["far_clock_periods"] == 8 * COMPARED // 2 - 1


def test_measure_times_each_slicer_against_its_lobe():
    # each lobe rises from zero LOBE_WIDTH ahead of its peak, which lies PEAK_AFTER after the instant
    figures, _ = run_measure(synthetic())
    assert figures["timing_even_ps"] == pytest.approx((LOBE_WIDTH - PEAK_AFTER) * 1e12, abs=0.02)
    assert figures["timing_odd_ps"] == pytest.approx((LOBE_WIDTH - PEAK_AFTER) * 1e12, abs=0.02)
    moved, _ = run_measure(synthetic(odd_peak_after=-1.5e-12))
    assert moved["timing_even_ps"] == pytest.approx((LOBE_WIDTH - PEAK_AFTER) * 1e12, abs=0.02)
    assert moved["timing_odd_ps"] == pytest.approx((LOBE_WIDTH + 1.5e-12) * 1e12, abs=0.02)
    # the odd slicer now samples 1.5 ps past its peak, the even one 2 ps ahead of its own
    assert moved["margin_odd_mv"] == pytest.approx(AMPLITUDE * np.cos(np.pi * 1.5e-12 / (2 * LOBE_WIDTH)) ** 2 * 1e3,
                                                   abs=0.05)
    assert moved["margin_even_mv"] == pytest.approx(expected_sample(AMPLITUDE), abs=0.05)
    assert moved["margin_odd_early_mv"] > moved["margin_odd_mv"] > moved["margin_odd_late_mv"]
    assert moved["margin_even_early_mv"] < moved["margin_even_mv"] < moved["margin_even_late_mv"]
    assert moved["margin_mv"] == min(moved["margin_even_mv"], moved["margin_odd_mv"])


@pytest.mark.parametrize("offset", [10, 11])
def test_measure_finds_the_weak_sample_on_either_slicer(offset):
    # consecutive instants belong to opposite slicers
    weak = int(window_instants()[offset])
    figures, _ = run_measure(synthetic(weak=weak, weak_amplitude=0.018))
    assert figures["margin_mv"] == pytest.approx(expected_sample(0.018), abs=0.05)
    # consecutive instants in the window alternate even, odd from an even one
    weak_slicer, other = ("even", "odd") if offset % 2 == 0 else ("odd", "even")
    assert figures[f"margin_{weak_slicer}_mv"] == pytest.approx(expected_sample(0.018), abs=0.05)
    assert figures[f"margin_{other}_mv"] == pytest.approx(expected_sample(AMPLITUDE), abs=0.05)


def test_measure_with_swapped_apertures_reads_off_the_peak():
    weak = int(window_instants()[10])
    wave = synthetic(weak=weak)
    right, _ = run_measure(wave)
    swapped, _ = run_measure(wave, delay=(ODD_DELAY, EVEN_DELAY))
    assert swapped["margin_mv"] < right["margin_mv"] - 0.5


@pytest.mark.parametrize("flip", [(11, 2), (14, 7)])
def test_measure_counts_a_demux_error(flip):
    figures, _ = run_measure(synthetic(flip=flip))
    assert figures["errors"] == 1


def test_measure_aggressor_polarities():
    seeds = txbench.AGGRESSOR_SEEDS
    first, second = (txbench.aggressor_bits(8 * WORDS + 8, seed) for seed in seeds)
    figures, _ = run_measure(synthetic(), aggressors=(first, second, VICTIM_PHASE, VICTIM_LATENCY))
    assert figures["aggressor_polarities"] == 8
    quiet = np.zeros(8 * WORDS + 8, dtype=int)
    with pytest.raises(benchkit.BenchError):
        run_measure(synthetic(), aggressors=(quiet, quiet, VICTIM_PHASE, VICTIM_LATENCY))


@pytest.mark.parametrize("garble", ["missing", "nan", "backwards", "stopped", "window"])
def test_measure_rejects_garbled_runs(clean, garble):
    wave = dict(clean)
    words = COMPARED
    if garble == "missing":
        del wave["v(xrx.sl_n)"]
    elif garble == "nan":
        wave["v(r4)"] = wave["v(r4)"].copy()
        wave["v(r4)"][5000] = np.nan
    elif garble == "backwards":
        wave["time"] = wave["time"][::-1].copy()
    elif garble == "stopped":
        keep = int(0.8 * wave["time"].size)
        wave = {name: values[:keep] for name, values in wave.items()}
    else:
        words = WORDS
    with pytest.raises(benchkit.BenchError):
        lane.measure(wave, CTX, lanemeas.prbs7(8 * WORDS), STOP, (EVEN_DELAY, ODD_DELAY), words)


def test_measure_rejects_a_stream_that_is_not_the_pattern(clean):
    with pytest.raises(benchkit.BenchError):
        lane.measure(clean, CTX, lanemeas.prbs7(8 * WORDS, state=0x35), STOP, 0.0, COMPARED)


# plots from a lane run
def write_raw(path, wave):
    names = list(wave)
    lines = ["Title: synthetic lane", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {wave['time'].size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([wave[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def test_plots_draw_from_a_lane_run(tmp_path):
    write_raw(tmp_path / "lane.raw", synthetic())
    (tmp_path / "aperture_ps.txt").write_text("6.000 4.000\n")
    out = tmp_path / "plots"
    out.mkdir()
    assert plots.main(["--corner", "tt", "--run", str(tmp_path), "--out", str(out)]) == 0
    assert (out / "lane_eye.png").stat().st_size > 1000
    assert (out / "lane_phase_scan.png").stat().st_size > 1000


def test_phase_scan_peaks_where_the_lobes_peak(clean):
    t = clean["time"]
    diff = clean["v(xrx.sl_p)"] - clean["v(xrx.sl_n)"]
    instants = lane.sampling_instants(clean, VDD, 4e-9, 12e-9, (EVEN_DELAY, ODD_DELAY))
    offsets = np.arange(-4, 7, 1) * 1e-12
    smallest, _ = plots.phase_scan(t, diff, instants, PATTERN, offsets)
    assert offsets[int(np.argmax(smallest))] == pytest.approx(PEAK_AFTER)


def test_plots_reject_a_garbled_aperture_file(tmp_path):
    write_raw(tmp_path / "lane.raw", synthetic())
    (tmp_path / "aperture_ps.txt").write_text("6.0 4.0 2.0\n")
    with pytest.raises(benchkit.BenchError):
        plots.main(["--corner", "tt", "--run", str(tmp_path), "--out", str(tmp_path)])


# deck structure
class Stub:
    header = "corner.spice"
    netlist = "cells.spice"
    vdd = VDD
    values = {"process": "tt"}


def late_parameter_names(text, names=("vdd", "cap_scale", "res_scale", "wire_scale", "cwire")):
    """Instance lines that pass a parameter's name as a net at or past the hundredth token.

    ngspice braces such a token into a parameter reference, which leaves the net unconnected.
    """
    found = []
    for line in benchkit.netcheck.logical_lines(text):
        words = line.split()
        if words[0][0].upper() == "X":
            found += [(words[0], word) for word in words[100:] if word.lower() in names]
    return found


def test_lane_deck_wires_rx_lane_port_for_port():
    text, data_bits, aggressors, stop = lane.deck_text(Stub(), dict(lane.CODES, delay=17, skew=1), WORDS, (36e-12, 8))
    ports = benchkit.netcheck.subcircuits((benchkit.ROOT / "analog" / "levels" / "rx_lane.sp").read_text())["rx_lane"]["ports"]
    line = next(row for row in benchkit.netcheck.logical_lines(text) if row.startswith("Xrx "))
    nets = line.split()[1:-1]
    assert len(nets) == len(ports)
    wiring = dict(zip(ports, nets))
    assert [wiring[f"eb{k}"] for k in (1, 17, 127)] == ["enb1", "enb17", "enb127"]
    assert "Renb_enb17 enb17 0 1000" in text and "Renb_enb18 enb18 vdd_rx 1000" in text
    assert wiring["even0"] == "even0" and wiring["odd3"] == "odd3"
    assert late_parameter_names(text) == []
    assert len(aggressors) == 2 and all(len(bits) == 8 * WORDS + 8 for bits in aggressors)
    assert stop == pytest.approx(STOP)


def test_lane_deck_sources_set_no_breakpoints():
    text, data_bits, _, stop = lane.deck_text(Stub(), dict(lane.CODES, delay=17, skew=1), WORDS, (36e-12, 8))
    assert "PULSE(" not in text
    ramps = [row for row in text.splitlines() if "PWL(" in row]
    assert [row.split()[0] for row in ramps] == ["Vtx", "Vctx"]
    assert all(len(row[row.index("PWL(") + 4:row.rindex(")")].split()) == 4 for row in ramps)
    assert text.count(" tx_lane\n") == 2
    clock = next(row for row in text.splitlines() if row.startswith("Bph3 "))
    assert "floor(" in clock
    line = next(row for row in text.splitlines() if row.startswith("Btxd_d3 "))
    assert float(line[line.index("pwl(time,") + 9:].split(",")[-2]) > stop
    saved = next(row for row in text.splitlines() if row.startswith("save ")).split()[1:]
    written = next(row for row in text.splitlines() if row.startswith("write ")).split()[2:]
    assert saved == written and "v(xrx.sl_p)" in saved and "i(Vsense)" in saved


def test_aperture_clock_deck_drives_the_delay_line_at_mid_code():
    import aperture

    text = aperture.clock_deck(Stub())
    line = next(row for row in benchkit.netcheck.logical_lines(text) if row.startswith("Xdelay "))
    nets = line.split()[1:-1]
    assert len(nets) == 1 + 127 + 4 + 4
    assert nets[-4:] == ["ck", "ckb", "vdd_rx", "0"]
    assert "Renb_enb64 enb64 0 1000" in text and "Renb_enb65 enb65 vdd_rx 1000" in text
    assert late_parameter_names(text) == []


def test_nodesets_from_the_first_point():
    wave = {"time": np.array([0.0, 1e-13]), "v(a)": np.array([0.35, 0.4]), "v(n.x#t)": np.array([1.0, 1.0]),
            "i(v1)": np.array([1e-3, 1e-3]), "v(x.b)": np.array([0.7, 0.0])}
    assert lane.nodesets(wave).splitlines() == [".nodeset v(a)=3.500000e-01", ".nodeset v(x.b)=7.000000e-01"]


def test_nodesets_reject_a_bad_point():
    with pytest.raises(benchkit.BenchError):
        lane.nodesets({"time": np.array([0.0, 1.0]), "v(a)": np.array([np.nan, 0.0])})
    with pytest.raises(benchkit.BenchError):
        lane.nodesets({"time": np.array([0.0, 1.0]), "i(v1)": np.array([0.0, 0.0])})


def test_run_lane_needs_one_options_and_tran_line():
    with pytest.raises(benchkit.BenchError):
        lane.run_lane(Stub(), "* deck\n.tran 2p 1n\n.end\n")
    with pytest.raises(benchkit.BenchError):
        lane.run_lane(Stub(), f"* deck\n{lane.OPTIONS}\n.end\n")


def test_lane_deck_ramps_the_transmitters_and_states_the_receiver_latches():
    text, *_ = lane.deck_text(Stub(), dict(lane.CODES, delay=17, skew=1), WORDS, (36e-12, 8))
    ramp = f"PWL(0 0 {benchkit.SUPPLY_RAMP:.3e} {{vdd}})"
    assert f"Vtx vdd_tx 0 {ramp}" in text and f"Vctx vdd_ctx 0 {ramp}" in text
    assert "Vrx vdd_rx 0 {vdd}" in text and "Vcrx vdd_crx 0 {vdd}" in text
    assert ".ic v(xclk" not in text
    assert ".ic v(xrx.qe)=0" in text and ".ic v(xrx.qeb)={vdd}" in text
    assert text.index(".ic v(xrx.qob)") < text.index(lane.OPTIONS)


def test_receiver_latch_states_name_real_nodes_in_opposite_pairs():
    receiver = benchkit.netcheck.logical_lines((benchkit.ROOT / "analog" / "levels" / "rx_lane.sp").read_text())
    assert any(line.split()[0] == "Xeven" and line.split()[10:12] == ["qe", "qeb"] for line in receiver)
    assert any(line.split()[0] == "Xodd" and line.split()[10:12] == ["qo", "qob"] for line in receiver)
    states = lane.LATCH_STATES
    assert sorted(states) == ["xrx.qe", "xrx.qeb", "xrx.qo", "xrx.qob"]
    for first, second in (("xrx.qe", "xrx.qeb"), ("xrx.qo", "xrx.qob")):
        assert {states[first], states[second]} == {0, 1}


def test_run_lane_tries_the_run_shunt_first():
    assert lane.OP_ATTEMPTS[:2] == (("1e9", "default"), ("1e9", "klu")) and "rshunt=1e9 klu" in lane.OPTIONS
    assert len(set(lane.OP_ATTEMPTS)) == len(lane.OP_ATTEMPTS)


class RecordingContext:
    """Runs nothing: records each deck and fails the first-solve decks whose shunt is listed."""

    def __init__(self, failing=(), process="tt"):
        self.workdir = benchkit.ROOT / "build" / "unused"
        self.failing = failing
        self.values = {"process": process}
        self.decks = []

    def run_deck(self, name, text, folder=None):
        self.decks.append((name, text))
        if name == "op" and any(f"rshunt={shunt} " in text or f"rshunt={shunt}\n" in text for shunt in self.failing):
            raise lane.spice.SimulationError("no operating point")
        return {"time": np.array([0.0, 1e-13]), "v(a)": np.array([0.25, 0.3])}


DECK = f"* deck\nV1 a 0 0.7\n{lane.OPTIONS}\n.tran 2p 1n\n.end\n"


def test_run_lane_solves_with_the_default_solver_then_runs_with_klu():
    ctx = RecordingContext()
    lane.run_lane(ctx, DECK)
    (first, op_text), (second, run_text) = ctx.decks
    assert first == "op" and second == "lane"
    assert "rshunt=1e9" in op_text and "klu" not in op_text and ".tran 0.1p 0.2p" in op_text
    assert lane.OPTIONS + "\n.nodeset v(a)=2.500000e-01\n" in run_text and ".tran 2p 1n" in run_text


def test_run_lane_falls_back_to_klu_then_firmer_shunts_in_order():
    ctx = RecordingContext(failing=("1e9",))
    lane.run_lane(ctx, DECK)
    tried = [(text.split("rshunt=")[1].split()[0], "klu" in text) for name, text in ctx.decks if name == "op"]
    assert tried == [("1e9", False), ("1e9", True), ("1e6", True)]
    assert ctx.decks[-1][0] == "lane"


def test_run_lane_without_any_operating_point_fails():
    with pytest.raises(benchkit.BenchError):
        lane.run_lane(RecordingContext(failing=[shunt for shunt, _ in lane.OP_ATTEMPTS]), DECK)


def test_timing_errors_known_answer_in_both_orders():
    transistors = {"timing_even_ps": -0.4, "timing_odd_ps": 1.1}
    found = lane.timing_errors(transistors, {"timing_even_ps": 0.3, "timing_odd_ps": 0.6})
    assert found["timing_error_even_ps"] == pytest.approx(0.7)
    assert found["timing_error_odd_ps"] == pytest.approx(-0.5)
    assert found["timing_error_ps"] == pytest.approx(0.7)
    assert found["model_timing_even_ps"] == 0.3
    swapped = lane.timing_errors({"timing_even_ps": 1.1, "timing_odd_ps": -0.4},
                                 {"timing_even_ps": 0.6, "timing_odd_ps": 0.3})
    assert swapped["timing_error_ps"] == pytest.approx(0.7)
    assert swapped["timing_error_even_ps"] == pytest.approx(-0.5)


@pytest.mark.parametrize("model_lane", [{"timing_even_ps": 0.3}, {"timing_even_ps": 0.3, "timing_odd_ps": float("nan")},
                                        {"timing_even_ps": True, "timing_odd_ps": 0.2}, None])
def test_timing_errors_refuse_missing_or_garbled_values(model_lane):
    with pytest.raises(benchkit.BenchError):
        lane.timing_errors({"timing_even_ps": -0.4, "timing_odd_ps": 1.1}, model_lane)


def test_agreement_known_answer_in_both_orders():
    below = lane.agreement(100.0, 90.0)
    above = lane.agreement(100.0, 110.0)
    assert below["margin_error_pct"] == pytest.approx(10.0)
    assert above["margin_error_pct"] == pytest.approx(10.0)
    assert lane.agreement(50.0, 100.0)["margin_error_pct"] == pytest.approx(100.0)
    assert lane.agreement(100.0, 50.0)["margin_error_pct"] == pytest.approx(50.0)
    assert below["model_margin_mv"] == 90.0


@pytest.mark.parametrize("margin, model_margin", [(0.0, 10.0), (-5.0, 10.0), (float("nan"), 10.0),
                                                  (10.0, None), (10.0, "12"), (10.0, float("inf"))])
def test_agreement_refuses_bad_margins(margin, model_margin):
    with pytest.raises(benchkit.BenchError):
        lane.agreement(margin, model_margin)


def test_lane_takes_a_finer_step_at_the_fast_process():
    assert lane.step_for({"process": "ff"}) == "1p"
    assert lane.step_for({"process": "ss"}) == benchkit.STEP == lane.step_for({"process": "tt"})


class Usage:
    def __init__(self, user, system):
        self.ru_utime, self.ru_stime = user, system


def test_cpu_figures_take_the_lane_run_and_every_child():
    found = lane.cpu_figures({"build/lane/tt/op_1e9_default/op.sp": 3.0, "build/lane/tt/lane.sp": 1500.0},
                             Usage(1700.0, 20.0))
    assert found == {"cpu_lane_run_s": 1500.0, "cpu_total_s": 1720.0}


@pytest.mark.parametrize("decks", [{}, {"a/op.sp": 3.0}, {"a/lane.sp": 1.0, "b/lane.sp": 2.0}])
def test_cpu_figures_need_exactly_one_lane_run(decks):
    with pytest.raises(benchkit.BenchError):
        lane.cpu_figures(decks, Usage(1.0, 0.0))
