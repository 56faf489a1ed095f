"""Shared set-up of the command benches: where to run, the corner's header and cells, and bench sources."""
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner as corner_table  # noqa: E402
import lanemeas  # noqa: E402
import netcheck  # noqa: E402
import spice  # noqa: E402

LEAVES = ["ser8to4", "ser4to1", "pulse_gen", "coil_driver", "preamp", "ac_couple", "slicer",
          "delay_line", "delay_input", "rx_divider", "demux1to4", "clock_term", "limiter", "clock_buffer",
          "clock_wire"]


# The print step also caps ngspice's internal step. At 2 ps with trapezoidal integration and
# the KLU solver the pulse bench at ss gave 52.9 mV against 53.3 mV from a 0.5 ps gear run,
# in a third of the time. At ff this step stops the lane with "timestep too small".
STEP = "2p"

# The coil driver's dead time drives the coil terminal to -0.45 V at the fast process, and at
# a 2 ps cap the step that meets that edge cannot recover. A 1.5 ps cap runs through and costs
# little more, because the lane averages about 1.4 ps steps anyway.
FAST_STEP = "1.5p"


def step_for(values):
    """Largest time step for decks that hold the coil driver, by the corner's process."""
    return FAST_STEP if values["process"] == "ff" else STEP
OPTIONS = ".options method=trap reltol=1e-3 rshunt=1e9 klu"


class BenchError(RuntimeError):
    pass


def run_with_fallbacks(ctx, name, text, options, folder=None):
    """Run a deck with each options line in turn until one runs through; the last failure stops it.

    The deck must hold the first line of options exactly once.
    """
    if text.count(options[0] + "\n") != 1:
        raise BenchError(f"the {name} deck has no single options line")
    for index, line in enumerate(options):
        try:
            return ctx.run_deck(name, text.replace(options[0] + "\n", line + "\n"), folder)
        except spice.SimulationError:
            if index == len(options) - 1:
                raise


class Context:
    """Files of one bench run, from signoff's environment or, by hand, from build/."""

    def __init__(self, bench, corner_name=None, workdir=None, cells=None):
        environ = os.environ
        if environ.get("SIGNOFF_DIR"):
            self.corner = environ.get("SIGNOFF_CORNER")
            self.workdir = pathlib.Path(environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.spiceinit = pathlib.Path(environ.get("SPICE_USERINIT_DIR", ROOT / "build" / "spice"))
            if corner_name and corner_name != self.corner:
                raise BenchError(f"asked for {corner_name} under signoff's {self.corner}")
        else:
            self.corner = corner_name or "tt"
            self.workdir = pathlib.Path(workdir).resolve() if workdir else ROOT / "build" / bench / self.corner
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.header = ROOT / "build" / "corners" / f"{self.corner}.spice"
            self.netlist = self.workdir / "cells.spice"
            names = LEAVES if cells is None else cells
            self.netlist.write_text("".join((ROOT / "analog" / f"{name}.sp").read_text() + "\n" for name in names))
            self.spiceinit = ROOT / "build" / "spice"
        for path in (self.header, self.netlist, self.spiceinit / ".spiceinit"):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        corners = corner_table.load_corners(crossed=not environ.get("SIGNOFF_DIR"))
        if self.corner not in corners:
            raise BenchError(f"unknown corner {self.corner}")
        self.values = corners[self.corner]
        self.vdd = float(self.values["vdd"])
        check_header(self.header.read_text(), self.values)

    def blocks(self, names):
        return netcheck.check_blocks(self.netlist.read_text(), names)

    def run_deck(self, name, text, folder=None):
        """Write NAME.sp, run it in its own folder and return the waveforms of NAME.raw."""
        folder = pathlib.Path(folder) if folder else self.workdir
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        raw = folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        spice.run(deck, folder, self.spiceinit)
        if not raw.is_file():
            raise spice.SimulationError(f"the run of {deck} wrote no {raw.name}")
        return spice.read_raw(raw)


ERRORS = (BenchError, lanemeas.MeasurementError, spice.SimulationError, netcheck.NetlistError)


def report(note, figures):
    """Print a comment line and then every figure as name = value; a missing value prints nothing."""
    for name, value in figures.items():
        check_figure(name, value)
    print(f"# {note}")
    for name, value in figures.items():
        figure(name, value)


def guard(bench, main):
    """Run a bench's main; a project error ends it with its message and exit code 1."""
    try:
        return main()
    except ERRORS as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1


def check_header(text, values):
    """The header's temperature, supply and model file must be the corner's."""
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    model = re.search(r"^\.include\s+\S*7nm_(\w\w)\.pm", text, re.M)
    if not (temp and vdd and model):
        raise BenchError("the header lacks .temp, vdd or the device models")
    if abs(float(temp.group(1)) - float(values["temp"])) > 1e-6:
        raise BenchError(f"header temperature {temp.group(1)} is not the corner's {values['temp']}")
    if abs(float(vdd.group(1)) - float(values["vdd"])) > 1e-9:
        raise BenchError(f"header supply {vdd.group(1)} is not the corner's {values['vdd']}")
    if model.group(1).lower() != values["process"]:
        raise BenchError(f"header models {model.group(1)} are not process {values['process']}")


# A supply that rises from zero gives ngspice a trivial operating point. The TX latches and the
# self-biased receive stages hold more than one solution when powered at the first point.
SUPPLY_RAMP = 100e-12


def ramped_supply(name, node):
    """A supply source that rises from 0 to vdd over SUPPLY_RAMP."""
    return f"V{name} {node} 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})"


def wrapped(words, width=96):
    """Words of a deck line folded into continuation lines of at most width characters."""
    words = list(words)
    if not words:
        raise BenchError("a deck line needs at least one word")
    rows, row = [], ""
    for word in words:
        if row and len(row) + 1 + len(word) > width:
            rows.append(row)
            row = "+ " + word
        else:
            row = f"{row} {word}" if row else word
    rows.append(row)
    return "\n".join(rows)


def bit_points(bits, start, period, edge, high, low=0.0):
    """(time, level) corners of an NRZ bit stream whose first bit starts at start; edges are centred on the boundaries."""
    if len(bits) == 0:
        raise BenchError("a PWL stream needs at least one bit")
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            boundary = start + index * period
            points.append((boundary - edge / 2, level))
            points.append((boundary + edge / 2, target))
            level = target
    return points


def pwl_bits(bits, start, period, edge, high, low=0.0):
    """PWL points for an NRZ bit stream whose first bit starts at start; edges are centred on the boundaries."""
    return " ".join(f"{time:.4e} {value:.4g}" for time, value in bit_points(bits, start, period, edge, high, low))


# Every corner of a PULSE or PWL source is a breakpoint, and ngspice cuts the step after each
# one to a tenth of the gap to the next. The behavioural sources below give the same
# waveforms and set none, which took a third of the time points out of the pulse run.
def pulse_source(name, node, low, high, delay, rise, fall, width, period):
    """A behavioural source with PULSE's waveform: low until delay, then a trapezoid every period."""
    if min(rise, fall) <= 0 or width < 0 or rise + width + fall > period:
        raise BenchError(f"pulse {name} does not fit its period")
    since = f"(time-{delay:.6e})"
    phase = f"({since}-{period:.6e}*floor({since}/{period:.6e}))"
    shape = f"max(0,min(1,min({phase}/{rise:.4e},({rise + width + fall:.6e}-{phase})/{fall:.4e})))"
    return f"B{name} {node} 0 V={low}+({high}-({low}))*u({since})*{shape}"


def pwl_source(name, node, points):
    """A behavioural source with the waveform of PWL text 'time value time value ...'."""
    words = points.split()
    if len(words) < 2 or len(words) % 2:
        raise BenchError(f"PWL text of {name} does not hold time and value pairs")
    # pwl() carries its last slope on past the last point, so the last value is held to 1 s
    pairs = list(zip(words[0::2], words[1::2])) + [("1", words[-1])]
    text = ", ".join(f"{time}, {value}" for time, value in pairs)
    return f"B{name} {node} 0 V=pwl(time, {text})"


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise BenchError(f"code {value} does not fit {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def thermometer(code, count=127):
    """Thermometer code of a delay code: bit k (from 1) is 1 when k <= code."""
    if not 0 <= code <= count:
        raise BenchError(f"delay code {code} is outside 0 to {count}")
    return [1 if k <= code else 0 for k in range(1, count + 1)]


def thermometer_b(code, count=127):
    """Delay-line enables eb1..eb_count for a code, active low: eb_k is 0 when k <= code."""
    return [1 - bit for bit in thermometer(code, count)]


def skew_bits(value):
    """Odd-slicer skew trim k0..k3, two's complement from -8 to +7, LSB first."""
    if not -8 <= value <= 7:
        raise BenchError(f"skew {value} is outside -8 to +7")
    return code_bits(value & 0xF, 4)


# clock limiter threshold codes h0 h1 of each stack, the RX register's reset values
HYSTERESIS_CODES = {"long": 0, "short": 1}


def hysteresis_levels(prefix, nets, stack, supply):
    """The limiter's threshold code for a stack as static levels on its two nets, h0 first."""
    if stack not in HYSTERESIS_CODES:
        raise BenchError(f"no threshold code for a {stack} stack")
    return static_levels(prefix, nets, code_bits(HYSTERESIS_CODES[stack], 2), supply)


def static_levels(prefix, nets, bits, supply, ohms=1000):
    """Register outputs as static levels: each net tied to the supply or ground through its own resistor."""
    if len(nets) != len(bits):
        raise BenchError(f"{len(nets)} nets for {len(bits)} bits")
    if any(bit not in (0, 1) for bit in bits):
        raise BenchError("a static level is neither 0 nor 1")
    return "\n".join(f"R{prefix}_{net} {net} {supply if bit else 0} {ohms}" for net, bit in zip(nets, bits))


def sign_magnitude(value, width=6):
    """Trim code as sign-magnitude bits, LSB first, sign last."""
    limit = (1 << (width - 1)) - 1
    if abs(value) > limit:
        raise BenchError(f"trim {value} is beyond +-{limit}")
    return code_bits(abs(value), width - 1) + [1 if value < 0 else 0]


def check_figure(name, value):
    if not isinstance(value, (int, float, np.integer, np.floating)) or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")


def figure(name, value):
    check_figure(name, value)
    print(f"{name} = {value:.6g}")
