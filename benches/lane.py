#!/usr/bin/env python3
"""Transistor lane: PRBS7 through the long-stack coils with the aggressors switching."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import aperture  # noqa: E402
import benchkit  # noqa: E402
import lanemeas  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
WORD = 8 * UI

# Bench codes for the long stack. Until the training logic exists the delay code of each
# corner is set by hand from a sampling-phase scan of a lane run (doc/plots), between the
# even and odd slicers' lobe peaks; there is no mismatch, so the trims stay at zero.
CODES = {
    "drive": txbench.LONG_DRIVE,
    "width": txbench.LONG_WIDTH,
    "trim_even": 0,
    "trim_odd": 0,
    "skew": 0,
}
DELAY_CODE = {"tt": 17, "ss": 33, "ff": 29}

SETTLE_WORDS = 4
COMPARED_WORDS = 33
PIPELINE_WORDS = 4
DUMMY_TAPS = ["1", "1", "2", "2", "3", "3", "4"]


def rx_lane_deck(codes):
    enables = [f"en{k}" for k in range(1, 128)]
    skew = [f"skew{k}" for k in range(4)]
    even = [f"trim_e{k}" for k in range(6)]
    odd = [f"trim_o{k}" for k in range(6)]
    ports = ["rx_a", "rx_b", "r4", "0"] + enables + skew + even + odd
    ports += [f"even{k}" for k in range(4)] + [f"odd{k}" for k in range(4)] + ["vdd_rx", "0"]
    lines = ["* data receiver on the far end of the right half of the clock wire",
             "Xrx " + " ".join(ports) + " rx_lane",
             "* register outputs as static levels",
             benchkit.static_levels("en", enables, benchkit.thermometer(codes["delay"]), "vdd_rx"),
             benchkit.static_levels("skew", skew, benchkit.skew_bits(codes["skew"]), "vdd_rx"),
             benchkit.static_levels("trim", even + odd, benchkit.sign_magnitude(codes["trim_even"])
                                    + benchkit.sign_magnitude(codes["trim_odd"]), "vdd_rx")]
    lines.append("* delay-line input stages of the other lanes")
    for side in ("l", "r"):
        for index, tap in enumerate(DUMMY_TAPS):
            lines.append(f"Xload_{side}{index} {side}{tap} load_{side}{index} vdd_crx 0 delay_input")
    return "\n".join(lines)


def deck_text(ctx, codes, words):
    stop = (words + 1) * WORD + txbench.START
    data_bits = lanemeas.prbs7(8 * words, state=0x7F)
    aggressor1 = lanemeas.prbs7(8 * words + 8, state=0x35)
    aggressor2 = lanemeas.prbs7(8 * words + 8, state=0x4A)
    levels = ROOT / "analog" / "levels"
    parts = [
        "* Gelic lane: data and clock lanes through the long-stack coils",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        f".include {levels / 'tx_lane.sp'}",
        f".include {levels / 'rx_lane.sp'}",
        f".include {levels / 'rx_clock.sp'}",
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        "* separate supplies for the data lane and the clock lane",
        "Vtx vdd_tx 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vctx vdd_ctx 0 {vdd}",
        "Vcrx vdd_crx 0 {vdd}",
        "",
        txbench.clock_sources(),
        txbench.tx_instance("txd", "vdd_tx", txbench.word_sources("txd", data_bits), codes, "dtx_a", "dtx_b"),
        txbench.tx_instance("txc", "vdd_ctx", txbench.clock_lane_words("txc"), codes, "ctx_a", "ctx_b"),
        "",
        "* coils",
        "Vsense dtx_a dtx_as 0",
        "Xdata_coils dtx_as dtx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        "Xclock_coils ctx_a ctx_b crx_a crx_b cag1_a cag1_b cag2_a cag2_b 0 channel_long",
        "Rcag1a cag1_a 0 {15*res_scale}",
        "Rcag1b cag1_b 0 {15*res_scale}",
        "Rcag2a cag2_a 0 {15*res_scale}",
        "Rcag2b cag2_b 0 {15*res_scale}",
        txbench.aggressor_sources("ag1", aggressor1),
        txbench.aggressor_sources("ag2", aggressor2),
        "",
        "* clock receiver and data receiver",
        "Xclk crx_a crx_b word_ck word_ckb l1 l2 l3 l4 r1 r2 r3 r4 vdd_crx 0 rx_clock",
        rx_lane_deck(codes),
        "",
        benchkit.OPTIONS,
        f".tran {benchkit.STEP} {stop:.4e}",
        ".control",
        "run",
        "write lane.raw i(Vtx) i(Vrx) i(Vctx) i(Vcrx) i(Vsense) v(xrx.sl_p) v(xrx.sl_n)"
        " v(xrx.ck) v(xrx.ckb) v(xrx.ck4) v(r4) v(xtxd.strobe)"
        " v(even0) v(even1) v(even2) v(even3) v(odd0) v(odd1) v(odd2) v(odd3)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", data_bits, stop


def demux_stream(wave, vdd, start, stop):
    """Bits from both demuxes, sampled half a word after each rising edge of ck4."""
    t = wave["time"]
    edges = lanemeas.crossings(t, wave["v(xrx.ck4)"], vdd / 2, +1)
    samples = edges[(edges >= start) & (edges + WORD / 2 < stop)] + WORD / 2
    if samples.size < 2:
        raise benchkit.BenchError("ck4 has too few edges in the window")
    even = np.array([np.interp(samples, t, wave[f"v(even{k})"]) > vdd / 2 for k in range(4)]).T.astype(int)
    odd = np.array([np.interp(samples, t, wave[f"v(odd{k})"]) > vdd / 2 for k in range(4)]).T.astype(int)
    orders = {
        "even first": np.stack([even, odd], axis=2).reshape(-1),
        "odd first": np.stack([odd, even], axis=2).reshape(-1),
    }
    return orders


def sampling_instants(wave, vdd, start, stop, delay=0.0):
    """Each slicer's clock edge at mid-supply, moved by the slicer's own aperture delay."""
    t = wave["time"]
    even = lanemeas.crossings(t, wave["v(xrx.ck)"], vdd / 2, +1)
    odd = lanemeas.crossings(t, wave["v(xrx.ckb)"], vdd / 2, +1)
    times = np.sort(np.concatenate([even, odd])) + delay
    return times[(times >= start) & (times < stop)]


def measure(wave, ctx, data_bits, stop, delay, compared_words=COMPARED_WORDS):
    vdd = ctx.vdd
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    pattern = lanemeas.prbs7(127, state=0x7F)
    if not np.array_equal(data_bits[:127], pattern):
        raise benchkit.BenchError("the bench stream is not the PRBS7 pattern")

    # compared window
    start = txbench.START + (SETTLE_WORDS + PIPELINE_WORDS) * WORD
    end = start + (compared_words - 1) * WORD
    if end > stop:
        raise benchkit.BenchError("the compared window runs past the end of the run")

    # bits through the demuxes
    results = {}
    for name, stream in demux_stream(wave, vdd, start, end + WORD).items():
        results[name] = lanemeas.compare_bits(pattern, stream)
    order = min(results, key=lambda key: results[key][0])
    errors, bits, _ = results[order]

    # slicer inputs at the sampling instants
    diff = wave["v(xrx.sl_p)"] - wave["v(xrx.sl_n)"]
    window_start = txbench.START + SETTLE_WORDS * WORD
    instants = sampling_instants(wave, vdd, window_start, window_start + bits * UI, delay)
    decided = (np.interp(instants, t, diff) > 0).astype(int)
    _, _, lag = lanemeas.compare_bits(pattern, decided)
    expected = lanemeas.expected_bits(pattern, lag, instants.size)
    signed = lanemeas.signed_samples(t, diff, instants, expected)
    margin = float(signed.min())

    # trailing lobes at the sampling instants
    areas, widths = [], []
    for when, bit in zip(instants, expected):
        try:
            _, area, width, _ = lanemeas.lobe(t, diff, when, 2 * int(bit) - 1)
        except lanemeas.MeasurementError:
            continue
        areas.append(area)
        widths.append(width)
    if len(areas) < instants.size // 2:
        raise benchkit.BenchError("fewer than half the samples sit on a lobe of the right sign")

    # energy over the compared window
    energy_window = (window_start, window_start + bits * UI)
    data_energy = sum(lanemeas.energy_pj_per_bit(t, -wave[f"i({name})"], vdd, *energy_window, bits)
                      for name in ("vtx", "vrx"))
    clock_energy = sum(lanemeas.energy_pj_per_bit(t, -wave[f"i({name})"], vdd, *energy_window, bits)
                       for name in ("vctx", "vcrx"))

    # far-end clock
    far = wave["v(r4)"]
    rising, falling = lanemeas.edges(t, far, 0.3 * vdd, 0.7 * vdd)
    first = rising[rising >= window_start]
    if first.size == 0:
        raise benchkit.BenchError("no clock edge at the far end of the wire")
    faults, periods = lanemeas.edge_faults(rising, falling, 2 * UI, first[0] - UI, first[0] - UI + (bits // 2 - 1) * 2 * UI)
    rise = lanemeas.transition_times(t, far, 0.2 * vdd, 0.8 * vdd, window_start, window_start + bits * UI)

    return {
        "errors": errors,
        "bits": bits,
        "energy_pj_per_bit": data_energy + clock_energy / 8,
        "margin_mv": margin * 1e3,
        "data_lane_pj_per_bit": data_energy,
        "clock_lane_pj_per_bit": clock_energy,
        "sampled_bits": instants.size,
        "aperture_ps": delay * 1e12,
        "far_clock_edge_faults": faults,
        "far_clock_periods": periods,
        "far_clock_rise_ps": float(rise.max()) * 1e12,
        "lobe_area_mv_ps": float(np.median(areas)) * 1e15,
        "lobe_area_min_mv_ps": float(np.min(areas)) * 1e15,
        "lobe_width_ps": float(np.median(widths)) * 1e12,
    }, order


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--delay", type=int, default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/lane/CORNER)")
    parser.add_argument("--words", type=int, default=COMPARED_WORDS, help="compared words, by hand only")
    args = parser.parse_args(argv)
    ctx = benchkit.Context("lane", args.corner, args.workdir)
    ctx.blocks(benchkit.LEAVES)
    for level in ("tx_lane", "rx_lane", "rx_clock"):
        benchkit.netcheck.check_level((ROOT / "analog" / "levels" / f"{level}.sp").read_text(), level)
    codes = dict(CODES, delay=DELAY_CODE[ctx.corner] if args.delay is None else args.delay)
    if os.environ.get("SIGNOFF_DIR") and args.words != COMPARED_WORDS:
        raise benchkit.BenchError("the compared length is fixed under signoff")
    words = SETTLE_WORDS + PIPELINE_WORDS + args.words + 1
    sample_delay, _, _ = aperture.measure(ctx)
    (ctx.workdir / "aperture_ps.txt").write_text(f"{sample_delay * 1e12:.3f}\n")
    text, data_bits, stop = deck_text(ctx, codes, words)
    wave = ctx.run_deck("lane", text)
    figures, order = measure(wave, ctx, data_bits, stop, sample_delay, args.words)
    benchkit.report(f"corner {ctx.corner}, transistors, codes {codes}, demux word order {order}", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("lane", main))
