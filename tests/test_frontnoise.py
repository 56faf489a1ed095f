import types

import numpy as np
import pytest

import benchkit
import frontnoise as fn
import lanemeas

FREQ = np.logspace(8, 11, 121)
CHANNEL = """* channel_long
.subckt channel_long tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b vss
Ltx tx_a tx_m 0.8n
Rtx tx_m tx_b {40*res_scale}
Lrx rx_a rx_m 0.8n
Rrx rx_m rx_b {40*res_scale}
Ktx_rx Ltx Lrx 0.035
.ends channel_long
"""


# noise integration
def test_flat_density_integrates_to_known_rms():
    density = np.full(FREQ.size, 1e-9)
    rms = fn.integrated_rms(FREQ, density, 1e8, 1e11)
    assert rms == pytest.approx(np.sqrt(1e-18 * (1e11 - 1e8)), rel=1e-9)


def test_doubling_the_density_doubles_the_rms():
    density = np.full(FREQ.size, 1e-9)
    assert fn.integrated_rms(FREQ, 2 * density, 1e8, 1e11) == pytest.approx(
        2 * fn.integrated_rms(FREQ, density, 1e8, 1e11), rel=1e-12)


def test_sub_band_of_a_flat_density():
    density = np.full(FREQ.size, 3e-9)
    rms = fn.integrated_rms(FREQ, density, 1e9, 1e10)
    assert rms == pytest.approx(3e-9 * np.sqrt(9e9), rel=1e-9)


def test_single_pole_density_matches_its_closed_form():
    freq = np.logspace(8, 11, 3001)
    pole = 20e9
    density = 4e-9 / np.sqrt(1 + (freq / pole) ** 2)
    expected = 4e-9 * np.sqrt(pole * (np.arctan(1e11 / pole) - np.arctan(1e8 / pole)))
    assert fn.integrated_rms(freq, density, 1e8, 1e11) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(1e7, 1e11), (1e8, 2e11), (1e10, 1e9)])
def test_band_outside_the_spectrum_fails(low, high):
    with pytest.raises(lanemeas.MeasurementError):
        fn.integrated_rms(FREQ, np.full(FREQ.size, 1e-9), low, high)


@pytest.mark.parametrize("freq, density", [
    (FREQ[::-1], np.full(FREQ.size, 1e-9)),
    (FREQ, np.full(FREQ.size - 1, 1e-9)),
    (FREQ, np.where(FREQ > 1e10, np.nan, 1e-9)),
    (FREQ, np.full(FREQ.size, -1e-9)),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(lanemeas.MeasurementError):
        fn.integrated_rms(freq, density, 1e8, 1e11)


# spot values and bandwidth
def test_spot_value_of_a_power_law_is_exact():
    values = 1e-9 * (FREQ / 1e9) ** -0.5
    assert fn.spot_value(FREQ, values, 5e9) == pytest.approx(1e-9 / np.sqrt(5), rel=1e-9)


def test_spot_outside_the_sweep_fails():
    with pytest.raises(lanemeas.MeasurementError):
        fn.spot_value(FREQ, np.ones(FREQ.size), 2e11)


def test_single_pole_bandwidth_from_the_5ghz_reference():
    freq = np.logspace(8, 11, 3001)
    pole = 20e9
    gain = 6 / np.sqrt(1 + (freq / pole) ** 2)
    expected = pole * np.sqrt(2 * (1 + (5e9 / pole) ** 2) - 1)
    assert fn.bandwidth(freq, gain, 5e9) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_that_never_falls_fails():
    with pytest.raises(lanemeas.MeasurementError):
        fn.bandwidth(FREQ, np.full(FREQ.size, 5.0), 5e9)


# gain from the coil's induced voltage
def test_emf_gain_uses_omega_and_the_coil_current():
    mutual, r_tx = 28e-12, 40.0
    coil_drop = np.full(FREQ.size, 0.2 + 0.1j)
    emf = 2j * np.pi * FREQ * mutual * coil_drop / r_tx
    gain = fn.emf_gain(FREQ, -5 * emf, coil_drop, mutual, r_tx)
    assert np.allclose(np.abs(gain), 5.0, rtol=1e-12)


def test_emf_gain_without_coil_current_fails():
    with pytest.raises(lanemeas.MeasurementError):
        fn.emf_gain(FREQ, np.ones(FREQ.size), np.zeros(FREQ.size), 28e-12, 40.0)


def test_channel_values_give_mutual_and_series_r():
    mutual, r_tx = fn.channel_values(CHANNEL)
    assert mutual == pytest.approx(0.035 * 0.8e-9, rel=1e-12)
    assert r_tx == pytest.approx(40.0)


def test_channel_without_coupling_fails():
    with pytest.raises(benchkit.BenchError):
        fn.channel_values(CHANNEL.replace("Ktx_rx Ltx Lrx 0.035\n", ""))


@pytest.mark.parametrize("text, value", [("0.717503n", 0.717503e-9), ("41.2263", 41.2263),
                                         ("1meg", 1e6), ("2.5e-3", 2.5e-3), ("15f", 15e-15)])
def test_spice_numbers(text, value):
    assert fn.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_spice_number_fails():
    with pytest.raises(benchkit.BenchError):
        fn.spice_number("0.7nH")


# worst seed
@pytest.mark.parametrize("gains", [{1: 4.5, 2: 5.0, 3: 4.9}, {1: 5.0, 2: 4.9, 3: 4.5}])
def test_smallest_ratio_in_either_order(gains):
    ratio, seed = fn.smallest_ratio(gains, 5.0)
    assert ratio == pytest.approx(0.9)
    assert gains[seed] == 4.5


@pytest.mark.parametrize("gains, reference", [({}, 5.0), ({1: 5.0, 2: 0.0}, 5.0), ({1: 5.0}, 0.0),
                                              ({1: float("nan")}, 5.0)])
def test_smallest_ratio_rejects_missing_gains(gains, reference):
    with pytest.raises(lanemeas.MeasurementError):
        fn.smallest_ratio(gains, reference)


# trailing lobes
def burst(heights, bits, polarity=1, step=0.5e-12):
    t = np.arange(0, 800e-12, step)
    centres = 100e-12 + 100e-12 * np.arange(len(bits))
    diff = np.zeros_like(t)
    for centre, height, bit in zip(centres, heights, bits):
        sign = polarity * (2 * bit - 1)
        diff -= sign * 0.5 * height * np.exp(-(((t - centre + 10e-12) / 6e-12) ** 2))
        diff += sign * height * np.exp(-(((t - centre - 30e-12) / 8e-12) ** 2))
    return t, diff, centres


def test_trailing_peaks_of_a_known_burst():
    heights, bits = [0.040, 0.030, 0.050], [1, 0, 1]
    t, diff, centres = burst(heights, bits)
    assert np.allclose(fn.trailing_peaks(t, diff, centres, bits), heights, rtol=1e-3)


def test_inverted_burst_finds_no_trailing_lobe():
    heights, bits = [0.040, 0.030], [1, 0]
    t, diff, centres = burst(heights, bits, polarity=-1)
    assert np.all(fn.trailing_peaks(t, diff, centres, bits) < 0.1 * np.array(heights))


def test_trailing_peaks_reject_a_window_off_the_trace():
    t, diff, centres = burst([0.04], [1])
    with pytest.raises(lanemeas.MeasurementError):
        fn.trailing_peaks(t, diff, [790e-12], [1])
    with pytest.raises(lanemeas.MeasurementError):
        fn.trailing_peaks(t, diff, centres, [1, 0])


# mismatch draws
def test_draws_are_fixed_by_the_seed():
    devices = [f"n.xpreamp.n{index}" for index in range(4000)]
    first = fn.mismatch_draws(3, devices)
    assert first == fn.mismatch_draws(3, devices)
    assert first != fn.mismatch_draws(4, devices)
    assert np.std(list(first.values())) == pytest.approx(fn.SIGMA_VT, rel=0.05)


def test_three_sigma_die_lies_along_the_sensitivity():
    die = fn.die_draws({"a": 3.0, "b": -4.0})
    assert die["a"] == pytest.approx(3 * fn.SIGMA_VT * 0.6)
    assert die["b"] == pytest.approx(-3 * fn.SIGMA_VT * 0.8)


def test_three_sigma_die_needs_a_sensitivity():
    with pytest.raises(lanemeas.MeasurementError):
        fn.die_draws({"a": 0.0, "b": 0.0})


# ngspice text output
def test_printed_values_are_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vpre) = -4.0e-04\nv(pre_p) = 3.1e-01\n")
    assert fn.read_printed(path, ["i(vpre)", "v(pre_p)"]) == {"i(vpre)": -4.0e-4, "v(pre_p)": 0.31}


@pytest.mark.parametrize("text", ["i(vpre) = -4.0e-04\n", "i(vpre) = -4.0e-04\nv(pre_p) 0.31\n",
                                  "i(vpre) = nan\nv(pre_p) = 0.31\n"])
def test_garbled_print_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(benchkit.BenchError):
        fn.read_printed(path, ["i(vpre)", "v(pre_p)"])


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(benchkit.BenchError):
        fn.read_printed(tmp_path / "none.txt", ["i(vpre)"])
    with pytest.raises(benchkit.BenchError):
        fn.read_table(tmp_path / "none.txt", ["onoise_spectrum"])


def test_table_is_read_by_its_header(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency  onoise_spectrum\n 1e8 2e-9\n 1e9 1e-9\n")
    table = fn.read_table(path, ["onoise_spectrum"])
    assert np.allclose(table["frequency"], [1e8, 1e9])
    assert np.allclose(table["onoise_spectrum"], [2e-9, 1e-9])


@pytest.mark.parametrize("text", [" frequency  inoise_spectrum\n 1e8 2e-9\n",
                                  " frequency  onoise_spectrum\n 1e8 2e-9x\n",
                                  " frequency  onoise_spectrum\n 1e8 2e-9 3\n",
                                  " frequency  onoise_spectrum\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(benchkit.BenchError):
        fn.read_table(path, ["onoise_spectrum"])


# deck
def test_deck_runs_noise_without_klu_and_every_seed():
    ctx = types.SimpleNamespace(header="corner.spice", netlist="cells.spice")
    devices = ["n.xpreamp.nn_p", "n.xcouple.niso_p_n"]
    text = fn.deck_text(ctx, devices, {"n.xpreamp.nn_p": 0.03})
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options and not any("klu" in line for line in options)
    assert text.count("\nnoise v(sl_p,sl_n) vtx_a ") == 1
    for seed in fn.SEEDS:
        assert f"* seed{seed}\n" in text
    assert text.count("alter @n.xpreamp.nn_p[delvtrand]=") == len(fn.SEEDS) + 1
    assert text == fn.deck_text(ctx, devices, {"n.xpreamp.nn_p": 0.03})
