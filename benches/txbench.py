"""Bench sources for the transmit side: clocks, PRBS words, codes and the aggressor coils."""
import benchkit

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

# aggressor coils: bridge-like drive, pulses centred where the victim's strobe is
AGGRESSOR_PHASE = 90e-12
AGGRESSOR_OHMS = 15
AGGRESSOR_WIDTH = 40e-12
AGGRESSOR_EDGE = 10e-12


def clock_sources():
    lines = ["* bench clocks through 100 ohm with 15 ps edges"]
    for phase in range(4):
        delay = PHASE0 + phase * UI - EDGE / 2
        lines.append(f"Vph{phase} ph{phase}_src 0 PULSE(0 {{vdd}} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
                     f"{2 * UI - EDGE:.4e} {4 * UI:.4e})")
    delay = CK_RISE - EDGE / 2
    lines.append(f"Vck ck_src 0 PULSE(0 {{vdd}} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {WORD / 2 - EDGE:.4e} {WORD:.4e})")
    lines.append(f"Vckb ckb_src 0 PULSE({{vdd}} 0 {delay:.4e} {EDGE:.3e} {EDGE:.3e} {WORD / 2 - EDGE:.4e} {WORD:.4e})")
    return "\n".join(lines)


def word_sources(prefix, bits):
    """Eight PWL sources; word n holds bits 8n..8n+7 on d0..d7 from START + n WORD."""
    lines = [f"* {prefix} words, d0 sent first"]
    for lane in range(8):
        stream = [0] + list(bits[lane::8])
        pwl = benchkit.pwl_bits(stream, START - WORD, WORD, EDGE, 1.0)
        scaled = " ".join(f"{t} {{{v}*vdd}}" for t, v in zip(pwl.split()[0::2], pwl.split()[1::2]))
        lines.append(f"V{prefix}_d{lane} {prefix}_d{lane}_src 0 PWL({scaled})")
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


def aggressor_sources(name, bits, latency_bits=0):
    """Two PWL sources drive an aggressor coil with one bipolar pulse a bit, as a bridge would."""
    high, low = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        centre = START + (index + latency_bits) * UI + AGGRESSOR_PHASE
        begin = centre - AGGRESSOR_WIDTH / 2
        end = centre + AGGRESSOR_WIDTH / 2
        pulse = [(begin - AGGRESSOR_EDGE / 2, 0.0), (begin + AGGRESSOR_EDGE / 2, 1.0),
                 (end - AGGRESSOR_EDGE / 2, 1.0), (end + AGGRESSOR_EDGE / 2, 0.0)]
        quiet = [(p[0], 0.0) for p in pulse]
        (high if bit else low).extend(pulse)
        (low if bit else high).extend(quiet)
    text = lambda points: " ".join(f"{t:.4e} {{{v}*vdd}}" for t, v in points)  # noqa: E731
    return "\n".join([
        f"* aggressor {name}, its own PRBS",
        f"V{name}_a {name}_a_src 0 PWL({text(high)})",
        f"V{name}_b {name}_b_src 0 PWL({text(low)})",
        f"R{name}_a {name}_a_src {name}_a {{{AGGRESSOR_OHMS}*res_scale}}",
        f"R{name}_b {name}_b_src {name}_b {{{AGGRESSOR_OHMS}*res_scale}}",
    ])
