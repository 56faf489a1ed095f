"""Bench sources for the transmit side: clocks, PRBS words, codes and the aggressor coils."""
import numpy as np

import benchkit
import lanemeas

UI = 100e-12
WORD = 8 * UI
EDGE = 15e-12
SOURCE_OHMS = 100

# ph_k rises at PHASE0 + k UI; ck rises at CK_RISE; words change on ck falling, at START + n WORD
PHASE0 = 100e-12
CK_RISE = 150e-12
START = 550e-12

# long-stack driver codes: all four legs, width code 1 (about 32 ps at tt)
LONG_DRIVE = 15
LONG_WIDTH = 1

# short-stack driver codes of the distance mode: seven units of fifteen at the long stack's
# width, against 3.5 times the coupling. At code 3 (77 mV at the clock preamp output at ss) the
# limiter caught the weak trailing lobes in some half periods and the next lobe in others, which
# gave 22 ps of duty-cycle error at ss, and at ff it needed more hysteresis than the long stack
# allows at ss. Code 7 gives 131, 266 and 407 mV at ss, tt and ff, against 58, 122 and 183 mV
# on the long stack.
SHORT_DRIVE = 7
SHORT_WIDTH = 1

# aggressor coils: bridge-like drive, pulses centred where the victim's strobe is
# AGGRESSOR_PHASE is a fixed default; benches take the phase from victim_timing at their corner.
AGGRESSOR_PHASE = 90e-12
AGGRESSOR_OHMS = 15
AGGRESSOR_WIDTH = 40e-12
AGGRESSOR_EDGE = 10e-12
AGGRESSOR_SEEDS = (2711, 5309)

# victim timing run: the victim TX alone at the corner, sending a marker after zeros
TIMING_MARKER = [1, 1, 0, 1]
TIMING_LATENCY_MAX = 11


def clock_sources(behavioural=False):
    """Phase clocks and the word clock; behavioural ones set no breakpoints."""
    lines = ["* bench clocks through 100 ohm with 15 ps edges"]
    sources = [(f"ph{phase}", "0", "{vdd}", PHASE0 + phase * UI - EDGE / 2, 2 * UI - EDGE, 4 * UI)
               for phase in range(4)]
    delay = CK_RISE - EDGE / 2
    sources += [("ck", "0", "{vdd}", delay, WORD / 2 - EDGE, WORD), ("ckb", "{vdd}", "0", delay, WORD / 2 - EDGE, WORD)]
    for name, low, high, delay, width, period in sources:
        if behavioural:
            lines.append(benchkit.pulse_source(name, f"{name}_src", low, high, delay, EDGE, EDGE, width, period))
        else:
            lines.append(f"V{name} {name}_src 0 PULSE({low} {high} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                         f"{width:.4e} {period:.4e})")
    return "\n".join(lines)


def word_sources(prefix, bits, behavioural=False):
    """Eight PWL sources; word n holds bits 8n..8n+7 on d0..d7 from START + n WORD."""
    lines = [f"* {prefix} words, d0 sent first"]
    for lane in range(8):
        stream = [0] + list(bits[lane::8])
        pwl = benchkit.pwl_bits(stream, START - WORD, WORD, EDGE, 1.0)
        scaled = " ".join(f"{t} {{{v}*vdd}}" for t, v in zip(pwl.split()[0::2], pwl.split()[1::2]))
        name = f"{prefix}_d{lane}"
        if behavioural:
            lines.append(benchkit.pwl_source(name, f"{name}_src", scaled))
        else:
            lines.append(f"V{name} {name}_src 0 PWL({scaled})")
    return "\n".join(lines)


def slot_start(slot):
    """Start of bit slot n: the mid-supply rise of the phase source that selects it in the 4:1 serialiser."""
    return PHASE0 + slot * UI


def serialiser_sources(bits):
    """q0..q3 of the 4:1 serialiser through the source resistance, so that bit n leaves in slot n.

    q0 and q1 are taken on ph2 and q2 and q3 on ph0, so each changes half a group away from the
    edge that takes it.
    """
    if len(bits) < 4 or len(bits) % 4 or any(bit not in (0, 1) for bit in bits):
        raise benchkit.BenchError("the 4:1 serialiser takes whole groups of four bits")
    lines = []
    for lane in range(4):
        change = -4 if lane < 2 else -2
        points = [(0.0, bits[lane])]
        for group in range(1, len(bits) // 4):
            when = slot_start(4 * group + change)
            points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, bits[4 * group + lane])]
        text = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines.append(benchkit.pwl_source(f"q{lane}", f"q{lane}_src", text))
        lines.append(f"Rq{lane} q{lane}_src q{lane} {SOURCE_OHMS}")
    return "\n".join(lines)


def clock_lane_words(prefix):
    """The forwarded clock sends 1010, so d0, d2, d4 and d6 stay high."""
    lines = [f"* {prefix} words, 1010"]
    for lane in range(8):
        level = "{vdd}" if lane % 2 == 0 else "0"
        lines.append(f"V{prefix}_d{lane} {prefix}_d{lane}_src 0 {level}")
    return "\n".join(lines)


def tx_instance(prefix, supply, sources, codes, coil_a, coil_b):
    drive = benchkit.code_bits(codes["drive"], 4)
    width = benchkit.code_bits(codes["width"], 2)
    lines = [sources]
    for lane in range(8):
        lines.append(f"R{prefix}_d{lane} {prefix}_d{lane}_src {prefix}_d{lane} {SOURCE_OHMS}")
    for name in ("ph0", "ph1", "ph2", "ph3", "ck", "ckb"):
        lines.append(f"R{prefix}_{name} {name}_src {prefix}_{name} {SOURCE_OHMS}")
    level = lambda bit: supply if bit else "0"  # noqa: E731
    ports = [f"{prefix}_d{lane}" for lane in range(8)]
    ports += [f"{prefix}_{name}" for name in ("ck", "ckb", "ph0", "ph1", "ph2", "ph3")]
    ports += [level(b) for b in width] + [level(b) for b in drive]
    ports += [coil_a, coil_b, supply, "0"]
    lines.append(f"X{prefix} " + " ".join(ports) + " tx_lane")
    return "\n".join(lines)


def serialiser_state(prefix, word):
    """.ic lines that start the 8:4 serialiser's word register holding word (d0 first).

    The register's slave latches hold while ck is low at the start, so the operating point has a
    solution for every stored word. At ss ngspice found none of them without this.
    """
    if len(word) != 8 or any(bit not in (0, 1) for bit in word):
        raise benchkit.BenchError("the serialiser holds a word of eight bits")
    return "\n".join(f".ic v(x{prefix}.xser8.slave{lane})={'0' if bit else '{vdd}'}" for lane, bit in enumerate(word))


def aggressor_bits(count, seed):
    """An aggressor's data: a seeded random stream, independent of the victim's PRBS7."""
    if count <= 0:
        raise benchkit.BenchError("an aggressor stream needs at least one bit")
    return np.random.default_rng(seed).integers(0, 2, size=count)


def side_sources(name, high, low, behavioural=False):
    """The two sides of a bridge-driven coil as sources of (time, fraction of vdd) points."""
    text = lambda points: " ".join(f"{t:.4e} {{{v}*vdd}}" for t, v in points)  # noqa: E731
    sources = []
    for side, points in (("a", high), ("b", low)):
        if behavioural:
            sources.append(benchkit.pwl_source(f"{name}_{side}", f"{name}_{side}_src", text(points)))
        else:
            sources.append(f"V{name}_{side} {name}_{side}_src 0 PWL({text(points)})")
    return sources


def aggressor_sources(name, bits, phase=AGGRESSOR_PHASE, latency_bits=0, behavioural=False):
    """Two PWL sources drive an aggressor coil with one bipolar pulse a bit, as a bridge would.

    Bit i is centred at START + (i + latency_bits) UI + phase, which is where the victim's
    strobe for its own bit i sits when phase and latency_bits come from victim_timing.
    """
    if not 0 <= phase < UI:
        raise benchkit.BenchError(f"aggressor phase {phase:.3e} s is outside one UI")
    high, low = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        centre = START + (index + latency_bits) * UI + phase
        begin = centre - AGGRESSOR_WIDTH / 2
        end = centre + AGGRESSOR_WIDTH / 2
        pulse = [(begin - AGGRESSOR_EDGE / 2, 0.0), (begin + AGGRESSOR_EDGE / 2, 1.0),
                 (end - AGGRESSOR_EDGE / 2, 1.0), (end + AGGRESSOR_EDGE / 2, 0.0)]
        (high if bit else low).extend(pulse)
        # the PWL form keeps the quiet side's corners that the other benches were run with
        if not behavioural:
            (low if bit else high).extend((p[0], 0.0) for p in pulse)
    return "\n".join([
        f"* aggressor {name}, its own data",
        *side_sources(name, high, low, behavioural),
        f"R{name}_a {name}_a_src {name}_a {{{AGGRESSOR_OHMS}*res_scale}}",
        f"R{name}_b {name}_b_src {name}_b {{{AGGRESSOR_OHMS}*res_scale}}",
    ])


def polarity_combinations(victim, aggressor1, aggressor2, first, count):
    """The (victim, aggressor 1, aggressor 2) bit triples that share a victim slot, for victim bits first..first+count-1.

    The aggressor streams are indexed as aggressor_sources places them with the victim's latency,
    so aggressor bit k fires with victim bit k.
    """
    stop = first + count
    if first < 0 or count <= 0 or stop > min(len(victim), len(aggressor1), len(aggressor2)):
        raise benchkit.BenchError("the compared victim bits lie outside the streams")
    triples = zip(victim[first:stop], aggressor1[first:stop], aggressor2[first:stop])
    return {(int(v), int(a), int(b)) for v, a, b in triples}


# victim timing
def timing_deck(ctx, codes):
    bits = list(TIMING_MARKER) + [0] * 4
    stop = START + (TIMING_LATENCY_MAX + len(TIMING_MARKER) + 1) * UI + 20e-12
    parts = [
        "* Gelic victim timing: the data TX alone, a marker after zeros",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        f".include {benchkit.ROOT / 'analog' / 'levels' / 'tx_lane.sp'}",
        f".include {benchkit.ROOT / 'build' / 'channel_long.sp'}",
        "* At ff with the coil driver's kick cancellers no operating point was found for the powered TX.",
        benchkit.ramped_supply("tx", "vdd_tx"),
        clock_sources(),
        tx_instance("txd", "vdd_tx", word_sources("txd", bits), codes, "dtx_a", "dtx_b"),
        "Vsense dtx_a dtx_as 0",
        "Xcoils dtx_as dtx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        "* quiet coils terminated as an idle bridge would hold them",
        "Rrxa rx_a 0 {15*res_scale}",
        "Rrxb rx_b 0 {15*res_scale}",
        "Rag1a ag1_a 0 {15*res_scale}",
        "Rag1b ag1_b 0 {15*res_scale}",
        "Rag2a ag2_a 0 {15*res_scale}",
        "Rag2b ag2_b 0 {15*res_scale}",
        "* The word register starts on ones, so both sides of the driver fire before the zeros that",
        "* lead the marker. The first pulse of a side after power-up comes about 12 ps late at ff.",
        serialiser_state("txd", [1] * 8),
        "* KLU lost the operating point of this deck at ss, so the default solver is kept.",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        f".tran {benchkit.step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        "write timing.raw v(xtxd.strobe) v(xtxd.data) i(vsense)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", stop


def strobe_timing(wave, vdd, stop):
    """Phase within the UI of the strobe centres and the slot of the marker's first bit.

    A strobe's bit is the serialiser output at its centre, where the driver holds it. Slot n is
    the strobe centred at START + n UI + phase, so the marker's first slot is the latency in bits.
    """
    for name in ("time", "v(xtxd.strobe)", "v(xtxd.data)"):
        if name not in wave:
            raise benchkit.BenchError(f"the timing run has no vector {name}")
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the timing run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    strobe, data = wave["v(xtxd.strobe)"], wave["v(xtxd.data)"]
    if not np.all(np.isfinite(data)):
        raise benchkit.BenchError("the serialiser output holds a value that is not finite")
    rising = lanemeas.crossings(t, strobe, vdd / 2, +1)
    falling = lanemeas.crossings(t, strobe, vdd / 2, -1)
    centres = []
    for begin in rising[rising >= START]:
        later = falling[falling > begin]
        if later.size and later[0] - begin < UI:
            centres.append(0.5 * (begin + later[0]))
    centres = np.array(centres)
    if centres.size < len(TIMING_MARKER) + 4:
        raise benchkit.BenchError(f"only {centres.size} strobes after the clocks settled")
    if np.any(np.abs(np.diff(centres) - UI) > 0.2 * UI):
        raise benchkit.BenchError("the strobes are not one a UI")

    # phase as a circular mean, because the four slots can sit either side of a UI boundary
    angles = 2 * np.pi * (centres - START) / UI
    phase = (np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) % 1.0) * UI
    if phase >= UI - 1e-15:
        phase = 0.0
    slots = np.round((centres - START - phase) / UI).astype(int)
    spread = np.abs(centres - START - phase - slots * UI)
    if spread.max() > 0.1 * UI:
        raise benchkit.BenchError(f"the strobe slots spread by {spread.max() * 1e12:.1f} ps")

    # marker after zeros
    # Start-up states of the serialiser can reach the first strobes, so the marker must follow three zeros.
    sent = (np.interp(centres, t, data) > vdd / 2).astype(int)
    marker = np.array(TIMING_MARKER)
    found = [index for index in range(3, sent.size - marker.size + 1)
             if not sent[index - 3:index].any() and np.array_equal(sent[index:index + marker.size], marker)]
    if len(found) != 1:
        raise benchkit.BenchError(f"the marker reached the driver {len(found)} times after zeros, not once")
    latency = int(slots[found[0]])
    if not 0 <= latency <= TIMING_LATENCY_MAX:
        raise benchkit.BenchError(f"victim latency {latency} bits is outside 0 to {TIMING_LATENCY_MAX}")
    return float(phase), latency


def coil_delay(wave, vdd, stop):
    """Mean time from each strobe centre to the centre of the coil-current pulse that it fires."""
    if "i(vsense)" not in wave:
        raise benchkit.BenchError("the timing run has no vector i(vsense)")
    t = wave["time"]
    current = np.abs(wave["i(vsense)"])
    if not np.all(np.isfinite(current)):
        raise benchkit.BenchError("the coil current holds a value that is not finite")
    strobe = wave["v(xtxd.strobe)"]
    rising = lanemeas.crossings(t, strobe, vdd / 2, +1)
    falling = lanemeas.crossings(t, strobe, vdd / 2, -1)
    delays = []
    for begin in rising[rising >= START]:
        later = falling[falling > begin]
        if not later.size or later[0] - begin >= UI:
            continue
        centre = 0.5 * (begin + later[0])
        if centre + 1.5 * UI > min(stop, t[-1]):
            continue
        after = (t >= centre) & (t <= centre + UI)
        if np.count_nonzero(after) < 4:
            continue
        peak = t[after][int(np.argmax(current[after]))]
        around = np.abs(t - peak) <= 0.5 * UI
        tw, cw = t[around], current[around]
        top = int(np.argmax(cw))
        half = 0.5 * cw[top]
        rise = lanemeas.crossings(tw[:top + 1], cw[:top + 1], half, +1)
        fall = lanemeas.crossings(tw[top:], cw[top:], half, -1)
        if rise.size and fall.size:
            delays.append(0.5 * (rise[-1] + fall[0]) - centre)
    if len(delays) < 4:
        raise benchkit.BenchError(f"only {len(delays)} coil pulses follow a strobe")
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * UI:
        raise benchkit.BenchError(f"the strobe-to-coil delay spreads by {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))


def victim_timing(ctx, codes, folder=None):
    """Coil-pulse phase within the UI and the latency in bits of the victim TX at the corner.

    The victim's bit k drives its coil current centred at START + (k + latency) UI + phase, so
    aggressor_sources with the same phase and latency fires aggressor bit k together with it.
    """
    text, stop = timing_deck(ctx, codes)
    folder = folder or ctx.workdir / "timing"
    wave = ctx.run_deck("timing", text, folder)
    phase, latency = strobe_timing(wave, ctx.vdd, stop)
    total = phase + coil_delay(wave, ctx.vdd, stop)
    return float(total % UI), latency + int(total // UI)
