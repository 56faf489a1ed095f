#!/usr/bin/env python3
"""Block parameters of the real-number model at one corner, from small transistor runs."""
import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import aperture  # noqa: E402
import benchkit  # noqa: E402
import delay  # noqa: E402
import delaymeas  # noqa: E402
import drift  # noqa: E402
import frontnoise  # noqa: E402
import lanemeas  # noqa: E402
import offset  # noqa: E402
import spice  # noqa: E402
import tracking  # noqa: E402
import txbench  # noqa: E402

sys.path.insert(0, str(benchkit.ROOT))
from coil import channel as coil_channel  # noqa: E402

ROOT = benchkit.ROOT
NAME = "characterise"
CELLS = benchkit.LEAVES + ["replica_ring"]
UI = lanemeas.UI
PERIOD = 2 * UI
PS = 1e-12
JOBS = 2

# params file: names with a fixed count, and the tables on the 1 ps grid, whose lengths vary
FIXED_COUNTS = {
    "vdd_v": 1, "temp_c": 1,
    "coil_l_nh": 1, "coil_r_ohm": 1, "coil_c_ff": 1,
    "k_long": 1, "k_short": 1, "k_35um": 1,
    "k_cross_long": 1, "k_cross_short": 1, "k_cross_35um": 1,
    "tx_shift_long_ps": 8, "tx_shift_short_ps": 8,
    "preamp_gain": 1, "preamp_bw_ghz": 1, "preamp_sat_mv": 1,
    "noise_mv": 1, "clock_noise_mv": 1, "cal_residue_mv": 1, "ac_tau_ps": 1,
    "trim_mv": 63,
    "aperture_even_ps": 1, "aperture_odd_ps": 1,
    "limiter_code_long": 1, "limiter_code_short": 1,
    "limiter_hyst_long_mv": 1, "limiter_hyst_short_mv": 1, "limiter_offset_long_mv": 1, "limiter_offset_short_mv": 1,
    "limiter_tau_long_ps": 1, "limiter_tau_short_ps": 1, "limiter_delay_ps": 1,
    "clock_path_ps": 2, "clock_arrival_ps": 2,
    "delay_ps": 128, "delay_odd_ps": 128, "skew_ps": 16, "duty_error_ps": 1,
    "ring_mhz": 1, "drift_codes": 3,
    "drift_path_hi_ps": 3, "drift_path_lo_ps": 3,
    "drift_ring_hi_mhz": 1, "drift_ring_lo_mhz": 1,
    "track_k": 1,
}
TABLES = ["driver_long_one_ma", "driver_long_zero_ma", "driver_short_one_ma", "driver_short_zero_ma",
          "frontend_mv_per_mv", "clock_frontend_mv_per_mv"]
# file order: corner and coils, the tables and the TX shifts, then the rest
ORDER = list(FIXED_COUNTS)[:11] + TABLES + list(FIXED_COUNTS)[11:]

# driver current
# The EMF follows the current in the TX coil's inductance. The current at its terminal also
# charges the coil's capacitances, some 4 mA at the pulse edges against 9 mA in the pulse.
COIL_BRANCH = "l.xcoils.ltx#branch"
COIL_CURRENT = "i(l.xcoils.ltx)"
DRIVER_PS = 300
SEARCH_PS = 260
EDGE_FRACTION = 0.1
# Slot n leaves on phase n mod 4, and a pulse comes more than a UI after its slot's start, so the
# search from one slot's start also sees the pulses of the slots either side. After four slots
# that fire both sides of the bridge, every phase sends a one and a zero between two pulses of
# the other sign. The tables are the ph0 one and the ph1 zero, and every other pulse enters the
# model as its own centre's shift from these.
TX_BITS = [1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1]
TX_SLOTS = {(1, 0): 4, (0, 1): 5, (1, 2): 6, (0, 3): 7, (0, 2): 10, (1, 3): 11, (0, 0): 12, (1, 1): 13}
ONE_BIT, ZERO_BIT = TX_SLOTS[(1, 0)], TX_SLOTS[(0, 1)]
# The short stack's run takes only the tables, and its pulses take the long stack's shifts: the
# phases' part comes from the strobe alone, and the polarities' part moved by at most 0.15 ps
# between the two drive codes at tt when both were measured.
SHORT_BITS = [1, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0]
SHORT_SLOTS = {(1, 0): 4, (0, 1): 5}
TX_PATTERNS = {"long": (TX_BITS, TX_SLOTS), "short": (SHORT_BITS, SHORT_SLOTS)}
CODES = {"long": (txbench.LONG_DRIVE, txbench.LONG_WIDTH), "short": (txbench.SHORT_DRIVE, txbench.SHORT_WIDTH)}
STACKS = {"long": 30.0, "short": 15.0, "35um": 35.0}

# front end
FFT_POINTS = 8192
FRONTEND_PS = 1024
SPOT = frontnoise.SPOT
NOISE_BAND = frontnoise.NOISE_BAND
SAT_SCALE = 6.0
CHECK_PEAK = 0.1
CHECK_TIME = 5e-12
# A StrongARM that is clocked loads its inputs more than one held in reset, so the lane's slicers
# see every lobe about half a picosecond later than the AC analysis, whose slicers are held. The
# pulse run gives the front end a third copy whose slicers are clocked as in the lane.
PULSE_APERTURE = 4e-12
PULSE_CLOCK_EDGE = 10e-12
PULSE_CLOCK_SHIFT = 3e-12
FRAME_SETTLE_BITS = 16

# clock front end in a transient
# Small signals see the limiter's latch at its symmetric operating point, where the latch's
# feedback into the first stage loads the preamp, and the lobes came out a fifth smaller than
# in the clock lane's own run. The response is therefore taken in a transient with the latch
# held low by a zero's pulse: one EMF sample (a 2 ps triangle) PRESET_PS later, less the same
# run without it.
CLOCK_IMPULSE_PS = 500
# The response's main lobe is negative, about 0.42 mV per mV of the sample, so this sample keeps
# the input well below the upper threshold and the preamp linear.
CLOCK_IMPULSE_MV = 60.0

# trim
TRIM_LINEAR_MV = 0.5
# The step grows from about 2.7 mV near zero to 3.0 mV at the ends at ss, so the codes are
# closer near zero, where the bend is.
TRIM_CODES = (1, 4, 8, 16, 24, 31)

# limiter ramps after a preset lobe, two slopes each way, at each stack's threshold code
LIMITER_STACKS = ("long", "short")
# The preset lobe must flip the short-stack code at ss (a 20 ps lobe needs about 110 mV), and the
# ramps must pass its 32 mV threshold well before they end.
RAMP_START = 105e-12
PRESET_MV = 150.0
RAMP_MV = 80.0
RAMP_SPANS = (800e-12, 400e-12)
LIMITER_STOP = RAMP_START + 860e-12
# The limiter's own band, from the smallest short pulse that still switches it. The pulse is a
# triangle of 20 ps base, about as wide as the dip between two lobes of one sign on the clock
# input, and each round splits the bracket of the one before in six. Two equal poles fitted
# to it gave the height that switches it on a 40 ps triangle within 5 % at tt and ss, where one
# pole was 11 % and 8 % short. At ff the long-stack code switches on a triangle 1.9 times its
# threshold, so the bracket starts at 1.5.
PULSE_START = 105e-12
PULSE_BASE = 20e-12
PULSE_STOP = PULSE_START + 200e-12
PULSE_LEVELS = 6
PULSE_ROUNDS = 2
PULSE_RANGE = (1.5, 5.0)

# aperture: the aperture bench's coarse grid, cut to the instants seen at tt, ss and ff (2.5 to
# 5.4 ps); an instant outside it stops the scan
APERTURE_COARSE = np.arange(0, 9, 4) * PS

# delay line
# Neighbouring codes load stages whose edges go opposite ways, so the steps alternate light and
# heavy and each parity of the code is a smooth curve of its own, taken every 32 codes and
# interpolated through the nearest four codes of its parity.
DELAY_CODES = sorted({code + parity for code in range(0, 128, 32) for parity in (0, 1)} | {126, 127})
PARITY_POINTS = 4
# The lane divider loads ck by its state, so one even edge in four comes 0.28 ps late at tt.
# Code 0 is held for one divider cycle and every even delay is put on the cycle's mean.
PHASES = 4
# The trim's bits are binary in both of its halves, so its delay is a smooth curve of the code's
# place from -8 to +7, taken at these codes and 0 and through the nearest four of them (0.09 ps
# at most from every code of the delay bench's sweeps).
SKEW_CODES = [4, 7, -4, -8]
DRIFT_SUPPLIES = {"hi": 0.735, "lo": 0.665}
# The drift bench's runs end 415 ps after the timed lobe, for tt devices. At ss and 0.665 V the
# line at code 127 takes about 400 ps on its own, so these runs go on for 545 ps.
PATH_STOP = drift.TIMED_START + 545e-12
OPERATING_OPTIONS = benchkit.OPTIONS + " gminsteps=0"
# The path and sweep decks at 3 ps instead of 2.5 ps moved the paths and delays at ss by 0.1 to
# 0.35 ps, the skew codes by 0.15 ps at most and the ring by 0.07 %, in two thirds of the time.
COARSE_STEP = "3p"

# clock lane end to end
# The clock lane sends 1010, a one in every even slot. A far-end edge repeats every two UI, so
# it is given to the slot whose pulse centre it follows by less than that: a rising edge to a
# one and a falling edge to a zero, as the tt run showed from a run of zeros into 1010.
# The far end's edges settle to a few tenths of a ps within 600 ps, but the lane's own delay line
# on the far tap is longer than a period and still carries the clock's start-up edges then (at ss
# its first edges came 3 ps late), so everything is taken from 800 ps on. The run goes on until
# the settled edges have passed the line at the slowest corner.
CLOCK_SETTLE = 800e-12
CLOCK_PERIODS = 2
CLOCK_LINE_CODE = 64
CLOCK_LINE_DRAIN = 400e-12
# the model limiter's own decisions on the clock lane's 1010, after it has settled
MODEL_CLOCK_SLOTS = 40
MODEL_CLOCK_SETTLE = 16
CLOCK_COMPOSITION = 3e-12
# the ones go out on ph0 and ph2, whose strobe paths differ by a few ps, so both are averaged
CLOCK_SPREAD = 10e-12


class ScaledContext:
    """A bench context whose decks carry the given wire scale."""

    def __init__(self, ctx, wire_scale):
        self._ctx = ctx
        self.wire_scale = float(wire_scale)

    def __getattr__(self, name):
        return getattr(self._ctx, name)

    def scaled(self, text):
        return scale_wires(text, self.wire_scale)

    def run_deck(self, name, text, folder=None):
        return self._ctx.run_deck(name, self.scaled(text), folder)


def scale_wires(text, wire_scale):
    """Deck text with its wire_scale parameter set; a deck without exactly one such line is refused."""
    pattern = re.compile(r"^\.param wire_scale=1[ \t]*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise benchkit.BenchError("a deck must set wire_scale=1 exactly once")
    if not (np.isfinite(wire_scale) and wire_scale > 0):
        raise benchkit.BenchError(f"wire scale {wire_scale} must be positive")
    return pattern.sub(f".param wire_scale={wire_scale:g}", text)


# params file

def write_params(path, params, corner="tt", notes=()):
    """One parameter a line as name count values; the first line names the corner."""
    check_params(params)
    lines = [f"# Gelic model parameters at corner {corner}, generated by benches/characterise.py"]
    lines += [f"# {note}" for note in notes]
    for name in ORDER:
        values = np.atleast_1d(np.asarray(params[name], dtype=float))
        lines.append(f"{name} {values.size} " + " ".join(f"{value:.6g}" for value in values))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def check_params(params):
    missing = [name for name in ORDER if name not in params]
    if missing:
        raise benchkit.BenchError(f"parameters missing: {', '.join(missing)}")
    extra = [name for name in params if name not in ORDER]
    if extra:
        raise benchkit.BenchError(f"unknown parameters: {', '.join(extra)}")
    for name in ORDER:
        values = np.atleast_1d(np.asarray(params[name], dtype=float))
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise benchkit.BenchError(f"parameter {name} holds no finite values")
        if name in FIXED_COUNTS and values.size != FIXED_COUNTS[name]:
            raise benchkit.BenchError(f"parameter {name} has {values.size} values, {FIXED_COUNTS[name]} expected")


def read_params(path):
    """Parameters of a params file as arrays (one value as a float)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise benchkit.BenchError(f"no params file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise benchkit.BenchError(f"{path.name} does not begin with its comment line")
    params = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            count = int(words[1])
            values = np.array([float(word) for word in words[2:]])
        except (IndexError, ValueError) as error:
            raise benchkit.BenchError(f"{path.name} line {number}: garbled ({error})") from error
        if count != values.size:
            raise benchkit.BenchError(f"{path.name} line {number}: {words[0]} says {count} values, holds {values.size}")
        if words[0] in params:
            raise benchkit.BenchError(f"{path.name} line {number}: {words[0]} given twice")
        params[words[0]] = values
    check_params(params)
    return {name: float(value[0]) if value.size == 1 and name not in TABLES else value
            for name, value in params.items()}


# coils

def coil_figures(values, text_long, text_short):
    """One coil's L, R and C at the corner and the couplings at every stack, checked against the channel files."""
    res_scale = float(values.get("params", {}).get("res_scale", 1.0))
    cap_scale = float(values.get("params", {}).get("cap_scale", 1.0))
    coil = coil_channel.Coil()
    self_l = coil_channel.inductance(coil)
    built = {name: coil_channel.build(f"channel_{name}", stack, coil, self_l) for name, stack in STACKS.items()}
    for name, text in (("long", text_long), ("short", text_short)):
        written = coil_line(text, r"^Ktx_rx\s+Ltx\s+Lrx\s+(\S+)\s*$")
        if abs(written / built[name].coupling[("tx", "rx")] - 1) > 1e-4:
            raise benchkit.BenchError(f"channel_{name} holds k = {written}, the coil script gives another")
    first = built["long"]
    series = first.cap_a * first.cap_b / (first.cap_a + first.cap_b)
    figures = {
        "coil_l_nh": first.inductance * 1e9,
        "coil_r_ohm": first.resistance * res_scale,
        "coil_c_ff": (first.cap_parallel + series) * cap_scale,
    }
    for name, channel in built.items():
        figures[f"k_{name}"] = channel.coupling[("tx", "rx")]
        figures[f"k_cross_{name}"] = channel.coupling[("rx", "ag1")]
    return figures


def coil_line(text, pattern):
    match = re.search(pattern, text, re.M)
    if not match:
        raise benchkit.BenchError(f"the channel has no line matching {pattern}")
    return frontnoise.spice_number(match.group(1))


def rx_coil(text, prefix, emf):
    """The channel's RX coil on its own, with its induced voltage as a series source."""
    inductance = coil_line(text, r"^Lrx\s+rx_a\s+rx_m\s+(\S+)\s*$")
    lines = [f"L{prefix} {prefix}_a {prefix}_e {inductance:.6e}", f"V{emf} {prefix}_e {prefix}_m dc 0 ac 1"]
    for element, nodes in (("Rrx", "rx_m rx_b"), ("Crx_a", "rx_a vss"), ("Crx_b", "rx_b vss"), ("Crx_p", "rx_a rx_b")):
        match = re.search(rf"^{element}\s+{nodes}\s+(\{{\S+\}})\s*$", text, re.M)
        if not match:
            raise benchkit.BenchError(f"the channel has no {element} between {nodes}")
        ours = nodes.replace("rx_", f"{prefix}_").replace("vss", "0")
        lines.append(f"{element.replace('rx', prefix)} {ours} {match.group(1)}")
    return lines


# measurements

def slot_pulse(t, current, slot_start, sign, length=DRIVER_PS, search=SEARCH_PS):
    """A bit's coil current on a 1 ps grid from its slot start, kept within one UI about its pulse centre.

    The pulse is the largest excursion of the given sign within search after the slot start.
    Its centre lies midway between its half-height crossings; outside centre +- UI/2 the table is
    zero, where the neighbouring bits' pulses sit, and the current there must be small.
    """
    t, current = lanemeas._check_trace(t, current)
    if sign not in (+1, -1) or not 0 < search < length:
        raise lanemeas.MeasurementError("a pulse needs a sign of +-1 and a search within the table")
    if slot_start < t[0] or slot_start + length * PS > t[-1]:
        raise lanemeas.MeasurementError("the table runs off the trace")
    grid = slot_start + np.arange(length) * PS
    values = sign * np.interp(grid, t, current)
    # the tail of the pulse two slots earlier, of the same sign, can reach into the slot's start
    quiet = np.nonzero(values[:search] < EDGE_FRACTION * np.max(np.abs(values[:search])))[0]
    if quiet.size == 0:
        raise lanemeas.MeasurementError("the current never settles within the search")
    first = int(quiet[0])
    peak = first + int(np.argmax(values[first:search]))
    height = values[peak]
    if height <= 0 or height < 0.5 * np.max(np.abs(values[:search])):
        raise lanemeas.MeasurementError(f"no pulse of sign {sign:+d} after the slot start")
    half = 0.5 * height
    below = np.nonzero(values[:peak] < half)[0]
    after = np.nonzero(values[peak:] < half)[0]
    if below.size == 0 or after.size == 0:
        raise lanemeas.MeasurementError("the pulse has no half-height crossing on both sides")
    rise = below[-1] + (half - values[below[-1]]) / (values[below[-1] + 1] - values[below[-1]])
    fall_index = peak + after[0]
    fall = fall_index - 1 + (values[fall_index - 1] - half) / (values[fall_index - 1] - values[fall_index])
    centre = 0.5 * (rise + fall)
    begin, end = int(np.ceil(centre - UI / PS / 2)), int(np.floor(centre + UI / PS / 2))
    if begin < 0 or end >= length:
        raise lanemeas.MeasurementError(f"the pulse centre {centre:.0f} ps leaves no UI about it in the table")
    if max(abs(values[begin]), abs(values[end])) > EDGE_FRACTION * height:
        raise lanemeas.MeasurementError("the current at the pulse's window edges is not small; pulses overlap")
    table = np.zeros(length)
    table[begin:end + 1] = sign * values[begin:end + 1]
    return table, centre * PS


def impulse_response(freq, response, points=FFT_POINTS, keep=FRONTEND_PS, dt=PS):
    """Discrete impulse response on a dt grid from a transfer function sampled at k/(points dt), k = 1..points/2."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    expected = np.arange(1, points // 2 + 1) / (points * dt)
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=1e-6):
        raise lanemeas.MeasurementError(f"the sweep is not the {points // 2} bins of a {points}-point transform")
    if response.shape != freq.shape or not np.all(np.isfinite(response)):
        raise lanemeas.MeasurementError("the transfer function is garbled")
    if not 0 < keep <= points // 2:
        raise lanemeas.MeasurementError("the kept response must be shorter than half the transform")
    spectrum = np.concatenate([[0.0], response])
    return np.fft.irfft(spectrum, n=points)[:keep]


def emf_samples(current_ma, mutual, dt=PS):
    """EMF in mV on the same grid: M dI/dt, with I in mA."""
    current = np.asarray(current_ma, dtype=float)
    if current.ndim != 1 or current.size < 3 or not np.all(np.isfinite(current)) or not mutual > 0:
        raise lanemeas.MeasurementError("an EMF needs a finite current table and M > 0")
    return mutual * np.gradient(current, dt)


def convolved(response, emf):
    """Slicer input on the common grid: v[n] = sum h[k] emf[n-k], as long as the EMF."""
    response = np.asarray(response, dtype=float)
    emf = np.asarray(emf, dtype=float)
    if response.ndim != 1 or emf.ndim != 1 or not response.size or not emf.size:
        raise lanemeas.MeasurementError("a convolution needs two tables")
    return np.convolve(emf, response)[:emf.size]


def signed_peak(t, v):
    """Value and time of the sample of largest magnitude."""
    t, v = lanemeas._check_trace(t, v)
    index = int(np.argmax(np.abs(v)))
    return float(v[index]), float(t[index])


def saturation(linear, actual):
    """sat of v = sat tanh(v_lin / sat) from one peak, its linear prediction and what the circuit gave."""
    if not (np.isfinite(linear) and np.isfinite(actual)) or linear == 0 or np.sign(linear) != np.sign(actual):
        raise lanemeas.MeasurementError("the saturated peak and its linear prediction need the same sign")
    linear, actual = abs(linear), abs(actual)
    if actual >= 0.98 * linear:
        raise lanemeas.MeasurementError(f"{actual * 1e3:.1f} mV against {linear * 1e3:.1f} mV linear is no saturation")
    low, high = actual, 1e3 * actual
    for _ in range(100):
        middle = np.sqrt(low * high)
        if middle * np.tanh(linear / middle) < actual:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def low_corner(freq, gain, reference):
    """Highest frequency below reference where the gain falls under its reference value over sqrt(2)."""
    freq, gain = frontnoise._check_spectrum(freq, np.abs(gain))
    level = frontnoise.spot_value(freq, gain, reference) / np.sqrt(2)
    below = np.nonzero((freq < reference) & (gain < level))[0]
    if below.size == 0:
        raise lanemeas.MeasurementError("the gain stays above -3 dB to the start of the sweep")
    index = below[-1]
    f0, f1, g0, g1 = freq[index], freq[index + 1], gain[index], gain[index + 1]
    fraction = (np.log(level) - np.log(g0)) / (np.log(g1) - np.log(g0))
    return float(np.exp(np.log(f0) + fraction * (np.log(f1) - np.log(f0))))


def trim_table(found, limit=TRIM_LINEAR_MV * 1e-3):
    """Thresholds at codes -31..+31 from the measured codes, linear between them, and the largest error.

    The trim is sign-magnitude, so the negative codes run from -0 and the positive ones from +0,
    and code 0 is +0. In each half the curvature from the slopes either side of a measured code
    bounds the error of the straight line over a gap of h codes by |f''| h^2 / 8; above limit
    the interpolation would hide a bend, so the table is refused.
    """
    codes = sorted(int(code) for code in found if code not in ("+0", "-0"))
    if not codes or codes[0] != -31 or codes[-1] != 31 or "+0" not in found or "-0" not in found:
        raise lanemeas.MeasurementError("the trim needs thresholds at -31, -0, +0 and +31 at least")
    worst = 0.0
    halves = []
    for side, zero in ((-1, "-0"), (+1, "+0")):
        half = [0] + [code for code in codes if np.sign(code) == side]
        half = sorted(half)
        values = np.array([found[zero] if code == 0 else found[code] for code in half], dtype=float)
        steps = np.diff(np.array(half, dtype=float))
        if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise lanemeas.MeasurementError("the trim thresholds do not rise with the code")
        slopes = np.diff(values) / steps
        curvature = np.zeros(len(half))
        curvature[1:-1] = 2 * np.diff(slopes) / (steps[:-1] + steps[1:])
        bends = np.maximum(np.abs(curvature[:-1]), np.abs(curvature[1:])) * steps ** 2 / 8
        worst = max(worst, float(bends.max()) if bends.size else 0.0)
        halves.append((half, values))
    if worst > limit:
        raise lanemeas.MeasurementError(f"the measured trim codes bend by up to {worst * 1e3:.2f} mV between them")
    (negative, low), (positive, high) = halves
    table = np.concatenate([np.interp(np.arange(-31, 0), negative, low), np.interp(np.arange(0, 32), positive, high)])
    return table, worst


def nearest_polynomial(known, values, at, points):
    """Values at the given places on the polynomial through the nearest known places of each."""
    known = [float(place) for place in known]
    values = np.asarray(values, dtype=float)
    if len(known) < points or len(set(known)) != len(known) or not np.all(np.isfinite(values)):
        raise lanemeas.MeasurementError(f"an interpolation needs {points} distinct places with finite values")
    found = []
    for place in np.atleast_1d(at):
        nearest = sorted(range(len(known)), key=lambda index: abs(known[index] - place))[:points]
        total = 0.0
        for index in nearest:
            weight = 1.0
            for other in nearest:
                if other != index:
                    weight *= (place - known[other]) / (known[index] - known[other])
            total += weight * values[index]
        found.append(total)
    return np.array(found)


def parity_delays(measured, count=128, points=PARITY_POINTS):
    """Delays at codes 0..count-1, each on the polynomial through the nearest measured codes of its parity.

    Both parities need their first and last codes measured (0, 1, count - 2 and count - 1) and
    at least points codes each.
    """
    codes = sorted(measured)
    if not {0, 1, count - 2, count - 1} <= set(codes) or not set(codes) <= set(range(count)):
        raise lanemeas.MeasurementError(f"the delay needs codes 0, 1, {count - 2} and {count - 1}")
    table = np.empty(count)
    for parity in (0, 1):
        known = [code for code in codes if code % 2 == parity]
        values = np.array([measured[code] for code in known], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise lanemeas.MeasurementError("the measured delays do not rise with the code")
        table[parity::2] = nearest_polynomial(known, values, np.arange(parity, count, 2), points)
    if np.any(np.diff(table) <= 0):
        raise lanemeas.MeasurementError("the two parities' delays cross")
    return table


def skew_table(measured, points=PARITY_POINTS):
    """The odd clock's extra delay at every skew code -8..+7 from the measured ones, 0 at code 0."""
    codes = sorted(measured)
    if 0 not in codes or codes[0] != -8 or codes[-1] != 7:
        raise lanemeas.MeasurementError("the skew trim needs codes -8, 0 and +7 at least")
    values = np.array([measured[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0) or measured[0] != 0:
        raise lanemeas.MeasurementError("the skew delays do not rise from -8 through 0 at code 0")
    table = nearest_polynomial(codes, values, np.arange(-8, 8), points)
    if np.any(np.diff(table) <= 0):
        raise lanemeas.MeasurementError("the interpolated skew delays do not rise with the code")
    return table


def ramp_threshold(t, diff, out, vdd, direction, begin):
    """Input at the output's first mid-supply crossing in the given direction after begin."""
    t, diff = lanemeas._check_trace(t, diff)
    crossings = lanemeas.crossings(t, out, vdd / 2, direction)
    crossings = crossings[crossings > begin]
    if crossings.size == 0:
        raise lanemeas.MeasurementError(f"the limiter never switched {'up' if direction > 0 else 'down'} on its ramp")
    return float(np.interp(crossings[0], t, diff)), float(crossings[0])


def zero_slope(values, slopes):
    """A threshold extrapolated to a ramp of zero slope from two ramps, and the lag of the switch."""
    (first, second), (rate_a, rate_b) = values, slopes
    if rate_a == rate_b or not all(np.isfinite([first, second, rate_a, rate_b])):
        raise lanemeas.MeasurementError("two ramps of different slopes are needed")
    lag = (first - second) / (rate_a - rate_b)
    if lag <= 0:
        raise lanemeas.MeasurementError("the faster ramp switched the limiter at a smaller input")
    return first - rate_a * lag, lag


def single_pole(values, dt, tau):
    """A one-pole low-pass of unit gain on a uniform grid, started at the first value."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)) or tau < 0 or not dt > 0:
        raise lanemeas.MeasurementError("a low-pass needs finite samples, a step and a time constant")
    if tau == 0:
        return values.copy()
    keep = np.exp(-dt / tau)
    out = np.empty_like(values)
    level = values[0]
    for index, value in enumerate(values):
        level = keep * level + (1 - keep) * value
        out[index] = level
    return out


def limiter_band(values, dt, tau):
    """The limiter's band: two equal poles in cascade."""
    return single_pole(single_pole(values, dt, tau), dt, tau)


def pole_for_peak(values, dt, level, direction, longest=200e-12):
    """Time constant of the limiter's two poles at which the pulse just reaches level in the given direction."""
    def reach(tau):
        return direction * np.max(direction * limiter_band(values, dt, tau)) - level

    if direction * reach(0.0) < 0:
        raise lanemeas.MeasurementError("the pulse that switched the limiter never reaches its threshold")
    if direction * reach(longest) > 0:
        raise lanemeas.MeasurementError("the limiter's time constant is beyond the search")
    low, high = 0.0, longest
    while high - low > 0.05e-12:
        middle = 0.5 * (low + high)
        if direction * reach(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def threshold_crossing(t, diff, level, direction, begin, end):
    """First time in [begin, end) that the input crosses level in the given direction."""
    t, diff = lanemeas._check_trace(t, diff)
    window = (t >= begin) & (t < end)
    found = lanemeas.crossings(t[window], diff[window], level, direction)
    if found.size == 0:
        raise lanemeas.MeasurementError(f"the input does not cross {level * 1e3:.1f} mV in its window")
    return float(found[0])


def slot_edges(t, v, vdd, start, periods):
    """Rising and falling mid-supply crossings of a clock over whole periods from its first rise after start."""
    rising = lanemeas.crossings(t, v, vdd / 2, +1)
    falling = lanemeas.crossings(t, v, vdd / 2, -1)
    rising = rising[rising > start][:periods]
    if rising.size < periods:
        raise lanemeas.MeasurementError(f"{rising.size} rising edges after the settling time, {periods} needed")
    falls = []
    for edge in rising:
        later = falling[(falling > edge) & (falling < edge + PERIOD)]
        if later.size != 1:
            raise lanemeas.MeasurementError("a period of the clock holds other than one falling edge")
        falls.append(later[0])
    if np.any(np.abs(np.diff(rising) - PERIOD) > 0.05 * PERIOD):
        raise lanemeas.MeasurementError("the clock's rising edges are not one period apart")
    return rising, np.array(falls)


# decks

def deck_head(ctx, title, extra=()):
    return [f"* {title}", f".include {ctx.header}", ".param wire_scale=1", ".param cwire={0.15f*cap_scale*wire_scale}",
            f".include {ctx.netlist}"] + [f".include {path}" for path in extra]


def phase_sources():
    lines = [txbench.clock_sources(behavioural=True)]
    lines += [f"R{name} {name}_src {name} {txbench.SOURCE_OHMS}" for name in ("ph0", "ph1", "ph2", "ph3")]
    return lines


def slot_start(bit):
    """Bit slot start: the phase source's mid-supply rise that selects the bit in the 4:1 serialiser."""
    return txbench.PHASE0 + bit * UI


def serialiser_inputs(bits):
    """q0..q3 of the 4:1 serialiser as sources, so bit n leaves in slot n, for whole groups of four.

    q0 and q1 are taken on ph2 and q2 and q3 on ph0, so each changes half a group away from its sampling edge.
    """
    if len(bits) % 4:
        raise benchkit.BenchError("the 4:1 serialiser takes whole groups of four bits")
    lines = []
    for lane in range(4):
        change = -4 if lane < 2 else -2
        points = [(0.0, bits[lane])]
        for group in range(len(bits) // 4):
            when = txbench.PHASE0 + (4 * group + change) * UI
            if when > 0:
                points += [(when - txbench.EDGE / 2, points[-1][1]), (when + txbench.EDGE / 2, bits[4 * group + lane])]
        text = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines.append(benchkit.pwl_source(f"q{lane}", f"q{lane}_src", text))
        lines.append(f"Rq{lane} q{lane}_src q{lane} {txbench.SOURCE_OHMS}")
    return lines


def transmitter(prefix, supply, codes, coil_a, coil_b):
    """4:1 serialiser, strobe and coil driver: the part of the TX lane that times its pulses."""
    drive, width = codes
    level = lambda bit: supply if bit else "0"  # noqa: E731
    widths = " ".join(level(bit) for bit in benchkit.code_bits(width, 2))
    drives = " ".join(level(bit) for bit in benchkit.code_bits(drive, 4))
    return [
        f"X{prefix}ser q0 q1 q2 q3 ph0 ph1 ph2 ph3 {prefix}data {supply} 0 ser4to1",
        f"X{prefix}pulse ph0 ph1 ph2 ph3 {widths} {prefix}strobe {supply} 0 pulse_gen",
        f"X{prefix}driver {prefix}data {prefix}strobe {drives} {coil_a} {coil_b} {supply} 0 coil_driver",
    ]


def quiet_coils(prefix, ports):
    return [f"R{prefix}{port} {prefix}{port} 0 {{15*res_scale}}" for port in ports]


def slicer_clocks(instant):
    """Slicer clocks at 5 GHz with the delay line's edges, the even one sampling at the given instant."""
    rise = instant - PULSE_APERTURE - PULSE_CLOCK_EDGE / 2
    rise -= np.ceil(rise / PERIOD) * PERIOD
    return [
        "* slicer clocks, as the delay line's edges",
        benchkit.pulse_source("slck", "slck", "0", "{vdd}", rise, PULSE_CLOCK_EDGE, PULSE_CLOCK_EDGE,
                              PERIOD / 2 - PULSE_CLOCK_EDGE, PERIOD),
        benchkit.pulse_source("slckb", "slckb", "0", "{vdd}", rise + PERIOD / 2, PULSE_CLOCK_EDGE, PULSE_CLOCK_EDGE,
                              PERIOD / 2 - PULSE_CLOCK_EDGE, PERIOD),
    ]


def tx_deck(ctx, stack, receiver=False, sample=None):
    """The TX into the long coils; with receiver the RX coil feeds the data front end, else a quiet load.

    With sample, the slicers are clocked so that every slot's bit is sampled that long after the
    slot's start, the even slots' by the even slicer; without it they are held in reset.
    """
    bits, slots = TX_PATTERNS[stack]
    stop = slot_start(max(slots.values())) + DRIVER_PS * PS
    lines = deck_head(ctx, f"Gelic characterisation: TX current at {stack}-stack codes",
                      [ROOT / "build" / "channel_long.sp"])
    lines += [
        "",
        benchkit.ramped_supply("tx", "vdd_tx"),
        *phase_sources(),
        *serialiser_inputs(bits),
        *transmitter("", "vdd_tx", CODES[stack], "tx_a", "tx_b"),
        "Vsense tx_a tx_as 0",
        "Xcoils tx_as tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        *quiet_coils("", ["ag1_a", "ag1_b", "ag2_a", "ag2_b"]),
    ]
    saved = f"{COIL_BRANCH} v(strobe)"
    if receiver:
        even, odd = ("0", "0") if sample is None else ("slck", "slckb")
        lines += [
            "Vrx vdd_rx 0 {vdd}",
            *(slicer_clocks(slot_start(0) + sample) if sample is not None else []),
            "Xpre rx_a rx_b pre_p pre_n vdd_rx 0 preamp",
            "Xcouple pre_p pre_n 0 sl_p sl_n vdd_rx 0 ac_couple",
            f"Xeven sl_p sl_n {even} 0 0 0 0 0 0 qe qeb vdd_rx 0 slicer",
            f"Xodd sl_p sl_n {odd} 0 0 0 0 0 0 qo qob vdd_rx 0 slicer",
        ]
        saved += " v(sl_p) v(sl_n)"
        stop += 100 * PS
    else:
        lines += quiet_coils("", ["rx_a", "rx_b"])
    lines += [
        "",
        "* KLU lost the TX operating point at ss in the timing run, so the default solver is kept.",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        f".tran {benchkit.step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        f"write tx_{stack}.raw {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def tx_shift(params, stack, bit, phase):
    """Shift in ps of a pulse on a phase from its polarity's table."""
    return float(np.asarray(params[f"tx_shift_{stack}_ps"], dtype=float)[(0 if bit else 4) + phase])


def placed(table, start_ps, length):
    """A 1 ps table moved to start at start_ps on a 1 ps grid of the given length, zero outside."""
    table = np.asarray(table, dtype=float)
    grid = np.arange(length) - start_ps
    return np.interp(grid, np.arange(table.size), table, left=0.0, right=0.0)


def stream_current(params, stack, bits, length):
    """The TX coil current of a bit stream on the 1 ps grid from slot 0's start.

    Each bit takes its polarity's table at its slot start, moved by its phase's shift (slot n
    leaves on phase n mod 4).
    """
    one = np.asarray(params[f"driver_{stack}_one_ma"], dtype=float)
    zero = np.asarray(params[f"driver_{stack}_zero_ma"], dtype=float)
    current = np.zeros(length)
    for index, bit in enumerate(bits):
        start = index * UI / PS + tx_shift(params, stack, bit, index % 4)
        current += placed(one if bit else zero, start, length)
    return current


def model_slicer(params, stack, bits, length):
    """Model slicer input in mV from slot 0's start: the stream's EMF through the front end's impulse response."""
    mutual = params[f"k_{stack}"] * params["coil_l_nh"] * 1e-9
    emf = emf_samples(stream_current(params, stack, bits, length), mutual)
    return convolved(params["frontend_mv_per_mv"], emf)


def front_circuits(ctx, emf_sources=None):
    """Data front end (cal off and cal on) and clock front end, each from its own RX coil."""
    text = (ROOT / "build" / "channel_long.sp").read_text()
    lines = ["Vrx vdd_rx 0 {vdd}", "Vhigh high 0 {vdd}"]
    for prefix, cal in (("d", "0"), ("c", "high")):
        lines += [
            f"* data front end, cal {'on' if cal != '0' else 'off'}",
            *rx_coil(text, prefix, f"emf_{prefix}"),
            f"X{prefix}pre {prefix}_a {prefix}_b {prefix}pre_p {prefix}pre_n vdd_rx 0 preamp",
            f"X{prefix}couple {prefix}pre_p {prefix}pre_n {cal} {prefix}sl_p {prefix}sl_n vdd_rx 0 ac_couple",
            f"X{prefix}even {prefix}sl_p {prefix}sl_n 0 0 0 0 0 0 0 {prefix}qe {prefix}qeb vdd_rx 0 slicer",
            f"X{prefix}odd {prefix}sl_p {prefix}sl_n 0 0 0 0 0 0 0 {prefix}qo {prefix}qob vdd_rx 0 slicer",
        ]
    lines += [
        "* clock front end into the limiter and its buffer",
        *rx_coil(text, "k", "emf_k"),
        "Xkterm k_a k_b clock_term",
        "Xkpre k_a k_b kpre_p kpre_n vdd_rx 0 preamp",
        "Xklim kpre_p kpre_n kh0 kh1 kck kckb vdd_rx 0 limiter",
        benchkit.hysteresis_levels("k", ["kh0", "kh1"], "long", "vdd_rx"),
        "Xkbuffer kck kckb kout koutb vdd_rx 0 clock_buffer",
        "Ckout kout 0 {100f*cap_scale}",
        "Ckoutb koutb 0 {2f*cap_scale}",
    ]
    return lines


def ac_deck(ctx):
    points = FFT_POINTS // 2
    df = 1.0 / (FFT_POINTS * PS)
    band = f"dec 40 {NOISE_BAND[0]:.4e} {NOISE_BAND[1]:.4e}"
    lines = deck_head(ctx, "Gelic characterisation: front ends from the coil EMF, AC and noise")
    lines += front_circuits(ctx) + [
        "",
        "* No KLU, which breaks .noise. Each analysis solves its own operating point, which at ss",
        "* failed gmin stepping before source stepping found it.",
        ".options method=trap reltol=1e-3 rshunt=1e9 gminsteps=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} {df:.8e} {points * df:.8e}",
        "let d_re = real(v(dsl_p)-v(dsl_n))",
        "let d_im = imag(v(dsl_p)-v(dsl_n))",
        "let c_re = real(v(csl_p)-v(csl_n))",
        "let c_im = imag(v(csl_p)-v(csl_n))",
        "let in_re = real(v(d_a)-v(d_b))",
        "let in_im = imag(v(d_a)-v(d_b))",
        "wrdata front_lin.txt d_re d_im c_re c_im in_re in_im",
        "ac dec 20 1e6 1e11",
        "let d_re = real(v(dsl_p)-v(dsl_n))",
        "let d_im = imag(v(dsl_p)-v(dsl_n))",
        "let pre_re = real(v(dpre_p)-v(dpre_n))",
        "let pre_im = imag(v(dpre_p)-v(dpre_n))",
        "wrdata front_dec.txt d_re d_im pre_re pre_im",
        f"noise v(dsl_p,dsl_n) vemf_d {band}",
        "print onoise_total > front_noise_data.txt",
        f"noise v(kpre_p,kpre_n) vemf_k {band}",
        "print onoise_total > front_noise_clock.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_deck(ctx, emf_mv, scale, sample):
    """The data front end three times: from the EMF of one pulse with its slicers held in reset, from
    the same EMF times scale, and from the EMF again with the slicers clocked at 5 GHz, the even one
    taking its sample at the instant given."""
    stop = (emf_mv.size + 200) * PS
    grid = np.arange(emf_mv.size) * PS
    lines = deck_head(ctx, "Gelic characterisation: one pulse's EMF into the data front end")
    text = (ROOT / "build" / "channel_long.sp").read_text()
    lines += ["Vrx vdd_rx 0 {vdd}", *slicer_clocks(sample)]
    for prefix, factor, even, odd in (("a", 1.0, "0", "0"), ("b", scale, "0", "0"), ("c", 1.0, "slck", "slckb")):
        points = " ".join(f"{time:.4e} {value * factor * 1e-3:.6e}" for time, value in zip(grid[::2], emf_mv[::2]))
        coil = [line for line in rx_coil(text, prefix, f"emf_{prefix}") if not line.startswith(f"Vemf_{prefix}")]
        lines += [
            *coil,
            benchkit.pwl_source(f"emf_{prefix}", f"{prefix}_emf", points).replace(f"{prefix}_emf 0",
                                                                                 f"{prefix}_e {prefix}_m"),
            f"X{prefix}pre {prefix}_a {prefix}_b {prefix}pre_p {prefix}pre_n vdd_rx 0 preamp",
            f"X{prefix}couple {prefix}pre_p {prefix}pre_n 0 {prefix}sl_p {prefix}sl_n vdd_rx 0 ac_couple",
            f"X{prefix}even {prefix}sl_p {prefix}sl_n {even} 0 0 0 0 0 0 {prefix}qe {prefix}qeb vdd_rx 0 slicer",
            f"X{prefix}odd {prefix}sl_p {prefix}sl_n {odd} 0 0 0 0 0 0 {prefix}qo {prefix}qob vdd_rx 0 slicer",
        ]
    lines += [
        benchkit.OPTIONS,
        f".tran 1p {stop:.4e}",
        ".control",
        "run",
        "write pulse.raw v(asl_p) v(asl_n) v(bsl_p) v(bsl_n) v(csl_p) v(csl_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def lobe_crossings(t, v):
    """The zero crossings either side of the largest positive lobe, as (rising, falling)."""
    t, v = lanemeas._check_trace(t, v)
    peak = int(np.argmax(v))
    if v[peak] <= 0:
        raise lanemeas.MeasurementError("the trace holds no positive lobe")
    before = lanemeas.crossings(t[:peak + 1], v[:peak + 1], 0.0, +1)
    after = lanemeas.crossings(t[peak:], v[peak:], 0.0, -1)
    if before.size == 0 or after.size == 0:
        raise lanemeas.MeasurementError("the lobe does not cross zero on both sides")
    return float(before[-1]), float(after[0])


def clocked_delay(t, held, clocked):
    """How much later the lobe reaches the slicer input while the slicers are clocked than while they
    are held: the mean shift of the two zero crossings about the largest positive lobe."""
    first, second = lobe_crossings(t, held), lobe_crossings(t, clocked)
    shift = 0.5 * ((second[0] - first[0]) + (second[1] - first[1]))
    if abs(shift) > PULSE_CLOCK_SHIFT:
        raise lanemeas.MeasurementError(f"the clocked slicers move the lobe by {shift * 1e12:.2f} ps")
    return shift


def delayed(response, shift, dt=PS):
    """A response on its grid moved later by shift, linear between its samples."""
    response = np.asarray(response, dtype=float)
    return np.interp(np.arange(response.size) - shift / dt, np.arange(response.size), response, left=0.0, right=0.0)


def clock_front_deck(ctx, preset_mv):
    """The clock front end twice, from a zero's EMF, and from the same EMF with one more sample."""
    impulse = CLOCK_IMPULSE_PS * PS
    stop = impulse + FRONTEND_PS * PS
    lines = deck_head(ctx, "Gelic characterisation: clock front end from one EMF sample with the latch held")
    text = (ROOT / "build" / "channel_long.sp").read_text()
    lines += ["Vrx vdd_rx 0 {vdd}"]
    grid = np.arange(preset_mv.size) * PS
    for prefix, extra in (("a", 0.0), ("b", CLOCK_IMPULSE_MV)):
        points = [(time, value) for time, value in zip(grid[::2], preset_mv[::2])]
        points += [(impulse - PS, 0.0), (impulse, extra), (impulse + PS, 0.0)]
        source = " ".join(f"{time:.5e} {value * 1e-3:.6e}" for time, value in points)
        coil = [line for line in rx_coil(text, prefix, f"emf_{prefix}") if not line.startswith(f"Vemf_{prefix}")]
        lines += [
            *coil,
            f"Vemf_{prefix} {prefix}_e {prefix}_m PWL({source})",
            f"X{prefix}term {prefix}_a {prefix}_b clock_term",
            f"X{prefix}pre {prefix}_a {prefix}_b {prefix}pre_p {prefix}pre_n vdd_rx 0 preamp",
            f"X{prefix}lim {prefix}pre_p {prefix}pre_n {prefix}h0 {prefix}h1 {prefix}ck {prefix}ckb vdd_rx 0 limiter",
            benchkit.hysteresis_levels(prefix, [f"{prefix}h0", f"{prefix}h1"], "long", "vdd_rx"),
            f"X{prefix}buffer {prefix}ck {prefix}ckb {prefix}out {prefix}outb vdd_rx 0 clock_buffer",
            f"C{prefix}out {prefix}out 0 {{100f*cap_scale}}",
            f"C{prefix}outb {prefix}outb 0 {{2f*cap_scale}}",
        ]
    lines += [
        benchkit.OPTIONS,
        f".tran 0.5p {stop:.4e}",
        ".control",
        "run",
        "write clock_front.raw v(apre_p) v(apre_n) v(bpre_p) v(bpre_n) v(ack) v(bck)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def held_response(t, without, with_sample, sample_mv, start, length=FRONTEND_PS, dt=PS):
    """Impulse response per mV of one EMF sample at start: the two runs' difference on the dt grid."""
    t, without = lanemeas._check_trace(t, without)
    t, with_sample = lanemeas._check_trace(t, with_sample)
    grid = start + np.arange(length) * dt
    if grid[-1] > t[-1] or not sample_mv > 0:
        raise lanemeas.MeasurementError("the run ends before the response or the sample is empty")
    return (np.interp(grid, t, with_sample) - np.interp(grid, t, without)) * 1e3 / sample_mv


def limiter_case(name, points, stack):
    """One limiter on a stack's code and its clock buffer, driven differentially by points (time, volts) through the source ohms."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{time:.4e} {{vdd/2+{sign * value / 2:.5g}}}" for time, value in points)
        lines.append(f"V{name}_{side} {name}_src_{side} 0 PWL({text})")
        lines.append(f"R{name}_{side} {name}_src_{side} {name}_{side} {drift.SOURCE_OHMS}")
    return lines + [
        benchkit.hysteresis_levels(name, [f"{name}_h0", f"{name}_h1"], stack, "vdd_rx"),
        f"X{name}lim {name}_p {name}_n {name}_h0 {name}_h1 {name}_ck {name}_ckb vdd_rx 0 limiter",
        f"X{name}buffer {name}_ck {name}_ckb {name}_out {name}_outb vdd_rx 0 clock_buffer",
        f"C{name}out {name}_out 0 {{100f*cap_scale}}",
        f"C{name}outb {name}_outb 0 {{2f*cap_scale}}",
    ]


def preset_points(direction):
    """A lobe against the coming test, which leaves ck low for a rising test and high for a falling one."""
    height = PRESET_MV * 1e-3
    return [(0.0, 0.0), (drift.LOBE_START, 0.0),
            (drift.LOBE_START + drift.LOBE_RISE, -direction * height),
            (drift.LOBE_START + drift.LOBE_RISE + drift.LOBE_TOP, -direction * height),
            (drift.LOBE_START + 2 * drift.LOBE_RISE + drift.LOBE_TOP, 0.0)]


def limiter_deck(ctx):
    """Eight limiters, two for each direction and stack, each flipped by a preset lobe and then ramped back."""
    lines = deck_head(ctx, "Gelic characterisation: limiter thresholds from ramps after a fresh edge, both stack codes")
    lines += ["Vrx vdd_rx 0 {vdd}"]
    cases = []
    for stack in LIMITER_STACKS:
        for direction in (+1, -1):
            for span in RAMP_SPANS:
                name = f"{stack[0]}{'up' if direction > 0 else 'down'}{int(span / PS)}"
                cases.append((name, stack, direction, span))
                end = direction * RAMP_MV * 1e-3
                points = preset_points(direction) + [(RAMP_START, 0.0), (RAMP_START + span, end), (LIMITER_STOP, end)]
                lines += limiter_case(name, points, stack)
    saved = " ".join(f"v({name}_p) v({name}_n) v({name}_ck)" for name, _, _, _ in cases)
    lines += [
        benchkit.OPTIONS,
        f".tran {benchkit.STEP} {LIMITER_STOP:.4e}",
        ".control",
        "run",
        f"write limiter.raw {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", cases


def limiter_pulse_deck(ctx, heights, raw="limiter_pulse"):
    """Limiters flipped by a preset lobe, each then given one short pulse back of its own height (V).

    heights maps each stack to the pulse heights of each direction.
    """
    lines = deck_head(ctx, "Gelic characterisation: limiter against short pulses after a fresh edge, both stack codes")
    lines += ["Vrx vdd_rx 0 {vdd}"]
    cases = []
    for stack, by_direction in heights.items():
        for direction, levels in by_direction.items():
            for index, height in enumerate(levels):
                name = f"{stack[0]}{'up' if direction > 0 else 'down'}{index}"
                cases.append((name, stack, direction, height))
                points = preset_points(direction) + [
                    (PULSE_START, 0.0), (PULSE_START + PULSE_BASE / 2, direction * height),
                    (PULSE_START + PULSE_BASE, 0.0), (PULSE_STOP, 0.0)]
                lines += limiter_case(name, points, stack)
    saved = " ".join(f"v({name}_p) v({name}_n) v({name}_ck)" for name, _, _, _ in cases)
    lines += [
        benchkit.OPTIONS,
        f".tran 1p {PULSE_STOP:.4e}",
        ".control",
        "run",
        f"write {raw}.raw {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", cases


def clock_deck(ctx):
    """The clock lane end to end: TX sending 1010 into the long coils and the clock receive level."""
    stop = CLOCK_SETTLE + CLOCK_PERIODS * PERIOD + CLOCK_LINE_DRAIN
    lines = deck_head(ctx, "Gelic characterisation: clock lane from the TX phases to the far end of the wire",
                      [ROOT / "build" / "channel_long.sp", ROOT / "analog" / "levels" / "rx_clock.sp"])
    lines += [
        "",
        "* The TX supply ramps up from zero, because at ff ngspice found no operating point for the",
        "* powered TX and the receiver together.",
        benchkit.ramped_supply("tx", "vdd_tx"),
        "Vrx vdd_rx 0 {vdd}",
        *phase_sources(),
        *[f"Rq{lane} q{lane} {'vdd_tx' if lane % 2 == 0 else 0} {txbench.SOURCE_OHMS}" for lane in range(4)],
        *transmitter("", "vdd_tx", CODES["long"], "tx_a", "tx_b"),
        "Xcoils tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        *quiet_coils("", ["ag1_a", "ag1_b", "ag2_a", "ag2_b"]),
        "Xclk rx_a rx_b h0 h1 word_ck word_ckb l1 l2 l3 l4 r1 r2 r3 r4 vdd_rx 0 rx_clock",
        benchkit.hysteresis_levels("hyst", ["h0", "h1"], "long", "vdd_rx"),
        "* delay-line input stages of the other lanes, each on its first node's 3 fF, as in the lane",
    ]
    for side in "lr":
        for index, tap in enumerate(drift.DUMMY_TAPS):
            lines.append(f"Xload_{side}{index} {side}{tap} load_{side}{index} vdd_rx 0 delay_input")
            lines.append(f"Cload_{side}{index} load_{side}{index} 0 {{3f*cap_scale}}")
    lines += [
        "",
        *line_lines("lane", "r4", CLOCK_LINE_CODE),
        "",
        "* gmin stepping failed at ss before source stepping found the operating point",
        OPERATING_OPTIONS,
        f".tran {benchkit.step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        "write clock_lane.raw v(r4) v(xclk.pre_p) v(xclk.pre_n) v(xclk.ck) v(lane_ck) v(lane_ckb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def line_lines(name, tap, code):
    """A lane's delay line on a tap at a static code and skew 0, loaded by its slicers, divider and demux clocks."""
    enables = [f"{name}_eb{k}" for k in range(1, 128)]
    skew = [f"{name}_k{k}" for k in range(4)]
    return [
        f"* the lane's delay line at code {code}, with its own loads",
        f"X{name} {tap} " + " ".join(enables + skew) + f" {name}_ck {name}_ckb vdd_rx 0 delay_line",
        benchkit.static_levels(name, enables, benchkit.thermometer_b(code), "vdd_rx", drift.LEVEL_OHMS),
        benchkit.static_levels(name, skew, benchkit.skew_bits(0), "vdd_rx", drift.LEVEL_OHMS),
        f"V{name}_in_p {name}_in_p 0 {{0.65*vdd+0.02}}",
        f"V{name}_in_n {name}_in_n 0 {{0.65*vdd-0.02}}",
        f"X{name}_even {name}_in_p {name}_in_n {name}_ck 0 0 0 0 0 0 {name}_qe {name}_qeb vdd_rx 0 slicer",
        f"X{name}_odd {name}_in_p {name}_in_n {name}_ckb 0 0 0 0 0 0 {name}_qo {name}_qob vdd_rx 0 slicer",
        f"X{name}_divider {name}_ck {name}_ckb {name}_ck2 {name}_ck2b {name}_ck4 {name}_ck4b vdd_rx 0 rx_divider",
        *[f"N{name}_mux{index}_{net}_n {name}_mux{index}_{net} {name}_{net} 0 0 nmos_rvt l=20n nfin=1\n"
          f"N{name}_mux{index}_{net}_p {name}_mux{index}_{net} {name}_{net} vdd_rx vdd_rx pmos_rvt l=20n nfin=1\n"
          f"C{name}_mux{index}_{net} {name}_mux{index}_{net} 0 {{cwire}}"
          for index in (0, 1) for net in ("ck", "ckb")],
    ]


def clock_arrivals(rising, falling, centres, settle=CLOCK_SETTLE, periods=CLOCK_PERIODS):
    """Far-end edges after their own bit slot's start, (rising, falling), and the duty error.

    centres holds the pulse centres of a one and a zero after their slot starts. An edge goes to
    the slot of its bit (even for a rising edge, odd for a falling one) whose pulse centre it
    follows by less than two UI.
    """
    found = []
    for edges, parity, centre in ((rising, 0, centres[0]), (falling, 1, centres[1])):
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges > settle][:periods]
        if edges.size < periods:
            raise lanemeas.MeasurementError(f"{edges.size} far-end edges after the settling time, {periods} needed")
        slots = np.floor((edges - centre - slot_start(parity)) / PERIOD) * 2 + parity
        arrival = edges - slot_start(slots)
        if np.ptp(arrival) > CLOCK_SPREAD:
            raise lanemeas.MeasurementError("the far-end edges do not keep one place in their slots")
        found.append(arrival.mean())
    if abs(found[1] - found[0]) > UI / 2:
        raise lanemeas.MeasurementError("the rising and falling edges lie half a UI apart in their slots")
    return np.array(found), float(found[1] - found[0])


# runs

def run_tx(ctx, stack):
    text, stop = tx_deck(ctx, stack)
    wave = ctx.run_deck(f"tx_{stack}", text, ctx.workdir / "tx")
    t = finished(wave, stop, f"the {stack} TX run")
    if COIL_CURRENT not in wave:
        raise benchkit.BenchError(f"the {stack} TX run saved no {COIL_CURRENT}")
    current = wave[COIL_CURRENT] * 1e3
    slots = TX_PATTERNS[stack][1]
    pulses = {key: slot_pulse(t, current, slot_start(slot), +1 if key[0] else -1) for key, slot in slots.items()}
    one, one_centre = pulses[(1, 0)]
    zero, zero_centre = pulses[(0, 1)]
    centres = {key: centre for key, (_, centre) in pulses.items()}
    found = {"one": one, "zero": zero, "one_centre": one_centre, "zero_centre": zero_centre, "centres": centres}
    if len(centres) == 2 * 4:
        found["shift"] = tx_shifts(centres)
    return found


def tx_shifts(centres):
    """Pulse centres after their slot starts, ps, as shifts from the ph0 one and the ph1 zero: ones on
    ph0..ph3, then zeros on ph0..ph3."""
    if set(centres) != {(bit, phase) for bit in (0, 1) for phase in range(4)}:
        raise lanemeas.MeasurementError("the TX shifts need a one and a zero on every phase")
    values = np.array([centres[(bit, phase)] for bit in (1, 0) for phase in range(4)], dtype=float)
    if not np.all(np.isfinite(values)) or np.ptp(values) > UI / 4:
        raise lanemeas.MeasurementError("the pulse centres are not finite or spread over more than a quarter UI")
    return (values - np.repeat([centres[(1, 0)], centres[(0, 1)]], 4)) / PS


def finished(wave, stop, name):
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"{name} stopped at {t[-1]:.4e} s of {stop:.4e} s")
    return t


def run_ac(ctx):
    folder = ctx.workdir / "front"
    folder.mkdir(parents=True, exist_ok=True)
    names = ["front_lin.txt", "front_dec.txt", "front_noise_data.txt", "front_noise_clock.txt"]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    deck = folder / "front.sp"
    deck.write_text(ctx.scaled(ac_deck(ctx)))
    spice.run(deck, folder, ctx.spiceinit)
    lin = frontnoise.read_table(folder / names[0], ["d_re", "d_im", "c_re", "c_im", "in_re", "in_im"])
    dec = frontnoise.read_table(folder / names[1], ["d_re", "d_im", "pre_re", "pre_im"])
    data = lin["d_re"] + 1j * lin["d_im"]
    amplifier = np.abs(data / (lin["in_re"] + 1j * lin["in_im"]))
    coupling = np.abs((dec["d_re"] + 1j * dec["d_im"]) / (dec["pre_re"] + 1j * dec["pre_im"]))
    noise = {}
    for name, key in ((names[2], "data"), (names[3], "clock")):
        noise[key] = frontnoise.read_printed(folder / name, ["onoise_total"])["onoise_total"]
    return {
        "frontend": impulse_response(lin["frequency"], data),
        "frontend_cal": impulse_response(lin["frequency"], lin["c_re"] + 1j * lin["c_im"]),
        "preamp_gain": frontnoise.spot_value(lin["frequency"], amplifier, SPOT),
        "preamp_bw_ghz": frontnoise.bandwidth(lin["frequency"], amplifier, SPOT) / 1e9,
        "ac_tau_ps": 1e12 / (2 * np.pi * low_corner(dec["frequency"], coupling, SPOT)),
        "noise_mv": noise["data"] * 1e3,
        "clock_noise_mv": noise["clock"] * 1e3,
    }


def run_pulse(ctx, emf_mv, response):
    grid = np.arange(emf_mv.size) * PS
    model = convolved(response, emf_mv) * 1e-3
    text, stop = pulse_deck(ctx, emf_mv, SAT_SCALE, signed_peak(grid, np.maximum(model, 0))[1])
    wave = ctx.run_deck("pulse", text, ctx.workdir / "front")
    t = finished(wave, stop, "the pulse run")
    nominal = np.interp(grid, t, wave["v(asl_p)"] - wave["v(asl_n)"])
    large = np.interp(grid, t, wave["v(bsl_p)"] - wave["v(bsl_n)"])
    clocked = clocked_delay(t, wave["v(asl_p)"] - wave["v(asl_n)"], wave["v(csl_p)"] - wave["v(csl_n)"])
    # a one's data sits in the positive trailing lobe; at ff the leading lobe is as large
    model_peak, model_time = signed_peak(grid, np.maximum(model, 0))
    circuit_peak, circuit_time = signed_peak(grid, np.maximum(nominal, 0))
    lead_model, lead_model_time = signed_peak(grid, np.minimum(model, 0))
    lead_circuit, lead_circuit_time = signed_peak(grid, np.minimum(nominal, 0))
    large_peak = float(np.max(large))
    return {
        "model_peak": model_peak, "model_time": model_time,
        "circuit_peak": circuit_peak, "circuit_time": circuit_time,
        "lead_model": lead_model, "lead_model_time": lead_model_time,
        "lead_circuit": lead_circuit, "lead_circuit_time": lead_circuit_time,
        "sat": saturation(SAT_SCALE * model_peak, large_peak),
        "large_linear": SAT_SCALE * model_peak, "large_peak": large_peak,
        "clocked": clocked,
    }


def run_clock_front(ctx, preset_mv):
    text, stop = clock_front_deck(ctx, preset_mv)
    wave = ctx.run_deck("clock_front", text, ctx.workdir / "front")
    t = finished(wave, stop, "the clock front run")
    vdd = ctx.vdd
    for name in ("v(ack)", "v(bck)"):
        if np.any(wave[name][t > CLOCK_IMPULSE_PS * PS - 50 * PS] > vdd / 2):
            raise lanemeas.MeasurementError("the limiter did not stay low around the clock front's sample")
    return held_response(t, wave["v(apre_p)"] - wave["v(apre_n)"], wave["v(bpre_p)"] - wave["v(bpre_n)"],
                         CLOCK_IMPULSE_MV, CLOCK_IMPULSE_PS * PS)


def run_trim(ctx):
    folder = ctx.workdir / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "trim.sp"
    deck.write_text(ctx.scaled(offset.deck_text(ctx, frame=False)))
    found = offset.trim_points(ctx, deck, folder, TRIM_CODES)
    return found


def preset_held(t, out, vdd, direction, when):
    """The preset lobe must leave ck low ahead of a rising test and high ahead of a falling one."""
    level = float(np.interp(when, t, out))
    if (level > vdd / 2) != (direction < 0):
        raise lanemeas.MeasurementError("the preset lobe left the limiter in the state of the coming test")


def run_limiter(ctx):
    """Each stack code's thresholds, offset +- hyst, from the ramps extrapolated to zero slope."""
    text, cases = limiter_deck(ctx)
    wave = ctx.run_deck("limiter", text, ctx.workdir / "limiter")
    t = finished(wave, LIMITER_STOP, "the limiter run")
    found = {}
    for name, stack, direction, span in cases:
        diff = wave[f"v({name}_p)"] - wave[f"v({name}_n)"]
        preset_held(t, wave[f"v({name}_ck)"], ctx.vdd, direction, RAMP_START)
        level, _ = ramp_threshold(t, diff, wave[f"v({name}_ck)"], ctx.vdd, direction, RAMP_START)
        found.setdefault(stack, {}).setdefault(direction, []).append((level, direction * RAMP_MV * 1e-3 / span))
    results = {}
    for stack, by_direction in found.items():
        thresholds, lags = {}, {}
        for direction, pairs in by_direction.items():
            levels, slopes = zip(*pairs)
            thresholds[direction], lags[direction] = zero_slope(levels, slopes)
        results[stack] = {"hyst": 0.5 * (thresholds[+1] - thresholds[-1]),
                          "offset": 0.5 * (thresholds[+1] + thresholds[-1]),
                          "thresholds": thresholds, "lags": lags}
    return results


def run_limiter_pulses(ctx, thresholds):
    """Each stack code's time constant from the smallest short pulse that switches it, each direction.

    thresholds maps each stack to its thresholds by direction. Each round tries PULSE_LEVELS
    heights across the bracket of the round before. The input at the limiter's pins scales with
    the source, so the pulse at the bracket's middle is the two bracketing runs' mean.
    """
    dt = 0.1e-12
    grid = np.arange(PULSE_START - 10e-12, PULSE_STOP, dt)
    brackets = {(stack, direction): [abs(level) * PULSE_RANGE[0], abs(level) * PULSE_RANGE[1]]
                for stack, by_direction in thresholds.items() for direction, level in by_direction.items()}
    shapes = {}
    for round_index in range(PULSE_ROUNDS):
        heights = {}
        for (stack, direction), (low, high) in brackets.items():
            heights.setdefault(stack, {})[direction] = np.linspace(low, high, PULSE_LEVELS)
        text, cases = limiter_pulse_deck(ctx, heights, f"limiter_pulse{round_index}")
        wave = ctx.run_deck(f"limiter_pulse{round_index}", text, ctx.workdir / "limiter")
        t = finished(wave, PULSE_STOP, "the limiter pulse run")
        for key in brackets:
            found = []
            for name, stack, sign, height in cases:
                if (stack, sign) != key:
                    continue
                out = wave[f"v({name}_ck)"]
                preset_held(t, out, ctx.vdd, sign, PULSE_START)
                switched = lanemeas.crossings(t, out, ctx.vdd / 2, sign)
                switched = bool(np.any(switched > PULSE_START))
                diff = np.interp(grid, t, wave[f"v({name}_p)"] - wave[f"v({name}_n)"])
                found.append((height, switched, diff))
            flags = [switched for _, switched, _ in found]
            if not flags[-1] or flags[0]:
                raise lanemeas.MeasurementError("the short pulses do not bracket the limiter's switching height")
            first = flags.index(True)
            if not all(flags[first:]):
                raise lanemeas.MeasurementError("a larger short pulse failed to switch the limiter")
            brackets[key] = [found[first - 1][0], found[first][0]]
            shapes[key] = 0.5 * (found[first - 1][2] + found[first][2])
    results = {}
    for stack, by_direction in thresholds.items():
        taus = [pole_for_peak(shapes[(stack, direction)], dt, by_direction[direction], direction)
                for direction in by_direction]
        results[stack] = {"tau": float(np.mean(taus)), "taus": taus,
                          "heights": {direction: sum(brackets[(stack, direction)]) / 2 for direction in by_direction}}
    return results


def delay_schedule():
    """Slots of the sweep, one a period, each a delay code and a skew code and what it measures.

    Code 0 is held for one divider cycle, then the codes climb at skew 0 and the skew codes of
    SKEW_CODES follow at the skew code's own delay code. Each is held for two slots and measured
    in the second, because at ss a unit load or a trim load that switches just ahead of an edge
    has not reached its full capacitance by then. Roles: ("phase", slot of the cycle), ("code",
    code) or ("skew", skew); a slot without a role only settles.
    """
    slots = [{"code": 0, "skew": 0, "role": None}]
    slots += [{"code": 0, "skew": 0, "role": ("phase", index)} for index in range(PHASES)]
    for code in DELAY_CODES[1:]:
        held = [(0, ("code", code))]
        if code == delay.SKEW_CODE:
            held += [(skew, ("skew", skew)) for skew in SKEW_CODES]
        for skew, role in held:
            slots.append({"code": code, "skew": skew, "role": None})
            slots.append({"code": code, "skew": skew, "role": role})
    return slots


def sweep_tables(slots, even, odd):
    """Even and odd delay tables at skew 0 and the skew table from the sweep's delays, one pair a slot.

    The even delays of the phase slots give each slot of the divider cycle its offset from the
    cycle's mean, which comes off every even delay by its slot's place in the cycle. Each skew
    code's extra delay is taken against the odd delay at skew 0 of the same code.
    """
    if len(even) != len(slots) or len(odd) != len(slots):
        raise lanemeas.MeasurementError("one even and one odd delay are needed for each slot")
    roles = [slot["role"] or (None, None) for slot in slots]
    cycle = [index for index, (kind, _) in enumerate(roles) if kind == "phase"]
    if sorted(index % PHASES for index in cycle) != list(range(PHASES)):
        raise lanemeas.MeasurementError("the sweep needs one slot on every step of the divider cycle")
    mean = float(np.mean([even[index] for index in cycle]))
    offsets = {index % PHASES: even[index] - mean for index in cycle}
    evens = {cycle_code(slots, cycle): mean}
    odds = {cycle_code(slots, cycle): float(np.mean([odd[index] for index in cycle]))}
    skews = {}
    for index, (kind, value) in enumerate(roles):
        if kind == "code":
            evens[value] = even[index] - offsets[index % PHASES]
            odds[value] = odd[index]
        elif kind == "skew":
            skews[value] = odd[index]
    if sorted(skews) != sorted(SKEW_CODES) or delay.SKEW_CODE not in odds:
        raise lanemeas.MeasurementError("the sweep needs each measured skew code once at the skew slots' own code")
    skew = skew_table({0: 0.0, **{value: skews[value] - odds[delay.SKEW_CODE] for value in skews}})
    return parity_delays(evens), parity_delays(odds), skew, np.array([offsets[place] for place in range(PHASES)])


def calibration_from_path(wave, lane, stop, vdd):
    """Tap and skew-node delays of a lane in a path run, for the rising and the falling input edge."""
    renamed = {"time": wave["time"], "v(ck_in)": wave["v(r4)"]}
    for node in delay.SAVED[1:]:
        key = f"v({node.replace('xdl.', f'x{lane}.')})" if node.startswith("xdl.") else f"v({lane}_{node})"
        if key not in wave:
            raise benchkit.BenchError(f"the path run saved no {key}")
        renamed[f"v({node})"] = wave[key]
    waves = delay.Waves(renamed, vdd, stop)
    taps, skew_nodes = {}, {}
    for kind, crossings in (("rise", waves.up["ck_in"]), ("fall", waves.down["ck_in"])):
        if crossings.size != 1:
            raise benchkit.BenchError(f"the line input of {lane} has {crossings.size} {kind} edges, one expected")
        true_times, _ = waves.path(crossings[0], delay.TRUE_PATH)
        comp_times, _ = waves.path(crossings[0], delay.COMPLEMENT_PATH)
        taps[kind] = true_times[:delay.STAGES] - crossings[0]
        skew_nodes[kind] = comp_times[delay.STAGES + 1:delay.STAGES + 3] - crossings[0]
    return taps, skew_nodes


def path_saves(lanes):
    nodes = [node for node in delay.SAVED[1:] if node.startswith("xdl.")]
    saves = ["v(ck)", "v(r4)"]
    for lane in lanes:
        saves += [f"v({node.replace('xdl.', f'x{lane}.')})" for node in nodes] + [f"v({lane}_ckb)"]
    return saves


def clock_shape(waves, slot, vdd):
    """One period of ck and ckb about the even edge that a slot launches, as aperture.clock_period gives it."""
    t = waves.t
    even = [edge["true"][-1] for edge in waves.edges(slot).values() if edge["true_dirs"][-1] > 0]
    if len(even) != 1:
        raise benchkit.BenchError(f"slot {slot} has no single rising edge on ck")
    begin = even[0] - PERIOD / 4
    inside = (t >= begin) & (t <= begin + 2 * PERIOD)
    window = {"time": t[inside] - begin}
    for name in ("v(ck)", "v(ckb)"):
        window[name] = waves.wave[name][inside]
    return aperture.clock_period(window, vdd, stop=1.5 * PERIOD)


def cycle_code(slots, cycle):
    """The one delay code that the divider cycle's slots hold, at skew 0."""
    held = {(slots[index]["code"], slots[index]["skew"]) for index in cycle}
    if len(held) != 1 or next(iter(held))[1] != 0:
        raise lanemeas.MeasurementError("the divider cycle's slots must hold one code at skew 0")
    return next(iter(held))[0]


def run_delay(ctx, calibration):
    taps = {code: value[0] for code, value in calibration.items()}
    skew_nodes = {code: value[1] for code, value in calibration.items()}
    slots = delay_schedule()
    enable_events, skew_events, checks = delay.switching(slots, taps, skew_nodes)
    stop = delay.input_edges(len(slots) - 1)[1] + delay.DRAIN
    text = delay.deck(ctx, "sweep", "both parities of every 32nd delay code and every skew code",
                      delay.sources("en", delay.ENABLES, [enable_events[net] for net in delay.ENABLES], ctx.vdd),
                      delay.sources("skew", delay.SKEW_BITS, [skew_events[net] for net in delay.SKEW_BITS], ctx.vdd),
                      stop)
    text = coarser_step(text, delay.STEP, ctx.values)
    waves = delay.Waves(ctx.run_deck("sweep", text, ctx.workdir / "sweep"), ctx.vdd, stop)
    even, odd = [np.nan], [np.nan]
    for index in range(1, len(slots)):
        even_delay, odd_delay, _ = delay.slot_delays(waves, index)
        even.append(even_delay)
        odd.append(odd_delay)
    for net, instant, nodes in checks:
        if net.startswith("k"):
            continue
        for node in nodes:
            margin = delaymeas.quiet_margin(instant, np.concatenate([waves.up[node], waves.down[node]]))
            if margin < delay.GUARD:
                raise benchkit.BenchError(f"{net} switched {margin * 1e12:.1f} ps from an edge on {node}")
    even_table, odd_table, skew, phases = sweep_tables(slots, even, odd)
    reference = slots.index({"code": delay.SKEW_CODE, "skew": 0, "role": ("code", delay.SKEW_CODE)})
    return {
        "even": even_table,
        "odd": odd_table,
        "skew": skew,
        "phases": phases,
        "shape": clock_shape(waves, reference, ctx.vdd),
    }


def run_aperture(ctx, shape):
    """Sampling instants of both slicers on the clock edges of the delay sweep at code 64."""
    coarse, shift, _ = aperture.scan(ctx, shape, {s: APERTURE_COARSE for s in aperture.SLICERS}, 0.0, "coarse")
    grid = np.arange(-aperture.FINE_HALF_SPAN, aperture.FINE_HALF_SPAN + aperture.FINE_STEP / 2, aperture.FINE_STEP)
    offsets = {s: np.round((coarse[s] + grid) / aperture.FINE_STEP) * aperture.FINE_STEP for s in aperture.SLICERS}
    fine, _, _ = aperture.scan(ctx, shape, offsets, shift, "fine")
    return fine


def coarser_step(text, step, values):
    """A line and path deck at the coarser step where the process allows it.

    At ff the delay sweep stopped with "timestep too small" at 3 ps, so it keeps its own step.
    """
    if values["process"] == "ff":
        return text
    if text.count(f".tran {step} ") != 1:
        raise benchkit.BenchError(f"the deck has no single .tran at {step}")
    return text.replace(f".tran {step} ", f".tran {COARSE_STEP} ")


def run_path(ctx, key, vdd):
    """Clock-only path at codes 0, 64 and 127 and the replica ring at a supply, the corner's devices."""
    vdd = float(vdd)
    if abs(vdd - ctx.vdd) < 1e-9:
        header = ctx.header
    else:
        header = ctx.workdir / f"header_{key}.spice"
        header.write_text(drift.supply_header(ctx.header.read_text(), vdd))
    name = f"path_{key}"
    lanes = [f"lane{index}" for index in range(len(drift.CODES))]
    text, lanes = drift.path_deck(name, header, ctx.netlist, drift.CODES, vdd, extra=path_saves(lanes), stop=PATH_STOP)
    # At ss the operating point failed both kinds of gmin stepping before source stepping found
    # it, which took three quarters of the run. Going to source stepping at once gives the same
    # edges to 0.01 ps. The delay bench's 100 Mohm shunts would also help, but they halve the
    # limiter's bias resistors and moved its edges by 40 ps.
    if text.count(benchkit.OPTIONS) != 1:
        raise benchkit.BenchError("the path deck no longer holds the house options")
    text = text.replace(benchkit.OPTIONS, OPERATING_OPTIONS)
    text = coarser_step(text, drift.STEP, ctx.values)
    wave = ctx.run_deck(name, text, ctx.workdir / "path")
    t = finished(wave, PATH_STOP, f"the {key} path run")
    diff = wave["v(pre_p)"] - wave["v(pre_n)"]
    paths = [drift.path_delay(t, diff, wave[f"v({lane}_ck)"], vdd) for lane in lanes]
    ring = drift.ring_frequency(t, wave[f"v({drift.RING_TAP})"], vdd, drift.RING_ENABLE) / drift.RING_DIVIDE
    result = {"paths": paths, "ring": ring, "wave": wave}
    result["calibration"] = {code: calibration_from_path(wave, lane, PATH_STOP, vdd)
                             for code, lane in zip(drift.CODES, lanes) if code in (0, delay.LOADS)}
    return result


def at_supply(low, high, vdd):
    """Path results at a supply between the two drift supplies, linear in the supply.

    The corner's own supply is one of the two at ss and ff, and midway at tt, where the paths,
    the ring and the tap delays for the sweep's switching move by a few tenths of a percent off
    a straight line.
    """
    fraction = (vdd - DRIFT_SUPPLIES["lo"]) / (DRIFT_SUPPLIES["hi"] - DRIFT_SUPPLIES["lo"])
    if not -1e-9 <= fraction <= 1 + 1e-9:
        raise benchkit.BenchError(f"the corner's {vdd} V lies outside the drift supplies")

    def mix(a, b):
        return np.asarray(a, dtype=float) * (1 - fraction) + np.asarray(b, dtype=float) * fraction

    calibration = {}
    for code in low["calibration"]:
        taps = {kind: mix(low["calibration"][code][0][kind], high["calibration"][code][0][kind])
                for kind in ("rise", "fall")}
        nodes = {kind: mix(low["calibration"][code][1][kind], high["calibration"][code][1][kind])
                 for kind in ("rise", "fall")}
        calibration[code] = (taps, nodes)
    return {"paths": list(mix(low["paths"], high["paths"])), "ring": float(mix(low["ring"], high["ring"])),
            "calibration": calibration}


def clock_timing(t, limiter_in, limiter_out, far_end, vdd, thresholds, tau=0.0, settle=CLOCK_SETTLE, dt=0.25e-12):
    """Limiter delay and the buffer and wire to the far end, each averaged over the settled edges of
    one direction, as {+1: (delay, path), -1: (delay, path)}.

    Each limiter edge is timed from the last crossing of that direction's threshold before it by
    the input through the limiter's own pole, and each far-end edge from the limiter edge ahead
    of it. Edges in the run's last UI are left out, since their far-end edge may lie past its end.
    """
    t, limiter_in = lanemeas._check_trace(t, limiter_in)
    grid = np.arange(t[0], t[-1], dt)
    seen = limiter_band(np.interp(grid, t, limiter_in), dt, tau)
    found = {}
    for direction in (+1, -1):
        delays, paths = [], []
        edges = lanemeas.crossings(t, limiter_out, vdd / 2, direction)
        far = lanemeas.crossings(t, far_end, vdd / 2, direction)
        crossings = lanemeas.crossings(grid, seen, thresholds[direction], direction)
        for edge in edges[(edges > settle) & (edges < t[-1] - UI)]:
            before = crossings[crossings < edge]
            after = far[(far > edge) & (far < edge + UI)]
            if before.size == 0 or edge - before[-1] > UI or after.size == 0:
                raise lanemeas.MeasurementError("a limiter edge has no threshold crossing or far-end edge of its own")
            delays.append(edge - before[-1])
            paths.append(after[0] - edge)
        if not delays:
            raise lanemeas.MeasurementError("the clock lane gave no settled limiter edge of one direction")
        found[direction] = (float(np.mean(delays)), float(np.mean(paths)))
    return found


def model_clock_crossings(params, centres, slots=MODEL_CLOCK_SLOTS, dt=0.25e-12):
    """The model limiter's decisions on the clock lane's 1010, each direction's mean after its own slot start.

    The clock TX's pulses go through the clock front end and the limiter's two poles, take the
    preamp's saturation and switch at the offset plus or minus the hysteresis, as model/limiter.sv
    does without noise. A decision goes to its own bit's slot by the rule of clock_arrivals.
    """
    bits = [1 - index % 2 for index in range(slots)]
    length = slots * int(round(UI / PS)) + DRIVER_PS
    mutual = params["k_long"] * params["coil_l_nh"] * 1e-9
    emf = emf_samples(stream_current(params, "long", bits, length), mutual)
    level = convolved(params["clock_frontend_mv_per_mv"], emf)
    level = limiter_band(level, PS, params["limiter_tau_long_ps"] * PS)
    sat = params["preamp_sat_mv"]
    grid = np.arange(0, (length - 1) * PS, dt)
    level = sat * np.tanh(np.interp(grid, np.arange(length) * PS, level) / sat)
    upper = params["limiter_offset_long_mv"] + params["limiter_hyst_long_mv"]
    lower = params["limiter_offset_long_mv"] - params["limiter_hyst_long_mv"]
    found = {+1: [], -1: []}
    high = False
    for index in range(1, grid.size):
        threshold = lower if high else upper
        if (level[index] < threshold) if high else (level[index] > threshold):
            before, after = level[index - 1], level[index]
            when = grid[index - 1] + dt * (threshold - before) / (after - before)
            found[-1 if high else +1].append(when)
            high = not high
    arrivals = []
    for direction, parity, centre in ((+1, 0, centres[0]), (-1, 1, centres[1])):
        edges = np.array(found[direction])
        edges = edges[edges > MODEL_CLOCK_SETTLE * UI]
        if edges.size < 4:
            raise lanemeas.MeasurementError("the model's limiter makes fewer than four settled decisions each way")
        starts = np.floor((edges - centre - parity * UI) / PERIOD) * PERIOD + parity * UI
        arrival = edges - starts
        if np.ptp(arrival) > CLOCK_SPREAD:
            raise lanemeas.MeasurementError("the model's limiter decisions do not keep one place in their slots")
        arrivals.append(float(arrival.mean()))
    return np.array(arrivals)


def clock_paths(timing, arrival, crossings):
    """The limiter's one delay and each direction's buffer and wire delay (rising, falling).

    The limiter delay is the mean of the two directions' own. Each buffer and wire delay takes what
    is left of its direction's far-end arrival after the model limiter's decision, so the model's
    far-end edges land on the transistors' and any difference between the model's limiter input
    and the transistors' is taken up here.
    """
    delay = 0.5 * (timing[+1][0] + timing[-1][0])
    paths = np.asarray(arrival, dtype=float) - np.asarray(crossings, dtype=float) - delay
    measured = np.array([timing[direction][1] + timing[direction][0] - delay for direction in (+1, -1)])
    if np.any(np.abs(paths - measured) > CLOCK_COMPOSITION):
        raise lanemeas.MeasurementError("the model's limiter decides more than"
                                        f" {CLOCK_COMPOSITION * 1e12:.0f} ps away from the transistor limiter's")
    return delay, paths


def line_delays(t, far_end, ck, ckb, vdd, expected, settle=CLOCK_SETTLE):
    """The lane's ck rise after each settled fall of its input and ckb's rise after each rise, averaged.

    The line is longer than a period, so each output edge is the one nearest the input edge plus
    the expected (even, odd) delay, within a quarter period.
    """
    found = []
    for output, direction, guess in ((ck, -1, expected[0]), (ckb, +1, expected[1])):
        inputs = lanemeas.crossings(t, far_end, vdd / 2, direction)
        outputs = lanemeas.crossings(t, output, vdd / 2, +1)
        delays = []
        for edge in inputs[inputs > settle]:
            if edge + guess + PERIOD / 4 > t[-1]:
                break
            near = outputs[np.abs(outputs - edge - guess) < PERIOD / 4]
            if near.size != 1:
                raise lanemeas.MeasurementError("the lane's clock has no single edge for an edge of its input")
            delays.append(near[0] - edge)
        if len(delays) < 2:
            raise lanemeas.MeasurementError("the lane's line gave fewer than two settled edges")
        if np.ptp(delays) > CLOCK_SPREAD:
            raise lanemeas.MeasurementError("the lane's line delay wanders from edge to edge")
        found.append(float(np.mean(delays)))
    return tuple(found)


# Options of the clock-lane run in the order tried. With the clock coil's termination and the 4/5
# latch ratio, source stepping alone lost the limiter latch's operating point at tt, where gmin
# stepping or the default solver found it; the first that runs through is used.
CLOCK_OPTIONS = (OPERATING_OPTIONS, benchkit.OPTIONS, OPERATING_OPTIONS.replace(" klu", ""))


def run_clock(ctx):
    text, stop = clock_deck(ctx)
    wave = benchkit.run_with_fallbacks(ctx, "clock_lane", text, CLOCK_OPTIONS, ctx.workdir / "clock")
    t = finished(wave, stop, "the clock-lane run")
    return {"rising": lanemeas.crossings(t, wave["v(r4)"], ctx.vdd / 2, +1),
            "falling": lanemeas.crossings(t, wave["v(r4)"], ctx.vdd / 2, -1),
            "time": t, "limiter_in": wave["v(xclk.pre_p)"] - wave["v(xclk.pre_n)"],
            "limiter_out": wave["v(xclk.ck)"], "far_end": wave["v(r4)"],
            "lane_ck": wave["v(lane_ck)"], "lane_ckb": wave["v(lane_ckb)"]}


# the whole characterisation

def characterise(ctx, wire_scale=1):
    """Every model parameter at the context's corner.

    Returns the parameters, the notes for the file's comment lines and the figures of the checks
    (the one-pulse transient against the impulse response, and the ngspice CPU of every deck).
    """
    ctx = ScaledContext(ctx, wire_scale)
    ctx.blocks(CELLS)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.CPU_SECONDS.clear()

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        # The sweep is the longest run and waits for the paths' tap delays, so they go first.
        jobs = {f"path_{key}": pool.submit(run_path, ctx, key, vdd) for key, vdd in DRIFT_SUPPLIES.items()}

        def corner_path():
            return at_supply(jobs["path_lo"].result(), jobs["path_hi"].result(), ctx.vdd)

        jobs["delay"] = pool.submit(lambda: run_delay(ctx, corner_path()["calibration"]))
        jobs.update({
            "clock": pool.submit(run_clock, ctx),
            "tx_long": pool.submit(run_tx, ctx, "long"),
            "ac": pool.submit(run_ac, ctx),
            "tx_short": pool.submit(run_tx, ctx, "short"),
            "trim": pool.submit(run_trim, ctx),
            "limiter": pool.submit(run_limiter, ctx),
        })
        coils = coil_figures(ctx.values, (ROOT / "build" / "channel_long.sp").read_text(),
                             (ROOT / "build" / "channel_short.sp").read_text())
        mutual_long = coils["k_long"] * coils["coil_l_nh"] * 1e-9
        emf = emf_samples(jobs["tx_long"].result()["one"], mutual_long)
        jobs["pulse"] = pool.submit(run_pulse, ctx, emf, jobs["ac"].result()["frontend"])
        zero_emf = emf_samples(jobs["tx_long"].result()["zero"], mutual_long)
        jobs["clock_front"] = pool.submit(run_clock_front, ctx, zero_emf)
        jobs["limiter_pulses"] = pool.submit(run_limiter_pulses, ctx, {stack: found["thresholds"] for stack, found
                                                                       in jobs["limiter"].result().items()})
        jobs["aperture"] = pool.submit(run_aperture, ctx, jobs["delay"].result()["shape"])
        results = {name: job.result() for name, job in jobs.items()}
    pulse = results["pulse"]

    front = results["ac"]
    trim, trim_worst = trim_table(results["trim"])
    limiter = results["limiter"]["long"]
    corner = corner_path()
    # The latch regenerates faster on the clock lobes than on a small test lobe, so the delay is
    # taken on the clock lane's own input.
    clock = results["clock"]
    limiter_tau = results["limiter_pulses"]["long"]["tau"]
    timing = clock_timing(clock["time"], clock["limiter_in"], clock["limiter_out"], clock["far_end"], ctx.vdd,
                          limiter["thresholds"], limiter_tau)
    k_measured, _ = tracking.estimate_k(0, corner["paths"][0], 127, corner["paths"][2])

    # The sweep's ideal clock and coarser step leave its delays a few tenths of a ps off the
    # lane's, so each table is moved onto the lane's own line at the reference code.
    sweep = results["delay"]
    lane_even, lane_odd = line_delays(clock["time"], clock["far_end"], clock["lane_ck"], clock["lane_ckb"], ctx.vdd,
                                      (sweep["even"][CLOCK_LINE_CODE], sweep["odd"][CLOCK_LINE_CODE]))
    even_table = sweep["even"] + lane_even - sweep["even"][CLOCK_LINE_CODE]
    odd_table = sweep["odd"] + lane_odd - sweep["odd"][CLOCK_LINE_CODE]

    tx = results["tx_long"]
    arrival, duty = clock_arrivals(clock["rising"], clock["falling"], (tx["one_centre"], tx["zero_centre"]))
    params = {
        "vdd_v": ctx.vdd, "temp_c": float(ctx.values["temp"]), **coils,
        "driver_long_one_ma": results["tx_long"]["one"], "driver_long_zero_ma": results["tx_long"]["zero"],
        "driver_short_one_ma": results["tx_short"]["one"], "driver_short_zero_ma": results["tx_short"]["zero"],
        "tx_shift_long_ps": results["tx_long"]["shift"], "tx_shift_short_ps": results["tx_long"]["shift"],
        "frontend_mv_per_mv": delayed(front["frontend"], pulse["clocked"]),
        "clock_frontend_mv_per_mv": results["clock_front"],
        "preamp_gain": front["preamp_gain"], "preamp_bw_ghz": front["preamp_bw_ghz"],
        "preamp_sat_mv": pulse["sat"] * 1e3,
        "noise_mv": front["noise_mv"], "clock_noise_mv": front["clock_noise_mv"],
        "cal_residue_mv": 0.0, "ac_tau_ps": front["ac_tau_ps"],
        "trim_mv": trim * 1e3,
        "aperture_even_ps": results["aperture"]["even"] * 1e12, "aperture_odd_ps": results["aperture"]["odd"] * 1e12,
        **{f"limiter_code_{stack}": float(benchkit.HYSTERESIS_CODES[stack]) for stack in LIMITER_STACKS},
        **{f"limiter_hyst_{stack}_mv": results["limiter"][stack]["hyst"] * 1e3 for stack in LIMITER_STACKS},
        **{f"limiter_offset_{stack}_mv": results["limiter"][stack]["offset"] * 1e3 for stack in LIMITER_STACKS},
        **{f"limiter_tau_{stack}_ps": results["limiter_pulses"][stack]["tau"] * 1e12 for stack in LIMITER_STACKS},
        "limiter_delay_ps": 0.0,
        "clock_path_ps": np.zeros(2),
        "clock_arrival_ps": arrival * 1e12,
        "delay_ps": even_table * 1e12, "delay_odd_ps": odd_table * 1e12, "skew_ps": sweep["skew"] * 1e12,
        "duty_error_ps": duty * 1e12,
        "ring_mhz": corner["ring"] / 1e6,
        "drift_codes": np.array(drift.CODES, dtype=float),
        "drift_path_hi_ps": np.array(results["path_hi"]["paths"]) * 1e12,
        "drift_path_lo_ps": np.array(results["path_lo"]["paths"]) * 1e12,
        "drift_ring_hi_mhz": results["path_hi"]["ring"] / 1e6,
        "drift_ring_lo_mhz": results["path_lo"]["ring"] / 1e6,
        "track_k": k_measured,
    }

    # cal residue: the training frame's EMF through the front end with cal on
    victim, _ = offset.frame_bits()
    stream = stream_current(params, "long", victim, victim.size * 100 + DRIVER_PS)
    residue = convolved(front["frontend_cal"], emf_samples(stream, mutual_long))[FRAME_SETTLE_BITS * 100:]
    params["cal_residue_mv"] = float(np.max(np.abs(residue)))
    crossings = model_clock_crossings(params, (tx["one_centre"], tx["zero_centre"]))
    limiter_delay, clock_path = clock_paths(timing, arrival, crossings)
    params["limiter_delay_ps"] = limiter_delay * 1e12
    params["clock_path_ps"] = clock_path * 1e12
    check_params(params)

    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    per_deck = {pathlib.Path(deck).stem: seconds for deck, seconds in spice.CPU_SECONDS.items()}
    per_deck["trim session"] = total - sum(per_deck.values())
    pulse_note = (f"frontend from a {FFT_POINTS}-point transform of the AC response to the EMF, moved"
                  f" {pulse['clocked'] * 1e12:+.2f} ps to where the lobe reaches clocked slicers; one long-stack"
                  " pulse's EMF gives a trailing lobe of"
                  f" {pulse['model_peak'] * 1e3:.2f} mV at {pulse['model_time'] * 1e12:.0f} ps by convolution and"
                  f" {pulse['circuit_peak'] * 1e3:.2f} mV at {pulse['circuit_time'] * 1e12:.0f} ps in a transient,"
                  f" a leading lobe of {pulse['lead_model'] * 1e3:.2f} mV at {pulse['lead_model_time'] * 1e12:.0f} ps"
                  f" and {pulse['lead_circuit'] * 1e3:.2f} mV at {pulse['lead_circuit_time'] * 1e12:.0f} ps")
    notes = [
        f"wire scale {wire_scale:g}; driver tables from the 4:1 serialiser, strobe and driver on ideal phases,"
        " zero outside one UI about each pulse's centre",
        "coil_c_ff is the capacitance across the coil, C_p with C_a and C_b in series; k from the coil script",
        pulse_note,
        f"preamp_sat_mv from a pulse {SAT_SCALE:g} times as large: {pulse['large_peak'] * 1e3:.1f} mV against"
        f" {pulse['large_linear'] * 1e3:.1f} mV linear",
        f"trim_mv measured at codes {', '.join(str(code) for code in sorted(int(c) for c in results['trim'] if c != '-0'))}"
        f" and -0 (code 0 is +0), linear between them in each half; the curvature leaves up to"
        f" {trim_worst * 1e3:.2f} mV between measured codes",
        "tx_shift_long_ps: each phase's pulse centre after its slot start less the ph0 one's (ones on ph0 to ph3)"
        " and the ph1 zero's (zeros on ph0 to ph3), from the long stack's TX run; tx_shift_short_ps takes the same",
        "delay_ps is the even clock's rise after the line's input falls and delay_odd_ps the odd clock's rise after"
        f" it rises, at skew 0, from a sweep of codes {', '.join(map(str, DELAY_CODES))}, each code on the cubic"
        " through the nearest four of its parity; the even clock's four divider states differ by"
        f" {', '.join(f'{value * 1e12:+.2f}' for value in sweep['phases'])} ps and the table is their mean; both"
        f" tables moved by {(lane_even - sweep['even'][CLOCK_LINE_CODE]) * 1e12:+.2f} and"
        f" {(lane_odd - sweep['odd'][CLOCK_LINE_CODE]) * 1e12:+.2f} ps onto the lane's own line at code"
        f" {CLOCK_LINE_CODE} on the clock lane's far tap; skew_ps at delay code {delay.SKEW_CODE}, measured at skew"
        f" codes {', '.join(map(str, sorted(SKEW_CODES + [0])))} and taken through the nearest four",
        f"cal_residue_mv from the cal-on AC response to the training frame's EMF; ac_tau_ps from the coupling's"
        " low -3 dB corner",
        "the limiter switches up and down at " + " and ".join(
            f"{results['limiter'][stack]['thresholds'][+1] * 1e3:.2f} and {results['limiter'][stack]['thresholds'][-1] * 1e3:.2f}"
            f" mV on the {stack}-stack code {benchkit.HYSTERESIS_CODES[stack]}" for stack in LIMITER_STACKS)
        + " (offset +- hyst), 100 ps after a fresh edge, from ramps of two slopes extrapolated to zero slope",
        f"clock_arrival_ps from the clock lane end to end on the long stack; the far end's edges after slot starts",
        "limiter_delay_ps from the same run with the lane's loads on the wire, from the threshold crossings of the"
        f" limiter input through the limiter's two poles, the mean of {timing[+1][0] * 1e12:.2f} ps up and"
        f" {timing[-1][0] * 1e12:.2f} ps down; clock_path_ps (rising, falling) is what is left of each direction's"
        " arrival after the model limiter's own decision on the composed clock input, against"
        f" {(timing[+1][1] + timing[+1][0] - limiter_delay) * 1e12:.2f} and"
        f" {(timing[-1][1] + timing[-1][0] - limiter_delay) * 1e12:.2f} ps from the transistor limiter's edges",
        f"limiter_tau_*_ps, each of two equal poles, from the smallest {PULSE_BASE * 1e12:.0f} ps triangle that"
        " switches the limiter, " + " and ".join(
            f"{results['limiter_pulses'][stack]['heights'][+1] * 1e3:.1f} mV up and"
            f" {results['limiter_pulses'][stack]['heights'][-1] * 1e3:.1f} mV down on the {stack}-stack code"
            for stack in LIMITER_STACKS) + " at its source",
        "ngspice CPU " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in per_deck.items())
        + f"; total {total:.1f} s",
    ]
    check = {
        "pulse": pulse,
        "odd_offset_ps": (odd_table[delay.SKEW_CODE] - even_table[delay.SKEW_CODE]) * 1e12,
        "ck_rise_ps": sweep["shape"][4]["v(ck)"] * 1e12,
        "ckb_rise_ps": sweep["shape"][4]["v(ckb)"] * 1e12,
        "one_centre_ps": results["tx_long"]["one_centre"] * 1e12,
        "cpu": per_deck, "cpu_total": total,
    }
    if abs(pulse["model_peak"] / pulse["circuit_peak"] - 1) > CHECK_PEAK or \
            abs(pulse["model_time"] - pulse["circuit_time"]) > CHECK_TIME:
        raise benchkit.BenchError("the impulse response misses the transient of one pulse: " + pulse_note)
    return params, notes, check


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/characterise/CORNER)")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    ctx = benchkit.Context(NAME, args.corner, args.workdir, cells=CELLS)
    params, notes, check = characterise(ctx, args.wire_scale)
    path = ctx.workdir / "model_params.txt"
    write_params(path, params, ctx.corner, notes)
    for note in notes:
        print(f"# {note}")
    for name, seconds in check["cpu"].items():
        print(f"cpu_{name.replace(' ', '_')}_s = {seconds:.1f}")
    print(f"cpu_total_s = {check['cpu_total']:.1f}")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard(NAME, main))
