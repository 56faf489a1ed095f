"""Tests of the model bench's measurements and of the model's pulse-response composition."""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import benchkit  # noqa: E402
import model  # noqa: E402

HAND_PARAMS = ROOT / "tests" / "cases" / "model_params_hand.txt"


def entry(even, odd, samples=100, early=(0.0, 0.0), late=(0.0, 0.0)):
    return {"even": even, "odd": odd, "samples": (samples, samples), "delay": 64,
            "even_early": even + early[0], "odd_early": odd + early[1],
            "even_late": even + late[0], "odd_late": odd + late[1]}


def test_margin_picks_the_smallest_in_both_orders():
    assert model.sampling_margin({0: entry(30.0, 12.5), 1: entry(20.0, 40.0)}) == 12.5
    assert model.sampling_margin({0: entry(20.0, 40.0), 1: entry(30.0, 12.5)}) == 12.5
    assert model.sampling_margin({0: entry(-3.0, 40.0), 1: entry(30.0, 12.5)}) == -3.0
    assert model.sampling_margin({0: entry(30.0, 12.5), 1: entry(5.0, 40.0)}, lanes=[0]) == 12.5


def test_slicer_margins_pick_each_slicers_smallest_in_both_orders():
    first = {0: entry(30.0, 12.5, early=(-4.0, 2.0), late=(1.0, -3.0)), 1: entry(20.0, 40.0, early=(5.0, 0.0))}
    found = model.slicer_margins(first)
    assert found["margin_even_mv"] == 20.0 and found["margin_odd_mv"] == 12.5
    assert found["margin_even_early_mv"] == 25.0 and found["margin_odd_early_mv"] == 14.5
    assert found["margin_even_late_mv"] == 20.0 and found["margin_odd_late_mv"] == 9.5
    second = {0: first[1], 1: first[0]}
    assert model.slicer_margins(second) == found
    assert model.slicer_margins(first, lanes=[0])["margin_even_early_mv"] == 26.0


def test_margin_without_samples_fails():
    with pytest.raises(benchkit.BenchError):
        model.sampling_margin({0: entry(30.0, 12.5, samples=0)})
    with pytest.raises(benchkit.BenchError):
        model.sampling_margin({0: entry(30.0, 12.5)}, lanes=[3])


def triangle_eye(peak_mv, slope_mv_per_ps, points=51, step_ps=2.0):
    offsets = (np.arange(points) - points // 2) * step_ps
    return peak_mv - slope_mv_per_ps * np.abs(offsets)


def test_bathtub_of_a_triangle_without_jitter():
    # 1e-12 needs the eye at 7.034 sigma: 35.17 mV at 5 mV, so |offset| <= (50 - 35.17) / 2 ps
    width = model.bathtub_width_ui(triangle_eye(50.0, 2.0), 2.0, 5.0, jitter_ps=0.0)
    half = (50.0 - 7.0345 * 5.0) / 2.0
    assert width == pytest.approx(2 * half / 100.0, abs=0.006)


def test_bathtub_narrows_with_jitter_and_noise():
    eye = triangle_eye(50.0, 2.0)
    clean = model.bathtub_width_ui(eye, 2.0, 5.0, jitter_ps=0.0)
    assert model.bathtub_width_ui(eye, 2.0, 5.0, jitter_ps=1.0) < clean
    assert model.bathtub_width_ui(eye, 2.0, 10.0, jitter_ps=0.0) < clean / 2
    assert model.bathtub_width_ui(triangle_eye(20.0, 2.0), 2.0, 5.0) == 0.0


def test_timing_margin_picks_the_narrowest_in_both_orders():
    wide, narrow = triangle_eye(60.0, 2.0), triangle_eye(45.0, 2.0)
    first = model.timing_margin_ui({(0, 0): (10, wide), (0, 1): (10, narrow)}, 5.0)
    second = model.timing_margin_ui({(0, 0): (10, narrow), (0, 1): (10, wide)}, 5.0)
    assert first == second == model.bathtub_width_ui(narrow, 2.0, 5.0)
    with pytest.raises(benchkit.BenchError):
        model.timing_margin_ui({(0, 0): (0, wide)}, 5.0)


def test_bathtub_rejects_a_garbled_scan():
    with pytest.raises(benchkit.BenchError):
        model.bathtub_width_ui([1.0, float("nan"), 2.0], 2.0, 5.0)
    with pytest.raises(benchkit.BenchError):
        model.bathtub_width_ui([1.0, 2.0, 3.0], 2.0, 0.0)


def output(mission=True, scan=True, timing=False):
    lines = ["response_ps data 500 clock 600", "case stack_um 30.0", "train_us 7.2500", "status 0009", "lane_timeout 00", "height_clipped 00",
             "cal_fail 0000"]
    lines += [f"codes {lane} delay 60 skew -1 trim_even 2 trim_odd -3 height 12" for lane in range(8)]
    lines.append("drive current 15 width 1")
    if mission:
        lines.append("arrival rise 165.250 fall 266.000 edges 5000 5000")
        lines.append("mission errors 0 bits 1024000 ones 516000 invalid_words 0")
        lines += [f"margin {lane} even 41.5 odd {40 - lane} samples 5000 5000 delay 60 early 40.0 {39 - lane}"
                  f" late 42.0 {38 - lane}" for lane in range(8)]
    if timing:
        lines += [f"timing {lane} even {0.25 * lane:.4f} odd -1.5000 samples 2500 2500 lost 0 0" for lane in range(8)]
    if scan:
        lines += [f"scan {lane} {odd} 200 " + " ".join("10.0" for _ in range(51))
                  for lane in range(8) for odd in (0, 1)]
    lines.append("done")
    return "\n".join(lines) + "\n"


def test_parse_reads_every_line():
    result = model.parse(output(), mission=True, scan=True)
    assert result["train_us"] == 7.25
    assert result["status"] == 9
    assert result["codes"][3] == {"delay": 60, "skew": -1, "trim_even": 2, "trim_odd": -3, "height": 12}
    assert result["mission"]["bits"] == 1024000
    assert model.sampling_margin(result["margins"]) == 33.0
    assert model.sampling_margin(result["margins"], when="_late") == 31.0
    assert result["margins"][2]["odd_early"] == 37.0
    assert result["scans"][(7, 1)][1].size == 51
    timed = model.parse(output(timing=True), mission=True, scan=True, timing=True)
    assert timed["timings"][3] == {"even": 0.75, "odd": -1.5, "samples": (2500, 2500), "lost": (0, 0)}


def test_parse_fails_on_missing_or_garbled_output():
    text = output()
    for dropped in ("response_ps", "train_us", "done", "mission", "arrival", "drive", "codes 5", "margin 2", "scan 4 1"):
        kept = "\n".join(line for line in text.splitlines() if not line.startswith(dropped))
        with pytest.raises(benchkit.BenchError):
            model.parse(kept, mission=True, scan=True)
    with pytest.raises(benchkit.BenchError):
        model.parse(text.replace("train_us 7.2500", "train_us 7.2x"), mission=True, scan=True)
    with pytest.raises(benchkit.BenchError):
        model.parse(text.replace("bits 1024000", "bits"), mission=True, scan=True)
    with pytest.raises(benchkit.BenchError):
        model.parse("%Error: coil_driver.sv:33: Assertion failed\n" + text, mission=True, scan=True)
    with pytest.raises(benchkit.BenchError):
        model.parse("", mission=False, scan=False)
    with pytest.raises(benchkit.BenchError):
        model.parse(text.replace(" early 40.0 39", " early 40.0"), mission=True, scan=True)
    with pytest.raises(benchkit.BenchError):
        model.parse(text.replace(" late 42.0 38", " soon 42.0 38"), mission=True, scan=True)
    timed = output(timing=True)
    with pytest.raises(benchkit.BenchError):
        model.parse(output(), mission=True, scan=True, timing=True)
    with pytest.raises(benchkit.BenchError):
        model.parse(timed.replace("timing 4 even 1.0000", "timing 4 even nan"), mission=True, scan=True, timing=True)
    with pytest.raises(benchkit.BenchError):
        model.parse(timed.replace("lost 0 0", "lost 0"), mission=True, scan=True, timing=True)
    assert model.parse(output(mission=False, scan=False))["train_us"] == 7.25


def test_parse_reads_a_training_that_never_ended():
    result = model.parse(output(mission=False, scan=False).replace("train_us 7.2500", "train_us none"))
    assert result["train_us"] is None


def test_flags_only_where_a_coil_is_open():
    result = {"status": 0x9, "lane_timeout": 0x04, "cal_fail": 0}
    assert model.only_where_open(result, 0x04, False)
    assert not model.only_where_open(result, 0x01, False)
    assert not model.only_where_open(dict(result, cal_fail=0x0010), 0x04, False)
    assert not model.only_where_open({"status": 0x5, "lane_timeout": 0, "cal_fail": 0}, 0, False)
    assert model.only_where_open({"status": 0x5, "lane_timeout": 0, "cal_fail": 0}, 0, True)


def triangle_params(path):
    """The hand params with a triangular one pulse (0.1 mA a ps up for 10 ps, then down) and h = [0.5, 0.25]."""
    triangle = [0.1 * n for n in range(11)] + [0.1 * (20 - n) for n in range(11, 21)] + [0.0] * 9
    rows = {"driver_long_one_ma": triangle, "driver_long_zero_ma": [-value for value in triangle],
            "driver_short_one_ma": triangle, "driver_short_zero_ma": [-value for value in triangle],
            "frontend_mv_per_mv": [0.5, 0.25], "clock_frontend_mv_per_mv": [0.5, 0.25]}
    lines = []
    for line in HAND_PARAMS.read_text().splitlines():
        name = line.split(" ", 1)[0]
        if name in rows:
            line = f"{name} {len(rows[name])} " + " ".join(f"{value:.6g}" for value in rows[name])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def test_pulse_response_composition(tmp_path):
    params = tmp_path / "params.txt"
    triangle_params(params)
    files = [ROOT / "model" / name for name in ("gelic_env.sv", "gelic_params.sv", "gelic_channel.sv", "preamp.sv")]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY", "-j", "2",
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", "--Mdir", str(tmp_path / "obj"),
               "--top-module", "response_unit"] + [str(path) for path in files] + [str(ROOT / "tb" / "unit" / "response_unit.sv")]
    subprocess.run(command, check=True, capture_output=True)
    run = subprocess.run([str(tmp_path / "obj" / "Vresponse_unit"), f"+params={params}"], check=True,
                         capture_output=True, text=True)
    tables = {tuple(int(word) for word in line.split()[1:3]): np.array([float(word) for word in line.split()[3:]])
              for line in run.stdout.splitlines() if line.startswith("response ")}
    assert set(tables) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    # the centred emf is 0.05 at sample 0, +0.1 mV per pH over 1..9, 0 at 10, -0.1 over 11..19 and -0.05
    # at 20; v[n] = 0.5 emf[n] + 0.25 emf[n-1]
    expected = np.zeros(32)
    expected[0] = 0.025
    expected[1] = 0.0625
    expected[2:10] = 0.075
    expected[10] = 0.025
    expected[11] = -0.05
    expected[12:20] = -0.075
    expected[20] = -0.05
    expected[21] = -0.0125
    one = tables[(0, 1)]
    assert one.size == 32
    np.testing.assert_allclose(one, expected, atol=1e-6)
    np.testing.assert_allclose(tables[(0, 0)], -expected, atol=1e-6)
    assert math.isclose(float(one.sum()), 0.0, abs_tol=1e-9)


def test_read_param_finds_single_values_only(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# corner tt\nnoise_mv 1 4.8\ntrim_mv 2 1 2\nbad_mv 1 x\n")
    assert model.read_param(params, "noise_mv") == 4.8
    for name in ("trim_mv", "track_k", "bad_mv"):
        with pytest.raises(benchkit.BenchError):
            model.read_param(params, name)


def test_arrival_error_wraps_on_the_clock_period():
    assert model.arrival_error_ps(165.0, 160.0) == pytest.approx(5.0)
    assert model.arrival_error_ps(160.0, 165.0) == pytest.approx(-5.0)
    assert model.arrival_error_ps(5.0, 195.0) == pytest.approx(10.0)
    assert model.arrival_error_ps(195.0, 5.0) == pytest.approx(-10.0)
    assert model.arrival_error_ps(365.0, 165.0) == pytest.approx(0.0)


def test_read_table_checks_its_count(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("clock_arrival_ps 2 165 265\nskew_ps 3 1 2\n")
    assert model.read_table(params, "clock_arrival_ps") == [165.0, 265.0]
    for name in ("skew_ps", "delay_ps"):
        with pytest.raises(benchkit.BenchError):
            model.read_table(params, name)


def test_trace_plot_needs_two_points(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("time_us,delay_code,trim_even_code,height_code\n0.1,64,0,0\n0.9,8,-4,0\n1.2,16,3,12\n")
    short = tmp_path / "short.csv"
    short.write_text("time_us,delay_code,trim_even_code,height_code\n0.1,64,0,0\n")
    png = tmp_path / "trace.png"
    model.write_trace_plot({"long stack": good, "short stack": good}, png, "tt")
    assert png.stat().st_size > 1000
    with pytest.raises(benchkit.BenchError):
        model.write_trace_plot({"long stack": good, "short stack": short}, tmp_path / "other.png", "tt")


def test_bits_never_compared_count_as_errors():
    trained = {"mission": {"errors": 3, "bits": 80000}}
    untrained = {"mission": {"errors": 0, "bits": 0}}
    assert model.lost_or_failed(trained, 1.0) == 3
    assert model.lost_or_failed(untrained, 1.0) == 80000
    assert model.lost_or_failed({"mission": {"errors": 0, "bits": 79000}}, 1.0) == 1000


def test_a_training_that_flags_takes_the_limit():
    good = {"train_us": 7.5, "status": 0x9, "lane_timeout": 0, "cal_fail": 0}
    assert model.train_time(good) == 7.5
    assert model.train_time(dict(good, status=0x5)) == model.TRAIN_LIMIT_US
    assert model.train_time(dict(good, lane_timeout=0x10)) == model.TRAIN_LIMIT_US
    assert model.train_time(dict(good, train_us=None)) == model.TRAIN_LIMIT_US
