"""Measurements on lane waveforms: PRBS7, bit comparison, edges, energy, margin and lobes."""
import numpy as np

UI = 100e-12


class MeasurementError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """PRBS7 bits for x^7 + x^6 + 1, so b[n] = b[n-6] ^ b[n-7]."""
    if not 0 < state < 128:
        raise MeasurementError("PRBS7 state must be 1 to 127")
    register = [(state >> index) & 1 for index in range(7)]
    bits = []
    for _ in range(count):
        new = register[5] ^ register[6]
        bits.append(register[6])
        register = [new] + register[:6]
    return np.array(bits, dtype=int)


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("a trace needs matching time and value arrays of two or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError("a trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time must not run backwards")
    return t, v


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (+1) or falling (-1), by linear interpolation."""
    t, v = _check_trace(t, v)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(t, v, low, high):
    """Rising and falling edges of a logic signal with hysteresis between low and high.

    An edge is timed where the signal crosses the midpoint, and counts only once the
    signal has gone from beyond one threshold to beyond the other.
    """
    t, v = _check_trace(t, v)
    if not low < high:
        raise MeasurementError("edges need low < high")
    middle = 0.5 * (low + high)
    rising, falling = [], []
    state = None
    last_middle = None
    for index in range(1, t.size):
        if (v[index - 1] - middle) * (v[index] - middle) <= 0 and v[index] != v[index - 1]:
            last_middle = t[index - 1] + (middle - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])
        if v[index] >= high and state != 1:
            if state == 0 and last_middle is not None:
                rising.append(last_middle)
            state = 1
        elif v[index] <= low and state != 0:
            if state == 1 and last_middle is not None:
                falling.append(last_middle)
            state = 0
    return np.array(rising), np.array(falling)


def edge_faults(rising, falling, period, start, stop):
    """Missing or extra edges: every period from start must hold one rising and one falling edge."""
    if stop - start < period:
        raise MeasurementError("the window is shorter than one period")
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    faults = 0
    # A window of exactly n periods can come out a hair short in floating point, so the count is rounded.
    periods = int(np.floor((stop - start) / period + 1e-6))
    for index in range(periods):
        left = start + index * period
        right = left + period
        faults += abs(int(np.count_nonzero((rising >= left) & (rising < right))) - 1)
        faults += abs(int(np.count_nonzero((falling >= left) & (falling < right))) - 1)
    return faults, periods


def transition_times(t, v, low, high, start, stop):
    """20 to 80 % style rise times: from each crossing of low to the next crossing of high."""
    up_low = crossings(t, v, low, +1)
    up_high = crossings(t, v, high, +1)
    times = []
    for begin in up_low[(up_low >= start) & (up_low < stop)]:
        later = up_high[up_high > begin]
        if later.size:
            times.append(later[0] - begin)
    if not times:
        raise MeasurementError("no complete rising edge in the window")
    return np.array(times)


def compare_bits(pattern, received):
    """Errors of a received stream against a periodic pattern, at the best of every lag."""
    pattern = np.asarray(pattern)
    received = np.asarray(received)
    if pattern.size == 0 or received.size == 0:
        raise MeasurementError("nothing to compare")
    for name, bits in (("pattern", pattern), ("received", received)):
        if not np.all((bits == 0) | (bits == 1)):
            raise MeasurementError(f"the {name} stream holds a value that is not a bit")
    best = None
    for lag in range(pattern.size):
        expected = pattern[(lag + np.arange(received.size)) % pattern.size]
        errors = int(np.count_nonzero(expected != received))
        if best is None or errors < best[0]:
            best = (errors, lag)
    return best[0], received.size, best[1]


def expected_bits(pattern, lag, count):
    pattern = np.asarray(pattern)
    return pattern[(lag + np.arange(count)) % pattern.size]


def energy_pj_per_bit(t, current, vdd, start, stop, bits):
    """Supply energy over [start, stop] divided by bits; current is drawn from the supply, so positive."""
    t, current = _check_trace(t, current)
    if bits <= 0 or vdd <= 0 or stop <= start:
        raise MeasurementError("energy needs bits > 0, vdd > 0 and a window")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError("the energy window lies outside the trace")
    grid = np.linspace(start, stop, 20001)
    charge = np.trapezoid(np.interp(grid, t, current), grid)
    if charge <= 0:
        raise MeasurementError("the supply delivered no charge; the current sign is wrong")
    return vdd * charge / bits * 1e12


def signed_samples(t, v, times, bits, polarity=1):
    """Slicer input at each sampling instant, signed by the bit it should give."""
    t, v = _check_trace(t, v)
    times = np.asarray(times, dtype=float)
    bits = np.asarray(bits)
    if times.size != bits.size or times.size == 0:
        raise MeasurementError("one sampling instant is needed for each bit")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("a sampling instant lies outside the trace")
    sign = polarity * (2 * bits - 1)
    return np.interp(times, t, v) * sign


def margin(t, v, times, bits, polarity=1):
    """The smallest data-signed slicer input over the compared bits."""
    return float(np.min(signed_samples(t, v, times, bits, polarity)))


def lobe(t, v, centre, sign):
    """Peak, area and width at half height of the lobe of the given sign that holds centre."""
    t, v = _check_trace(t, v)
    if sign not in (1, -1):
        raise MeasurementError("a lobe sign is +1 or -1")
    signed = sign * v
    index = int(np.searchsorted(t, centre))
    if index <= 0 or index >= t.size or signed[index] <= 0:
        raise MeasurementError("no lobe of that sign at the given instant")
    left = index
    while left > 0 and signed[left - 1] > 0:
        left -= 1
    right = index
    while right < t.size - 1 and signed[right + 1] > 0:
        right += 1
    if left == 0 or right == t.size - 1:
        raise MeasurementError("the lobe runs off the trace")
    part = slice(left, right + 1)
    peak_index = left + int(np.argmax(signed[part]))
    peak = float(signed[peak_index])
    area = float(np.trapezoid(signed[part], t[part]))
    half = 0.5 * peak
    rise = crossings(t[part], signed[part], half, +1)
    fall = crossings(t[part], signed[part], half, -1)
    rise = rise[rise <= t[peak_index]]
    fall = fall[fall >= t[peak_index]]
    if rise.size == 0 or fall.size == 0:
        raise MeasurementError("the lobe has no half-height crossings")
    return peak, area, float(fall[0] - rise[-1]), float(t[peak_index])


def lobe_offsets(t, v, times, bits, polarity=1, reach=UI / 2):
    """Each sampling instant less the rising zero crossing of the data-signed lobe it sits on.

    The crossing is where the bit's own doublet turns from its leading lobe to the trailing lobe
    that the slicer samples, 15 to 20 ps ahead of a trained instant. A slicer's kickback bends
    the lobe's top around its own instant, so the top is no mark of the lobe's time; the
    crossing ahead of it moves by about half a picosecond.
    """
    signed = signed_samples(t, v, times, bits, polarity)
    t, v = _check_trace(t, v)
    times = np.asarray(times, dtype=float)
    sign = polarity * (2 * np.asarray(bits) - 1)
    offsets = []
    for when, level, factor in zip(times, signed, sign):
        if level <= 0:
            raise MeasurementError(f"the instant at {when * 1e12:.1f} ps sits on the other sign's lobe")
        index = int(np.searchsorted(t, when, side="right")) - 1
        while index > 0 and factor * v[index] > 0:
            index -= 1
        low, high = factor * v[index], factor * v[index + 1]
        if low > 0 or when - t[index] > reach:
            raise MeasurementError(f"the lobe under the instant at {when * 1e12:.1f} ps has no rising zero crossing"
                                   f" within {reach * 1e12:.0f} ps")
        crossing = t[index] + (0 - low) * (t[index + 1] - t[index]) / (high - low)
        offsets.append(when - crossing)
    return np.array(offsets)
