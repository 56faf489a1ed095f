"""ngspice runs for the benches: run a deck, check its log, read its binary raw file."""
import os
import pathlib
import re
import subprocess
import threading
import time

import numpy as np

FATAL_PATTERNS = [
    r"\berror\b",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"doanalyses",
    r"singular matrix.*gmin stepping failed",
    r"no such vector",
    r"unknown subckt",
    r"unable to find definition",
    r"could not find",
    r"cannot open",
    r"undefined parameter",
]


class SimulationError(RuntimeError):
    pass


# ngspice CPU seconds of every finished run, by deck path
CPU_SECONDS = {}
_CPU_LOCK = threading.Lock()


def _wait(process, timeout):
    """Wait for a child and return its exit code and its own CPU seconds."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            raise SimulationError(f"ngspice ran past {timeout} s")
        time.sleep(0.02)


def check_log(text):
    """Raise on any line of an ngspice log that says the run failed."""
    for line in text.splitlines():
        lowered = line.lower()
        for pattern in FATAL_PATTERNS:
            if re.search(pattern, lowered):
                raise SimulationError(f"ngspice: {line.strip()}")


def run(deck, workdir, spiceinit_dir, timeout=3600):
    """Run one deck in batch mode with its own folder; return the log text."""
    workdir = pathlib.Path(workdir).resolve()
    deck = pathlib.Path(deck).resolve()
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(spiceinit_dir)
    env["OMP_NUM_THREADS"] = "1"
    log_path = workdir / (pathlib.Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        code, cpu = _wait(process, timeout)
    with _CPU_LOCK:
        CPU_SECONDS[str(deck)] = cpu
    text = log_path.read_text(errors="replace")
    check_log(text)
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}, see {log_path}")
    return text


def read_raw(path):
    """Read a real-valued binary ngspice raw file into a dict of arrays."""
    data = pathlib.Path(path).read_bytes()
    try:
        return _parse_raw(data, path)
    except (ValueError, IndexError) as error:
        raise SimulationError(f"{path}: garbled raw file ({error})") from error


def _parse_raw(data, path):
    names = []
    count = points = None
    position = 0
    while True:
        end = data.index(b"\n", position)
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise SimulationError(f"{path}: complex data is not read here")
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(count):
                end = data.index(b"\n", position)
                fields = data[position:end].decode("ascii").split()
                names.append(fields[1].lower())
                position = end + 1
        elif key == "binary":
            values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
            break
        elif key == "values":
            raise SimulationError(f"{path}: ascii raw files are not read here")
    if count is None or points is None or not names:
        raise SimulationError(f"{path}: no raw header")
    if values.size != count * points or points < 2:
        raise SimulationError(f"{path}: {values.size} values for {count} x {points}")
    table = values.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
