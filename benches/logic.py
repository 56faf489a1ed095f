"""Logic bench: the self-checking testbench around the model in Verilator, and the Icarus reset test."""
import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

import benchkit

ROOT = benchkit.ROOT
CASES_DIR = ROOT / "tests" / "cases"
PARAMS = {"tt": CASES_DIR / "model_params_tt.txt", "ff": CASES_DIR / "model_params_ff.txt"}
TRACKING = CASES_DIR / "tracking_cases.json"

# The testbench runs in two groups, each on its own params, and prints one line a case in this order.
CASES_TT = (
    "train_long",
    "train_short",
    *(f"open_data_coil_{lane}" for lane in range(8)),
    "open_clock_coil_noise",
    "cal_fail_one_slicer",
    "mode_change_tx_first",
    "mode_change_rx_first",
    "mode_change_tx_first_20us",
    "mode_change_rx_first_20us",
    "rx_reset_mission",
    "reset_mid_search",
    "word_rx_stopped",
    "all_zero_lane",
    "bit_errors",
    "marker_hunt",
    "open_coil_neighbour_short",
    "tracking_known_answers",
    "tracking_ring_move",
    "tracking_low_end",
    "tracking_high_end",
    "margin_check_tracking",
    "mode_change_tracking",
)
CASES_FF = tuple(f"cal_code_{name}" for name in ("0", "p16", "m16", "p25", "m25", "p31", "m31"))

# The model sets its clocks up at time 0, so each clock case runs on its own: (case, plusarg).
CLOCK_CASES = (
    *((f"word_rx_phase_{phase}", f"+ref_phase_ps={phase}") for phase in (0, 400, 800, 1200)),
    ("word_rx_plus_200ppm", "+tx_ppm=200"),
    ("word_rx_minus_200ppm", "+tx_ppm=-200"),
)

# runs of the testbench: name, params corner, plusargs, cases in order
RUNS = (
    ("tt", "tt", ["+group=tt"], CASES_TT),
    ("ff", "ff", ["+group=ff"], CASES_FF),
    *((name, "tt", ["+group=clock", f"+case={name}", knob], (name,)) for name, knob in CLOCK_CASES),
)

CASE_LINE = re.compile(r"case (\w+): (pass|FAIL (\S.*))")
COUNT_LINE = re.compile(r"(failures|cases|reset_unknown_outputs) = (\d+)")
ASSERTION_LINE = re.compile(r"^\[\d+\] %Error: .*Assertion failed")
# the model's notes on its params, which are no failure
WARNING_LINE = re.compile(r"^\[\d+\] %Warning: \S+:\d+: ")
VERILATOR_LINE = re.compile(r"^(- |-Info: )")

# Model and RTL sources, in compile order
RTL_LIST = ROOT / "rtl" / "files.f"
MODEL_LIST = ROOT / "model" / "files.f"
LOGIC_TB = ROOT / "tb" / "logic_tb.sv"
RESET_TB = ROOT / "tb" / "reset_test.sv"

RUN_LIMIT_S = 3600


def parse_logic(text, expected):
    """Case results of the logic testbench's output: (failures, cases, assertion failures, failed case names)."""
    results = {}
    counts = {}
    assertions = 0
    for line in text.splitlines():
        if ASSERTION_LINE.match(line):
            assertions += 1
            continue
        if VERILATOR_LINE.match(line) or WARNING_LINE.match(line) or line.startswith("#"):
            continue
        word = line.split(" ", 1)[0]
        if word == "case":
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise benchkit.BenchError(f"garbled case line: {line!r}")
            name = match.group(1)
            if name in results:
                raise benchkit.BenchError(f"case {name} reported twice")
            results[name] = match.group(3)
        elif "%Error" in line or "%Fatal" in line:
            raise benchkit.BenchError(f"simulator error: {line!r}")
        elif word in ("failures", "cases", "reset_unknown_outputs"):
            match = COUNT_LINE.fullmatch(line)
            if not match or match.group(1) == "reset_unknown_outputs":
                raise benchkit.BenchError(f"garbled line: {line!r}")
            if match.group(1) in counts:
                raise benchkit.BenchError(f"{match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
        else:
            raise benchkit.BenchError(f"unexpected line: {line!r}")

    for name in ("failures", "cases"):
        if name not in counts:
            raise benchkit.BenchError(f"the testbench printed no {name} line")
    missing = [name for name in expected if name not in results]
    if missing:
        raise benchkit.BenchError(f"no result for case {', '.join(missing)}")
    extra = [name for name in results if name not in expected]
    if extra:
        raise benchkit.BenchError(f"unknown case {', '.join(extra)}")
    if list(results) != list(expected):
        raise benchkit.BenchError("cases came out of order")
    failed = [name for name, reason in results.items() if reason is not None]
    if counts["cases"] != len(results):
        raise benchkit.BenchError(f"cases = {counts['cases']} but {len(results)} case lines")
    if counts["failures"] != len(failed):
        raise benchkit.BenchError(f"failures = {counts['failures']} but {len(failed)} FAIL lines")
    return len(failed) + assertions, len(results), assertions, failed


def parse_reset(text):
    """Count of unknown output bits from the reset test's output."""
    found = None
    for line in text.splitlines():
        if line.startswith("#") or re.match(r"\S+:\d+: \$finish called at", line):
            continue
        match = COUNT_LINE.fullmatch(line)
        if match and match.group(1) == "reset_unknown_outputs":
            if found is not None:
                raise benchkit.BenchError("reset_unknown_outputs printed twice")
            found = int(match.group(2))
        else:
            raise benchkit.BenchError(f"unexpected line from the reset test: {line!r}")
    if found is None:
        raise benchkit.BenchError("the reset test printed no reset_unknown_outputs line")
    return found


def source_list(listing, root=ROOT):
    """Paths of a files.f listing, relative to the project root, in order."""
    if not listing.is_file():
        raise benchkit.BenchError(f"missing file list {listing.name}")
    paths = []
    for raw in listing.read_text().splitlines():
        line = raw.split("//", 1)[0].strip()
        if not line or line.startswith("#"):
            continue
        path = root / line
        if not path.is_file():
            raise benchkit.BenchError(f"{listing.name} names a missing file {line}")
        paths.append(path)
    if not paths:
        raise benchkit.BenchError(f"{listing.name} lists no file")
    return paths


def tracking_rows(path=TRACKING):
    """Tracker known answers as text lines: c0 f0 f1 k current code clipped."""
    try:
        cases = json.loads(path.read_text())["cases"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise benchkit.BenchError(f"unreadable tracking cases: {error}") from error
    rows = []
    for case in cases:
        try:
            values = [case[name] for name in ("c0", "f0", "f1", "k", "current", "code")] + [int(case["clipped"])]
        except (KeyError, TypeError) as error:
            raise benchkit.BenchError(f"tracking case lacks {error}") from error
        if any(isinstance(value, bool) or not isinstance(value, int) for value in values[:-1]):
            raise benchkit.BenchError(f"tracking case with a value that is not whole: {case}")
        rows.append(" ".join(str(value) for value in values))
    if not rows:
        raise benchkit.BenchError("no tracking case")
    return "\n".join(rows) + "\n"


def run(command, cwd, log):
    """Run a tool, keep its output in log and return (stdout text, CPU seconds of it and its children)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise benchkit.BenchError(f"{command[0]} did not run: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise benchkit.BenchError(f"{pathlib.Path(command[0]).name} ended with code {done.returncode}: {tail}")
    return done.stdout, cpu


def logic_bench(workdir):
    for path in PARAMS.values():
        if not path.is_file():
            raise benchkit.BenchError(f"missing params file {path.relative_to(ROOT)}")
    if not LOGIC_TB.is_file():
        raise benchkit.BenchError("missing logic testbench")
    tracking = workdir / "tracking_cases.txt"
    tracking.write_text(tracking_rows())

    sources = source_list(RTL_LIST) + source_list(MODEL_LIST) + [LOGIC_TB]
    build = workdir / "obj"
    # -j 2 keeps the build to two compiler processes, and no -march flag. At -O1, with the run-once code
    # at -O0, the build takes about 1.3 CPU-minutes, and the bench runs no slower than at -O2.
    command = ["verilator", "--binary", "--timing", "-j", "2", "-MAKEFLAGS",
               "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1", "--top-module", "logic_tb", "-Wno-fatal",
               "-Wno-lint", "-Wno-style", "--Mdir", str(build), "-o", "logic_tb",
               *(str(path) for path in sources)]
    _, build_cpu = run(command, workdir, workdir / "build.log")

    failures = cases = assertions = 0
    failed = []
    run_cpu = 0.0
    for name, corner, plusargs, expected in RUNS:
        command = [str(build / "logic_tb"), "+verilator+error+limit+1000000", "+verilator+seed+1",
                   f"+params={PARAMS[corner]}", f"+tracking={tracking}", *plusargs]
        text, cpu = run(command, workdir, workdir / f"logic_tb_{name}.log")
        group_failures, group_cases, group_assertions, group_failed = parse_logic(text, expected)
        failures += group_failures
        cases += group_cases
        assertions += group_assertions
        failed += group_failed
        run_cpu += cpu
    return failures, cases, assertions, failed, build_cpu, run_cpu


def reset_test(workdir):
    if not RESET_TB.is_file():
        raise benchkit.BenchError("missing reset test")
    image = workdir / "reset_test.vvp"
    sources = source_list(RTL_LIST) + [RESET_TB]
    command = ["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *(str(path) for path in sources)]
    _, build_cpu = run(command, workdir, workdir / "reset_build.log")
    text, run_cpu = run(["vvp", "-n", str(image)], workdir, workdir / "reset_test.log")
    return parse_reset(text), build_cpu + run_cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=None, help="run folder, by hand only (default build/logic)")
    args = parser.parse_args(argv)
    if args.workdir:
        workdir = pathlib.Path(args.workdir).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        workdir = ROOT / "build" / "logic"
    workdir.mkdir(parents=True, exist_ok=True)

    unknowns, reset_cpu = reset_test(workdir)
    failures, cases, assertions, failed, build_cpu, run_cpu = logic_bench(workdir)
    for name in failed:
        print(f"# failed case {name}")
    note = (f"RTL in Icarus and the model in Verilator with the committed tt and ff params, "
            f"{build_cpu + run_cpu + reset_cpu:.0f} CPU-seconds")
    benchkit.report(note, {
        "failures": failures,
        "cases": cases,
        "assertions": assertions,
        "reset_unknown_outputs": unknowns,
        "build_cpu_s": build_cpu,
        "bench_cpu_s": run_cpu,
        "reset_cpu_s": reset_cpu,
    })
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("logic", main))
