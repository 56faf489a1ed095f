#!/usr/bin/env python3
"""Pulse height at the slicer input, strobe timing and width, each phase's pulse centre and the current ahead of a pulse."""
import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import frontnoise  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
WORD = 8 * UI
CELLS = ["ser8to4", "ser4to1", "pulse_gen", "coil_driver", "preamp", "ac_couple", "slicer"]
SETTLE_WORDS = 2
BURST_WORDS = 4

# a one gives a positive trailing lobe at the slicer input, because the preamp inverts
POLARITY = +1

# The slicers are load only. Their clocks sit near the trailing-lobe peak, where the lane samples,
# so their kickback lands where it does in the lane.
SLICER_CLOCK_DELAY = 20e-12

PULSE_VECTORS = ["time", "v(sl_p)", "v(sl_n)", "v(xtxd.strobe)", "v(xtxd.data)", "v(xtxd.xdriver.held)",
                 "v(xdata_coils.tx_m)", "v(dtx_b)", "i(vtx)"]

# width run: ser4to1 sends 1010 into pulse_gen, the driver and the TX coil while the width
# code steps through its values, one segment of four strobes each
WIDTH_CODES = [0, 1, 2, 3]
WIDTH_PATTERN = [1, 0, 1, 0]
WIDTH_FIRST = 400e-12
WIDTH_SEGMENT = 500e-12
WIDTH_SKIP = 100e-12
BRIDGE_STOP = 400e-12
COIL_OHMS = 41.2263
COIL = "i(icoil)"
LEGS = [f"leg{k}{side}" for k in range(4) for side in "ab"]

# slot run: the 4:1 serialiser, strobe and driver on a five-bit pattern, which each phase sends
# in all five of its positions over twenty bits, so every phase carries both polarities after the
# same bits. The first two groups are left out, because a side's first pulses after power-up
# come late.
SLOT_PATTERN = [1, 1, 0, 0, 0]
SLOT_SKIP = 8
SLOT_COUNT = 20
SLOT_DELAYS = np.arange(0.5 * UI, 2.5 * UI, 0.5e-12)

# kick run: each stack's driver alone on bench strobes three UI apart, so the previous pulse's tail
# and ring have died out before the UI ahead of each pulse. The long-stack driver takes each code
# of KICK_LONG_CODES for one pattern; the first two strobes fire each side once from power-up.
KICK_FIRST = 400e-12
KICK_SPACING = 3 * UI
KICK_WARMUP = [1, 0]
KICK_PATTERN = [1, 0]
KICK_LONG_CODES = [txbench.LONG_DRIVE, 1]
START_FRACTION = 0.02
KICK_STEP = "1p"
KICK_LONG = "i(ilong)"
KICK_SHORT = "i(ishort)"

# corners whose rows need no pulse run or noise run
STREAM_SKIPPED = ("tt", "ff")

# A width code is usable when the coil carries every bit, its current reaches half the bridge's
# settled current, and the latched bit settles at least 5 ps before the strobe rises.
FULL_FRACTION = 0.5
SETUP_MARGIN = 5e-12


def header(ctx, title):
    return [
        title,
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
    ]


# pulse run
def aggressor_streams(words):
    return [txbench.aggressor_bits(8 * words + 8, seed) for seed in txbench.AGGRESSOR_SEEDS]


def deck_text(ctx, words, phase):
    """The pulse deck; phase is the victim's coil-pulse centre within the UI, from the width run."""
    stop = (words + 1) * WORD + txbench.START
    data_bits = lanemeas.prbs7(8 * words, state=0x7F)
    aggressor1, aggressor2 = aggressor_streams(words)
    codes = {"drive": txbench.LONG_DRIVE, "width": txbench.LONG_WIDTH}
    clock_phase = txbench.START + phase + SLICER_CLOCK_DELAY
    parts = header(ctx, "* Gelic pulse: long-stack coils into preamp, coupling and both slicers") + [
        f".include {ROOT / 'analog' / 'levels' / 'tx_lane.sp'}",
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        benchkit.ramped_supply("tx", "vdd_tx"),
        "Vrx vdd_rx 0 {vdd}",
        txbench.clock_sources(behavioural=True),
        txbench.tx_instance("txd", "vdd_tx", txbench.word_sources("txd", data_bits, behavioural=True), codes,
                            "dtx_a", "dtx_b"),
        "Xdata_coils dtx_a dtx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        txbench.aggressor_sources("ag1", aggressor1, phase, behavioural=True),
        txbench.aggressor_sources("ag2", aggressor2, phase, behavioural=True),
        "",
        "* receiver: preamp, coupling and both slicers as its load",
        "Xpreamp rx_a rx_b pre_p pre_n vdd_rx 0 preamp",
        "Xcouple pre_p pre_n 0 sl_p sl_n vdd_rx 0 ac_couple",
        "Xeven sl_p sl_n sck 0 0 0 0 0 0 qe qeb vdd_rx 0 slicer",
        "Xodd sl_p sl_n sckb 0 0 0 0 0 0 qo qob vdd_rx 0 slicer",
        "* slicer clocks at 5 GHz through 100 ohm, near the trailing-lobe peak",
        benchkit.pulse_source("sck", "sck_src", 0, "{vdd}", clock_phase - 7.5e-12, 15e-12, 15e-12, 85e-12, 200e-12),
        benchkit.pulse_source("sckb", "sckb_src", 0, "{vdd}", clock_phase + UI - 7.5e-12, 15e-12, 15e-12, 85e-12,
                              200e-12),
        "Rsck sck_src sck 100",
        "Rsckb sckb_src sckb 100",
        "",
        benchkit.OPTIONS,
        ".save " + " ".join(PULSE_VECTORS[1:]),
        # At ff the coil's flyback in the bridge's dead time (coil_a at -0.45 V) stopped this run at
        # 2 ps with "timestep too small" at 495 ps. With the behavioural sources the fast step of
        # 1.5 ps runs through, and the peak came out 194.3 mV against 191.1 mV at 1 ps. A 3 ps cap
        # at tt stopped it at 4.4 ns.
        f".tran {benchkit.step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        "write pulse.raw " + " ".join(PULSE_VECTORS[1:]),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", data_bits, stop


def strobe_centres(t, strobe, vdd):
    rising = lanemeas.crossings(t, strobe, vdd / 2, +1)
    falling = lanemeas.crossings(t, strobe, vdd / 2, -1)
    centres, ends = [], []
    for begin in rising:
        later = falling[falling > begin]
        if later.size and later[0] - begin < UI:
            centres.append(0.5 * (begin + later[0]))
            ends.append(later[0])
    return np.array(centres), np.array(ends)


def strobe_pulses(t, strobe, vdd, start, stop):
    """Rise and fall times of every strobe pulse that rises in [start, stop)."""
    rising = lanemeas.crossings(t, strobe, vdd / 2, +1)
    falling = lanemeas.crossings(t, strobe, vdd / 2, -1)
    pulses = []
    for begin in rising[(rising >= start) & (rising < stop)]:
        later = falling[falling > begin]
        if later.size == 0:
            raise lanemeas.MeasurementError("a strobe pulse has no falling edge")
        if later[0] - begin >= UI:
            raise lanemeas.MeasurementError(f"a strobe pulse lasts {(later[0] - begin) * 1e12:.1f} ps")
        pulses.append((begin, later[0]))
    if not pulses:
        raise lanemeas.MeasurementError("no strobe pulse in the window")
    return np.array(pulses)


def strobe_timing(t, strobe, data, vdd, start, stop):
    """Smallest hold (strobe fall to the next data change) and setup (last data change to strobe rise).

    A data change while the strobe is high gives a negative hold.
    """
    pulses = strobe_pulses(t, strobe, vdd, start, stop)
    changes = np.sort(np.concatenate([lanemeas.crossings(t, data, vdd / 2, +1),
                                      lanemeas.crossings(t, data, vdd / 2, -1)]))
    holds, setups = [], []
    for rise, fall in pulses:
        after = changes[changes > rise]
        before = changes[changes <= rise]
        if after.size == 0 or before.size == 0:
            raise lanemeas.MeasurementError("the data does not change on both sides of a strobe")
        holds.append(after[0] - fall)
        setups.append(rise - before[-1])
    return float(np.min(holds)), float(np.min(setups))


def trailing_lobes(t, diff, centres, bits, polarity=POLARITY):
    """Peak, area and width of the trailing lobe after each coil-pulse centre, signed by its bit."""
    lobes = []
    for centre, bit in zip(centres, bits):
        sign = polarity * (2 * int(bit) - 1)
        window = (t >= centre) & (t <= centre + 0.6 * UI)
        if not np.any(window):
            raise lanemeas.MeasurementError("no samples after a pulse centre")
        index = np.nonzero(window)[0][np.argmax(sign * diff[window])]
        if sign * diff[index] <= 0:
            lobes.append((float(sign * diff[index]), 0.0, 0.0))
            continue
        peak, area, width, _ = lanemeas.lobe(t, diff, t[index], sign)
        lobes.append((peak, area, width))
    return np.array(lobes)


def require(wave, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise benchkit.BenchError(f"the run has no vector {', '.join(missing)}")


def measure(wave, ctx, data_bits, stop, delay, phase, words):
    """Figures of the pulse run; delay is the driver's strobe-to-coil-pulse time, phase the aggressors'."""
    require(wave, PULSE_VECTORS)
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    strobe = wave["v(xtxd.strobe)"]
    centres, _ = strobe_centres(t, strobe, ctx.vdd)
    start = txbench.START + SETTLE_WORDS * WORD
    centres = centres[(centres >= start) & (centres < stop - UI - delay)] + delay
    if centres.size < 16:
        raise benchkit.BenchError(f"only {centres.size} strobes in the burst")

    # bits as the coil current carried them, checked against the stream
    coil = wave["v(xdata_coils.tx_m)"] - wave["v(dtx_b)"]
    sent = (np.interp(centres, t, coil) > 0).astype(int)
    pattern = lanemeas.prbs7(127, state=0x7F)
    errors, _, _ = lanemeas.compare_bits(pattern, sent)
    if errors:
        raise benchkit.BenchError(f"the driver sent {errors} bits against the stream")
    combinations = aggressor_combinations(centres, sent, aggressor_streams(words), phase)
    if combinations < 8:
        raise benchkit.BenchError(f"only {combinations} of the 8 polarity combinations reach a victim pulse")

    diff = wave["v(sl_p)"] - wave["v(sl_n)"]
    lobes = trailing_lobes(t, diff, centres, sent)
    worst = int(np.argmin(lobes[:, 0]))

    # strobe against data, at the latch and at the driver's input
    window = (start - UI / 2, stop - 2 * UI)
    hold, setup = strobe_timing(t, strobe, wave["v(xtxd.xdriver.held)"], ctx.vdd, *window)
    hold_input, setup_input = strobe_timing(t, strobe, wave["v(xtxd.data)"], ctx.vdd, *window)

    # TX supply energy over the whole bits of the burst
    bits = int((stop - UI - start) // UI)
    energy = lanemeas.energy_pj_per_bit(t, -wave["i(vtx)"], ctx.vdd, start, start + bits * UI, bits)
    return {
        "peak_mv": lobes[worst, 0] * 1e3,
        "lobe_area_mv_ps": lobes[worst, 1] * 1e15,
        "lobe_width_ps": lobes[worst, 2] * 1e12,
        "peak_median_mv": float(np.median(lobes[:, 0])) * 1e3,
        "pulses": centres.size,
        "aggressor_combinations": combinations,
        "hold_ps": hold * 1e12,
        "setup_ps": setup * 1e12,
        "hold_input_ps": hold_input * 1e12,
        "setup_input_ps": setup_input * 1e12,
        "tx_energy_pj_per_bit": energy,
    }


def aggressor_combinations(centres, bits, aggressors, phase):
    """Distinct (victim, aggressor 1, aggressor 2) bit triples over the victim's coil pulses.

    Aggressor bit i is centred at START + i UI + phase, so the one that fires with a victim
    pulse is the nearest.
    """
    slots = np.round((np.asarray(centres) - txbench.START - phase) / UI).astype(int)
    if slots.min() < 0 or any(slots.max() >= len(stream) for stream in aggressors):
        raise benchkit.BenchError("a victim pulse lies outside the aggressor streams")
    return len({(int(bit), int(aggressors[0][slot]), int(aggressors[1][slot])) for bit, slot in zip(bits, slots)})


# width run
def width_segments():
    """Start and end of each code's segment; the first leaves the serialiser a phase cycle to fill."""
    return [(WIDTH_FIRST + code * WIDTH_SEGMENT, WIDTH_FIRST + (code + 1) * WIDTH_SEGMENT) for code in WIDTH_CODES]


def stepped_level(name, levels, boundaries):
    """PWL source and source resistance of a static bit that takes levels[k] from boundaries[k - 1] on."""
    if len(levels) != len(boundaries) + 1 or any(level not in (0, 1) for level in levels):
        raise benchkit.BenchError(f"{name} needs one level more than boundaries, each 0 or 1")
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], boundaries):
        if level != points[-1][1]:
            points += [(start - txbench.EDGE / 2, points[-1][1]), (start + txbench.EDGE / 2, level)]
    text = " ".join(f"{t:.4e} {{{v}*vdd}}" for t, v in points)
    return f"V{name} {name}_src 0 PWL({text})\nR{name} {name}_src {name} {txbench.SOURCE_OHMS}"


def code_levels(name, bit):
    """PWL level of one width bit that steps through the codes at the segment boundaries."""
    levels = [(code >> bit) & 1 for code in WIDTH_CODES]
    return stepped_level(name, levels, [start for start, _ in width_segments()[1:]])


def side_probes(driver="xdriver"):
    """Channel currents of every output device; a PMOS's is negative while it sources current."""
    return [f"@n.{driver}.n{leg}{end}[ids]" for leg in LEGS for end in ("hi", "lo")]


def width_deck(ctx, drive=txbench.LONG_DRIVE):
    legs = benchkit.code_bits(drive, 4)
    probes = " ".join(side_probes())
    stop = width_segments()[-1][1] + 2 * UI
    parts = header(ctx, "* Gelic strobe width: 1010 from ser4to1 into the driver and TX coil, every width code") + [
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        benchkit.ramped_supply("dd", "vdd"),
        txbench.clock_sources(),
        *(f"R{name} {name}_src {name} {txbench.SOURCE_OHMS}" for name in ("ph0", "ph1", "ph2", "ph3")),
        benchkit.static_levels("q", ["q0", "q1", "q2", "q3"], WIDTH_PATTERN, "vdd", txbench.SOURCE_OHMS),
        benchkit.static_levels("i", ["i0", "i1", "i2", "i3"], legs, "vdd", txbench.SOURCE_OHMS),
        "* width code, one segment each",
        code_levels("w0", 0),
        code_levels("w1", 1),
        "Xser4 q0 q1 q2 q3 ph0 ph1 ph2 ph3 data vdd 0 ser4to1",
        "Xpulse ph0 ph1 ph2 ph3 w0 w1 strobe vdd 0 pulse_gen",
        "Xdriver data strobe i0 i1 i2 i3 coil_a coil_b vdd 0 coil_driver",
        "Xcoil coil_a coil_b rx_a rx_b 0 0 0 0 0 channel_long",
        "Rrx_a rx_a 0 1g",
        "Rrx_b rx_b 0 1g",
        "",
        # Both gmin searches fail on this operating point and source stepping finds it, so the deck
        # goes straight to source stepping, which saves a third of the run. At ff the run stopped
        # with a time step too small near 1 ns at 2 ps, so the fast corner takes the fast step.
        benchkit.OPTIONS + " gminsteps=0",
        f".save v(strobe) v(data) v(xdriver.held) @l.xcoil.ltx[i] {probes}",
        f".tran {benchkit.step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        "let icoil = @l.xcoil.ltx[i]",
        f"write width.raw v(strobe) v(data) v(xdriver.held) icoil {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", stop


def bridge_deck(ctx):
    """Strobe held high on a one at full drive, long enough for the coil current to settle."""
    parts = header(ctx, "* Gelic bridge: settled coil current at full drive") + [
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        "Vdd vdd 0 {vdd}",
        f"Vstrobe strobe_src 0 PWL(0 0 {100e-12:.4e} 0 {115e-12:.4e} {{vdd}})",
        f"Rstrobe strobe_src strobe {txbench.SOURCE_OHMS}",
        benchkit.static_levels("d", ["data"], [1], "vdd", txbench.SOURCE_OHMS),
        benchkit.static_levels("i", ["i0", "i1", "i2", "i3"], [1, 1, 1, 1], "vdd", txbench.SOURCE_OHMS),
        "Xdriver data strobe i0 i1 i2 i3 coil_a coil_b vdd 0 coil_driver",
        "Xcoil coil_a coil_b rx_a rx_b 0 0 0 0 0 channel_long",
        "Rrx_a rx_a 0 1g",
        "Rrx_b rx_b 0 1g",
        "",
        benchkit.OPTIONS,
        ".save @l.xcoil.ltx[i]",
        f".tran {benchkit.STEP} {BRIDGE_STOP:.4e}",
        ".control",
        "run",
        "let icoil = @l.xcoil.ltx[i]",
        "write bridge.raw icoil",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def settled_current(wave, stop=BRIDGE_STOP):
    require(wave, ["time", COIL])
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the bridge run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    tail = t >= stop - 50e-12
    current = wave[COIL][tail]
    if current.mean() <= 0 or np.ptp(current) > 0.01 * current.mean():
        raise benchkit.BenchError("the bridge current has not settled to a positive value")
    return float(current.mean())


def shoot_through(wave, start, stop, legs=LEGS, driver="xdriver"):
    """Largest current that the high and low side of one leg carry at the same time."""
    t = wave["time"]
    window = (t >= start) & (t < stop)
    worst = 0.0
    for leg in legs:
        high = -wave[f"i(@n.{driver}.n{leg}hi[ids])"][window]
        low = wave[f"i(@n.{driver}.n{leg}lo[ids])"][window]
        worst = max(worst, float(np.max(np.minimum(high, low))))
    return worst


def width_figures(wave, vdd, start, stop):
    """Strobe width, peak coil current, latch timing and the gap to the next strobe for pulses rising in [start, stop)."""
    require(wave, ["time", "v(strobe)", "v(xdriver.held)", COIL] + [f"i({probe})" for probe in side_probes()])
    t = wave["time"]
    strobe = wave["v(strobe)"]
    pulses = strobe_pulses(t, strobe, vdd, start, stop)
    if pulses.shape[0] < 4:
        raise benchkit.BenchError(f"only {pulses.shape[0]} strobes in a width segment")
    rising = lanemeas.crossings(t, strobe, vdd / 2, +1)
    following = [rising[rising > fall] for _, fall in pulses]
    if any(later.size == 0 for later in following):
        raise benchkit.BenchError("a width segment's last strobe has no successor")
    gaps = [later[0] - fall for later, (_, fall) in zip(following, pulses)]

    # the coil must carry 1010 as the latch holds it
    current = wave[COIL]
    held = wave["v(xdriver.held)"]
    # The window skips the previous bit's pulse, which the driver's delay puts early in the UI.
    peaks, signs, bits, centres = [], [], [], []
    for rise, fall in pulses:
        inside = (t >= rise + 0.4 * UI) & (t < rise + 1.4 * UI)
        index = np.nonzero(inside)[0][np.argmax(np.abs(current[inside]))]
        peaks.append(abs(float(current[index])))
        signs.append(int(current[index] > 0))
        bits.append(int(np.interp(0.5 * (rise + fall), t, held) > vdd / 2))
        around = np.abs(t - t[index]) <= 0.5 * UI
        centres.append(pulse_centre(t[around], np.abs(current[around])))
    alternate = all(a != b for a, b in zip(bits, bits[1:])) and signs == bits
    hold, setup = strobe_timing(t, strobe, held, vdd, start, stop)
    return {
        "width": float(np.mean(pulses[:, 1] - pulses[:, 0])),
        "width_spread": float(np.ptp(pulses[:, 1] - pulses[:, 0])),
        "current": float(np.min(peaks)),
        "gap": float(np.min(gaps)),
        "hold": hold,
        "setup": setup,
        "correct": alternate,
        "shoot_through": shoot_through(wave, start, stop + UI),
        "phase": phase_in_ui(np.array(centres) - txbench.START),
        "delay": float(np.mean(np.array(centres) - pulses.mean(axis=1))),
    }


def pulse_centre(t, magnitude):
    """Midpoint of the half-height crossings around the largest value of a single pulse."""
    peak = int(np.argmax(magnitude))
    half = 0.5 * magnitude[peak]
    rise = lanemeas.crossings(t[:peak + 1], magnitude[:peak + 1], half, +1)
    fall = lanemeas.crossings(t[peak:], magnitude[peak:], half, -1)
    if rise.size == 0 or fall.size == 0:
        raise lanemeas.MeasurementError("a coil pulse has no half-height crossings")
    return 0.5 * (rise[-1] + fall[0])


def phase_in_ui(times):
    """Circular mean of times within the UI, in [0, UI)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise lanemeas.MeasurementError("no times to take a phase from")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / UI)))
    return float((angle / (2 * np.pi)) % 1.0 * UI) % UI


def usable(found, settled):
    return (found["correct"] and found["current"] >= FULL_FRACTION * settled
            and found["setup"] >= SETUP_MARGIN and found["gap"] > 0)


# slot run
def slot_bits():
    return [SLOT_PATTERN[slot % len(SLOT_PATTERN)] for slot in range(SLOT_SKIP + SLOT_COUNT)]


def slot_deck(ctx):
    """4:1 serialiser, strobe and driver at the long-stack codes, sending the slot pattern."""
    bits = slot_bits()
    stop = txbench.slot_start(len(bits)) + 2.5 * UI
    parts = header(ctx, "* Gelic slots: each phase's coil pulse for both polarities, long-stack codes") + [
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        benchkit.ramped_supply("dd", "vdd"),
        txbench.clock_sources(behavioural=True),
        *(f"R{name} {name}_src {name} {txbench.SOURCE_OHMS}" for name in ("ph0", "ph1", "ph2", "ph3")),
        txbench.serialiser_sources(bits),
        benchkit.static_levels("w", ["w0", "w1"], benchkit.code_bits(txbench.LONG_WIDTH, 2), "vdd",
                               txbench.SOURCE_OHMS),
        benchkit.static_levels("i", ["i0", "i1", "i2", "i3"], benchkit.code_bits(txbench.LONG_DRIVE, 4), "vdd",
                               txbench.SOURCE_OHMS),
        "Xser4 q0 q1 q2 q3 ph0 ph1 ph2 ph3 data vdd 0 ser4to1",
        "Xpulse ph0 ph1 ph2 ph3 w0 w1 strobe vdd 0 pulse_gen",
        "Xdriver data strobe i0 i1 i2 i3 coil_a coil_b vdd 0 coil_driver",
        "Xcoil coil_a coil_b rx_a rx_b 0 0 0 0 0 channel_long",
        "Rrx_a rx_a 0 1g",
        "Rrx_b rx_b 0 1g",
        "",
        # straight to source stepping, as in the width run
        benchkit.OPTIONS + " gminsteps=0",
        ".save @l.xcoil.ltx[i]",
        f".tran {benchkit.step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        "let icoil = @l.xcoil.ltx[i]",
        "write slots.raw icoil",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", bits, stop


def slot_pulses(t, current, bits, first, count, delays=None):
    """Centre and height of the coil pulse of each bit from first to first + count - 1.

    Bit n's pulse is the excursion of its own sign within half a UI of slot_start(n) plus one
    delay, the one on a 0.5 ps grid whose samples best follow the bits' signs. Its centre lies
    midway between its half-height crossings.
    """
    t, current = lanemeas._check_trace(t, current)
    bits = np.asarray(bits, dtype=int)
    if first < 0 or count < 1 or first + count > bits.size:
        raise lanemeas.MeasurementError("the compared bits lie outside the stream")
    chosen = bits[first:first + count]
    if chosen.min() == chosen.max():
        raise lanemeas.MeasurementError("the compared bits must hold both values to place the pulses")
    delays = SLOT_DELAYS if delays is None else np.asarray(delays)
    signs = 2 * chosen - 1
    starts = txbench.slot_start(np.arange(first, first + count))
    if starts[0] + delays[0] - UI / 2 < t[0] or starts[-1] + delays[-1] + UI / 2 > t[-1]:
        raise lanemeas.MeasurementError("the pulse windows run off the trace")
    scores = [np.sum(signs * np.interp(starts + delay, t, current)) for delay in delays]
    delay = delays[int(np.argmax(scores))]

    centres, heights = [], []
    for start, sign in zip(starts, signs):
        inside = (t >= start + delay - UI / 2) & (t <= start + delay + UI / 2)
        times, values = t[inside], sign * current[inside]
        peak = int(np.argmax(values))
        half = 0.5 * values[peak]
        rise = lanemeas.crossings(times[:peak + 1], values[:peak + 1], half, +1)
        fall = lanemeas.crossings(times[peak:], values[peak:], half, -1)
        if values[peak] <= 0 or rise.size == 0 or fall.size == 0:
            raise lanemeas.MeasurementError(f"no coil pulse of sign {sign:+d} within its window")
        centres.append(0.5 * (rise[-1] + fall[0]))
        heights.append(values[peak])
    heights = np.array(heights)
    if heights.min() < 0.5 * np.median(heights):
        raise lanemeas.MeasurementError("a coil pulse is under half the median height")
    return np.array(centres), heights


def phase_figures(centres, bits, first):
    """Mean pulse centre after its slot start for each phase (rows: zeros, ones) and the spreads."""
    slots = np.arange(first, first + len(centres))
    after = np.asarray(centres) - txbench.slot_start(slots)
    sent = np.asarray(bits, dtype=int)[first:first + len(centres)]
    table = np.zeros((2, 4))
    for bit in (0, 1):
        for phase in range(4):
            pick = (sent == bit) & (slots % 4 == phase)
            if not pick.any():
                raise lanemeas.MeasurementError(f"phase {phase} sends no {bit} among the compared bits")
            table[bit, phase] = after[pick].mean()
    return {
        "table": table,
        "centres": table.mean(axis=0),
        "spread": float(np.ptp(table, axis=1).max()),
        "one_zero_offset": float(table[1].mean() - table[0].mean()),
    }


def slot_run(ctx):
    text, bits, stop = slot_deck(ctx)
    wave = ctx.run_deck("slots", text)
    require(wave, ["time", COIL])
    if wave["time"][-1] < stop * 0.999:
        raise benchkit.BenchError(f"the slot run stopped at {wave['time'][-1]:.3e} s of {stop:.3e} s")
    centres, _ = slot_pulses(wave["time"], wave[COIL], bits, SLOT_SKIP, SLOT_COUNT)
    found = phase_figures(centres, bits, SLOT_SKIP)
    figures = {f"phase_centre{phase}_ps": found["centres"][phase] * 1e12 for phase in range(4)}
    figures["phase_spread_ps"] = found["spread"] * 1e12
    figures["one_zero_offset_ps"] = found["one_zero_offset"] * 1e12
    return figures


# kick run
def kick_strobes():
    """Rise time and bit of every strobe of the kick run, and the boundaries between its segments."""
    bits = KICK_WARMUP + KICK_PATTERN * len(KICK_LONG_CODES)
    rises = KICK_FIRST + np.arange(len(bits)) * KICK_SPACING
    segment = len(KICK_PATTERN) * KICK_SPACING
    first = KICK_FIRST + len(KICK_WARMUP) * KICK_SPACING
    boundaries = [first + index * segment - KICK_SPACING / 2 for index in range(1, len(KICK_LONG_CODES))]
    return rises, bits, boundaries


def kick_deck(ctx, width):
    """Both stacks' drivers on isolated strobes of the given width; the long one steps its drive codes."""
    rises, bits, boundaries = kick_strobes()
    stop = rises[-1] + KICK_SPACING
    codes = [benchkit.code_bits(code, 4) for code in KICK_LONG_CODES]
    data = benchkit.pwl_bits(bits, KICK_FIRST - KICK_SPACING / 2, KICK_SPACING, txbench.EDGE, 1.0)
    data = " ".join(f"{time} {{{level}*vdd}}" for time, level in zip(data.split()[0::2], data.split()[1::2]))
    probes = " ".join(side_probes("xlong") + side_probes("xshort"))
    flat = width - txbench.EDGE
    parts = header(ctx, "* Gelic kick: both drivers on isolated strobes, coil current ahead of each pulse") + [
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        f".include {ROOT / 'build' / 'channel_short.sp'}",
        "",
        benchkit.ramped_supply("dd", "vdd"),
        benchkit.pulse_source("strobe", "strobe_src", 0, "{vdd}", KICK_FIRST - txbench.EDGE / 2, txbench.EDGE,
                              txbench.EDGE, flat, KICK_SPACING),
        benchkit.pwl_source("data", "data_src", data),
        *(f"R{net}_{stack} {net}_src {net}_{stack} {txbench.SOURCE_OHMS}"
          for stack in ("long", "short") for net in ("strobe", "data")),
        *(stepped_level(f"il{leg}", [code[leg] for code in codes], boundaries) for leg in range(4)),
        benchkit.static_levels("is", ["is0", "is1", "is2", "is3"], benchkit.code_bits(txbench.SHORT_DRIVE, 4),
                               "vdd", txbench.SOURCE_OHMS),
        "Xlong data_long strobe_long il0 il1 il2 il3 long_a long_b vdd 0 coil_driver",
        "Xshort data_short strobe_short is0 is1 is2 is3 short_a short_b vdd 0 coil_driver",
        "Xlong_coil long_a long_b long_rx_a long_rx_b 0 0 0 0 0 channel_long",
        "Xshort_coil short_a short_b short_rx_a short_rx_b 0 0 0 0 0 channel_short",
        "Rlong_rx_a long_rx_a 0 1g",
        "Rlong_rx_b long_rx_b 0 1g",
        "Rshort_rx_a short_rx_a 0 1g",
        "Rshort_rx_b short_rx_b 0 1g",
        "",
        # Trapezoidal steps of 1.5 ps stopped this deck at ff with "timestep too small" as a high
        # side turned on, at some strobe widths and not at others. The kick is a ring of a few
        # tens of uA, and at tt gear at 1 ps read 0.071 mA where 0.5 ps steps of either method
        # read 0.075 mA (gear at 2 ps read 0.064 mA).
        benchkit.OPTIONS.replace("method=trap", "method=gear"),
        f".save @l.xlong_coil.ltx[i] @l.xshort_coil.ltx[i] {probes}",
        f".tran {KICK_STEP} {stop:.4e}",
        ".control",
        "run",
        "let ilong = @l.xlong_coil.ltx[i]",
        "let ishort = @l.xshort_coil.ltx[i]",
        f"write kick.raw ilong ishort {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", stop


def high_side_current(wave, driver, side):
    """Current that the high sides of one side of a driver source into its coil terminal."""
    return -np.sum([wave[f"i(@n.{driver}.nleg{leg}{side}hi[ids])"] for leg in range(4)], axis=0)


def prepulse(t, current, high_a, high_b, rises, bits):
    """Largest coil current in the UI before each pulse starts, for the strobes that rise at rises.

    A pulse starts when the high sides of its own side (A for a one) first source
    START_FRACTION of their peak after the strobe rises, which is after the interlock has let
    the low side go. The strobes must lie far enough apart that the previous pulse has died out.
    """
    t, current = lanemeas._check_trace(t, current)
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or len(bits) != rises.size:
        raise lanemeas.MeasurementError("every strobe needs its bit")
    if rises.size > 1 and np.min(np.diff(rises)) < 3 * UI - 1e-15:
        raise lanemeas.MeasurementError("the strobes are closer than three UI")
    _, high_a = lanemeas._check_trace(t, high_a)
    _, high_b = lanemeas._check_trace(t, high_b)
    values = []
    for rise, bit in zip(rises, bits):
        high = high_a if bit else high_b
        after = (t >= rise) & (t <= rise + 2 * UI)
        if rise - UI < t[0] or rise + 2 * UI > t[-1]:
            raise lanemeas.MeasurementError("a pulse's window runs off the trace")
        peak = np.max(high[after])
        if peak <= 0:
            raise lanemeas.MeasurementError("a strobe fired no high side")
        start = lanemeas.crossings(t[after], high[after], START_FRACTION * peak, +1)
        if start.size == 0:
            raise lanemeas.MeasurementError("a high side was on before its strobe")
        sign = 1 if bit else -1
        if np.max(sign * current[after]) <= np.max(np.abs(current[after])) * 0.9:
            raise lanemeas.MeasurementError(f"the coil pulse after a strobe does not carry its bit {bit}")
        before = (t >= start[0] - UI) & (t <= start[0])
        edge = np.interp([start[0] - UI, start[0]], t, current)
        values.append(max(np.max(np.abs(current[before]), initial=0.0), *np.abs(edge)))
    return np.array(values)


def kick_run(ctx, width):
    text, stop = kick_deck(ctx, width)
    wave = ctx.run_deck("kick", text)
    names = ["time", KICK_LONG, KICK_SHORT] + [f"i({probe})" for probe in side_probes("xlong") + side_probes("xshort")]
    require(wave, names)
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the kick run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    rises, bits, _ = kick_strobes()
    measured = slice(len(KICK_WARMUP), None)
    long_values = prepulse(t, wave[KICK_LONG], high_side_current(wave, "xlong", "a"),
                           high_side_current(wave, "xlong", "b"), rises[measured], bits[measured])
    short_values = prepulse(t, wave[KICK_SHORT], high_side_current(wave, "xshort", "a"),
                            high_side_current(wave, "xshort", "b"), rises[measured], bits[measured])
    through = max(shoot_through(wave, rises[0], stop, driver=driver) for driver in ("xlong", "xshort"))
    return kick_figures(long_values, short_values), through


def kick_figures(long_values, short_values):
    """Pre-pulse figures in mA: the long stack's first code and the short stack make the row, drive 1 is printed."""
    per_code = len(KICK_PATTERN)
    if len(long_values) != per_code * len(KICK_LONG_CODES) or len(short_values) != len(long_values):
        raise lanemeas.MeasurementError("the kick run's pulses do not match its codes")
    figures = {
        "prepulse_long_ma": float(np.max(long_values[:per_code])) * 1e3,
        "prepulse_short_ma": float(np.max(short_values)) * 1e3,
        "prepulse_drive1_ma": float(np.max(long_values[per_code:])) * 1e3,
    }
    figures["prepulse_ma"] = max(figures["prepulse_long_ma"], figures["prepulse_short_ma"])
    return figures


def width_runs(ctx):
    """Figures of the bridge and width runs, and the victim's coil-pulse timing at the long-stack code."""
    settled = settled_current(ctx.run_deck("bridge", bridge_deck(ctx)))
    r_coil = COIL_OHMS * float(ctx.values["params"]["res_scale"])
    figures = {"bridge_ohms": ctx.vdd / settled - r_coil, "settled_ma": settled * 1e3}
    text, stop = width_deck(ctx)
    wave = ctx.run_deck("width", text)
    if wave["time"][-1] < stop * 0.999:
        raise benchkit.BenchError(f"the width run stopped at {wave['time'][-1]:.3e} s of {stop:.3e} s")
    through = []
    for code, (start, end) in zip(WIDTH_CODES, width_segments()):
        found = width_figures(wave, ctx.vdd, start + WIDTH_SKIP, end)
        figures[f"width_ps_{code}"] = found["width"] * 1e12
        figures[f"width_current_ma_{code}"] = found["current"] * 1e3
        figures[f"width_setup_ps_{code}"] = found["setup"] * 1e12
        figures[f"width_usable_{code}"] = int(usable(found, settled))
        through.append(found["shoot_through"])
        if code == txbench.LONG_WIDTH:
            timing = {"phase": found["phase"], "delay": found["delay"]}
            figures["coil_phase_ps"] = found["phase"] * 1e12
            figures["driver_delay_ps"] = found["delay"] * 1e12
    figures["shoot_through_ma"] = max(through) * 1e3
    widths = [figures[f"width_ps_{code}"] for code in WIDTH_CODES]
    figures["width_step_min_ps"] = float(np.min(np.diff(widths)))
    figures["width_usable_codes"] = sum(figures[f"width_usable_{code}"] for code in WIDTH_CODES)
    return figures, timing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/pulse/CORNER)")
    parser.add_argument("--full", action="store_true", help="run the stream and noise parts at tt and ff too")
    args = parser.parse_args(argv)
    ctx = benchkit.Context("pulse", args.corner, args.workdir, cells=CELLS)
    ctx.blocks(CELLS)
    benchkit.netcheck.check_level((ROOT / "analog" / "levels" / "tx_lane.sp").read_text(), "tx_lane")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # strobe widths and the victim's coil-pulse timing
    figures, timing = width_runs(ctx)

    # each phase's pulse centre, and the coil current ahead of isolated pulses
    figures.update(slot_run(ctx))
    kick, through = kick_run(ctx, figures[f"width_ps_{txbench.LONG_WIDTH}"] * 1e-12)
    figures.update(kick)
    figures["shoot_through_ma"] = max(figures["shoot_through_ma"], through * 1e3)

    # The pulse height, the stream's latch timing and energy, and the front-end noise serve rows
    # that are judged at ss, so at tt and ff they run only when asked for.
    stream = args.full or ctx.corner not in STREAM_SKIPPED
    if stream:
        words = SETTLE_WORDS + BURST_WORDS + 1
        text, data_bits, stop = deck_text(ctx, words, timing["phase"])
        figures.update(measure(ctx.run_deck("pulse", text), ctx, data_bits, stop, timing["delay"], timing["phase"],
                               words))
        figures.update(frontnoise.measure(ctx))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    runs = ", ".join(f"{pathlib.Path(deck).stem} {seconds:.0f}" for deck, seconds in spice.CPU_SECONDS.items())
    note = (f"corner {ctx.corner}, transistors, drive {txbench.LONG_DRIVE}, width {txbench.LONG_WIDTH}, "
            f"hold and setup at the driver's latch, {'with' if stream else 'without'} the stream and noise runs, "
            f"ngspice {cpu:.0f} CPU-s ({runs})")
    benchkit.report(note, figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("pulse", main))
