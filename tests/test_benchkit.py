import numpy as np
import pytest

import benchkit
from behavioural import evaluate

TT = {"name": "tt", "process": "tt", "vdd": 0.70, "temp": 25}


def header(temp=25, vdd=0.7, model="TT"):
    return f"* tt\n.include /kit/models/7nm_{model}.pm\n.temp {temp}\n.param vdd={vdd}\n"


def test_header_of_the_corner_passes():
    benchkit.check_header(header(), TT)


@pytest.mark.parametrize("text", [header(temp=125), header(vdd=0.665), header(model="SS"), "* empty\n"])
def test_header_of_another_corner_fails(text):
    with pytest.raises(benchkit.BenchError):
        benchkit.check_header(text, TT)


def test_pwl_bits_places_edges_on_boundaries():
    text = benchkit.pwl_bits([1, 0, 0, 1], 100e-12, 100e-12, 10e-12, 0.7)
    values = [float(x) for x in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 0.7)
    assert points[1] == pytest.approx((195e-12, 0.7))
    assert points[2] == pytest.approx((205e-12, 0.0))
    assert points[3] == pytest.approx((395e-12, 0.0))
    assert points[4] == pytest.approx((405e-12, 0.7))
    assert len(points) == 5


def test_sign_magnitude_codes():
    assert benchkit.sign_magnitude(0) == [0, 0, 0, 0, 0, 0]
    assert benchkit.sign_magnitude(5) == [1, 0, 1, 0, 0, 0]
    assert benchkit.sign_magnitude(-5) == [1, 0, 1, 0, 0, 1]
    assert benchkit.sign_magnitude(-31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(benchkit.BenchError):
        benchkit.sign_magnitude(32)


def test_figure_rejects_missing_value(capsys):
    benchkit.figure("errors", 0)
    assert capsys.readouterr().out == "errors = 0\n"
    with pytest.raises(benchkit.BenchError):
        benchkit.figure("errors", float("nan"))


# register codes
@pytest.mark.parametrize("code, ones", [(0, 0), (1, 1), (64, 64), (127, 127)])
def test_thermometer_codes(code, ones):
    bits = benchkit.thermometer(code)
    assert len(bits) == 127
    assert sum(bits) == ones
    assert bits == [1] * ones + [0] * (127 - ones)


@pytest.mark.parametrize("code", [-1, 128])
def test_thermometer_out_of_range(code):
    with pytest.raises(benchkit.BenchError):
        benchkit.thermometer(code)


@pytest.mark.parametrize("code, lows", [(0, 0), (1, 1), (64, 64), (126, 126), (127, 127)])
def test_active_low_enables_are_low_up_to_the_code(code, lows):
    bits = benchkit.thermometer_b(code)
    assert bits == [0] * lows + [1] * (127 - lows)
    assert [1 - bit for bit in bits] == benchkit.thermometer(code)


def test_active_low_enables_of_a_shorter_line():
    assert benchkit.thermometer_b(2, count=4) == [0, 0, 1, 1]


@pytest.mark.parametrize("code", [-1, 128])
def test_active_low_enables_out_of_range(code):
    with pytest.raises(benchkit.BenchError):
        benchkit.thermometer_b(code)


@pytest.mark.parametrize("value, bits", [(0, [0, 0, 0, 0]), (1, [1, 0, 0, 0]), (7, [1, 1, 1, 0]),
                                         (-1, [1, 1, 1, 1]), (-8, [0, 0, 0, 1]), (-3, [1, 0, 1, 1])])
def test_skew_bits_twos_complement_lsb_first(value, bits):
    assert benchkit.skew_bits(value) == bits


@pytest.mark.parametrize("value", [-9, 8])
def test_skew_bits_out_of_range(value):
    with pytest.raises(benchkit.BenchError):
        benchkit.skew_bits(value)


def test_static_levels_tie_each_net_through_its_own_resistor():
    text = benchkit.static_levels("en", ["en1", "en2", "en3"], [1, 0, 1], "vdd_rx")
    assert text.splitlines() == ["Ren_en1 en1 vdd_rx 1000", "Ren_en2 en2 0 1000", "Ren_en3 en3 vdd_rx 1000"]


@pytest.mark.parametrize("nets, bits", [(["a", "b"], [1]), (["a"], [2])])
def test_static_levels_reject_mismatched_or_odd_bits(nets, bits):
    with pytest.raises(benchkit.BenchError):
        benchkit.static_levels("x", nets, bits, "vdd")


def test_pwl_bits_rejects_an_empty_stream():
    with pytest.raises(benchkit.BenchError):
        benchkit.pwl_bits([], 0.0, 100e-12, 10e-12, 0.7)


# report and guard
def test_report_prints_every_figure(capsys):
    benchkit.report("corner tt", {"errors": 0, "margin_mv": 23.456789})
    assert capsys.readouterr().out == "# corner tt\nerrors = 0\nmargin_mv = 23.4568\n"


@pytest.mark.parametrize("value", [float("nan"), None, float("inf"), "12"])
def test_report_prints_nothing_when_a_figure_is_missing(capsys, value):
    with pytest.raises(benchkit.BenchError):
        benchkit.report("corner tt", {"errors": 0, "margin_mv": value})
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("error", [
    benchkit.BenchError("bench"),
    benchkit.lanemeas.MeasurementError("measure"),
    benchkit.spice.SimulationError("spice"),
    benchkit.netcheck.NetlistError("netlist"),
])
def test_guard_turns_project_errors_into_exit_code_one(capsys, error):
    def main():
        raise error

    assert benchkit.guard("lane", main) == 1
    assert capsys.readouterr().err == f"lane: {error}\n"


def test_guard_passes_the_exit_code_and_other_errors():
    assert benchkit.guard("lane", lambda: 0) == 0

    def broken():
        raise KeyError("v(x)")

    with pytest.raises(KeyError):
        benchkit.guard("lane", broken)


# runs
RC_DECK = """* rc
V1 a 0 pwl(0 0 1p 1)
R1 a b 1k
C1 b 0 1p
.tran 1p 1n
.control
run
{write}
.endc
.end
"""


@pytest.fixture
def context(tmp_path):
    return benchkit.Context("unit", "tt", tmp_path, cells=[])


def test_run_deck_reads_its_own_raw(context):
    wave = context.run_deck("rc", RC_DECK.format(write="write rc.raw v(b)"))
    assert wave["v(b)"][-1] == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_run_deck_without_raw_is_a_simulation_error(context):
    with pytest.raises(benchkit.spice.SimulationError):
        context.run_deck("rc", RC_DECK.format(write="print v(b)[10]"))


def test_run_deck_does_not_read_a_raw_left_by_an_earlier_run(context):
    context.run_deck("rc", RC_DECK.format(write="write rc.raw v(b)"))
    with pytest.raises(benchkit.spice.SimulationError):
        context.run_deck("rc", RC_DECK.format(write="print v(b)[10]"))


def test_run_deck_with_a_failing_deck(context):
    with pytest.raises(benchkit.spice.SimulationError):
        context.run_deck("bad", "* bad\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n")


def test_fast_process_takes_the_smaller_step():
    assert benchkit.step_for({"process": "ff"}) == "1.5p"
    assert benchkit.step_for({"process": "ss"}) == "2p"
    assert benchkit.step_for({"process": "tt"}) == "2p"


def test_wrapped_folds_words_in_order():
    words = ["x1"] + [f"e{k}" for k in range(1, 40)] + ["delay_line"]
    text = benchkit.wrapped(words, width=30)
    rows = text.split("\n")
    assert rows[0].startswith("x1 e1 ")
    assert all(row.startswith("+ ") for row in rows[1:])
    assert all(len(row) <= 30 for row in rows)
    assert " ".join(row.removeprefix("+ ") for row in rows).split() == words
    assert benchkit.wrapped(["a", "b"], width=30) == "a b"


def test_wrapped_keeps_a_long_word_on_its_own_row():
    assert benchkit.wrapped(["a", "b" * 12, "c"], width=10) == "a\n+ bbbbbbbbbbbb\n+ c"


def test_wrapped_needs_words():
    with pytest.raises(benchkit.BenchError):
        benchkit.wrapped([])


# behavioural sources
def trapezoids(t, low, high, delay, rise, fall, width, period):
    corners = [0.0, rise, rise + width, rise + width + fall, period]
    phase = np.mod(t - delay, period)
    shape = np.interp(phase, corners, [0, 1, 1, 0, 0])
    return np.where(t < delay, low, low + (high - low) * shape)


@pytest.mark.parametrize("low, high", [(0, "{vdd}"), ("{vdd}", 0)])
def test_pulse_source_matches_pulse(low, high):
    t = np.linspace(0, 1.2e-9, 24001)
    line = benchkit.pulse_source("ck", "ck_src", low, high, 92.5e-12, 15e-12, 10e-12, 85e-12, 200e-12)
    level = lambda value: 0.7 if value == "{vdd}" else 0.0  # noqa: E731
    expected = trapezoids(t, level(low), level(high), 92.5e-12, 15e-12, 10e-12, 85e-12, 200e-12)
    assert line.startswith("Bck ck_src 0 V=")
    assert evaluate(line, t) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("rise, width, period", [(0.0, 85e-12, 200e-12), (15e-12, 180e-12, 200e-12)])
def test_pulse_source_rejects_a_pulse_that_does_not_fit(rise, width, period):
    with pytest.raises(benchkit.BenchError):
        benchkit.pulse_source("ck", "ck_src", 0, 1, 0.0, rise, 15e-12, width, period)


def test_pwl_source_holds_the_last_value():
    points = "0 {0*vdd} 1.0e-10 {0*vdd} 1.1e-10 {1*vdd} 3.0e-10 {1*vdd} 3.1e-10 {0.5*vdd}"
    line = benchkit.pwl_source("data", "data_src", points)
    t = np.array([0.0, 105e-12, 200e-12, 305e-12, 310e-12, 500e-12, 2e-9])
    assert evaluate(line, t) == pytest.approx([0.0, 0.35, 0.7, 0.525, 0.35, 0.35, 0.35], abs=1e-9)


@pytest.mark.parametrize("points", ["", "0 1 2e-10"])
def test_pwl_source_rejects_unpaired_points(points):
    with pytest.raises(benchkit.BenchError):
        benchkit.pwl_source("data", "data_src", points)


def test_ramped_supply_rises_from_zero():
    line = benchkit.ramped_supply("tx", "vdd_tx")
    assert line == f"Vtx vdd_tx 0 PWL(0 0 {benchkit.SUPPLY_RAMP:.3e} {{vdd}})"
    assert 0 < benchkit.SUPPLY_RAMP < 200e-12


# limiter threshold codes
def test_threshold_codes_are_the_register_reset_values():
    from rtl import regmap

    rx = next(die for die in regmap.load() if die["key"] == "rx")
    fields = {field["name"]: field["reset"] for register in rx["registers"] for field in register["fields"]}
    assert benchkit.HYSTERESIS_CODES == {"long": fields["hyst_long"], "short": fields["hyst_short"]}


def test_threshold_levels_put_h0_first():
    lines = benchkit.hysteresis_levels("k", ["h0", "h1"], "long", "vdd").splitlines()
    bits = benchkit.code_bits(benchkit.HYSTERESIS_CODES["long"], 2)
    assert lines == [f"Rk_h0 h0 {'vdd' if bits[0] else 0} 1000", f"Rk_h1 h1 {'vdd' if bits[1] else 0} 1000"]
    short = benchkit.code_bits(benchkit.HYSTERESIS_CODES["short"], 2)
    assert benchkit.hysteresis_levels("k", ["h0", "h1"], "short", "vdd").splitlines()[1].endswith(
        f"{'vdd' if short[1] else 0} 1000")


def test_threshold_levels_refuse_an_unknown_stack():
    with pytest.raises(benchkit.BenchError):
        benchkit.hysteresis_levels("k", ["h0", "h1"], "35um", "vdd")


class FallbackContext:
    """Records each deck's options line and fails the runs whose options line is listed."""

    def __init__(self, failing):
        self.failing = failing
        self.tried = []

    def run_deck(self, name, text, folder=None):
        line = next(line for line in text.splitlines() if line.startswith(".options"))
        self.tried.append(line)
        if line in self.failing:
            raise benchkit.spice.SimulationError("timestep too small")
        return {"time": [0.0, 1e-12]}


FALLBACKS = (".options method=trap klu gminsteps=0", ".options method=trap klu", ".options method=trap")
FALLBACK_DECK = f"* deck\n{FALLBACKS[0]}\n.tran 2p 1n\n.end\n"


def test_fallbacks_run_in_order_and_stop_at_the_first_that_runs():
    ctx = FallbackContext(failing={FALLBACKS[0]})
    benchkit.run_with_fallbacks(ctx, "deck", FALLBACK_DECK, FALLBACKS)
    assert ctx.tried == list(FALLBACKS[:2])
    ctx = FallbackContext(failing={FALLBACKS[0], FALLBACKS[1]})
    benchkit.run_with_fallbacks(ctx, "deck", FALLBACK_DECK, FALLBACKS)
    assert ctx.tried == list(FALLBACKS)
    ctx = FallbackContext(failing=set())
    benchkit.run_with_fallbacks(ctx, "deck", FALLBACK_DECK, FALLBACKS)
    assert ctx.tried == [FALLBACKS[0]]


def test_fallbacks_fail_when_every_run_fails_or_the_deck_has_no_options_line():
    with pytest.raises(benchkit.spice.SimulationError):
        benchkit.run_with_fallbacks(FallbackContext(failing=set(FALLBACKS)), "deck", FALLBACK_DECK, FALLBACKS)
    with pytest.raises(benchkit.BenchError):
        benchkit.run_with_fallbacks(FallbackContext(failing=set()), "deck", "* no options\n.end\n", FALLBACKS)
    with pytest.raises(benchkit.BenchError):
        benchkit.run_with_fallbacks(FallbackContext(failing=set()), "deck", FALLBACK_DECK + FALLBACK_DECK, FALLBACKS)


def test_clock_lane_and_drift_fallbacks_start_with_their_own_options():
    import characterise
    import drift
    assert characterise.CLOCK_OPTIONS[0] == characterise.OPERATING_OPTIONS
    assert drift.POINT_OPTIONS == (benchkit.OPTIONS, benchkit.OPTIONS.replace(" klu", ""))
    import clockrx
    assert clockrx.THRESHOLD_OPTIONS[0] == benchkit.OPTIONS
    assert "klu" not in clockrx.THRESHOLD_OPTIONS[1] and "method=gear" in clockrx.THRESHOLD_OPTIONS[2]
