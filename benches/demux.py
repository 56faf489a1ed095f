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
ENABLES = [f"eb{k}" for k in range(1, 128)]
TRIMS = [f"k{k}" for k in range(4)]
DELAY_PORTS = ["ck_in"] + ENABLES + TRIMS + ["ck_out", "ck_outb", "vdd", "vss"]
SKEW_ENDS = (-8, 7)
FIRST_CLOCK = 100e-12
PHASE_RUN = 0.85e-9
PHASE_FROM = 0.3e-9
SETTLE = 0.5e-9
TAIL = 0.4e-9

# A 2.5 ps print step lets ngspice take steps of up to 2.5 ps between edges, which moved no
# figure by more than 0.4 ps against the house 2 ps step. A 4 ps step cut the CPU time by about
# 40 % at tt, but with the delay line's binary skew loads it stopped at tt with "timestep too
# small" in the line's stages, as 3 and 4 ps had done at ff. On the line without hold inverters
# 2.5 ps stopped the same way at ff, 40 ps into the first clock edge, and 2 ps ran through.
STEP = "2.5p"
FAST_STEP = "2p"


def step_for(values):
    """The bench's largest time step at a corner's process."""
    return FAST_STEP if values["process"] == "ff" else STEP

# The deck's supply is vdd_rx, never vdd. Past the hundredth word of an instance line ngspice
# takes a word that names a parameter for that parameter, and the corner header defines vdd,
# so the delay line would be left without a supply.
SUPPLY = "vdd_rx"

# Slicer inputs, one value a sample. Every value has the other sign from the one before it, so
# each decision moves q and times a clock-to-q, and each amplitude meets both directions. Seven
# values are the fewest that always leave one whole word of sampled decisions.
PREAMBLE = [0.3, -0.3]
EVEN_LEVELS = [0.002, -0.3, 0.3, -0.002, 0.02, -0.02, 0.002]
ODD_LEVELS = [-v for v in EVEN_LEVELS]
SMALL = 0.002
LARGE = 0.3

# Flops of one demux in the order the data passes them: the retime flop, the shift register and
# the word register. Each flop's data and clocks are read from the demux netlist, so the window
# is timed against the clocks that its transfer gates really see.
RETIME = ["r0"]
SHIFT = ["h1", "r1", "h2", "r2", "h3", "r3"]
WORD_FLOPS = ["o0", "o1", "o2", "o3"]
FLOPS = RETIME + SHIFT + WORD_FLOPS


def limiting(windows):
    """The window record with the smallest setup or hold, and which of the two it is."""
    if not windows:
        raise lanemeas.MeasurementError("no window was measured")
    for window in windows:
        if not (np.isfinite(window["setup"]) and np.isfinite(window["hold"])):
            raise lanemeas.MeasurementError(f"flop {window.get('flop')} has a window that is not finite")
    worst = min(windows, key=lambda window: min(window["setup"], window["hold"]))
    return dict(worst, side="setup" if worst["setup"] <= worst["hold"] else "hold")


def flop_wiring(elements, flop):
    """Data input, opening clock and closing clock of a master-slave flop in a demux netlist.

    The master's nmos transfer gate closes the flop on its gate's falling edge and the slave's nmos
    gate opens it on the rising edge, so a capture is where opening - closing rises through zero.
    """
    devices = {}
    for line in elements:
        words = line.split()
        if len(words) >= 5:
            devices[words[0].lower()] = words
    master = devices.get(f"nn{flop}m")
    slave = devices.get(f"nn{flop}s")
    if master is None or slave is None:
        raise benchkit.BenchError(f"the demux has no master and slave nmos for flop {flop}")
    data, closing, opening = master[3], master[2], slave[2]
    if opening == closing:
        raise benchkit.BenchError(f"flop {flop} has its master and slave on the same clock {opening}")
    return data, opening, closing


def demux_flops(elements):
    return {flop: flop_wiring(elements, flop) for flop in FLOPS}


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


def between_edges(changes, edges):
    """The changes that have a capturing edge on either side."""
    changes = np.asarray(changes, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise lanemeas.MeasurementError("fewer than two capturing edges")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise lanemeas.MeasurementError("a change or an edge time is not finite")
    return changes[(changes > edges.min()) & (changes < edges.max())]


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


def clock_path(skew):
    return "\n".join([
        "* 5 GHz bench clock through 100 ohm into the delay line's input stage",
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_CLOCK - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{UI - EDGE:.4e} {PERIOD:.4e})",
        f"Rclk clk_src clk {SOURCE_OHMS}",
        f"Xinput clk dl_in {SUPPLY} 0 delay_input",
        "Xdelay " + benchkit.wrapped(["dl_in"] + ENABLES + TRIMS + ["ck", "ckb", SUPPLY, "0", "delay_line"]),
        "",
        f"* register outputs as static levels, delay code {DELAY_CODE} and skew {skew:+d}",
        benchkit.static_levels("en", ENABLES, benchkit.thermometer_b(DELAY_CODE), SUPPLY),
        benchkit.static_levels("skew", TRIMS, benchkit.skew_bits(skew), SUPPLY),
    ])


def deck_text(ctx, name, skew, points, stop, saves):
    text = lambda pts: " ".join(f"{t:.5e} {v:.5g}" for t, v in pts)  # noqa: E731
    parts = [
        f"* Gelic demux window, skew trim {skew:+d}",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        "",
        "* The supply ramps from zero because the dynamic flops leave no operating point at ss.",
        benchkit.ramped_supply("dd", SUPPLY),
        clock_path(skew),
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
        f"Xeven sl_p sl_n ck 0 0 0 0 0 0 qe qeb {SUPPLY} 0 slicer",
        f"Xodd sl_p sl_n ckb 0 0 0 0 0 0 qo qob {SUPPLY} 0 slicer",
        f"Xdivider ck ckb ck2 ck2b ck4 ck4b {SUPPLY} 0 rx_divider",
        f"Xdemux_even qe ck ckb ck2 ck4 even0 even1 even2 even3 {SUPPLY} 0 demux1to4",
        f"Xdemux_odd qo ckb ck ck2 ck4 odd0 odd1 odd2 odd3 {SUPPLY} 0 demux1to4",
        "",
        "* lane logic inputs",
    ]
    for net in [f"even{k}" for k in range(4)] + [f"odd{k}" for k in range(4)] + ["ck2b", "ck4b", "qeb", "qob"]:
        parts.append(f"Cload_{net} {net} 0 {{1f*cap_scale}}")
    parts += [
        "",
        benchkit.OPTIONS,
        f".tran {step_for(ctx.values)} {stop:.4e}",
        ".control",
        "run",
        f"write {name}.raw " + " ".join(f"v({net})" for net in saves),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def node_names(flops):
    names = ["ck", "ckb", "ck4", "sl_p", "sl_n", "qe", "qo"]
    local = sorted({net for wiring in flops.values() for net in wiring} - {"d"})
    for demux in ("xdemux_even", "xdemux_odd"):
        names += [f"{demux}.{net}" for net in local]
    names += [f"even{k}" for k in range(4)] + [f"odd{k}" for k in range(4)]
    return names


def check_run(wave, stop):
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")


def clock_phase(ctx):
    """Rising edges of ck settle after a few periods; return the last one before the input starts."""
    stop = PHASE_RUN
    points = [(0.0, LARGE)]
    wave = ctx.run_deck("phase", deck_text(ctx, "phase", 0, points, stop, ["ck", "ckb"]))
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


def measure(wave, vdd, start, stop, levels, flops):
    """Windows of every register stage, slicer clock-to-q and the words, from start on."""
    t = wave["time"]
    check_run(wave, stop)
    keep = lambda times: times[(times >= start) & (times <= stop - UI)]  # noqa: E731

    def changes(net):
        return keep(data_changes(t, wave[f"v({net})"], vdd / 2))

    def captures(first, second):
        return keep(capture_edges(t, wave[f"v({first})"], wave[f"v({second})"]))

    windows = []
    idle = []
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

        # every flop against its own capturing edge
        # A flop whose data never moves inside the run has nothing to time. That happens only when
        # a flop before it has failed, so it is counted and printed rather than ending the run.
        for flop, (data, opening, closing) in flops.items():
            net = q if data == "d" else f"{demux}.{data}"
            edges_here = captures(f"{demux}.{opening}", f"{demux}.{closing}")
            moved = changes(net)
            if between_edges(moved, edges_here).size == 0:
                if flop in RETIME:
                    raise benchkit.BenchError(f"the {side} slicer output never changed between retime edges")
                idle.append(f"{side} {flop}")
                continue
            setup, hold = capture_window(moved, edges_here)
            windows.append({"demux": side, "flop": flop, "setup": setup, "hold": hold})
        _, opening, closing = flops[WORD_FLOPS[0]]
        word_edges = captures(f"{demux}.{opening}", f"{demux}.{closing}")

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
    return windows, {size: np.array(values) for size, values in delays.items()}, errors, idle


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder for a run by hand")
    args = parser.parse_args(argv)
    workdir = pathlib.Path(args.workdir) / (args.corner or "tt") if args.workdir else None
    ctx = benchkit.Context("demux", args.corner, workdir=workdir, cells=CELLS)
    blocks = ctx.blocks(CELLS)
    if blocks["delay_line"]["ports"] != DELAY_PORTS:
        raise benchkit.BenchError("delay_line lacks the ports ck_in eb1..eb127 k0..k3 ck_out ck_outb vdd vss")
    flops = demux_flops(blocks["demux1to4"]["elements"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # input timing from the clock's settled phase
    rise = clock_phase(ctx)
    first = rise + np.ceil((SETTLE - rise) / PERIOD) * PERIOD
    levels = {"even": PREAMBLE + EVEN_LEVELS, "odd": [-v for v in PREAMBLE] + ODD_LEVELS}
    points = input_points(first, levels["even"], levels["odd"])
    stop = first + len(levels["even"]) * PERIOD + TAIL

    windows = []
    idle = []
    delays = {SMALL: [], LARGE: []}
    errors = 0
    for skew in SKEW_ENDS:
        name = f"skew{skew:+d}".replace("+", "p").replace("-", "m")
        wave = ctx.run_deck(name, deck_text(ctx, name, skew, points, stop, node_names(flops)))
        found, taken, wrong, stuck = measure(wave, ctx.vdd, first, stop, levels, flops)
        windows += [dict(window, skew=skew) for window in found]
        idle += [f"{flop} at skew {skew:+d}" for flop in stuck]
        for size in delays:
            delays[size] += list(taken[size])
        errors += wrong

    worst = limiting(windows)
    figures = {"window_min_ps": worst[worst["side"]] * 1e12}
    groups = [("retime_setup_ps", RETIME, ("setup",)), ("retime_hold_ps", RETIME, ("hold",)),
              ("shift_window_ps", SHIFT, ("setup", "hold")), ("capture_setup_ps", WORD_FLOPS, ("setup",)),
              ("capture_hold_ps", WORD_FLOPS, ("hold",))]
    for name, group, sides in groups:
        values = [w[side] for w in windows if w["flop"] in group for side in sides]
        # a group whose flops were all idle has no figure, and idle_flops says so
        if values:
            figures[name] = min(values) * 1e12
    figures.update({
        "clock_to_q_2mv_ps": max(delays[SMALL]) * 1e12,
        "clock_to_q_300mv_ps": min(delays[LARGE]) * 1e12,
        "demux_errors": errors,
        "idle_flops": len(idle),
    })
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    benchkit.report(f"corner {ctx.corner}, transistors, slicers through {SOURCE_OHMS} ohm, clocked by the delay line "
                    f"at code {DELAY_CODE}, skew {SKEW_ENDS[0]} and {SKEW_ENDS[1]}; window set by the {worst['side']} "
                    f"of {worst['demux']} flop {worst['flop']} at skew {worst['skew']:+d}; "
                    f"idle flops: {', '.join(idle) or 'none'}; ngspice {cpu:.0f} CPU-s",
                    figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("demux", main))
