"""Generates tracking_cases.json, known answers of the delay-code tracking rule for the RTL tracker."""
import json
import pathlib
import random
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))

import tracking  # noqa: E402

# ring counts over 1024 ref cycles, K as the register holds it
HAND = [
    # c0, f0, f1, k, present code
    (64, 1500, 1500, 120, 64),
    (64, 1000, 1100, 120, 64),
    (64, 1100, 1000, 120, 64),
    (80, 200, 201, 120, 80),
    (80, 400, 401, 120, 80),
    (80, 400, 399, 120, 80),
    (80, 400, 403, 120, 80),
    (80, 400, 397, 120, 80),
    (0, 1500, 1400, 120, 0),
    (0, 240, 239, 120, 0),
    (0, 1500, 1600, 120, 0),
    (127, 1500, 1600, 120, 127),
    (127, 1500, 1400, 120, 127),
    (120, 1000, 1100, 120, 120),
    (3, 1100, 1000, 120, 3),
    (64, 1000, 1100, 120, 81),
    (64, 1000, 1100, 120, 82),
    (64, 1000, 1100, 120, 90),
    (64, 1473, 1473, 0, 64),
    (10, 1473, 1621, 255, 10),
]


def cases(seed=7, count=40):
    rows = list(HAND)
    draw = random.Random(seed)
    for _ in range(count):
        c0 = draw.randrange(128)
        f0 = draw.randrange(1000, 2048)
        f1 = f0 + draw.randrange(-200, 201)
        k = draw.randrange(60, 200)
        current = min(127, max(0, c0 + draw.randrange(-8, 9)))
        rows.append((c0, f0, f1, k, current))
    table = []
    for c0, f0, f1, k, current in rows:
        move = tracking.track(c0, f0, f1, k, current=current)
        table.append({"c0": c0, "f0": f0, "f1": f1, "k": k, "current": current,
                      "code": move.code, "clipped": move.clipped, "target": round(move.target, 6)})
    return table


def main():
    rule = ("code = round((k + c0) * f1 / f0 - k) from current, halves away from current,"
            " saturated at 0 and 127 with clipped set")
    rows = ",\n".join("  " + json.dumps(row) for row in cases())
    text = "{\n \"rule\": " + json.dumps(rule) + ",\n \"cases\": [\n" + rows + "\n ]\n}\n"
    json.loads(text)
    (HERE / "tracking_cases.json").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
