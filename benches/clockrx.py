#!/usr/bin/env python3
"""Forwarded-clock receiver over mismatch seeds and noise: edges and duty cycle at the far end of the wire."""
import argparse
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import lanemeas  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
PERIOD = 2 * UI
TX_CELLS = ["ser8to4", "ser4to1", "pulse_gen", "coil_driver"]
RX_CELLS = ["preamp", "limiter", "clock_buffer", "clock_wire", "rx_divider", "delay_input"]
CELLS = TX_CELLS + RX_CELLS
STACKS = ("long", "short")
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


# hysteresis: a fresh edge, an idle gap, then a held step at the limiter input
IDLE = 3e-9
PRESET = 60e-3
STEP_EDGE = 15e-12
STEP_RANGE = (0.0, 20e-3)
BISECTIONS = 5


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


def bisect_threshold(flips, low, high, count):
    """Smallest step that flips, by bisection; flips(step) must be False at low and True at high."""
    if not low < high or count < 1:
        raise lanemeas.MeasurementError("bisection needs low < high and one or more steps")
    if not flips(high):
        raise lanemeas.MeasurementError(f"a step of {high * 1e3:.1f} mV does not flip the limiter")
    for _ in range(count):
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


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


def receiver(prefix, stack, tx_a, tx_b, noise_pwl):
    """Coils with terminated aggressors, seeded noise, the clock receive level and the lanes' loads."""
    p = prefix
    lines = [f"* {stack} stack",
             f"X{p}coils {tx_a} {tx_b} {p}rx_a {p}rx_b {p}ag1_a {p}ag1_b {p}ag2_a {p}ag2_b 0 channel_{stack}"]
    for port in ("ag1_a", "ag1_b", "ag2_a", "ag2_b"):
        lines.append(f"R{p}{port} {p}{port} 0 {{15*res_scale}}")
    lines.append(f"B{p}noise {p}in_a {p}rx_a V=pwl(time,{noise_pwl})")
    taps = " ".join(f"{p}{side}{k}" for side in "lr" for k in range(1, 5))
    lines.append(f"X{p}clk {p}in_a {p}rx_b {p}word_ck {p}word_ckb {taps} vdd_crx 0 rx_clock")
    for side in "lr":
        for index, tap in enumerate(DUMMY_TAPS):
            lines.append(f"X{p}load_{side}{index} {p}{side}{tap} {p}load_{side}{index} vdd_crx 0 delay_input")
    return "\n".join(lines)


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


def alter_lines(prefixes, paths, shifts):
    return [f"alter @n.x{p}clk.{path}[delvtrand]={shift:.6e}" for p in prefixes for path, shift in zip(paths, shifts)]


def noise_deck(ctx, stack):
    """The preamp on the coil, the limiter as its load, TX terminals held as the replay holds them."""
    parts = [
        deck_head(ctx, f"Gelic clockrx: preamp noise on the {stack} coils", [channel_path(stack)]),
        "",
        "Vcrx vdd_crx 0 {vdd}",
        "Vtx_a tx_a 0 0",
        "Vtx_b tx_b 0 0",
        f"Xcoils tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_{stack}",
        *[f"R{port} {port} 0 {{15*res_scale}}" for port in ("ag1_a", "ag1_b", "ag2_a", "ag2_b")],
        "Vinject in_a rx_a DC 0 AC 1",
        "Xpreamp in_a rx_b pre_p pre_n vdd_crx 0 preamp",
        "Xlimiter pre_p pre_n ck ckb vdd_crx 0 limiter",
        "",
        "* KLU gives wrong .noise results, so this deck keeps the default solver",
        benchkit.OPTIONS.replace(" klu", ""),
        f".noise v(pre_p,pre_n) Vinject dec 40 {NOISE_START:.3e} {NOISE_STOP:.3e}",
        ".control",
        "run",
        "setplot noise1",
        f"write noise_{stack}.raw onoise_spectrum inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def hysteresis_deck(ctx, name, sign, step):
    """Limiter and its buffer; two lobes leave ck at -sign with a fresh edge, then a held step of sign*step."""
    start = 200e-12 + IDLE
    stop = start + 400e-12
    points = [(0, 0), (90e-12, 0), (100e-12, sign * PRESET), (110e-12, sign * PRESET), (120e-12, 0),
              (180e-12, 0), (190e-12, -sign * PRESET), (200e-12, -sign * PRESET), (210e-12, 0),
              (start, 0), (start + STEP_EDGE, sign * step), (stop, sign * step)]
    half = lambda polarity: " ".join(f"{t:.4e} {{vdd/2{polarity * v / 2:+.6e}}}" for t, v in points)  # noqa: E731
    parts = [
        deck_head(ctx, f"Gelic clockrx: limiter hysteresis, sign {sign:+d}, {step * 1e3:.3f} mV", []),
        "",
        "Vclk vdd_clk 0 {vdd}",
        "* the preamp's outputs as two sources through 1 kOhm",
        f"Vin_p src_p 0 PWL({half(+1)})",
        f"Vin_n src_n 0 PWL({half(-1)})",
        "Rsrc_p src_p in_p 1k",
        "Rsrc_n src_n in_n 1k",
        "Xlimiter in_p in_n ck ckb vdd_clk 0 limiter",
        "Xbuffer ck ckb out outb vdd_clk 0 clock_buffer",
        "* the wire with its lane loads, and the word-clock divider's clock gates",
        "Cout out 0 {100f*cap_scale}",
        "Coutb outb 0 {2f*cap_scale}",
        "",
        benchkit.OPTIONS,
        f".tran {benchkit.STEP} {stop:.4e}",
        ".control",
        "run",
        f"write {name}.raw v(ck)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", start, stop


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
    probes = " ".join(f"v({p}tx_a) v({p}tx_b) v({p}r4) v(x{p}clk.pre_p) v(x{p}clk.pre_n)"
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


def seed_deck(ctx, seed, drive, noise, alters, stop, nodeset):
    """Both stacks, each on the replay of its own transmitter; with stop None, one step from the operating point."""
    title = f"seed {seed}" if alters else "no mismatch"
    parts = [
        deck_head(ctx, f"Gelic clockrx: {title}, both stacks on their recorded clock-lane drive",
                  [channel_path(stack) for stack in STACKS]),
        "",
        "Vcrx vdd_crx 0 {vdd}",
    ]
    for stack in STACKS:
        p = stack[0]
        parts += ["", f"* recorded transmitter drive, {stack}-stack codes, standing for the TX die",
                  replay_source(f"{p}drive_a", f"{p}tx_a", *drive[stack]["a"]),
                  replay_source(f"{p}drive_b", f"{p}tx_b", *drive[stack]["b"]),
                  receiver(p, stack, f"{p}tx_a", f"{p}tx_b", noise[stack])]
    if stop is None:
        control = ["run", "write op.raw all"]
    else:
        taps = " ".join(f"v({stack[0]}r4)" for stack in STACKS)
        control = [*alters, "run", f"write seed{seed}.raw {taps}"]
        parts += ["", *nodeset, f".save {taps}"]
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
    wave = ctx.run_deck(f"noise_{stack}", noise_deck(ctx, stack), ctx.workdir / "noise")
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in wave:
            raise benchkit.BenchError(f"the .noise run gave no {name}")
    freq = wave["frequency"]
    if freq[0] > NOISE_START * 1.1 or freq[-1] < NOISE_STOP / 1.1:
        raise benchkit.BenchError("the .noise sweep stopped short of its band")
    return noise_sigma(freq, wave["onoise_spectrum"], wave["inoise_spectrum"], NOISE_STEP)


def hysteresis(ctx, sign):
    """Smallest held step of the given sign that moves ck over after the idle gap."""
    runs = []

    def flips(step):
        name = f"hysteresis_{'pos' if sign > 0 else 'neg'}_{len(runs)}"
        text, start, stop = hysteresis_deck(ctx, name, sign, step)
        wave = checked(ctx.run_deck(name, text, ctx.workdir / "hysteresis"), stop, name)
        t, ck = wave["time"], wave["v(ck)"]
        before = np.interp(start, t, ck)
        after = np.interp(stop, t, ck)
        if abs(before - (ctx.vdd if sign < 0 else 0.0)) > 0.2 * ctx.vdd:
            raise benchkit.BenchError(f"{name}: the preset left ck at {before:.3f} V")
        runs.append(step)
        return abs(after - (ctx.vdd if sign > 0 else 0.0)) < 0.2 * ctx.vdd

    return bisect_threshold(flips, *STEP_RANGE, BISECTIONS)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/clockrx/CORNER)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seed count, by hand only")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR") and args.seeds != len(SEEDS):
        raise benchkit.BenchError("the seed count is fixed under signoff")
    if not 1 <= args.seeds <= len(SEEDS):
        raise benchkit.BenchError(f"seeds must be 1 to {len(SEEDS)}")
    ctx = benchkit.Context("clockrx", args.corner, args.workdir, cells=CELLS)
    ctx.blocks(CELLS)
    for level in ("tx_lane", "rx_clock"):
        benchkit.netcheck.check_level((ROOT / "analog" / "levels" / f"{level}.sp").read_text(), level)
    devices = mismatch_devices(ctx)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # noise from .noise, and the hysteresis
    sizing = {stack: run_noise(ctx, stack) for stack in STACKS}
    thresholds = [hysteresis(ctx, sign) for sign in (+1, -1)]

    # operating point without mismatch, the starting guess of every seeded run
    placeholder = {stack: {side: (np.zeros(1), np.zeros(1)) for side in "ab"} for stack in STACKS}
    quiet = {stack: "0,0,1e-9,0" for stack in STACKS}
    wave = ctx.run_deck("op", seed_deck(ctx, 0, placeholder, quiet, [], None, []), ctx.workdir / "op")
    nodeset = nodesets(wave, [stack[0] for stack in STACKS])

    # real transmitters
    results = {}
    tx_stop = TX_SETTLE + PERIOD + PERIODS * PERIOD + UI
    rng = np.random.default_rng(REAL_TX_SEED)
    noise = {stack: noise_points(rng, sizing[stack][0], tx_stop) for stack in STACKS}
    wave = ctx.run_deck("real_tx", real_tx_deck(ctx, noise, tx_stop, nodeset))
    t = checked(wave, tx_stop, "the real-TX run")["time"]
    drive, lobes = {}, {}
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

    # mismatch seeds on the replayed drive
    stop = REPLAY_EDGE + PERIODS * PERIOD + UI / 4
    for seed in SEEDS[:args.seeds]:
        rng = np.random.default_rng(seed)
        shifts = rng.normal(0.0, SIGMA_VT, len(devices))
        noise = {stack: noise_points(rng, sizing[stack][0], stop) for stack in STACKS}
        alters = alter_lines([stack[0] for stack in STACKS], devices, shifts)
        text = seed_deck(ctx, seed, drive, noise, alters, stop, nodeset)
        wave = ctx.run_deck(f"seed{seed}", text, ctx.workdir / "seeds")
        checked(wave, stop, f"seed {seed}")
        for stack in STACKS:
            results[f"{stack}, seed {seed}"] = far_end(wave["time"], wave[f"v({stack[0]}r4)"], ctx.vdd,
                                                       REPLAY_SETTLE, PERIODS, start=REPLAY_EDGE - UI / 2)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    for name, result in results.items():
        print(f"# {name}: faults {result['faults']}, dcd {result['dcd'] * 1e12:.2f} ps, "
              f"worst period {result['dcd_period'] * 1e12:.2f} ps")
    dcd, dcd_case = worst(results, "dcd")
    dcd_period, _ = worst(results, "dcd_period")
    figures = {
        "extra_edges": sum(result["faults"] for result in results.values()),
        "seeds": args.seeds,
        "cases": len(results),
        "dcd_ps": dcd * 1e12,
        "dcd_period_ps": dcd_period * 1e12,
        "noise_mv": sizing["long"][0] * np.sqrt(2 / 3) * 1e3,
        "noise_out_mv": sizing["long"][1] * 1e3,
        "hysteresis_mv": min(thresholds) * 1e3,
        "hysteresis_max_mv": max(thresholds) * 1e3,
        "preamp_peak_long_mv": lobes["long"] * 1e3,
        "preamp_peak_short_mv": lobes["short"] * 1e3,
    }
    benchkit.report(f"corner {ctx.corner}, transistors, largest dcd in {dcd_case}, {cpu:.0f} CPU-seconds", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("clockrx", main))
