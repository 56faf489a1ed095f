import json
import pathlib

import pytest

import benchkit
import tracking

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_unchanged_ring_keeps_the_code():
    for code in (0, 1, 64, 126, 127):
        assert tracking.track(code, 1000, 1000, 120) == (code, False, float(code))


def test_known_answer():
    move = tracking.track(64, 1.0e9, 1.1e9, 120)
    assert move.target == pytest.approx(184 * 1.1 - 120)
    assert move.code == 82
    assert not move.clipped


def test_slower_ring_lowers_the_code():
    move = tracking.track(64, 1100, 1000, 120)
    assert move.code == round(184 / 1.1 - 120)
    assert move.code < 64


def test_saturates_high_with_flag():
    move = tracking.track(120, 1000, 1100, 120)
    assert move.target == pytest.approx(144.0)
    assert move == (127, True, move.target)


def test_saturates_low_with_flag():
    move = tracking.track(3, 1100, 1000, 120)
    assert move.target < -0.5
    assert move.code == 0
    assert move.clipped


def test_just_inside_the_ends_is_not_clipped():
    # target 127.4 rounds to 127 and -0.4 to 0, so neither end is passed
    assert tracking.track(127, 1000, 1000 * 247.4 / 247, 120) == (127, False, pytest.approx(127.4))
    assert tracking.track(0, 1000, 1000 * 119.6 / 120, 120) == (0, False, pytest.approx(-0.4))


def test_half_a_step_moves_the_whole_difference():
    # K + c0 = 200, so f1/f0 = 200.5/200 asks for exactly half a step up
    assert tracking.track(80, 200, 200.5, 120).code == 81
    assert tracking.track(80, 200, 199.5, 120).code == 79
    assert tracking.track(80, 200, 200.4, 120).code == 80
    assert tracking.track(80, 200, 199.6, 120).code == 80
    # one and a half steps: the whole difference, half rounded away from the present code
    assert tracking.track(80, 200, 201.5, 120).code == 82
    assert tracking.track(80, 200, 198.5, 120).code == 78


def test_half_a_step_below_zero_clips():
    move = tracking.track(0, 240, 239, 120)
    assert move.target == pytest.approx(-0.5)
    assert move == (0, True, move.target)


def test_moves_from_the_present_code():
    # target 82.4: from 81 the code goes to 82, from 82 it stays
    assert tracking.track(64, 1000, 1100, 120, current=81).code == 82
    assert tracking.track(64, 1000, 1100, 120, current=82).code == 82


def test_k_from_two_codes():
    step = 1.25e-12
    k, found = tracking.estimate_k(0, step * 120, 127, step * 247)
    assert k == pytest.approx(120)
    assert found == pytest.approx(step)
    # either order, and a factor of two in the step halves K
    assert tracking.estimate_k(127, step * 247, 0, step * 120)[0] == pytest.approx(120)
    assert tracking.estimate_k(0, step * 120, 64, step * 248)[0] == pytest.approx(60)


@pytest.mark.parametrize("args", [
    (64, 0, 1000, 120),
    (64, -1000, 1000, 120),
    (64, 1000, 0, 120),
    (64, 1000, float("nan"), 120),
    (64, float("inf"), 1000, 120),
    (-1, 1000, 1000, 120),
    (128, 1000, 1000, 120),
    (64.5, 1000, 1000, 120),
    (True, 1000, 1000, 120),
    ("64", 1000, 1000, 120),
    (64, 1000, 1000, -1),
    (64, 1000, None, 120),
])
def test_garbled_input_fails(args):
    with pytest.raises(benchkit.BenchError):
        tracking.track(*args)


def test_garbled_present_code_fails():
    with pytest.raises(benchkit.BenchError):
        tracking.track(64, 1000, 1000, 120, current=128)


@pytest.mark.parametrize("args", [
    (64, 250e-12, 64, 250e-12),
    (0, 150e-12, 127, 140e-12),
    (0, 0.0, 127, 300e-12),
    (0, 150e-12, 200, 300e-12),
    (0, float("nan"), 127, 300e-12),
])
def test_garbled_k_estimate_fails(args):
    with pytest.raises(benchkit.BenchError):
        tracking.estimate_k(*args)


def test_case_file_matches_the_rule():
    cases = json.loads((CASES / "tracking_cases.json").read_text())["cases"]
    assert len(cases) >= 20
    for case in cases:
        move = tracking.track(case["c0"], case["f0"], case["f1"], case["k"], current=case["current"])
        assert (move.code, move.clipped) == (case["code"], case["clipped"]), case
