#!/usr/bin/env python3
"""Drift of the clock-only path with supply and temperature, untracked and tracked by the replica ring."""
import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import corner  # noqa: E402
import lanemeas  # noqa: E402
import tracking  # noqa: E402

ROOT = benchkit.ROOT
CELLS = ["limiter", "clock_buffer", "clock_wire", "delay_input", "delay_line", "slicer", "rx_divider",
         "replica_ring"]
CODES = (0, 64, 127)

# supply and temperature points, tt devices
POINTS = {
    "735mV": (0.735, 25),
    "665mV": (0.665, 25),
    "25C": (0.70, 25),
    "125C": (0.70, 125),
}
NOMINAL = "25C"

# trained point, far point
CASES = {
    "supply down": ("735mV", "665mV"),
    "supply up": ("665mV", "735mV"),
    "heating": ("25C", "125C"),
    "cooling": ("125C", "25C"),
}
PAIRS = {"supply": ("supply down", "supply up"), "temperature": ("heating", "cooling")}

# forwarded-clock lobes at the preamp output
# The operating point is steered to the limiter state that the first lobe flips, and the
# second lobe, of the sign that makes ck_out rise, is timed. Its limiter delay then includes
# the hysteresis left by the edge before, as in mission mode, which a lone lobe from the
# operating point misses by 14 ps.
# The preamp's output resistance in the lobe band is about 1.9 kOhm differential at tt.
LOBE_START = 5e-12
LOBE_SPACING = 100e-12
LOBE_RISE = 12e-12
LOBE_TOP = 8e-12
LOBE_MV = 100.0
SOURCE_OHMS = 950
TIMED_SIGN = -1
TIMED_START = LOBE_START + LOBE_SPACING
PATH_STOP = TIMED_START + 470e-12

# register outputs through their source resistance
LEVEL_OHMS = 1000

# Every move and the tracked residuals from a 2.5 ps step lie within 0.05 ps of the 2 ps house
# step, for a sixth fewer time points. The paths themselves come out 0.3 ps longer.
STEP = "2.5p"

# replica ring
# Each point's deck runs the ring beside the lanes and times it at the node that closes the
# loop, where the first and third edges after the enable are a whole steady period apart.
# ring_out is a quarter of that. Its own period is longer than the deck, so only the first
# toggle's output is required to move here.
RING_ENABLE = 5e-12
RING_TAP = "xring.s11"
RING_HALF = "xring.half_ck"
RING_DIVIDE = 4
RING_LOAD = "1f"

DUMMY_TAPS = ["1", "1", "2", "2", "3", "3", "4"]


# measurements

def lobe_edge(t, diff, begin, end, sign):
    """Time where sign*diff first reaches half its peak within [begin, end)."""
    t, diff = lanemeas._check_trace(t, diff)
    window = (t >= begin) & (t < end)
    if np.count_nonzero(window) < 3:
        raise lanemeas.MeasurementError("too few samples in the lobe window")
    index = np.nonzero(window)[0]
    signed = sign * diff[index]
    peak = int(np.argmax(signed))
    if signed[peak] < 0.25 * np.max(np.abs(diff)):
        raise lanemeas.MeasurementError(f"no lobe of sign {sign:+d} between {begin:.3e} and {end:.3e} s")
    half = 0.5 * signed[peak]
    before = np.nonzero(signed[:peak + 1] < half)[0]
    if before.size == 0:
        raise lanemeas.MeasurementError("the lobe window starts above half the peak")
    first = before[-1]
    t0, t1 = t[index[first]], t[index[first + 1]]
    v0, v1 = signed[first], signed[first + 1]
    return t0 + (half - v0) * (t1 - t0) / (v1 - v0)


def output_edge(t, out, vdd, after):
    """Time of the output's last crossing of vdd/2, which must rise after the input edge and follow a fall."""
    rising = lanemeas.crossings(t, out, vdd / 2, +1)
    falling = lanemeas.crossings(t, out, vdd / 2, -1)
    if rising.size != 1 or falling.size != 1:
        raise lanemeas.MeasurementError(f"the output rises {rising.size} and falls {falling.size} times, once each expected")
    if not falling[0] < rising[0]:
        raise lanemeas.MeasurementError("the output rises before it falls")
    if rising[0] <= after:
        raise lanemeas.MeasurementError("the output edge comes before its input")
    return rising[0]


def path_delay(t, diff, out, vdd, lobe_start=TIMED_START, sign=TIMED_SIGN, window=LOBE_SPACING):
    """Delay from the timed lobe's half-height point at the limiter input to the rising slicer clock."""
    start = lobe_edge(t, diff, lobe_start, lobe_start + window, sign)
    return output_edge(t, out, vdd, start) - start


def ring_frequency(t, out, vdd, after=0.0):
    """Frequency from the edges of a clock after a given time, each compared with the next but one."""
    rising, falling = lanemeas.edges(t, out, 0.2 * vdd, 0.8 * vdd)
    times = np.sort(np.concatenate([rising, falling]))
    times = times[times > after]
    periods = times[2:] - times[:-2]
    if periods.size == 0:
        raise lanemeas.MeasurementError(f"{times.size} edges after {after:.3e} s, three needed for a period")
    if periods.max() > 1.01 * periods.min():
        raise lanemeas.MeasurementError("the clock's periods differ by more than 1 %")
    return 1.0 / periods.mean()


def interpolate(paths, code):
    """Path at a code from the measured codes, by the parabola through the nearest three."""
    measured = sorted(paths)
    if len(measured) < 3:
        raise benchkit.BenchError("interpolation needs paths at three codes")
    if not measured[0] <= code <= measured[-1]:
        raise benchkit.BenchError(f"code {code} lies outside the measured {measured[0]} to {measured[-1]}")
    if code in paths:
        return paths[code]
    nearest = sorted(sorted(measured, key=lambda known: abs(known - code))[:3])
    total = 0.0
    for known in nearest:
        weight = 1.0
        for other in nearest:
            if other != known:
                weight *= (code - other) / (known - other)
        total += weight * paths[known]
    return total


def worst(values):
    """The entry of largest magnitude, as (key, value)."""
    if not values:
        raise benchkit.BenchError("no values to take the worst of")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise benchkit.BenchError(f"{key} has no value")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


# decks

def header_file(ctx, point):
    vdd, temp = POINTS[point]
    typical = dict(corner.load_corners()["tt"])
    typical.update(name=f"tt at {vdd} V and {temp} C", vdd=vdd, temp=temp)
    path = ctx.workdir / f"header_{point}.spice"
    path.write_text(corner.header_text(typical))
    return path


def deck_head(title, header, netlist):
    return [
        f"* {title}",
        f".include {header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {netlist}",
        "",
        "Vrx vdd_rx 0 {vdd}",
    ]


def lobe_source(side):
    """PWL points of one side (+1 for in_p, -1 for in_n): a differential lobe, then the timed one of the other sign."""
    points = [(0.0, 0.0)]
    for begin, sign in ((LOBE_START, -TIMED_SIGN), (TIMED_START, TIMED_SIGN)):
        height = side * sign * LOBE_MV / 2e3
        points += [(begin, 0.0), (begin + LOBE_RISE, height), (begin + LOBE_RISE + LOBE_TOP, height),
                   (begin + 2 * LOBE_RISE + LOBE_TOP, 0.0)]
    return " ".join(f"{time:.4e} {{vdd/2+{value:.4g}}}" for time, value in points)


def lane_lines(name, code):
    enables = [f"{name}_eb{k}" for k in range(1, 128)]
    skew = [f"{name}_k{k}" for k in range(4)]
    return [
        f"* lane at code {code}",
        f"X{name} r4 " + " ".join(enables + skew) + f" {name}_ck {name}_ckb vdd_rx 0 delay_line",
        benchkit.static_levels(name, enables, benchkit.thermometer_b(code), "vdd_rx", LEVEL_OHMS),
        benchkit.static_levels(name, skew, benchkit.skew_bits(0), "vdd_rx", LEVEL_OHMS),
        f"X{name}_even sl_p sl_n {name}_ck 0 0 0 0 0 0 {name}_qe {name}_qeb vdd_rx 0 slicer",
        f"X{name}_odd sl_p sl_n {name}_ckb 0 0 0 0 0 0 {name}_qo {name}_qob vdd_rx 0 slicer",
        f"X{name}_divider {name}_ck {name}_ckb {name}_ck2 {name}_ck2b {name}_ck4 {name}_ck4b vdd_rx 0 rx_divider",
    ]


def supply_header(text, vdd):
    """A corner header's text at another supply, the same devices and temperature."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.replace(" ", "").startswith(".paramvdd=")]
    if len(found) != 1:
        raise benchkit.BenchError(f"the header sets vdd {len(found)} times, once expected")
    lines[found[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def path_deck(name, header, netlist, codes, vdd, extra=(), stop=PATH_STOP):
    lines = deck_head(f"Gelic drift: clock-only path at codes {', '.join(map(str, codes))} and replica ring",
                      header, netlist)
    lines += [
        "",
        "* forwarded-clock lobes through the preamp's output resistance",
        f"Vlobe_p lobe_p 0 PWL({lobe_source(+1)})",
        f"Vlobe_n lobe_n 0 PWL({lobe_source(-1)})",
        f"Rlobe_p lobe_p pre_p {SOURCE_OHMS}",
        f"Rlobe_n lobe_n pre_n {SOURCE_OHMS}",
        "",
        "* limiter, buffer and the centre-fed wire with the word-clock divider on the complement",
        "Xlimiter pre_p pre_n h0 h1 ck ckb vdd_rx 0 limiter",
        benchkit.hysteresis_levels("hyst", ["h0", "h1"], "long", "vdd_rx"),
        f".ic v(ck)={vdd if TIMED_SIGN > 0 else 0} v(ckb)={0 if TIMED_SIGN > 0 else vdd}",
        "Xbuffer ck ckb centre centreb vdd_rx 0 clock_buffer",
        "Xleft centre l1 l2 l3 l4 0 clock_wire",
        "Xright centre r1 r2 r3 r4 0 clock_wire",
        "Xdivide4 centreb centre half_ck half_ckb quarter_ck quarter_ckb vdd_rx 0 rx_divider",
        "",
        "* delay-line input stages of the other lanes",
    ]
    for side in ("l", "r"):
        for index, tap in enumerate(DUMMY_TAPS):
            lines.append(f"Xload_{side}{index} {side}{tap} load_{side}{index} vdd_rx 0 delay_input")
            lines.append(f"Cload_{side}{index} load_{side}{index} 0 {{3f*cap_scale}}")
    lines += [
        "",
        "* slicer inputs held apart, as a settled data bit",
        "Vsl_p sl_p_src 0 {vdd/2+0.02}",
        "Vsl_n sl_n_src 0 {vdd/2-0.02}",
        "Rsl_p sl_p_src sl_p 1k",
        "Rsl_n sl_n_src sl_n 1k",
        "",
    ]
    lanes = [f"lane{index}" for index in range(len(codes))]
    for lane, code in zip(lanes, codes):
        lines += lane_lines(lane, code) + [""]
    saved = ["v(pre_p)", "v(pre_n)"] + [f"v({lane}_ck)" for lane in lanes] + [f"v({RING_TAP})", f"v({RING_HALF})"]
    saved += list(extra)
    lines += ring_lines() + [
        "",
        benchkit.OPTIONS,
        f".save {' '.join(saved)}",
        f".tran {STEP} {stop:.4e}",
        ".control",
        "run",
        f"write {name}.raw {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", lanes


def ring_lines():
    return [
        "* replica ring, enabled by its register",
        f"Ven en_src 0 PWL(0 0 {RING_ENABLE:.4e} 0 {RING_ENABLE + 15e-12:.4e} {{vdd}})",
        f"Ren en_src en {LEVEL_OHMS}",
        "Xring en ring_out vdd_rx 0 replica_ring",
        "* counter clock pin",
        f"Ccounter ring_out 0 {{{RING_LOAD}*cap_scale}}",
    ]


def finished(wave, stop):
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    return t


# runs

# At 125 C the limiter's latch lost its operating point under KLU, where the default solver
# found it, so a point's run tries both.
POINT_OPTIONS = (benchkit.OPTIONS, benchkit.OPTIONS.replace(" klu", ""))


def run_point(ctx, point):
    """Paths at the three codes and the ring's frequency at one supply and temperature."""
    vdd = POINTS[point][0]
    name = f"point_{point}"
    text, lanes = path_deck(name, header_file(ctx, point), ctx.netlist, CODES, vdd)
    wave = benchkit.run_with_fallbacks(ctx, name, text, POINT_OPTIONS)
    t = finished(wave, PATH_STOP)
    diff = wave["v(pre_p)"] - wave["v(pre_n)"]
    paths = {}
    try:
        for lane, code in zip(lanes, CODES):
            paths[code] = path_delay(t, diff, wave[f"v({lane}_ck)"], vdd)
        ring = ring_frequency(t, wave[f"v({RING_TAP})"], vdd, RING_ENABLE) / RING_DIVIDE
        rising, falling = lanemeas.edges(t, wave[f"v({RING_HALF})"], 0.2 * vdd, 0.8 * vdd)
        if rising.size + falling.size == 0:
            raise lanemeas.MeasurementError("the ring's divider does not toggle")
    except lanemeas.MeasurementError as error:
        raise benchkit.BenchError(f"{name}: {error}") from error
    return paths, ring


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(ctx):
    paths, rings = {}, {}
    for point in POINTS:
        paths[point], rings[point] = run_point(ctx, point)

    # K from the nominal point, rounded as the register holds it
    nominal = paths[NOMINAL]
    k_measured, step = tracking.estimate_k(CODES[0], nominal[CODES[0]], CODES[-1], nominal[CODES[-1]])
    k = round(k_measured)

    # moves of the sampling point, the tracked one at the code the rule picks
    untracked, tracked, clipped = {}, {}, []
    for case, (trained, far) in CASES.items():
        for code in CODES:
            key = f"{case}, code {code}"
            untracked[key] = (paths[far][code] - paths[trained][code]) * 1e12
            move = tracking.track(code, rings[trained], rings[far], k)
            if move.clipped:
                clipped.append(key)
                print(f"# {key}: untracked {untracked[key]:+.2f} ps, rule asks for {move.target:.1f},"
                      f" clipped at {move.code}")
                continue
            tracked[key] = (interpolate(paths[far], move.code) - paths[trained][code]) * 1e12
            print(f"# {key}: untracked {untracked[key]:+.2f} ps, code {code} -> {move.code}"
                  f" (target {move.target:.2f}), tracked {tracked[key]:+.2f} ps")
    for pair, cases in PAIRS.items():
        for code in CODES:
            if all(f"{case}, code {code}" in clipped for case in cases):
                raise benchkit.BenchError(f"tracking clips both ways at code {code} for the {pair} move")

    worst_untracked = worst(untracked)
    worst_tracked = worst(tracked)
    for point in POINTS:
        vdd, temp = POINTS[point]
        print(f"# {vdd} V {temp} C: ring_out {rings[point] / 1e6:.2f} MHz, path "
              + ", ".join(f"{code}: {paths[point][code] * 1e12:.2f} ps" for code in CODES))
    print(f"# worst untracked at {worst_untracked[0]}, worst tracked at {worst_tracked[0]}")
    print(f"# K measured {k_measured:.2f} steps of {step * 1e12:.3f} ps, register {k}; {len(clipped)} moves clipped")
    print(f"# CPU time of the simulations {cpu_seconds():.1f} s")
    return {
        "drift_untracked_ps": abs(worst_untracked[1]),
        "drift_tracked_ps": abs(worst_tracked[1]),
        "path_0_ps": nominal[0] * 1e12,
        "path_64_ps": nominal[64] * 1e12,
        "path_127_ps": nominal[127] * 1e12,
        "k_steps": k,
        "ring_mhz": rings[NOMINAL] / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    ctx = benchkit.Context("drift", None, args.workdir, cells=CELLS)
    ctx.blocks(CELLS)
    benchkit.report("tt devices, transistors, own supply and temperature points", measure(ctx))
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("drift", main))
