import json
import pathlib

import pytest

import benchkit
import sar

CASES = json.loads((pathlib.Path(__file__).resolve().parent / "cases" / "sar_steps.json").read_text())["cases"]


# known answers
@pytest.mark.parametrize("case", CASES, ids=[str(case["cancelling_code"]) for case in CASES])
def test_known_steps(case):
    state = sar.START
    assert len(case["steps"]) == sar.STEPS
    for expected in case["steps"]:
        assert (state.code, state.negative, state.bits()) == (expected["code"], expected["negative"], expected["bits"])
        state = sar.step(state, expected["decision"])
        assert (state.code, state.negative) == (expected["next_code"], expected["next_negative"])
    assert state.done
    assert (state.code, state.negative, state.cal_fail) == (case["final_code"], case["final_negative"],
                                                            case["cal_fail"])


def test_cases_cover_both_signs_and_full_scale():
    finals = [case["final_code"] for case in CASES]
    assert min(finals) == -sar.FULL_SCALE and max(finals) == sar.FULL_SCALE
    assert any(case["cal_fail"] for case in CASES) and not all(case["cal_fail"] for case in CASES)


def test_sign_follows_the_first_decision():
    assert sar.step(sar.START, 1) == sar.State(step=1, negative=False, magnitude=16)
    assert sar.step(sar.START, 0) == sar.State(step=1, negative=True, magnitude=16)
    assert sar.step(sar.START, 0).code == -16


@pytest.mark.parametrize("cancelling", [3.4, -3.4, 19.9, -19.9, 25.2, -25.2])
def test_ideal_slicer_ends_below_its_cancelling_code(cancelling):
    final = sar.run(lambda state: int(state.code < cancelling))[-1]
    assert abs(final.code) == int(abs(cancelling))
    assert (final.code < 0) == (cancelling < 0)
    assert not final.cal_fail


def test_bits_are_sign_magnitude_lsb_first():
    assert sar.State(step=6, negative=True, magnitude=5).bits() == [1, 0, 1, 0, 0, 1]
    assert sar.State(step=6, negative=False, magnitude=18).bits() == [0, 1, 0, 0, 1, 0]
    assert sar.State(step=6, negative=True, magnitude=31).bits() == benchkit.sign_magnitude(-31)


# full scale
@pytest.mark.parametrize("decision, code", [(1, 31), (0, -31)])
def test_one_sided_output_at_full_scale_fails(decision, code):
    final = sar.run(lambda state: decision)[-1]
    assert (final.code, final.cal_fail) == (code, True)


@pytest.mark.parametrize("last, code", [(0, 30), (1, -30)])
def test_turn_at_the_last_step_is_no_failure(last, code):
    sign = 1 if code > 0 else 0
    decisions = iter([sign, sign, sign, sign, sign, last])
    final = sar.run(lambda state: next(decisions))[-1]
    assert (final.code, final.cal_fail) == (code, False)


# majority
@pytest.mark.parametrize("samples, expected", [([1, 1, 0], 1), ([0, 1, 0], 0), ([1], 1), ([0], 0),
                                                ([1, 0], 0), ([1, 1, 0, 0], 0), ([1] * 17 + [0] * 15, 1)])
def test_majority(samples, expected):
    assert sar.majority(samples) == expected


@pytest.mark.parametrize("samples", [[], [1, 2, 0], [0.5, 1, 1], ["1", 0, 0], None])
def test_majority_rejects_garbled_samples(samples):
    with pytest.raises(benchkit.BenchError):
        sar.majority(samples if samples is not None else 5)


# garbled input
@pytest.mark.parametrize("decision", [2, -1, 0.5, None, "1", True])
def test_garbled_decision_fails(decision):
    with pytest.raises(benchkit.BenchError):
        sar.step(sar.START, decision)


@pytest.mark.parametrize("state", [
    sar.State(step=7),
    sar.State(step=2, magnitude=40),
    sar.State(step=0, magnitude=3),
    sar.State(step=2, negative=False, magnitude=16),
    (0, False, 0),
])
def test_garbled_state_fails(state):
    with pytest.raises(benchkit.BenchError):
        sar.step(state, 1)


def test_finished_sar_takes_no_more_steps():
    final = sar.run(lambda state: 1)[-1]
    with pytest.raises(benchkit.BenchError):
        sar.step(final, 0)
