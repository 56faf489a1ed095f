#!/usr/bin/env python3
"""Front-end noise, gain and mismatch: long coils into preamp, coupling and both slicers as load."""
import argparse
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import lanemeas  # noqa: E402
import netcheck  # noqa: E402
import spice  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
CELLS = ["preamp", "ac_couple", "slicer"]
CHANNEL = ROOT / "build" / "channel_long.sp"
NAME = "frontnoise"

NOISE_BAND = (1e8, 1e11)
POINTS_PER_DECADE = 40
SPOT = 5e9
SEEDS = range(1, 9)
SIGMA_VT = 12e-3
MISMATCHED = ["preamp", "ac_couple"]
TAGS = ["seedless"] + [f"seed{seed}" for seed in SEEDS] + ["die"]

# a one gives a positive trailing lobe at the slicer input, because the preamp inverts
POLARITY = +1
BURST = lanemeas.prbs7(12, state=0x35)
# the burst starts four UI ahead of txbench's start, which cuts a quarter of each transient
LATENCY_BITS = -4
LOBE_WINDOW = 0.6 * UI

OP_NAMES = ["i(vpre)", "v(pre_p)", "v(pre_n)", "v(sl_p)", "v(sl_n)"]
SWEEP_NAMES = ["out_re", "out_im", "pre_re", "pre_im", "in_re", "in_im", "coil_re", "coil_im"]
SPOT_NAMES = ["out_re", "out_im", "coil_re", "coil_im"]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# text readers
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise benchkit.BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def channel_values(text):
    """Mutual inductance of the victim pair and the TX coil's series R (before res_scale)."""
    def value(pattern):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise benchkit.BenchError(f"the channel has no line matching {pattern}")
        return match.group(1)

    l_tx = spice_number(value(r"^Ltx\s+tx_a\s+tx_m\s+(\S+)\s*$"))
    l_rx = spice_number(value(r"^Lrx\s+rx_a\s+rx_m\s+(\S+)\s*$"))
    k = spice_number(value(r"^Ktx_rx\s+Ltx\s+Lrx\s+(\S+)\s*$"))
    r_tx = spice_number(value(r"^Rtx\s+tx_m\s+tx_b\s+\{(\S+?)\*res_scale\}\s*$"))
    if min(l_tx, l_rx, k, r_tx) <= 0:
        raise benchkit.BenchError("the channel's L, k and R must be positive")
    return k * np.sqrt(l_tx * l_rx), r_tx


def read_printed(path, names):
    """Values of an ngspice `print` redirected to a file: one `name = value` line each."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise benchkit.BenchError(f"ngspice wrote no {path.name}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise benchkit.BenchError(f"{path.name}: unparsed line {line!r}")
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise benchkit.BenchError(f"{path.name} lacks {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(np.isfinite(v) for v in values.values()):
        raise benchkit.BenchError(f"{path.name} holds a value that is not finite")
    return values


def read_table(path, names):
    """Columns of a `wrdata` file written with one scale column and vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise benchkit.BenchError(f"ngspice wrote no {path.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise benchkit.BenchError(f"{path.name} holds no data")
    header = lines[0].split()
    if header[1:] != names:
        raise benchkit.BenchError(f"{path.name}: columns {header[1:]}, expected {names}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise benchkit.BenchError(f"{path.name}: unparsed line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise benchkit.BenchError(f"{path.name}: ragged or non-finite table")
    table = {name: rows[:, index + 1] for index, name in enumerate(names)}
    table["frequency"] = rows[:, 0]
    return table


# measurements
def _check_spectrum(freq, values, points=2):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < points:
        raise lanemeas.MeasurementError(f"a spectrum needs matching frequency and value arrays of {points} or more points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise lanemeas.MeasurementError("a spectrum holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise lanemeas.MeasurementError("frequencies must be positive and rising")
    return freq, values


def integrated_rms(freq, density, low, high):
    """RMS from a noise density in V/sqrt(Hz), integrated as power over [low, high]."""
    freq, density = _check_spectrum(freq, density)
    if np.any(density < 0):
        raise lanemeas.MeasurementError("a noise density is never negative")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or not low < high:
        raise lanemeas.MeasurementError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    power = density.astype(float) ** 2
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    return float(np.sqrt(np.trapezoid(np.interp(grid, freq, power), grid)))


def spot_value(freq, values, at):
    """A magnitude at one frequency, interpolated on log-log axes."""
    freq, values = _check_spectrum(freq, values)
    values = np.abs(values)
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise lanemeas.MeasurementError(f"{at:.3g} Hz lies outside the spectrum")
    if np.any(values <= 0):
        raise lanemeas.MeasurementError("a magnitude of zero has no logarithm")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(values))))


def bandwidth(freq, gain, reference):
    """First frequency above reference where the gain falls below its reference value over sqrt(2)."""
    freq, gain = _check_spectrum(freq, np.abs(gain))
    level = spot_value(freq, gain, reference) / np.sqrt(2)
    above = freq > reference
    below = np.nonzero(above & (gain < level))[0]
    if below.size == 0:
        raise lanemeas.MeasurementError("the gain stays above -3 dB to the end of the sweep")
    index = below[0]
    f0, f1, g0, g1 = freq[index - 1], freq[index], gain[index - 1], gain[index]
    fraction = (np.log(g0) - np.log(level)) / (np.log(g0) - np.log(g1))
    return float(np.exp(np.log(f0) + fraction * (np.log(f1) - np.log(f0))))


def emf_gain(freq, out, coil_drop, mutual, r_tx):
    """Slicer input over the coil's induced voltage, j w M I_tx, with I_tx read across the TX coil's R."""
    freq, out = _check_spectrum(freq, out, points=1)
    coil_drop = np.asarray(coil_drop)
    if coil_drop.shape != out.shape or mutual <= 0 or r_tx <= 0:
        raise lanemeas.MeasurementError("an EMF gain needs the coil current at every frequency, M > 0 and R > 0")
    emf = 2j * np.pi * freq * mutual * coil_drop / r_tx
    if np.any(np.abs(emf) == 0):
        raise lanemeas.MeasurementError("the TX coil carries no current")
    return out / emf


def smallest_ratio(gains, reference):
    """The smallest of the seeded gains over the seedless one, with the seed that gave it."""
    if not gains:
        raise lanemeas.MeasurementError("no seeded gain to compare")
    if not (np.isfinite(reference) and reference > 0):
        raise lanemeas.MeasurementError("the seedless gain must be positive")
    for seed, gain in gains.items():
        if not (np.isfinite(gain) and gain > 0):
            raise lanemeas.MeasurementError(f"seed {seed} has no positive gain")
    seed = min(gains, key=gains.get)
    return gains[seed] / reference, seed


def trailing_peaks(t, diff, centres, bits, polarity=POLARITY):
    """Peak of the trailing lobe within LOBE_WINDOW after each pulse centre, signed by its bit."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)
    centres = np.asarray(centres, dtype=float)
    bits = np.asarray(bits)
    if t.ndim != 1 or t.shape != diff.shape or t.size < 2 or not np.all(np.isfinite(diff)):
        raise lanemeas.MeasurementError("a trace needs matching, finite time and value arrays")
    if centres.size == 0 or centres.size != bits.size or not np.all((bits == 0) | (bits == 1)):
        raise lanemeas.MeasurementError("one bit is needed for each pulse centre")
    if centres.min() < t[0] or centres.max() + LOBE_WINDOW > t[-1]:
        raise lanemeas.MeasurementError("a lobe window runs off the trace")
    peaks = []
    for centre, bit in zip(centres, bits):
        window = (t >= centre) & (t <= centre + LOBE_WINDOW)
        if np.count_nonzero(window) < 2:
            raise lanemeas.MeasurementError("a lobe window holds too few samples")
        peaks.append(float(np.max(polarity * (2 * int(bit) - 1) * diff[window])))
    return np.array(peaks)


# deck
def mismatch_draws(seed, devices):
    """DELVTRAND in volts for each device, drawn in netlist order from the seed."""
    rng = np.random.default_rng(seed)
    return dict(zip(devices, rng.normal(0.0, SIGMA_VT, len(devices))))


def mismatched_devices(netlist_text):
    blocks = netcheck.subcircuits(netlist_text)
    instance = {"preamp": "xpreamp", "ac_couple": "xcouple"}
    devices = []
    for block in MISMATCHED:
        for line in blocks[block]["elements"]:
            if line[0].upper() == "N":
                devices.append(f"n.{instance[block]}.{line.split()[0].lower()}")
    if not devices:
        raise benchkit.BenchError("no device to mismatch in the front end")
    return devices


def die_draws(sensitivity):
    """The most likely die whose preamp offset is 3 sigma: every shift along its device's sensitivity."""
    norm = np.sqrt(sum(value ** 2 for value in sensitivity.values()))
    if not (np.isfinite(norm) and norm > 0):
        raise lanemeas.MeasurementError("the preamp offset moves with no device")
    return {device: 3 * SIGMA_VT * value / norm for device, value in sensitivity.items()}


def offset_deck_text(ctx, devices):
    """Operating points with one preamp device shifted by one sigma at a time."""
    control = [".control", "op", f"print v(pre_p) v(pre_n) > {NAME}_shift0.txt"]
    for index, device in enumerate(devices, start=1):
        control += [
            f"alter @{device}[delvtrand]={SIGMA_VT:.6e}",
            "op",
            f"print v(pre_p) v(pre_n) > {NAME}_shift{index}.txt",
            f"alter @{device}[delvtrand]=0",
        ]
    control += [".endc", ".end"]
    return circuit_text(ctx) + "\n".join(control) + "\n"


def stop_time():
    return txbench.START + (LATENCY_BITS + len(BURST) + 1) * UI


def pulse_centres():
    return txbench.START + (np.arange(len(BURST)) + LATENCY_BITS) * UI + txbench.AGGRESSOR_PHASE


def spot_commands(tag):
    return [
        f"ac lin 1 {SPOT:.4e} {SPOT:.4e}",
        "let out_re = real(v(sl_p)-v(sl_n))",
        "let out_im = imag(v(sl_p)-v(sl_n))",
        "let coil_re = real(v(xch.tx_m)-v(tx_b))",
        "let coil_im = imag(v(xch.tx_m)-v(tx_b))",
        f"wrdata {NAME}_spot_{tag}.txt {' '.join(SPOT_NAMES)}",
    ]


def circuit_text(ctx):
    # The AC and noise input sits in series with the behavioural drive of the tx_a side.
    tx = txbench.aggressor_sources("tx", BURST, latency_bits=LATENCY_BITS, behavioural=True)
    drive = "Btx_a tx_a_src 0 V=pwl("
    if drive not in tx:
        raise benchkit.BenchError("the bridge-like source no longer has the expected form")
    tx = tx.replace(drive, "Vtx_a tx_a_src tx_a_drive dc 0 ac 1\nBtx_a tx_a_drive 0 V=pwl(")
    quiet = [f"R{coil}_{side} {coil}_{side} 0 {{{txbench.AGGRESSOR_OHMS}*res_scale}}"
             for coil in ("ag1", "ag2") for side in ("a", "b")]
    parts = [
        "* Gelic front end: long-stack coils into preamp, coupling and both slicers as load",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        f".include {CHANNEL}",
        "",
        "* supplies, the preamp on its own",
        "Vrx vdd_rx 0 {vdd}",
        "Vpre vdd_pre 0 {vdd}",
        "",
        "* victim TX coil: bridge-like drive, low side on between pulses; AC and noise enter here",
        tx,
        "* aggressor coils held by their low-side legs",
        *quiet,
        "Xch tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        "",
        "* receiver, cal off and slicer clocks low",
        "Xpreamp rx_a rx_b pre_p pre_n vdd_pre 0 preamp",
        "Xcouple pre_p pre_n cal sl_p sl_n vdd_rx 0 ac_couple",
        "Xeven sl_p sl_n sck 0 0 0 0 0 0 qe qeb vdd_rx 0 slicer",
        "Xodd sl_p sl_n sck 0 0 0 0 0 0 qo qob vdd_rx 0 slicer",
        benchkit.static_levels("level", ["cal", "sck"], [0, 0], "vdd_rx"),
        "",
        "* no KLU, which breaks .noise",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        "",
    ]
    return "\n".join(parts)


def seed_commands(tag, draws):
    control = [f"* {tag}"]
    for device, shift in draws.items():
        control.append(f"alter @{device}[delvtrand]={shift:.6e}")
    return control + [
        "op",
        f"print {' '.join(OP_NAMES)} > {NAME}_op_{tag}.txt",
        *spot_commands(tag),
        f"tran {benchkit.STEP} {stop_time():.4e}",
        f"write {NAME}_{tag}.raw v(sl_p) v(sl_n)",
    ]


def deck_text(ctx, devices, die):
    sweep = f"dec {POINTS_PER_DECADE} {NOISE_BAND[0]:.4e} {NOISE_BAND[1]:.4e}"
    op_print = "print " + " ".join(OP_NAMES)
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"{op_print} > {NAME}_op_seedless.txt",
        f"ac {sweep}",
        "let out_re = real(v(sl_p)-v(sl_n))",
        "let out_im = imag(v(sl_p)-v(sl_n))",
        "let pre_re = real(v(pre_p)-v(pre_n))",
        "let pre_im = imag(v(pre_p)-v(pre_n))",
        "let in_re = real(v(rx_a)-v(rx_b))",
        "let in_im = imag(v(rx_a)-v(rx_b))",
        "let coil_re = real(v(xch.tx_m)-v(tx_b))",
        "let coil_im = imag(v(xch.tx_m)-v(tx_b))",
        f"wrdata {NAME}_sweep.txt {' '.join(SWEEP_NAMES)}",
        f"noise v(sl_p,sl_n) vtx_a {sweep}",
        f"print onoise_total > {NAME}_noise_total.txt",
        "setplot previous",
        f"wrdata {NAME}_noise.txt onoise_spectrum",
        *spot_commands("seedless"),
        f"tran {benchkit.STEP} {stop_time():.4e}",
        f"write {NAME}.raw v(sl_p) v(sl_n)",
    ]
    for seed in SEEDS:
        control += seed_commands(f"seed{seed}", mismatch_draws(seed, devices))
    reset = {device: 0.0 for device in devices}
    control += seed_commands("die", {**reset, **die})
    control += [".endc", ".end"]
    return circuit_text(ctx) + "\n".join(control) + "\n"


def outputs(folder, devices):
    names = [f"{NAME}_sweep.txt", f"{NAME}_noise_total.txt", f"{NAME}_noise.txt", f"{NAME}.raw"]
    names += [f"{NAME}_shift{index}.txt" for index in range(len(devices) + 1)]
    for tag in TAGS:
        names += [f"{NAME}_op_{tag}.txt", f"{NAME}_spot_{tag}.txt"]
        if tag != "seedless":
            names.append(f"{NAME}_{tag}.raw")
    return [folder / name for name in names]


def spot_gain(folder, tag, mutual, r_tx):
    table = read_table(folder / f"{NAME}_spot_{tag}.txt", SPOT_NAMES)
    if table["frequency"].size != 1 or abs(table["frequency"][0] / SPOT - 1) > 1e-6:
        raise benchkit.BenchError(f"spot {tag} was not taken at {SPOT:.3g} Hz")
    out = table["out_re"] + 1j * table["out_im"]
    coil = table["coil_re"] + 1j * table["coil_im"]
    return float(np.abs(emf_gain(table["frequency"], out, coil, mutual, r_tx)[0]))


def burst_peak(wave):
    t = wave["time"]
    if t[-1] < stop_time() * 0.999:
        raise benchkit.BenchError(f"a burst stopped at {t[-1]:.3e} s of {stop_time():.3e} s")
    return float(np.min(trailing_peaks(t, wave["v(sl_p)"] - wave["v(sl_n)"], pulse_centres(), BURST)))


def preamp_offset(folder, name):
    values = read_printed(folder / name, ["v(pre_p)", "v(pre_n)"])
    return values["v(pre_p)"] - values["v(pre_n)"]


def measure(ctx):
    """Noise, gain, bandwidth and mismatch of the front end on the long coils; returns the figures."""
    ctx.blocks(CELLS)
    folder = pathlib.Path(ctx.workdir)
    folder.mkdir(parents=True, exist_ok=True)
    mutual, r_tx_nominal = channel_values(CHANNEL.read_text())
    r_tx = r_tx_nominal * float(ctx.values.get("params", {}).get("res_scale", 1.0))
    devices = mismatched_devices(pathlib.Path(ctx.netlist).read_text())
    preamp_devices = [device for device in devices if device.startswith("n.xpreamp.")]

    # stale results from an earlier run must never be read
    for path in outputs(folder, preamp_devices):
        path.unlink(missing_ok=True)

    # the 3 sigma die, from the preamp offset's sensitivity to each device
    deck = folder / f"{NAME}_shift.sp"
    deck.write_text(offset_deck_text(ctx, preamp_devices))
    spice.run(deck, folder, ctx.spiceinit)
    base = preamp_offset(folder, f"{NAME}_shift0.txt")
    sensitivity = {device: (preamp_offset(folder, f"{NAME}_shift{index}.txt") - base) / SIGMA_VT
                   for index, device in enumerate(preamp_devices, start=1)}
    die = die_draws(sensitivity)

    seedless_wave = ctx.run_deck(NAME, deck_text(ctx, devices, die), folder=folder)

    # gain and bandwidth
    sweep = read_table(folder / f"{NAME}_sweep.txt", SWEEP_NAMES)
    freq = sweep["frequency"]
    out = sweep["out_re"] + 1j * sweep["out_im"]
    pre = sweep["pre_re"] + 1j * sweep["pre_im"]
    terminals = sweep["in_re"] + 1j * sweep["in_im"]
    gain_curve = np.abs(emf_gain(freq, out, sweep["coil_re"] + 1j * sweep["coil_im"], mutual, r_tx))
    gain = spot_gain(folder, "seedless", mutual, r_tx)
    if abs(spot_value(freq, gain_curve, SPOT) / gain - 1) > 0.02:
        raise benchkit.BenchError("the sweep and the spot disagree on the gain at 5 GHz")
    amplifier = np.abs(out / terminals)
    coupling = np.abs(out / pre)

    # noise
    noise = read_table(folder / f"{NAME}_noise.txt", ["onoise_spectrum"])
    if not np.allclose(noise["frequency"], freq, rtol=1e-9):
        raise benchkit.BenchError("the noise and AC sweeps differ")
    noise_rms = integrated_rms(freq, noise["onoise_spectrum"], *NOISE_BAND)
    total = read_printed(folder / f"{NAME}_noise_total.txt", ["onoise_total"])["onoise_total"]
    if abs(noise_rms / total - 1) > 0.05:
        raise benchkit.BenchError(f"integrated noise {noise_rms:.4g} V against ngspice's {total:.4g} V")
    noise_in = spot_value(freq, noise["onoise_spectrum"], SPOT) / gain

    # mismatch seeds and the 3 sigma die
    current = read_printed(folder / f"{NAME}_op_seedless.txt", OP_NAMES)["i(vpre)"]
    peak = burst_peak(seedless_wave)
    if peak <= 0:
        raise benchkit.BenchError("the seedless burst has a trailing lobe of the wrong sign")
    gains, peaks, offsets = {}, {}, {}
    for tag in TAGS[1:]:
        gains[tag] = spot_gain(folder, tag, mutual, r_tx)
        peaks[tag] = burst_peak(spice.read_raw(folder / f"{NAME}_{tag}.raw"))
        offsets[tag] = abs(preamp_offset(folder, f"{NAME}_op_{tag}.txt"))
    die_gain = gains.pop("die")
    die_peak = peaks.pop("die")
    die_offset = offsets.pop("die")
    ratio, _ = smallest_ratio(gains, gain)

    return {
        "noise_mv": noise_rms * 1e3,
        "noise_in_nv": noise_in * 1e9,
        "gain": gain,
        "bandwidth_ghz": bandwidth(freq, gain_curve, SPOT) / 1e9,
        "peaking_db": 20 * np.log10(np.max(gain_curve[freq >= SPOT]) / gain),
        "preamp_gain": spot_value(freq, amplifier, SPOT),
        "preamp_bandwidth_ghz": bandwidth(freq, amplifier, SPOT) / 1e9,
        "coupling_loss_pct": (1 - spot_value(freq, coupling, SPOT)) * 100,
        "preamp_ma": -current * 1e3,
        "gain_seed_min_ratio": ratio,
        "burst_peak_mv": peak * 1e3,
        "peak_seed_min_mv": min(peaks.values()) * 1e3,
        "offset_seed_max_mv": max(offsets.values()) * 1e3,
        "gain_3sigma_ratio": die_gain / gain,
        "peak_3sigma_mv": die_peak * 1e3,
        "offset_3sigma_mv": die_offset * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    ctx = benchkit.Context(NAME, args.corner, cells=CELLS)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = measure(ctx)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    benchkit.report(f"corner {ctx.corner}, transistors, {len(SEEDS)} seeds, ngspice {cpu:.1f} CPU-s", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard(NAME, main))
