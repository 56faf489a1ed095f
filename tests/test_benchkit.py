import pytest

import benchkit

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
