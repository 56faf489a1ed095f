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


def test_lane_rx_dwells_and_alignment(tmp_path):
    lines = simulate("tb_lane_rx", tmp_path)
    assert sum(line.startswith("aligned after") for line in lines) == 2


def test_lane_deskew(tmp_path):
    simulate("tb_lane_deskew", tmp_path)


def test_thermo_decode(tmp_path):
    lines = simulate("tb_thermo_decode", tmp_path)
    named = {int(line.split()[1].rstrip(":")): line for line in lines if line.startswith("code")}
    assert {code: int(line.split()[2]) for code, line in named.items()} == {0: 0, 1: 1, 64: 64, 126: 126, 127: 127}
    # active low: the enables up to the code are 0, the rest 1
    assert named[0].endswith("eb1 1, eb1 1, eb127 1")
    assert named[64].endswith("eb1 0, eb64 0, eb127 1")
    assert named[127].endswith("eb1 0, eb127 0, eb127 0")


def test_rx_regs(tmp_path):
    simulate("tb_rx_regs", tmp_path)


def test_tx_to_rx(tmp_path):
    lines = simulate("tb_tx_to_rx", tmp_path)
    assert sum(line.startswith("receiver") for line in lines) == 4


def test_tx_to_rx_in_verilator(tmp_path):
    # the model runs this logic in Verilator, so one bench runs there too
    command = [_tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--build-jobs", "2", "-O1", "--Mdir", str(tmp_path), "-f", str(FILES),
               str(UNIT / "tb_tx_to_rx.sv"), "--top-module", "tb_tx_to_rx"]
    result = _run(command, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    result = _run([str(tmp_path / "Vtb_tx_to_rx")])
    lines = [line for line in result.stdout.splitlines() if line.strip() and not line.startswith("-")]
    assert result.returncode == 0, result.stderr
    assert not [line for line in lines if line.startswith("FAIL")], result.stdout
    assert lines and lines[-1] == "PASS", result.stdout


# lint and synthesis front ends, every module as a top of its own

MODULES = [pathlib.Path(name).stem for name in _rtl_files() if not name.endswith("_pkg.sv")]


@pytest.mark.parametrize("module", MODULES)
def test_verilator_lint(module):
    result = _run([_tool("verilator"), "--lint-only", "-Wall", "-f", str(FILES), "--top-module", module])
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


@pytest.mark.parametrize("module", MODULES)
def test_yosys_slang(module):
    script = f"read_slang -f {FILES} --top {module}; proc; check -assert"
    result = _run([_tool("yosys"), "-q", "-p", script])
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("module", MODULES)
def test_icarus_elaborates(module, tmp_path):
    result = _run([_tool("iverilog"), "-g2012", "-o", str(tmp_path / "image"), "-s", module, "-f", str(FILES)])
    assert result.returncode == 0, result.stderr
    assert "sorry" not in result.stderr and "warning" not in result.stderr.lower(), result.stderr


def test_files_list_matches_rtl():
    listed = {pathlib.Path(name).name for name in _rtl_files()}
    present = {path.name for path in (ROOT / "rtl").glob("*.sv")}
    assert listed == present
    for name in listed:
        text = (ROOT / "rtl" / name).read_text()
        assert "`timescale 1ps/1fs" in text, name
        if not name.endswith("_pkg.sv"):
            assert text.count("endmodule") == 1, f"{name} must hold one module"


# register map generator

def test_generated_files_are_current(tmp_path):
    written = regmap.write(tmp_path)
    for path in written:
        relative = path.relative_to(tmp_path)
        committed = ROOT / relative
        assert committed.read_text() == path.read_text(), f"{relative} is not what rtl/regmap.py writes"
        first = committed.read_text().splitlines()[0]
        assert "Generated by rtl/regmap.py" in first


def test_generated_values():
    dies = {die["key"]: die for die in regmap.load()}
    rx = {register["name"]: register for register in dies["rx"]["registers"]}
    lane = {register["name"]: register for register in dies["rx"]["lane_registers"]}
    tx = {register["name"]: register for register in dies["tx"]["registers"]}
    assert rx["CTRL"]["reset"] == 0x0004 and rx["TRACK_K"]["reset"] == 252
    assert rx["RING_COUNT"]["address"] == 0x08
    assert lane["DELAY"]["reset"] == 64 and lane["ERRORS"]["address"] == 5
    assert tx["DRIVE_LONG"]["reset"] == 0x1F and tx["DRIVE_SHORT"]["reset"] == 0x17
    package = regmap.package(regmap.load())
    assert "localparam logic [7:0] RX_LANE_BASE = 8'h10;" in package
    assert "localparam logic [6:0] RX_DELAY_DELAY_CODE_RESET = 7'd64;" in package


@pytest.mark.parametrize("change, message", [
    (("bits = [2, 2], access = \"rw\", reset = 1", "bits = [1, 1], access = \"rw\", reset = 1"), "overlaps"),
    (("reset = 252", "reset = 512"), "does not fit"),
    (("address = 0x08", "address = 0x07"), "holds"),
    (("access = \"ro\", reset = 0, description = \"State number.\"",
      "access = \"rx\", reset = 0, description = \"State number.\""), "unknown access"),
    (("offset = 5", "offset = 8"), "lane stride"),
    (("address = 0x06", "address = 0x10"), "holds"),
])
def test_generator_rejects_bad_maps(tmp_path, change, message):
    text = (ROOT / "rtl" / "registers.toml").read_text()
    old, new = change
    assert old in text
    source = tmp_path / "registers.toml"
    source.write_text(text.replace(old, new, 1))
    with pytest.raises(regmap.RegmapError, match=message):
        regmap.load(source)


def test_generator_rejects_missing_source(tmp_path):
    with pytest.raises(regmap.RegmapError, match="cannot read"):
        regmap.load(tmp_path / "none.toml")
    (tmp_path / "broken.toml").write_text("[rx\n")
    with pytest.raises(regmap.RegmapError, match="cannot read"):
        regmap.load(tmp_path / "broken.toml")
