"""Generates sar_steps.json, the offset SAR's known answers: run it from the repository root and commit both files."""
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import sar  # noqa: E402

# Each case is an ideal slicer: it gives 1 while the trim code is below the code that cancels its offset.
CANCELLING_CODES = [0.5, -0.5, 0.2, -0.2, 7.5, -7.5, 16.5, -16.5, 21.3, -12.7, 30.5, -30.5, 31.5, -31.5, 45.0, -45.0]


def decisions_for(cancelling):
    return lambda state: int(state.code < cancelling)


def case(cancelling):
    states = sar.run(decisions_for(cancelling))
    steps = []
    for before, after in zip(states[:-1], states[1:]):
        steps.append({
            "code": before.code, "negative": before.negative, "bits": before.bits(),
            "decision": decisions_for(cancelling)(before),
            "next_code": after.code, "next_negative": after.negative,
        })
    final = states[-1]
    return {"cancelling_code": cancelling, "steps": steps, "final_code": final.code,
            "final_negative": final.negative, "cal_fail": final.cal_fail}


def main():
    cases = [case(value) for value in CANCELLING_CODES]
    path = pathlib.Path(__file__).resolve().parent / "sar_steps.json"
    path.write_text(json.dumps({"cases": cases}, indent=1) + "\n")


if __name__ == "__main__":
    main()
