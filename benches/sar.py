"""Offset calibration SAR of one slicer, one majority decision a step, as the training sequencer runs it."""
import dataclasses

import benchkit

MAGNITUDE_BITS = 5
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1
STEPS = 1 + MAGNITUDE_BITS


@dataclasses.dataclass(frozen=True)
class State:
    """step 0 decides the sign; steps 1 to 5 try magnitude bits 16, 8, 4, 2 and 1; step 6 is done.

    negative and magnitude are what the slicer holds for the next decision, so a trial bit is already in them.
    """
    step: int = 0
    negative: bool = False
    magnitude: int = 0
    cal_fail: bool = False

    @property
    def done(self):
        return self.step == STEPS

    @property
    def code(self):
        return -self.magnitude if self.negative else self.magnitude

    def bits(self):
        """Trim port levels t0..t5: magnitude LSB first, sign last."""
        return benchkit.code_bits(self.magnitude, MAGNITUDE_BITS) + [int(self.negative)]


START = State()


def majority(samples):
    """1 when more than half of the samples are 1; an even count needs a strict majority of ones."""
    try:
        values = list(samples)
    except TypeError:
        values = []
    if not values or any(isinstance(value, bool) or value not in (0, 1) for value in values):
        raise benchkit.BenchError(f"majority needs samples of 0 or 1, got {values!r}")
    return int(2 * sum(values) > len(values))


def step(state, decision):
    """Next state after one majority decision taken at state's code.

    A positive code raises the slicer's threshold. At code 0 a one means the threshold sits below zero, so the
    code goes positive; each later bit is kept while the output still repeats the sign decision.
    """
    if not isinstance(state, State):
        raise benchkit.BenchError(f"not a SAR state: {state!r}")
    if decision not in (0, 1) or isinstance(decision, bool):
        raise benchkit.BenchError(f"a SAR decision is 0 or 1, got {decision!r}")
    if state.done:
        raise benchkit.BenchError("the SAR has already finished")
    if not 0 <= state.step < STEPS or not 0 <= state.magnitude <= FULL_SCALE:
        raise benchkit.BenchError(f"garbled SAR state {state!r}")

    if state.step == 0:
        if state.magnitude != 0 or state.negative:
            raise benchkit.BenchError(f"the sign is decided at code +0, not {state.code}")
        return State(step=1, negative=decision == 0, magnitude=1 << (MAGNITUDE_BITS - 1))

    trial = 1 << (MAGNITUDE_BITS - state.step)
    if not state.magnitude & trial:
        raise benchkit.BenchError(f"step {state.step} holds no trial bit in magnitude {state.magnitude}")
    one_sided = decision == (0 if state.negative else 1)
    magnitude = state.magnitude if one_sided else state.magnitude & ~trial
    if state.step == MAGNITUDE_BITS:
        return State(step=STEPS, negative=state.negative, magnitude=magnitude,
                     cal_fail=one_sided and magnitude == FULL_SCALE)
    return State(step=state.step + 1, negative=state.negative, magnitude=magnitude | (trial >> 1))


def run(decide, start=START):
    """Run the SAR to the end with decide(state) giving the majority decision at each state; return all states."""
    states = [start]
    while not states[-1].done:
        states.append(step(states[-1], decide(states[-1])))
    return states
