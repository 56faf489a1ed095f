import math
import shutil

import numpy as np
import pytest

import spice

RC_DECK = """* rc step
V1 a 0 pwl(0 0 1p 1)
R1 a b 1k
C1 b 0 1p
.tran 1p 3n
.control
run
write rc.raw v(b) i(V1)
.endc
.end
"""


@pytest.fixture
def rundir(tmp_path):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path, init


def test_rc_step_known_answer(rundir):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder, init = rundir
    (folder / "rc.sp").write_text(RC_DECK)
    spice.run(folder / "rc.sp", folder, init)
    wave = spice.read_raw(folder / "rc.raw")
    value = np.interp(1e-9, wave["time"], wave["v(b)"])
    assert value == pytest.approx(1 - math.exp(-1), abs=0.01)
    current = np.interp(1e-9, wave["time"], wave["i(v1)"])
    assert current == pytest.approx(-math.exp(-1) * 1e-3, rel=0.03)
    cpu = spice.CPU_SECONDS[str((folder / "rc.sp").resolve())]
    assert 0 < cpu < 30


def test_failed_run_raises(rundir):
    folder, init = rundir
    (folder / "bad.sp").write_text("* bad\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(folder / "bad.sp", folder, init)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "run simulation(s) aborted",
])
def test_log_lines_that_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: x\n" + line + "\n")


def test_clean_log_passes():
    spice.check_log("Circuit: x\nNo. of Data Rows : 100\n")


def test_garbled_and_missing_raw(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)
    with pytest.raises(FileNotFoundError):
        spice.read_raw(tmp_path / "none.raw")
