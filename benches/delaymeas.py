"""Delay-line measurements: one edge followed along the taps, code steps, skew trim and edge rates."""
import numpy as np

import lanemeas

MeasurementError = lanemeas.MeasurementError


def follow(start, hops, limit):
    """Times of one edge at each node of a path.

    hops holds, for each node in turn, the crossing times of the direction the edge takes
    there. The edge is the first crossing after its time at the node before, and it must
    come within limit of it, or the edge was lost.
    """
    times = []
    previous = start
    for index, crossings in enumerate(hops):
        crossings = np.asarray(crossings, dtype=float)
        later = crossings[crossings > previous]
        if not later.size or later[0] - previous > limit:
            raise MeasurementError(f"the edge launched at {start * 1e12:.1f} ps is lost at hop {index + 1}")
        previous = later[0]
        times.append(previous)
    return np.array(times)


def first_either(start, rising, falling, limit):
    """First crossing after start in either direction, as (time, +1 or -1)."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    up = rising[rising > start]
    down = falling[falling > start]
    candidates = []
    if up.size:
        candidates.append((up[0], +1))
    if down.size:
        candidates.append((down[0], -1))
    if not candidates:
        raise MeasurementError(f"no crossing after {start * 1e12:.1f} ps")
    time, direction = min(candidates)
    if time - start > limit:
        raise MeasurementError(f"no crossing within {limit * 1e12:.0f} ps after {start * 1e12:.1f} ps")
    return time, direction


def check_edge_count(followed, crossings, start, stop, name):
    """Every crossing of a node inside the window must belong to a followed edge, so no glitch is skipped."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    followed = np.asarray(followed, dtype=float)
    followed = followed[(followed >= start) & (followed <= stop)]
    if inside.size != followed.size or not np.allclose(np.sort(inside), np.sort(followed), rtol=0, atol=1e-15):
        raise MeasurementError(f"{name} has {inside.size} crossings where {followed.size} edges passed")


def steps(delays):
    """Steps between neighbouring codes of a delay curve."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise MeasurementError("a delay curve needs two or more codes")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("a delay curve holds a value that is not finite")
    return np.diff(delays)


def sweep_figures(curves):
    """Largest and smallest step and the smaller range over the given delay curves (seconds in, ps out)."""
    if not curves:
        raise MeasurementError("no delay curve")
    sizes = {len(curve) for curve in curves.values()}
    if len(sizes) != 1:
        raise MeasurementError("the delay curves differ in length")
    step_max, step_min, spans = -np.inf, np.inf, []
    worst = {}
    for name, curve in curves.items():
        difference = steps(curve)
        if difference.max() > step_max:
            step_max = difference.max()
            worst["max"] = (name, int(np.argmax(difference)))
        if difference.min() < step_min:
            step_min = difference.min()
            worst["min"] = (name, int(np.argmin(difference)))
        spans.append(curve[-1] - curve[0])
    return {"step_max_ps": step_max * 1e12, "step_min_ps": step_min * 1e12,
            "range_ps": min(spans) * 1e12}, worst


def skew_figures(values, delays):
    """Skew trim against its signed code: delays of the odd clock for each code, taken against code 0."""
    values = list(values)
    delays = np.asarray(delays, dtype=float)
    if values != list(range(-8, 8)):
        raise MeasurementError("the skew trim needs codes -8 to +7 in order")
    if delays.shape != (16,) or not np.all(np.isfinite(delays)):
        raise MeasurementError("the skew trim needs one finite delay for each of its 16 codes")
    skew = delays - delays[values.index(0)]
    difference = np.diff(skew)
    return {"skew_range_ps": min(-skew[0], skew[-1]) * 1e12,
            "skew_low_ps": skew[0] * 1e12,
            "skew_high_ps": skew[-1] * 1e12,
            "skew_step_max_ps": difference.max() * 1e12,
            "skew_step_min_ps": difference.min() * 1e12}


def transition_max(t, v, low, high, start, stop):
    """Slowest low-to-high or high-to-low transition of a node inside a window."""
    rising = lanemeas.transition_times(t, v, low, high, start, stop)
    falling = lanemeas.transition_times(t, -np.asarray(v, dtype=float), -high, -low, start, stop)
    return max(rising.max(), falling.max())


def quiet_margin(switch, crossings):
    """Distance from a switching instant to the nearest edge of a node."""
    crossings = np.asarray(crossings, dtype=float)
    if not crossings.size:
        raise MeasurementError("a node without edges cannot be checked")
    return float(np.min(np.abs(crossings - switch)))
