#!/usr/bin/env python3
"""Forwarded-clock receiver over mismatch seeds, noise and switching neighbours: edges, duty cycle, limiter thresholds."""
import argparse
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import characterise  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
PERIOD = 2 * UI
TX_CELLS = ["ser8to4", "ser4to1", "pulse_gen", "coil_driver"]
RX_CELLS = ["clock_term", "preamp", "limiter", "clock_buffer", "clock_wire", "rx_divider", "delay_input"]
CELLS = TX_CELLS + RX_CELLS
STACKS = ("long", "short")
IDLE = "i"
DUMMY_TAPS = ["1", "1", "2", "2", "3", "3", "4"]

# mismatch
MISMATCH_BLOCKS = ("preamp", "limiter", "clock_buffer")
SIGMA_VT = 12e-3
SEEDS = tuple(range(1, 33))
REAL_TX_SEED = 1000

# Each stack runs once behind a real transmitter on its own distance-mode codes. The seeds
# replay that coil drive, the steady 400 ps pattern of the two terminal voltages, as a Fourier
# series to 160 GHz in a behavioural source at the bench's input, ahead of the coils. That keeps
# the 506 TX devices out of 32 runs, and a PWL replay would put a breakpoint every few
# picoseconds, each of which cuts the step to a tenth.
SHORT_CODES = {"drive": txbench.SHORT_DRIVE, "width": txbench.SHORT_WIDTH}
CODES = {"long": {"drive": txbench.LONG_DRIVE, "width": txbench.LONG_WIDTH}, "short": SHORT_CODES}
PATTERN = 4 * UI
HARMONICS = 64
RECORD_SAMPLES = 512

# windows
# The TX drive repeats within 2 % from about 600 ps, and its start-up edges end near 750 ps.
# The replay is shifted in time so that its first rising edge after the settling time falls one
# UI after it, where the real run's did. The seeds' window then starts half a UI before that
# edge, so a missing first edge counts as a fault.
TX_SETTLE = 800e-12
REPLAY_SETTLE = 150e-12
REPLAY_EDGE = REPLAY_SETTLE + UI
PERIODS = 6

# Noise is one source in series with the coil's rx_a end, fresh Gaussian samples every
# NOISE_STEP, linearly interpolated, with the sigma that gives the .noise rms at the preamp
# output over the band. The source is a behavioural pwl() rather than a PWL source, because
# every point of a PWL source is a breakpoint that cuts the next step to a tenth (25 % more
# steps at a 20 ps grid). The 20 ps grid moves the injected power below about 15 GHz, where
# the limiter still decides.
NOISE_STEP = 20e-12
NOISE_START = 100e6
NOISE_STOP = 50e9
# The hysteretic stage's input, the node whose noise a threshold must stand off, and the
# frequency of its mid-band gain from the pins.
DECISION = "y4"
NOISE_GAIN_HZ = 1e9


# neighbours
# Both data lanes beside the clock lane drive the clock coil's aggressor coils as a bridge would,
# 40 ps pulses through 15 ohm a side centred on the clock coil's own current pulses, each with its
# own seeded data. They start a few bits ahead of the count.
AGGRESSOR_BASE = 7000
AGGRESSOR_LEAD = 5
AGGRESSOR_BITS = 25

# limiter thresholds of each seed on the long-stack code
# Two limiters a seed, each flipped by a preset lobe, then ramped across the threshold 100 ps,
# 3 ns and 100 ns after an edge, in turn up, down, up and down, up, down. Each level is corrected
# for the switching lag at the slope of the ramps, which the nominal limiter's two slopes give.
THRESHOLD_WAITS = (100e-12, 3e-9, 100e-9)
THRESHOLD_LABELS = ("100ps", "3ns", "100ns")
THRESHOLD_SLOPE = characterise.RAMP_MV * 1e-3 / characterise.RAMP_SPANS[0]
THRESHOLD_REACH = 1.6
THRESHOLD_DENSE = 0.4
THRESHOLD_HOLD = 50e-12
THRESHOLD_RETURN = 100e-12
THRESHOLD_MAX_STEP = 500e-12
THRESHOLD_POINT_STEP = 4e-12
# the preset lobe switches the nominal limiter about this long after the run starts
PRESET_EDGE = 40e-12
THRESHOLD_LIMITERS = (("ta", +1), ("tb", -1))
THRESHOLD_OPTIONS = (benchkit.OPTIONS, benchkit.OPTIONS.replace(" klu", ""),
                     benchkit.OPTIONS.replace(" klu", "").replace("method=trap", "method=gear"))

# lobe margin: the trailing lobe that switched the limiter lies within this window about its edge
LOBE_BEFORE = 60e-12
LOBE_AFTER = 10e-12


# measurement

def window_start(rising, settle):
    """The count starts half a UI before the first rising edge at or after settle."""
    rising = np.asarray(rising, dtype=float)
    later = rising[rising >= settle]
    if later.size == 0:
        raise lanemeas.MeasurementError("no rising edge after the settling time")
    return float(later[0]) - UI / 2


def far_end(t, v, vdd, settle, periods, start=None):
    """Missing or extra edges and duty cycle over a fixed count of periods at one far-end tap.

    Without start, the window starts from the first rising edge after settle.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    rising, falling = lanemeas.edges(t, v, 0.3 * vdd, 0.7 * vdd)
    if start is None:
        try:
            start = window_start(rising, settle)
        except lanemeas.MeasurementError:
            # a dead clock still gets its periods counted, all of them faulty
            start = settle
    stop = start + periods * PERIOD
    if stop > t[-1]:
        raise lanemeas.MeasurementError(f"the window ends at {stop:.4e} s, after the run")
    faults, counted = lanemeas.edge_faults(rising, falling, PERIOD, start, stop)
    if counted != periods:
        raise lanemeas.MeasurementError(f"{counted} periods counted of {periods}")
    result = {"faults": faults, "start": start, "stop": stop}
    result.update(duty_error(rising, falling, start, stop) if faults == 0 else {"dcd": np.nan, "dcd_period": np.nan})
    return result


def duty_error(rising, falling, start, stop):
    """Half the difference of high and low time, over whole periods from each rising edge.

    dcd comes from the mean high and low times over the window, which weighs the two TX slot
    pairs equally and is what the odd slicer's skew trim can remove. dcd_period is the worst
    single period.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    rising = rising[(rising >= start) & (rising < stop)]
    highs, lows = [], []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise lanemeas.MeasurementError(f"{inside.size} falling edges between rising edges at {begin:.4e} s")
        highs.append(inside[0] - begin)
        lows.append(end - inside[0])
    if not highs:
        raise lanemeas.MeasurementError("no whole period in the window")
    highs, lows = np.array(highs), np.array(lows)
    return {"dcd": abs(highs.mean() - lows.mean()) / 2, "dcd_period": float(np.max(np.abs(highs - lows))) / 2}


def worst(results, key):
    """The largest value of key over cases, and the case that holds it."""
    values = [(result[key], name) for name, result in results.items() if np.isfinite(result[key])]
    if not values:
        raise lanemeas.MeasurementError(f"no case has a value of {key}")
    return max(values)


def pulse_centres(t, current, start, stop):
    """Centres at half height of the coil-current pulses of either sign that lie wholly in [start, stop)."""
    t, current = lanemeas._check_trace(t, current)
    inside = (t >= start) & (t < stop)
    t, magnitude = t[inside], np.abs(current[inside])
    if t.size < 10 or not np.max(magnitude) > 0:
        raise lanemeas.MeasurementError("no coil current in the window")
    half = 0.5 * np.max(magnitude)
    rising = lanemeas.crossings(t, magnitude, half, +1)
    falling = lanemeas.crossings(t, magnitude, half, -1)
    centres = [0.5 * (rise + falling[falling > rise][0]) for rise in rising if np.any(falling > rise)]
    if len(centres) < 2:
        raise lanemeas.MeasurementError("fewer than two whole coil-current pulses in the window")
    return np.array(centres)


def circular_phase(times, period):
    """Phase of times within the period, as a circular mean, and their largest spread about it."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or not period > 0:
        raise lanemeas.MeasurementError("a phase needs finite times and a period")
    angles = 2 * np.pi * times / period
    phase = (np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi)) % 1.0 * period
    spread = np.abs((times - phase + period / 2) % period - period / 2)
    return float(phase), float(np.max(spread))


def lobe_margins(t, limiter_in, ck, vdd, tau, thresholds, settle, dt=0.25e-12):
    """Each limiter edge's trailing lobe through the limiter's band, less the threshold it crossed.

    thresholds maps +1 and -1 to the signed switching levels. The lobe is the band-limited input's
    extreme in the edge's direction within LOBE_BEFORE ahead of and LOBE_AFTER past the edge.
    Returns (edge time, direction, margin) of every edge after settle.
    """
    t, limiter_in = lanemeas._check_trace(t, limiter_in)
    grid = np.arange(t[0], t[-1], dt)
    seen = characterise.limiter_band(np.interp(grid, t, limiter_in), dt, tau)
    found = []
    for direction in (+1, -1):
        for edge in lanemeas.crossings(t, ck, vdd / 2, direction):
            if edge < settle or edge + LOBE_AFTER > grid[-1]:
                continue
            window = (grid >= edge - LOBE_BEFORE) & (grid <= edge + LOBE_AFTER)
            peak = float(np.max(direction * seen[window]))
            found.append((float(edge), direction, peak - direction * thresholds[direction]))
    if not found:
        raise lanemeas.MeasurementError("the limiter made no edge after the settling time")
    return sorted(found)


def threshold_schedule(nominal, lags, slope=THRESHOLD_SLOPE):
    """Ramp starts of the three tests, the level each ramp ends at and the run's end.

    Each ramp starts THRESHOLD_WAITS after the edge that the test before it (or the preset lobe)
    is expected to make at the nominal threshold and switching lag, and ends at THRESHOLD_REACH
    times the level where the nominal limiter switches.
    """
    if slope <= 0 or any(not np.isfinite(nominal[d]) or lags[d] < 0 for d in (+1, -1)):
        raise lanemeas.MeasurementError("the schedule needs finite thresholds, lags and a slope")
    switching = max(abs(nominal[d]) + slope * lags[d] for d in (+1, -1))
    end = THRESHOLD_REACH * switching
    starts = []
    edge = PRESET_EDGE
    direction = +1
    for wait in THRESHOLD_WAITS:
        start = edge + wait
        starts.append(start)
        edge = start + abs(nominal[direction]) / slope + lags[direction]
        direction = -direction
    return starts, end, starts[-1] + end / slope + THRESHOLD_HOLD + THRESHOLD_RETURN + 100e-12


def ramp_points(first, starts, end, slope=THRESHOLD_SLOPE):
    """Source points (time, volts) of a preset lobe against first, then ramps of alternating sign to end from starts."""
    points = characterise.preset_points(first)
    # Every point of a PWL source is a breakpoint, which keeps ngspice's step short where the
    # limiter may switch: on the preset lobe's tail and on the upper part of each ramp. With the
    # step grown long on the slow ramp, the latch flipped within one step and the run stopped
    # with "timestep too small".
    points += [(time, 0.0) for time in np.arange(points[-1][0], 2 * PRESET_EDGE, THRESHOLD_POINT_STEP)[1:]]
    ramp = end / slope
    direction = first
    for start in starts:
        points.append((start, 0.0))
        along = np.arange(THRESHOLD_DENSE * ramp, ramp + THRESHOLD_HOLD, THRESHOLD_POINT_STEP)
        points += [(start + time, direction * end * min(time / ramp, 1.0)) for time in along]
        points += [(start + ramp + THRESHOLD_HOLD, direction * end),
                   (start + ramp + THRESHOLD_HOLD + THRESHOLD_RETURN, 0.0)]
        direction = -direction
    return points


def seed_thresholds(t, limiter_in, ck, vdd, first, starts, lags, slope=THRESHOLD_SLOPE):
    """Signed threshold of each test of one limiter: the input when ck switched, less the lag's share.

    The limiter must switch once in each test's direction between its start and the next start,
    and never the other way.
    """
    t, limiter_in = lanemeas._check_trace(t, limiter_in)
    ends = list(starts[1:]) + [t[-1]]
    found = []
    direction = first
    for start, end in zip(starts, ends):
        switched = lanemeas.crossings(t, ck, vdd / 2, direction)
        switched = switched[(switched > start) & (switched < end)]
        back = lanemeas.crossings(t, ck, vdd / 2, -direction)
        back = back[(back > start) & (back < end)]
        if switched.size != 1 or back.size:
            raise lanemeas.MeasurementError(f"the limiter switched {switched.size} times each way"
                                            f" and {back.size} times back on the ramp from {start:.4e} s")
        level = float(np.interp(switched[0], t, limiter_in))
        found.append(level - direction * slope * lags[direction])
        direction = -direction
    return found


def toggles(t, v, vdd, start):
    """Mid-supply crossings of v after start, either way."""
    t, v = lanemeas._check_trace(t, v)
    return sum(int(np.count_nonzero(lanemeas.crossings(t, v, vdd / 2, d) > start)) for d in (+1, -1))


def noise_sigma(freq, onoise, inoise, step):
    """Sample sigma of a linearly interpolated PWL that gives the .noise output rms at the preamp output.

    onoise and inoise are the output and input-referred densities in V/sqrt(Hz); their ratio is
    the gain from the injection point. A PWL of independent samples every step has the one-sided
    density 2 sigma^2 step sinc^4(f step).
    """
    freq, onoise, inoise = (np.asarray(x, dtype=float) for x in (freq, onoise, inoise))
    if freq.ndim != 1 or freq.size < 10 or freq.shape != onoise.shape or freq.shape != inoise.shape:
        raise lanemeas.MeasurementError("the noise spectra need matching arrays of ten or more points")
    if not (np.all(np.isfinite(onoise)) and np.all(np.isfinite(inoise))) or np.any(inoise <= 0) or np.any(onoise < 0):
        raise lanemeas.MeasurementError("a noise density is not a positive finite number")
    if np.any(np.diff(freq) <= 0):
        raise lanemeas.MeasurementError("noise frequencies must rise")
    output_power = np.trapezoid(onoise ** 2, freq)
    gain = (onoise / inoise) ** 2
    shape = 2 * step * np.sinc(freq * step) ** 4
    sigma = np.sqrt(output_power / np.trapezoid(shape * gain, freq))
    return float(sigma), float(np.sqrt(output_power))


def fourier_series(t, v, start, period, harmonics, samples=RECORD_SAMPLES):
    """Amplitude and phase of each harmonic of v over [start - period, start + period), averaged over both periods."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if start - period < t[0] or start + period > t[-1]:
        raise lanemeas.MeasurementError("the recording does not hold two whole periods")
    grid = start - period + np.arange(2 * samples) * period / samples
    both = np.interp(grid, t, v).reshape(2, samples)
    peak = np.max(np.abs(both))
    if peak == 0 or np.max(np.abs(both[0] - both[1])) > 0.02 * peak:
        raise lanemeas.MeasurementError("the recorded drive is not periodic over its two last periods")
    spectrum = np.fft.rfft(both.mean(axis=0)) / samples
    if harmonics >= spectrum.size:
        raise lanemeas.MeasurementError("more harmonics than the recording resolves")
    amplitude = np.abs(spectrum[:harmonics + 1]) * 2
    amplitude[0] /= 2
    phase = np.angle(spectrum[:harmonics + 1]) - 2 * np.pi * np.arange(harmonics + 1) * start / period
    # The coil current follows the integral of the drive, so the series must hold that within 2 %;
    # the voltage itself may ring by a few percent at the corners of the truncated edges.
    recorded = both.mean(axis=0)
    rebuilt = series_value(grid[samples:], amplitude, np.mod(phase, 2 * np.pi), period)
    flux = np.cumsum(recorded - recorded.mean())
    flux_rebuilt = np.cumsum(rebuilt - rebuilt.mean())
    if np.max(np.abs(rebuilt - recorded)) > 0.05 * peak or np.max(np.abs(flux_rebuilt - flux)) > 0.02 * np.ptp(flux):
        raise lanemeas.MeasurementError("the Fourier series misses the recorded drive")
    return amplitude, np.mod(phase, 2 * np.pi)


def series_value(t, amplitude, phase, period):
    t = np.asarray(t, dtype=float)[:, None]
    k = np.arange(amplitude.size)[None, :]
    return np.sum(amplitude * np.cos(2 * np.pi * k * t / period + phase), axis=1)


def advanced(phase, shift, period):
    """Phases of the series that gives at time t what the original gives at t + shift."""
    phase = np.asarray(phase, dtype=float)
    return np.mod(phase + 2 * np.pi * np.arange(phase.size) * shift / period, 2 * np.pi)


def replay_shift(first_rising, edge, period):
    """Time advance of the replay that moves a rising edge at first_rising to edge, modulo one period."""
    if not (np.isfinite(first_rising) and np.isfinite(edge)) or period <= 0:
        raise lanemeas.MeasurementError("the replay shift needs finite edge times and a period")
    return float(np.mod(first_rising - edge, period))


def nodesets(values, prefixes):
    """.nodeset lines for every node voltage of the given stacks, from a run's first point.

    A node belongs to a stack when its name starts with the stack's prefix, at the top level or
    inside an instance. The wire taps, loads and coils are held as well as the receiver, because
    with the receiver alone every seeded run fell back on gmin stepping, which took 40 % of its
    CPU time.

    The word-clock dividers' nodes get .ic instead. A TSPC node with both of its devices off has
    only leakage to set it, and with mismatch in the limiter ngspice at ss found no operating
    point until those nodes were held. Their starting state does not matter to the clock.
    """
    stacks = tuple(prefixes) + tuple(f"x{prefix}" for prefix in prefixes)
    lines = []
    for name, value in values.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node.startswith(stacks) and "#" not in node:
            value = np.ravel(value)
            if value.size == 0 or not np.isfinite(value[0]):
                raise lanemeas.MeasurementError(f"the operating point of {node} is not a finite value")
            card = ".ic" if ".xdivide" in node else ".nodeset"
            lines.append(f"{card} v({node})={value[0]:.6e}")
    if not lines:
        raise lanemeas.MeasurementError("the operating point holds no node of the stacks")
    return lines


# decks

def deck_head(ctx, title, extra):
    levels = ROOT / "analog" / "levels"
    lines = [f"* {title}", f".include {ctx.header}", ".param wire_scale=1", ".param cwire={0.15f*cap_scale*wire_scale}",
             f".include {ctx.netlist}", f".include {levels / 'rx_clock.sp'}"]
    return "\n".join(lines + [f".include {path}" for path in extra])


def channel_path(stack):
    path = ROOT / "build" / f"channel_{stack}.sp"
    if not path.is_file():
        raise benchkit.BenchError(f"missing channel model {path.name}; run the coil script")
    return path


def neighbours(prefix, streams, phase):
    """The two aggressor coils of a receiver, each driven by its own bits, or terminated when streams is None."""
    if streams is None:
        return [f"R{prefix}{port} {prefix}{port} 0 {{15*res_scale}}" for port in ("ag1_a", "ag1_b", "ag2_a", "ag2_b")]
    return [txbench.aggressor_sources(f"{prefix}ag{index + 1}", bits, phase, -AGGRESSOR_LEAD, behavioural=True)
            for index, bits in enumerate(streams)]


def aggressor_streams(seed):
    """Two independent data streams of a seed, neither of them the clock's."""
    return [txbench.aggressor_bits(AGGRESSOR_BITS, AGGRESSOR_BASE + 2 * seed + index) for index in range(2)]


def receiver(prefix, stack, tx_a, tx_b, noise_pwl, streams=None, phase=0.0):
    """Coils with their neighbours, seeded noise, the clock receive level on its stack's code and the lanes' loads."""
    p = prefix
    lines = [f"* {stack} stack",
             f"X{p}coils {tx_a} {tx_b} {p}rx_a {p}rx_b {p}ag1_a {p}ag1_b {p}ag2_a {p}ag2_b 0 channel_{stack}",
             *neighbours(p, streams, phase),
             f"B{p}noise {p}in_a {p}rx_a V=pwl(time,{noise_pwl})"]
    taps = " ".join(f"{p}{side}{k}" for side in "lr" for k in range(1, 5))
    lines.append(f"X{p}clk {p}in_a {p}rx_b {p}h0 {p}h1 {p}word_ck {p}word_ckb {taps} vdd_crx 0 rx_clock")
    lines.append(benchkit.hysteresis_levels(f"{p}hyst", [f"{p}h0", f"{p}h1"], stack, "vdd_crx"))
    for side in "lr":
        for index, tap in enumerate(DUMMY_TAPS):
            lines.append(f"X{p}load_{side}{index} {p}{side}{tap} {p}load_{side}{index} vdd_crx 0 delay_input")
    return "\n".join(lines)


def idle_receiver(noise_pwl):
    """The long-stack front end, limiter and buffer with no clock on its TX coil and quiet neighbours, from its operating point.

    The operating point stands for an unlimited idle time. The instances carry rx_clock's names
    behind an i, so a seed's device shifts reach them too.
    """
    return "\n".join([
        "* idle receiver: no clock, noise only",
        f"X{IDLE}coils 0 0 {IDLE}rx_a {IDLE}rx_b {IDLE}ag1_a {IDLE}ag1_b {IDLE}ag2_a {IDLE}ag2_b 0 channel_long",
        *neighbours(IDLE, None, 0.0),
        f"B{IDLE}noise {IDLE}in_a {IDLE}rx_a V=pwl(time,{noise_pwl})",
        f"X{IDLE}term {IDLE}in_a {IDLE}rx_b clock_term",
        f"X{IDLE}preamp {IDLE}in_a {IDLE}rx_b {IDLE}pre_p {IDLE}pre_n vdd_crx 0 preamp",
        benchkit.hysteresis_levels(f"{IDLE}hyst", [f"{IDLE}h0", f"{IDLE}h1"], "long", "vdd_crx"),
        f"X{IDLE}limiter {IDLE}pre_p {IDLE}pre_n {IDLE}h0 {IDLE}h1 {IDLE}ck {IDLE}ckb vdd_crx 0 limiter",
        f"X{IDLE}buffer {IDLE}ck {IDLE}ckb {IDLE}out {IDLE}outb vdd_crx 0 clock_buffer",
        f"C{IDLE}out {IDLE}out 0 {{100f*cap_scale}}",
        f"C{IDLE}outb {IDLE}outb 0 {{2f*cap_scale}}",
    ])


def noise_points(rng, sigma, stop):
    times = np.arange(0.0, stop + 2 * NOISE_STEP, NOISE_STEP)
    values = rng.normal(0.0, sigma, times.size)
    values[0] = 0.0
    return ",".join(f"{time:.4e},{value:.4e}" for time, value in zip(times, values))


def mismatch_devices(ctx):
    """Instance paths inside rx_clock of every device of the mismatch blocks, in netlist order."""
    blocks = ctx.blocks(MISMATCH_BLOCKS)
    level = benchkit.netcheck.check_level((ROOT / "analog" / "levels" / "rx_clock.sp").read_text(), "rx_clock")
    paths = []
    for line in level["elements"]:
        words = line.split()
        if words[-1] in MISMATCH_BLOCKS:
            for element in blocks[words[-1]]["elements"]:
                if element[0].upper() == "N":
                    paths.append(f"{words[0]}.{element.split()[0]}".lower())
    if not paths:
        raise benchkit.BenchError("no device of the mismatch blocks in rx_clock")
    return paths


def alter_lines(prefixes, paths, shifts, idle=False):
    """Device shifts of a seed in the receivers of each prefix and, with idle, in the idle receiver."""
    lines = [f"alter @n.x{p}clk.{path}[delvtrand]={shift:.6e}" for p in prefixes for path, shift in zip(paths, shifts)]
    if idle:
        lines += [f"alter @n.x{IDLE}{path[1:]}[delvtrand]={shift:.6e}" for path, shift in zip(paths, shifts)]
    return lines


def limiter_alters(names, paths, shifts):
    """A seed's shifts of the limiter's own devices, in each named limiter of the threshold deck."""
    found = [(path.split(".", 1)[1], shift) for path, shift in zip(paths, shifts) if path.startswith("xlimiter.")]
    if not found:
        raise benchkit.BenchError("no limiter device among the mismatch paths")
    return [f"alter @n.x{name}lim.{device}[delvtrand]={shift:.6e}" for name in names for device, shift in found]


def noise_deck(ctx, stack):
    """The preamp on the coil and the limiter on the long-stack code, TX terminals held as the replay holds them.

    The noise is taken at the preamp output and at the input of the limiter's hysteretic stage,
    whose mid-band gain from the pins comes from an AC run at NOISE_GAIN_HZ.
    """
    parts = [
        deck_head(ctx, f"Gelic clockrx: front-end noise on the {stack} coils", [channel_path(stack)]),
        "",
        "Vcrx vdd_crx 0 {vdd}",
        "Vtx_a tx_a 0 0",
        "Vtx_b tx_b 0 0",
        f"Xcoils tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_{stack}",
        *[f"R{port} {port} 0 {{15*res_scale}}" for port in ("ag1_a", "ag1_b", "ag2_a", "ag2_b")],
        "Vinject in_a rx_a DC 0 AC 1",
        "Xterm in_a rx_b clock_term",
        "Xpreamp in_a rx_b pre_p pre_n vdd_crx 0 preamp",
        benchkit.hysteresis_levels("hyst", ["h0", "h1"], "long", "vdd_crx"),
        "Xlimiter pre_p pre_n h0 h1 ck ckb vdd_crx 0 limiter",
        "",
        "* KLU gives wrong .noise results, so this deck keeps the default solver",
        benchkit.OPTIONS.replace(" klu", ""),
        ".control",
        f"noise v(pre_p,pre_n) Vinject dec 40 {NOISE_START:.3e} {NOISE_STOP:.3e}",
        "setplot noise1",
        f"write noise_{stack}.raw onoise_spectrum inoise_spectrum",
        f"noise v(xlimiter.{DECISION}p,xlimiter.{DECISION}n) Vinject dec 40 {NOISE_START:.3e} {NOISE_STOP:.3e}",
        "setplot noise3",
        f"write node_{stack}.raw onoise_spectrum",
        f"ac lin 1 {NOISE_GAIN_HZ:.3e} {NOISE_GAIN_HZ:.3e}",
        f"let gain = abs(v(xlimiter.{DECISION}p)-v(xlimiter.{DECISION}n))/abs(v(pre_p)-v(pre_n))",
        f"print gain > gain_{stack}.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def threshold_deck(ctx, seed, starts, end, stop, alters):
    """Two limiters on the long-stack code, the first tested up, down, up and the second down, up, down."""
    title = f"seed {seed}" if alters else "no mismatch"
    parts = [deck_head(ctx, f"Gelic clockrx: limiter thresholds after 100 ps, 3 ns and 100 ns, {title}", []), "",
             "Vcrx vdd_crx 0 {vdd}"]
    for name, first in THRESHOLD_LIMITERS:
        for side, sign in (("p", 1), ("n", -1)):
            points = " ".join(f"{time:.5e} {{vdd/2+{sign * value / 2:.6g}}}" for time, value in ramp_points(first, starts, end))
            parts.append(f"V{name}_{side} {name}_src_{side} 0 PWL({points})")
            parts.append(f"R{name}_{side} {name}_src_{side} {name}_{side} {characterise.drift.SOURCE_OHMS}")
        parts += [
            benchkit.hysteresis_levels(name, [f"{name}_h0", f"{name}_h1"], "long", "vdd_crx"),
            # The register outputs' wire, as in the delay decks: a gate node behind 1 kOhm alone stopped
            # this run at tt with "timestep too small" once the step grew on the idle stretch.
            f"C{name}_h0 {name}_h0 0 {{3f*cap_scale}}",
            f"C{name}_h1 {name}_h1 0 {{3f*cap_scale}}",
            f"X{name}lim {name}_p {name}_n {name}_h0 {name}_h1 {name}_ck {name}_ckb vdd_crx 0 limiter",
            f"X{name}buffer {name}_ck {name}_ckb {name}_out {name}_outb vdd_crx 0 clock_buffer",
            f"C{name}out {name}_out 0 {{100f*cap_scale}}",
            f"C{name}outb {name}_outb 0 {{2f*cap_scale}}",
        ]
    saved = " ".join(f"v({name}_p) v({name}_n) v({name}_ck)" for name, _ in THRESHOLD_LIMITERS)
    parts += [
        "",
        benchkit.OPTIONS,
        f".tran 10p {stop:.5e} 0 {THRESHOLD_MAX_STEP:.3e}",
        ".control",
        *alters,
        "run",
        f"write thresholds{seed}.raw {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def real_tx_deck(ctx, noise, stop, nodeset):
    """One clock-lane transmitter for each stack on its own distance-mode codes, into its receiver."""
    parts = [
        deck_head(ctx, "Gelic clockrx: clock-lane transmitters into both stacks",
                  [ROOT / "analog" / "levels" / "tx_lane.sp"] + [channel_path(stack) for stack in STACKS]),
        "",
        "* The TX supply ramps up from zero, because at ff ngspice finds no operating point for the",
        "* powered TX and the receiver together.",
        benchkit.ramped_supply("ctx", "vdd_ctx"),
        "Vcrx vdd_crx 0 {vdd}",
        txbench.clock_sources(),
    ]
    for stack in STACKS:
        p = stack[0]
        parts += ["", txbench.tx_instance(f"tx{p}", "vdd_ctx", txbench.clock_lane_words(f"tx{p}"), CODES[stack],
                                          f"{p}tx_a", f"{p}tx_b"),
                  receiver(p, stack, f"{p}tx_a", f"{p}tx_b", noise[stack])]
    probes = " ".join(f"v({p}tx_a) v({p}tx_b) v({p}r4) v(x{p}clk.pre_p) v(x{p}clk.pre_n) i(l.x{p}coils.ltx)"
                      for p in (stack[0] for stack in STACKS))
    parts += [
        "",
        *nodeset,
        f".save {probes}",
        benchkit.OPTIONS,
        f".tran {benchkit.step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        f"write real_tx.raw {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def replay_source(name, node, amplitude, phase):
    terms = [f"{amplitude[0]:.6e}"]
    for k in range(1, amplitude.size):
        terms.append(f"{amplitude[k]:.6e}*cos({2 * np.pi * k / PATTERN:.9e}*time+{phase[k]:.6f})")
    return f"B{name} {node} 0 V={'+'.join(terms)}"


def seed_deck(ctx, name, drive, noise, alters, stop, nodeset, streams=None, phases=None, saves=None):
    """Both stacks on the replay of their own transmitters, and the idle receiver; with stop None, the operating point.

    noise maps each stack and IDLE to its noise points, streams holds the two neighbours' bits
    (None terminates the aggressor coils) and phases each stack's neighbour phase.
    """
    parts = [
        deck_head(ctx, f"Gelic clockrx: {name}, both stacks on their recorded clock-lane drive and an idle receiver",
                  [channel_path(stack) for stack in STACKS]),
        "",
        "Vcrx vdd_crx 0 {vdd}",
    ]
    phases = phases or {stack: 0.0 for stack in STACKS}
    for stack in STACKS:
        p = stack[0]
        parts += ["", f"* recorded transmitter drive, {stack}-stack codes, standing for the TX die",
                  replay_source(f"{p}drive_a", f"{p}tx_a", *drive[stack]["a"]),
                  replay_source(f"{p}drive_b", f"{p}tx_b", *drive[stack]["b"]),
                  receiver(p, stack, f"{p}tx_a", f"{p}tx_b", noise[stack], streams, phases[stack])]
    parts += ["", idle_receiver(noise[IDLE])]
    if stop is None:
        control = ["run", "write op.raw all"]
    else:
        saves = list(saves or []) + [f"v({stack[0]}r4)" for stack in STACKS] + [f"v({IDLE}ck)"]
        control = [*alters, "run", f"write {name}.raw {' '.join(saves)}"]
        parts += ["", *nodeset, f".save {' '.join(saves)}"]
    parts += [
        "",
        benchkit.OPTIONS,
        f".tran {benchkit.STEP} {stop or 2e-12:.4e}",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


# runs

def run_noise(ctx, stack):
    """The seeded source's sigma, the preamp output's rms, and the hysteretic stage's noise referred to the pins."""
    folder = ctx.workdir / "noise"
    gain_file = folder / f"gain_{stack}.txt"
    gain_file.unlink(missing_ok=True)
    wave = ctx.run_deck(f"noise_{stack}", noise_deck(ctx, stack), folder)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in wave:
            raise benchkit.BenchError(f"the .noise run gave no {name}")
    freq = wave["frequency"]
    if freq[0] > NOISE_START * 1.1 or freq[-1] < NOISE_STOP / 1.1:
        raise benchkit.BenchError("the .noise sweep stopped short of its band")
    sigma, output = noise_sigma(freq, wave["onoise_spectrum"], wave["inoise_spectrum"], NOISE_STEP)
    node = spice.read_raw(folder / f"node_{stack}.raw")
    node_rms = noise_rms(node["frequency"], node["onoise_spectrum"])
    return sigma, output, node_rms / printed_value(gain_file, "gain")


def noise_rms(freq, density):
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 10 or freq.shape != density.shape or not np.all(np.isfinite(density)) or np.any(np.diff(freq) <= 0):
        raise lanemeas.MeasurementError("a noise spectrum needs rising frequencies and finite densities")
    return float(np.sqrt(np.trapezoid(density ** 2, freq)))


def printed_value(path, name):
    """The value of 'name = value' or an indexed 'index value' line that ngspice printed to path."""
    if not pathlib.Path(path).is_file():
        raise benchkit.BenchError(f"ngspice wrote no {pathlib.Path(path).name}")
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] in (name, "0"):
            try:
                value = float(words[-1])
            except ValueError as error:
                raise benchkit.BenchError(f"garbled {name} in {pathlib.Path(path).name}") from error
            if np.isfinite(value) and value > 0:
                return value
            raise benchkit.BenchError(f"{name} in {pathlib.Path(path).name} is not a positive number")
    raise benchkit.BenchError(f"no {name} in {pathlib.Path(path).name}")


def run_thresholds(ctx, seed, starts, end, stop, alters, lags):
    """Each test's signed threshold of both limiters of a seed, by THRESHOLD_LIMITERS' name.

    KLU lost the operating point of some seeds' bistable limiters where the default solver
    found it, so that solver is the first fallback. At ff seed 25 stopped 10 ps in with "timestep
    too small" at the limiter's input under both solvers and ran through with the gear rule, the
    second fallback. A seed that fails all three stops the bench.
    """
    text = threshold_deck(ctx, seed, starts, end, stop, alters)
    name = f"thresholds{seed}"
    wave = benchkit.run_with_fallbacks(ctx, name, text, THRESHOLD_OPTIONS, ctx.workdir / "thresholds")
    t = checked(wave, stop, name)["time"]
    found = {}
    for limiter, first in THRESHOLD_LIMITERS:
        found[limiter] = seed_thresholds(t, wave[f"v({limiter}_p)"] - wave[f"v({limiter}_n)"], wave[f"v({limiter}_ck)"],
                                         ctx.vdd, first, starts, lags)
    return found


def by_wait(found):
    """Up and down thresholds at each wait, from the two limiters' alternating tests."""
    table = {label: {} for label in THRESHOLD_LABELS}
    for name, first in THRESHOLD_LIMITERS:
        if len(found[name]) != len(THRESHOLD_LABELS):
            raise lanemeas.MeasurementError(f"limiter {name} gave {len(found[name])} thresholds")
        for index, label in enumerate(THRESHOLD_LABELS):
            table[label][first * (-1) ** index] = found[name][index]
    if any(set(entry) != {+1, -1} for entry in table.values()):
        raise lanemeas.MeasurementError("the two limiters' tests do not cover both directions at every wait")
    return table


def preamp_peak(t, v, start):
    """Largest differential swing at the preamp output over one pattern from start."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= start + PATTERN)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(v[inside])):
        raise lanemeas.MeasurementError("the preamp output holds too few or garbled points over the pattern")
    return float(np.max(np.abs(v[inside])))


def checked(wave, stop, name):
    if wave["time"][-1] < stop * 0.999:
        raise benchkit.BenchError(f"{name} stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    return wave


def lobe_margin(peaks, thresholds):
    """Smallest lobe over its own direction's threshold: peaks holds (edge, direction, band-limited peak)."""
    if not peaks:
        raise lanemeas.MeasurementError("no lobe to hold against the thresholds")
    return min(peak - direction * thresholds[direction] for _, direction, peak in peaks)


def coil_phase(t, current, shift):
    """Phase within the UI, in the replay's time, of the last pattern's coil-current pulses."""
    centres = pulse_centres(t, current, t[-1] - PATTERN, t[-1])
    phase, spread = circular_phase(centres - shift, UI)
    if spread > 0.1 * UI:
        raise lanemeas.MeasurementError(f"the coil-current pulses spread by {spread * 1e12:.1f} ps in the UI")
    return phase


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/clockrx/CORNER)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seed count, by hand only")
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load's scale, by hand only")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR") and (args.seeds != len(SEEDS) or args.wire_scale != 1.0):
        raise benchkit.BenchError("the seed count and wire scale are fixed under signoff")
    if not 1 <= args.seeds <= len(SEEDS):
        raise benchkit.BenchError(f"seeds must be 1 to {len(SEEDS)}")
    ctx = benchkit.Context("clockrx", args.corner, args.workdir, cells=CELLS)
    ctx.blocks(CELLS)
    for level in ("tx_lane", "rx_clock"):
        benchkit.netcheck.check_level((ROOT / "analog" / "levels" / f"{level}.sp").read_text(), level)
    ctx = characterise.ScaledContext(ctx, args.wire_scale)
    devices = mismatch_devices(ctx)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # noise from .noise, the nominal limiter on both codes and its band on the long-stack code
    sizing = {stack: run_noise(ctx, stack) for stack in STACKS}
    nominal = characterise.run_limiter(ctx)
    long_limiter = nominal["long"]
    tau = characterise.run_limiter_pulses(ctx, {"long": long_limiter["thresholds"]})["long"]["tau"]
    starts, ramp_end, threshold_stop = threshold_schedule(long_limiter["thresholds"], long_limiter["lags"])

    # operating point without mismatch, the starting guess of every seeded run
    placeholder = {stack: {side: (np.zeros(1), np.zeros(1)) for side in "ab"} for stack in STACKS}
    quiet = {name: "0,0,1e-9,0" for name in STACKS + (IDLE,)}
    wave = ctx.run_deck("op", seed_deck(ctx, "op", placeholder, quiet, [], None, []), ctx.workdir / "op")
    nodeset = nodesets(wave, [stack[0] for stack in STACKS] + [IDLE])

    # real transmitters
    results = {}
    tx_stop = TX_SETTLE + PERIOD + PERIODS * PERIOD + UI
    rng = np.random.default_rng(REAL_TX_SEED)
    noise = {stack: noise_points(rng, sizing[stack][0], tx_stop) for stack in STACKS}
    wave = ctx.run_deck("real_tx", real_tx_deck(ctx, noise, tx_stop, nodeset))
    t = checked(wave, tx_stop, "the real-TX run")["time"]
    drive, lobes, phases = {}, {}, {}
    for stack in STACKS:
        p = stack[0]
        result = far_end(t, wave[f"v({p}r4)"], ctx.vdd, TX_SETTLE, PERIODS)
        results[f"{stack}, real TX"] = result
        shift = replay_shift(result["start"] + UI / 2, REPLAY_EDGE, PERIOD)
        drive[stack] = {}
        for side in "ab":
            amplitude, phase = fourier_series(t, wave[f"v({p}tx_{side})"], t[-1] - PATTERN, PATTERN, HARMONICS)
            drive[stack][side] = (amplitude, advanced(phase, shift, PATTERN))
        lobes[stack] = preamp_peak(t, wave[f"v(x{p}clk.pre_p)"] - wave[f"v(x{p}clk.pre_n)"], t[-1] - PATTERN)
        phases[stack] = coil_phase(t, wave[f"i(l.x{p}coils.ltx)"], shift)

    # the long stack's lobes with the neighbours switching and no noise, through the limiter's band
    stop = REPLAY_EDGE + PERIODS * PERIOD + UI / 4
    probes = ["v(xlclk.pre_p)", "v(xlclk.pre_n)", "v(xlclk.ck)"]
    text = seed_deck(ctx, "lobes", drive, quiet, [], stop, nodeset, aggressor_streams(0), phases, probes)
    wave = checked(ctx.run_deck("lobes", text, ctx.workdir / "lobes"), stop, "the lobe run")
    peaks = lobe_margins(wave["time"], wave["v(xlclk.pre_p)"] - wave["v(xlclk.pre_n)"], wave["v(xlclk.ck)"], ctx.vdd,
                         tau, {+1: 0.0, -1: 0.0}, REPLAY_SETTLE)

    # mismatch seeds on the replayed drive, with the neighbours, noise and the idle receiver
    thresholds, idle = {}, {}
    for seed in SEEDS[:args.seeds]:
        rng = np.random.default_rng(seed)
        shifts = rng.normal(0.0, SIGMA_VT, len(devices))
        noise = {name: noise_points(rng, sizing["long" if name == IDLE else name][0], stop)
                 for name in STACKS + (IDLE,)}
        alters = alter_lines([stack[0] for stack in STACKS], devices, shifts, idle=True)
        text = seed_deck(ctx, f"seed{seed}", drive, noise, alters, stop, nodeset, aggressor_streams(seed), phases)
        wave = checked(ctx.run_deck(f"seed{seed}", text, ctx.workdir / "seeds"), stop, f"seed {seed}")
        for stack in STACKS:
            results[f"{stack}, seed {seed}"] = far_end(wave["time"], wave[f"v({stack[0]}r4)"], ctx.vdd,
                                                       REPLAY_SETTLE, PERIODS, start=REPLAY_EDGE - UI / 2)
        idle[seed] = toggles(wave["time"], wave[f"v({IDLE}ck)"], ctx.vdd, REPLAY_SETTLE)
        found = run_thresholds(ctx, seed, starts, ramp_end, threshold_stop,
                               limiter_alters([name for name, _ in THRESHOLD_LIMITERS], devices, shifts),
                               long_limiter["lags"])
        thresholds[seed] = by_wait(found)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    for name, result in results.items():
        print(f"# {name}: faults {result['faults']}, dcd {result['dcd'] * 1e12:.2f} ps, "
              f"worst period {result['dcd_period'] * 1e12:.2f} ps")
    for seed, table in thresholds.items():
        text = ", ".join(f"{label} {table[label][+1] * 1e3:+.2f} / {table[label][-1] * 1e3:+.2f} mV"
                         for label in THRESHOLD_LABELS)
        print(f"# seed {seed}: long-stack thresholds up / down after {text}; idle toggles {idle[seed]}")
    dcd, dcd_case = worst(results, "dcd")
    dcd_period, _ = worst(results, "dcd_period")
    figures = {
        "extra_edges": sum(result["faults"] for result in results.values()),
        "seeds": args.seeds,
        "cases": len(results),
        "dcd_ps": dcd * 1e12,
        "dcd_period_ps": dcd_period * 1e12,
        "lobe_margin_mv": min(lobe_margin(peaks, table["100ps"]) for table in thresholds.values()) * 1e3,
        "idle_toggles": sum(idle.values()),
    }
    for label in THRESHOLD_LABELS:
        smaller = [min(abs(table[label][+1]), abs(table[label][-1])) for table in thresholds.values()]
        larger = [max(abs(table[label][+1]), abs(table[label][-1])) for table in thresholds.values()]
        figures[f"threshold_{label}_min_mv"] = min(smaller) * 1e3
        figures[f"threshold_{label}_max_mv"] = max(larger) * 1e3
    figures.update({
        "offset_max_mv": max(abs(table["100ps"][+1] + table["100ps"][-1]) / 2 for table in thresholds.values()) * 1e3,
        "hysteresis_long_mv": long_limiter["hyst"] * 1e3,
        "hysteresis_short_mv": nominal["short"]["hyst"] * 1e3,
        "band_long_ps": tau * 1e12,
        "noise_mv": sizing["long"][0] * np.sqrt(2 / 3) * 1e3,
        "noise_out_mv": sizing["long"][1] * 1e3,
        "noise_node_mv": sizing["long"][2] * 1e3,
        "preamp_peak_long_mv": lobes["long"] * 1e3,
        "preamp_peak_short_mv": lobes["short"] * 1e3,
    })
    spent = {}
    for deck, seconds in spice.CPU_SECONDS.items():
        kind = pathlib.Path(deck).stem.rstrip("0123456789")
        spent[kind] = spent.get(kind, 0.0) + seconds
    print("# ngspice CPU " + ", ".join(f"{kind} {seconds:.1f} s" for kind, seconds in spent.items()))
    note = (f"corner {ctx.corner}, transistors, wire scale {args.wire_scale:g}, largest dcd in {dcd_case},"
            f" {cpu:.0f} CPU-seconds")
    benchkit.report(note, figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("clockrx", main))
