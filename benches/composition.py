#!/usr/bin/env python3
"""Slicer input of the model's composition against a transistor run of the same TX pulses, every phase and polarity."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import characterise  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402

NAME = "composition"
PS = characterise.PS
UI = characterise.UI

# each measured pulse's trailing lobe, which carries its bit, from its slot start
WINDOW = (100e-12, 300e-12)


def lobe(t, v, begin, end, sign=+1):
    """Value and time of the largest data-signed value within [begin, end), for a bit of the given sign."""
    t = np.asarray(t, dtype=float)
    inside = (t >= begin) & (t < end)
    if np.count_nonzero(inside) < 3:
        raise benchkit.BenchError("the lobe window holds too few samples")
    value, time = characterise.signed_peak(t[inside], np.maximum(sign * np.asarray(v, dtype=float)[inside], 0))
    if value <= 0:
        raise benchkit.BenchError("no lobe of the bit's sign in the window")
    return value, time


def compare(ctx, params):
    """Peak and rising zero crossing of every measured pulse's lobe, each phase and polarity, in the model
    and in the transistor run, as {(bit, phase): {name: (peak, crossing after the slot start)}}.

    The transistor run's slicers are clocked at the model's lobe peak, as in the lane, because a
    clocked slicer loads its input more than one held in reset, and the model's response carries that.
    """
    first = characterise.slot_start(0)
    one = characterise.model_slicer(params, "long", [1], 400)
    text, stop = characterise.tx_deck(ctx, "long", receiver=True, sample=float(np.argmax(one)) * PS)
    wave = ctx.run_deck("tx_long", text, ctx.workdir)
    t = characterise.finished(wave, stop, "the composition run")
    length = int((stop - first) / PS)
    grid = first + np.arange(length) * PS
    model = characterise.model_slicer(params, "long", characterise.TX_BITS, length) * 1e-3
    circuit = wave["v(sl_p)"] - wave["v(sl_n)"]

    found = {}
    for (bit, phase), slot in characterise.TX_SLOTS.items():
        start = characterise.slot_start(slot)
        found[(bit, phase)] = {}
        for name, times, trace in (("model", grid, model), ("transistors", t, circuit)):
            value, time = lobe(times, trace, start + WINDOW[0], start + WINDOW[1], 1 if bit else -1)
            offset = lanemeas.lobe_offsets(times, trace, [time], [bit])[0]
            found[(bit, phase)][name] = (value, time - offset - start)
    return found, spice.CPU_SECONDS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--params", default=None, help="params file (default build/characterise/CORNER/model_params.txt)")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    ctx = characterise.ScaledContext(benchkit.Context(NAME, args.corner, args.workdir, cells=characterise.CELLS), 1)
    path = pathlib.Path(args.params) if args.params else benchkit.ROOT / "build" / "characterise" / ctx.corner / "model_params.txt"
    params = characterise.read_params(path)
    found, cpu = compare(ctx, params)
    print(f"# corner {ctx.corner}: every phase's one and zero in the long-stack TX run with clocked slicers, each lobe's"
          f" peak and rising zero crossing from its slot start; ngspice {sum(cpu.values()):.1f} CPU-s")
    worst = {"peak_difference_pct": 0.0, "time_difference_ps": 0.0}
    for (bit, phase), lobes in sorted(found.items()):
        for name, (value, time) in lobes.items():
            print(f"{name}_ph{phase}_{'one' if bit else 'zero'}_peak_mv = {value * 1e3:.2f}")
            print(f"{name}_ph{phase}_{'one' if bit else 'zero'}_crossing_ps = {time * 1e12:.2f}")
        model, circuit = lobes["model"], lobes["transistors"]
        differences = {"peak_difference_pct": (model[0] / circuit[0] - 1) * 100,
                       "time_difference_ps": (model[1] - circuit[1]) * 1e12}
        for key, value in differences.items():
            if abs(value) > abs(worst[key]):
                worst[key] = value
    benchkit.report("model minus transistors, the largest over the phases and polarities", worst)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard(NAME, main))
