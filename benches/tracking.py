"""Mission-mode tracking of the delay code against the replica ring's frequency."""
import math
from fractions import Fraction
from typing import NamedTuple

import benchkit

CODE_MAX = 127


class Move(NamedTuple):
    code: int
    clipped: bool
    target: float


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, Fraction)):
        raise benchkit.BenchError(f"{name} must be a number, not {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise benchkit.BenchError(f"{name} is not finite")
    return Fraction(value)


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise benchkit.BenchError(f"{name} must be a whole code, not {value!r}")
    if not 0 <= value <= CODE_MAX:
        raise benchkit.BenchError(f"{name} {value} is outside 0 to {CODE_MAX}")
    return value


def _inputs(c0, f0, f1, k):
    c0 = _code("trained code", c0)
    f0 = _number("trained frequency", f0)
    f1 = _number("present frequency", f1)
    k = _number("fixed part K", k)
    if f0 <= 0 or f1 <= 0:
        raise benchkit.BenchError("ring frequencies must be positive")
    if k < 0:
        raise benchkit.BenchError("the fixed part K must not be negative")
    return c0, f0, f1, k


def _target(c0, f0, f1, k):
    return (k + c0) * f1 / f0 - k


def target(c0, f0, f1, k):
    """Code that holds the path when the ring has moved from f0 to f1: (K + c0) f1/f0 - K."""
    return float(_target(*_inputs(c0, f0, f1, k)))


def _settle(current, goal):
    # Half a step off moves the code, so a half rounds away from the present code.
    offset = goal - current
    if abs(offset) < Fraction(1, 2):
        return current, False
    whole = math.floor(abs(offset) + Fraction(1, 2))
    code = current + (whole if offset > 0 else -whole)
    if code < 0:
        return 0, True
    if code > CODE_MAX:
        return CODE_MAX, True
    return code, False


def track(c0, f0, f1, k, current=None):
    """The code the tracker moves to from `current` (default c0), saturated at 0 and 127 with a flag."""
    c0, f0, f1, k = _inputs(c0, f0, f1, k)
    current = c0 if current is None else _code("present code", current)
    goal = _target(c0, f0, f1, k)
    code, clipped = _settle(current, goal)
    return Move(code, clipped, float(goal))


def estimate_k(code_a, path_a, code_b, path_b):
    """Fixed part K in steps and the step from path delays at two codes, path = step (K + code)."""
    code_a = _code("first code", code_a)
    code_b = _code("second code", code_b)
    path_a = _number("first path delay", path_a)
    path_b = _number("second path delay", path_b)
    if code_a == code_b:
        raise benchkit.BenchError("K needs two different codes")
    if path_a <= 0 or path_b <= 0:
        raise benchkit.BenchError("path delays must be positive")
    step = (path_b - path_a) / (code_b - code_a)
    if step <= 0:
        raise benchkit.BenchError("the path does not grow with the code")
    return float(path_a / step - code_a), float(step)
