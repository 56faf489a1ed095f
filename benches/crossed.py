#!/usr/bin/env python3
"""Block benches at the crossed corners, judged against their specification rows."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchkit  # noqa: E402
import corner as corner_table  # noqa: E402

ROOT = benchkit.ROOT

# the shortest bench of each block, as run by hand
BENCHES = {
    "pulse": "benches/pulse.py",
    "delay": "benches/delay.py",
    "offset": "benches/offset.py",
    "clockrx": "benches/clockrx.py",
    "demux": "benches/demux.py",
    "overload": "benches/overload.py",
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Figures printed as name = number; any other line that is not a comment is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise benchkit.BenchError(f"unparsed bench line: {line.strip()}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise benchkit.BenchError(f"figure {match.group(1)} is no number: {match.group(2)}") from error
    return figures


def load_rows(paths):
    """Binding rows of every bench, from the locked limits and the project's configuration."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for spec in table.get("spec", []):
            if spec.get("stretch") or ("min" not in spec and "max" not in spec):
                continue
            bench, name = spec["figure"].split(".", 1)
            rows.append({"row": spec["name"], "bench": bench, "figure": name,
                         "min": spec.get("min"), "max": spec.get("max")})
    return rows


def judge(rows, bench, figures):
    """One verdict per row of the bench: met, missed, or no figure (which counts as missed)."""
    verdicts = []
    for row in rows:
        if row["bench"] != bench:
            continue
        value = figures.get(row["figure"])
        if value is None:
            verdicts.append((row["row"], None, "no figure"))
            continue
        low_ok = row["min"] is None or value >= row["min"]
        high_ok = row["max"] is None or value <= row["max"]
        verdicts.append((row["row"], value, "met" if low_ok and high_ok else "missed"))
    return verdicts


def run_one(bench, corner_name, python):
    workdir = ROOT / "build" / "crossed" / bench / corner_name
    workdir.mkdir(parents=True, exist_ok=True)
    command = [python, BENCHES[bench], "--corner", corner_name, "--workdir", str(workdir)]
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True)
    (workdir / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        message = (result.stderr.strip().splitlines() or ["no message"])[-1]
        return bench, corner_name, None, f"failed: {message}"
    try:
        return bench, corner_name, parse_figures(result.stdout), ""
    except benchkit.BenchError as error:
        return bench, corner_name, None, f"failed: {error}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--corner", action="append", choices=sorted(corner_table.CROSSED))
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)
    corners = args.corner or list(corner_table.CROSSED)
    rows = load_rows([ROOT / "signoff" / "gelic.limits.toml", ROOT / "signoff" / "gelic.toml"])
    python = sys.executable

    jobs = [(bench, name) for bench in benches for name in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, python), jobs))

    lines = ["| bench | corner | row | figure | state |", "|---|---|---|---|---|"]
    missed = 0
    for bench, name, figures, failure in results:
        if figures is None:
            lines.append(f"| {bench} | {name} | all | | {failure} |")
            missed += 1
            continue
        for row, value, state in judge(rows, bench, figures):
            shown = "" if value is None else f"{value:.4g}"
            lines.append(f"| {bench} | {name} | {row} | {shown} | {state} |")
            missed += state != "met"
    report = "\n".join(lines) + "\n"
    (ROOT / "build" / "crossed").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "crossed" / "results.md").write_text(report)
    print(report, end="")
    print(f"crossed corners: {missed} rows missed or not run")
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.guard("crossed", main))
