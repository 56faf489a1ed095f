#!/usr/bin/env python3
"""Transistor lane: PRBS7 through the long-stack coils with the aggressors switching."""
import argparse
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import characterise  # noqa: E402
import lanemeas  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402
import txbench  # noqa: E402

ROOT = benchkit.ROOT
UI = lanemeas.UI
WORD = 8 * UI

# The codes come from training: the bench characterises the blocks at the corner, trains the
# real-number model with the RTL on the long stack, and runs the transistor lane on the trims,
# delay, skew and driver codes of model lane 2, which like the transistor victim has a
# neighbour on either side and sends the victim's PRBS7 polynomial.
STACK_UM = 30.0

# long-stack driver codes and zero trims, for the phase scan by hand (lanecodes.py)
CODES = {
    "drive": txbench.LONG_DRIVE,
    "width": txbench.LONG_WIDTH,
    "trim_even": 0,
    "trim_odd": 0,
}

# The operating point is solved in a first short run and handed to the run itself as .nodeset
# lines. At 1 Gohm KLU lost it at ss where the default solver found it, and the other way round at
# ff, so both are tried. Shunts firmer than 1 Gohm are a fallback only for the operating point.
OPTIONS = benchkit.OPTIONS
OP_ATTEMPTS = (("1e9", "default"), ("1e9", "klu"), ("1e6", "klu"), ("1e8", "klu"), ("1e7", "klu"))

# Powered at the operating point, the two transmitters left ngspice without a solution at ss
# with 1 Gohm shunts, so their supplies ramp up from zero (benchkit.ramped_supply).

# The slicers' output latches hold either state at the operating point, so they start in a stated
# one. The limiter's latch must not: its stages bias through 120 Mohm to their own outputs, and a
# stated state left them off their trip points for tens of nanoseconds with no clock out.
LATCH_STATES = {"xrx.qe": 0, "xrx.qeb": 1, "xrx.qo": 0, "xrx.qob": 1}

SETTLE_WORDS = 2
COMPARED_WORDS = 32
PIPELINE_WORDS = 3
DUMMY_TAPS = ["1", "1", "2", "2", "3", "3", "4"]
SAVED = ("i(Vtx) i(Vrx) i(Vctx) i(Vcrx) i(Vsense) v(xrx.sl_p) v(xrx.sl_n) v(xrx.ck) v(xrx.ckb) v(xrx.ck4)"
         " v(r4) v(xtxd.strobe) v(even0) v(even1) v(even2) v(even3) v(odd0) v(odd1) v(odd2) v(odd3)")
APERTURE_MOVE = 1e-12


# With the coil driver's kick cancellers the ff lane stopped with "timestep too small" at 2.9 ns at
# the house's fast step of 1.5 ps, and at 3.6 ns with the gear rule. With 100 Mohm shunts in the run
# it went further but stopped at 2.3 ns in the serialiser of the whole CI run, so the lane takes a
# 1 ps step at the fast process, which ran through every time.
FAST_STEP = "1p"


def step_for(values):
    """The lane's largest time step at a corner's process."""
    return FAST_STEP if values["process"] == "ff" else benchkit.step_for(values)


def nodesets(wave):
    """.nodeset lines for every node voltage of a run's first point."""
    lines = []
    for name, values in wave.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        if not np.isfinite(values[0]):
            raise benchkit.BenchError(f"the operating point of {name} is not a finite value")
        lines.append(f".nodeset {name}={values[0]:.6e}")
    if not lines:
        raise benchkit.BenchError("the operating-point run holds no node voltage")
    return "\n".join(lines)


def run_lane(ctx, text, name="lane"):
    """Solve the operating point with firm shunts first, then run the deck from it."""
    if text.count(OPTIONS + "\n") != 1 or text.count("\n.tran ") != 1:
        raise benchkit.BenchError("the lane deck has no single options and .tran line")
    head, tail = text.split("\n.tran ", 1)
    failures = []
    for shunt, solver in OP_ATTEMPTS:
        options = OPTIONS.replace("rshunt=1e9", f"rshunt={shunt}")
        if solver != "klu":
            options = options.replace(" klu", "")
        op_text = head.replace(OPTIONS, options) + "\n.tran 0.1p 0.2p\n.control\nrun\nwrite op.raw all\n.endc\n.end\n"
        try:
            start = ctx.run_deck("op", op_text, ctx.workdir / f"op_{shunt}_{solver}")
        except spice.SimulationError as error:
            failures.append(f"{shunt} ohm, {solver} solver: {error}")
            continue
        text = head.replace(OPTIONS, OPTIONS + "\n" + nodesets(start)) + "\n.tran " + tail
        return ctx.run_deck(name, text)
    raise benchkit.BenchError("no operating point with any shunt: " + "; ".join(failures))


def rx_lane_deck(codes):
    enables = [f"enb{k}" for k in range(1, 128)]
    skew = [f"skew{k}" for k in range(4)]
    even = [f"trim_e{k}" for k in range(6)]
    odd = [f"trim_o{k}" for k in range(6)]
    ports = ["rx_a", "rx_b", "r4", "0"] + enables + skew + even + odd
    ports += [f"even{k}" for k in range(4)] + [f"odd{k}" for k in range(4)] + ["vdd_rx", "0"]
    lines = ["* data receiver on the far end of the right half of the clock wire",
             "Xrx " + " ".join(ports) + " rx_lane",
             "* register outputs as static levels",
             benchkit.static_levels("enb", enables, benchkit.thermometer_b(codes["delay"]), "vdd_rx"),
             benchkit.static_levels("skew", skew, benchkit.skew_bits(codes["skew"]), "vdd_rx"),
             benchkit.static_levels("trim", even + odd, benchkit.sign_magnitude(codes["trim_even"])
                                    + benchkit.sign_magnitude(codes["trim_odd"]), "vdd_rx")]
    lines.append("* delay-line input stages of the other lanes")
    lines.append("* Each drives 3 fF, about the 61 fins of gate on the first node of its own line. With only its")
    lines.append("* wire load the output ran away at ss and the operating point failed.")
    for side in ("l", "r"):
        for index, tap in enumerate(DUMMY_TAPS):
            lines.append(f"Xload_{side}{index} {side}{tap} load_{side}{index} vdd_crx 0 delay_input")
            lines.append(f"Cload_{side}{index} load_{side}{index} 0 {{3f*cap_scale}}")
    return "\n".join(lines)


def deck_text(ctx, codes, words, timing):
    """The lane deck; timing is the victim's (phase, latency) from its own TX at the corner."""
    phase, latency = timing
    stop = words * WORD + txbench.START
    data_bits = lanemeas.prbs7(8 * words, state=0x7F)
    aggressors = [txbench.aggressor_bits(8 * words + 8, seed) for seed in txbench.AGGRESSOR_SEEDS]
    levels = ROOT / "analog" / "levels"
    parts = [
        "* Gelic lane: data and clock lanes through the long-stack coils",
        f".include {ctx.header}",
        ".param wire_scale=1",
        ".param cwire={0.15f*cap_scale*wire_scale}",
        f".include {ctx.netlist}",
        f".include {levels / 'tx_lane.sp'}",
        f".include {levels / 'rx_lane.sp'}",
        f".include {levels / 'rx_clock.sp'}",
        f".include {ROOT / 'build' / 'channel_long.sp'}",
        "",
        "* separate supplies for the data lane and the clock lane",
        benchkit.ramped_supply("tx", "vdd_tx"),
        "Vrx vdd_rx 0 {vdd}",
        benchkit.ramped_supply("ctx", "vdd_ctx"),
        "Vcrx vdd_crx 0 {vdd}",
        "",
        txbench.clock_sources(behavioural=True),
        txbench.tx_instance("txd", "vdd_tx", txbench.word_sources("txd", data_bits, behavioural=True), codes,
                            "dtx_a", "dtx_b"),
        txbench.tx_instance("txc", "vdd_ctx", txbench.clock_lane_words("txc"), codes, "ctx_a", "ctx_b"),
        "",
        "* coils",
        "Vsense dtx_a dtx_as 0",
        "Xdata_coils dtx_as dtx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long",
        "Xclock_coils ctx_a ctx_b crx_a crx_b cag1_a cag1_b cag2_a cag2_b 0 channel_long",
        "Rcag1a cag1_a 0 {15*res_scale}",
        "Rcag1b cag1_b 0 {15*res_scale}",
        "Rcag2a cag2_a 0 {15*res_scale}",
        "Rcag2b cag2_b 0 {15*res_scale}",
        txbench.aggressor_sources("ag1", aggressors[0], phase, latency, behavioural=True),
        txbench.aggressor_sources("ag2", aggressors[1], phase, latency, behavioural=True),
        "",
        "* clock receiver and data receiver",
        "Xclk crx_a crx_b hc0 hc1 word_ck word_ckb l1 l2 l3 l4 r1 r2 r3 r4 vdd_crx 0 rx_clock",
        benchkit.hysteresis_levels("hyst", ["hc0", "hc1"], "long", "vdd_crx"),
        rx_lane_deck(codes),
        "",
        "* receiver latches",
        *(f".ic v({node})={{vdd}}" if high else f".ic v({node})=0" for node, high in LATCH_STATES.items()),
        OPTIONS,
        f".tran {step_for(ctx.values)} {stop:.4e}",
        ".control",
        f"save {SAVED}",
        "run",
        f"write lane.raw {SAVED}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n", data_bits, aggressors, stop


def traces(wave, names):
    """Time and the named vectors, checked: present, finite, of one length, time never running backwards."""
    if "time" not in wave:
        raise benchkit.BenchError("the run has no time vector")
    t = np.asarray(wave["time"], dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise benchkit.BenchError("the time vector is garbled")
    if np.any(np.diff(t) < 0):
        raise benchkit.BenchError("time runs backwards in the run")
    found = {}
    for name in names:
        if name not in wave:
            raise benchkit.BenchError(f"the run has no vector {name}")
        values = np.asarray(wave[name], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise benchkit.BenchError(f"vector {name} is garbled")
        found[name] = values
    return t, found


def demux_stream(wave, vdd, start, words):
    """Bits from both demuxes, sampled half a word after each of the first words rising edges of ck4
    from start, in both word orders."""
    outputs = [f"v(even{k})" for k in range(4)] + [f"v(odd{k})" for k in range(4)]
    t, vectors = traces(wave, ["v(xrx.ck4)"] + outputs)
    edges = lanemeas.crossings(t, vectors["v(xrx.ck4)"], vdd / 2, +1)
    edges = edges[edges >= start]
    if words < 2 or edges.size < words:
        raise benchkit.BenchError(f"ck4 has {edges.size} edges after the window start, not {words}")
    samples = edges[:words] + WORD / 2
    if samples[-1] > t[-1]:
        raise benchkit.BenchError("the run ends before the last demux word")
    even = np.array([np.interp(samples, t, vectors[f"v(even{k})"]) > vdd / 2 for k in range(4)]).T.astype(int)
    odd = np.array([np.interp(samples, t, vectors[f"v(odd{k})"]) > vdd / 2 for k in range(4)]).T.astype(int)
    return {
        "even first": np.stack([even, odd], axis=2).reshape(-1),
        "odd first": np.stack([odd, even], axis=2).reshape(-1),
    }


def sampling_instants(wave, vdd, start, stop, delay=0.0, slicers=False):
    """Each slicer's clock edge at mid-supply, moved by that slicer's aperture, in time order.

    delay is one aperture for both slicers or a pair (even, odd); the even slicer fires on ck, the odd on ckb.
    With slicers, a second array tells the odd slicer's instants (True) from the even one's.
    """
    even_delay, odd_delay = (delay, delay) if np.isscalar(delay) else delay
    t, vectors = traces(wave, ["v(xrx.ck)", "v(xrx.ckb)"])
    even = lanemeas.crossings(t, vectors["v(xrx.ck)"], vdd / 2, +1) + even_delay
    odd = lanemeas.crossings(t, vectors["v(xrx.ckb)"], vdd / 2, +1) + odd_delay
    times = np.concatenate([even, odd])
    is_odd = np.concatenate([np.zeros(even.size, dtype=bool), np.ones(odd.size, dtype=bool)])
    order = np.argsort(times, kind="stable")
    times, is_odd = times[order], is_odd[order]
    inside = (times >= start) & (times < stop)
    times, is_odd = times[inside], is_odd[inside]
    if times.size == 0:
        raise benchkit.BenchError("no slicer clock edge in the window")
    return (times, is_odd) if slicers else times


def far_clock(t, far, vdd, window_start, bits):
    """Missing or extra edges of the far-end clock and its rise times over the compared bits.

    Each 200 ps period of the count starts half a UI before a rising edge, so both edges sit half
    a UI from its ends and a few picoseconds of duty-cycle error cannot move an edge across.
    """
    rising, falling = lanemeas.edges(t, far, 0.3 * vdd, 0.7 * vdd)
    first = rising[rising >= window_start]
    if first.size == 0:
        raise benchkit.BenchError("no clock edge at the far end of the wire")
    start = first[0] - UI / 2
    faults, periods = lanemeas.edge_faults(rising, falling, 2 * UI, start, start + (bits // 2 - 1) * 2 * UI)
    rise = lanemeas.transition_times(t, far, 0.2 * vdd, 0.8 * vdd, window_start, window_start + bits * UI)
    return faults, periods, rise


def victim_bits(instants, lag, phase, latency):
    """Index of the victim's bit behind each sampling instant.

    The bit is known modulo the PRBS7 period from the comparison lag, and the instant's time
    picks the period: bit k leaves the TX at START + (k + latency) UI + phase and reaches the
    slicer well within the UI that follows.
    """
    estimate = (np.asarray(instants) - txbench.START - phase) / UI - latency - 0.5
    residue = (lag + np.arange(len(instants))) % 127
    return residue + 127 * np.round((estimate - residue) / 127).astype(int)


def measure(wave, ctx, data_bits, stop, delay, compared_words=COMPARED_WORDS, aggressors=None):
    """Figures of a lane run. delay is the slicers' aperture, one value or (even, odd).

    aggressors, when given, is (stream 1, stream 2, phase, latency) as the deck placed them.
    """
    vdd = ctx.vdd
    names = ["v(xrx.sl_p)", "v(xrx.sl_n)", "v(r4)"] + [f"i({name})" for name in ("vtx", "vrx", "vctx", "vcrx")]
    t, vectors = traces(wave, names)
    if t[-1] < stop * 0.999:
        raise benchkit.BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    pattern = lanemeas.prbs7(127, state=0x7F)
    if not np.array_equal(data_bits[:127], pattern):
        raise benchkit.BenchError("the bench stream is not the PRBS7 pattern")
    even_delay, odd_delay = (delay, delay) if np.isscalar(delay) else delay

    # compared window
    start = txbench.START + (SETTLE_WORDS + PIPELINE_WORDS) * WORD
    if start + compared_words * WORD > stop:
        raise benchkit.BenchError("the compared window runs past the end of the run")

    # bits through the demuxes, at the better word order
    results = {}
    for name, stream in demux_stream(wave, vdd, start, compared_words).items():
        results[name] = lanemeas.compare_bits(pattern, stream)
    order = min(results, key=lambda key: results[key][0])
    errors, bits, _ = results[order]

    # slicer inputs at the sampling instants, at the aperture and 1 ps either side
    diff = vectors["v(xrx.sl_p)"] - vectors["v(xrx.sl_n)"]
    window_start = txbench.START + SETTLE_WORDS * WORD
    window = (window_start, window_start + bits * UI)
    instants, is_odd = sampling_instants(wave, vdd, *window, (even_delay, odd_delay), slicers=True)
    decided = (np.interp(instants, t, diff) > 0).astype(int)
    _, _, lag = lanemeas.compare_bits(pattern, decided)
    expected = lanemeas.expected_bits(pattern, lag, instants.size)
    margins = {}
    for label, move in (("", 0.0), ("_early", -APERTURE_MOVE), ("_late", APERTURE_MOVE)):
        moved = sampling_instants(wave, vdd, window[0] + move, window[1] + move, (even_delay + move, odd_delay + move))
        if moved.size != instants.size:
            raise benchkit.BenchError("moving the sampling instants changed their count")
        signed = lanemeas.signed_samples(t, diff, moved, expected) * 1e3
        margins[f"margin{label}_mv"] = float(signed.min())
        for slicer, mask in (("even", ~is_odd), ("odd", is_odd)):
            if not mask.any():
                raise benchkit.BenchError(f"the {slicer} slicer has no instant in the window")
            margins[f"margin_{slicer}{label}_mv"] = float(signed[mask].min())

    # each slicer's instant against the lobe it samples, from the lobe's rising zero crossing
    offsets = lanemeas.lobe_offsets(t, diff, instants, expected)
    timing = {f"timing_{slicer}_ps": float(offsets[mask].mean()) * 1e12
              for slicer, mask in (("even", ~is_odd), ("odd", is_odd))}

    # trailing lobes at the sampling instants
    areas, widths = [], []
    for when, bit in zip(instants, expected):
        try:
            _, area, width, _ = lanemeas.lobe(t, diff, when, 2 * int(bit) - 1)
        except lanemeas.MeasurementError:
            continue
        areas.append(area)
        widths.append(width)
    if len(areas) < instants.size // 2:
        raise benchkit.BenchError("fewer than half the samples sit on a lobe of the right sign")

    # energy over the compared window
    data_energy = sum(lanemeas.energy_pj_per_bit(t, -vectors[f"i({name})"], vdd, *window, bits)
                      for name in ("vtx", "vrx"))
    clock_energy = sum(lanemeas.energy_pj_per_bit(t, -vectors[f"i({name})"], vdd, *window, bits)
                       for name in ("vctx", "vcrx"))

    # far-end clock
    faults, periods, rise = far_clock(t, vectors["v(r4)"], vdd, window_start, bits)

    figures = {
        "errors": errors,
        "bits": bits,
        "energy_pj_per_bit": data_energy + clock_energy / 8,
        **margins,
        **timing,
        "data_lane_pj_per_bit": data_energy,
        "clock_lane_pj_per_bit": clock_energy,
        "sampled_bits": instants.size,
        "aperture_ps": even_delay * 1e12,
        "aperture_odd_ps": odd_delay * 1e12,
        "far_clock_edge_faults": faults,
        "far_clock_periods": periods,
        "far_clock_rise_ps": float(rise.max()) * 1e12,
        "lobe_area_mv_ps": float(np.median(areas)) * 1e15,
        "lobe_area_min_mv_ps": float(np.min(areas)) * 1e15,
        "lobe_width_ps": float(np.median(widths)) * 1e12,
    }

    # aggressor polarities on the sampled victim bits
    if aggressors is not None:
        first, second, phase, latency = aggressors
        indices = victim_bits(instants, lag, phase, latency)
        if np.any(np.diff(indices) != 1):
            raise benchkit.BenchError("the sampled victim bits are not consecutive")
        combinations = txbench.polarity_combinations(data_bits, first, second, int(indices[0]), indices.size)
        if len(combinations) != 8:
            raise benchkit.BenchError(f"only {len(combinations)} of the 8 victim and aggressor polarities were sampled")
        figures["aggressor_polarities"] = len(combinations)
    return figures, order


def trained_codes(ctx, delay=None, skew=None):
    """The model lane's codes from training at the corner, its margins and timing on them, and the params.

    A delay or skew code given by hand replaces the trained one in the model's window as well.
    """
    params, notes, check = characterise.characterise(ctx, wire_scale=1)
    params_path = ctx.workdir / "model_params.txt"
    characterise.write_params(params_path, params, ctx.corner, notes)
    trained = model.train(ctx, params_path, STACK_UM, delay=delay, skew=skew)
    codes = {name: trained[name] for name in ("drive", "width", "trim_even", "trim_odd", "delay", "skew")}
    return codes, trained, params, check


def agreement(margin_mv, model_margin_mv):
    """Model margin and its error against the transistor margin, in % of the transistor margin."""
    for name, value in (("margin", margin_mv), ("model margin", model_margin_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise benchkit.BenchError(f"the {name} is not a number: {value!r}")
    if margin_mv <= 0:
        raise benchkit.BenchError(f"the transistor margin is {margin_mv:.1f} mV, so no agreement can be taken")
    return {
        "model_margin_mv": float(model_margin_mv),
        "margin_error_pct": abs(model_margin_mv - margin_mv) / margin_mv * 100,
    }


def timing_errors(transistors, model_lane):
    """The model's instants after their lobes' zero crossings less the transistors', per slicer, in ps,
    and the larger magnitude of the two."""
    figures = {}
    for slicer in ("even", "odd"):
        name = f"timing_{slicer}_ps"
        for source, values in (("transistor", transistors), ("model", model_lane)):
            value = values.get(name) if isinstance(values, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise benchkit.BenchError(f"the {source} {name} is not a number: {value!r}")
        figures[f"model_timing_{slicer}_ps"] = float(model_lane[name])
        figures[f"timing_error_{slicer}_ps"] = float(model_lane[name] - transistors[name])
    figures["timing_error_ps"] = max(abs(figures["timing_error_even_ps"]), abs(figures["timing_error_odd_ps"]))
    return figures


def cpu_figures(deck_seconds, children):
    """CPU seconds of the lane's own ngspice run and of every child process of the bench."""
    lane_runs = [seconds for deck, seconds in deck_seconds.items() if pathlib.Path(deck).stem == "lane"]
    if len(lane_runs) != 1:
        raise benchkit.BenchError(f"{len(lane_runs)} timed lane runs, not one")
    return {"cpu_lane_run_s": float(lane_runs[0]), "cpu_total_s": float(children.ru_utime + children.ru_stime)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--delay", type=int, default=None, help="delay code instead of the trained one, by hand only")
    parser.add_argument("--skew", type=int, default=None, help="skew code instead of the trained one, by hand only")
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/lane/CORNER)")
    parser.add_argument("--words", type=int, default=COMPARED_WORDS, help="compared words, by hand only")
    args = parser.parse_args(argv)
    ctx = benchkit.Context("lane", args.corner, args.workdir, cells=characterise.CELLS)
    ctx.blocks(characterise.CELLS)
    for level in ("tx_lane", "rx_lane", "rx_clock"):
        benchkit.netcheck.check_level((ROOT / "analog" / "levels" / f"{level}.sp").read_text(), level)
    if os.environ.get("SIGNOFF_DIR") and (args.delay is not None or args.skew is not None):
        raise benchkit.BenchError("the delay and skew codes come from training under signoff")
    codes, trained, params, check = trained_codes(ctx, args.delay, args.skew)
    if os.environ.get("SIGNOFF_DIR") and args.words != COMPARED_WORDS:
        raise benchkit.BenchError("the compared length is fixed under signoff")
    words = SETTLE_WORDS + PIPELINE_WORDS + args.words + 1

    # victim timing at the corner; the apertures are the characterisation's, which the model uses too
    phase, latency = txbench.victim_timing(ctx, codes)
    delay = (params["aperture_even_ps"] * 1e-12, params["aperture_odd_ps"] * 1e-12)
    (ctx.workdir / "aperture_ps.txt").write_text(f"{delay[0] * 1e12:.3f} {delay[1] * 1e12:.3f}\n")

    text, data_bits, aggressors, stop = deck_text(ctx, codes, words, (phase, latency))
    wave = run_lane(ctx, text)
    figures, order = measure(wave, ctx, data_bits, stop, delay, args.words, (*aggressors, phase, latency))
    figures.update(agreement(figures["margin_mv"], trained["model_margin_mv"]))
    figures.update({f"model_{name}": value for name, value in trained["margins"].items()})
    figures.update(timing_errors(figures, trained))
    figures.update({f"{name}_code": value for name, value in codes.items()})
    figures.update({
        "victim_phase_ps": phase * 1e12,
        "victim_latency_bits": latency,
        "slicer_clock_rise_ps": check["ck_rise_ps"],
        "slicer_clockb_rise_ps": check["ckb_rise_ps"],
    })
    figures.update(cpu_figures(spice.CPU_SECONDS, resource.getrusage(resource.RUSAGE_CHILDREN)))
    benchkit.report(f"corner {ctx.corner}, transistors, codes {codes}, demux word order {order}", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("lane", main))
