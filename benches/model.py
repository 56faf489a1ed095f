#!/usr/bin/env python3
"""Real-number model of both dies around the RTL: training, open coils, PRBS7 in mission mode and drift."""
import argparse
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402

ROOT = benchkit.ROOT
LANES = 8
SCAN_STEP_PS = 2.0
SCAN_POINTS = 51
UI_PS = 100.0
TARGET_BER = 1e-12
JITTER_PS = 1.0

# Verilator unrolls loops and expands every function call in place, so the C++ is compiled
# lightly: at -Os the compiler took three times the CPU for a third more speed.
VERILATOR = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY", "-Wno-STMTDLY",
             "-j", "2", "--unroll-count", "4", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
             "--top-module", "model_cases"]

# (name, stack, plusargs); every case trains, the ones with mission_us also check payload
CASES = [
    ("long", 30, {"mission_us": 12.8, "scan_us": 0.4}),
    ("short", 15, {"mission_us": 0.5}),
    ("open_data_long", 30, {"open_data": "04"}),
    ("open_data_short", 15, {"open_data": "04"}),
    ("open_clock_long", 30, {"open_clock": 1}),
    ("open_clock_short", 15, {"open_clock": 1}),
    ("drift_tracked", 30, {"train_vdd": 0.735, "run_vdd": 0.665, "track": 1, "mission_us": 1.0, "settle_us": 4.5}),
    ("drift_untracked", 30, {"train_vdd": 0.735, "run_vdd": 0.665, "track": 0, "mission_us": 1.0,
                             "settle_us": 4.5}),
    ("prbs_35um", 35, {"mission_us": 1.0}),
]


CASES_BY_NAME = {name: knobs for name, _, knobs in CASES}
BITS_PER_US = LANES * 1e-6 / (UI_PS * 1e-12)


# A training that ends on a time-out flag with every coil in place did not train; its time is
# reported as the bench's own limit, so the row fails.
TRAIN_LIMIT_US = 30.0


def train_time(result):
    if result["train_us"] is None or not only_where_open(result, 0, False):
        return TRAIN_LIMIT_US
    return result["train_us"]


def lost_or_failed(result, mission_us):
    """Failed predictions plus every payload bit of the window that was never compared, as when
    the lanes did not train and rx_valid stayed low."""
    expected = round(mission_us * BITS_PER_US)
    compared = result["mission"]["bits"]
    return result["mission"]["errors"] + max(0, expected - compared)


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sources():
    files = []
    for listing in ("rtl/files.f", "model/files.f"):
        path = ROOT / listing
        if not path.is_file():
            raise benchkit.BenchError(f"missing source list {listing}")
        files += [ROOT / line.strip() for line in path.read_text().splitlines() if line.strip()]
    files.append(ROOT / "tb" / "model" / "model_cases.sv")
    for path in files:
        if not path.is_file():
            raise benchkit.BenchError(f"missing source {path.relative_to(ROOT)}")
    return files


def build(folder):
    """Verilate and compile the model cases in folder; returns the binary and the CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = cpu_of_children()
    command = VERILATOR + ["--Mdir", str(folder / "obj")] + [str(path) for path in sources()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / "obj" / "Vmodel_cases"
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise benchkit.BenchError(f"the model did not build:\n{tail}")
    return binary, cpu_of_children() - before


def run_case(binary, params_path, folder, name, stack_um, knobs, trace=None):
    """Run one case; returns its parsed output and its CPU seconds."""
    track_k = round(read_param(params_path, "track_k"))
    args = [str(binary), f"+params={params_path}", f"+stack={stack_um}", f"+track_k={track_k}"]
    args += [f"+{key}={value}" for key, value in knobs.items()]
    if trace:
        args.append(f"+trace={trace}")
    before = cpu_of_children()
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    cpu = cpu_of_children() - before
    (pathlib.Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise benchkit.BenchError(f"model case {name} failed:\n{tail}")
    return parse(result.stdout, mission="mission_us" in knobs, scan="scan_us" in knobs,
                 timing=bool(knobs.get("timing"))), cpu


def _words(line, count, name):
    words = line.split()
    if len(words) != count:
        raise benchkit.BenchError(f"garbled {name} line: {line!r}")
    return words


def _number(text, kind=float):
    try:
        return kind(text)
    except ValueError as error:
        raise benchkit.BenchError(f"garbled number {text!r} in the model output") from error


def parse(text, mission=False, scan=False, timing=False):
    """Figures of one model case's printout; every expected line must be there and well formed."""
    if any(line.startswith("%Error") or "Assertion failed" in line for line in text.splitlines()):
        raise benchkit.BenchError("the model printed an error")
    out = {"codes": {}, "margins": {}, "scans": {}, "timings": {}}
    seen = set()
    for line in text.splitlines():
        key = line.split(" ", 1)[0] if line else ""
        if key == "train_us":
            value = _words(line, 2, key)[1]
            out["train_us"] = None if value == "none" else _number(value)
        elif key in ("status", "lane_timeout", "height_clipped", "cal_fail"):
            out[key] = _number(_words(line, 2, key)[1], lambda text: int(text, 16))
        elif key == "codes":
            words = _words(line, 12, key)
            lane = _number(words[1], int)
            out["codes"][lane] = {words[i]: _number(words[i + 1], int) for i in range(2, 12, 2)}
        elif key == "drive":
            words = _words(line, 5, key)
            out["drive"] = {"current": _number(words[2], int), "width": _number(words[4], int)}
        elif key == "mission":
            words = _words(line, 9, key)
            out["mission"] = {words[i]: _number(words[i + 1], int) for i in range(1, 9, 2)}
        elif key == "response_ps":
            words = _words(line, 5, key)
            out["response_ps"] = {"data": _number(words[2], int), "clock": _number(words[4], int)}
        elif key == "arrival":
            words = _words(line, 8, key)
            out["arrival"] = {"rise": _number(words[2]), "fall": _number(words[4]),
                              "edges": (_number(words[6], int), _number(words[7], int))}
        elif key == "margin":
            words = _words(line, 17, key)
            if [words[i] for i in (2, 4, 6, 9, 11, 14)] != ["even", "odd", "samples", "delay", "early", "late"]:
                raise benchkit.BenchError(f"garbled margin line: {line!r}")
            lane = _number(words[1], int)
            out["margins"][lane] = {"even": _number(words[3]), "odd": _number(words[5]),
                                    "samples": (_number(words[7], int), _number(words[8], int)),
                                    "delay": _number(words[10], int),
                                    "even_early": _number(words[12]), "odd_early": _number(words[13]),
                                    "even_late": _number(words[15]), "odd_late": _number(words[16])}
        elif key == "timing":
            words = _words(line, 12, key)
            if [words[i] for i in (2, 4, 6, 9)] != ["even", "odd", "samples", "lost"]:
                raise benchkit.BenchError(f"garbled timing line: {line!r}")
            lane = _number(words[1], int)
            out["timings"][lane] = {"even": _number(words[3]), "odd": _number(words[5]),
                                    "samples": (_number(words[7], int), _number(words[8], int)),
                                    "lost": (_number(words[10], int), _number(words[11], int))}
        elif key == "scan":
            words = _words(line, 4 + SCAN_POINTS, key)
            lane, odd, samples = (_number(word, int) for word in words[1:4])
            out["scans"][(lane, odd)] = (samples, np.array([_number(word) for word in words[4:]]))
        elif key == "done":
            out["done"] = True
        else:
            continue
        seen.add(key)
    needed = {"response_ps", "train_us", "status", "lane_timeout", "height_clipped", "cal_fail", "codes", "drive", "done"}
    if mission:
        needed |= {"mission", "margin", "arrival"}
    if scan:
        needed.add("scan")
    if timing:
        needed.add("timing")
    missing = needed - seen
    if missing:
        raise benchkit.BenchError(f"the model output lacks {', '.join(sorted(missing))}")
    if set(out["codes"]) != set(range(LANES)):
        raise benchkit.BenchError("the model output lacks some lanes' codes")
    if mission and set(out["margins"]) != set(range(LANES)):
        raise benchkit.BenchError("the model output lacks some lanes' margins")
    if scan and set(out["scans"]) != {(lane, odd) for lane in range(LANES) for odd in (0, 1)}:
        raise benchkit.BenchError("the model output lacks some slicers' scans")
    if timing and set(out["timings"]) != set(range(LANES)):
        raise benchkit.BenchError("the model output lacks some lanes' timing")
    for lane, entry in out["timings"].items():
        if not all(np.isfinite([entry["even"], entry["odd"]])):
            raise benchkit.BenchError(f"lane {lane}'s timing is not a number")
    return out


def sampling_margin(margins, lanes=None, slicers=("even", "odd"), when=""):
    """Smallest data-signed slicer input over the chosen lanes and slicers, in mV.

    when is "" for the aperture itself, "_early" or "_late" for 1 ps either side of it.
    """
    lanes = sorted(margins) if lanes is None else lanes
    values = []
    for lane in lanes:
        if lane not in margins:
            raise benchkit.BenchError(f"no margin for lane {lane}")
        entry = margins[lane]
        if min(entry["samples"]) <= 0:
            raise benchkit.BenchError(f"lane {lane} compared no samples")
        values += [entry[f"{slicer}{when}"] for slicer in slicers]
    if not values:
        raise benchkit.BenchError("no margin to pick from")
    return float(min(values))


def slicer_margins(margins, lanes=None):
    """Each slicer's smallest margin at the aperture and 1 ps either side, as printed figures."""
    figures = {}
    for slicer in ("even", "odd"):
        for when, label in (("", ""), ("_early", "_early"), ("_late", "_late")):
            figures[f"margin_{slicer}{label}_mv"] = sampling_margin(margins, lanes, (slicer,), when)
    return figures


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def bathtub_width_ui(eye_mv, step_ps, noise_mv, jitter_ps=JITTER_PS, ber=TARGET_BER, fine_ps=0.25):
    """Width in UI of the widest run of sampling offsets whose estimated error rate is at most ber.

    eye_mv holds the worst data-signed slicer input less the threshold at offsets step_ps apart. At each
    offset the error rate is Q(eye / noise), averaged over a Gaussian jitter of jitter_ps rms.
    """
    eye_mv = np.asarray(eye_mv, dtype=float)
    if eye_mv.ndim != 1 or eye_mv.size < 3 or not np.all(np.isfinite(eye_mv)):
        raise benchkit.BenchError("the eye scan needs three or more finite points")
    if noise_mv <= 0 or step_ps <= 0 or jitter_ps < 0:
        raise benchkit.BenchError("the bathtub needs a positive noise and step")
    offsets = np.arange(eye_mv.size) * step_ps
    fine = np.arange(0.0, offsets[-1] + fine_ps / 2, fine_ps)
    eye = np.interp(fine, offsets, eye_mv)
    rates = np.array([q_function(value / noise_mv) for value in eye])
    if jitter_ps > 0:
        reach = int(math.ceil(5 * jitter_ps / fine_ps))
        taps = np.arange(-reach, reach + 1) * fine_ps
        weights = np.exp(-0.5 * (taps / jitter_ps) ** 2)
        weights /= weights.sum()
        # past the scan's ends the error rate is taken as one half
        padded = np.concatenate([np.full(reach, 0.5), rates, np.full(reach, 0.5)])
        rates = np.convolve(padded, weights[::-1], mode="valid")
    passing = rates <= ber
    best, run = 0, 0
    for ok in passing:
        run = run + 1 if ok else 0
        best = max(best, run)
    if best == 0:
        return 0.0
    return (best - 1) * fine_ps / UI_PS


def timing_margin_ui(scans, noise_mv):
    """Narrowest bathtub over every slicer of every lane."""
    if not scans:
        raise benchkit.BenchError("no eye scan")
    widths = []
    for (lane, odd), (samples, eye) in sorted(scans.items()):
        if samples <= 0:
            raise benchkit.BenchError(f"the scan of lane {lane} slicer {odd} holds no sample")
        widths.append(bathtub_width_ui(eye, SCAN_STEP_PS, noise_mv))
    return float(min(widths))


def read_param(params_path, name):
    """One single-valued parameter of a params file."""
    for line in pathlib.Path(params_path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "1":
            try:
                return float(words[2])
            except ValueError as error:
                raise benchkit.BenchError(f"garbled {name} in the params file") from error
    raise benchkit.BenchError(f"the params file has no single value {name}")


def write_trace_plot(trace_paths, png, corner):
    """Delay code and probe threshold against time, one panel a stack."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(len(trace_paths), 1, figsize=(5, 4.2), sharex=True)
    for axes, (label, path) in zip(np.atleast_1d(panels), trace_paths.items()):
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 2:
            raise benchkit.BenchError(f"the training trace {path} holds fewer than two points")
        axes.step(data["time_us"], data["delay_code"], where="post", label="delay code", lw=0.8)
        axes.step(data["time_us"], data["trim_even_code"], where="post", label="probe trim code", lw=0.8)
        axes.set_ylabel(label, fontsize=8)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    axes.set_xlabel("time after reset (us)")
    figure.suptitle(f"Lane 0 while training at {corner} (generated by benches/model.py, real-number model)",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def model_folder(ctx):
    folder = ctx.workdir / "model"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def train(ctx, params_path, stack_um, lane=2, binary=None, delay=None, skew=None):
    """Trained codes of one lane at a stack, and its margins and timing over a short mission window.

    The default lane has a neighbour on either side, as the transistor lane's victim has, and
    sends the same PRBS7 polynomial.
    """
    folder = model_folder(ctx)
    if binary is None:
        binary, _ = build(folder)
    knobs = {"mission_us": 0.5, "noise": 0, "timing": 1}
    knobs.update({name: code for name, code in (("delay", delay), ("skew", skew)) if code is not None})
    result, _ = run_case(binary, params_path, folder, f"train_{stack_um:g}um", stack_um, knobs)
    if result["train_us"] is None or result["lane_timeout"] & (1 << lane) or result["status"] & 0x4:
        raise benchkit.BenchError(f"lane {lane} did not train at {stack_um} um")
    codes = dict(result["codes"][lane])
    codes.update({name: code for name, code in (("delay", delay), ("skew", skew)) if code is not None})
    timing = result["timings"][lane]
    if min(timing["samples"]) <= 0 or max(timing["lost"]) > 0:
        raise benchkit.BenchError(f"lane {lane}'s model timing lost {timing['lost']} of its samples")
    return {
        "delay": codes["delay"], "skew": codes["skew"], "trim_even": codes["trim_even"],
        "trim_odd": codes["trim_odd"], "drive": result["drive"]["current"], "width": result["drive"]["width"],
        "model_margin_mv": sampling_margin(result["margins"], [lane]),
        "margins": slicer_margins(result["margins"], [lane]),
        "timing_even_ps": timing["even"], "timing_odd_ps": timing["odd"],
    }


def read_table(params_path, name):
    """All values of one parameter of a params file."""
    for line in pathlib.Path(params_path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == name:
            try:
                values = [float(word) for word in words[2:]]
            except ValueError as error:
                raise benchkit.BenchError(f"garbled {name} in the params file") from error
            if len(values) != int(words[1]):
                raise benchkit.BenchError(f"{name} does not hold its count of values")
            return values
    raise benchkit.BenchError(f"the params file has no {name}")


def arrival_error_ps(model_ps, measured_ps, period_ps=2 * UI_PS):
    """Model's clock edge less the measured one, modulo the clock period, within half a period."""
    return (model_ps - measured_ps + period_ps / 2) % period_ps - period_ps / 2


def only_where_open(result, open_lanes, open_clock):
    """Training flags only on the lanes whose coil is open. Calibration mutes the coils, so it must
    pass on every slicer; a clipped height is the stack's strength, not a fault, and is not counted."""
    if not open_clock and result["status"] & 0x4:
        return False
    if result["cal_fail"] != 0:
        return False
    return (result["lane_timeout"] & ~open_lanes & 0xFF) == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/model/CORNER)")
    parser.add_argument("--params", default=None, help="params file instead of the characterisation, by hand only")
    args = parser.parse_args(argv)
    cpu = {}

    # characterisation, unless a params file is given by hand
    if args.params:
        if os.environ.get("SIGNOFF_DIR"):
            raise benchkit.BenchError("the params come from the characterisation under signoff")
        ctx = benchkit.Context("model", args.corner, args.workdir)
        params_path = pathlib.Path(args.params).resolve()
    else:
        import characterise

        ctx = benchkit.Context("model", args.corner, args.workdir, cells=characterise.CELLS)
        before = cpu_of_children() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])
        params, notes, _ = characterise.characterise(ctx, wire_scale=1)
        params_path = ctx.workdir / "model_params.txt"
        characterise.write_params(params_path, params, ctx.corner, notes)
        cpu["characterise"] = cpu_of_children() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]) - before
    if not params_path.is_file():
        raise benchkit.BenchError(f"no params file {params_path}")

    folder = model_folder(ctx)
    binary, cpu["build"] = build(folder)
    results = {}
    for name, stack, knobs in CASES:
        trace = folder / f"training_{name}.csv" if name in ("long", "short") else None
        results[name], cpu[name] = run_case(binary, params_path, folder, name, stack, knobs, trace)

    long, short = results["long"], results["short"]
    trained = {name: results[name]["train_us"] is not None and only_where_open(results[name], 0, False)
               for name in ("long", "short", "drift_tracked", "drift_untracked")}
    open_data = {name: results[name] for name in ("open_data_long", "open_data_short")}
    open_clock = {name: results[name] for name in ("open_clock_long", "open_clock_short")}
    data_flagged = all(r["train_us"] is not None and r["lane_timeout"] == 0x04 and only_where_open(r, 0x04, False)
                       for r in open_data.values())
    clock_flagged = all(r["train_us"] is not None and r["status"] & 0x4 for r in open_clock.values())
    mission = long["mission"]
    if mission["bits"] and (mission["ones"] * 4 < mission["bits"] or mission["ones"] * 4 > 3 * mission["bits"]):
        raise benchkit.BenchError("the compared payload is not a PRBS7 stream")
    for name, ok in trained.items():
        if not ok:
            print(f"model: case {name} flagged a time-out with every coil in place (status "
                  f"{results[name]['status']:04x}, lane_timeout {results[name]['lane_timeout']:02x})", file=sys.stderr)

    plot = ROOT / "doc" / "plots" / "training_trace.png"
    if not os.environ.get("SIGNOFF_DIR"):
        write_trace_plot({"long stack": folder / "training_long.csv", "short stack": folder / "training_short.csv"},
                         plot, ctx.corner)

    figures = {
        "train_short_us": train_time(short),
        "train_long_us": train_time(long),
        "open_data_coil_flagged": int(data_flagged),
        "open_clock_coil_flagged": int(clock_flagged),
        "errors": lost_or_failed(long, CASES_BY_NAME["long"]["mission_us"])
                  + lost_or_failed(short, CASES_BY_NAME["short"]["mission_us"]),
        "bits": mission["bits"],
        "margin_mv": sampling_margin(long["margins"]),
        **slicer_margins(long["margins"]),
        "timing_margin_ui": timing_margin_ui(long["scans"], read_param(params_path, "noise_mv")),
        "prbs_35um_errors": lost_or_failed(results["prbs_35um"], CASES_BY_NAME["prbs_35um"]["mission_us"]),
        "prbs_35um_lane_timeouts": bin(results["prbs_35um"]["lane_timeout"]).count("1"),
        "drift_tracked_errors": lost_or_failed(results["drift_tracked"], CASES_BY_NAME["drift_tracked"]["mission_us"]),
        "drift_untracked_errors": lost_or_failed(results["drift_untracked"],
                                                 CASES_BY_NAME["drift_untracked"]["mission_us"]),
        "unexpected_flag_cases": sum(not ok for ok in trained.values()),
        "short_bits": short["mission"]["bits"],
        "response_data_ps": long["response_ps"]["data"],
        "response_clock_ps": long["response_ps"]["clock"],
        "lane0_delay_long": long["codes"][0]["delay"],
        "lane0_delay_short": short["codes"][0]["delay"],
    }
    arrival = long["arrival"]
    if min(arrival["edges"]) <= 0:
        raise benchkit.BenchError("no far-end clock edge in the long case's window")
    measured = read_table(params_path, "clock_arrival_ps")
    if len(measured) != 2:
        raise benchkit.BenchError("clock_arrival_ps holds neither a rising nor a falling edge")
    figures["clock_arrival_rise_error_ps"] = arrival_error_ps(arrival["rise"], measured[0])
    figures["clock_arrival_fall_error_ps"] = arrival_error_ps(arrival["fall"], measured[1])
    figures.update({f"cpu_{name}_s": value for name, value in cpu.items()})
    benchkit.report(f"corner {ctx.corner}, real-number model with the RTL, params {params_path.name}; "
                    f"timing margin at {TARGET_BER:g} with noise_mv from .noise and {JITTER_PS:g} ps rms random "
                    "jitter on the worst pattern of each sampling offset", figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("model", main))
