import numpy as np
import pytest

import demux
import lanemeas

PS = 1e-12


def ramp_clock(period, first, edge, stop, high=0.7, step=0.1e-12):
    """A square clock rising at first + k period, with linear edges."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - first, period)
    v = np.clip(phase / edge, 0, 1) * high
    v = np.where(phase < period / 2, v, np.clip((period / 2 + edge - phase) / edge, 0, 1) * high)
    return t, v


# capture window
def test_window_of_known_setup_and_hold():
    edges = np.array([100, 300, 500, 700]) * PS
    changes = np.array([160, 370, 620]) * PS
    setup, hold = demux.capture_window(changes, edges)
    assert setup == pytest.approx(80 * PS)
    assert hold == pytest.approx(60 * PS)


def test_window_tells_setup_from_hold():
    edges = np.array([0, 200, 400]) * PS
    early = demux.capture_window(np.array([190]) * PS, edges)
    late = demux.capture_window(np.array([210]) * PS, edges)
    assert early == pytest.approx((10 * PS, 190 * PS))
    assert late == pytest.approx((190 * PS, 10 * PS))


def test_window_scales_with_the_timing():
    edges = np.array([0, 200, 400]) * PS
    one = demux.capture_window(np.array([50]) * PS, edges)
    two = demux.capture_window(np.array([100]) * PS, edges * 2)
    assert two[0] == pytest.approx(2 * one[0])
    assert two[1] == pytest.approx(2 * one[1])


@pytest.mark.parametrize("order", [[30, 250], [250, 30]])
def test_window_takes_the_worst_change_in_either_order(order):
    edges = np.array([0, 200, 400]) * PS
    setup, hold = demux.capture_window(np.array(order) * PS, edges)
    assert setup == pytest.approx(150 * PS)
    assert hold == pytest.approx(30 * PS)


@pytest.mark.parametrize("changes, edges", [
    ([], [0, 200]),
    ([50], [0]),
    ([50, np.nan], [0, 200]),
    ([500], [0, 200]),
])
def test_window_rejects_missing_or_garbled_input(changes, edges):
    with pytest.raises(lanemeas.MeasurementError):
        demux.capture_window(np.array(changes, dtype=float) * PS, np.array(edges, dtype=float) * PS)


# capture edges from a clock pair
def test_capture_edge_is_where_the_pair_crosses():
    t, ck = ramp_clock(200 * PS, 40 * PS, 20 * PS, 1000 * PS)
    _, ckb = ramp_clock(200 * PS, 140 * PS, 20 * PS, 1000 * PS)
    opening_on_ckb = demux.capture_edges(t, ckb, ck)
    opening_on_ck = demux.capture_edges(t, ck, ckb)
    assert np.allclose(np.mod(opening_on_ckb, 200 * PS), 150 * PS, atol=0.2 * PS)
    assert np.allclose(np.mod(opening_on_ck, 200 * PS), 50 * PS, atol=0.2 * PS)


def test_data_changes_are_both_directions_in_order():
    t = np.linspace(0, 400 * PS, 4001)
    v = np.where((t > 100 * PS) & (t < 300 * PS), 0.7, 0.0)
    changes = demux.data_changes(t, v, 0.35)
    assert changes.size == 2
    assert changes[0] == pytest.approx(100 * PS, abs=0.2 * PS)
    assert changes[1] == pytest.approx(300 * PS, abs=0.2 * PS)


# slicer clock-to-q
def test_clock_to_q_of_known_delays():
    clocks = np.array([0, 200, 400]) * PS
    q = np.array([20, 260, 430]) * PS
    assert np.allclose(demux.clock_to_q(clocks, q), np.array([20, 60, 30]) * PS)


def test_clock_to_q_takes_the_first_change_after_each_edge():
    delays = demux.clock_to_q(np.array([0, 200]) * PS, np.array([210, 35, 150]) * PS)
    assert np.allclose(delays, np.array([35, 10]) * PS)


@pytest.mark.parametrize("clocks, q", [([], [10]), ([0, 200], [10]), ([0], [250])])
def test_clock_to_q_fails_when_q_does_not_move(clocks, q):
    with pytest.raises(lanemeas.MeasurementError):
        demux.clock_to_q(np.array(clocks, dtype=float) * PS, np.array(q, dtype=float) * PS)


# words against the decisions
def test_stream_errors_at_the_best_alignment():
    expected = lanemeas.prbs7(40)
    received = expected[7:23].copy()
    assert demux.stream_errors(expected, received) == 0
    received[[2, 9]] ^= 1
    assert demux.stream_errors(expected, received) == 2


@pytest.mark.parametrize("received", [[], [0, 2, 1], [0.5, 1], list(range(2)) * 30])
def test_stream_errors_rejects_garbled_streams(received):
    with pytest.raises(lanemeas.MeasurementError):
        demux.stream_errors(lanemeas.prbs7(40), np.array(received))


# slicer input
def test_input_points_centre_each_value_on_its_clock_edge():
    rise = 500 * PS
    points = demux.input_points(rise, [0.3, 0.002], [-0.3, -0.02])
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    for index, level in enumerate([0.3, -0.3, 0.002, -0.02]):
        when = rise + index * demux.UI
        assert np.interp(when, times, values) == pytest.approx(level)
        assert np.interp(when + 0.4 * demux.UI, times, values) == pytest.approx(level)
    assert np.all(np.diff(times) > 0)


# flop wiring from the demux netlist
RETIME_FLOP = [
    "Nnr0m r0_m ckd d vss nmos_rvt l=20n nfin=2",
    "Npr0m r0_m ckbd d vdd pmos_rvt l=20n nfin=2",
    "Nnr0s r0_s ckbd r0_mb vss nmos_rvt l=20n nfin=1",
    "Npr0s r0_s ckd r0_mb vdd pmos_rvt l=20n nfin=1",
]


def test_flop_wiring_reads_data_and_clocks():
    assert demux.flop_wiring(RETIME_FLOP, "r0") == ("d", "ckbd", "ckd")


def test_flop_wiring_follows_swapped_clocks():
    swapped = [line.replace("ckbd", "tmp").replace("ckd", "ckbd").replace("tmp", "ckd") for line in RETIME_FLOP]
    assert demux.flop_wiring(swapped, "r0") == ("d", "ckd", "ckbd")


def test_flop_wiring_of_the_project_demux():
    blocks = demux.benchkit.netcheck.subcircuits((demux.benchkit.ROOT / "analog" / "demux1to4.sp").read_text())
    flops = demux.demux_flops(blocks["demux1to4"]["elements"])
    assert flops["r0"] == ("d", "ckbd", "ckd")
    assert flops["h1"] == ("r0", "ckd", "ckbd")
    assert flops["o0"] == ("r3", "cap", "capb")
    assert flops["o3"] == ("r0", "cap", "capb")


@pytest.mark.parametrize("elements", [
    RETIME_FLOP[:2],
    RETIME_FLOP[2:],
    [line.replace("ckbd", "ckd") for line in RETIME_FLOP],
])
def test_flop_wiring_rejects_a_missing_or_clockless_flop(elements):
    with pytest.raises(demux.benchkit.BenchError):
        demux.flop_wiring(elements, "r0")


# the limiting window
def window(flop, setup, hold):
    return {"demux": "even", "flop": flop, "setup": setup * PS, "hold": hold * PS, "skew": -8}


@pytest.mark.parametrize("reverse", [False, True])
def test_limiting_window_in_either_order(reverse):
    windows = [window("r0", 80, 60), window("o3", 45, 38), window("h1", 70, 90)]
    worst = demux.limiting(windows[::-1] if reverse else windows)
    assert worst["flop"] == "o3"
    assert worst["side"] == "hold"
    assert worst["hold"] == pytest.approx(38 * PS)


@pytest.mark.parametrize("reverse", [False, True])
def test_limiting_window_tells_setup(reverse):
    windows = [window("r0", 12, 60), window("o3", 45, 38)]
    worst = demux.limiting(windows[::-1] if reverse else windows)
    assert (worst["flop"], worst["side"]) == ("r0", "setup")


@pytest.mark.parametrize("windows", [[], [window("r0", np.nan, 50)], [window("r0", 40, np.inf)]])
def test_limiting_window_rejects_no_or_garbled_windows(windows):
    with pytest.raises(lanemeas.MeasurementError):
        demux.limiting(windows)


# deck
def test_delay_line_instance_keeps_its_supply_clear_of_parameter_names():
    text = demux.clock_path(-8)
    lines = demux.benchkit.netcheck.logical_lines(text)
    instance = next(line for line in lines if line.lower().startswith("xdelay"))
    words = instance.split()
    assert len(words) == len(demux.DELAY_PORTS) + 2
    assert words[-3] == demux.SUPPLY != "vdd"
    assert "vdd" not in [word.lower() for word in words]


@pytest.mark.parametrize("skew, high", [(-8, {"k3"}), (7, {"k0", "k1", "k2"})])
def test_skew_ends_as_static_levels(skew, high):
    lines = demux.clock_path(skew).splitlines()
    tied = {line.split()[1]: line.split()[2] for line in lines if line.startswith("Rskew_")}
    assert set(tied) == {"k0", "k1", "k2", "k3"}
    assert {net for net, supply in tied.items() if supply == demux.SUPPLY} == high


# changes that can be timed on both sides
def test_between_edges_keeps_inner_changes():
    edges = np.array([100, 300, 500]) * PS
    changes = np.array([50, 150, 420, 560]) * PS
    assert np.allclose(demux.between_edges(changes, edges), np.array([150, 420]) * PS)


@pytest.mark.parametrize("order", [[120, 80], [80, 120]])
def test_between_edges_in_either_order_of_edges(order):
    inner = demux.between_edges(np.array([100, 200]) * PS, np.array(order) * PS)
    assert np.allclose(inner, np.array([100]) * PS)


def test_between_edges_may_leave_nothing():
    assert demux.between_edges(np.array([816]) * PS, np.array([865, 1665]) * PS).size == 0


@pytest.mark.parametrize("changes, edges", [([50], [0]), ([np.nan], [0, 200]), ([50], [0, np.inf])])
def test_between_edges_rejects_garbled_input(changes, edges):
    with pytest.raises(lanemeas.MeasurementError):
        demux.between_edges(np.array(changes, dtype=float) * PS, np.array(edges, dtype=float) * PS)
