#!/usr/bin/env python3
"""Bench delay and skew codes of the lane from a short scan of the sampling phase, run by hand."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import aperture  # noqa: E402
import benchkit  # noqa: E402
import lane  # noqa: E402
import lanemeas  # noqa: E402
import txbench  # noqa: E402

UI = lanemeas.UI
OFFSETS = np.arange(-40, 40.5, 0.5) * 1e-12


def expected(t, diff, times, pattern):
    """The bit each instant should give, aligned to the pattern by the slicer input's sign."""
    decided = (np.interp(times, t, diff) > 0).astype(int)
    errors, _, lag = lanemeas.compare_bits(pattern, decided)
    return lanemeas.expected_bits(pattern, lag, times.size), errors


def best_offsets(t, diff, even, odd, pattern, offsets=OFFSETS):
    """Shift of the even slicer's clock and the odd slicer's extra shift, each at its largest smallest input."""
    if even.size < 8 or odd.size < 8:
        raise benchkit.BenchError("too few sampling instants for a phase scan")
    times = np.concatenate([even, odd])
    order = np.argsort(times)
    aligned = []
    for shift in offsets:
        bits, errors = expected(t, diff, times[order] + shift, pattern)
        aligned.append((errors, shift, bits))
    errors, _, bits = min(aligned, key=lambda item: (item[0], abs(item[1])))
    if errors:
        raise benchkit.BenchError(f"no shift of the sampling phase takes every bit right ({errors} wrong)")
    bits = bits[np.argsort(order)]
    even_bits, odd_bits = bits[:even.size], bits[even.size:]

    def smallest(when, bits):
        return [float(lanemeas.signed_samples(t, diff, when + shift, bits).min()) for shift in offsets]

    even_scan, odd_scan = smallest(even, even_bits), smallest(odd, odd_bits)
    even_shift = float(offsets[int(np.argmax(even_scan))])
    odd_shift = float(offsets[int(np.argmax(odd_scan))])
    return even_shift, odd_shift - even_shift, min(max(even_scan), max(odd_scan))


def codes_for(codes, shift, extra, step, skew_step):
    """New delay and skew codes for a shift of both clocks and an extra shift of the odd clock."""
    if step <= 0 or skew_step <= 0:
        raise benchkit.BenchError("the delay and skew steps must be positive")
    delay = int(np.clip(codes["delay"] + round(shift / step), 0, 127))
    skew = int(np.clip(codes["skew"] + round(extra / skew_step), -8, 7))
    return delay, skew


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--delay", type=int, required=True)
    parser.add_argument("--skew", type=int, default=0)
    parser.add_argument("--step-ps", type=float, required=True, help="delay step at the corner, from the delay bench")
    parser.add_argument("--skew-step-ps", type=float, required=True, help="skew step at the corner, from the delay bench")
    parser.add_argument("--words", type=int, default=8, help="scanned words after the settling words")
    args = parser.parse_args(argv)
    ctx = benchkit.Context("lanecodes", args.corner)
    codes = dict(lane.CODES, delay=args.delay, skew=args.skew)

    phase, latency = txbench.victim_timing(ctx, codes)
    slicers = aperture.measure(ctx)
    words = lane.SETTLE_WORDS + args.words + 1
    text, _, _, stop = lane.deck_text(ctx, codes, words, (phase, latency))
    wave = lane.run_lane(ctx, text)
    t, vectors = lane.traces(wave, ["v(xrx.sl_p)", "v(xrx.sl_n)", "v(xrx.ck)", "v(xrx.ckb)"])
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the scan stopped at {t[-1]:.3e} s of {stop:.3e} s")
    diff = vectors["v(xrx.sl_p)"] - vectors["v(xrx.sl_n)"]
    start = txbench.START + lane.SETTLE_WORDS * lane.WORD
    end = stop - 2 * UI
    even = lanemeas.crossings(t, vectors["v(xrx.ck)"], ctx.vdd / 2, +1) + slicers["even"]
    odd = lanemeas.crossings(t, vectors["v(xrx.ckb)"], ctx.vdd / 2, +1) + slicers["odd"]
    even = even[(even >= start - OFFSETS[0]) & (even < end - OFFSETS[-1])]
    odd = odd[(odd >= start - OFFSETS[0]) & (odd < end - OFFSETS[-1])]
    shift, extra, smallest = best_offsets(t, diff, even, odd, lanemeas.prbs7(127))
    delay, skew = codes_for(codes, shift, extra, args.step_ps * 1e-12, args.skew_step_ps * 1e-12)
    benchkit.report(f"corner {ctx.corner}, transistors, scanned at delay {args.delay} and skew {args.skew}", {
        "shift_ps": shift * 1e12,
        "odd_shift_ps": extra * 1e12,
        "scan_smallest_mv": smallest * 1e3,
        "delay_code": delay,
        "skew_code": skew,
    })
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("lanecodes", main))
