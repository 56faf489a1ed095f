#!/usr/bin/env python3
"""Delay line against every delay code and every skew trim code, with its slicer, divider and demux clock loads."""
import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import delaymeas  # noqa: E402
import lanemeas  # noqa: E402

CELLS = ["delay_input", "delay_line", "slicer", "rx_divider"]
LOADS = 127
STAGES = 16
SKEW_VALUES = list(range(-8, 8))
SKEW_CODE = 64

PERIOD = 200e-12
EDGE = 15e-12
FIRST = 200e-12
DRAIN = 600e-12
GUARD = 25e-12
SKEW_WAIT = 45e-12
EARLY = 0.35
HOP_LIMIT = 90e-12
SOURCE_OHMS = 1000

# A 2.5 ps step keeps code steps within 0.1 ps of a 1 ps run and cuts the CPU time of the
# 2 ps house step by a fifth. At ff, 3 ps stopped the sweep with "timestep too small" at 2.6 ns
# and 4 ps stopped 20 ps into the run; gear stops where the trapezoidal rule runs. Once the
# register outputs drove the unit loads directly, 2.5 ps stopped too (at 6.9 ns, on eb12), so
# the fast process takes the house step.
STEP = "2.5p"
FAST_STEP = "2p"
RAMP = 20e-12

# Every source is a behavioural one with clipped ramps, so the run holds no breakpoints. Each
# breakpoint cut the step to a tenth and the integration order to one, which cost a sixth of
# the time points. Nothing then resets the trapezoidal rule, and a node on a small resistor and
# a few gates rang from step to step until ff stopped with "timestep too small". The clock
# therefore drives ck_in directly, without the 100 ohm, and every register output carries 3 fF
# of wire. Both leave the delays within 0.01 ps.

# The unit and trim loads are MOS capacitors with source and drain on one node, and at ff
# ngspice found those nodes singular just before a run stopped with "timestep too small".
# 10 nS from every node to ground keeps them regular and moves the delays by 0.02 ps.
OPTIONS = benchkit.OPTIONS.replace("rshunt=1e9", "rshunt=1e8")

TAPS = [f"xdl.x{stage}" for stage in range(1, STAGES + 1)]
TRUE_PATH = TAPS + ["xdl.fork", "xdl.p", "xdl.n", "ck"]
COMPLEMENT_PATH = TAPS + ["xdl.fork", "xdl.q", "xdl.m", "ckb"]
SKEW_NODES = ["xdl.q", "xdl.m"]
SAVED = ["ck_in"] + TAPS + ["xdl.fork", "xdl.p", "xdl.n", "xdl.q", "xdl.m", "ck", "ckb"]

ENABLES = [f"eb{k}" for k in range(1, LOADS + 1)]
SKEW_BITS = [f"k{bit}" for bit in range(4)]


def stage_of(load):
    return (load - 1) % STAGES + 1


def loads_before(code, stage):
    """Loads switched on at stages 1 to stage for a delay code."""
    return sum(1 for load in range(1, code + 1) if stage_of(load) <= stage)


def ramp(time):
    return f"min(1, max(0, (time-{time:.5e})/{RAMP:.3e}+0.5))"


def ramps(times_levels, high):
    """Source expression of a logic level that switches at the given instants with a short ramp."""
    level = times_levels[0][1]
    terms = [f"{level * high:.4g}"]
    for time, new in times_levels[1:]:
        if new != level:
            terms.append(f"{(new - level) * high:+.4g}*{ramp(time)}")
            level = new
    return "".join(terms)


def clock():
    """Clock source expression: a clipped sine whose crossings and edge rate are those of a 15 ps ramp."""
    gain = PERIOD / (2 * np.pi * EDGE)
    wave = f"min(1, max(0, 0.5+{gain:.5f}*sin({2 * np.pi / PERIOD:.10e}*(time-{FIRST:.5e}))))"
    return f"time < {FIRST - PERIOD / 4:.5e} ? 0 : {{vdd}}*{wave}"


def step_for(values):
    return FAST_STEP if values["process"] == "ff" else STEP


def deck(ctx, name, title, enable_sources, skew_sources, stop):
    """One transient of the line and its loads; the sources drive eb1..eb127 and k0..k3."""
    # The supply net is not called vdd: ngspice takes a node past the hundredth on an instance
    # line for the parameter of the same name, and the corner header defines vdd.
    parts = [
        f"* Gelic delay: {title}",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        "",
        "Vsupply vdd_dl 0 {vdd}",
        "",
        "* forwarded clock, 5 GHz with 15 ps edges",
        f"Bck ck_in 0 V = {clock()}",
        "",
        "* register outputs through their source resistance and wire",
        enable_sources,
        skew_sources,
        *[f"Cw_{net} {net} 0 {{3f*cap_scale}}" for net in ENABLES + SKEW_BITS],
        "",
        "Xdl " + benchkit.wrapped(["ck_in"] + ENABLES + SKEW_BITS + ["ck", "ckb", "vdd_dl", "0", "delay_line"]),
        "",
        "* loads: both slicers with static inputs and trims, the lane divider, the demux clock inputs",
        "Vin_p in_p 0 {0.65*vdd+0.02}",
        "Vin_n in_n 0 {0.65*vdd-0.02}",
        benchkit.static_levels("trim", [f"trim{bit}" for bit in range(6)], benchkit.sign_magnitude(0), "vdd_dl",
                               SOURCE_OHMS),
        "Xeven in_p in_n ck trim0 trim1 trim2 trim3 trim4 trim5 even_q even_qb vdd_dl 0 slicer",
        "Xodd in_p in_n ckb trim0 trim1 trim2 trim3 trim4 trim5 odd_q odd_qb vdd_dl 0 slicer",
        "Xdivider ck ckb ck2 ck2b ck4 ck4b vdd_dl 0 rx_divider",
        "* Each demux takes ck and ckb on one 1-fin inverter, its local clock buffer.",
        *[f"Nmux{index}_{net}_n mux{index}_{net} {net} 0 0 nmos_rvt l=20n nfin=1\n"
          f"Nmux{index}_{net}_p mux{index}_{net} {net} vdd_dl vdd_dl pmos_rvt l=20n nfin=1\n"
          f"Cmux{index}_{net} mux{index}_{net} 0 {{cwire}}"
          for index in (0, 1) for net in ("ck", "ckb")],
        "",
        OPTIONS,
        ".save " + " ".join(f"v({node})" for node in SAVED),
        f".tran {step_for(ctx.values)} {stop:.5e}",
        ".control",
        "run",
        f"write {name}.raw " + " ".join(f"v({node})" for node in SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def sources(prefix, nets, levels_per_net, high):
    lines = []
    for net, levels in zip(nets, levels_per_net):
        lines.append(f"B{prefix}_{net} {prefix}_{net} 0 V = {ramps(levels, high)}")
        lines.append(f"R{prefix}_{net} {prefix}_{net} {net} {SOURCE_OHMS}")
    return "\n".join(lines)


def input_edges(slot):
    """Mid-supply instants of the rising and falling input edge of a slot."""
    rise = FIRST + slot * PERIOD
    return rise, rise + PERIOD / 2


class Waves:
    """Crossings of the saved nodes of one run."""

    def __init__(self, wave, vdd, stop):
        self.t = wave["time"]
        if self.t[-1] < stop * 0.999:
            raise benchkit.BenchError(f"the run stopped at {self.t[-1] * 1e12:.0f} ps of {stop * 1e12:.0f} ps")
        self.wave = wave
        self.vdd = vdd
        self.up, self.down = {}, {}
        for node in SAVED:
            key = f"v({node})"
            if key not in wave:
                raise benchkit.BenchError(f"the run saved no {key}")
            self.up[node] = lanemeas.crossings(self.t, wave[key], vdd / 2, +1)
            self.down[node] = lanemeas.crossings(self.t, wave[key], vdd / 2, -1)

    def launch(self, nominal, direction):
        """The input edge near a nominal instant."""
        crossings = self.up["ck_in"] if direction > 0 else self.down["ck_in"]
        near = crossings[np.abs(crossings - nominal) < PERIOD / 4]
        if near.size != 1:
            raise delaymeas.MeasurementError(f"no single input edge near {nominal * 1e12:.0f} ps")
        return float(near[0])

    def path(self, start, nodes):
        """One edge along a path: its time and direction at every node."""
        times, directions = [], []
        previous = start
        for node in nodes:
            previous, direction = delaymeas.first_either(previous, self.up[node], self.down[node], HOP_LIMIT)
            times.append(previous)
            directions.append(direction)
        return np.array(times), directions

    def edges(self, slot):
        """Both input edges of a slot followed to ck and to ckb."""
        result = {}
        for name, direction, nominal in (("rise", +1, input_edges(slot)[0]), ("fall", -1, input_edges(slot)[1])):
            start = self.launch(nominal, direction)
            true_times, true_dirs = self.path(start, TRUE_PATH)
            comp_times, comp_dirs = self.path(start, COMPLEMENT_PATH)
            result[name] = {"start": start, "true": true_times, "true_dirs": true_dirs,
                            "comp": comp_times, "comp_dirs": comp_dirs}
        return result


def calibrate(ctx, code):
    """Tap and skew-node delays of both input edges at one static code, and its two clock delays."""
    stop = FIRST + 2 * PERIOD + DRAIN
    enables = benchkit.static_levels("en", ENABLES, benchkit.thermometer_b(code), "vdd_dl", SOURCE_OHMS)
    skew = benchkit.static_levels("skew", SKEW_BITS, benchkit.skew_bits(0), "vdd_dl", SOURCE_OHMS)
    name = f"static{code}"
    text = deck(ctx, name, f"static code {code}", enables, skew, stop)
    waves = Waves(ctx.run_deck(name, text, ctx.workdir / name), ctx.vdd, stop)
    even, odd, edges = slot_delays(waves, 1)
    taps = {kind: edge["true"][:STAGES] - edge["start"] for kind, edge in edges.items()}
    skew_nodes = {kind: edge["comp"][STAGES + 1:STAGES + 3] - edge["start"] for kind, edge in edges.items()}
    return taps, skew_nodes, even, odd


def schedule():
    """One slot a period: a settling slot, codes 0 to 64, the 16 skew codes at code 64, codes 65 to 127."""
    slots = [{"code": 0, "skew": 0, "role": None}]
    slots += [{"code": code, "skew": 0, "role": ("code", code)} for code in range(0, SKEW_CODE + 1)]
    slots += [{"code": SKEW_CODE, "skew": value, "role": ("skew", value)} for value in SKEW_VALUES]
    # The trim falls from +7 to 0 here, three bits at once, and at ss the odd edge of the next
    # slot still came 0.6 ps late, so code 65 waits a period.
    slots += [{"code": SKEW_CODE, "skew": 0, "role": None}]
    slots += [{"code": code, "skew": 0, "role": ("code", code)} for code in range(SKEW_CODE + 1, LOADS + 1)]
    return slots


def switching(slots, taps, skew_nodes):
    """Instants at which every enable and skew bit changes, each in the quiet time of the nodes it loads."""
    def tap_delay(name, stage, code):
        zero, full = taps[0][name][stage - 1], taps[LOADS][name][stage - 1]
        return zero + (full - zero) * loads_before(code, stage) / loads_before(LOADS, stage)

    def skew_delay(name, index, code):
        zero, full = skew_nodes[0][name][index], skew_nodes[LOADS][name][index]
        return zero + (full - zero) * code / LOADS

    enable_events = {net: [(0.0, level)] for net, level in zip(ENABLES, benchkit.thermometer_b(slots[0]["code"]))}
    skew_events = {net: [(0.0, level)] for net, level in zip(SKEW_BITS, benchkit.skew_bits(slots[0]["skew"]))}
    checks = []
    for index in range(1, len(slots)):
        before, after = slots[index - 1], slots[index]
        previous_fall = input_edges(index - 1)[1]
        next_rise = input_edges(index)[0]
        old = benchkit.thermometer_b(before["code"])
        new = benchkit.thermometer_b(after["code"])
        for load, (was, now) in enumerate(zip(old, new), start=1):
            if was != now:
                stage = stage_of(load)
                # Early in the gap, so a load that turns on under a high node has its whole
                # capacitance before the next edge at its stage.
                fall_here = previous_fall + tap_delay("fall", stage, before["code"])
                rise_here = next_rise + tap_delay("rise", stage, before["code"])
                quiet = fall_here + EARLY * (rise_here - fall_here)
                enable_events[f"eb{load}"].append((quiet, now))
                checks.append((f"eb{load}", quiet, [TAPS[stage - 1]]))
        old = benchkit.skew_bits(before["skew"])
        new = benchkit.skew_bits(after["skew"])
        if old != new:
            # A skew load is several unit loads, and switching it kicks its node by a tenth of
            # the supply. The bits therefore change just after the odd clock's edge has left
            # the trim nodes, which leaves a whole period for the node to settle before the
            # next odd edge. Only the even clock's path and ckb's falling edge pass meanwhile.
            rise = input_edges(index - 1)[0]
            quiet = max(rise + skew_delay("rise", node, before["code"]) for node in (0, 1)) + SKEW_WAIT
            for bit, (was, now) in enumerate(zip(old, new)):
                if was != now:
                    skew_events[f"k{bit}"].append((quiet, now))
                    checks.append((f"k{bit}", quiet, SKEW_NODES))
    return enable_events, skew_events, checks


def slot_delays(waves, slot):
    """Delays of the even clock's rising edge and the odd clock's rising edge launched in a slot."""
    edges = waves.edges(slot)
    even = odd = None
    for edge in edges.values():
        if edge["true_dirs"][-1] > 0:
            even = edge["true"][-1] - edge["start"]
        if edge["comp_dirs"][-1] > 0:
            odd = edge["comp"][-1] - edge["start"]
        if edge["true_dirs"][-1] == edge["comp_dirs"][-1]:
            raise delaymeas.MeasurementError(f"ck and ckb move the same way in slot {slot}")
    if even is None or odd is None:
        raise delaymeas.MeasurementError(f"slot {slot} has no rising edge on ck or on ckb")
    return even, odd, edges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/delay/CORNER)")
    args = parser.parse_args(argv)
    ctx = benchkit.Context("delay", args.corner, args.workdir, cells=CELLS)
    ctx.blocks(CELLS)

    # static codes 0 and 127, which also time the enables of the sweep
    calibration = {code: calibrate(ctx, code) for code in (0, LOADS)}
    taps = {code: value[0] for code, value in calibration.items()}
    skew_nodes = {code: value[1] for code, value in calibration.items()}

    # the sweep
    slots = schedule()
    enable_events, skew_events, checks = switching(slots, taps, skew_nodes)
    stop = input_edges(len(slots) - 1)[1] + DRAIN
    text = deck(ctx, "sweep", "all delay codes and skew codes",
                sources("en", ENABLES, [enable_events[net] for net in ENABLES], ctx.vdd),
                sources("skew", SKEW_BITS, [skew_events[net] for net in SKEW_BITS], ctx.vdd), stop)
    waves = Waves(ctx.run_deck("sweep", text, ctx.workdir / "sweep"), ctx.vdd, stop)

    even = np.full(LOADS + 1, np.nan)
    odd = np.full(LOADS + 1, np.nan)
    skew_even = np.full(len(SKEW_VALUES), np.nan)
    skew_odd = np.full(len(SKEW_VALUES), np.nan)
    followed = {node: [] for node in SAVED}
    odd_edges = {node: [] for node in SKEW_NODES}
    for index, slot in enumerate(slots[1:], start=1):
        even_delay, odd_delay, edges = slot_delays(waves, index)
        if slot["role"] is not None:
            kind, value = slot["role"]
            if kind == "code":
                even[value], odd[value] = even_delay, odd_delay
            else:
                skew_even[SKEW_VALUES.index(value)] = even_delay
                skew_odd[SKEW_VALUES.index(value)] = odd_delay
        for edge in edges.values():
            followed["ck_in"].append(edge["start"])
            for node, time in zip(TRUE_PATH, edge["true"]):
                followed[node].append(time)
            for node, time in zip(COMPLEMENT_PATH[STAGES:], edge["comp"][STAGES:]):
                followed[node].append(time)
                if node in odd_edges and edge["comp_dirs"][-1] > 0:
                    odd_edges[node].append(time)

    # Enables must switch away from every edge at their stage. Skew bits switch while ckb's
    # falling edge may pass the trim nodes, so they are checked against the odd clock's edges.
    for net, instant, nodes in checks:
        for node in nodes:
            edges = odd_edges[node] if net.startswith("k") else np.concatenate([waves.up[node], waves.down[node]])
            margin = delaymeas.quiet_margin(instant, edges)
            if margin < GUARD:
                raise benchkit.BenchError(f"{net} switched {margin * 1e12:.1f} ps from an edge on {node}")

    # no extra edge anywhere between the first and the last followed edge
    first = input_edges(1)[0] - PERIOD / 4
    for node in SAVED:
        times = np.unique(np.array(followed[node]))
        window_stop = times.max() + 1e-15
        delaymeas.check_edge_count(times, np.concatenate([waves.up[node], waves.down[node]]),
                                   max(first, times.min() - 1e-15), window_stop, node)

    figures, worst = delaymeas.sweep_figures({"even": even, "odd": odd})
    skew = delaymeas.skew_figures(SKEW_VALUES, skew_odd)
    window = (input_edges(1)[0], stop - DRAIN / 2)
    low, high = 0.2 * ctx.vdd, 0.8 * ctx.vdd
    edge_taps = max(delaymeas.transition_max(waves.t, waves.wave[f"v({node})"], low, high, *window) for node in TAPS)
    edge_out = max(delaymeas.transition_max(waves.t, waves.wave[f"v({node})"], low, high, *window)
                   for node in ("ck", "ckb"))
    static_error = max(max(abs(even[code] - calibration[code][2]), abs(odd[code] - calibration[code][3]))
                       for code in (0, LOADS))
    zero = SKEW_VALUES.index(0)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures.update({
        "insertion_ps": even[0] * 1e12,
        "insertion_64_ps": even[64] * 1e12,
        "insertion_127_ps": even[LOADS] * 1e12,
        "odd_offset_ps": (odd[SKEW_CODE] - even[SKEW_CODE]) * 1e12,
        **skew,
        "skew_even_move_ps": np.max(np.abs(skew_even - skew_even[zero])) * 1e12,
        "edge_max_ps": edge_taps * 1e12,
        "edge_out_max_ps": edge_out * 1e12,
        "static_check_ps": static_error * 1e12,
        "codes": float(np.count_nonzero(np.isfinite(even) & np.isfinite(odd))),
        "skew_codes": float(np.count_nonzero(np.isfinite(skew_odd))),
    })
    note = (f"corner {ctx.corner}, transistors, skew trim at code {SKEW_CODE}; largest step {worst['max'][0]} "
            f"code {worst['max'][1]} to {worst['max'][1] + 1}, smallest {worst['min'][0]} code {worst['min'][1]} "
            f"to {worst['min'][1] + 1}; {cpu.ru_utime + cpu.ru_stime:.0f} CPU-s in ngspice")
    benchkit.report(note, figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("delay", main))
