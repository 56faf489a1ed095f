#!/usr/bin/env python3
"""Pulse height at the slicer input: driver at long codes, long coils with aggressors, preamp, coupling, slicers."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import lanemeas  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
WORD = 8 * UI
CELLS = ["ser8to4", "ser4to1", "pulse_gen", "coil_driver", "preamp", "ac_couple", "slicer"]
SETTLE_WORDS = 3
BURST_WORDS = 6

# a one gives a positive trailing lobe at the slicer input, because the preamp inverts
POLARITY = +1
SLICER_CLOCK_DELAY = 26e-12


def deck_text(ctx, words):
    stop = (words + 1) * WORD + txbench.START
    data_bits = lanemeas.prbs7(8 * words, state=0x7F)
    aggressor1 = lanemeas.prbs7(8 * words + 8, state=0x35)
    aggressor2 = lanemeas.prbs7(8 * words + 8, state=0x4A)
    codes = {"drive": txbench.LONG_DRIVE, "width": txbench.LONG_WIDTH}
    clock_phase = txbench.START + txbench.AGGRESSOR_PHASE + SLICER_CLOCK_DELAY
    parts = [
        "* Gelic pulse: long-stack coils into preamp, coupling and both slicers",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        f".include {ROOT / 'analog' / 'levels' / 'tx_lane.sp'}",
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        "Vtx vdd_tx 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        txbench.clock_sources(),
        txbench.tx_instance("txd", "vdd_tx", txbench.word_sources("txd", data_bits), codes, "dtx_a", "dtx_b"),
        "Xdata_coils dtx_a dtx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        txbench.aggressor_sources("ag1", aggressor1),
        txbench.aggressor_sources("ag2", aggressor2),
        "",
        "* receiver: preamp, coupling and both slicers as its load",
        "Xpreamp rx_a rx_b pre_p pre_n vdd_rx 0 preamp",
        "Xcouple pre_p pre_n 0 sl_p sl_n vdd_rx 0 ac_couple",
        "Xeven sl_p sl_n sck 0 0 0 0 0 0 qe qeb vdd_rx 0 slicer",
        "Xodd sl_p sl_n sckb 0 0 0 0 0 0 qo qob vdd_rx 0 slicer",
        "* slicer clocks at 5 GHz through 100 ohm, near the trailing-lobe peak",
        f"Vsck sck_src 0 PULSE(0 {{vdd}} {clock_phase - 7.5e-12:.4e} 15p 15p 85p 200p)",
        f"Vsckb sckb_src 0 PULSE(0 {{vdd}} {clock_phase + UI - 7.5e-12:.4e} 15p 15p 85p 200p)",
        "Rsck sck_src sck 100",
        "Rsckb sckb_src sckb 100",
        "",
        benchkit.OPTIONS,
        f".tran {benchkit.STEP} {stop:.4e}",
        ".control",
        "run",
        "write pulse.raw v(sl_p) v(sl_n) v(xtxd.strobe) v(xdata_coils.tx_m) v(dtx_b)",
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


def trailing_lobes(t, diff, centres, bits, polarity=POLARITY):
    """Peak, area and width of the trailing lobe after each pulse centre, signed by its bit."""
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


def measure(wave, ctx, data_bits, stop):
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    centres, ends = strobe_centres(t, wave["v(xtxd.strobe)"], ctx.vdd)
    start = txbench.START + SETTLE_WORDS * WORD
    keep = (centres >= start) & (centres < stop - UI)
    centres, ends = centres[keep], ends[keep]
    if centres.size < 16:
        raise benchkit.BenchError(f"only {centres.size} strobes in the burst")

    # bits as the coil current carried them, checked against the stream
    coil = wave["v(xdata_coils.tx_m)"] - wave["v(dtx_b)"]
    sent = (np.interp(ends, t, coil) > 0).astype(int)
    pattern = lanemeas.prbs7(127, state=0x7F)
    errors, _, _ = lanemeas.compare_bits(pattern, sent)
    if errors:
        raise benchkit.BenchError(f"the driver sent {errors} bits against the stream")

    diff = wave["v(sl_p)"] - wave["v(sl_n)"]
    lobes = trailing_lobes(t, diff, centres, sent)
    worst = int(np.argmin(lobes[:, 0]))
    return {
        "peak_mv": lobes[worst, 0] * 1e3,
        "lobe_area_mv_ps": lobes[worst, 1] * 1e15,
        "lobe_width_ps": lobes[worst, 2] * 1e12,
        "peak_median_mv": float(np.median(lobes[:, 0])) * 1e3,
        "pulses": centres.size,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    ctx = benchkit.Context("pulse", args.corner)
    ctx.blocks(CELLS)
    benchkit.netcheck.check_level((ROOT / "analog" / "levels" / "tx_lane.sp").read_text(), "tx_lane")
    text, data_bits, stop = deck_text(ctx, SETTLE_WORDS + BURST_WORDS + 1)
    wave = ctx.run_deck("pulse", text)
    figures = measure(wave, ctx, data_bits, stop)
    benchkit.report(f"corner {ctx.corner}, transistors, drive {txbench.LONG_DRIVE}, width {txbench.LONG_WIDTH}", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("pulse", main))
