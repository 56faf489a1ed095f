"""Unit testbenches and lint of the training RTL: clock detect, offset calibration, peak search, tracker,
sequencer and the RX die top."""

import json
import pathlib
import shutil
import subprocess

import pytest

import sar

ROOT = pathlib.Path(__file__).resolve().parent.parent
FILES = ROOT / "rtl" / "files.f"
UNIT = ROOT / "tb" / "unit"
CASES = ROOT / "tests" / "cases"
STUB = UNIT / "lane_stub.sv"
TRAINING = ["clock_detect", "offset_cal", "peak_search", "tracker", "train_sequencer", "gelic_rx"]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def _run(command, timeout=120):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"timed out: {' '.join(command)}")


def simulate(bench, tmp_path, plusargs=(), extra=(STUB,)):
    """Compile tb/unit/BENCH.sv with the RTL in Icarus, run it, fail on any FAIL line or a missing final PASS."""
    image = tmp_path / f"{bench}.vvp"
    command = [_tool("iverilog"), "-g2012", "-o", str(image), "-s", bench, "-f", str(FILES)]
    command += [str(path) for path in extra] + [str(UNIT / f"{bench}.sv")]
    result = _run(command)
    if result.returncode != 0 or "error" in result.stderr.lower() or "sorry" in result.stderr.lower():
        pytest.fail(f"{bench} does not compile:\n{result.stderr}")
    result = _run([_tool("vvp"), "-N", str(image)] + list(plusargs))
    lines = [line for line in result.stdout.splitlines() if line.strip() and "$finish" not in line]
    failures = [line for line in lines if line.startswith("FAIL")]
    assert result.returncode == 0, f"{bench} exited with {result.returncode}:\n{result.stderr}"
    assert not failures, "\n".join(failures[:20])
    assert lines and lines[-1] == "PASS", f"{bench} gave no final PASS:\n" + "\n".join(lines[-10:])
    return lines


def _listed(name):
    return f"rtl/{name}.sv" in FILES.read_text().split()


# lint and synthesis front ends
@pytest.mark.parametrize("top", TRAINING)
def test_listed_in_files(top):
    assert _listed(top)


@pytest.mark.parametrize("top", TRAINING)
def test_verilator_lint(top):
    result = _run([_tool("verilator"), "--lint-only", "-Wall", "-f", str(FILES), "--top-module", top])
    assert result.returncode == 0, result.stderr


def test_yosys_slang_reads_the_rx_top():
    files = FILES.read_text().split()
    result = _run([_tool("yosys"), "-p", f"read_slang {' '.join(files)} --top gelic_rx; hierarchy -check -top gelic_rx"])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "Build succeeded: 0 errors" in result.stdout
    mine = [line for line in result.stdout.splitlines()
            if "warning" in line and any(f"rtl/{name}.sv" in line for name in TRAINING)]
    assert not mine, "\n".join(mine)


# unit benches
def test_clock_detect(tmp_path):
    lines = simulate("tb_clock_detect", tmp_path, extra=())
    assert sum(": present 1 after" in line for line in lines) == 8
    assert sum(": present 0 after" in line for line in lines) == 7


def _sar_cases(path):
    """The shared SAR list as bench lines: cancelling code in tenths, final code, cal_fail, six step codes."""
    cases = json.loads((CASES / "sar_steps.json").read_text())["cases"]
    lines = []
    for case in cases:
        assert len(case["steps"]) == sar.STEPS
        for step in case["steps"]:
            # the RTL writes two's complement codes, which carry the same levels as the list's bits
            assert step["bits"] == sar.State(step=1, negative=step["negative"], magnitude=abs(step["code"])).bits()
        tenths = round(10 * case["cancelling_code"])
        assert tenths / 10 == case["cancelling_code"], "cancelling codes are given to a tenth"
        lines.append(" ".join(str(value) for value in
                              [tenths, case["final_code"], int(case["cal_fail"])] + [step["code"] for step in case["steps"]]))
    path.write_text("\n".join(lines) + "\n")
    return len(lines)


def test_offset_cal_on_the_shared_steps(tmp_path):
    cases = tmp_path / "sar_cases.txt"
    assert _sar_cases(cases) == 16
    lines = simulate("tb_offset_cal", tmp_path, [f"+cases={cases}"], extra=())
    fails = [line for line in lines if line.startswith("full counts:")]
    # the list holds slicers one-sided at full scale
    assert fails and fails[0].split("cal_fail ")[1].count("1") == 4
    assert any(line.startswith("lane 3 silent:") for line in lines)


def test_peak_search(tmp_path):
    lines = simulate("tb_peak_search", tmp_path)
    assert sum(line.startswith("lane ") for line in lines) == 15


def _tracking_cases(path):
    cases = json.loads((CASES / "tracking_cases.json").read_text())["cases"]
    path.write_text("".join(f"{case['c0']} {case['f0']} {case['f1']} {case['k']} {case['current']} {case['code']} "
                            f"{int(case['clipped'])}\n" for case in cases))
    return len(cases)


def test_tracker_on_the_shared_cases(tmp_path):
    cases = tmp_path / "tracking_cases.txt"
    count = _tracking_cases(cases)
    lines = simulate("tb_tracker", tmp_path, [f"+cases={cases}"], extra=())
    assert f"{count} known answers" in lines


def test_train_sequencer(tmp_path):
    lines = simulate("tb_train_sequencer", tmp_path)
    trained = [line for line in lines if line.startswith("trained in")]
    assert trained and int(trained[0].split()[2]) <= 20000
    assert any(line.startswith("dead word clock:") for line in lines)


def _check_output(bench, result):
    lines = [line for line in result.stdout.splitlines() if line.strip() and "$finish" not in line]
    failures = [line for line in lines if line.startswith("FAIL")]
    assert result.returncode == 0, f"{bench} exited with {result.returncode}:\n{result.stderr}"
    assert not failures, "\n".join(failures[:20])
    assert lines and lines[-1] == "PASS", f"{bench} gave no final PASS:\n" + "\n".join(lines[-10:])
    return lines


def test_gelic_rx_trains_on_the_tx_frames(tmp_path):
    # The healthy and the open-coil case are long, so they run side by side, the second on four lanes.
    runs = {}
    for name, lanes in (("healthy", 8), ("open", 4)):
        image = tmp_path / f"tb_gelic_rx_{name}.vvp"
        result = _run([_tool("iverilog"), "-g2012", "-o", str(image), "-s", "tb_gelic_rx", f"-Ptb_gelic_rx.LANES={lanes}",
                       "-f", str(FILES), str(UNIT / "tb_gelic_rx.sv")])
        if result.returncode != 0 or "error" in result.stderr.lower() or "sorry" in result.stderr.lower():
            pytest.fail(f"tb_gelic_rx does not compile:\n{result.stderr}")
        runs[name] = subprocess.Popen([_tool("vvp"), "-N", str(image), f"+case={name}"], cwd=ROOT, text=True,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    outputs = {}
    for name, process in runs.items():
        try:
            stdout, stderr = process.communicate(timeout=300)
        except subprocess.TimeoutExpired:
            for other in runs.values():
                other.kill()
            pytest.fail(f"tb_gelic_rx +case={name} timed out")
        outputs[name] = _check_output(f"tb_gelic_rx {name}",
                                      subprocess.CompletedProcess([], process.returncode, stdout, stderr))
    trained = {name: [line for line in lines if "trained in" in line] for name, lines in outputs.items()}
    assert all(trained.values()), trained
    assert int(trained["open"][0].split("trained in ")[1].split()[0]) <= 20000
