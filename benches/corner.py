#!/usr/bin/env python3
"""Write an ngspice header and .spiceinit for one corner of the locked limits, for runs outside signoff."""
import argparse
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gelic.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


# Crossings of the specification's ranges that the locked corners leave out. They run by
# hand (make crossed), never in place of the locked corners.
CROSSED = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": -40,
                "params": {"res_scale": 1.2, "cap_scale": 1.2}},
    "ff_hot_low": {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 125,
                   "params": {"res_scale": 0.8, "cap_scale": 0.8}},
    "ss_small_rc": {"name": "ss_small_rc", "process": "ss", "vdd": 0.665, "temp": 125,
                    "params": {"res_scale": 0.8, "cap_scale": 0.8}},
    "ff_large_rc": {"name": "ff_large_rc", "process": "ff", "vdd": 0.735, "temp": -40,
                    "params": {"res_scale": 1.2, "cap_scale": 1.2}},
}


def load_corners(path=LIMITS, crossed=False):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in table["corner"]}
    if crossed:
        corners.update(CROSSED)
    return corners


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("corner.py: PDK_ROOT is not set")
    return pathlib.Path(root)


def header_text(corner, seed=1):
    models = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILE[corner["process"]]
    if not models.is_file():
        raise SystemExit(f"corner.py: no model file {models}")
    lines = [
        f"* {corner['name']}",
        f".include {models}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit_text():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SystemExit(f"corner.py: no OSDI model {osdi}")
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi " + str(osdi) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=pathlib.Path)
    args = parser.parse_args(argv)
    corners = load_corners(crossed=True)
    (args.outdir / "spice").mkdir(parents=True, exist_ok=True)
    (args.outdir / "spice" / ".spiceinit").write_text(spiceinit_text())
    (args.outdir / "corners").mkdir(parents=True, exist_ok=True)
    for name, corner in corners.items():
        (args.outdir / "corners" / f"{name}.spice").write_text(header_text(corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
