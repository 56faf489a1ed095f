#!/usr/bin/env python3
"""Overload: PRBS7 through the short-stack coils with the driver at long-stack codes, compared at the demuxes."""
import argparse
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
WORD = 8 * UI
EDGE = 15e-12
SOURCE_OHMS = 100
CELLS = ["coil_driver", "preamp", "ac_couple", "slicer", "rx_divider", "demux1to4"]

# a one gives a positive trailing lobe at the slicer input, because the preamp inverts
POLARITY = +1

# The trailing lobe reaches the slicers 40 to 90 ps after the strobe centre; the next bit's
# leading lobe comes later than a UI after it.
LOBE_SPAN = 0.9 * UI

# strobe centres: bit i is centred at FIRST_BIT + i UI
FIRST_BIT = 600e-12
# Width code 1 gives a 32 ps strobe at tt and a shorter one at ff, so the bench strobe at 32 ps
# puts a little more charge into the coil than the real one at ff.
STROBE_WIDTH = 32e-12
PHASE_BITS = 12
COMPARED_WORDS = 32
# The demuxes' words are compared from PIPELINE after the first bit; at ff the words were
# already free of errors from 0.4 ns on.
PIPELINE = 1.2e-9

# At ff the trapezoidal rule stops with "timestep too small" when the first strobe ends and the
# short-stack coil rings, so these decks integrate with gear at the same step.
OPTIONS = benchkit.OPTIONS.replace("method=trap", "method=gear")


def header(ctx, title):
    return [title, f".include {ctx.header}", ".param wire_scale=1", ".param cwire={0.15f*cap_scale*wire_scale}",
            f".include {ctx.netlist}", f".include {ROOT / 'build' / 'channel_short.sp'}", ""]


def supply():
    # The dynamic nodes of the driver and the demuxes leave no operating point that ngspice finds
    # at every corner, so their supply starts from zero and ramps. The preamp and the coupling
    # bias themselves through 100 kOhm and 50 kOhm, far too slowly for a ramp, and keep a steady
    # supply whose operating point is solved.
    # The ramp stays a PWL source. As a behavioural one it stopped the run at ff with a time step
    # too small at 0.43 ns, when no breakpoint cut the integration order at the ramp's end.
    return "\n".join(["Vfront vdd_front 0 {vdd}", benchkit.ramped_supply("dd", "vdd")])


def tail(name, stop, saves):
    return ["", OPTIONS, ".save " + " ".join(saves), f".tran {benchkit.STEP} {stop:.4e}", ".control", "run",
            f"write {name}.raw " + " ".join(saves), ".endc", ".end"]


def lobe_phase(t, diff, centres, bits, polarity=POLARITY):
    """Median delay from each strobe centre to the peak of its bit's trailing lobe at the slicer input."""
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    centres, bits = np.asarray(centres, dtype=float), np.asarray(bits)
    if centres.size == 0 or centres.size != bits.size:
        raise lanemeas.MeasurementError("one bit is needed for each strobe centre")
    delays = []
    for centre, bit in zip(centres, bits):
        window = (t >= centre) & (t <= centre + LOBE_SPAN)
        if np.count_nonzero(window) < 3:
            raise lanemeas.MeasurementError("too few samples after a strobe centre")
        signed = polarity * (2 * int(bit) - 1) * diff[window]
        index = int(np.argmax(signed))
        if signed[index] <= 0:
            raise lanemeas.MeasurementError(f"no trailing lobe of the bit's sign after {centre:.4e} s")
        delays.append(t[window][index] - centre)
    return float(np.median(delays))


def coil_bits(t, coil, strobes):
    """Sign of the coil current at its largest magnitude within a UI after each strobe centre.

    The pulse runs 30 to 90 ps after the strobe centre, later at the slow corners, so a sample at
    a fixed time saw the tail of the previous bit at tt.
    """
    t, coil, strobes = np.asarray(t, dtype=float), np.asarray(coil, dtype=float), np.asarray(strobes, dtype=float)
    if t.ndim != 1 or t.shape != coil.shape or strobes.size == 0 or not np.all(np.isfinite(coil)):
        raise lanemeas.MeasurementError("coil bits need matching, finite time and value arrays and a strobe")
    bits = []
    for centre in strobes:
        window = (t > centre) & (t <= centre + UI)
        if np.count_nonzero(window) < 3:
            raise lanemeas.MeasurementError(f"too few samples after the strobe at {centre:.4e} s")
        bits.append(int(coil[window][np.argmax(np.abs(coil[window]))] > 0))
    return np.array(bits)


def word_streams(t, ck4, even, odd, level, start, stop):
    """Bits of both demuxes read half a word after each ck4 rise, in both word orders."""
    edges = lanemeas.crossings(t, ck4, level, +1)
    samples = edges[(edges >= start) & (edges + WORD / 2 < stop)] + WORD / 2
    if samples.size < 2:
        raise lanemeas.MeasurementError("ck4 has too few edges in the window")
    if len(even) != 4 or len(odd) != 4:
        raise lanemeas.MeasurementError("each demux has four outputs")
    read = lambda outputs: np.array([np.interp(samples, t, v) > level for v in outputs]).T.astype(int)  # noqa: E731
    words_even, words_odd = read(even), read(odd)
    return {
        "even first": np.stack([words_even, words_odd], axis=2).reshape(-1),
        "odd first": np.stack([words_odd, words_even], axis=2).reshape(-1),
    }


def best_order(pattern, streams):
    """The word order with the fewest errors against the pattern: (order, errors, bits)."""
    if not streams:
        raise lanemeas.MeasurementError("no stream to compare")
    results = {order: lanemeas.compare_bits(pattern, stream) for order, stream in streams.items()}
    order = min(results, key=lambda key: results[key][0])
    return order, results[order][0], results[order][1]


# runs
def driver_sources(bits, width):
    """Bench data and strobe through 100 ohm with 15 ps edges; data changes midway between strobes."""
    data = benchkit.pwl_bits(list(bits), FIRST_BIT - UI / 2, UI, EDGE, 1.0)
    scaled = " ".join(f"{t} {{{v}*vdd}}" for t, v in zip(data.split()[0::2], data.split()[1::2]))
    plateau = width - EDGE
    if plateau <= 0:
        raise benchkit.BenchError(f"a strobe of {width * 1e12:.1f} ps is shorter than its edges")
    rise = FIRST_BIT - width / 2 - EDGE / 2
    drive = benchkit.code_bits(txbench.LONG_DRIVE, 4)
    # The strobe stays a PULSE source. As a behavioural one it stopped the run at ff with a time
    # step too small where the first strobe ends and the coil rings, as a 3 ps step cap did.
    return "\n".join([
        "* driver inputs from the bench",
        benchkit.pwl_source("data", "data_src", scaled),
        f"Vstrobe strobe_src 0 PULSE(0 {{vdd}} {rise:.4e} {EDGE:.3e} {EDGE:.3e} {plateau:.4e} {UI:.4e})",
        f"Rdata data_src data {SOURCE_OHMS}",
        f"Rstrobe strobe_src strobe {SOURCE_OHMS}",
        "Xdriver data strobe " + " ".join("vdd" if bit else "0" for bit in drive) + " tx_a tx_b vdd 0 coil_driver",
        "Xcoils tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_short",
        "* quiet aggressor coils, each closed by a bridge's low side",
        "Rag1a ag1_a 0 {15*res_scale}",
        "Rag1b ag1_b 0 {15*res_scale}",
        "Rag2a ag2_a 0 {15*res_scale}",
        "Rag2b ag2_b 0 {15*res_scale}",
        "",
        "* preamp and coupling",
        "Xpreamp rx_a rx_b pre_p pre_n vdd_front 0 preamp",
        "Xcouple pre_p pre_n 0 sl_p sl_n vdd_front 0 ac_couple",
    ])


def clock_sources(rise):
    lines = ["* 5 GHz bench clocks through 100 ohm with 15 ps edges, ck rising at the even bits' lobe peaks"]
    for net, low, high in (("ck", "0", "{vdd}"), ("ckb", "{vdd}", "0")):
        lines.append(benchkit.pulse_source(net, f"{net}_src", low, high, rise - EDGE / 2, EDGE, EDGE, UI - EDGE,
                                           PERIOD))
        lines.append(f"R{net} {net}_src {net} {SOURCE_OHMS}")
    return "\n".join(lines)


def receiver():
    lines = [
        "* slicers, divider and demuxes as in the receive lane",
        "Xeven sl_p sl_n ck 0 0 0 0 0 0 qe qeb vdd 0 slicer",
        "Xodd sl_p sl_n ckb 0 0 0 0 0 0 qo qob vdd 0 slicer",
        "Xdivider ck ckb ck2 ck2b ck4 ck4b vdd 0 rx_divider",
        "Xdemux_even qe ck ckb ck2 ck4 even0 even1 even2 even3 vdd 0 demux1to4",
        "Xdemux_odd qo ckb ck ck2 ck4 odd0 odd1 odd2 odd3 vdd 0 demux1to4",
        "* lane logic inputs",
    ]
    for net in [f"even{k}" for k in range(4)] + [f"odd{k}" for k in range(4)] + ["ck2b", "ck4b", "qeb", "qob"]:
        lines.append(f"Cload_{net} {net} 0 {{1f*cap_scale}}")
    return "\n".join(lines)


def check_run(wave, stop):
    if wave["time"][-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {wave['time'][-1]:.3e} s of {stop:.3e} s")


def phase_run(ctx, width):
    """Trailing-lobe peak after the strobe centre, from the first bits with the slicers clocked as load."""
    bits = lanemeas.prbs7(PHASE_BITS, state=0x7F)
    stop = FIRST_BIT + PHASE_BITS * UI
    lines = header(ctx, "* Gelic overload: trailing-lobe phase") + [
        supply(),
        driver_sources(bits, width),
        clock_sources(FIRST_BIT + 0.3 * UI),
        "Xeven sl_p sl_n ck 0 0 0 0 0 0 qe qeb vdd 0 slicer",
        "Xodd sl_p sl_n ckb 0 0 0 0 0 0 qo qob vdd 0 slicer",
    ]
    lines += tail("phase", stop, ["v(sl_p)", "v(sl_n)"])
    wave = ctx.run_deck("phase", "\n".join(lines) + "\n")
    check_run(wave, stop)
    t = wave["time"]
    centres = FIRST_BIT + UI * np.arange(2, PHASE_BITS - 1)
    return lobe_phase(t, wave["v(sl_p)"] - wave["v(sl_n)"], centres, bits[2:PHASE_BITS - 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/overload/CORNER)")
    args = parser.parse_args(argv)
    ctx = benchkit.Context("overload", args.corner, args.workdir, cells=CELLS)
    ctx.blocks(CELLS)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    width = STROBE_WIDTH
    phase = phase_run(ctx, width)

    # long run
    stop = FIRST_BIT + PIPELINE + (COMPARED_WORDS + 1) * WORD
    bits = lanemeas.prbs7(int(np.ceil((stop - FIRST_BIT) / UI)) + 1, state=0x7F)
    saves = ["v(sl_p)", "v(sl_n)", "v(ck4)", "v(xcoils.tx_m)", "v(tx_b)"]
    saves += [f"v(even{k})" for k in range(4)] + [f"v(odd{k})" for k in range(4)]
    lines = header(ctx, "* Gelic overload: short-stack coils at long-stack codes") + [
        supply(),
        driver_sources(bits, width),
        clock_sources(FIRST_BIT + phase),
        receiver(),
    ]
    lines += tail("overload", stop, saves)
    wave = ctx.run_deck("overload", "\n".join(lines) + "\n")
    check_run(wave, stop)
    t = wave["time"]

    # the coil must carry the stream
    strobes = FIRST_BIT + UI * np.arange(bits.size)
    strobes = strobes[strobes + UI < stop]
    sent = coil_bits(t, wave["v(xcoils.tx_m)"] - wave["v(tx_b)"], strobes)
    pattern = lanemeas.prbs7(127, state=0x7F)
    wrong, _, _ = lanemeas.compare_bits(pattern, sent[2:])
    if wrong:
        raise benchkit.BenchError(f"the driver sent {wrong} bits against the stream")

    # bits through the demuxes
    start = FIRST_BIT + PIPELINE
    streams = word_streams(t, wave["v(ck4)"], [wave[f"v(even{k})"] for k in range(4)],
                           [wave[f"v(odd{k})"] for k in range(4)], ctx.vdd / 2, start, stop)
    order, errors, compared = best_order(pattern, streams)
    diff = wave["v(sl_p)"] - wave["v(sl_n)"]
    peak = float(np.max(np.abs(diff[t >= FIRST_BIT])))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures = {"errors": errors, "bits": compared, "peak_mv": peak * 1e3, "lobe_phase_ps": phase * 1e12}
    benchkit.report(f"corner {ctx.corner}, transistors, drive {txbench.LONG_DRIVE} with a {width * 1e12:.0f} ps "
                    f"bench strobe, short-stack coils, {order}, ngspice {cpu:.0f} CPU-s", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("overload", main))
