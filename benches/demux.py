#!/usr/bin/env python3
"""Demux retiming window with real slicers from 2 to 300 mV on the delay line's clocks."""
import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import lanemeas  # noqa: E402

UI = lanemeas.UI
PERIOD = 2 * UI
WORD = 8 * UI
EDGE = 15e-12
SOURCE_OHMS = 100
CELLS = ["ac_couple", "slicer", "delay_input", "delay_line", "rx_divider", "demux1to4"]

DELAY_CODE = 64
DELAY_PORTS = ["ck_in"] + [f"e{k}" for k in range(1, 128)] + ["k0", "k1", "k2", "k3", "ck_out", "ck_outb", "vdd", "vss"]
SKEW_ENDS = (-8, 7)
FIRST_CLOCK = 100e-12
PHASE_RUN = 1.0e-9
PHASE_FROM = 0.5e-9
SETTLE = 0.6e-9
TAIL = 0.4e-9
RAMP = 100e-12

# Slicer inputs, one value a sample. Every value has the other sign from the one before it, so
# each decision moves q and times a clock-to-q, and each amplitude meets both directions.
PREAMBLE = [0.3, -0.3]
EVEN_LEVELS = [0.002, -0.3, 0.3, -0.002, 0.02, -0.02, 0.002, -0.002]
ODD_LEVELS = [-v for v in EVEN_LEVELS]
SMALL = 0.002
LARGE = 0.3

# Register stages of one demux: the flop, its data net and the pair of the demux's own delayed
# clocks whose difference rises at the capture.
RETIME = ("ckbd", "ckd")
SHIFT = ("ckd", "ckbd")
STAGES = [("r0", "d", RETIME), ("h1", "r0", SHIFT), ("r1", "h1", RETIME), ("h2", "r1", SHIFT),
          ("r2", "h2", RETIME), ("h3", "r2", SHIFT), ("r3", "h3", RETIME)]
TAPS = ["r0", "r1", "r2", "r3"]


def capture_window(changes, edges):
    """Smallest setup (change to the next edge) and hold (last edge to the change) over all data changes."""
    changes = np.asarray(changes, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if changes.size == 0:
        raise lanemeas.MeasurementError("no data change to time")
    if edges.size < 2:
        raise lanemeas.MeasurementError("fewer than two capturing edges")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise lanemeas.MeasurementError("a change or an edge time is not finite")
    setups, holds = [], []
    for change in changes:
        after = edges[edges > change]
        before = edges[edges <= change]
        if after.size:
            setups.append(after[0] - change)
        if before.size:
            holds.append(change - before[-1])
    if not setups or not holds:
        raise lanemeas.MeasurementError("the data changes do not lie between capturing edges")
    return float(min(setups)), float(min(holds))


def clock_to_q(clock_edges, q_changes, period=PERIOD):
    """Delay from each clock edge to the first q change within one period after it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    q_changes = np.sort(np.asarray(q_changes, dtype=float))
    if clock_edges.size == 0:
        raise lanemeas.MeasurementError("no clock edge to time")
    delays = []
    for edge in clock_edges:
        later = q_changes[(q_changes > edge) & (q_changes < edge + period)]
        if later.size == 0:
            raise lanemeas.MeasurementError(f"q did not change within a period of the edge at {edge:.4e} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def data_changes(t, v, level):
    """Every crossing of level, either way, in time order."""
    both = np.concatenate([lanemeas.crossings(t, v, level, +1), lanemeas.crossings(t, v, level, -1)])
    return np.sort(both)


def capture_edges(t, opening, closing):
    """Captures of a flop whose slave opens on one clock and whose master closes on the other:
    the instants where opening - closing rises through zero."""
    return lanemeas.crossings(t, np.asarray(opening, dtype=float) - np.asarray(closing, dtype=float), 0.0, +1)


def stream_errors(expected, received):
    """Errors of a received bit stream at its best alignment inside a longer expected stream."""
    expected = np.asarray(expected)
    received = np.asarray(received)
    if received.size == 0 or expected.size < received.size:
        raise lanemeas.MeasurementError("the received stream is empty or longer than the expected one")
    for name, bits in (("expected", expected), ("received", received)):
        if not np.all((bits == 0) | (bits == 1)):
            raise lanemeas.MeasurementError(f"the {name} stream holds a value that is not a bit")
    errors = [int(np.count_nonzero(expected[lag:lag + received.size] != received))
              for lag in range(expected.size - received.size + 1)]
    return min(errors)


def input_points(rise, levels_even, levels_odd):
    """Differential input as PWL points: each value is centred on its own slicer's clock edge."""
    values = []
    for even, odd in zip(levels_even, levels_odd):
        values += [even, odd]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = rise + (index - 0.5) * UI
        points.append((change - EDGE / 2, values[index - 1]))
        points.append((change + EDGE / 2, values[index]))
    return points


def clock_path(skew, stand_in):
    if stand_in:
        return stand_in_clock(skew)
    lines = [
        "* 5 GHz bench clock through 100 ohm into the delay line's input stage",
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_CLOCK - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{UI - EDGE:.4e} {PERIOD:.4e})",
        f"Rclk clk_src clk {SOURCE_OHMS}",
        "Xinput clk dl_in vdd 0 delay_input",
    ]
    enables = [f"e{k}" for k in range(1, 128)]
    trims = [f"k{k}" for k in range(4)]
    lines.append("Xdelay dl_in " + " ".join(enables + trims) + " ck ckb vdd 0 delay_line")
    lines.append("* register outputs as static levels")
    lines.append(benchkit.static_levels("en", enables, benchkit.thermometer(DELAY_CODE), "vdd"))
    lines.append(benchkit.static_levels("skew", trims, benchkit.skew_bits(skew), "vdd"))
    return "\n".join(lines)


def stand_in_clock(skew):
    # The skew code moves ckb by 1.5 ps a step, close to the delay line's own trim.
    late = skew * 1.5e-12
    lines = ["* stand-in clocks: bench pair through 100 ohm and two inverters each"]
    for net, level, shift in (("ck", 0, 0.0), ("ckb", 1, late)):
        low, high = ("0", "{vdd}") if level == 0 else ("{vdd}", "0")
        delay = FIRST_CLOCK + 200e-12 - EDGE / 2 + shift
        lines += [f"V{net} {net}_src 0 PULSE({low} {high} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {UI - EDGE:.4e} {PERIOD:.4e})",
                  f"R{net} {net}_src {net}_in {SOURCE_OHMS}",
                  f"N{net}_n1 {net}_mid {net}_in 0 0 nmos_rvt l=20n nfin=4",
                  f"N{net}_p1 {net}_mid {net}_in vdd vdd pmos_rvt l=20n nfin=4",
                  f"N{net}_n2 {net} {net}_mid 0 0 nmos_rvt l=20n nfin=8",
                  f"N{net}_p2 {net} {net}_mid vdd vdd pmos_rvt l=20n nfin=8",
                  f"C{net}_mid {net}_mid 0 {{cwire}}",
                  f"C{net}_out {net} 0 {{cwire}}"]
    return "\n".join(lines)


def deck_text(ctx, name, skew, points, stop, saves, stand_in=False):
    text = lambda pts: " ".join(f"{t:.5e} {v:.5g}" for t, v in pts)  # noqa: E731
    parts = [
        f"* Gelic demux window, skew trim {skew:+d}",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        "",
        "* The supply ramps from zero because the dynamic flops leave no operating point at ss.",
        f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
        clock_path(skew, stand_in),
        "",
        "* slicer inputs through 100 ohm a side, about the coupling network's replica common mode,",
        "* whose 100 fF decoupling cap would take nanoseconds to charge on the ramped supply",
        "Vbias vdd_bias 0 {vdd}",
        "Xbias 0 0 0 bias_p bias_n vdd_bias 0 ac_couple",
        f"Vsig sig 0 PWL({text(points)})",
        "Bin_p src_p 0 V=v(xbias.vcm)+0.5*v(sig)",
        "Bin_n src_n 0 V=v(xbias.vcm)-0.5*v(sig)",
        f"Rin_p src_p sl_p {SOURCE_OHMS}",
        f"Rin_n src_n sl_n {SOURCE_OHMS}",
        "",
        "* slicers, divider and demuxes as in the receive lane",
        "Xeven sl_p sl_n ck 0 0 0 0 0 0 qe qeb vdd 0 slicer",
        "Xodd sl_p sl_n ckb 0 0 0 0 0 0 qo qob vdd 0 slicer",
        "Xdivider ck ckb ck2 ck2b ck4 ck4b vdd 0 rx_divider",
        "Xdemux_even qe ck ckb ck2 ck4 even0 even1 even2 even3 vdd 0 demux1to4",
        "Xdemux_odd qo ckb ck ck2 ck4 odd0 odd1 odd2 odd3 vdd 0 demux1to4",
        "",
        "* lane logic inputs",
    ]
    for net in [f"even{k}" for k in range(4)] + [f"odd{k}" for k in range(4)] + ["ck2b", "ck4b", "qeb", "qob"]:
        parts.append(f"Cload_{net} {net} 0 {{1f*cap_scale}}")
    parts += [
        "",
        benchkit.OPTIONS,
        f".tran {benchkit.STEP} {stop:.4e}",
        ".control",
        "run",
        f"write {name}.raw " + " ".join(f"v({net})" for net in saves),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def node_names():
    names = ["ck", "ckb", "ck4", "sl_p", "sl_n", "qe", "qo"]
    for demux in ("xdemux_even", "xdemux_odd"):
        names += [f"{demux}.{flop}" for flop, _, _ in STAGES]
        names += [f"{demux}.{net}" for net in ("ckd", "ckbd", "cap", "capb")]
    names += [f"even{k}" for k in range(4)] + [f"odd{k}" for k in range(4)]
    return names


def check_run(wave, stop):
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")


def clock_phase(ctx, stand_in):
    """Rising edges of ck settle after a few periods; return the last one before the input starts."""
    stop = PHASE_RUN
    points = [(0.0, LARGE)]
    wave = ctx.run_deck("phase", deck_text(ctx, "phase", 0, points, stop, ["ck", "ckb"], stand_in))
    check_run(wave, stop)
    t = wave["time"]
    rises = lanemeas.crossings(t, wave["v(ck)"], ctx.vdd / 2, +1)
    rises = rises[rises > PHASE_FROM]
    if rises.size < 2:
        raise benchkit.BenchError("the delay line gave fewer than two ck edges in the phase run")
    periods = np.diff(rises)
    if np.any(np.abs(periods - PERIOD) > 5e-12):
        raise benchkit.BenchError(f"ck is not settled at 5 GHz: periods {periods * 1e12} ps")
    return float(rises[-1])


def sign_bits(levels):
    return (np.asarray(levels) > 0).astype(int)


def measure(wave, vdd, start, stop, levels):
    """Windows of every register stage, slicer clock-to-q and the words, from start on."""
    t = wave["time"]
    check_run(wave, stop)
    keep = lambda times: times[(times >= start) & (times <= stop - UI)]  # noqa: E731

    def changes(net):
        return keep(data_changes(t, wave[f"v({net})"], vdd / 2))

    def captures(first, second):
        return keep(capture_edges(t, wave[f"v({first})"], wave[f"v({second})"]))

    windows = {"retime": [], "shift": [], "capture": []}
    delays = {SMALL: [], LARGE: []}
    errors = 0
    for side in ("even", "odd"):
        demux = f"xdemux_{side}"
        slicer_clock = "ck" if side == "even" else "ckb"
        q = "qe" if side == "even" else "qo"
        sent = np.asarray(levels[side])

        # slicer decisions and clock-to-q
        edges = lanemeas.crossings(t, wave[f"v({slicer_clock})"], vdd / 2, +1)
        edges = edges[edges >= start - UI / 2][:sent.size]
        if edges.size < sent.size:
            raise benchkit.BenchError(f"the {side} slicer saw {edges.size} clock edges for {sent.size} samples")
        lead = len(PREAMBLE)
        taken = clock_to_q(edges[lead:], changes(q))
        decided = (np.interp(edges + 0.9 * PERIOD, t, wave[f"v({q})"]) > vdd / 2).astype(int)
        wrong = int(np.count_nonzero(decided != sign_bits(sent)))
        if wrong:
            raise benchkit.BenchError(f"the {side} slicer decided {wrong} of {sent.size} samples against their sign")
        for size in delays:
            delays[size] += list(taken[np.isclose(np.abs(sent[lead:]), size)])

        # every register stage against its own capturing edge
        for flop, data, (opening, closing) in STAGES:
            net = q if data == "d" else f"{demux}.{data}"
            window = capture_window(changes(net), captures(f"{demux}.{opening}", f"{demux}.{closing}"))
            windows["retime" if flop == "r0" else "shift"].append(window)
        word_edges = captures(f"{demux}.cap", f"{demux}.capb")
        for tap in TAPS:
            windows["capture"].append(capture_window(changes(f"{demux}.{tap}"), word_edges))

        # the words must carry the decisions, o0 oldest
        inside = (word_edges > edges[0] + WORD + UI) & (word_edges < edges[-1] + UI + PERIOD / 2)
        if not np.any(inside):
            raise benchkit.BenchError(f"no {side} word holds only sampled decisions")
        samples = word_edges[inside] + WORD / 2
        words = np.array([np.interp(samples, t, wave[f"v({side}{k})"]) > vdd / 2 for k in range(4)]).T
        received = words.astype(int).reshape(-1)
        errors += stream_errors(decided, received)

    for size in delays:
        if not delays[size]:
            raise benchkit.BenchError(f"no sample of {size * 1e3:g} mV was timed")
    return windows, {size: np.array(values) for size, values in delays.items()}, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--stand-in-clock", action="store_true",
                        help="clock the slicers from two inverters instead of the delay line")
    args = parser.parse_args(argv)
    cells = [c for c in CELLS if not (args.stand_in_clock and c.startswith("delay"))]
    ctx = benchkit.Context("demux", args.corner, cells=cells)
    blocks = ctx.blocks(cells)
    if not args.stand_in_clock and blocks["delay_line"]["ports"] != DELAY_PORTS:
        raise benchkit.BenchError("delay_line lacks the ports ck_in e1..e127 k0..k3 ck_out ck_outb vdd vss")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # input timing from the clock's settled phase
    rise = clock_phase(ctx, args.stand_in_clock)
    first = rise + np.ceil((SETTLE - rise) / PERIOD) * PERIOD
    levels = {"even": PREAMBLE + EVEN_LEVELS, "odd": [-v for v in PREAMBLE] + ODD_LEVELS}
    points = input_points(first, levels["even"], levels["odd"])
    stop = first + len(levels["even"]) * PERIOD + TAIL

    windows = {"retime": [], "shift": [], "capture": []}
    delays = {SMALL: [], LARGE: []}
    errors = 0
    for skew in SKEW_ENDS:
        name = f"skew{skew:+d}".replace("+", "p").replace("-", "m")
        wave = ctx.run_deck(name, deck_text(ctx, name, skew, points, stop, node_names(), args.stand_in_clock))
        found, taken, wrong = measure(wave, ctx.vdd, first, stop, levels)
        for key in windows:
            windows[key] += found[key]
        for size in delays:
            delays[size] += list(taken[size])
        errors += wrong

    smallest = lambda key, side: min(w[side] for w in windows[key]) * 1e12  # noqa: E731
    figures = {
        "window_min_ps": min(min(w) for key in windows for w in windows[key]) * 1e12,
        "retime_setup_ps": smallest("retime", 0),
        "retime_hold_ps": smallest("retime", 1),
        "shift_window_ps": min(smallest("shift", 0), smallest("shift", 1)),
        "capture_setup_ps": smallest("capture", 0),
        "capture_hold_ps": smallest("capture", 1),
        "clock_to_q_2mv_ps": max(delays[SMALL]) * 1e12,
        "clock_to_q_300mv_ps": min(delays[LARGE]) * 1e12,
        "demux_errors": errors,
    }
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    clock = "a stand-in inverter pair" if args.stand_in_clock else f"the delay line at code {DELAY_CODE}"
    benchkit.report(f"corner {ctx.corner}, transistors, slicers through {SOURCE_OHMS} ohm, clocked by {clock}, "
                    f"skew {SKEW_ENDS[0]} and {SKEW_ENDS[1]}, ngspice {cpu:.0f} CPU-s", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("demux", main))
