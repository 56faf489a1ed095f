"""Slicer aperture: how long after its clock crosses mid-supply a slicer takes its sample."""
import numpy as np

import benchkit
import lanemeas

PERIOD = 200e-12
UI = PERIOD / 2
DELAY_CODE = 64
SLICERS = ("even", "odd")
CLOCK_NODE = {"even": "v(ck)", "odd": "v(ckb)"}
OUTPUT_NODE = {"even": "v(qe)", "odd": "v(qo)"}

# clock-path run
SOURCE_EDGE = 15e-12
SOURCE_FIRST = 100e-12
CLOCK_STOP = 850e-12
INPUT_VOLTS = 0.04

# scans
STEP_VOLTS = 0.08
STEP_EDGE = 4e-12
SCAN_FIRST = 300e-12
WARMUP_PERIODS = 2
DECIDE_AFTER = 150e-12
COARSE_OFFSETS = np.arange(-12, 25, 4) * 1e-12
FINE_STEP = 0.5e-12
FINE_HALF_SPAN = 2.5e-12
SPLICE_VOLTS_FRACTION = 0.02
PWL_TOLERANCE_VOLTS = 5e-3


def header(ctx, title):
    return [
        title,
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        "Vdd vdd_rx 0 {vdd}",
    ]


def front_end(points_p, points_n):
    text = lambda points: " ".join(f"{t:.5e} {v:.4g}" for t, v in points)  # noqa: E731
    return [
        f"Vp src_p 0 PWL({text(points_p)})",
        f"Vn src_n 0 PWL({text(points_n)})",
        "Rp src_p in_p 200",
        "Rn src_n in_n 200",
        "Xcouple in_p in_n 0 sl_p sl_n vdd_rx 0 ac_couple",
    ]


# clock path
def clock_deck(ctx):
    """The lane's sampling clock: delay input stage and delay line at code 64, loaded as in rx_lane."""
    enables = [f"enb{k}" for k in range(1, 128)]
    skew = [f"skew{k}" for k in range(4)]
    toggle_p, toggle_n = [(0.0, INPUT_VOLTS / 2)], [(0.0, -INPUT_VOLTS / 2)]
    level = 1
    for index in range(1, int(CLOCK_STOP / (2 * PERIOD)) + 2):
        when = index * 2 * PERIOD - PERIOD / 4
        for points, sign in ((toggle_p, 1), (toggle_n, -1)):
            points.append((when - STEP_EDGE / 2, sign * level * INPUT_VOLTS / 2))
            points.append((when + STEP_EDGE / 2, -sign * level * INPUT_VOLTS / 2))
        level = -level
    lines = header(ctx, "* Slicer clock: delay line at code 64 with the lane's loads") + front_end(toggle_p, toggle_n)
    lines += [
        f"Vck ck_src 0 PULSE(0 {{vdd}} {SOURCE_FIRST - SOURCE_EDGE / 2:.4e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e}"
        f" {PERIOD / 2 - SOURCE_EDGE:.4e} {PERIOD:.4e})",
        "Rck ck_src tap 100",
        "Xinput tap ck_in vdd_rx 0 delay_input",
        "* The supply net must not be named vdd: ngspice braces a token that names a parameter once an"
        "\n* instance line passes its hundredth token, which would leave the line unpowered.",
        "Xdelay ck_in " + " ".join(enables + skew) + " ck ckb vdd_rx 0 delay_line",
        benchkit.static_levels("enb", enables, benchkit.thermometer_b(DELAY_CODE), "vdd_rx"),
        benchkit.static_levels("skew", skew, benchkit.skew_bits(0), "vdd_rx"),
        "Xdivider ck ckb ck2 ck2b ck4 ck4b vdd_rx 0 rx_divider",
        "Xeven sl_p sl_n ck 0 0 0 0 0 0 qe qeb vdd_rx 0 slicer",
        "Xodd sl_p sl_n ckb 0 0 0 0 0 0 qo qob vdd_rx 0 slicer",
        "Xdemux_even qe ck ckb ck2 ck4 de0 de1 de2 de3 vdd_rx 0 demux1to4",
        "Xdemux_odd qo ckb ck ck2 ck4 do0 do1 do2 do3 vdd_rx 0 demux1to4",
        "* KLU lost the operating point of this deck at ss, so the default solver is kept.",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        f".tran {benchkit.STEP} {CLOCK_STOP:.4e}",
        ".control",
        "run",
        "write clock.raw v(ck) v(ckb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simplify(t, v, tolerance):
    """Few PWL corners that stay within tolerance of the samples, because every corner is a time step."""
    keep = [0]
    anchor = 0
    index = 2
    while index < t.size:
        span = slice(anchor + 1, index)
        line = v[anchor] + (v[index] - v[anchor]) * (t[span] - t[anchor]) / (t[index] - t[anchor])
        if np.any(np.abs(line - v[span]) > tolerance):
            keep.append(index - 1)
            anchor = index - 1
        index += 1
    keep.append(t.size - 1)
    return t[keep], v[keep]


def clock_period(wave, vdd, stop=CLOCK_STOP):
    """One period of ck and ckb, from a quarter period before ck's first rising edge.

    Returns times from 0, both waveforms, ckb's rising edge after ck's and both rise times (20 to 80 %).
    """
    for name in ("time", "v(ck)", "v(ckb)"):
        if name not in wave:
            raise benchkit.BenchError(f"the clock run has no vector {name}")
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the clock run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    rising = lanemeas.crossings(t, wave["v(ck)"], vdd / 2, +1)
    if rising.size == 0:
        raise benchkit.BenchError("the delay line gave no rising edge on ck")
    begin = rising[0] - PERIOD / 4
    end = begin + PERIOD
    if end > t[-1]:
        raise benchkit.BenchError("the clock run ends inside the recorded period")
    inside = (t > begin) & (t < end)
    times = np.concatenate([[begin], t[inside], [end]])
    shapes = {}
    for name in ("v(ck)", "v(ckb)"):
        values = np.interp(times, t, wave[name])
        if abs(values[-1] - values[0]) > SPLICE_VOLTS_FRACTION * vdd:
            raise benchkit.BenchError(f"{name} has not settled: it ends a period {abs(values[-1] - values[0]) * 1e3:.1f} mV"
                                      " from where it began")
        for direction in (+1, -1):
            if lanemeas.crossings(times, values, vdd / 2, direction).size != 1:
                raise benchkit.BenchError(f"{name} does not cross mid-supply once each way in one period")
        shapes[name] = values
    ckb_rise = lanemeas.crossings(times, shapes["v(ckb)"], vdd / 2, +1)[0] - PERIOD / 4 - begin
    rises = {}
    for name in ("v(ck)", "v(ckb)"):
        rises[name] = float(lanemeas.transition_times(times, shapes[name], 0.2 * vdd, 0.8 * vdd, begin, end).max())
    return times - begin, shapes["v(ck)"], shapes["v(ckb)"], float(ckb_rise), rises


def replay(times, values, periods):
    """PWL text repeating one recorded period."""
    corners_t, corners_v = simplify(times, values, PWL_TOLERANCE_VOLTS)
    points = [(0.0, corners_v[0])]
    for index in range(periods):
        base = SCAN_FIRST - PERIOD / 4 + index * PERIOD
        start = 1 if index else 0
        points += [(base + tt, vv) for tt, vv in zip(corners_t[start:], corners_v[start:])]
    return " ".join(f"{t:.6e} {v:.5g}" for t, v in points)


# scans
def edge_time(slicer, period_index, ckb_rise):
    return SCAN_FIRST + period_index * PERIOD + (ckb_rise if slicer == "odd" else 0.0)


def schedule(offsets, ckb_rise):
    """Steps for every slicer, offset and direction, one a UI in time order.

    offsets maps each slicer to its offsets. The level alternates with every step, and a UI whose
    slicer wants no step in the next direction stays idle, so both directions reach both slicers.
    Returns the steps as (edge, slicer, offset, new level) and the end of the last cycle.
    """
    wanted = [(slicer, direction, offset) for slicer in SLICERS for direction in (+1, -1) for offset in offsets[slicer]]
    steps = []
    level = -1
    slot = 2 * WARMUP_PERIODS
    idle = 0
    while wanted:
        slicer = SLICERS[slot % 2]
        direction = -level
        match = next((item for item in wanted if item[0] == slicer and item[1] == direction), None)
        if match is None:
            idle += 1
            if idle > 4:
                raise benchkit.BenchError("the step schedule stalls")
        else:
            wanted.remove(match)
            steps.append((edge_time(slicer, slot // 2, ckb_rise), slicer, match[2], direction))
            level = direction
        slot += 1
    stop = edge_time("odd", slot // 2 + 1, ckb_rise) + PERIOD
    return steps, stop


def scan_deck(ctx, shape, steps, stop, shift, name):
    """Steps at each offset minus the input path's delay, with both slicer clocks replayed."""
    times, ck, ckb, _, _ = shape
    # The coupling caps hold the level of the operating point, so the input starts at zero and
    # takes half a step during the warm-up. The steps then swing evenly about zero.
    first = SCAN_FIRST + PERIOD / 4
    points_p = [(0.0, 0.0), (first - STEP_EDGE / 2, 0.0), (first + STEP_EDGE / 2, -STEP_VOLTS / 2)]
    points_n = [(0.0, 0.0), (first - STEP_EDGE / 2, 0.0), (first + STEP_EDGE / 2, STEP_VOLTS / 2)]
    level = -1
    for edge, _, offset, new in steps:
        when = edge + offset - shift
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append((when - STEP_EDGE / 2, sign * level * STEP_VOLTS / 2))
            points.append((when + STEP_EDGE / 2, sign * new * STEP_VOLTS / 2))
        level = new
    periods = int(np.ceil((stop - SCAN_FIRST) / PERIOD)) + 2
    lines = header(ctx, "* Slicer aperture: steps through ac_couple at set offsets from the lane's slicer clocks")
    lines += front_end(points_p, points_n)
    lines += [
        "* ck and ckb as the delay line gives them",
        f"Vck ck 0 PWL({replay(times, ck, periods)})",
        f"Vckb ckb 0 PWL({replay(times, ckb, periods)})",
        "* The decision is taken in the StrongARM behind its output inverters, so no demux loads q here.",
        "Xeven sl_p sl_n ck 0 0 0 0 0 0 qe qeb vdd_rx 0 slicer",
        "Xodd sl_p sl_n ckb 0 0 0 0 0 0 qo qob vdd_rx 0 slicer",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        f".tran {benchkit.STEP} {stop:.4e}",
        ".control",
        "run",
        f"write {name}.raw v(sl_p) v(sl_n) v(ck) v(ckb) v(qe) v(qo)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _trace(wave, name, size):
    if name not in wave:
        raise lanemeas.MeasurementError(f"the aperture run has no vector {name}")
    values = np.asarray(wave[name], dtype=float)
    if values.shape != (size,) or not np.all(np.isfinite(values)):
        raise lanemeas.MeasurementError(f"vector {name} is garbled")
    return values


def decisions(wave, vdd, steps):
    """Per step: its slicer, the measured offset of the input's zero crossing from that slicer's
    clock edge, and whether the slicer took the new level (the step came before the sample)."""
    if not steps:
        raise lanemeas.MeasurementError("no steps to decide")
    if "time" not in wave:
        raise lanemeas.MeasurementError("the aperture run has no time vector")
    t = np.asarray(wave["time"], dtype=float)
    names = ["v(sl_p)", "v(sl_n)"] + [CLOCK_NODE[s] for s in SLICERS] + [OUTPUT_NODE[s] for s in SLICERS]
    traces = {name: _trace(wave, name, t.size) for name in names}
    if steps[-1][0] + DECIDE_AFTER > t[-1]:
        raise lanemeas.MeasurementError(f"the aperture run stopped at {t[-1]:.3e} s, before the last decision")
    diff = traces["v(sl_p)"] - traces["v(sl_n)"]
    clocks = {s: lanemeas.crossings(t, traces[CLOCK_NODE[s]], vdd / 2, +1) for s in SLICERS}
    crossings = {d: lanemeas.crossings(t, diff, 0.0, d) for d in (+1, -1)}
    slicers, offsets, before = [], [], []
    for edge, slicer, _, new in steps:
        near = clocks[slicer][np.abs(clocks[slicer] - edge) < PERIOD / 4]
        if near.size != 1:
            raise lanemeas.MeasurementError(f"no single {slicer} clock edge near {edge:.4e} s")
        found = crossings[new][np.abs(crossings[new] - near[0]) < UI / 2]
        if found.size != 1:
            raise lanemeas.MeasurementError(f"no single input step near {edge:.4e} s")
        decided = int(np.interp(near[0] + DECIDE_AFTER, t, traces[OUTPUT_NODE[slicer]]) > vdd / 2)
        slicers.append(slicer)
        offsets.append(found[0] - near[0])
        before.append(int(decided == (1 if new > 0 else 0)))
    return np.array(slicers), np.array(offsets), np.array(before)


def flip_offset(offsets, before):
    """The offset where 'the step came before the sample' turns from true to false."""
    offsets = np.asarray(offsets, dtype=float)
    before = np.asarray(before)
    if offsets.size < 4 or offsets.shape != before.shape:
        raise lanemeas.MeasurementError("the aperture scan needs matching offsets and decisions")
    if not np.all(np.isfinite(offsets)):
        raise lanemeas.MeasurementError("an aperture offset is not finite")
    if not np.all((before == 0) | (before == 1)):
        raise lanemeas.MeasurementError("an aperture decision is not a bit")
    order = np.argsort(offsets, kind="stable")
    offsets, before = offsets[order], before[order].astype(int)
    count = int(before.sum())
    if count == 0 or count == before.size:
        raise lanemeas.MeasurementError("the aperture scan does not span the sampling instant")
    misplaced = int(before[count:].sum()) + int(count - before[:count].sum())
    if misplaced > 2:
        raise lanemeas.MeasurementError(f"{misplaced} aperture decisions lie on the wrong side")
    return float(0.5 * (offsets[count - 1] + offsets[count]))


def scan(ctx, shape, offsets, shift, name):
    steps, stop = schedule(offsets, shape[3])
    folder = ctx.workdir / "aperture"
    wave = ctx.run_deck(name, scan_deck(ctx, shape, steps, stop, shift, name), folder)
    slicers, measured, before = decisions(wave, ctx.vdd, steps)
    placed = np.array([step[2] for step in steps])
    flips = {s: flip_offset(measured[slicers == s], before[slicers == s]) for s in SLICERS}
    return flips, float(np.median(measured - placed)), (slicers, measured, before)


def measure(ctx):
    """Sampling instant of each slicer after its clock's mid-supply crossing, in seconds, and the clocks' rise times.

    The slicers must see the edges that the lane's delay line gives them, so a short run of the
    clock path at code 64 records one period of ck and ckb, and the scans replay it from ideal
    sources into the two slicers alone. Each slicer gets input steps through ac_couple at set
    offsets from its own clock edge. A step that lands before the sampling instant decides the
    new level, and the instant is where that flips: first on a 4 ps grid, then on a 0.5 ps grid
    around each slicer's coarse flip.
    """
    folder = ctx.workdir / "aperture"
    shape = clock_period(ctx.run_deck("clock", clock_deck(ctx), folder), ctx.vdd)

    # coarse, then 0.5 ps around each slicer's flip
    coarse, shift, _ = scan(ctx, shape, {s: COARSE_OFFSETS for s in SLICERS}, 0.0, "coarse")
    fine_grid = np.arange(-FINE_HALF_SPAN, FINE_HALF_SPAN + FINE_STEP / 2, FINE_STEP)
    fine_offsets = {s: np.round((coarse[s] + fine_grid) / FINE_STEP) * FINE_STEP for s in SLICERS}
    fine, _, record = scan(ctx, shape, fine_offsets, shift, "fine")
    return {
        "even": fine["even"],
        "odd": fine["odd"],
        "ck_rise": shape[4]["v(ck)"],
        "ckb_rise": shape[4]["v(ckb)"],
        "scan": record,
    }
