"""Unit testbenches of the RTL datapath and registers, lint of the RTL, and the register map generator."""

import pathlib
import shutil
import subprocess

import pytest

import lanemeas
from rtl import regmap

ROOT = pathlib.Path(__file__).resolve().parent.parent
FILES = ROOT / "rtl" / "files.f"
UNIT = ROOT / "tb" / "unit"
TOPS = ["gelic_tx", "lane_rx", "lane_deskew", "rx_regs", "thermo_decode"]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def _rtl_files():
    files = [line.strip() for line in FILES.read_text().splitlines() if line.strip()]
    assert files, "rtl/files.f is empty"
    return files


def _run(command, timeout=60):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"timed out: {' '.join(command)}")
    return result


def simulate(bench, tmp_path, defines=()):
    """Compile tb/unit/BENCH.sv with the RTL in Icarus, run it and return its output lines."""
    image = tmp_path / f"{bench}.vvp"
    command = [_tool("iverilog"), "-g2012", "-o", str(image), "-s", bench, "-f", str(FILES)]
    command += [f"-D{define}" for define in defines] + [str(UNIT / f"{bench}.sv")]
    result = _run(command)
    if result.returncode != 0 or "error" in result.stderr.lower() or "sorry" in result.stderr.lower():
        pytest.fail(f"{bench} does not compile:\n{result.stderr}")
    result = _run([_tool("vvp"), "-N", str(image)])
    lines = [line for line in result.stdout.splitlines() if line.strip() and "$finish" not in line]
    failures = [line for line in lines if line.startswith("FAIL")]
    assert result.returncode == 0, f"{bench} exited with {result.returncode}:\n{result.stderr}"
    assert not failures, "\n".join(failures[:20])
    assert lines and lines[-1] == "PASS", f"{bench} gave no final PASS:\n" + "\n".join(lines[-10:])
    return lines


def _tagged(lines, tag):
    found = {}
    for line in lines:
        words = line.split()
        if words[0] == tag:
            found[words[1]] = [int(bit) for bit in words[2]]
    return found


def reciprocal_prbs7(count):
    bits = [1] * 7
    while len(bits) < count + 7:
        bits.append(bits[-1] ^ bits[-7])
    return bits[7:]


def test_prbs7_both_polynomials(tmp_path):
    streams = _tagged(simulate("tb_prbs7", tmp_path), "STREAM")
    even, odd = streams["even"], streams["odd"]
    assert len(even) == len(odd) == 384
    # the generator starts just after the run of seven ones that lanemeas.prbs7 begins with
    assert even == list(lanemeas.prbs7(len(even) + 7)[7:])
    assert odd == reciprocal_prbs7(len(odd))
    assert even != odd


def test_frame(tmp_path):
    frames = _tagged(simulate("tb_frame", tmp_path), "FRAME")
    expected = {
        "even": list(lanemeas.prbs7(134)[7:]) + [1],
        "odd": reciprocal_prbs7(127) + [1],
    }
    for name, bits in expected.items():
        assert frames[name] == bits, name
        assert len(bits) == 128 and sum(bits) == 65
        assert bits[119] == 0 and bits[120:] == [1] * 8


@pytest.mark.parametrize("defines", [(), ("DIVIDED",)], ids=["separate", "divided"])
def test_gelic_tx(tmp_path, defines):
    simulate("tb_gelic_tx", tmp_path, defines)


def test_rx_gearbox_every_offset(tmp_path):
    simulate("tb_rx_gearbox", tmp_path)


def test_lane_fifo(tmp_path):
    simulate("tb_lane_fifo", tmp_path)


def test_frame_checker(tmp_path):
    lines = simulate("tb_frame_checker", tmp_path)
    # the clean cases and every failing case must have run
    assert sum("clean shift" in line for line in lines) == 14
    assert any(line.startswith("all zeros:") for line in lines)
