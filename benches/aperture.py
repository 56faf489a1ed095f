"""Slicer aperture: how long after its clock crosses mid-supply a slicer takes its sample.

The slicer is fed differential steps through ac_couple, one step a cycle, each at its
own offset from the clock edge and in alternating directions. A step that lands before
the sampling instant decides the new level. The instant is where that flips.
"""
import numpy as np

import benchkit
import lanemeas
import spice

PERIOD = 200e-12
FIRST_EDGE = 600e-12
OFFSETS = np.arange(-40, 42, 2) * 1e-12
STEP_VOLTS = 0.08
STEP_EDGE = 4e-12


def deck_text(ctx):
    points_p, points_n = [(0.0, 0.0)], [(0.0, 0.0)]
    level = -1
    cycles = []
    for index, offset in enumerate(np.repeat(OFFSETS, 2)):
        edge = FIRST_EDGE + index * PERIOD
        when = edge + offset
        new = -level
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append((when - STEP_EDGE / 2, sign * level * STEP_VOLTS / 2))
            points.append((when + STEP_EDGE / 2, sign * new * STEP_VOLTS / 2))
        cycles.append((edge, new))
        level = new
    stop = FIRST_EDGE + (len(cycles) + 1) * PERIOD
    text = lambda points: " ".join(f"{t:.5e} {v:.4g}" for t, v in points)  # noqa: E731
    lines = [
        "* Slicer aperture: steps through ac_couple at set offsets from the clock edge",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        "Vdd vdd 0 {vdd}",
        f"Vp src_p 0 PWL({text(points_p)})",
        f"Vn src_n 0 PWL({text(points_n)})",
        "Rp src_p in_p 200",
        "Rn src_n in_n 200",
        "Xcouple in_p in_n 0 sl_p sl_n vdd 0 ac_couple",
        f"Vck ck_src 0 PULSE(0 {{vdd}} {FIRST_EDGE - 7.5e-12:.4e} 15p 15p 85p 200p)",
        f"Vckb ckb_src 0 PULSE({{vdd}} 0 {FIRST_EDGE - 7.5e-12:.4e} 15p 15p 85p 200p)",
        "Rck ck_src ck 100",
        "Rckb ckb_src ckb 100",
        "Xslicer sl_p sl_n ck 0 0 0 0 0 0 q qb vdd 0 slicer",
        "Xload q ck ckb 0 0 o0 o1 o2 o3 vdd 0 demux1to4",
        ".options method=trap reltol=1e-3 rshunt=1e9",
        f".tran 1p {stop:.4e}",
        ".control",
        "run",
        "write aperture.raw v(sl_p) v(sl_n) v(ck) v(q)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", cycles


def flip_offset(offsets, before):
    """The offset where 'the step came before the sample' turns from true to false."""
    offsets = np.asarray(offsets, dtype=float)
    before = np.asarray(before)
    if offsets.size < 4 or offsets.shape != before.shape:
        raise lanemeas.MeasurementError("the aperture scan needs matching offsets and decisions")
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


def measure(ctx):
    """Sampling instant of the slicer after its clock's mid-supply crossing, in seconds."""
    text, cycles = deck_text(ctx)
    folder = ctx.workdir / "aperture"
    folder.mkdir(exist_ok=True)
    deck = folder / "aperture.sp"
    deck.write_text(text)
    spice.run(deck, folder, ctx.spiceinit)
    wave = spice.read_raw(folder / "aperture.raw")
    t = wave["time"]
    diff = wave["v(sl_p)"] - wave["v(sl_n)"]
    clock = lanemeas.crossings(t, wave["v(ck)"], ctx.vdd / 2, +1)
    offsets, before = [], []
    for edge, new in cycles:
        near = clock[np.abs(clock - edge) < 40e-12]
        if near.size != 1:
            raise benchkit.BenchError(f"no single clock edge near {edge:.3e} s")
        direction = +1 if new > 0 else -1
        steps = lanemeas.crossings(t, diff, 0.0, direction)
        steps = steps[np.abs(steps - edge) < 60e-12]
        if steps.size != 1:
            raise benchkit.BenchError(f"no single input step near {edge:.3e} s")
        decided = int(np.interp(edge + 150e-12, t, wave["v(q)"]) > ctx.vdd / 2)
        offsets.append(steps[0] - near[0])
        before.append(int(decided == (1 if new > 0 else 0)))
    offsets = np.round(np.array(offsets) / 1e-12) * 1e-12
    return flip_offset(offsets, before), np.array(offsets), np.array(before)
