"""Command line: python -m coil {write FOLDER | bench | plot FOLDER}."""
import argparse
import math
import sys

from . import channel
from .geometry import Coil


def figures():
    coil = Coil()
    self_l = channel.inductance(coil)
    short = channel.build("channel_short", channel.STACKS["short"], coil, self_l)
    long = channel.build("channel_long", channel.STACKS["long"], coil, self_l)
    far = channel.build("channel_35um", 35.0, coil, self_l)
    values = {
        "k_short": short.coupling[("tx", "rx")],
        "k_long": long.coupling[("tx", "rx")],
        "l_nh": self_l * 1e9,
        "srf_ghz": long.srf * 1e-9,
        "r_ohm": long.resistance,
        "c_a_ff": long.cap_a,
        "c_b_ff": long.cap_b,
        "c_p_ff": long.cap_parallel,
        "m_short_ph": short.coupling[("tx", "rx")] * self_l * 1e12,
        "m_long_ph": long.coupling[("tx", "rx")] * self_l * 1e12,
        "k_35um": far.coupling[("tx", "rx")],
        "m_35um_ph": far.coupling[("tx", "rx")] * self_l * 1e12,
        "k_neighbour": long.coupling[("tx", "ag1")],
        "k_cross_short": short.coupling[("rx", "ag1")],
        "k_cross_long": long.coupling[("rx", "ag1")],
        "k_aggressors": long.coupling[("ag1", "ag2")],
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    if not 0 < values["k_long"] < values["k_short"] < 1:
        raise ValueError("coupling does not fall with stack distance")
    if not (values["l_nh"] > 0 and values["r_ohm"] > 0 and values["srf_ghz"] > 0):
        raise ValueError("L, R or SRF is not positive")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coil")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("write").add_argument("folder")
    commands.add_parser("bench")
    commands.add_parser("plot").add_argument("folder")
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            for path in channel.write(args.folder):
                print(f"wrote {path}")
        elif args.command == "bench":
            for name, value in figures().items():
                print(f"{name} = {value:.6g}")
        else:
            from . import plot
            print(f"wrote {plot.main(args.folder)}")
    except Exception as error:
        print(f"coil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
