import numpy as np
import pytest

import aperture
import benchkit
import lanemeas

VDD = 0.7
PERIOD = aperture.PERIOD
CKB_RISE = 104e-12
TRUE_APERTURE = {"even": 5.3e-12, "odd": 2.8e-12}
FINE = np.arange(-2, 10.01, 0.5) * 1e-12


def ramp(t, corners):
    times, values = zip(*corners)
    return np.interp(t, times, values)


def clock_wave(t, rises, edge=13e-12):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + PERIOD / 2 - edge / 2, VDD),
                    (rise + PERIOD / 2 + edge / 2, 0.0)]
    return ramp(t, corners)


def scan_wave(steps, stop, apertures=TRUE_APERTURE, step=0.1e-12):
    """What the scan deck would give if each slicer took its sample at its clock edge plus its aperture."""
    t = np.arange(0, stop + step / 2, step)
    periods = np.arange(int(stop / PERIOD) + 1)
    edges = {"even": aperture.SCAN_FIRST + periods * PERIOD}
    edges["odd"] = edges["even"] + CKB_RISE
    wave = {"time": t, "v(ck)": clock_wave(t, edges["even"]), "v(ckb)": clock_wave(t, edges["odd"])}

    corners = [(0.0, -0.04)]
    level = -1
    for edge, _, offset, new in steps:
        corners += [(edge + offset - 2e-12, 0.04 * level), (edge + offset + 2e-12, 0.04 * new)]
        level = new
    diff = ramp(t, corners)
    wave["v(sl_p)"] = 0.45 + diff / 2
    wave["v(sl_n)"] = 0.45 - diff / 2

    for slicer, node in aperture.OUTPUT_NODE.items():
        output = [(0.0, 0.0)]
        for edge in edges[slicer]:
            decided = VDD * (np.interp(edge + apertures[slicer], t, diff) > 0)
            output += [(edge + 30e-12, output[-1][1]), (edge + 35e-12, decided)]
        wave[node] = ramp(t, output)
    return wave


@pytest.fixture(scope="module")
def fine_scan():
    steps, stop = aperture.schedule({"even": FINE, "odd": FINE}, CKB_RISE)
    return steps, stop, scan_wave(steps, stop)


# flip offset
def test_flip_offset_known_answer():
    offsets = np.arange(-10, 11, 2) * 1e-12
    before = (offsets < 3e-12).astype(int)
    assert aperture.flip_offset(offsets, before) == pytest.approx(3e-12)


def test_flip_offset_ignores_input_order():
    offsets = np.arange(-10, 11, 2) * 1e-12
    before = (offsets < -5e-12).astype(int)
    order = np.random.default_rng(3).permutation(offsets.size)
    assert aperture.flip_offset(offsets[order], before[order]) == pytest.approx(-5e-12)


def test_flip_offset_tolerates_two_decisions_near_the_flip():
    offsets = np.arange(0, 6.01, 0.5) * 1e-12
    before = (offsets < 3.2e-12).astype(int)
    before[6], before[7] = 0, 1
    assert aperture.flip_offset(offsets, before) == pytest.approx(3.25e-12)


def test_flip_offset_sign_is_not_swapped():
    offsets = np.arange(-10, 11, 2) * 1e-12
    with pytest.raises(lanemeas.MeasurementError):
        aperture.flip_offset(offsets, (offsets > 3e-12).astype(int))


@pytest.mark.parametrize("before", [np.ones(11), np.zeros(11), np.array([1, 0] * 5 + [1])])
def test_flip_offset_rejects_scans_that_do_not_flip_once(before):
    offsets = np.arange(-10, 11, 2) * 1e-12
    with pytest.raises(lanemeas.MeasurementError):
        aperture.flip_offset(offsets, before.astype(int))


@pytest.mark.parametrize("offsets, before", [
    ([0, 1e-12], [1]),
    (np.arange(6) * 1e-12, [1, 1, 2, 0, 0, 0]),
    ([0, 1e-12, np.nan, 3e-12, 4e-12], [1, 1, 0, 0, 0]),
])
def test_flip_offset_rejects_garbled_input(offsets, before):
    with pytest.raises(lanemeas.MeasurementError):
        aperture.flip_offset(np.asarray(offsets, dtype=float), np.array(before))


# step schedule
def test_schedule_covers_every_slicer_offset_and_direction_once():
    offsets = {"even": np.array([1e-12, 2e-12, 3e-12]), "odd": np.array([-1e-12, 0.0])}
    steps, stop = aperture.schedule(offsets, CKB_RISE)
    taken = sorted((slicer, new, round(offset * 1e12, 3)) for _, slicer, offset, new in steps)
    wanted = sorted((slicer, new, round(offset * 1e12, 3)) for slicer in offsets for new in (1, -1)
                    for offset in offsets[slicer])
    assert taken == wanted
    edges = np.array([step[0] for step in steps])
    assert np.all(np.diff(edges) > 0)
    assert stop > edges[-1] + aperture.DECIDE_AFTER
    assert all(steps[k][3] == -steps[k + 1][3] for k in range(len(steps) - 1))
    for edge, slicer, _, _ in steps:
        since = edge - aperture.SCAN_FIRST - (CKB_RISE if slicer == "odd" else 0.0)
        assert since - round(since / PERIOD) * PERIOD == pytest.approx(0.0, abs=1e-15)
    assert edges[0] >= aperture.SCAN_FIRST + aperture.WARMUP_PERIODS * PERIOD


# decisions from a scan run
def test_decisions_known_answer(fine_scan):
    steps, _, wave = fine_scan
    slicers, offsets, before = aperture.decisions(wave, VDD, steps)
    placed = np.array([step[2] for step in steps])
    assert offsets == pytest.approx(placed, abs=0.02e-12)
    for slicer in aperture.SLICERS:
        mine = slicers == slicer
        assert np.array_equal(before[mine], (offsets[mine] < TRUE_APERTURE[slicer]).astype(int))
    flips = {s: aperture.flip_offset(offsets[slicers == s], before[slicers == s]) for s in aperture.SLICERS}
    assert flips["even"] == pytest.approx(5.25e-12, abs=0.01e-12)
    assert flips["odd"] == pytest.approx(2.75e-12, abs=0.01e-12)


def test_decisions_follow_each_slicer_when_the_apertures_swap():
    steps, stop = aperture.schedule({"even": FINE, "odd": FINE}, CKB_RISE)
    wave = scan_wave(steps, stop, {"even": TRUE_APERTURE["odd"], "odd": TRUE_APERTURE["even"]})
    slicers, offsets, before = aperture.decisions(wave, VDD, steps)
    assert aperture.flip_offset(offsets[slicers == "even"], before[slicers == "even"]) == pytest.approx(2.75e-12)
    assert aperture.flip_offset(offsets[slicers == "odd"], before[slicers == "odd"]) == pytest.approx(5.25e-12)


@pytest.mark.parametrize("garble", ["missing", "nan", "backwards", "stopped", "no steps", "inverted"])
def test_decisions_reject_garbled_runs(fine_scan, garble):
    steps, _, wave = fine_scan
    wave = dict(wave)
    if garble == "missing":
        del wave["v(qo)"]
    elif garble == "nan":
        wave["v(sl_p)"] = wave["v(sl_p)"].copy()
        wave["v(sl_p)"][1000] = np.nan
    elif garble == "backwards":
        wave["time"] = wave["time"].copy()
        wave["time"][[50, 51]] = wave["time"][[51, 50]]
    elif garble == "stopped":
        keep = int(0.7 * wave["time"].size)
        wave = {name: values[:keep] for name, values in wave.items()}
    elif garble == "no steps":
        steps = []
    else:
        # an inverted input makes every decision land on the wrong side
        wave["v(sl_p)"], wave["v(sl_n)"] = wave["v(sl_n)"], wave["v(sl_p)"]
        steps = [(edge, slicer, offset, -new) for edge, slicer, offset, new in steps]
    with pytest.raises(lanemeas.MeasurementError):
        slicers, offsets, before = aperture.decisions(wave, VDD, steps)
        aperture.flip_offset(offsets[slicers == "even"], before[slicers == "even"])


# recorded clock period
def clock_run(rise_edge=13e-12, drift=0.0, stop=aperture.CLOCK_STOP):
    t = np.arange(0, stop + 0.05e-12, 0.1e-12)
    rises = 350e-12 + np.arange(4) * PERIOD
    ck = clock_wave(t, rises, rise_edge) + drift * t / stop
    ckb = clock_wave(t, rises - PERIOD + CKB_RISE, rise_edge)
    return {"time": t, "v(ck)": ck, "v(ckb)": ckb}


def test_clock_period_known_answer():
    times, ck, ckb, ckb_rise, rises = aperture.clock_period(clock_run(), VDD)
    assert ckb_rise == pytest.approx(CKB_RISE, abs=0.01e-12)
    assert rises["v(ck)"] == pytest.approx(0.6 * 13e-12, rel=0.01)
    assert rises["v(ckb)"] == pytest.approx(0.6 * 13e-12, rel=0.01)
    assert times[0] == 0.0 and times[-1] == pytest.approx(PERIOD)
    assert lanemeas.crossings(times, ck, VDD / 2, +1)[0] == pytest.approx(PERIOD / 4, abs=0.01e-12)


@pytest.mark.parametrize("run", [
    clock_run(drift=0.2),
    clock_run(stop=0.6e-9),
    {"time": np.linspace(0, aperture.CLOCK_STOP, 100), "v(ck)": np.zeros(100), "v(ckb)": np.zeros(100)},
    {"time": np.linspace(0, aperture.CLOCK_STOP, 100), "v(ck)": np.zeros(100)},
])
def test_clock_period_rejects_unsettled_short_or_missing_runs(run):
    with pytest.raises(benchkit.BenchError):
        aperture.clock_period(run, VDD)


def test_replay_repeats_the_period_with_ck_rising_on_the_scan_edges():
    times, ck, _, _, _ = aperture.clock_period(clock_run(), VDD)
    values = [float(x) for x in aperture.replay(times, ck, 3).split()]
    pwl_t, pwl_v = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(pwl_t) > 0)
    rises = lanemeas.crossings(pwl_t, pwl_v, VDD / 2, +1)
    assert rises == pytest.approx(aperture.SCAN_FIRST + np.arange(3) * PERIOD, abs=0.05e-12)
    assert pwl_t.size < 3 * 40


def test_simplify_keeps_the_corners_of_a_piecewise_line():
    t = np.linspace(0, 10e-12, 1001)
    v = np.interp(t, [0, 2e-12, 5e-12, 10e-12], [0.0, 0.7, 0.7, 0.1])
    corners_t, corners_v = aperture.simplify(t, v, 1e-3)
    assert corners_t.size <= 6
    assert np.abs(np.interp(t, corners_t, corners_v) - v).max() < 1e-3
