"""Batch ngspice runs for the channel checks."""
import os
import pathlib
import re
import shutil
import subprocess

FATAL = re.compile(r"error|abort|timestep too small|singular matrix|no such vector|"
                   r"unknown subckt|could not find|cannot open|undefined", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def run(deck, folder, name="deck"):
    """Run a deck in its own folder with one thread; return the log text."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if FATAL.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")
    return log
