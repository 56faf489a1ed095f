"""Behavioural source lines evaluated in numpy, as ngspice evaluates them."""
import re

import numpy as np


def extrapolated(x, *pairs):
    """ngspice's pwl(): linear between points and carried on along the end segments."""
    times, values = np.array(pairs[0::2]), np.array(pairs[1::2])
    inside = np.interp(x, times, values)
    before = values[0] + (x - times[0]) * (values[1] - values[0]) / (times[1] - times[0])
    after = values[-1] + (x - times[-1]) * (values[-1] - values[-2]) / (times[-1] - times[-2])
    return np.where(x < times[0], before, np.where(x > times[-1], after, inside))


def evaluate(line, t, vdd=0.7):
    """Value of a behavioural source line at the times t, with {expr} parameters of vdd."""
    name, node, ground, expression = line.split(maxsplit=3)
    assert name.startswith("B") and ground == "0" and expression.startswith("V=")
    expression = re.sub(r"\{([^}]*)\}", lambda match: repr(eval(match.group(1), {"vdd": vdd})), expression[2:])
    functions = {"time": t, "floor": np.floor, "min": np.minimum, "max": np.maximum,
                 "u": lambda x: (x > 0).astype(float), "pwl": extrapolated}
    return eval(expression, functions)
