import types

import numpy as np
import pytest

import benchkit
import lanemeas
import offset
import sar

UI = 100e-12


def slicer_output(edges, decisions, stop, vdd=0.7, delay=30e-12, step=1e-12):
    """An output that takes each decision delay after its clock edge and holds it."""
    t = np.arange(0, stop, step)
    q = np.zeros_like(t)
    for edge, decision in zip(edges, decisions):
        q[t >= edge + delay] = decision * vdd
    return t, q


# decisions
def test_decisions_read_after_each_edge():
    edges = [160e-12, 360e-12, 560e-12]
    t, q = slicer_output(edges, [1, 0, 1], 700e-12)
    assert offset.sample_decisions(t, q, edges, 98e-12, 0.7) == [1, 0, 1]


def test_decisions_read_too_early_see_the_previous_state():
    edges = [160e-12, 360e-12]
    t, q = slicer_output(edges, [1, 0], 600e-12)
    assert offset.sample_decisions(t, q, edges, 10e-12, 0.7) == [0, 1]


def test_undecided_output_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(lanemeas.MeasurementError):
        offset.sample_decisions(t, np.full_like(t, 0.35), [200e-12], 98e-12, 0.7)


@pytest.mark.parametrize("edges", [[], [950e-12]])
def test_decision_outside_the_trace_fails(edges):
    t, q = slicer_output([100e-12], [1], 1e-9)
    with pytest.raises(lanemeas.MeasurementError):
        offset.sample_decisions(t, q, edges, 98e-12, 0.7)


# input at the sampling instant
def test_input_before_edge_is_the_window_mean():
    t = np.linspace(0, 400e-12, 401)
    diff = np.where(t <= 200e-12, 4e-3, -50e-3)
    assert offset.input_before(t, diff, 200e-12, 12e-12) == pytest.approx(4e-3, rel=0.01)
    ramp = 1e6 * t
    assert offset.input_before(t, ramp, 300e-12, 20e-12) == pytest.approx(1e6 * 290e-12, rel=1e-6)


def test_input_window_outside_the_trace_fails():
    t = np.linspace(0, 100e-12, 11)
    with pytest.raises(lanemeas.MeasurementError):
        offset.input_before(t, np.zeros_like(t), 5e-12, 12e-12)


# threshold from trials
@pytest.mark.parametrize("order", [1, -1])
def test_threshold_is_midway_between_the_nearest_trials(order):
    inputs = np.array([-8.0, 0.0, 4.0, 2.0, 3.0, 2.5])[::order] * 1e-3
    decisions = np.array([0, 0, 1, 0, 1, 1])[::order]
    assert offset.threshold(inputs, decisions) == pytest.approx(2.25e-3)


def test_threshold_keeps_its_sign_and_scale():
    inputs = np.array([-20.0, -10.0, -12.0, -11.0]) * 1e-3
    decisions = np.array([0, 1, 0, 0])
    assert offset.threshold(inputs, decisions) == pytest.approx(-10.5e-3)


@pytest.mark.parametrize("inputs, decisions", [
    ([1e-3, 2e-3], [1, 1]),
    ([1e-3, 2e-3], [0, 0]),
    ([1e-3, 2e-3], [1, 0]),
    ([1e-3], [0, 1]),
    ([], []),
    ([1e-3, np.nan], [0, 1]),
    ([1e-3, 2e-3], [0, 2]),
])
def test_threshold_of_garbled_trials_fails(inputs, decisions):
    with pytest.raises(lanemeas.MeasurementError):
        offset.threshold(inputs, decisions)


def test_bisection_closes_on_an_ideal_threshold():
    search = offset.Bisection(0.0, 16e-3, 7)
    trials = []
    while not search.done:
        trials.append(search.trial)
        search.record(int(search.trial > -5.3e-3))
    assert offset.threshold(trials, search.decisions) == pytest.approx(-5.3e-3, abs=16e-3 / 2 ** 7)


def test_bisection_rejects_a_garbled_decision():
    with pytest.raises(benchkit.BenchError):
        offset.Bisection(0.0, 1e-3, 3).record(0.5)


# worst and spread
@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0][::-1], -3.0),
                                           ([0.5, 7.9, -7.8], 7.9), ([-7.8, 7.9, 0.5], 7.9)])
def test_largest_magnitude_in_either_order(values, worst):
    assert offset.largest_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, np.inf], [np.nan]])
def test_largest_magnitude_of_nothing_fails(values):
    with pytest.raises(lanemeas.MeasurementError):
        offset.largest_magnitude(values)


def test_sample_sigma_known_answer():
    values = np.array([-2.0, 0.0, 2.0, 4.0]) * 1e-3
    assert offset.sample_sigma(values) == pytest.approx(2.582e-3, rel=1e-3)
    assert offset.sample_sigma(2 * values) == pytest.approx(2 * 2.582e-3, rel=1e-3)


@pytest.mark.parametrize("values", [[1e-3], [], [1e-3, np.nan]])
def test_sample_sigma_needs_two_values(values):
    with pytest.raises(lanemeas.MeasurementError):
        offset.sample_sigma(values)


# trim figures
def ideal_trim(lsb, offset_mv=1.0, gap=0.0):
    found = {"+0": offset_mv * 1e-3, "-0": (offset_mv - gap) * 1e-3}
    for code in range(1, sar.FULL_SCALE + 1):
        found[code] = (offset_mv + code * lsb) * 1e-3
        found[-code] = (offset_mv - gap - code * lsb) * 1e-3
    return found


def test_point_figures_of_an_even_trim():
    figures = offset.point_figures(ideal_trim(3.0))
    assert figures["step_positive"] == pytest.approx(3e-3)
    assert figures["step_negative"] == pytest.approx(3e-3)
    assert figures["step_max"] == pytest.approx(3e-3)
    assert figures["range_min"] == pytest.approx(93e-3)


def test_point_figures_find_the_larger_negative_step_and_the_smaller_range():
    found = ideal_trim(3.0)
    found[-16] -= 1.5e-3
    for code in range(17, sar.FULL_SCALE + 1):
        found[-code] -= 1.5e-3
    found[sar.FULL_SCALE] -= 2e-3
    figures = offset.point_figures(found)
    assert figures["step_max"] == pytest.approx(4.5e-3)
    assert figures["range_min"] == pytest.approx(91e-3)
    assert figures["range_negative"] == pytest.approx(94.5e-3)


def test_point_figures_reject_a_reversed_trim():
    with pytest.raises(lanemeas.MeasurementError):
        offset.point_figures(ideal_trim(-3.0))


def test_point_figures_reject_a_missing_code():
    found = ideal_trim(3.0)
    del found[16]
    with pytest.raises(lanemeas.MeasurementError):
        offset.point_figures(found)


def test_trim_steps_run_through_both_zeros():
    steps = offset.trim_steps(ideal_trim(2.5, gap=1.0))
    assert steps.size == 2 * sar.FULL_SCALE + 1
    assert steps[sar.FULL_SCALE] == pytest.approx(1e-3)
    assert np.delete(steps, sar.FULL_SCALE) == pytest.approx(np.full(2 * sar.FULL_SCALE, 2.5e-3))


def test_trim_steps_need_every_code():
    found = ideal_trim(2.5)
    del found["-0"]
    with pytest.raises(lanemeas.MeasurementError):
        offset.trim_steps(found)


# seeds and the pause log
def test_mismatch_is_fixed_by_the_seed():
    paths = [f"n.x{index}" for index in range(200)]
    first, again, other = offset.mismatch(paths, 3), offset.mismatch(paths, 3), offset.mismatch(paths, 4)
    assert first == again and first != other
    values = np.array(list(first.values()))
    assert np.std(values) == pytest.approx(offset.SIGMA, rel=0.15)


def test_pause_report_is_dropped_but_real_failures_stay():
    pause = ["1 : condition met: stop  when time = 1.6e-10\n", "doAnalyses: Too many iterations without convergence\n",
             "\n", "tran simulation interrupted\n"]
    assert "doAnalyses" not in offset.pause_removed(pause)
    failure = ["doAnalyses: TRAN:  Timestep too small; time = 9.6e-12\n"]
    assert "Timestep" in offset.pause_removed(failure)
    with pytest.raises(benchkit.spice.SimulationError):
        benchkit.spice.check_log(offset.pause_removed(pause + failure))


def test_frame_reaches_the_last_calibration_sample_and_stops_before_cal_ends():
    count = offset.frame_length()
    first = offset.FIRST_EDGE - offset.SLICER_CLOCK_DELAY
    last_edge = offset.Bench.edge(1, sar.STEPS * offset.SAMPLES - 1)
    assert first + (count - 1) * UI + offset.SLICER_CLOCK_DELAY == pytest.approx(last_edge)
    cal_off = offset.Bench.edge(0, sar.STEPS * offset.SAMPLES)
    assert first + (count - 1) * UI + offset.txbench.AGGRESSOR_WIDTH / 2 < cal_off


@pytest.mark.parametrize("process, behavioural", [("tt", False), ("ss", False), ("ff", True)])
def test_frame_sets_breakpoints_except_at_ff(process, behavioural):
    ctx = types.SimpleNamespace(header="corner.spice", netlist="cells.spice", values={"process": process})
    lines = offset.deck_text(ctx).splitlines()
    names = {line.split()[0] for line in lines if line.startswith(("V", "B"))}
    sources = {"frame_a", "frame_b", "ag1_a", "ag1_b", "ag2_a", "ag2_b", "select"}
    assert {("B" if behavioural else "V") + name for name in sources} <= names
    assert not {("V" if behavioural else "B") + name for name in sources} & names
    assert {"Vsck", "Vsckb"} <= names
