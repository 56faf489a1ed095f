#!/usr/bin/env python3
"""Slicer offset calibration over mismatch seeds: training frame on the long coils, preamp, cal mute, SAR, residual."""
import argparse
import json
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import lanemeas  # noqa: E402
import sar  # noqa: E402
import spice  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
PERIOD = 2 * UI
EDGE = 15e-12
CELLS = ["preamp", "ac_couple", "slicer"]
INSTANCES = {"xpreamp": "preamp", "xcouple": "ac_couple", "xeven": "slicer", "xodd": "slicer"}
SLICERS = ("even", "odd")

SEEDS = 32
SIGMA = 12e-3
SAMPLES = 3

# bench timing: the even slicer's clock rises through mid-supply at FIRST_EDGE, the odd one a UI later, and each
# decision is read DECISION_DELAY after its edge; at ss the slowest output crossed mid-supply 67 ps after it.
# Both clocks start low, so that the operating point holds no StrongARM half way through a decision. The odd
# clock's first edge has no opposite edge to cancel its kick, so it comes before cal, while the coupling caps
# still hold the slicer inputs. In cal a lone edge kicked them down by 0.11 V, and they took about 1 ns to recover.
FIRST_EDGE = 160e-12
CAL_ON = FIRST_EDGE - 60e-12
SLICER_CLOCK_DELAY = 26e-12
DECISION_DELAY = 85e-12
PAUSE_DELAY = 87e-12
INPUT_WINDOW = 12e-12
STOP = 100e-9

# At 4 ps two seeds took exactly the decisions of a 2 ps run, in 60 % of the CPU time. At ff a 4 ps step
# stopped the run with a time step too small during a slicer's regeneration, and at 3 ps the worst seed's
# untrimmed offset came out 12 mV larger than at 2 and 1.5 ps, which agreed within 0.1 mV. ff runs at 2 ps,
# in about the CPU time of the 3 ps run.
STEP = {"tt": "4p", "ss": "4p", "ff": "2p"}

# The frame and the search select are behavioural sources at ff, which took a sixth of the CPU
# time out (380 against 457 s, run side by side) with the same residual and spread. Their
# breakpoints stay at tt and ss, where the 4 ps step does not resolve the frame's 10 ps edges
# without them: there the worst residual came out 10.4 mV against 6.2 mV.
BEHAVIOURAL = {"ff"}

# offset search at the slicer input, cal off and frame off
# The search source holds the input still between the even and odd trials. Through 1 and 3 kOhm, nearer the
# coupling network's own impedance, one threshold moved by 0.3 and 1.1 mV.
INJECT_OHMS = 100
RESIDUAL_SPAN = 8e-3
RESIDUAL_STEPS = 5
UNTRIMMED_SPAN = 16e-3
UNTRIMMED_STEPS = 5
WIDE_SPAN = 128e-3
WIDE_STEPS = 8

# the untrimmed search is centred where the residual and the calibrated code put it
LSB_GUESS = 2.9e-3

# trim sweep without mismatch, for the datasheet
SWEEP_SPAN = 3e-3
SWEEP_STEPS = 5

# trim figures without mismatch: the steps next to these codes and the range at full scale
POINT_CODES = (1, 15, 16, 30, 31)
POINT_SPAN = 12e-3
POINT_STEPS = 6


PAUSE_LINES = ("simulation interrupted", "tran simulation interrupted")


def pause_removed(lines):
    """Log lines without the report of a pause at a stop condition.

    ngspice follows "condition met: stop" with a doAnalyses line that can name a stale error, such as too many
    iterations, although the run reached the stop time; the caller checks that time in the waveform.
    """
    kept = []
    after_stop = False
    for line in lines:
        text = line.strip()
        if "condition met: stop" in text:
            after_stop = True
            continue
        if after_stop and text.startswith("doAnalyses:"):
            after_stop = False
            continue
        if text in PAUSE_LINES:
            continue
        if text:
            after_stop = False
        kept.append(line)
    return "".join(kept)


class Session:
    """One interactive ngspice process on one deck; every command's output is logged and checked."""

    def __init__(self, deck, folder, spiceinit, log_name):
        env = dict(os.environ)
        env["SPICE_USERINIT_DIR"] = str(spiceinit)
        env["OMP_NUM_THREADS"] = "1"
        self.folder = pathlib.Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, env=env, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("")

    def command(self, text):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise spice.SimulationError(f"ngspice ended during: {text.splitlines()[0] if text else 'start'}")
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        spice.check_log(pause_removed(lines))
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


# measurement

def sample_decisions(t, q, edges, delay, vdd):
    """The slicer's output read delay after each clock edge, as 0 or 1."""
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    times = np.asarray(edges, dtype=float) + delay
    if t.ndim != 1 or t.shape != q.shape or t.size < 2 or times.size == 0:
        raise lanemeas.MeasurementError("decisions need a trace and at least one clock edge")
    if times.min() < t[0] or times.max() > t[-1]:
        raise lanemeas.MeasurementError("a decision falls outside the trace")
    levels = np.interp(times, t, q)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise lanemeas.MeasurementError(f"an output sits between logic levels: {levels}")
    return [int(level > 0.5 * vdd) for level in levels]


def input_before(t, diff, edge, window=INPUT_WINDOW):
    """Mean differential input over the window that ends at the clock edge."""
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    if t.ndim != 1 or t.shape != diff.shape or window <= 0:
        raise lanemeas.MeasurementError("the input needs a trace and a positive window")
    if edge - window < t[0] or edge > t[-1]:
        raise lanemeas.MeasurementError("the input window lies outside the trace")
    grid = np.linspace(edge - window, edge, 25)
    return float(np.mean(np.interp(grid, t, diff)))


def threshold(inputs, decisions):
    """Switching point from trials: midway between the largest input that gave 0 and the smallest that gave 1."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.size == 0 or inputs.shape != decisions.shape or not np.all(np.isfinite(inputs)):
        raise lanemeas.MeasurementError("a threshold needs one finite input for each decision")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise lanemeas.MeasurementError("a decision is 0 or 1")
    zeros, ones = inputs[decisions == 0], inputs[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise lanemeas.MeasurementError(
            f"the threshold lies outside the searched inputs, from {inputs.min() * 1e3:.2f} to {inputs.max() * 1e3:.2f} mV, "
            f"all giving {int(decisions[0])}")
    if zeros.max() >= ones.min():
        raise lanemeas.MeasurementError(
            f"decisions are not monotonic: 0 at {zeros.max() * 1e3:.3f} mV, 1 at {ones.min() * 1e3:.3f} mV")
    return 0.5 * (zeros.max() + ones.min())


def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise lanemeas.MeasurementError("the worst of nothing or of a value that is not finite")
    return float(values[int(np.argmax(np.abs(values)))])


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise lanemeas.MeasurementError("a sample sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def trim_steps(thresholds):
    """Steps between neighbouring codes from a map code -> threshold over -31..+31, with +0 and -0 as 0 and -0.0.

    Returns the steps from -31 up to +31 in order, through -0 and +0.
    """
    order = [-code for code in range(sar.FULL_SCALE, 0, -1)] + ["-0", "+0"] + list(range(1, sar.FULL_SCALE + 1))
    missing = [code for code in order if code not in thresholds]
    if missing:
        raise lanemeas.MeasurementError(f"no threshold for codes {missing}")
    values = np.array([thresholds[code] for code in order], dtype=float)
    if not np.all(np.isfinite(values)):
        raise lanemeas.MeasurementError("a threshold is not finite")
    return np.diff(values)


# bench sources

def frame_bits():
    """The training frame: one PRBS7 period and one extra one; the neighbours send the reciprocal polynomial."""
    victim = np.append(lanemeas.prbs7(127, state=0x7F), 1)
    neighbour = np.append(lanemeas.prbs7(127, state=0x7F)[::-1], 1)
    return victim, neighbour


def bridge_source(name, bits, centre0, node_a, node_b, behavioural=False):
    """Bridge-like drive of one TX coil, one bipolar pulse a bit from centre0 on, then both sides low.

    We drive the victim coil this way too, not from the coil driver, whose 130 transistors would more than
    double the cost of every time step for a circuit that only has to put the frame on the coils.
    """
    high, low = [(0.0, 0.0)], [(0.0, 0.0)]
    width, edge = txbench.AGGRESSOR_WIDTH, txbench.AGGRESSOR_EDGE
    for index, bit in enumerate(bits):
        centre = centre0 + index * UI
        begin, end = centre - width / 2, centre + width / 2
        pulse = [(begin - edge / 2, 0.0), (begin + edge / 2, 1.0), (end - edge / 2, 1.0), (end + edge / 2, 0.0)]
        (high if bit else low).extend(pulse)
    return "\n".join([
        f"* {name}: one bipolar pulse a bit through {txbench.AGGRESSOR_OHMS} ohm a side",
        *txbench.side_sources(name, high, low, behavioural),
        f"R{name}_a {name}_a_src {node_a} {{{txbench.AGGRESSOR_OHMS}*res_scale}}",
        f"R{name}_b {name}_b_src {node_b} {{{txbench.AGGRESSOR_OHMS}*res_scale}}",
    ])


def clock_source(name, first_edge):
    """5 GHz clock through 100 ohm, low until its first rising edge."""
    delay = first_edge - EDGE / 2
    return "\n".join([
        f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {UI - EDGE:.4e} {PERIOD:.4e})",
        f"R{name} {name}_src {name} 100",
    ])


def frame_length():
    """Bits of the frame sent during calibration: every pulse ends before the pause that turns cal off."""
    cal_off = FIRST_EDGE + sar.STEPS * SAMPLES * PERIOD
    first = FIRST_EDGE - SLICER_CLOCK_DELAY
    return int((cal_off - first - txbench.AGGRESSOR_WIDTH / 2 - txbench.AGGRESSOR_EDGE) // UI) + 1


def deck_text(ctx, frame=True):
    """The bench deck; with frame the coils carry the training frame through calibration, then rest."""
    victim, neighbour = frame_bits()
    centre0 = FIRST_EDGE - SLICER_CLOCK_DELAY
    behavioural = ctx.values["process"] in BEHAVIOURAL
    count = frame_length() if frame else 0
    if behavioural:
        select = benchkit.pulse_source("select", "select", 0, 1, FIRST_EDGE + 17e-12, 10e-12, 10e-12, 90e-12, PERIOD)
    else:
        select = f"Vselect select 0 PULSE(0 1 {FIRST_EDGE + 17e-12:.4e} 10p 10p 90p {PERIOD:.4e})"
    trims = []
    for slicer in SLICERS:
        for bit in range(6):
            net = f"t{slicer[0]}{bit}"
            trims.append(f"V{net} {net}_src 0 0")
            trims.append(f"R{net} {net}_src {net} 1000")
    parts = [
        "* Gelic offset: training frame on the long coils, preamp, coupling with the cal mute, both slicers",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        "Vrx vdd_rx 0 {vdd}",
        "",
        "* training frame on the victim and both neighbours",
        bridge_source("frame", victim[:count], centre0, "tx_a", "tx_b", behavioural),
        bridge_source("ag1", neighbour[:count], centre0, "ag1_a", "ag1_b", behavioural),
        bridge_source("ag2", np.roll(neighbour, 37)[:count], centre0, "ag2_a", "ag2_b", behavioural),
        "Xcoils tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        "",
        "* receiver",
        "Xpreamp rx_a rx_b pre_p pre_n vdd_rx 0 preamp",
        "Xcouple pre_p pre_n cal sl_p sl_n vdd_rx 0 ac_couple",
        "Xeven sl_p sl_n sck te0 te1 te2 te3 te4 te5 qe qeb vdd_rx 0 slicer",
        "Xodd sl_p sl_n sckb to0 to1 to2 to3 to4 to5 qo qob vdd_rx 0 slicer",
        "",
        "* demux input gates as the slicers' load",
        "Nload_even_n qe sck load_even 0 nmos_rvt l=20n nfin=2",
        "Nload_even_p qe sckb load_even vdd_rx pmos_rvt l=20n nfin=2",
        "Nload_odd_n qo sckb load_odd 0 nmos_rvt l=20n nfin=2",
        "Nload_odd_p qo sck load_odd vdd_rx pmos_rvt l=20n nfin=2",
        "Cload_even load_even 0 {cwire}",
        "Cload_odd load_odd 0 {cwire}",
        "",
        "* slicer clocks at 5 GHz through 100 ohm",
        clock_source("sck", FIRST_EDGE),
        clock_source("sckb", FIRST_EDGE - UI),
        "",
        "* register levels: cal and the two trim codes",
        "Vcal cal_src 0 0",
        "Rcal cal_src cal 1000",
        *trims,
        "",
        "* offset search source, connected only while the threshold is measured",
        "* It holds the even slicer's trial input through the even edge and the odd one's through the odd edge.",
        "* Each trial value is changed at a pause while the other slicer's value is selected.",
        "Vtrial_even trial_even 0 0",
        "Vtrial_odd trial_odd 0 0",
        select,
        "Bsearch_p search_p 0 V = v(xcouple.vcm) + 0.5*(v(trial_even)*(1 - v(select)) + v(trial_odd)*v(select))",
        "Bsearch_n search_n 0 V = v(xcouple.vcm) - 0.5*(v(trial_even)*(1 - v(select)) + v(trial_odd)*v(select))",
        "* The source connects through a conductance that ramps in over about 20 ps. Switching a resistor in at a",
        "* pause stopped the run at ff with a time step too small.",
        "Vsearch_on search_on_src 0 0",
        "Rsearch_on search_on_src search_on 1k",
        "Csearch_on search_on 0 20f",
        f"Gsearch_p sl_p 0 cur = 'v(search_on)*(v(sl_p) - v(search_p))/{INJECT_OHMS}'",
        f"Gsearch_n sl_n 0 cur = 'v(search_on)*(v(sl_n) - v(search_n))/{INJECT_OHMS}'",
        "",
        benchkit.OPTIONS,
        ".end",
    ]
    return "\n".join(parts) + "\n"


# seeds

def devices(ctx):
    """Every transistor of the preamp, the coupling and both slicers, as ngspice instance paths, in netlist order."""
    blocks = ctx.blocks(CELLS)
    paths = []
    for instance, block in INSTANCES.items():
        for line in blocks[block]["elements"]:
            if line[0].upper() == "N":
                paths.append(f"n.{instance}.{line.split()[0].lower()}")
    return paths


def mismatch(paths, seed):
    values = np.random.default_rng(seed).normal(0.0, SIGMA, len(paths))
    return dict(zip(paths, values))


class Bisection:
    """Search of one threshold within centre +- span by a fixed number of trials."""

    def __init__(self, centre, span, steps):
        if span <= 0 or steps < 1:
            raise benchkit.BenchError("a search needs a positive span and at least one trial")
        self.low, self.high = centre - span, centre + span
        self.steps = steps
        self.decisions = []

    @property
    def done(self):
        return len(self.decisions) == self.steps

    @property
    def trial(self):
        return 0.5 * (self.low + self.high)

    def record(self, decision):
        if self.done:
            raise benchkit.BenchError("the search has already finished")
        if decision not in (0, 1):
            raise benchkit.BenchError(f"a decision is 0 or 1, got {decision!r}")
        if decision:
            self.high = self.trial
        else:
            self.low = self.trial
        self.decisions.append(decision)


class Bench:
    """The deck under one set of device shifts, run as one transient that pauses after every decision.

    Each pause reads the decision just taken and sets the codes, trial inputs and mode for the next edge.
    """

    def __init__(self, ctx, deck, folder, name, shifts):
        self.vdd = ctx.vdd
        self.corner = ctx.corner
        self.process = ctx.values["process"]
        self.name = name
        self.folder = pathlib.Path(folder)
        self.session = Session(deck, folder, ctx.spiceinit, f"{name}.log")
        self.started = False
        self.wave = None
        self.period = 0
        if shifts:
            self.session.command("\n".join(f"alter @{path}[delvtrand]={value:.6e}" for path, value in shifts.items()))
            for path in list(shifts)[:: max(1, len(shifts) // 4)]:
                shown = self.session.command(f"show {path} : delvtrand")
                if "delvtrand" not in shown.lower():
                    raise benchkit.BenchError(f"{name}: no delvtrand on {path}")

    def close(self):
        self.session.close()

    @staticmethod
    def edge(slicer, period):
        return FIRST_EDGE + period * PERIOD + slicer * UI

    def set_code(self, slicer, state):
        prefix = f"vt{SLICERS[slicer][0]}"
        self.session.command("\n".join(f"alter {prefix}{bit} dc={self.vdd * level:.6g}"
                                       for bit, level in enumerate(state.bits())))

    def set_trial(self, slicer, value):
        self.session.command(f"alter vtrial_{SLICERS[slicer]} dc={value:.6e}")

    def set_mode(self, calibrating):
        """Cal on, or cal off with the search source connected; the frame stops on its own when cal ends."""
        if calibrating:
            self.session.command(f"alter vcal dc={self.vdd:.6g}\nalter vsearch_on dc=0")
        else:
            self.session.command("alter vcal dc=0\nalter vsearch_on dc=1")

    def advance(self, until):
        """Run on to until, then read the waveforms so far."""
        run = "resume" if self.started else f"tran {STEP[self.process]} {STOP:.6e}"
        self.session.command(f"stop when time = {until:.6e}\n{run}")
        self.started = True
        self.session.command(f"write {self.name}.raw v(qe) v(qo) v(sl_p) v(sl_n)")
        wave = spice.read_raw(self.folder / f"{self.name}.raw")
        if abs(wave["time"][-1] - until) > 1e-15:
            raise spice.SimulationError(f"{self.name} paused at {wave['time'][-1]:.6e} s, not {until:.6e} s")
        self.wave = wave

    def decide(self, slicer, period):
        """Run to just after the slicer's decision in this period and return it."""
        edge = self.edge(slicer, period)
        self.advance(edge + PAUSE_DELAY)
        q = self.wave[f"v(q{SLICERS[slicer][0]})"]
        return sample_decisions(self.wave["time"], q, [edge], DECISION_DELAY, self.vdd)[0]

    def calibrate(self):
        """Both SARs from code +0 with the frame on and cal asserted, SAMPLES decisions a step."""
        states = [sar.START, sar.START]
        for slicer in range(2):
            self.set_code(slicer, states[slicer])
        self.set_mode(False)
        self.advance(CAL_ON)
        self.set_mode(True)
        while not all(state.done for state in states):
            samples = ([], [])
            for sample in range(SAMPLES):
                for slicer in range(2):
                    samples[slicer].append(self.decide(slicer, self.period))
                    if sample == SAMPLES - 1:
                        states[slicer] = sar.step(states[slicer], sar.majority(samples[slicer]))
                        self.set_code(slicer, states[slicer])
                self.period += 1
        return states

    def search(self, states, centres, span, steps):
        """Bisect both thresholds at the given codes, cal off; returns the switching points found."""
        searches = [Bisection(centre, span, steps) for centre in centres]
        for slicer in range(2):
            self.set_code(slicer, states[slicer])
            self.set_trial(slicer, searches[slicer].trial)
        self.set_mode(False)

        # the even edge of this period comes 13 ps after the pause, so the change settles over the next one
        self.period += 1
        edges = ([], [])
        while not searches[0].done:
            for slicer in range(2):
                edges[slicer].append(self.edge(slicer, self.period))
                searches[slicer].record(self.decide(slicer, self.period))
                if not searches[slicer].done:
                    self.set_trial(slicer, searches[slicer].trial)
            self.period += 1
        diff = self.wave["v(sl_p)"] - self.wave["v(sl_n)"]
        found = []
        for slicer in range(2):
            inputs = [input_before(self.wave["time"], diff, edge) for edge in edges[slicer]]
            found.append(threshold(inputs, searches[slicer].decisions))
        return found

    def offsets(self, states, centres, span, steps):
        """Thresholds near the centres; a search that finds none is repeated over the wide span around zero."""
        try:
            return self.search(states, centres, span, steps)
        except lanemeas.MeasurementError:
            return self.search(states, [0.0, 0.0], WIDE_SPAN, WIDE_STEPS)


def run_seed(ctx, deck, folder, seed, paths):
    bench = Bench(ctx, deck, folder, f"seed{seed}", mismatch(paths, seed))
    try:
        final = bench.calibrate()
        residual = bench.offsets(final, [0.0, 0.0], RESIDUAL_SPAN, RESIDUAL_STEPS)
        guesses = [value - state.code * LSB_GUESS for value, state in zip(residual, final)]
        untrimmed = bench.offsets([sar.START, sar.START], guesses, UNTRIMMED_SPAN, UNTRIMMED_STEPS)
        periods = bench.period
    finally:
        bench.close()
    return {"codes": [state.code for state in final], "negative": [state.negative for state in final],
            "cal_fail": [state.cal_fail for state in final], "residual": residual, "untrimmed": untrimmed,
            "periods": periods}


def signed_state(code):
    """Final SAR state holding a signed code; "-0" is code 0 with the sign bit set."""
    negative = code == "-0" or (code != "+0" and int(code) < 0)
    return sar.State(step=sar.STEPS, negative=negative, magnitude=abs(int(code)))


def trim_points(ctx, deck, folder, codes=POINT_CODES):
    """Thresholds without mismatch at the codes that bound the steps most likely to be the largest.

    The even slicer takes the positive codes and the odd one the negative codes.
    """
    bench = Bench(ctx, deck, folder, "trim", None)
    found = {}
    try:
        zero = bench.offsets([signed_state("+0"), signed_state("-0")], [0.0, 0.0], RESIDUAL_SPAN, RESIDUAL_STEPS)
        found["+0"], found["-0"] = zero
        previous, slope = zero, [LSB_GUESS, -LSB_GUESS]
        last = 0
        for magnitude in codes:
            guesses = [value + (magnitude - last) * rate for value, rate in zip(previous, slope)]
            values = bench.offsets([signed_state(magnitude), signed_state(-magnitude)], guesses, POINT_SPAN,
                                   POINT_STEPS)
            slope = [(value - origin) / magnitude for value, origin in zip(values, zero)]
            previous, last = values, magnitude
            found[magnitude], found[-magnitude] = values
    finally:
        bench.close()
    return found


def point_figures(found):
    """First steps of both signs, the largest measured step and the smaller side of the range, in volts."""
    pairs = [("+0", 1), (-1, "-0")]
    for low, high in zip(POINT_CODES[:-1], POINT_CODES[1:]):
        if high - low == 1:
            pairs += [(low, high), (-high, -low)]
    missing = [code for pair in pairs for code in pair if code not in found]
    full = sar.FULL_SCALE
    if missing or full not in found or -full not in found:
        raise lanemeas.MeasurementError(f"no threshold for codes {sorted(set(map(str, missing)))} or +-{full}")
    steps = [found[high] - found[low] for low, high in pairs]
    if min(steps) <= 0:
        raise lanemeas.MeasurementError(f"the trim is not monotonic: steps {[round(s * 1e3, 2) for s in steps]} mV")
    return {
        "step_positive": steps[0],
        "step_negative": steps[1],
        "step_max": max(steps),
        "range_min": min(found[full] - found["+0"], found["-0"] - found[-full]),
        "range_positive": found[full] - found["+0"],
        "range_negative": found["-0"] - found[-full],
    }


def characterise(ctx, deck, folder):
    """Thresholds without mismatch at every code: the even slicer from +0 up, the odd one from -0 down."""
    bench = Bench(ctx, deck, folder, "sweep", None)
    found = {}
    try:
        centres = bench.offsets([signed_state("+0"), signed_state("-0")], [0.0, 0.0], RESIDUAL_SPAN, RESIDUAL_STEPS)
        found["+0"], found["-0"] = centres
        step = [LSB_GUESS, -LSB_GUESS]
        for magnitude in range(1, sar.FULL_SCALE + 1):
            guesses = [centre + delta for centre, delta in zip(centres, step)]
            values = bench.offsets([signed_state(magnitude), signed_state(-magnitude)], guesses, SWEEP_SPAN,
                                   SWEEP_STEPS)
            step = [value - centre for value, centre in zip(values, centres)]
            centres = values
            found[magnitude], found[-magnitude] = values
    finally:
        bench.close()
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/offset/CORNER)")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="fewer seeds for a trial by hand")
    parser.add_argument("--sweep", action="store_true", help="also measure every trim code without mismatch")
    args = parser.parse_args(argv)
    ctx = benchkit.Context("offset", args.corner, args.workdir, cells=CELLS)
    paths = devices(ctx)
    folder = ctx.workdir
    deck = folder / "offset.sp"
    deck.write_text(deck_text(ctx))
    start = cpu_seconds()

    rows = []
    for seed in range(args.seeds):
        before = cpu_seconds()
        result = run_seed(ctx, deck, folder, seed, paths)
        result["cpu"] = cpu_seconds() - before
        rows.append(result)
        print(f"# seed {seed}: codes {result['codes']}, untrimmed "
              f"{' '.join(f'{value * 1e3:.2f}' for value in result['untrimmed'])} mV, residual "
              f"{' '.join(f'{value * 1e3:.2f}' for value in result['residual'])} mV, {result['cpu']:.1f} s",
              flush=True)

    quiet = folder / "trim.sp"
    quiet.write_text(deck_text(ctx, frame=False))
    found = trim_points(ctx, quiet, folder)
    points = point_figures(found)
    residual = [value for row in rows for value in row["residual"]]
    untrimmed = [value for row in rows for value in row["untrimmed"]]
    figures = {
        "residual_max_mv": abs(largest_magnitude(residual)) * 1e3,
        "seeds": len(rows),
        "untrimmed_sigma_mv": sample_sigma(untrimmed) * 1e3,
        "untrimmed_max_mv": abs(largest_magnitude(untrimmed)) * 1e3,
        "trim_range_min_mv": points["range_min"] * 1e3,
        "lsb_max_mv": points["step_max"] * 1e3,
        "lsb_first_positive_mv": points["step_positive"] * 1e3,
        "lsb_first_negative_mv": points["step_negative"] * 1e3,
        "cal_fails": sum(sum(row["cal_fail"]) for row in rows),
        "cpu_s": cpu_seconds() - start,
    }
    summary = {"corner": ctx.corner, "figures": figures, "points": points,
               "thresholds": {str(code): value for code, value in found.items()},
               "seeds": [{key: row[key] for key in ("codes", "negative", "cal_fail", "residual", "untrimmed")}
                         for row in rows]}
    if args.sweep:
        sweep = characterise(ctx, quiet, folder)
        steps = trim_steps(sweep)
        summary["sweep"] = {"thresholds": {str(code): value for code, value in sweep.items()},
                            "step_min": float(steps.min()), "step_max": float(steps.max())}
    (folder / "offset.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    benchkit.report(f"corner {ctx.corner}, transistors, {len(paths)} devices with 12 mV sigma a device, "
                    f"{SAMPLES} samples a SAR step", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("offset", main))
